# pumrange

pumrange is an auto-ranging single-slope ADC for on-die power telemetry in SKY130 (1.8 V core devices). It digitizes a power domain's current-sense voltage of 0 to 0.8 V at 50 kS/s over a 512:1 range, with gains of 1 and 8, a range bit and a 6-bit code, within 120 uW. A held sample above 80 mV drops to gain 1 in the same frame, and the return to gain 8 waits for four conversions below it.

The ramp current is set by a switched-capacitor loop rather than by the bias current. A 200 fF capacitor is charged to the 0.2 V tap and emptied once a clock, a servo sets a PMOS source to supply exactly that charge, and a copy of the source charges the 3.2 pF ramp. Each clock then adds 0.2 V x 200 fF / 3.2 pF = 12.5 mV at every process and capacitor corner, and the 0.2 V pedestal of the gain-8 stage is exactly 16 counts because it comes from the same tap.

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

Every figure below comes from the `signoff run signoff/pumrange.toml` inside one `.ci/run` on a clean clone (8 cores), on the schematic netlists with estimated wire loads. No block is drawn yet, so no figure is from an extracted layout. "Worst" is the worst corner of tt, ss_cold (ss, 1.62 V, 0 C) and ff_hot (ff, 1.98 V, 100 C); mismatch runs have 20 fixed-seed samples at tt.

| Row | Limit | Figure | Run | Status |
|---|---|---|---|---|
| stage_gain | 7.88 to 8.12 V/V | 7.985 to 7.994 | gain bench, every corner, schematic | met on the schematic, layout pending |
| stage_gain_mismatch | 7.88 to 8.12 V/V | 7.983 to 8.001 | gain bench, tt, 20 samples, schematic | met on the schematic, layout pending |
| ota_pm_amplify | at least 60 deg | 90.0 worst (ff_hot) | ota_loop bench, every corner, schematic | met on the schematic, layout pending |
| ota_pm_reset | at least 45 deg | 62.4 worst (ff_hot) | ota_loop bench, every corner, schematic | met on the schematic, layout pending |
| settling | at most 0.2 % | 0.0067 % | settling bench, ss_cold, schematic | met on the schematic, layout pending |
| ramp_reference_startup | at most 20 us | 12.9 worst (tt) | ramp_reference bench, every corner, schematic | met |
| ramp_reference_stability | at most 15 % | 3.6 worst (tt) | ramp_reference bench, every corner, schematic | met |
| range_threshold | 65 to 95 mV | 80.1 to 80.6 | threshold bench, every corner, schematic | met |
| range_threshold_mismatch | 65 to 95 mV | 76.1 to 86.4 | threshold bench, tt, 20 samples, schematic | met |
| convert_range_tt | 0 errors | 0 | convert bench, tt, schematic | met |
| convert_code_tt | at most 1 LSB | 0 | convert bench, tt, schematic | met |
| convert_range | 0 errors | 0 | convert bench, every corner, schematic | met |
| convert_code | at most 2 LSB | 1 worst (ff_hot) | convert bench, every corner, schematic | met |
| power | at most 120 uW | 42.8 | power bench, tt, schematic, logic from OpenSTA | met |
| model rows (stretch) | | not measured | | pending |
| logic bench, reset test and flow rows | | not built | | pending |

The conversions of the convert bench, each from power-up and reset through 1 kOhm, against the model's prediction from block runs at the same corner:

| Corner | 60 mV (range, code) | predicted | 500 mV (range, code) | predicted | forced gain 8, 0.8 V then 60 mV | forced gain 8, 95 mV (predicted) |
|---|---|---|---|---|---|---|
| tt | 0, 38 | 0, 38 | 1, 39 | 1, 39 | 63, then 38 | 60 (59) |
| ss_cold | 0, 37 | 0, 37 | 1, 39 | 1, 39 | 63, then 37 | 59 (59) |
| ff_hot | 0, 38 | 0, 38 | 1, 40 | 1, 39 | 63, then 38 | 60 (60) |

The model's figures at tt were a ramp step of 12.765 mV (1.9% above 12.5 mV, a fixed ratio that the model takes in), a stage gain of 7.994 and a pedestal of 0.2032 V. The power at tt splits into 23.3 uW from vdd for the analog blocks and drivers, 3.0 uW from vref, 0.6 uW into ibias and 15.9 uW of logic. The logic share is OpenSTA's report_power on the synthesised sky130_fd_sc_hd netlist, with the activity of that netlist co-simulated in the same two frames.

Project rows of our own, from the same run:

| Row | Limit | Figure | Run | Status |
|---|---|---|---|---|
| hold_held_drift | within 1 mV | 0.023 mV | hold bench, ff_hot, schematic | met |
| hold_amp_drift | within 3.125 mV (0.25 count) | 0.14 mV | hold bench, ff_hot, schematic | met |
| ramp_comparator_kick_sig | at most 1.25 mV | 1.08 (tt), 1.00 (ss_cold), 1.46 (ff_hot) | ramp_comparator bench, every corner, schematic | missed at ff_hot, pending |
| ramp_comparator_kick_ramp | at most 1.25 mV | 0.18 worst | ramp_comparator bench, every corner, schematic | met |
| ramp_comparator_offset at 0.05, 0.5, 1.0 V | within 5 mV | 0.17, 0.16, 0.16 mV | ramp_comparator bench, ss_cold, schematic | met |
| ramp_decision_held | at most 10 % | 0.012 % worst | ramp_comparator bench, every corner, schematic | met |
| ramp_slope_change | within 0.5 % | -0.15 % | ramp_reference bench, ss_cold, schematic | met |

![Conversions at tt](doc/img/conversion_tt.png)

![Ramp at each evaluation, tt](doc/img/ramp_tt.png)

The plots are generated by `scripts/plots.py` (it needs matplotlib) from the convert bench's runs at tt. In the 500 mV conversion cdec is still high from power-up until the first evaluation of the ramp, which is why the control ignores cdec before edge 51.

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
- `make check` builds the RTL, runs `signoff run signoff/pumrange.toml` and then the project's own tests. This is what `.ci/run` calls, after installing any missing Debian package.

## Sign-off

The project needs the `signoff` command, which judges every row of the specification on the benches here. Only a last line of SIGNOFF PASS is signed off. The current verdict is SIGNOFF OPEN, not signed off, because the items in `signoff/pending` are not met or not built yet. Each row there gives its reason.

`.ci/run` on a clean clone with an empty HOME took 27.8 minutes of wall time (202 CPU minutes) on 8 cores and ended SIGNOFF OPEN, then 29 passed in the project's own tests. The tables above are the figures of that run. Its longest bench is the convert bench, which runs seven block simulations and four converter runs at each corner.

## Repository

| Path | Contents |
|---|---|
| spice/ | one block a file, hand-written SPICE subcircuits, and the converter top `pumrange.spice` |
| rtl/ | the conversion control in SystemVerilog |
| benches/ | ngspice decks, and the convert and power command benches with their converter decks |
| model/ | the frame equations that predict range and code from block runs |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | model tests and the planted faults |
| doc/ | design review, design notes and datasheet plots (`scripts/plots.py` generates the plots) |
