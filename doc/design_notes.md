# Design notes

Each failure met while building pumrange, with its cause and the fix. A figure here that names no bench comes from an exploratory plain ngspice run of the block, at tt unless a corner is named; those runs are not kept in the project. The figures of record are in the README, each with its bench and corner.

## Control logic

- The output register once took the count as it stood before the output edge, and every code came out one count low; the note here then credited the fix to two terms that added the sample of the output edge (`final_counts`, `final_tripped`). Those terms serve only a trip on the 80th evaluation, which reaches the counter on the output edge itself and reads 63 at either gain (80 less 17 at gain 8, 79 clamped at gain 1), exactly as a ramp that never trips. They changed no output in any case, so they were removed. The logic bench reads no failure without them, as it read none with them.
- The control had 42 register bits and its routed netlist 41 flip-flops, because `amp8` and `selamp` always took the same value and synthesis merged them. `selamp` is now `amp8` itself, so the RTL's 41 register bits and the routed netlist's flip-flops can be held equal (logic_reset bench, flip_flop_shortfall).
- The frame constants were 32-bit integers compared with 8-bit counters, which Verilator's lint reported 20 times. They are now sized to the registers they meet (`verilator --lint-only -Wall` is clean).
- `mode` is registered at edge 0 without a synchroniser, so the pins must meet setup and hold at that rising edge of `clk`, as any synchronous input. The datasheet says so; a change at another edge is taken at the next frame.

## Control logic flow

`scripts/flow.sh` (`make flow`) takes the control through the stock OpenROAD flow on sky130hd and then times the routed netlist with OpenSTA once for each library corner, with the flow's extracted parasitics and the same SDC, and checks the antennas of every net of the final layout. `make check` runs it into build/flow beside the drawn cells' sign-offs, before the converter's. The logic_flow bench reads the detailed router's DRC report, the verbose antenna report (every net listed, its count held against the route log's last check), and from each timing report the worst slacks and the counts of slew, capacitance and fanout violations. The logic bench and the reset test simulate the flow's routed netlist beside the RTL, and the power bench takes the logic's power from it with its extracted parasitics. The SDC puts a 5% derate on every delay (0.95 early, 1.05 late).

- We use the -40 C views for both corners, ss at 1.60 V and ff at 1.95 V. At 1.6 V the ss cells are slower cold than hot (a dfrtp_1 clock-to-output of 0.59 ns at -40 C against 0.57 ns at 100 C), so the cold view covers the 0 to 100 C range of the specification.
- `rdec` and `cdec` are constrained from the falling edge on which the comparators evaluate, with 40 ns allowed for the decision. `mode` and every output have 25 ns, a fifth of the clock. `rst_n` is a false path, because its release is synchronised inside.
- The kit's Liberty gives no fanout limit, so a fanout check found nothing by construction. The SDC sets a limit of 16, which the resizer repairs and the timing reports count.
- The route step writes its antenna report only when a net violates, so an empty report stood for zero. `flow/antenna_report.tcl` lists every net of the final layout instead.
- The power bench first took the logic's power from a Yosys netlist with no clock tree and no wires, 15.9 uW at tt. From the routed netlist with its parasitics and propagated clock it read 31.6 uW, 13.8 uW of it in a clock tree of clkbuf_16 cells for 41 flip-flops. With the clock tree's buffers limited to clkbuf_2 and clkbuf_4 the flow builds six clkbuf_4, and the logic takes 26.7 uW, 9.0 uW of it in the clock (power bench, tt). The setup slack is 21.0 ns slow and 22.2 ns fast.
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
- The track_hold and hold benches loaded `held` with 30 fF for the ramp comparator and had no range comparator on it. With the range comparator and the ramp comparator behind the mux in place, both idle in precharge, the pedestal at ff_hot rose from 0.54 to 0.81 mV at 0 V and from 0.71 to 0.93 mV at 80 mV (track_hold bench at ff_hot, schematic). The same deck without the range comparator gives 0.43 mV at 0 V, so its input pair is what moves it, most likely because the extra capacitance on `held` takes more of the gate's channel charge than the half-size dummy returns. Every corner and the three fast crossings stay within 1 mV (0.82 mV worst, ff_cold_high), so the dummies were left as they are. The gain-1 hold drift reads 0.89 mV at ff_hot with the same loads.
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

## Ramp core layout

The ramp reference and the ramp are drawn as one cell, ramp_core, by `scripts/layout/ramp_core.tcl` (`make layout`), so that their capacitor units and their sources can be matched. `spice/ramp_core.spice` joins one ramp_reference and one ramp, and both stay one block a file. The cell is 164.9 x 154.7 um (25 512 um2). The drawing helpers that it shares with the gain-8 script are in `scripts/layout/draw.tcl`, and every device size is set in a table at the top of the script.

- The array is a 9 x 7 grid of 100 fF units at an 11 um pitch: the 32 ramp units, the reference units `a` and `b` at (3,1) and (5,1) with a dummy between them, and 29 dummies around them. Every bottom plate is on vss, so one metal3 sheet joins them and shields the wiring below.
- The four switches of `a` and `b` sit under the gap below their units, mirrored about the middle column. Each plate reaches its two drains straight down through a metal4 tab, a via stack on a metal3 island in a hole of the sheet and a 0.9 um metal2 stub.
- The 2 pF reservoir and the 3.6 pF compensation capacitor are each four equal units (15.735 and 21.15 um a side), because the kit's generator stops at 30 um. LVS merges parallel MIM units by area. The reservoir's side snaps to 15.74 um on the 5 nm grid, 0.06% above the schematic's area.
- The input pair is common centroid (ABBA) with a dummy at each end. The reference and ramp sources and their cascodes are interdigitated in one row as cascode, source, source, cascode of the reference, ramp, ramp and reference, mirrored about a middle tap, with a dummy at each end. The rows of the pair and the sources are placed for fingers up to 8 um wide, and the rows have room to the east, so that both can grow four times in area.
- The servo runs at tens of nA, so its inner nodes (`fold_x`, `fold_t`, `mir`, `tail`, `vbs`) and `vgate` cross between rows on short metal3 jumpers above their devices instead of going to the supply columns. `vcas` has a column of its own east of the rows, and `out` a metal4 column of its own beside the rows, with the reset switch next to it.

The drawn cell replaces the estimated wire loads of both blocks: `cw_x`, `cw_vgate` and `cw_vcas` in `spice/ramp_reference.spice`, `cw_out` and `cw_src` in `spice/ramp.spice`, and `cw_vgate` in `spice/pumrange.spice`, whose `vgate` is now inside the cell. The ramp's source has its own supply port (`vdd_ramp`) while its n-well stays on `vdd`, so that the ramp_reference bench still meters the ramp current apart from the reference.

| Port | Use |
|---|---|
| tap200 | 0.2 V tap, the servo's reference |
| ph1, ph1_b, ph2, ph2_b | non-overlapping clock phases; the switches use ph1 and ph2 only |
| rst | ramp reset, high to discharge `out` |
| out | the ramp |
| vbn, vbp, vbnc, vbpc | bias lines |
| vdd_ramp | source terminal of the ramp's current source |
| vdd, vss | supplies |

`signoff run signoff/ramp_core.toml` ends SIGNOFF PASS: zero DRC errors in the kit's KLayout deck and in Magic's full rules, LVS matched, and the coupling rows met. Each switched plate has 0.311 fF to all other nets together (row switched_plate_coupling, at most 1 fF), and there is no extracted capacitance between `a` and `b` (row switched_plates_between, at most 0.2 fF). The ramp_reference bench on the extracted cell gives the following (`signoff sim signoff/pumrange.toml ramp_reference --corner tt` and `--corner ss_cold`, and the same with `--schematic` for comparison; bias and divider are schematics in both).

| Figure | tt, extracted | tt, schematic | ss_cold, extracted | ss_cold, schematic |
|---|---|---|---|---|
| step_mv | 12.685 | 12.783 | 12.690 | 12.779 |
| startup_us | 11.75 | 15.25 | 13.5 | 13.625 |
| overshoot_pct | 0.143 | 2.91 | 2.79 | 1.18 |
| vbp_ripple_mv | 0.201 | 0.140 | 0.240 | 0.192 |

- Magic gives each unit's top plate a fringe onto its own bottom plate beside the MIM device. A lone unit on the sheet had 5.9 fF, and the `a` plate in the array with nothing attached had 6.60 fF to all nets, against 6.92 fF with its switches wired (exploratory extractions, not kept). The wiring therefore adds about 0.3 fF. The coupling rows leave each plate's capacitance to vss apart and print it (6.61 fF), because each ramp unit carries the same fringe.
- The extracted step is 0.8% below the schematic's at tt. The ramp carries about 7.7 fF of extracted capacitance a unit (246 fF on `out`), against 6.9 fF on each reference plate, so the ramp's capacitance grows by slightly more than the reference's charge. The model takes the measured ramp, so this moves no code.
- The first draw had p-diffusion in the input pair's row more than 15 um from an n-tap (LU.3). A tap now sits between the two inner fingers, which keeps the row symmetric.
- The first route of each plate ran 2.4 um of metal2 to an island beside its switches, with `x` on a track under the island. The plate then had 0.37 fF to other nets and 6.84 fF to vss. With the island over the shared drain and `x` under row 0 of the array it has 0.31 fF and 6.61 fF.
- On the first extracted run at tt the start-up was 26.6 us and the vbp ripple 0.79 mV, against 15.25 us and 0.14 mV on the schematic. `out` had 7.7 fF to `x`, from adjacent supply columns and tracks in the source row, so each reset edge kicked `x` by about 3.7 mV and the servo took several microseconds to recover. With `out` on a column of its own and its reset switch beside it, `out` has 0.24 fF to `x`.
- The vbp ripple was then 0.29 mV at tt, of which 0.125 mV came back every clock (0.02 mV on the schematic). `x` had 7.2 fF to `vgate` on adjacent columns. Through the 3.6 pF compensation capacitor, `vgate` and `vbp` move together and have only a few hundred fF to ground, so the 9 mV sawtooth on `x` reached `vbp`. `vgate` and `vcas` left the supply columns and the tracks of the servo were separated by supply tracks, which brought `x` to `vgate` to about 1.5 fF and the ripple to 0.18 mV at tt.
- At ss, 1.62 V, 100 C the overshoot then read 14.4% against 0.61% on the schematic. The bench takes it from the clock after a reset edge, and `out` had 3.4 fF to `vdd_ramp` on the next track, so part of each reset edge was drawn from the metered supply and spilled into that clock. With `out` between vdd tracks it reads 1.3%.
- That change raised the vbp ripple at ss_cold from 0.24 to 0.28 mV, through 0.17 fF from `out` to `vgate` and 0.32 fF from `out` to `vcas`. Taking both out of the extracted netlist gave 0.13 mV (exploratory run, not kept). `out` now runs on the lowest track of the source row and on a metal4 column beside the rows, with 0.07 fF to `vgate`, and the ripple is 0.24 mV at ss_cold. The 0.30 fF from `out` to `vcas` is in the ramp's cascode fingers themselves.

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

The model bench, the convert bench and the edges sweep each call one function (`gather` in benches/blocks.py) for their own block runs at the corner, and one pure function (`assemble` in model/pumrange_model.py) turns what those runs measured into the model's terms. No bench reads another's runs. The terms are the stage from the OTA's open-loop gain and the extracted capacitors, the pedestal from the tap, the OTA's offset and the reset step, the range threshold with the range comparator's offset, the ramp comparator's trip offsets behind held and behind amp, the track-and-hold's offset, and the ramp at each evaluation. The gain-8 trip runs also give the stage's transistor outputs, which are only compared with the model.

| Block run | Term |
|---|---|
| devices (AC of each MIM size) with the extracted netlist | Cs, Cf, Cp |
| ota (operating point in reset, AC with the loop broken at six output levels) | tap, OTA offset, open-loop gain |
| reset_step (stage alone, reset opens with the input still on the array) | pedestal step |
| threshold (bisection with both track-and-holds and the divider) | range threshold and its offset |
| ramp (reference and ramp from power-up, first ramp 40 us in) | ramp at each evaluation |
| trip runs at 0.1 and 0.7 V (gain 1) and 12.5 and 100 mV (gain 8) | held offset, trip offsets |

- The model took its ramp from the first frame after power-up. At ss, 1.62 V, 100 C the reference was still settling there, so the model predicted the same wrong code as the converter and convert_code passed. The model's ramp run now starts its ramp one frame after the 20 us start-up limit.
- The first trip runs took the comparator's trip point on a slow bench ramp (0.5 mV a clock), which is not the slope the comparator sees in the converter. They now use a bench sawtooth at the real 12.5 mV a clock around each evaluation, whose level at the evaluation advances by 0.5 mV a clock.
- The convert bench predicted through a line fit of the stage's transistor outputs and the mean of `held_tap`, so neither the OTA's gain with the capacitor ratio nor the range comparator's offset reached its prediction, and the edges sweep used the same figures. Both now predict through `assemble`. The threshold moved from 80.26 mV (mean tap) to 80.69 mV (tap plus 0.54 mV of comparator offset) at tt.
- The model bench took its pedestal as the transistor pedestal less the model's own intercept, so that term could never disagree. The pedestal is now the tap plus the OTA's offset plus the step that the reset_step run measures, and the model bench and the convert bench print the model minus the transistor pedestal (`pedestal_error_lsb`, in counts of the ramp at the stage output). At tt the step is 4.49 mV and the difference is +0.051 count.
- The co-simulation failed with "pumrange_control: Unable to open input file" in a checkout under a folder named with capitals, because ngspice lowercases the netlist and with it the absolute path of the compiled control. The decks now name the control relative to the run folder, where it is compiled, and refuse a name with capitals. A test runs the co-simulation in a folder named with capitals and spaces.
- The four converter runs each started from power-up and waited 20 us for the ramp reference. The conversions from reset are now consecutive frames of one run, with rst_n pulled low after each group's output edge and released so that the next group starts where the next frame would have. The ramp reference is clocked from clk, so it runs through the reset and settles once. The block runs are those that the model's terms need: two trip runs for each gain in place of three, and the threshold, device, OTA and reset-step runs, which are short.

The convert bench with the model's terms, one run at each corner (`signoff sim signoff/pumrange.toml convert --corner CORNER -j 3`, extracted gain8):

| Corner | 60 mV (range, code) | predicted | 500 mV (range, code) | predicted | forced gain 8, 0.8 V then 60 mV | forced gain 8, 95 mV (predicted) | CPU |
|---|---|---|---|---|---|---|---|
| tt | 0, 38 | 0, 38 | 1, 39 | 1, 39 | 63, then 38 | 60 (59) | 17.3 min |
| ss_cold | 0, 37 | 0, 37 | 1, 39 | 1, 39 | 63, then 37 | 59 (59) | 17.4 min |
| ff_hot | 0, 38 | 0, 38 | 1, 40 | 1, 39 | 63, then 38 | 60 (60) | 19.2 min |

Every range bit was right, and code_error_lsb was 0 at tt and ss_cold and 1 at ff_hot (the 500 mV conversion). The edges sweep (sweeps/edges.toml) now predicts through the same terms. At tt (`signoff sim sweeps/edges.toml edges --corner tt -j 3`, extracted gain8, 32 CPU minutes) every case gave the predicted range and code (edge_range 0, edge_code 0). It was not run at ss_cold or ff_hot.

| Convert bench at tt, 3 cores | CPU | Wall |
|---|---|---|
| four converter runs, three trip runs a gain | 20.7 min | 8:45 |
| one converter run, two trip runs a gain | 17.3 min | 9:02 |

Both are from `/usr/bin/time -v signoff sim signoff/pumrange.toml convert --corner tt -j 3` on the shared machine (extracted gain8), the first on commit 92cd469 with its pool cut from four runs at a time to three. The one converter run (120 us of converter time, about 9 minutes) is now the bench's longest run, and the block runs share the other two workers alongside it.

## Model

The model bench (`python3 -m benches.model`) takes every term of the frame equations from its own runs at the corner, with the extracted gain-8 stage (table above), plus the gain bench's own deck (benches/gain.sp) and four `.noise` runs. The open-loop gain comes from the stage in amplify with the loop broken at out/fb at six output levels from 0.2 to 1.05 V, and the model integrates 1/A between the reset level and the output. Its stage gain is taken over the gain bench's two inputs (10 and 70 mV), and `gain_agreement_pct` compares it with that deck's figure at the same corner. The model then converts slow input ramps at each forced gain, 2000 inputs a count, and DNL and INL come from the code density with both end codes left out. INL is endpoint INL.

The code density is noise-free, so DNL and INL are the model's own and not the scatter of a noise draw. Each transition is placed to one input step, so every DNL and INL figure is resolved to 0.0005 LSB, which the bench prints as `code_density_resolution_lsb` beside them.

Noise is estimated from `.noise` runs, because ngspice's devices are silent in transient. The terms are the noise across the sampling units in reset, which the opening reset freezes on the summing node, the OTA's output noise in amplify, and the ramp comparator's preamplifier referred to its input, each integrated from 1 kHz to 10 GHz. The held sample does not reach the code at gain 8, so the hold capacitor's noise is counted at gain 1 only.

The model_gain bench prints the model's stage gain alone, from the device and OTA runs, in a few seconds a corner. Its row (model_stage_gain, 7.88 to 8.12 at every corner) is what the fault short_ota_nmos_model is judged on. With the OTA's NMOS at 0.15 um it reads 7.690 (tt), 7.802 (ss_cold) and 7.328 (ff_hot), against 7.9845, 7.9859 and 7.9823 without the fault (model_gain bench, extracted gain8, each corner, the faulted copy built by `make layout`).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| dnl_gain1_lsb (resolution 0.0005) | 0.0027 | 0.0030 | 0.0020 |
| dnl_gain8_lsb (resolution 0.0005) | 0.0025 | 0.0027 | 0.0025 |
| inl_gain1_lsb (resolution 0.0005) | 0.0177 | 0.0219 | 0.0212 |
| inl_gain8_lsb (resolution 0.0005) | 0.0257 | 0.0120 | 0.0296 |
| noise_gain8_lsb (estimate) | 0.212 | 0.189 | 0.250 |
| gain_agreement_pct | 0.0016 | 0.0018 | 0.0025 |
| model_stage_gain (10 to 70 mV) | 7.9841 | 7.9855 | 7.9818 |
| gain_bench_stage_gain | 7.9840 | 7.9854 | 7.9816 |
| transistor_stage_gain (trip runs, 12.5 to 100 mV) | 7.9871 | 7.9858 | 7.9822 |
| pedestal_error_lsb | 0.051 | 0.005 | 0.042 |
| reset_step_mv | 4.49 | 2.75 | 6.61 |
| range_offset_mv | 0.54 | 0.34 | 0.93 |
| ota_gain_db at 0.6 V out | 81.6 | 82.0 | 80.6 |
| ramp_step_mv | 12.764 | 12.759 | 12.754 |

The figures are from `signoff sim signoff/pumrange.toml model --corner CORNER -j 3` at each corner (extracted gain8). A run took 8.6 to 9.2 CPU minutes and 3.5 to 4 minutes of wall time.

- At tt the gain bench gave 8.006, above the extracted capacitor ratio that bounds it, while the model bench's own transistor runs gave 7.987. The cause was numerical. At the default reltol (1e-3) ngspice integrates the reset switch's charge to within about 1.5 mV of output, and differently in each frame. The gain bench's second frame came out 1.34 mV higher than its first and third at any input, which added 0.022 to a gain taken from two frames, and it was most of the spread over mismatch samples. With reltol 1e-6 in the deck the three frames agree within 3 uV and the run time is unchanged. The gain bench now reads 7.9840 at tt, and 7.9758 to 7.9890 over its 20 mismatch samples, where the spread fell from sigma 0.0156 to 0.0034 (gain bench, tt, extracted gain8, with the next stages below).
- The gain bench loaded the stage with 60 fF where the mux and the ramp comparator are. It now has the mux on the amp side and the ramp comparator in precharge with the ramp at its reset level, as they are at edge 50 when the output is read, with the top level's wire loads.
- The stage's finite-gain error was first integrated with trapezoids on a grid that moved with the output. That left an error of about 1e-4 on the slope, as large as the OTA gain term it had to show. The integral of 1/A is now exact for A linear between the measured levels.
- With 500 inputs a count, DNL read 0.040 and 0.048 LSB at tt, and almost all of it was the scatter of the noise draw (0.003 LSB with the noise set to zero). 2000 inputs a count brought the scatter to about 0.02 LSB, still the histogram's own floor (an ideal converter with the same noise gave 0.012 to 0.034 LSB), so the code density is now noise-free.
- The noise at gain 8 is 0.19 to 0.25 LSB rms, inside the specification's 0.3 LSB but above the 0.15 LSB of the noise budget (pumrange architecture, Error budgets). The largest term is the noise frozen on the summing node when the reset opens, 262 to 355 uV input-referred against 63 to 84 uV for kT/C of the array alone. It is the OTA's white noise, about 80 nV/sqrt(Hz) at the input, over the reset loop's 5.6 MHz. A larger OTA tail or a narrower reset bandwidth would lower it. Neither was tried, because the row is met.
