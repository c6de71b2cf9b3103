# Cases of the logic bench. Levels are held inputs in mV, one for each frame in the order the
# frames start. Mode pins are "00" or "11" for auto, "01" for forced gain 1 and "10" for forced gain 8.
# An event at a frame's edge is applied a quarter clock before that rising edge. A reset event
# holds rst_n low for the given number of clocks, and the next level's frame follows the release.
# Every case starts with rst_n low from time zero for four clocks.

# DROP
[[case]]
name = "drop_first_frame"
group = "drop"
about = "a sample above the threshold in the first frame after reset is converted at gain 1"
levels_mv = [500, 500, 60]

[[case]]
name = "drop_after_gain8"
group = "drop"
levels_mv = [60, 60, 500, 60, 30]

[[case]]
name = "drop_near_threshold"
group = "drop"
about = "79 mV stays at gain 8, 81 mV drops"
levels_mv = [79, 81, 79, 79, 79, 79, 79]

[[case]]
name = "drop_mode_11"
group = "drop"
mode = "11"
levels_mv = [60, 500, 60]

# HOLD-OFF
[[case]]
name = "holdoff_four"
group = "holdoff"
about = "gain 1 for the drop and four samples below, gain 8 at the fifth"
levels_mv = [500, 60, 60, 60, 60, 60, 60]

[[case]]
name = "holdoff_restart_late"
group = "holdoff"
about = "a sample above after three below restarts the count"
levels_mv = [500, 60, 60, 60, 500, 60, 60, 60, 60, 60]

[[case]]
name = "holdoff_restart_early"
group = "holdoff"
levels_mv = [500, 60, 500, 60, 60, 60, 60, 30]

[[case]]
name = "holdoff_at_zero"
group = "holdoff"
levels_mv = [800, 0, 0, 0, 0, 0, 0]

[[case]]
name = "holdoff_mode_11"
group = "holdoff"
mode = "11"
about = "the second auto code holds off as 00 does, so a decode that forces gain 1 in 11 is caught"
levels_mv = [500, 60, 60, 60, 60, 60, 60]

[[case]]
name = "holdoff_across_auto_codes"
group = "holdoff"
about = "pins changed 00 to 11 to 00 in the middle of the hold-off leave its count running"
levels_mv = [500, 60, 60, 60, 60, 60, 60]
events = [
  {frame = 1, edge = 100, mode = "11"},
  {frame = 3, edge = 100, mode = "00"},
]

# MODES
[[case]]
name = "forced_gain1"
group = "modes"
mode = "01"
levels_mv = [0, 30, 60, 79, 500]

[[case]]
name = "forced_gain8"
group = "modes"
mode = "10"
levels_mv = [0, 60, 98.5, 500, 800]

[[case]]
name = "mode_change_mid_frame"
group = "modes"
about = "pins changed in the ramp of frame 0 act from frame 1; pins changed at edge 0 act at once, at edge 1 a frame later"
levels_mv = [500, 60, 60, 60, 60, 60]
events = [
  {frame = 0, edge = 70, mode = "10"},
  {frame = 2, edge = 0, mode = "00"},
  {frame = 3, edge = 1, mode = "01"},
  {frame = 4, edge = 18, mode = "10"},
]

[[case]]
name = "forced_gain8_in_holdoff"
group = "modes"
about = "auto resumes from the gain-8 range of the last forced frame"
levels_mv = [500, 60, 60, 60, 60, 60, 60]
events = [
  {frame = 2, edge = 80, mode = "10"},
  {frame = 4, edge = 80, mode = "00"},
]

[[case]]
name = "forced_gain1_in_holdoff"
group = "modes"
about = "auto resumes at gain 1 with its count at zero, so four more samples below are needed"
levels_mv = [500, 60, 60, 60, 60, 60, 60, 60, 60]
events = [
  {frame = 2, edge = 100, mode = "01"},
  {frame = 3, edge = 100, mode = "00"},
]

[[case]]
name = "forced_gain8_above_then_auto"
group = "modes"
mode = "10"
levels_mv = [500, 60, 500]
events = [{frame = 0, edge = 140, mode = "00"}]

# CODES
[[case]]
name = "codes_gain1"
group = "codes"
about = "0 and below, 21 and 42 for every bit, 62, 63, clamped at 800 mV and untripped at 1 V"
mode = "01"
levels_mv = [0, -5, 262, 530, 775, 785, 800, 1000]

[[case]]
name = "codes_gain8"
group = "codes"
about = "0 and clamped below, 21, 42, 62, 63 on the last count, untripped above 99.2 mV"
mode = "10"
levels_mv = [0, -5, 32.8, 66.4, 97.5, 98.5, 99.5, 120]

[[case]]
name = "codes_auto"
group = "codes"
levels_mv = [0, 40, 79.5, 800, 0, 0, 0, 0, 0]

# RESET
[[case]]
name = "reset_mid_ramp"
group = "reset"
levels_mv = [500, 60, 60, 60]
events = [{frame = 1, edge = 90, reset = 5}]

[[case]]
name = "reset_mid_amplify_at_gain1"
group = "reset"
levels_mv = [60, 500, 60]
events = [{frame = 1, edge = 30, reset = 3}]

[[case]]
name = "reset_before_output"
group = "reset"
levels_mv = [500, 500, 60]
events = [{frame = 1, edge = 130, reset = 1}]

[[case]]
name = "reset_during_done"
group = "reset"
levels_mv = [500, 60, 60]
events = [{frame = 0, edge = 131, reset = 2}]

[[case]]
name = "reset_in_holdoff"
group = "reset"
about = "the selector is cleared, so the frame after the release is at gain 8"
levels_mv = [500, 60, 60, 60, 60]
events = [{frame = 2, edge = 150, reset = 4}]

[[case]]
name = "reset_at_edge0"
group = "reset"
levels_mv = [500, 500, 60]
events = [{frame = 1, edge = 0, reset = 1}]

[[case]]
name = "reset_long_at_range_decision"
group = "reset"
levels_mv = [60, 500, 500]
events = [{frame = 1, edge = 17, reset = 40}]

[[case]]
name = "reset_with_mode_change"
group = "reset"
about = "pins changed while rst_n is low are taken at the first edge 0 after the release"
levels_mv = [60, 60, 60]
events = [
  {frame = 0, edge = 60, mode = "10"},
  {frame = 0, edge = 60, reset = 6},
]
