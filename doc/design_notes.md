# Design notes

Each failure met while building pumrange, with its cause and the fix. A figure here that names no bench comes from an exploratory plain ngspice run of the block, at tt unless a corner is named; those runs are not kept in the project. The figures of record are in the README, each with its bench and corner.

## Control logic

- The output register first took the count as it stood before the output edge, so a trip seen on the 80th evaluation was lost and every code came out one count low. The last ramp sample arrives on the output edge itself. The result is now formed from the count including that sample (`final_counts`, `final_tripped`).

## Control logic flow

`scripts/flow.sh` (`make flow`) takes the control through the stock OpenROAD flow on sky130hd and then times the routed netlist with OpenSTA once for each library corner, with the flow's extracted parasitics and the same SDC. The logic_flow bench runs it into its own folder and reads the detailed router's DRC report, the antenna check after routing and the two timing reports. The SDC puts a 5% derate on every delay (0.95 early, 1.05 late).

- We use the -40 C views for both corners, ss at 1.60 V and ff at 1.95 V. At 1.6 V the ss cells are slower cold than hot (a dfrtp_1 clock-to-output of 0.59 ns at -40 C against 0.57 ns at 100 C), so the cold view covers the 0 to 100 C range of the specification.
- `rdec` and `cdec` are constrained from the falling edge on which the comparators evaluate, with 40 ns allowed for the decision. `mode` and every output have 25 ns, a fifth of the clock. `rst_n` is a false path, because its release is synchronised inside.
- The worst hold check is the removal of the synchroniser's reset at the registers it clears. The flow repairs hold with both corners loaded and a 0.1 ns margin.
- The tie cell that feeds the synchroniser's first stage is padded by one site on each side before every legalisation (`flow/tie_padding.tcl`), because a `conb_1` beside some cells breaks npc.2 on sky130hd. The platform's KLayout deck, run by hand with its front-end rules switched on, found no error on the layout with or without the padding. Neither that run nor an LVS is part of the bench.

| Figure (logic_flow bench, 3 cores) | Slow | Fast |
| --- | --- | --- |
| Worst setup slack | 20.28 ns | 22.03 ns |
| Worst hold slack | 0.133 ns | 0.101 ns |

The route ends with no DRC violation (37 to 94 after the first passes of the router) and no antenna violation. The block has 375 placed cells besides fill, 2998 um2 at 44% utilisation, and the flow takes about 1.5 minutes on 3 cores. No step of the flow has failed on this design.

## Converter bench

- The parallel runs of a command bench share one folder, and each rewrote the ngspice start-up file there before it ran. A rewrite truncates the file first, so an ngspice that started in that moment read nothing and ran without the compatibility mode and the one-thread setting. In the CI run on commit 0fc684a this hit two gain-8 trip runs (one in the convert bench and one in the model bench at tt), whose stage gain read 7.9843 where the same deck gives 7.9872. The file is now put in place by an atomic rename, and a run whose log lacks ngspice's note that it read the file fails.
- The co-simulated control saw no ports at all (d_cosim warned of 6/0 inputs and 16/0 outputs) with the RTL compiled to `pumrange_control.vvp` and `sim_args` naming `pumrange_control`. Compiled to a file with no extension, as in ngspice's own Icarus examples, every port was found, so the benches compile it that way.

## Gain-8 stage

- The reset configuration had 49 to 58 degrees of phase margin with a 10 kOhm nulling resistor, because the second-stage pole sees about 0.9 pF of array in reset. About 47 kOhm moves the zero into the left half plane near 10 MHz and gives 62 to 72 degrees.
- Input offset was 3.3 mV sigma with a 10/1 pair over a 4/1 mirror. A 20/1 pair over an 8/2 mirror gives 1.9 mV. The longer mirror's pole then took reset margin from 66 to 59 degrees, which the 47 kOhm resistor recovered.
- A dummy on the summing node cancelled the reset switch's pedestal (-0.7 mV) but its junctions took the ff_hot leakage to 4.2 pA, over the 3 pA budget. It was removed, and the model takes the pedestal (about +4 mV at the output) from the block run.
- The amplify-case loop-gain bench railed at first, because the summing node has no DC path with the reset open. A very large inductor from the summing node to a fixed level now sets the operating point and does nothing above 10 Hz.
- A leakage reading of 3 to 5 pA came from a drift window that started inside the settling tail. Measured from edge 50 it is 1.4 pA at ff_hot.

## Gain-8 layout

The stage is drawn by `scripts/layout/gain8.tcl` (`make layout`) as one cell of 97.4 x 107.8 um. The array is a 5 x 5 grid of 100 fF units at an 11 um pitch, the feedback unit in the centre, the eight sampling units around it and sixteen dummies with both plates on vss. A grounded metal3 mesh runs in every gap, and each active top plate reaches the metal5 `sum` stripes through the same metal4 tab and via4. The OTA's input pair and mirror are common centroid with dummies at the row ends, and every device group has its taps.

- Unrelated metal3 must stay 1.34 um from a MIM (capm.11). At a 9.4 um pitch there was no room for a shield between rows, so the pitch is 11 um both ways.
- Plates wider than 3 um need 0.4 um to other metal3 (met3.3d). Shields and bridges were moved out to match.
- Magic refuses a via4 on the cap's own top contact, so each active plate has an identical metal4 tab into the gap with the via4 there.
- Gate connections first missed their pads, because the pad offsets were read at twice their size, and left metal1 minimum-area errors.
- n-diffusion in the middle of the 12-finger NMOS row was more than 15 um from a substrate tap (LU.2). A tap was added there.
- The resistor extracted as `res_generic_po`, because loading Magic's DRC style dropped its RPM layer from the GDS. The script now writes the GDS before any DRC runs.
- `fb` on bare metal2 in the array gaps took 0.33 fF from `bot`, over the 0.3 fF allowed. On metal1 under a vss metal2 cover it took 0.27 fF, and with metal1 vss guards beside it 0.058 fF.
- `sum` and `fb` took 0.24 fF from `middle`. With the `middle` track nearest the reset row and the `tap200` track between it and `sum`, that is 0.164 fF.
- Magic puts about 5 fF between each unit's top plate and its own bottom plate beside the MIM device, 41.3 fF from `sum` to `bot` and 5.3 fF from `sum` to `fb`. That fringe is part of each unit, the same for the sampling and the feedback units, so the coupling row leaves the `sum` to `bot` pair out and the coupling bench prints it apart (`sum_bot_ff`). Counted as coupling, the row would read 41 fF.
- The nulling resistor is four 25 um segments in series, which LVS merges into the schematic's 100 um. The kit's model adds an end resistance to each segment, so the extracted resistor is an estimated 2.6% above the schematic's.
- The reset configuration's phase margin fell from 62.4 to 58.7 degrees at ff_hot on the extracted stage (row ota_pm_reset, at least 45).

## Sampling and range decision

- The first range comparator had a fast tail (4/0.15) and kicked both inputs by about 80 mV within 1 ns, before the mux node could follow `held`. The kick on `held` was 9 mV smaller than on `held_tap`, and the threshold moved to 88.6 mV. A deliberately weak tail (0.42/0.5) spreads the kick over a few ns, and the systematic offset is now under 0.7 mV at every corner.
- A footer-evaluated latch with its inputs on top pinned the threshold at the edge of the bisection bracket, and PMOS dummies on each input driven by `eval_b` increased the kick. Neither was kept.
- Comparator offset was 3.4 mV rms with 8 um2 inputs. A longer channel did not help, because the latch then weighs more. Doubling the width gives 2.4 mV rms alone.
- Injection on `held` ran from -0.5 to +0.8 mV with the input level, with +0.7 mV from the bottom-plate switch. A dummy on the bottom switch and a longer NMOS dummy (0.42/1.4, because the bottom plate floats when the gate opens and more than half the channel charge lands on `held`) bring it under 1 mV at 0, 80 mV and 0.8 V.
- The 0.2 V tap with 3 pF of decoupling left 84 uV unsettled after one track at ss_cold. Two 1 pF units leave 2 uV.
- The pedestal step on `held` was 1.10 mV at 80 mV at ff_hot (track_hold bench), over the 1 mV budget, with the NMOS dummy at 0.42/1.4. Its channel charge lands wholly on `held`, and at ff_hot it outweighed the gate's own. At 0.42/1.3 the step is 0.2 to 0.7 mV at every corner and crossing.
- In a gain-1 frame `held` sits near 0 V with the amp side of the mux at the 0.2 V tap, where the mux's low-vt NMOS has zero gate-source voltage. With the input gate also leaking toward a 0.8 V input, `held` drifts 0.92 mV over 14 us at ff_hot (hold bench, row hold_held_low_drift). A 1 um long amp-side NMOS would take it to 0.72 mV. It was left at 0.5 um, because the ramp comparator's kick figures rest on that device.
- The divider draws 2.83 uA with low resistors (ff_hot), over its 2.5 uA budget. No limit of the specification rests on it, and the power row has room, so it stands.

## Ramp reference and ramp

- Start-up was slew-limited at first. About 20 nA of fold current into 2 pF moved `vgate` at roughly 10 mV/us. A start-up path now acts while `x` is far below the tap: `fold_x` lifts `x` and pulls `vgate` toward it, through two devices with their sources on `x`, so at balance they sit near zero gate-source voltage.
- The first pull device had its source on ground and leaked about 10 nA at ff_hot, because `fold_x` sits near threshold. That gave a 4.8 mV servo offset and a +2.4% step. Moving its source to `x` fixed it.
- Large mirror gates (w=1 l=20) held the servo mirror off for about 10 us after power-up, which gave a 30% current overshoot and a 19 us start-up. w=0.42 l=4 recovers in about 2 us.
- The reference overshot by 13% at ss_cold on the tap step with 2 pF of compensation. 2.5 pF held it under 4% at the three corners, but not over the specification's ranges (below).
- The step is 12.73 to 12.77 mV at every corner, 1.9% above 12.5 mV, from the ripple on `x` and the parasitics of the ramp node. It is a fixed ratio, and the model takes the measured ramp at each evaluation.
- With the servo's tail and fold sinks on `vbp` and `vbn`, its loop gain moved about 4.6 times over the ranges while its load followed the capacitor corner. At ss, 1.62 V, 100 C the start-up took 28 us, with a slow tail of about 5 us after the start-up path let go, and at ff, 1.98 V, 0 C the overshoot was 15.03% (the 15% row). Most of the tail and of both fold sinks now copy the ramp source current, which is the switched-capacitor conductance times the tap, so the pair's gm follows the capacitor corner and the loop gain moves about 2 times, with temperature alone. A small tail from `vbp` still runs the servo at power-up while the source is off.
- Fold sinks on `vbn` ran from 0.4 to 1.0 of the tail over the corners, and the start-up then stuck with `x` at 0.5 V at ss_cold or never raised `fold_x` at ff, 1.62 V, 100 C. The sinks now mirror a replica of the tail at 0.85 of it.
- Stronger start-up devices pulled `vgate` past its final value and lifted `x` to 0.5 V, which took 5 to 10 us to recover. `xn_pre` is now 0.42/4 and `xn_boost` 0.42/2.
- With about 3.6 pF of compensation, returned to `vbp` so that `vgate` starts near the mirrored bias, the start-up is 10.5 us at ss, 1.62 V, 100 C and the overshoot 8.94% at ff, 1.98 V, 0 C (ramp_reference bench, `--corner ss_cold --at temp=100` and `--corner ff_hot --at temp=0`). Returned to vdd, `vgate` starts with the source and its copies off, and the start-up took 31 to 40 us.
- The capacitor puts the ramp's reset edges onto `vbp`, which biases the OTA, the comparator preamplifier and every PMOS source. The ripple on `vbp` over a settled frame is 0.13 mV at tt, 0.18 mV at ss_cold and 0.07 mV at ff_hot (ramp_reference bench, row vbp_ripple at 0.3 mV, which moves a PMOS source by 1% at most). Over one clock it is about 0.02 mV, and the spread of the per-clock ramp current is under 0.2%, so the capacitor stays on `vbp`.

### Ramp step at the corners and under mismatch

The step must hold 12.5 mV within 1% at every corner (row ramp_step) and within 2% over 20 mismatch samples (row ramp_step_mismatch). Both rows are still open, and the circuit stands as before. The bench now loads the ramp with the real ramp comparator behind the mux and powers `vref` up with the supply through 100 Ohm.

- With the comparator in place of the 30 fF load, the circuit as built gives a step of 12.773 mV, a start-up of 15.5 us and an overshoot of 1.84% at tt (`signoff sim signoff/pumrange.toml ramp_reference --corner tt`, schematic).
- We checked the cause of the +2% step in scratch runs of the bench at tt. The top plate of a switched capacitor ends its phase at 204.5 mV while the mean of `x` is 200.0 mV, which is +2.2% of step. Removing the 30 fF load raised the step by 0.9%, and 1 fF of wiring on each plate raised it by 1.0%.
- A DC stand-in of the switched capacitors (625 kOhm on `x`), with each device's threshold moved in turn, puts the step's mismatch at 3.2% rms for the circuit as built. The terms are the servo pair (1.9%), the pmos mirror (1.6%), the fold sinks (1.2%) and the reference source against its copy (1.7%). The sinks carry 1.7 times the pair current in weak inversion, so they weigh more than the pair.
- The comparator brings a new vbp ripple of 0.69 mV at tt (row vbp_ripple, 0.3 mV). Each ramp reset drops the comparator's nmos tail node, which kicks `vbn`, and `vbn` moves `vbp` through the bias. A slower reset switch (l=4) gave 0.39 mV, 2 pF from `vbp` to vdd gave 0.23 mV but slowed the start-up to 17.1 us, and 1 pF of MIM from `vbn` to ground gave 0.30 mV (scratch runs at tt). A 2 pF MIM on `vbn` is the likely fix and has not been run at the corners.
- Attempt 1 sampled `x` for the servo only while both plates are open, through two minimum nmos switches in series gated by `ph1_b` and `ph2_b`. It also used a 30/20 lvt pair (600 um2, 1.4 pF on the tap), w=4 l=20 sources, fold sinks of three 0.42/16 devices in series at 0.65 of the tail, a 0.42/10 mirror, a 0.5 pF reservoir and 1 fF of wiring on each plate. The step was 12.601 mV at tt, 12.523 mV at ss_cold and 12.637 mV at ff_hot, the DC estimate of the mismatch 1.0% rms, and the start-up 21.4 us at ss, 1.62 V, 100 C against 20 us (`--corner tt,ss_cold,ff_hot`). The overshoot at ff, 1.98 V, 0 C was 14.4%. It was not kept.
- The sampled input slows the start-up because the pair's gate follows the tail as the supply rises. It reaches 0.9 to 1.2 V, and the sampler dumps that charge onto `x`, so the servo waits 5 to 7 us for `x` to fall below the tap. Weak-inversion fold currents of 10 to 20 nA then set the rate at which `fold_x` rises and `vgate` moves.
- Attempt 2 kept attempt 1 with each source as two w=4 l=20 devices in series. The DC estimate fell to 0.71%, but `vgate` settles 90 mV lower, and the start-up took 24 us at tt. Attempt 3 used three lvt devices in series for each source, so that `vgate` sits near `vbp`. The start-up took 35 us at tt and the step settled 4 to 6% low. Neither was kept.
- Between attempt 1 and the limits, more compensation moved the fast-cold overshoot from 16% to 8% but the slow-hot start-up from 20 us to 26 us. A 256 um2 pair gave 3.8% and 23.8 us, because the sampler's injection on the smaller gate raised the step to 12.68 mV at ff, 1.98 V, 0 C. The servo's loop gain still moves by about two times from slow-hot to fast-cold, and a fourth attempt needs a start-up path that does not rest on the fold currents.

## Ramp comparator

- The comparator had a 2 to 3 mV systematic trip offset that favoured its last decision, because a NAND latch loaded the StrongARM outputs with a state-dependent capacitance. Inverters now isolate the StrongARM from a NOR latch.
- The kick on `sig` was 2.8 mV from the fast precharge and evaluate edges coupling through the StrongARM input overlap and then through the preamplifier's overlap. A weak tail, long precharge devices and a narrower, longer latch input pair bring it to 1.0 to 1.1 mV at tt and ss_cold, but it was 1.46 mV at ff_hot and 1.49 mV at ff, 1.98 V, 0 C, over the 1.25 mV budget.
- Behind the real mux, in place of the bench's stiff source, the same comparator kicked `sig` by 5.6 mV at tt. The latch edges swing `na` and `nb` by 0.2 to 0.5 V, and the NMOS input pair's drains sat on those nodes, so each edge reached an input gate through the drain overlap. The NMOS pair is now folded onto the PMOS pair's diodes, so no input drain sees the latch swing. The kick on `sig` is 0.007 to 0.015 mV at the three corners and the five crossings (ramp_comparator bench), which closes it in the first attempt of this kind.
- At ff_hot the latch once flipped for a single time point with no set input, a false trip at -4.7 mV, because its nodes had no capacitance. Wire loads of 1 to 2 fF on the latch nodes removed it.

### Mismatch of the trip point

The trip offset must hold within 5 mV at 0.05, 0.5 and 1.0 V in every one of 20 mismatch samples (rows ramp_comparator_offset_50mv_mismatch, _500mv_mismatch and _1000mv_mismatch). Three attempts are recorded, and the rows stay on the pending list.

- Attempt 1, the preamplifier as built: an 8 um2 lvt pmos pair and a 4 um2 lvt nmos pair, folded through weak-inversion lvt mirrors onto lvt diode loads. It gave 5.70, 5.15 and 5.13 mV rms at 0.05, 0.5 and 1.0 V (ramp_comparator_offset bench, tt, 20 samples), with 7, 3 and 3 samples outside 5 mV and a worst sample of -13.1 mV.
- Attempt 2, four times the area of every preamplifier device, in a scratch run. It still gave 4.2, 2.9 and 2.9 mV rms.
- Shifting one threshold at a time by 10 mV showed the cause. At 0.05 V each nmos diode and mirror moved the trip by 1.3 mV per mV, the pmos pair by 1.0, the loads and the latch inputs by 0.4 each. The mirrors ran in weak inversion like the pair, so they weighed as much as the pair.
- Attempt 3 was a folded cascode with resistor loads and no mirror in the signal path: a regular-vt pmos pair (48 um2) and a regular-vt nmos pair (24 um2) on the same two fold nodes, 120 um2 strong-inversion sinks biased from a local replica, lvt cascodes with a 170 fF MOS capacitor on their gate, and 560 kOhm high-po loads. On its own benches every sample held. Over 20 samples the worst was -3.39 mV and sigma 0.71 to 1.30 mV at tt, ss_cold and ff_hot, with kick_sig 0.19 to 0.32 mV.
- Attempt 3 was not kept. Its pairs put 160 to 210 fF on each input against 22 to 29 fF before, and on `ramp` that capacitance is in parallel with the 3.2 pF ramp capacitor. The convert bench at tt gave a ramp step of 11.95 mV against 12.77 mV, and codes up to 4 LSB from the model (44 against 40 at 60 mV), which misses convert_code_tt and convert_code. The capacitance also changes with the common mode as the pairs hand over, so the step would vary along the ramp. A fourth design must keep the ramp input small or count its capacitance into the ramp capacitor. The comparator stands as in attempt 1.
- A first cut of attempt 3 drew its 2.6 MOhm cascode offset resistor in xhigh-po. In high-po of the same resistance the ramp_comparator bench at ss_cold stopped at 5.44 us with a time step too small on the mux driver source. A gear integration or the resistor in five segments each ran through. This did not reach the design.

## Crossings

The shortest bench of each block was run once at five points of the specification's ranges beyond the three locked corners, with `make -j4 crossings` (configuration sweeps/crossings.toml, the extracted gain-8 stage, no mismatch samples). The points are slow and hot at low supply (ss_hot_low: ss, 1.62 V, 100 C, resistors and capacitors high), fast and hot at low supply (ff_hot_low: ff, 1.62 V, 100 C, low), fast and cold at high supply (ff_cold_high: ff, 1.98 V, 0 C, low), and passives against transistors (ss_cold_rc_low: ss, 1.62 V, 0 C, low; ff_hot_rc_high: ff, 1.98 V, 100 C, high). Every row was met at every point. The table is printed by `python3 scripts/sweep_table.py build/sweeps crossings ss_hot_low,ff_hot_low,ff_cold_high,ss_cold_rc_low,ff_hot_rc_high` from the logs of that run.

| Bench | Row | Unit | ss_hot_low | ff_hot_low | ff_cold_high | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|---|---|
| gain | stage_gain | V/V | 7.975 | 7.982 | 7.983 | 7.988 | 7.985 |
| hold | hold_held_drift | mV | -0.0027 | -0.0297 | 0.0684 | -0.0047 | 0.0275 |
| hold | hold_held_low_drift | mV | 0.3414 | 0.8687 | 0.2179 | 0.1398 | 0.7436 |
| hold | hold_amp_drift | mV | 0.1038 | 0.1326 | 0.0218 | 0.0218 | 0.1032 |
| ota_loop | ota_pm_amplify | deg | 91.11 | 89.37 | 89.94 | 89.65 | 91.43 |
| ota_loop | ota_pm_reset | deg | 65.01 | 57.58 | 61.53 | 56.9 | 70.03 |
| ramp_comparator | ramp_comparator_kick_sig | mV | 0.0084 | 0.0145 | 0.0131 | 0.007 | 0.0153 |
| ramp_comparator | ramp_comparator_kick_ramp | mV | 0.00028 | 0.00128 | 0.0005 | 0.00013 | 0.00122 |
| ramp_comparator | ramp_comparator_offset_50mv | mV | 0.1604 | 0.1534 | -0.02369 | 0.165 | 0.1525 |
| ramp_comparator | ramp_comparator_offset_500mv | mV | 0.1566 | 0.1555 | 0.156 | 0.1592 | 0.1549 |
| ramp_comparator | ramp_comparator_offset_1000mv | mV | 0.155 | 0.156 | 0.157 | 0.118 | 0.157 |
| ramp_comparator | ramp_decision_held | % | 0.005432 | 0.009074 | 0.01025 | 0.005123 | 0.01065 |
| ramp_reference | ramp_reference_startup | us | 10.5 | 13.25 | 15.5 | 12.75 | 8.875 |
| ramp_reference | ramp_reference_stability | % | 4.673 | 0.6974 | 8.937 | 6.494 | 0.05681 |
| ramp_reference | ramp_slope_change | % | -0.07316 | -0.04056 | -0.01602 | -0.07691 | -0.03243 |
| ramp_reference | vbp_ripple | mV | 0.1008 | 0.0691 | 0.1144 | 0.1555 | 0.0936 |
| settling | settling | % | 0.03855 | 0.04982 | 0.008322 | 0.008182 | 0.03836 |
| startup | bias_startup | us | 1.002 | 1.002 | 1 | 0.9999 | 1.006 |
| startup | ota_startup | us | 1.666 | 1.352 | 1.327 | 1.304 | 1.695 |
| threshold | range_threshold | mV | 80.2 | 80.43 | 80.59 | 80.27 | 80.2 |
| track_hold | track_hold_pedestal_0mv | mV | 0.06463 | 0.455 | 0.4211 | -0.009062 | 0.4275 |
| track_hold | track_hold_pedestal_80mv | mV | 0.2185 | 0.595 | 0.6444 | 0.2037 | 0.5647 |
| track_hold | track_hold_pedestal_800mv | mV | 0.2857 | 0.406 | 0.6543 | 0.3195 | 0.5594 |

The least margins are the reset phase margin (56.9 degrees at ss_cold_rc_low, against 45), the gain-1 hold drift (0.87 mV at ff_hot_low, against 1 mV) and the ramp reference start-up (15.5 us at ff_cold_high, against 20 us). The ramp reference rows for the slow-hot and fast-cold points (ramp_reference_startup_slow_hot and ramp_reference_stability_fast_cold) hold those points at the locked corners with a moved temperature, so they are not repeated here.

## Model and convert bench

- The model took its ramp from the first frame after power-up. At ss, 1.62 V, 100 C the reference was still settling there, so the model predicted the same wrong code as the converter and convert_code passed. The model's ramp run now starts its ramp one frame after the 20 us start-up limit.

- The first trip runs took the comparator's trip point on a slow bench ramp (0.5 mV a clock), which is not the slope the comparator sees in the converter. They now use a bench sawtooth at the real 12.5 mV a clock around each evaluation, whose level at the evaluation advances by 0.5 mV a clock.

## Model

The model bench (`python3 -m benches.model`) takes every parameter of the frame equations from its own runs at the corner, with the extracted gain-8 stage. The sampling, feedback and summing-node capacitances are read from the extracted netlist and each MIM size is valued by an AC run of the kit's device. The open-loop gain comes from the stage in amplify with the loop broken at out/fb at six output levels from 0.2 to 1.05 V, and the model integrates 1/A between the reset level and the output. The ramp and the trip runs are those of the convert bench, at two levels for each gain. The range threshold is a bisection of the input with both track-and-holds and the divider. The model then converts slow input ramps at each forced gain, 2000 inputs a count with seeded noise, and DNL and INL come from the code density with both end codes left out. INL is endpoint INL.

Noise is estimated from `.noise` runs, because ngspice's devices are silent in transient. The terms are the noise across the sampling units in reset, which the opening reset freezes on the summing node, the OTA's output noise in amplify, and the ramp comparator's preamplifier referred to its input, each integrated from 1 kHz to 10 GHz. The held sample does not reach the code at gain 8, so the hold capacitor's noise is counted at gain 1 only.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| dnl_gain1_lsb | 0.015 | 0.012 | 0.013 |
| dnl_gain8_lsb | 0.019 | 0.028 | 0.028 |
| inl_gain1_lsb | 0.027 | 0.028 | 0.027 |
| inl_gain8_lsb | 0.041 | 0.029 | 0.041 |
| noise_gain8_lsb (estimate) | 0.212 | 0.189 | 0.250 |
| gain_agreement_pct | 0.033 | 0.001 | 0.002 |
| model_stage_gain | 7.9845 | 7.9859 | 7.9823 |
| transistor_stage_gain | 7.9871 | 7.9858 | 7.9822 |
| ota_gain_db at 0.6 V out | 81.6 | 82.0 | 80.6 |
| ramp_step_mv | 12.764 | 12.759 | 12.754 |

The figures are from `signoff sim signoff/pumrange.toml model --corner CORNER` at each corner. A run takes about 3 minutes of wall time and 9 CPU minutes on an idle machine.

- The stage's finite-gain error was first integrated with trapezoids on a grid that moved with the output. That left an error of about 1e-4 on the slope, as large as the OTA gain term it had to show. The integral of 1/A is now exact for A linear between the measured levels.
- With 500 inputs a count, DNL read 0.040 and 0.048 LSB at tt, and almost all of it was the scatter of the noise draw (0.003 LSB with the noise set to zero). 2000 inputs a count bring the scatter to about 0.02 LSB.
- The noise at gain 8 is 0.19 to 0.25 LSB rms, inside the specification's 0.3 LSB but above the 0.15 LSB of the noise budget (pumrange architecture, Error budgets). The largest term is the noise frozen on the summing node when the reset opens, 262 to 355 uV input-referred against 63 to 84 uV for kT/C of the array alone. It is the OTA's white noise, about 80 nV/sqrt(Hz) at the input, over the reset loop's 5.6 MHz. A larger OTA tail or a narrower reset bandwidth would lower it. Neither was tried, because the row is met.
