Design review
=============

The plan was reviewed before design work by reviewers who read only the specification and the plan. Each
finding below is a failing case worked by hand, with the fix that went into the plan and the bench or run
that covers it. The second group came from a later reading of the plan and the specification; nothing in
it had been simulated when it was raised.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A PMOS StrongARM sized for 3 mV rms kicks 14 to 62 fC into the floating held node (about 1.1 pF),
       13 to 56 mV, while the decoupled tap barely moves, so a 60 mV input can land above the threshold.
     - serious
     - A second, identical track-and-hold samples the 80 mV tap at the same instants, so kickback and gate
       injection are common to both inputs.
     - threshold bench (rows range_threshold, range_threshold_mismatch), which prints the kick on each input
   * - R2
     - The ramp comparator kicks the mux node (about 0.2 pF behind a gate) by 36 to 60 mV, and the amount
       depends on the level and on the source behind the mux, so one offset in the model cannot follow it.
     - serious
     - Static preamplifier with complementary input pairs ahead of the latch; the model takes the trip
       point through the real mux from the real held and amp sources at several levels for each gain.
     - ramp_comparator bench (project rows on kick and trip offset at ss_cold), convert bench trip runs,
       rows convert_code_tt and convert_code
   * - R3
     - A ramp of ibias into a MIM capacitor moves by 12% with the capacitor corner, so gain 1 clips at
       0.70 V at ss_cold and gain 8 saturates below the threshold's upper end.
     - serious
     - Switched-capacitor ramp reference, step 0.2 V x 200 fF / 3.2 pF at every corner, pedestal exactly 16
       counts from the same tap.
     - ramp_reference bench (rows ramp_reference_startup, ramp_reference_stability, and the step it
       prints); edge conversions at 2 mV, 90 mV, 0.75 V and 0.8 V at every corner (`make edges`,
       recorded in the README)
   * - R4
     - The transmission gate injects onto the top-plate-read hold capacitor whatever the bottom switch did.
     - minor
     - Small complementary gate with half-size dummies, and the replica of R1 at the threshold.
     - threshold bench; track_hold bench at 0, 80 mV and 0.8 V at every corner (project rows
       track_hold_pedestal_0mv, track_hold_pedestal_80mv, track_hold_pedestal_800mv)
   * - R5
     - A large tap decoupling capacitor still settling after power-up is multiplied by eight at the
       stage output.
     - minor
     - At most 3.7 pF on the 0.2 V tap, settled within one track.
     - convert bench, which starts from power-up and counts the first conversion
   * - R6
     - Every femtofarad of layout coupling onto the summing node is 1% of gain.
     - minor
     - Shielded fb and summing node, at most 0.3 fF to a switched net, gain taken from the extraction.
     - stage_gain on the extracted gain8, and the coupling row sum_fb_coupling of the gain8 configuration,
       which reads the extracted netlist
   * - R7
     - A 1 mV error on the 80 mV tap needs res_high_po units at least 0.69 um wide.
     - minor
     - Units 1 um wide.
     - threshold bench at 20 mismatch samples (row range_threshold_mismatch)
   * - R8
     - kT/C, the OTA and the preamplifier give 0.13 to 0.17 LSB rms at gain 8, not 0.1.
     - minor
     - Budget 0.15 LSB.
     - row noise_gain8, the model bench's estimate from .noise at every corner. It reads 0.19 to 0.25 LSB,
       above the 0.15 LSB budget and within the 0.3 LSB row, because the OTA's noise frozen on the
       summing node at the end of reset is larger than kT/C of the array (design notes, Model)
   * - R9
     - The sign-off is 60 to 90 CPU minutes, which fits 30 minutes only spread over the cores.
     - minor
     - signoff runs its simulations in parallel.
     - CI wall time, recorded in the README
   * - R10
     - A minimum-length NMOS reset switch with 0.8 V across it leaks tens of pA at ff_hot, several LSB over
       the 14 us from sample to the last count.
     - minor
     - T-switch reset with its middle node on the 0.2 V tap, long channels on the switches of held and
       held_tap.
     - hold bench at ff_hot (project rows hold_amp_drift and hold_held_drift)
   * - R11
     - A forced gain 8 at 0.8 V drives the summing node to about -0.34 V, which forward-biases the switch
       junctions at 100 C; the next frame must not inherit it.
     - minor
     - The next track's reset restores the summing node, and the mux rests on held in track.
     - convert bench, which reports a forced gain 8 at 0.8 V followed by 60 mV at every corner
   * - R12
     - With two counts of decision latency gain 8 clips at code 62 (96.9 mV) while the threshold may sit
       at 95 mV.
     - minor
     - The ramp comparator evaluates on the falling edge and the counter takes the decision on the next
       rising edge, one count of latency.
     - convert bench, which prints the latency it removes and a forced gain 8 at 95 mV

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The rising clock edge that captures cdec also precharges the ramp StrongARM. If the latch clears its
       outputs before the clock reaches the counter, the counter misses the trip and runs to 80, or with
       skew between flip-flops stops on a random code. Neither the co-simulated RTL nor the flow's timing
       analysis sees it.
     - serious
     - An SR latch on the ramp comparator's outputs holds cdec until the next evaluation, and the control
       ignores cdec before edge 51, when it still holds the previous frame's trip.
     - ramp_comparator bench (project row ramp_decision_held), convert bench

Review of the first landing
---------------------------

The converter as first landed was read and run again at points inside the specification's ranges but
away from the three locked corners. Each finding below was found by a run; the figures after the fix name
their run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - At ss, 1.62 V, 100 C the ramp reference took 28 us to settle against the 20 us row, with a slow
       exponential of about 5 us after the start-up path let go. The converter read (1, 41) for 500 mV in
       the first frame after power-up, and the model, whose ramp came from the same frame, predicted the
       same wrong code.
     - serious
     - The servo's tail and fold sinks now copy the ramp source current, so its bandwidth follows the
       switched-capacitor conductance, and the start-up devices are weaker so they no longer pull vgate
       past its final value. The model takes its ramp from a frame that starts after the 20 us limit.
       Start-up at ss, 1.62 V, 100 C is 10.5 us (`signoff sim signoff/pumrange.toml ramp_reference
       --corner ss_cold --at temp=100`).
     - ramp_reference bench, project row ramp_reference_startup_slow_hot (ss_cold at 100 C); convert bench
   * - T2
     - In a gain-1 frame held sits near 0 V with amp at the 0.2 V tap, where the amp-side low-vt NMOS of
       the mux has zero gate-source voltage. The hold bench held held at 0.8 V, where that device is most
       off, and did not show the 0.8 mV drift over 14 us at ff_hot.
     - minor
     - The hold bench has a gain-1 case with held near 0 V. It drifts 0.92 mV at ff_hot, inside the 1 mV
       row. A 1 um long device would give 0.72 mV, but it was kept at 0.5 um because the ramp
       comparator's kick figures rest on it.
     - hold bench, project row hold_held_low_drift at ff_hot
   * - T3
     - The gain, settling and ota_loop benches fed the 0.2 V tap from an ideal source behind a resistor.
     - minor
     - They drive the tap from the divider on vref, behind a 100 Ohm source, as the converter does.
     - gain, settling and ota_loop benches (rows stage_gain, settling, ota_pm_amplify, ota_pm_reset)
   * - T4
     - At ff, 1.98 V, 0 C with low resistors and capacitors the ramp reference overshot by 15.03% against
       the 15% row. Across five crossings its start-up ran from 11.1 to 28 us and its overshoot from 0.06
       to 15%, because the servo's bias came from vbp while its load followed the capacitor corner.
     - serious
     - The servo's tail and fold sinks copy the ramp source current (the switched-capacitor conductance
       times the tap), which cuts the spread of its loop gain from about 4.6 to 2 times, and the
       compensation is about 3.6 pF. The overshoot at ff, 1.98 V, 0 C is 8.94% (`signoff sim
       signoff/pumrange.toml ramp_reference --corner ff_hot --at temp=0`).
     - ramp_reference bench, project row ramp_reference_stability_fast_cold (ff_hot at 0 C); crossings
       table in the design notes

Review of the drawn stage, the model and the control
----------------------------------------------------

Three readings of what landed with the model, the control and the drawn gain-8 stage: the circuits and
benches, the model bench and the datasheet, and the control with its benches and flow. The figures after
each fix name their run. "CI run" is the clean-clone `.ci/run` recorded in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - The ramp step was never run under mismatch. The servo pair has about 3.9 mV rms of offset and the
       reference source and its copy about 1.8 % rms of current; 20 samples at tt gave 11.91 to
       13.76 mV. The step is also 1.7 % high at every corner.
     - serious
     - Not fixed. Three recorded attempts (an end-of-phase sampler on the servo input, larger pair and
       sources, stacked sources) reached 12.52 to 12.64 mV at the corners and about 1 % rms of
       mismatch, but each slowed the start-up at ss, 1.62 V, 100 C past 20 us, so none was kept (design
       notes, Ramp step at the corners and under mismatch).
     - project row ramp_step on the ramp_reference bench at every corner on the extracted ramp core,
       open in signoff/pending with its figure; ramp_step_mismatch listed there as not built
   * - A2
     - gain, settling and ota_loop loaded the stage with 60 fF, ramp_reference the ramp with 30 fF, and
       hold and track_hold loaded held with 30 fF and no range comparator.
     - serious
     - Each deck instantiates the next stages: the mux and the ramp comparator behind the stage, the
       comparator on the ramp, and both comparators on held (idle in precharge). The pedestal at ff_hot
       rose to 0.93 mV, still within 1 mV, and the ramp reference's vbp ripple rose to 0.55 mV, over its
       0.3 mV row (design notes, Sampling and range decision; Ramp step).
     - gain, settling, ota_loop, hold, track_hold and ramp_reference benches in the CI run; crossings of
       the changed benches (design notes, Crossings); row vbp_ripple open in signoff/pending
   * - A3
     - The convert bench predicted through a line fit of the stage's transistor outputs and the mean of
       held_tap, and the model bench fitted its pedestal.
     - serious
     - One gathering of block runs (`benches/blocks.py`) that each bench calls for its own runs, and a
       pure assembly (`assemble` in the model) that predicts through the OTA's open-loop gain, the
       capacitors, the pedestal from the tap, the OTA's offset and a measured reset-opening step, both
       comparators' offsets and the ramp at each evaluation. The model bench prints model minus
       transistor pedestal in LSB.
     - convert bench (rows convert_range, convert_code), model bench (pedestal_error_lsb), edges sweep
       at tt (design notes, Model and convert bench)
   * - A4
     - The gain bench gave 8.006 at tt, above the extracted Cs/Cf of 7.995 that bounds it.
     - serious
     - The cause was ngspice's integration of the reset switch's charge at the default reltol, which
       differed by 1.34 mV between frames. The gain bench runs at reltol 1e-6 and gives 7.984 at tt;
       the model's agreement is taken against that bench's own deck, run inside the model bench.
     - gain bench (stage_gain, stage_gain_mismatch), model bench (gain_agreement_pct)
   * - A5
     - The model bench's assembly was untested: agreement as model over model, preamplifier noise at its
       output, gain-8 noise in gain-1 LSB and a swapped offset sign all passed.
     - serious
     - Assembly is a pure function with known-answer tests for each of the four cases.
     - tests/test_model.py
   * - A6
     - No circuit fault moved a model figure.
     - serious
     - A short command bench, model_gain, prints the model's stage gain from the OTA's open-loop gain and
       the extracted capacitors, with a project row at 8 within 1.5 %. The fault short_ota_nmos_model
       (the OTA's NMOS at 0.15 um) reads 7.33 to 7.80 there.
     - row model_stage_gain and fault short_ota_nmos_model in the CI run
   * - A7
     - The reset test passed on a netlist with no registers, and its gate netlist was not the flow's.
     - moderate
     - The flow runs as a build step, and the logic bench's cases and the reset test simulate its routed
       netlist beside the RTL. The RTL's register bits (41, Yosys after proc) are held equal to the routed
       netlist's flip-flops. The power bench takes the logic's power from the same netlist with its
       parasitics.
     - rows logic_failures, logic_reset and logic_reset_flip_flops; power bench
   * - A8
     - No hold-off case in mode 11, so a decode that forced any mode but 00 passed every row.
     - moderate
     - Cases holdoff_mode_11 and holdoff_across_auto_codes (00 to 11 to 00 in the middle of a hold-off).
       That decode slip, applied by hand to a copy of the RTL, gave 12 failures.
     - logic bench, row logic_holdoff
   * - Minor
     - DNL and INL sat at the histogram's own floor.
     - minor
     - Code density is noise-free and prints its resolution (0.0005 LSB) beside DNL and INL.
     - model bench
   * - Minor
     - The flow's slew, capacitance and fanout violations were never read, and the antenna count came
       from the route log alone.
     - minor
     - The timing script prints the three counts at each corner, with a fanout limit of 16 set in the
       SDC (the kit's Liberty has none), and a verbose antenna report of every net is held against the
       route log.
     - rows flow_slew_*, flow_capacitance_*, flow_fanout_*, flow_antenna_violations; tests/test_logic_flow.py
   * - Minor
     - `final_tripped` and `final_counts` changed no output and their design note was wrong; 20 width
       warnings; mode pins unsynchronised and undocumented.
     - minor
     - Both terms removed and the note corrected, constants sized (Verilator lint clean), `mode` documented
       as synchronous to `clk` and sampled at edge 0.
     - logic bench; design notes, Control logic; datasheet, Ports
   * - Minor
     - The 1.0 V trip was taken through the mux's held side, which never carries 1.0 V.
     - minor
     - The 1.0 V points of the ramp_comparator and ramp_comparator_offset benches come through the amp side.
     - rows ramp_comparator_offset_1000mv and ramp_comparator_offset_1000mv_mismatch
   * - Minor
     - The ramp_reference bench started vref at 1.2 V.
     - minor
     - vref rises with the supply through 100 Ohm, as in the converter.
     - ramp_reference bench
   * - Minor
     - The bias "rc filter" (about 9.9 kOhm, pole near 70 MHz) filters nothing; stale comments in
       ramp_reference.sp, drivers.spice and track_hold.sp.
     - minor
     - Comments corrected to the measured values (non-overlap gap about 2 ns, driver edges 0.4 to 0.6 ns
       into 40 fF).
     - none needed beyond the benches that use the blocks
   * - Minor
     - No wire loads on the switch-gate nets, clock phases, bias lines, held_tap, rdec and cdec.
     - minor
     - Estimated loads of 4 to 30 fF in the converter top.
     - convert and power benches
   * - Minor
     - The co-simulation failed in a checkout whose path held a capital letter.
     - minor
     - The compiled control is named relative to the run folder.
     - tests/test_measure.py, a co-simulation in a folder named with capitals
   * - Minor
     - The datasheet gave the schematic's ramp start-up, an unrouted netlist's logic power and no time for
       ibias.
     - minor
     - Figures restated from the extracted ramp core and the routed netlist; ibias applied with vdd.
     - ramp_reference and power benches
