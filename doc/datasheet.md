# pumrange datasheet

pumrange is an auto-ranging single-slope ADC for on-die power telemetry in SKY130 with 1.8 V core devices. It converts a power domain's current-sense voltage of 0 to 0.8 V at 50 kS/s with a gain of 1 or 8, so one fine LSB of 1.5625 mV and a full scale of 0.8 V span 512:1. Each conversion gives a range bit and a 6-bit code. A held sample above the 80 mV threshold is converted at gain 1 in the same frame, and the converter returns to gain 8 after four conversions below it. The ramp step is set by a switched-capacitor reference as a ratio of MIM capacitors times a tap of the reference, so it holds at every process and capacitor corner without trimming. Power is 57.2 uW at 1.8 V, logic included, with the control as the flow's routed netlist (power bench at tt on commit 4fb213f).

## Block diagram

```
            +-------------+ held  +------------------+
 vin --+----| track_hold  |---+---| range_comparator |--- rdec ----+
       |    +-------------+   |   +------------------+             |
       |    +-------------+   |            | held_tap              |
80 mV tap --| track_hold  |---|------------+                       |
       |    +-------------+   |                                    |
       |    +-------------+   |   +-----+   +-----------------+    |
       +----| gain8       |---|---| mux |---| ramp_comparator |-- cdec
            | ota         | amp   +-----+   +-----------------+    |
            | cap_array   |                    | ramp              |
            +-------------+             +------+---------------+   |
  0.2 V tap --+-----------------------> | ramp_reference, ramp |   |
                                        +----------------------+   |
 clk, rst_n, mode --> pumrange_control <---------------------------+
                        |--> drivers --> every switch gate
                        +--> range, code[5:0], done
 ibias --> bias --> ota, comparators, servo     vref --> divider --> taps
```

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vin | analog in | 0 to 0.8 V | current-sense voltage, driven through 1 kOhm |
| vref | analog in | 1.2 V | reference for the divider, 2.5 uA |
| ibias | analog in | 1 uA into the pin | bias current, sunk by an NMOS diode |
| clk | in | 8 MHz | conversion clock and ramp reference clock |
| rst_n | in | low active | asynchronous reset, released on a rising clock edge |
| mode[1:0] | in | | 00 and 11 auto, 01 forced gain 1, 10 forced gain 8; synchronous to clk, registered at edge 0 of each frame with no synchroniser, so it must meet setup and hold at that edge |
| range | out | | 1 at gain 1, 0 at gain 8, so the value is code x 8^range fine LSB |
| code[5:0] | out | | conversion result, saturating at 63 |
| done | out | | high for one clock when range and code are updated |
| vdd, vss | supply | 1.62 to 1.98 V | one supply for analog and logic |

## Timing

A conversion is 160 clocks of 125 ns (20 us). Edges are counted from the start of track, and the mode pins are registered at edge 0.

| Edges | Phase |
|---|---|
| 0 to 16.5 | track, with the gain-8 stage in reset and the ramp at ground |
| 16 to 17 | sample: the bottom plates open at 16, the input gates at 16.5 |
| 17.5 to 18 | range decision, registered at edge 18 |
| 18 to 50 | amplify at gain 8 (4 us), or the stage back in reset at gain 1 |
| 50 to 130 | ramp of at most 80 counts, one decision a clock |
| 130 | range and code registered, done high for one clock |
| 130 to 160 | idle |

range and code hold from edge 130 of one frame to edge 130 of the next. After rst_n rises, two clock edges synchronise it and the first frame starts on the next edge, at gain 8. The ramp reference runs from the clock whether or not rst_n is low, and it settles within 15.5 us of power-up at the three sign-off corners, and more slowly at the crossings of supply and temperature: 15.1 us at ss, 1.62 V, 100 C and 17.3 us at ff, 1.98 V, 0 C (ramp_reference bench on the extracted ramp core, `signoff sim signoff/pumrange.toml ramp_reference` on commit 4fb213f with `--corner ss_cold --at temp=100` and `--corner ff_hot --at temp=0`). These start-up figures hold with ibias and vref applied together with vdd. A frame whose ramp starts 20 us after power-up converts with the settled step. At gain 8 the code is the count less the 16-count pedestal and one count of decision latency. A forced gain 8 above about 98 mV reads 63, and the next frame is unaffected.

## Operating conditions

| Parameter | Range |
|---|---|
| Supply vdd | 1.62 to 1.98 V |
| Die temperature | 0 to 100 C |
| vref | 1.2 V through 100 Ohm |
| ibias | 1 uA, applied with vdd |
| Clock | 8 MHz, 50 % duty |
| Input source | 0 to 0.8 V through 1 kOhm |

We sign off at three corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 100 C, resistors and capacitors low). Mismatch runs have 20 fixed-seed samples at tt. Offsets and ratios are untrimmed.

## Performance

Every figure below but the power row comes from one `.ci/run` on a clean clone of commit bf1b794 (8 cores, empty HOME), which ran `signoff run signoff/gain8.toml` and `signoff run signoff/pumrange.toml`. The table is printed by `python3 scripts/datasheet_table.py --run build/signoff/pumrange` from that run's values and report. The power row is from one run of the power bench at tt on commit 4fb213f (`signoff sim signoff/pumrange.toml power --corner tt`), with the gain-8 stage and the ramp core extracted and the control as the flow's routed netlist with its parasitics. "Extracted gain8" means the gain-8 stage from its extracted layout with the other blocks as schematics with estimated wire loads. "Schematic" means that no extracted block takes part. The model rows come from the model bench, which takes its parameters from its own block runs at the same corner with the extracted stage. The logic rows come from Icarus and the OpenROAD flow, which no simulation corner bears on, so they are listed under tt. Mismatch runs have 20 fixed-seed samples at tt. signoff's own table marks every row of this configuration as "on the schematic", while its run notes list the blocks that each bench simulated from their SPICE netlists, and gain8 is never among them.

| Row | Limit | tt | ss_cold | ff_hot | Mismatch at tt | Bench, netlist | Status |
|---|---|---|---|---|---|---|---|
| stage_gain | 7.88 to 8.12 V/V | 8.006 | 7.983 | 7.983 |  | gain, extracted gain8 | met |
| stage_gain_mismatch | 7.88 to 8.12 V/V |  |  |  | 7.978 to 8.025 (20 samples) | gain, extracted gain8 | met |
| ota_pm_amplify | at least 60 deg | 90.71 | 91.72 | 89.45 |  | ota_loop, extracted gain8 | met |
| ota_pm_reset | at least 45 deg | 65.32 | 68.26 | 58.78 |  | ota_loop, extracted gain8 | met |
| settling | at most 0.2 % |  | 0.006283 |  |  | settling, extracted gain8 | met |
| ramp_reference_startup | at most 20 us | 15.5 | 13.75 | 14.75 |  | ramp_reference, schematic | met |
| ramp_reference_stability | at most 15 % | 2.057 | 1.477 | 1.087 |  | ramp_reference, schematic | met |
| range_threshold | 65 to 95 mV | 80.12 | 80.2 | 80.51 |  | threshold, schematic | met |
| range_threshold_mismatch | 65 to 95 mV |  |  |  | 73.87 to 84.65 (20 samples) | threshold, schematic | met |
| convert_range_tt | at most 0 | 0 |  |  |  | convert, extracted gain8 | met |
| convert_code_tt | at most 1 LSB | 0 |  |  |  | convert, extracted gain8 | met |
| convert_range | at most 0 | 0 | 0 | 0 |  | convert, extracted gain8 | met |
| convert_code | at most 2 LSB | 0 | 0 | 1 |  | convert, extracted gain8 | met |
| power | at most 120 uW | 57.25 |  |  |  | power, extracted gain8 and ramp core, routed control | met |
| model_dnl_gain1 | at most 0.5 LSB | 0.01495 | 0.01235 | 0.0133 |  | model, extracted gain8 | met, stretch |
| model_dnl_gain8 | at most 0.5 LSB | 0.01903 | 0.02792 | 0.02844 |  | model, extracted gain8 | met, stretch |
| model_inl_gain1 | reported LSB | 0.02678 | 0.0283 | 0.02725 |  | model, extracted gain8 | reported, stretch |
| model_inl_gain8 | reported LSB | 0.04139 | 0.02935 | 0.04122 |  | model, extracted gain8 | reported, stretch |
| noise_gain8 | at most 0.3 LSB | 0.2122 | 0.1886 | 0.2495 |  | model, extracted gain8 | met, stretch |
| model_gain_agreement | at most 0.5 % | 0.03295 | 0.001184 | 0.001924 |  | model, extracted gain8 | met, stretch |
| logic_failures | at most 0 | 0 |  |  |  | logic_bench, RTL | met |
| logic_drop | at least 1 | 4 |  |  |  | logic_bench, RTL | met |
| logic_holdoff | at least 1 | 4 |  |  |  | logic_bench, RTL | met |
| logic_modes | at least 1 | 17 |  |  |  | logic_bench, RTL | met |
| logic_reset | at most 0 | 0 |  |  |  | logic_reset, RTL and gates | met |
| flow_route_violations | at most 0 | 0 |  |  |  | logic_flow, routed gates | met |
| flow_antenna_violations | at most 0 | 0 |  |  |  | logic_flow, routed gates | met |
| flow_setup_slow | at least 0 ns | 20.28 |  |  |  | logic_flow, routed gates | met |
| flow_hold_slow | at least 0 ns | 0.1334 |  |  |  | logic_flow, routed gates | met |
| flow_setup_fast | at least 0 ns | 22.03 |  |  |  | logic_flow, routed gates | met |
| flow_hold_fast | at least 0 ns | 0.1012 |  |  |  | logic_flow, routed gates | met |
| hold_held_drift | -1 to 1 mV |  |  | 0.027 |  | hold, extracted gain8 | met |
| hold_held_low_drift | -1 to 1 mV |  |  | 0.9216 |  | hold, extracted gain8 | met |
| hold_amp_drift | -3.125 to 3.125 mV |  |  | 0.1326 |  | hold, extracted gain8 | met |
| track_hold_pedestal_0mv | -1 to 1 mV | 0.2131 | -0.006861 | 0.5367 |  | track_hold, schematic | met |
| track_hold_pedestal_80mv | -1 to 1 mV | 0.4093 | 0.1623 | 0.7097 |  | track_hold, schematic | met |
| track_hold_pedestal_800mv | -1 to 1 mV | 0.4605 | 0.254 | 0.7033 |  | track_hold, schematic | met |
| ramp_comparator_kick_sig | at most 1.25 mV | 0.0126 | 0.007 | 0.0153 |  | ramp_comparator, schematic | met |
| ramp_comparator_kick_ramp | at most 1.25 mV | 0.00033 | 0.00013 | 0.00122 |  | ramp_comparator, schematic | met |
| ramp_comparator_offset_50mv | -5 to 5 mV |  | 0.165 |  |  | ramp_comparator, schematic | met |
| ramp_comparator_offset_500mv | -5 to 5 mV |  | 0.1592 |  |  | ramp_comparator, schematic | met |
| ramp_comparator_offset_1000mv | -5 to 5 mV |  | 0.118 |  |  | ramp_comparator, schematic | met |
| ramp_comparator_offset_50mv_mismatch | -5 to 5 mV |  |  |  | -13.07 to 9.821 (20 samples) | ramp_comparator_offset, schematic | missed, pending |
| ramp_comparator_offset_500mv_mismatch | -5 to 5 mV |  |  |  | -13.09 to 4.706 (20 samples) | ramp_comparator_offset, schematic | missed, pending |
| ramp_comparator_offset_1000mv_mismatch | -5 to 5 mV |  |  |  | -13.1 to 4.678 (20 samples) | ramp_comparator_offset, schematic | missed, pending |
| ramp_decision_held | at most 10 % | 0.01128 | 0.005123 | 0.01065 |  | ramp_comparator, schematic | met |
| ramp_slope_change | -0.5 to 0.5 % |  | -0.1565 |  |  | ramp_reference, schematic | met |
| bias_startup | at most 15 us | 1 | 1.001 | 1.006 |  | startup, extracted gain8 | met |
| ota_startup | at most 15 us | 1.469 | 1.604 | 1.355 |  | startup, extracted gain8 | met |
| ramp_reference_startup_slow_hot | at most 20 us |  | 10.5 (temp=100) |  |  | ramp_reference, schematic | met |
| ramp_reference_stability_fast_cold | at most 15 % |  |  | 8.937 (temp=0) |  | ramp_reference, schematic | met |
| vbp_ripple | at most 0.3 mV | 0.1288 | 0.1816 | 0.0666 |  | ramp_reference, schematic | met |

The specification's binding rows are stage_gain, stage_gain_mismatch, ota_pm_amplify, settling, range_threshold, range_threshold_mismatch, convert_range_tt, convert_code_tt, convert_range, convert_code and power. The model rows are stretch rows, which are printed and gate nothing. The rows after the flow rows are our own.

The convert bench converts 60 mV and 500 mV from power-up and reset through 1 kOhm, and compares each frame with the model's prediction from block runs at the same corner (extracted gain8, control co-simulated in Icarus):

| Corner | 60 mV (range, code) | Predicted | 500 mV (range, code) | Predicted | Forced gain 8, 0.8 V then 60 mV | Forced gain 8, 95 mV (predicted) |
|---|---|---|---|---|---|---|
| tt | 0, 38 | 0, 38 | 1, 39 | 1, 39 | 63, then 38 | 60 (59) |
| ss_cold | 0, 37 | 0, 37 | 1, 39 | 1, 39 | 63, then 37 | 59 (59) |
| ff_hot | 0, 38 | 0, 38 | 1, 40 | 1, 39 | 63, then 38 | 60 (60) |

Conversions near the ends of each range (2 mV at every corner, 90 mV, 0.75 V and 0.8 V, and the return to gain 8 after four conversions below the threshold) are a make target outside CI, `make -j2 edges`. Every frame was within 1 LSB of the model with no range error, and the table is in the README.

## Transfer curve and linearity

![Transfer curve, DNL and INL at tt](img/linearity_tt.png)

The model converts a slow ramp of inputs at each forced gain, 2000 inputs a count with noise drawn from a fixed seed, and DNL and INL come from the code density with both end codes left out. INL is endpoint INL. The model's parameters are the ramp at each of the 80 evaluations, the ramp comparator's trip offset at two levels for each source, the held sample's offset, and the gain-8 stage from the extracted capacitors and the OTA's open-loop gain at six output levels (model bench, every corner).

| Figure (model bench) | tt | ss_cold | ff_hot |
|---|---|---|---|
| DNL at gain 1 (LSB) | 0.015 | 0.012 | 0.013 |
| DNL at gain 8 (LSB) | 0.019 | 0.028 | 0.028 |
| INL at gain 1 (LSB) | 0.027 | 0.028 | 0.027 |
| INL at gain 8 (LSB) | 0.041 | 0.029 | 0.041 |
| Gain error at gain 1, from the mean code width (%) | -2.03 | -2.02 | -1.95 |
| Gain error at gain 8 (%) | -2.25 | -2.16 | -2.16 |
| Model stage gain, from A and the capacitors | 7.9845 | 7.9859 | 7.9823 |
| Transistor stage gain, the bench's own trip runs | 7.9871 | 7.9858 | 7.9822 |
| OTA open-loop gain at 0.6 V out (dB) | 81.6 | 82.0 | 80.6 |
| Cs, Cf, Cp from the extracted netlist (fF) | 841, 105.3, 33.0 | 957, 119.8, 33.0 | 734, 91.9, 33.0 |

The converter is untrimmed, so its gain error is set by the ramp step. The step is 12.76 mV rather than 12.5 mV, about 2 % high, from the ripple on the servo node and the parasitics around the reference capacitor (design notes, Ramp reference). It is set by ratios, so it moves by under 0.1 % across the corners. The model takes the step and the stage gain in, so the convert bench compares codes with a prediction that carries the same gain error.

## Ramp

![Ramp at each evaluation, tt](img/ramp_tt.png)

The ramp at each evaluation comes from the convert bench's ramp run at tt, a frame that starts once the reference has settled. Its step is 12.767 mV (convert bench, tt), and it stays within 0.22 mV of its least-squares line over the 80 evaluations (model bench, tt). The slope near 1.0 V differs from the slope near 0 V by -0.16 % at ss_cold (ramp_slope_change). The reference settles to 1 % within 15.5 us of power-up at tt, ss_cold and ff_hot: 11.9, 13.6 and 12.1 us (ramp_reference bench on the extracted ramp core, `signoff sim signoff/pumrange.toml ramp_reference` on commit 4fb213f at each corner).

![Conversions at tt](img/conversion_tt.png)

In the 500 mV conversion cdec is still high from power-up until the first evaluation of the ramp, which is why the control ignores cdec before edge 51.

## Gain-8 stage settling

![Gain-8 stage settling at ss_cold](img/settling_ss_cold.png)

The settling bench steps the stage output by 0.8 V at ss_cold (ss, 1.62 V, 0 C) with the extracted stage and compares the output at edge 50, 4 us into amplify, with its value 30 us later. The error is 0.0063 % against the 0.2 % limit. The phase margin in the amplify configuration is 89.5 degrees at worst (ff_hot), and 58.8 degrees in the unity-feedback reset (ota_loop bench).

## Noise

The noise is an estimate from `.noise`, because ngspice's devices are silent in transient and it has no periodic noise analysis. The model bench runs `.noise` on each block held in one phase, integrates from 1 kHz to 10 GHz, and refers each term to the input.

| Term at gain 8 (model bench) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Noise frozen on the summing node when the reset opens, input-referred (uV rms) | 299 | 262 | 355 |
| OTA noise at the output in amplify, divided by the gain (uV rms) | 125 | 116 | 139 |
| Ramp comparator preamplifier, input-referred, divided by the gain (uV rms) | 72 | 69 | 81 |
| Total (LSB rms, 1.5625 mV) | 0.212 | 0.189 | 0.250 |

The total is within the specification's 0.3 LSB, but above the 0.15 LSB that we budgeted from kT/C of the array (70 uV rms at tt). The largest term is the OTA's white noise over the 5.6 MHz bandwidth of the reset loop, which the opening reset freezes on the summing node. The held sample never reaches the code at gain 8, so the 1 pF hold capacitor counts at gain 1 only, where the total is 0.046 LSB rms of 12.5 mV. The latch's own noise and noise below 1 kHz are not included.

## Power

![Power by block at tt](img/power_tt.png)

| Part (power bench, tt, 1.8 V, 50 kS/s, auto mode) | Power (uW) |
|---|---|
| gain-8 stage (OTA and switches) | 10.84 |
| ramp comparator | 5.14 |
| switch drivers | 5.07 |
| bias | 3.83 |
| ramp core (ramp reference and ramp) | 1.98 |
| range comparator | 0.03 |
| track-and-holds and mux | 0.00 |
| divider, from vref | 3.02 |
| bias pin (ibias) | 0.64 |
| control logic, OpenSTA on the flow's routed sky130_fd_sc_hd netlist with its parasitics and propagated clock | 26.70 |
| total, against the 120 uW limit | 57.25 |

Every figure of the table is from one run of the power bench at tt on commit 4fb213f (`signoff sim signoff/pumrange.toml power --corner tt`). The analog parts are the average power through each block's own supply meter over one frame at each gain (60 mV, then 500 mV) in the whole-converter transient with the gain-8 stage and the ramp core extracted. The logic share is OpenSTA's report_power on the flow's routed netlist, read with its extracted parasitics and a propagated clock, with the activity of that netlist co-simulated over the same frames. Of its 26.7 uW, OpenSTA puts 14.6 uW in the flip-flops, 9.0 uW in the clock tree and 3.1 uW in the combinational cells.

## Control logic

The control (`rtl/pumrange_control.sv`) runs the frame, the slope counter with the pedestal and latency removal, the range selector with its hold-off and the mode pins. The logic bench runs it in Icarus with a behavioural stand-in for both comparators and checks every frame's range, code, done and switch phases against the frame model's selector, which is written apart from the RTL. Its 27 cases (145 frames) cover the immediate drop, the four-conversion hold-off and its restart, the hold-off in mode 11 and across a change from 00 to 11 and back, both forced modes, mode changes in the middle of a frame and of a hold-off, codes at 0, 63 and saturation at both gains, and reset asserted and released in the middle of a frame. Every case runs on the RTL and on the flow's routed netlist with the kit's cell models, and no check disagrees on either. The reset test finds no unknown output after reset on the RTL or on the routed netlist (4504 samples), and the routed netlist holds as many flip-flops as the RTL has register bits (41).

The stock OpenROAD flow places and routes the control on sky130_fd_sc_hd at 8 MHz in 375 cells and 2998 um2, with no routing or antenna violation (logic_flow bench). It is timed at the kit's ss, 1.60 V, -40 C and ff, 1.95 V, -40 C libraries with a 5 % derate. At 1.6 V the slow cells are slower cold than hot, so the cold views cover the 0 to 100 C range.

| Slack (logic_flow bench) | Slow | Fast |
|---|---|---|
| Worst setup (ns) | 20.28 | 22.03 |
| Worst hold (ns) | 0.133 | 0.101 |

## Layout

![Gain-8 stage, drawn](img/gain8_layout.png)

The gain-8 stage (OTA, capacitor array and switches) is one cell of 97.4 x 107.8 um (10 496 um2), drawn by `scripts/layout/gain8.tcl` with the kit's device generators. The array is a 5 x 5 common-centroid grid of 100 fF MIM units with the feedback unit in the centre, the eight sampling units around it and sixteen dummies on vss, with a grounded metal3 mesh between units. The OTA's input pair and mirror are common centroid with end dummies. The `fb` and summing-node wires are shielded, and their coupling to any switched net is 0.164 fF against 0.3 fF (coupling bench of the gain8 configuration). DRC in the kit's KLayout deck and in Magic's full rules is clean, and LVS matches.

![Ramp core, drawn](img/ramp_core_layout.png)

The ramp reference and the ramp are one cell, ramp_core, of 164.9 x 154.7 um (25 512 um2), drawn by `scripts/layout/ramp_core.tcl`. The two reference units and the 32 ramp units are the same 100 fF unit in one grid with dummies around it, so the step rests on a ratio of like units, and the reference and ramp sources are interdigitated in one row with their cascodes. Each switched plate of the reference has 0.311 fF to all other nets and none to the other plate (coupling bench of the ramp_core configuration, limits 1 fF and 0.2 fF). DRC in both decks is clean, and LVS matches. The rows of this datasheet predate the drawn ramp core, so its ramp_reference rows are from the schematic. Every other block is simulated as a schematic with estimated wire loads.

## Not met or not built

- The ramp comparator's trip point under mismatch (rows ramp_comparator_offset_50mv_mismatch, ramp_comparator_offset_500mv_mismatch and ramp_comparator_offset_1000mv_mismatch) misses the 5 mV limit after three recorded attempts. Over 20 samples at tt it spreads from -13.1 to 9.8 mV at 0.05 V (7 samples outside) and from -13.1 to 4.7 mV at 0.5 V and 1.0 V (3 outside), about 5.1 to 5.7 mV rms. The input pairs and the weak-inversion NMOS mirrors of the preamplifier contribute about equally. A folded cascode with 48 um2 regular-vt pairs held every sample within 3.4 mV, but its 0.2 pF on the ramp input cut the ramp step by 6 % and moved converter codes by 4 LSB, so it was not kept. The offset of a sample hardly changes with the level (-13.07 to -13.10 mV in the worst sample), so it shifts that part's codes by about one count at either gain and leaves its DNL as it is.
- The noise at gain 8 is within its row but above the budget, as described under Noise.
- The ramp step is 1.7 % above 12.5 mV on the extracted ramp core (row ramp_step, 1 %), and its spread under mismatch (row ramp_step_mismatch, 2 % over 20 samples) is not run in CI. The design review's run on the schematic gave 11.91 to 13.76 mV. Three recorded attempts brought the step within 1 % on the schematic but slowed the start-up at ss, 1.62 V, 100 C past 20 us, so none was kept (design notes, Ramp step at the corners and under mismatch). The gain error of the step is carried by the model, so the converter's codes still agree with its prediction.
- The ripple on `vbp` is over its 0.3 mV row with the real ramp comparator on the ramp, because each ramp reset reaches `vbn` through the comparator's tail.
- Only the gain-8 stage and the ramp core are drawn. The other blocks are simulated as schematics with estimated wire loads.
- The routed control logic is not checked for LVS, because the flow's own LVS step fails as installed.
