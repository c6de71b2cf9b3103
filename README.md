# pumrange

pumrange is an auto-ranging single-slope ADC for on-die power telemetry in SKY130 (1.8 V core devices). It digitizes a power domain's current-sense voltage of 0 to 0.8 V at 50 kS/s over a 512:1 range, with gains of 1 and 8, a range bit and a 6-bit code, within 120 uW. A held sample above 80 mV drops to gain 1 in the same frame, and the return to gain 8 waits for four conversions below it.

The ramp current is set by a switched-capacitor loop rather than by the bias current. A 200 fF capacitor is charged to the 0.2 V tap and emptied once a clock, a servo sets a PMOS source to supply exactly that charge, and a copy of the source charges the 3.2 pF ramp. Each clock then adds 0.2 V x 200 fF / 3.2 pF = 12.5 mV at every process and capacitor corner, and the 0.2 V pedestal of the gain-8 stage is exactly 16 counts because it comes from the same tap.

The gain-8 stage (OTA, capacitor array and switches) is drawn in Magic and simulated from its extracted netlist in every bench that uses it. The other blocks are simulated as schematics.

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

Every figure below comes from one `.ci/run` on a clean clone of this revision (8 cores, empty HOME), which ran `signoff run signoff/gain8.toml` and `signoff run signoff/pumrange.toml`. "Extracted" means the gain-8 stage from its extracted layout with the other blocks as schematics, and "schematic" means no extracted block takes part. Corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 100 C, low). Mismatch runs have 20 fixed-seed samples at tt.

| Row | Limit | Figure | Netlist | Run | Status |
|---|---|---|---|---|---|
| stage_gain | 7.88 to 8.12 V/V | 7.983 to 8.006 | extracted | gain bench, every corner | met |
| stage_gain_mismatch | 7.88 to 8.12 V/V | 7.978 to 8.025 | extracted | gain bench, tt, 20 samples | met |
| ota_pm_amplify | at least 60 deg | 89.5 worst (ff_hot) | extracted | ota_loop bench, every corner | met |
| ota_pm_reset | at least 45 deg | 58.8 worst (ff_hot) | extracted | ota_loop bench, every corner | met |
| settling | at most 0.2 % | 0.0063 % | extracted | settling bench, ss_cold | met |
| ramp_reference_startup | at most 20 us | 13.75 to 15.5 | schematic | ramp_reference bench, every corner | met |
| ramp_reference_stability | at most 15 % | 2.06 worst (tt) | schematic | ramp_reference bench, every corner | met |
| range_threshold | 65 to 95 mV | 80.1 to 80.5 | schematic | threshold bench, every corner | met |
| range_threshold_mismatch | 65 to 95 mV | 73.9 to 84.6 | schematic | threshold bench, tt, 20 samples | met |
| convert_range_tt | 0 errors | 0 | extracted | convert bench, tt | met |
| convert_code_tt | at most 1 LSB | 0 | extracted | convert bench, tt | met |
| convert_range | 0 errors | 0 | extracted | convert bench, every corner | met |
| convert_code | at most 2 LSB | 1 worst (ff_hot) | extracted | convert bench, every corner | met |
| power | at most 120 uW | 44.4 | extracted | power bench, tt, logic from OpenSTA | met |
| model rows (stretch) | | not measured | | no model bench yet | pending |
| logic bench, reset test and flow rows | | not measured | | not built yet | pending |

The conversions of the convert bench, each from power-up and reset through 1 kOhm, against the model's prediction from block runs at the same corner (extracted):

| Corner | 60 mV (range, code) | predicted | 500 mV (range, code) | predicted | forced gain 8, 0.8 V then 60 mV | forced gain 8, 95 mV (predicted) |
|---|---|---|---|---|---|---|
| tt | 0, 38 | 0, 38 | 1, 39 | 1, 39 | 63, then 38 | 60 (59) |
| ss_cold | 0, 37 | 0, 37 | 1, 39 | 1, 39 | 63, then 37 | 59 (59) |
| ff_hot | 0, 38 | 0, 38 | 1, 40 | 1, 39 | 63, then 38 | 60 (60) |

The model's figures at tt were a ramp step of 12.767 mV (2.1% above 12.5 mV, a fixed ratio that the model takes in), a stage gain of 7.987 and a pedestal of 0.2041 V. The power at tt splits into 24.9 uW from vdd for the analog blocks and drivers, 3.0 uW from vref, 0.6 uW into ibias and 15.9 uW of logic. The logic share is OpenSTA's report_power on the synthesised sky130_fd_sc_hd netlist, with the activity of that netlist co-simulated in the same frames.

Project rows of our own, from the same run:

| Row | Limit | Figure | Netlist | Run | Status |
|---|---|---|---|---|---|
| hold_held_drift | within 1 mV | 0.027 mV | extracted | hold bench, ff_hot | met |
| hold_held_low_drift | within 1 mV | 0.92 mV | extracted | hold bench, ff_hot | met |
| hold_amp_drift | within 3.125 mV (0.25 count) | 0.13 mV | extracted | hold bench, ff_hot | met |
| track_hold_pedestal at 0, 80 mV, 0.8 V | within 1 mV | 0.71 mV worst (80 mV, ff_hot) | schematic | track_hold bench, every corner | met |
| ramp_comparator_kick_sig | at most 1.25 mV | 0.015 mV worst (ff_hot) | schematic | ramp_comparator bench, every corner | met |
| ramp_comparator_kick_ramp | at most 1.25 mV | 0.0012 mV worst | schematic | ramp_comparator bench, every corner | met |
| ramp_comparator_offset at 0.05, 0.5, 1.0 V | within 5 mV | 0.17, 0.16, 0.12 mV | schematic | ramp_comparator bench, ss_cold | met |
| ramp_comparator_offset mismatch at 0.05, 0.5, 1.0 V | within 5 mV, every sample | -13.1 to 9.8, -13.1 to 4.7, -13.1 to 4.7 mV | schematic | ramp_comparator_offset bench, tt, 20 samples | missed after three recorded attempts, pending |
| ramp_decision_held | at most 10 % | 0.011 % worst | schematic | ramp_comparator bench, every corner | met |
| ramp_slope_change | within 0.5 % | -0.16 % | schematic | ramp_reference bench, ss_cold | met |
| ramp_reference_startup_slow_hot | at most 20 us | 10.5 us | schematic | ramp_reference bench, ss_cold at 100 C | met |
| ramp_reference_stability_fast_cold | at most 15 % | 8.9 % | schematic | ramp_reference bench, ff_hot at 0 C | met |
| vbp_ripple | at most 0.3 mV | 0.18 mV worst (ss_cold) | schematic | ramp_reference bench, every corner | met |
| bias_startup | at most 15 us | 1.01 us worst | extracted | startup bench, every corner | met |
| ota_startup | at most 15 us | 1.60 us worst (ss_cold) | extracted | startup bench, every corner | met |
| sum_fb_coupling | at most 0.3 fF | 0.164 fF | extracted | coupling bench of signoff/gain8.toml | met |

The ramp comparator's mismatch rows are the one miss. Its input pairs and weak-inversion mirrors give 5.1 to 5.7 mV rms. A folded cascode with large regular-vt pairs held every sample within 3.4 mV, but its 0.2 pF on the ramp input slowed the ramp by 6% and moved converter codes by 4 LSB, so it was not kept. The attempts are in the design notes.

![Conversions at tt](doc/img/conversion_tt.png)

![Ramp at each evaluation, tt](doc/img/ramp_tt.png)

The plots are generated by `scripts/plots.py` (it needs matplotlib) from the convert bench's runs at tt of the same CI run. In the 500 mV conversion cdec is still high from power-up until the first evaluation of the ramp, which is why the control ignores cdec before edge 51.

### Gain-8 layout

![Gain-8 stage, drawn](doc/img/gain8_layout.png)

The stage is one cell of 97.4 x 107.8 um (10 496 um2), drawn by `scripts/layout/gain8.tcl` (`make layout`) with the kit's device generators. The array is a 5 x 5 common-centroid grid of 100 fF MIM units with the feedback unit in the centre and sixteen dummies, and the OTA's input pair and mirror are common centroid with end dummies. `signoff run signoff/gain8.toml` ends SIGNOFF PASS in the same CI run: zero DRC errors in the kit's KLayout deck and in Magic's full rules, LVS matched, the coupling row met and the planted layout fault caught. The plot is generated by `scripts/layout/plot_gain8.py`.

### Edge conversions

The whole converter in auto mode with the control co-simulated, at inputs near the ends of each range and through a drop to gain 1 and the return after four conversions below the threshold. Each frame is compared with the model's prediction from block runs at the same corner (rows edge_range, 0 errors, and edge_code, at most 2 LSB). These runs take about 17 minutes a corner, so they are a make target outside CI: `make -j2 edges` (configuration sweeps/edges.toml, extracted gain-8 stage). Every case was met at every corner. The table is printed by `python3 scripts/sweep_table.py build/sweeps edges tt,ss_cold,ff_hot` from the logs of that run on this revision.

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

Both commands install what they need (a Python environment in `.venv`) on a fresh machine with the tools of the `chip` image (ngspice 45 with d_cosim, Icarus, Yosys, OpenSTA and the sky130A PDK):

- `make convert` runs the main job: the whole converter at tt converting 60 mV and 500 mV from reset, every analog block as transistors and the control RTL co-simulated in Icarus. It prints the range and code of each conversion beside the model's prediction.
- `make check` builds the RTL, draws the gain-8 stage, runs `signoff run signoff/gain8.toml` and `signoff run signoff/pumrange.toml`, and then the project's own tests. This is what `.ci/run` calls, after installing any missing Debian package.
- `make layout` draws the gain-8 stage into build/gds/gain8.gds. `make -j4 crossings` and `make -j2 edges` run the sweeps outside CI, with their logs in build/sweeps/.

## Sign-off

The project needs the `signoff` command, which judges every row of the specification on the benches here. Only a last line of SIGNOFF PASS is signed off. `signoff run signoff/gain8.toml` ends SIGNOFF PASS. `signoff run signoff/pumrange.toml` ends SIGNOFF OPEN, which is not signed off, because the items in `signoff/pending` are not met or not built yet. Each row there gives its reason.

`.ci/run` on a clean clone with an empty HOME took 19.8 minutes of wall time (145 CPU minutes) on 8 cores, ended SIGNOFF PASS for gain8 and SIGNOFF OPEN for pumrange, and then 44 passed in the project's own tests. The tables above are the figures of that run. The spec check of pumrange took 19.4 minutes of it, and its longest bench is the convert bench, which runs seven block simulations and four converter runs at each corner.

## Repository

| Path | Contents |
|---|---|
| spice/ | one block a file, hand-written SPICE subcircuits, and the converter top `pumrange.spice` |
| rtl/ | the conversion control in SystemVerilog |
| benches/ | ngspice decks, and the convert and power command benches with their converter decks |
| model/ | the frame equations that predict range and code from block runs |
| signoff/ | the sign-off configurations (the converter and the drawn gain-8 stage), the locked limits and the pending list |
| sweeps/ | configurations of the crossings and the edge conversions, run outside CI |
| scripts/ | the gain-8 layout script and its plot, the datasheet plots and the sweep table printer |
| tests/ | model tests and the planted faults |
| doc/ | design review, design notes and plots (generated by `scripts/plots.py` and `scripts/layout/plot_gain8.py`) |
