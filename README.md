# pumrange

pumrange is an auto-ranging single-slope ADC for on-die power telemetry in SKY130 (1.8 V core devices). It digitizes a power domain's current-sense voltage of 0 to 0.8 V at 50 kS/s over a 512:1 range, with gains of 1 and 8, a range bit and a 6-bit code, within 120 uW. A held sample above 80 mV drops to gain 1 in the same frame, and the return to gain 8 waits for four conversions below it.

The ramp current is set by a switched-capacitor loop rather than by the bias current. A 200 fF capacitor is charged to the 0.2 V tap and emptied once a clock, a servo sets a PMOS source to supply exactly that charge, and a copy of the source charges the 3.2 pF ramp. Each clock then adds 0.2 V x 200 fF / 3.2 pF = 12.5 mV at every process and capacitor corner, and the 0.2 V pedestal of the gain-8 stage is exactly 16 counts because it comes from the same tap.

The gain-8 stage (OTA, capacitor array and switches) and the ramp core (the ramp reference and the ramp) are drawn in Magic and simulated from their extracted netlists in every bench that uses them. The other blocks are simulated as schematics. The control logic is SystemVerilog, placed and routed by the stock OpenROAD flow on sky130_fd_sc_hd. The datasheet is doc/datasheet.md.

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

## Results

Every figure below but the power row comes from one `.ci/run` on a clean clone of commit bf1b794 (8 cores, empty HOME), which ran `signoff run signoff/gain8.toml` and `signoff run signoff/pumrange.toml` and then the project's tests. The power row is from one run of the power bench at tt on commit 4fb213f (`signoff sim signoff/pumrange.toml power --corner tt`), with the gain-8 stage and the ramp core extracted and the control as the flow's routed netlist with its parasitics. "Extracted gain8" means the gain-8 stage from its extracted layout with the other blocks as schematics, and "schematic" means no extracted block takes part. Corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 100 C, low). Mismatch runs have 20 fixed-seed samples at tt. The table is printed by `python3 scripts/datasheet_table.py --run build/signoff/pumrange --summary` from that run, and the datasheet (doc/datasheet.md) gives the same rows corner by corner. The model rows are stretch rows, and the rows after the flow rows are our own.

| Row | Limit | Figure | Bench, netlist | Status |
|---|---|---|---|---|
| stage_gain | 7.88 to 8.12 V/V | 7.983 to 8.006 (3 corners) | gain, extracted gain8 | met |
| stage_gain_mismatch | 7.88 to 8.12 V/V | 7.978 to 8.025 (20 samples) | gain, extracted gain8 | met |
| ota_pm_amplify | at least 60 deg | 89.45 to 91.72 (3 corners) | ota_loop, extracted gain8 | met |
| ota_pm_reset | at least 45 deg | 58.78 to 68.26 (3 corners) | ota_loop, extracted gain8 | met |
| settling | at most 0.2 % | 0.006283 (ss_cold) | settling, extracted gain8 | met |
| ramp_reference_startup | at most 20 us | 13.75 to 15.5 (3 corners) | ramp_reference, schematic | met |
| ramp_reference_stability | at most 15 % | 1.087 to 2.057 (3 corners) | ramp_reference, schematic | met |
| range_threshold | 65 to 95 mV | 80.12 to 80.51 (3 corners) | threshold, schematic | met |
| range_threshold_mismatch | 65 to 95 mV | 73.87 to 84.65 (20 samples) | threshold, schematic | met |
| convert_range_tt | at most 0 | 0 (tt) | convert, extracted gain8 | met |
| convert_code_tt | at most 1 LSB | 0 (tt) | convert, extracted gain8 | met |
| convert_range | at most 0 | 0 (3 corners) | convert, extracted gain8 | met |
| convert_code | at most 2 LSB | 0 to 1 (3 corners) | convert, extracted gain8 | met |
| power | at most 120 uW | 57.25 (tt) | power, extracted gain8 and ramp core, routed control | met |
| model_dnl_gain1 | at most 0.5 LSB | 0.01235 to 0.01495 (3 corners) | model, extracted gain8 | met, stretch |
| model_dnl_gain8 | at most 0.5 LSB | 0.01903 to 0.02844 (3 corners) | model, extracted gain8 | met, stretch |
| model_inl_gain1 | reported LSB | 0.02678 to 0.0283 (3 corners) | model, extracted gain8 | reported, stretch |
| model_inl_gain8 | reported LSB | 0.02935 to 0.04139 (3 corners) | model, extracted gain8 | reported, stretch |
| noise_gain8 | at most 0.3 LSB | 0.1886 to 0.2495 (3 corners) | model, extracted gain8 | met, stretch |
| model_gain_agreement | at most 0.5 % | 0.001184 to 0.03295 (3 corners) | model, extracted gain8 | met, stretch |
| logic_failures | at most 0 | 0 (tt) | logic_bench, RTL | met |
| logic_drop | at least 1 | 4 (tt) | logic_bench, RTL | met |
| logic_holdoff | at least 1 | 4 (tt) | logic_bench, RTL | met |
| logic_modes | at least 1 | 17 (tt) | logic_bench, RTL | met |
| logic_reset | at most 0 | 0 (tt) | logic_reset, RTL and gates | met |
| flow_route_violations | at most 0 | 0 (tt) | logic_flow, routed gates | met |
| flow_antenna_violations | at most 0 | 0 (tt) | logic_flow, routed gates | met |
| flow_setup_slow | at least 0 ns | 20.28 (tt) | logic_flow, routed gates | met |
| flow_hold_slow | at least 0 ns | 0.1334 (tt) | logic_flow, routed gates | met |
| flow_setup_fast | at least 0 ns | 22.03 (tt) | logic_flow, routed gates | met |
| flow_hold_fast | at least 0 ns | 0.1012 (tt) | logic_flow, routed gates | met |
| hold_held_drift | -1 to 1 mV | 0.027 (ff_hot) | hold, extracted gain8 | met |
| hold_held_low_drift | -1 to 1 mV | 0.9216 (ff_hot) | hold, extracted gain8 | met |
| hold_amp_drift | -3.125 to 3.125 mV | 0.1326 (ff_hot) | hold, extracted gain8 | met |
| track_hold_pedestal_0mv | -1 to 1 mV | -0.006861 to 0.5367 (3 corners) | track_hold, schematic | met |
| track_hold_pedestal_80mv | -1 to 1 mV | 0.1623 to 0.7097 (3 corners) | track_hold, schematic | met |
| track_hold_pedestal_800mv | -1 to 1 mV | 0.254 to 0.7033 (3 corners) | track_hold, schematic | met |
| ramp_comparator_kick_sig | at most 1.25 mV | 0.007 to 0.0153 (3 corners) | ramp_comparator, schematic | met |
| ramp_comparator_kick_ramp | at most 1.25 mV | 0.00013 to 0.00122 (3 corners) | ramp_comparator, schematic | met |
| ramp_comparator_offset_50mv | -5 to 5 mV | 0.165 (ss_cold) | ramp_comparator, schematic | met |
| ramp_comparator_offset_500mv | -5 to 5 mV | 0.1592 (ss_cold) | ramp_comparator, schematic | met |
| ramp_comparator_offset_1000mv | -5 to 5 mV | 0.118 (ss_cold) | ramp_comparator, schematic | met |
| ramp_comparator_offset_50mv_mismatch | -5 to 5 mV | -13.07 to 9.821 (20 samples) | ramp_comparator_offset, schematic | missed, pending |
| ramp_comparator_offset_500mv_mismatch | -5 to 5 mV | -13.09 to 4.706 (20 samples) | ramp_comparator_offset, schematic | missed, pending |
| ramp_comparator_offset_1000mv_mismatch | -5 to 5 mV | -13.1 to 4.678 (20 samples) | ramp_comparator_offset, schematic | missed, pending |
| ramp_decision_held | at most 10 % | 0.005123 to 0.01128 (3 corners) | ramp_comparator, schematic | met |
| ramp_slope_change | -0.5 to 0.5 % | -0.1565 (ss_cold) | ramp_reference, schematic | met |
| bias_startup | at most 15 us | 1 to 1.006 (3 corners) | startup, extracted gain8 | met |
| ota_startup | at most 15 us | 1.355 to 1.604 (3 corners) | startup, extracted gain8 | met |
| ramp_reference_startup_slow_hot | at most 20 us | 10.5 (ss_cold temp=100) | ramp_reference, schematic | met |
| ramp_reference_stability_fast_cold | at most 15 % | 8.937 (ff_hot temp=0) | ramp_reference, schematic | met |
| vbp_ripple | at most 0.3 mV | 0.0666 to 0.1816 (3 corners) | ramp_reference, schematic | met |

The ramp comparator's mismatch rows are the one miss, unmet after three recorded attempts. Its input pairs and weak-inversion mirrors give 5.1 to 5.7 mV rms. A folded cascode with large regular-vt pairs held every sample within 3.4 mV, but its 0.2 pF on the ramp input slowed the ramp by 6% and moved converter codes by 4 LSB, so it was not kept. The attempts are in the design notes.

The conversions of the convert bench, each from power-up and reset through 1 kOhm, against the model's prediction from block runs at the same corner (extracted gain8):

| Corner | 60 mV (range, code) | predicted | 500 mV (range, code) | predicted | forced gain 8, 0.8 V then 60 mV | forced gain 8, 95 mV (predicted) |
|---|---|---|---|---|---|---|
| tt | 0, 38 | 0, 38 | 1, 39 | 1, 39 | 63, then 38 | 60 (59) |
| ss_cold | 0, 37 | 0, 37 | 1, 39 | 1, 39 | 63, then 37 | 59 (59) |
| ff_hot | 0, 38 | 0, 38 | 1, 40 | 1, 39 | 63, then 38 | 60 (60) |

The model bench takes the stage gain from the extracted capacitors (Cs 841 fF, Cf 105.3 fF, Cp 33 fF at tt) and the OTA's open-loop gain (81.6 dB at 0.6 V out at tt), and gives 7.9845 against 7.9871 from its own transistor runs at tt. Its noise at gain 8 is 0.19 to 0.25 LSB rms, an estimate from `.noise` that is within the 0.3 LSB row but above the 0.15 LSB budget, because the OTA's noise frozen on the summing node at the end of reset is larger than kT/C of the array. The power of 57.2 uW at tt splits into 26.9 uW from vdd for the analog blocks and drivers (10.8 uW of it in the gain-8 stage, 5.1 uW in the ramp comparator and 5.1 uW in the switch drivers), 3.0 uW from vref, 0.6 uW into ibias and 26.7 uW of logic, 9.0 uW of it in the clock tree, from OpenSTA on the flow's routed sky130_fd_sc_hd netlist with its parasitics, propagated clock and co-simulated activity (power bench at tt on commit 4fb213f).

### Planted faults

Each is a patch that the fault check applies to a copy of the project, and each was caught in the same CI run.

| Fault | Slip | Caught by |
|---|---|---|
| double_feedback_unit | the dummy above the centre of the array drawn as a second feedback unit | stage_gain, 3.995 to 4.007 |
| short_ota_nmos | every NMOS of the OTA drawn and netlisted at 0.15 um, which lowers its open-loop gain | stage_gain, 7.223 to 7.775 |
| fb_under_bot (gain8 configuration) | a test point on `fb` run on metal2 under the bottom-plate bus, outside the shields | sum_fb_coupling, 0.974 fF |
| holdoff_three | the selector's hold-off set to three conversions | logic_failures, 19 |

### Plots

![Transfer curve, DNL and INL at tt](doc/img/linearity_tt.png)

![Conversions at tt](doc/img/conversion_tt.png)

The plots here and in the datasheet are generated by `scripts/plots.py` (it needs matplotlib): the model bench and the convert bench at tt and the settling bench at ss_cold from the runs of the same CI run, and the power plot by its `power_by_block` from the power bench's run at tt on commit 4fb213f. In the 500 mV conversion cdec is still high from power-up until the first evaluation of the ramp, which is why the control ignores cdec before edge 51.

### Gain-8 layout

![Gain-8 stage, drawn](doc/img/gain8_layout.png)

The stage is one cell of 97.4 x 107.8 um (10 496 um2), drawn by `scripts/layout/gain8.tcl` (`make layout`) with the kit's device generators. The array is a 5 x 5 common-centroid grid of 100 fF MIM units with the feedback unit in the centre and sixteen dummies, and the OTA's input pair and mirror are common centroid with end dummies. `signoff run signoff/gain8.toml` ends SIGNOFF PASS in the same CI run: zero DRC errors in the kit's KLayout deck and in Magic's full rules, LVS matched, the coupling row met and the planted layout fault caught. The plot is generated by `scripts/layout/plot_layout.py gain8`.

### Ramp core layout

![Ramp core, drawn](doc/img/ramp_core_layout.png)

The ramp reference and the ramp are one cell of 164.9 x 154.7 um (25 512 um2), drawn by `scripts/layout/ramp_core.tcl` (`make layout`). The two reference units and the 32 ramp units are the same 100 fF unit in one 9 x 7 grid with dummies around it, the reference units mirrored about the middle column above their switches. The servo's input pair is common centroid, and the reference and ramp sources are interdigitated in one row with their cascodes. `signoff run signoff/ramp_core.toml` ended SIGNOFF PASS when the cell was drawn, outside the CI run above: zero DRC errors in the kit's KLayout deck and in Magic's full rules, LVS matched, 0.311 fF from each switched plate to all other nets (at most 1 fF) and none between them (at most 0.2 fF). The results table above predates the drawn ramp core, so its ramp_reference rows are from the schematic. On the extracted cell, with the ramp comparator on the ramp, the ramp_reference bench at tt gives a step of 12.71 mV, a start-up of 11.875 us, an overshoot of 0.039 % and a vbp ripple of 0.547 mV (`signoff sim signoff/pumrange.toml ramp_reference --corner tt` on commit 4fb213f). The same bench gives a start-up of 13.625 us at ss_cold, 12.125 us at ff_hot, 15.125 us at ss, 1.62 V, 100 C and 17.25 us at ff, 1.98 V, 0 C, each with ibias and vref applied together with vdd. The plot is generated by `scripts/layout/plot_layout.py ramp_core`.

### Edge conversions

The whole converter in auto mode with the control co-simulated, at inputs near the ends of each range and through a drop to gain 1 and the return after four conversions below the threshold. Each frame is compared with the model's prediction from block runs at the same corner (rows edge_range, 0 errors, and edge_code, at most 2 LSB). These runs take about 17 minutes a corner, so they are a make target outside CI: `make -j2 edges` (configuration sweeps/edges.toml, extracted gain-8 stage). Every case was met at every corner. The table is printed by `python3 scripts/sweep_table.py build/sweeps edges tt,ss_cold,ff_hot` from the logs of that run on commit 37c3c4a. The circuits and the RTL have not changed since, and the converter decks have gained only the supply-metered top that the power bench uses.

| Case | Corner | Range, code | Predicted | Errors (range, LSB) |
|---|---|---|---|---|
| low_2mv | tt | 0, 1 | 0, 1 | |
| above_90mv | tt | 1, 7 | 1, 7 | |
| high_750mv | tt | 1, 59 | 1, 59 | |
| full_800mv | tt | 1, 63 | 1, 63 | |
| return | tt | 0, 38 / 1, 39 / 1, 5 / 1, 5 / 1, 5 / 1, 5 / 0, 38 | 0, 38 / 1, 39 / 1, 5 / 1, 5 / 1, 5 / 1, 5 / 0, 38 | |
| all | tt | | | 0, 0 |
| low_2mv | ss_cold | 0, 1 | 0, 1 | |
| above_90mv | ss_cold | 1, 7 | 1, 7 | |
| high_750mv | ss_cold | 1, 59 | 1, 59 | |
| full_800mv | ss_cold | 1, 63 | 1, 63 | |
| return | ss_cold | 0, 37 / 1, 39 / 1, 5 / 1, 5 / 1, 5 / 1, 5 / 0, 37 | 0, 37 / 1, 39 / 1, 5 / 1, 5 / 1, 5 / 1, 5 / 0, 37 | |
| all | ss_cold | | | 0, 0 |
| low_2mv | ff_hot | 0, 2 | 0, 1 | |
| above_90mv | ff_hot | 1, 7 | 1, 7 | |
| high_750mv | ff_hot | 1, 59 | 1, 59 | |
| full_800mv | ff_hot | 1, 63 | 1, 63 | |
| return | ff_hot | 0, 38 / 1, 40 / 1, 5 / 1, 5 / 1, 5 / 1, 5 / 0, 38 | 0, 38 / 1, 39 / 1, 5 / 1, 5 / 1, 5 / 1, 5 / 0, 38 | |
| all | ff_hot | | | 0, 1 |

Two frames at ff_hot differ from the model by 1 LSB: 2 mV read code 2 against 1, and the 500 mV frame of the return sequence read 40 against 39, as in the convert bench.

### Crossings

Each block's shortest bench was run once at five points of the specification's ranges beyond the three locked corners (`make -j4 crossings`, configuration sweeps/crossings.toml). Every row was met at every point. The table, with its command, is in the design notes under Crossings.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vin | analog in | 0 to 0.8 V | current-sense voltage, driven through 1 kOhm |
| vref | analog in | 1.2 V | reference for the divider |
| ibias | analog in | 1 uA into the pin | bias current, sunk by an NMOS diode |
| clk | in | 8 MHz | conversion clock and ramp reference clock |
| rst_n | in | low active | asynchronous reset, released on a rising clock edge |
| mode[1:0] | in | | 00 and 11 auto, 01 forced gain 1, 10 forced gain 8 |
| range | out | | 1 at gain 1, 0 at gain 8 |
| code[5:0] | out | | conversion result, saturating at 63 |
| done | out | | high for one clock when range and code are updated |
| vdd, vss | supply | 1.62 to 1.98 V | one supply for analog and logic |

A conversion is 160 clocks: track (edges 0 to 16.5), range decision (17.5), amplify (18 to 50) and a ramp of at most 80 counts (50 to 130). At gain 8 the code is the count less the 16-count pedestal and one count of decision latency.

## Running it

Both commands install what they need (a Python environment in `.venv`) on a fresh machine with the tools of the `chip` image (ngspice 45 with d_cosim, Icarus, Yosys, OpenROAD with OpenROAD-flow-scripts in $FLOW_HOME, OpenSTA, Magic, Netgen, KLayout and the sky130A PDK):

- `make convert` runs the main job: the whole converter at tt converting 60 mV and 500 mV from reset, every analog block as transistors and the control RTL co-simulated in Icarus. It prints the range and code of each conversion beside the model's prediction.
- `make check` builds the RTL, draws the gain-8 stage and the ramp core, runs `signoff run` on `signoff/gain8.toml`, `signoff/ramp_core.toml` and `signoff/pumrange.toml`, and then the project's own tests. This is what `.ci/run` calls, after installing any missing Debian package.
- `make layout` draws the gain-8 stage and the ramp core into build/gds/gain8.gds and build/gds/ramp_core.gds, and `make flow` takes the control through the OpenROAD flow into build/flow (`NUM_CORES` holds it to fewer cores). `make -j4 crossings` and `make -j2 edges` run the sweeps outside CI, with their logs in build/sweeps/.
- `PYTHONPATH=. python3 scripts/plots.py` redraws the plots from build/signoff/pumrange/spec after a sign-off, and `python3 scripts/datasheet_table.py` prints the datasheet's table from the same run.

## Sign-off

The project needs the `signoff` command, which judges every row of the specification on the benches here. Only a last line of SIGNOFF PASS is signed off. `signoff run signoff/gain8.toml` and `signoff run signoff/ramp_core.toml` end SIGNOFF PASS. `signoff run signoff/pumrange.toml` ends SIGNOFF OPEN, which is not signed off, because five rows in `signoff/pending` are unmet: the three mismatch rows of the ramp comparator (three recorded attempts), ramp_step (12.71 mV at tt on the extracted ramp core against 12.5 mV within 1 %) and vbp_ripple (0.55 mV at tt against 0.3 mV, with the real comparator on the ramp). ramp_step_mismatch is listed there as not built.

`.ci/run` on a clean clone of commit b2fd74c with an empty HOME took 29.3 minutes of wall time and 206.3 CPU minutes (user and system time of the whole run, from `/usr/bin/time -v`) on 8 cores. It ended SIGNOFF PASS for gain8 and ramp_core and SIGNOFF OPEN for pumrange (50 of 55 items of the spec check passed, four of four faults caught, among them short_ota_nmos_model on the model_gain bench), and then 173 passed in the project's own tests. The spec check of pumrange took 25.3 minutes of it; its share by bench was not recorded. That run is over the project's budget of 200 CPU minutes for `.ci/run`. The run on commit b30ac54 took 23.6 minutes of wall time and 166.5 CPU minutes on 8 cores; the commits between change only the procedure of Magic's DRC report in the layout scripts and documents, so the same work took about a quarter more CPU time in the later run, and the budget is not held with a margin that covers that spread. The results table above and the datasheet's tables still come from the run on bf1b794 and have not been regenerated from the runs on b30ac54 or b2fd74c, so their ramp, model, convert and logic figures predate the drawn ramp core, the model's own terms, the bench loads and the routed logic netlist, while their power figures come from the power bench's run at tt on commit 4fb213f; the design notes give the newer single-bench figures with their commands.

The run on bf1b794, whose figures fill the results table, was the second on a clean clone of that line of work. The first, on commit 0fc684a, ended the same way, but two of its parallel ngspice runs had started without the start-up file (design notes, Converter bench), so its figures are not used.

## Repository

| Path | Contents |
|---|---|
| spice/ | one block a file, hand-written SPICE subcircuits, and the converter top `pumrange.spice` |
| rtl/ | the conversion control in SystemVerilog |
| benches/ | ngspice decks, the command benches (convert, power, model, logic_bench, logic_reset, logic_flow) and the converter decks they share |
| model/ | the frame equations: the stage from its capacitors and the OTA gain, the ramp, both comparators, kT/C and noise, code density |
| flow/ | the OpenROAD flow's design configuration, constraints and timing script, run by `scripts/flow.sh` |
| signoff/ | the sign-off configurations (the converter, the drawn gain-8 stage and the drawn ramp core), the locked limits and the pending list |
| sweeps/ | configurations of the crossings and the edge conversions, run outside CI |
| scripts/ | the layout scripts of the gain-8 stage and the ramp core with their plot, the flow script, the datasheet plots and table, and the sweep table printer |
| tests/ | tests of the model and the measurement code, the logic bench's cases (tests/cases/) and the planted faults |
| doc/ | datasheet, design review, design notes and plots (generated by `scripts/plots.py` and `scripts/layout/plot_layout.py`) |
