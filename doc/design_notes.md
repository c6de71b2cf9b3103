# Design notes

Each failure met while building pumrange, with its cause and the fix. A figure here that names no bench comes from an exploratory plain ngspice run of the block, at tt unless a corner is named; those runs are not kept in the project. The figures of record are in the README, each with its bench and corner.

## Control logic

- The output register first took the count as it stood before the output edge, so a trip seen on the 80th evaluation was lost and every code came out one count low. The last ramp sample arrives on the output edge itself. The result is now formed from the count including that sample (`final_counts`, `final_tripped`).

## Converter bench

- The co-simulated control saw no ports at all (d_cosim warned of 6/0 inputs and 16/0 outputs) with the RTL compiled to `pumrange_control.vvp` and `sim_args` naming `pumrange_control`. Compiled to a file with no extension, as in ngspice's own Icarus examples, every port was found, so the benches compile it that way.

## Gain-8 stage

- The reset configuration had 49 to 58 degrees of phase margin with a 10 kOhm nulling resistor, because the second-stage pole sees about 0.9 pF of array in reset. About 47 kOhm moves the zero into the left half plane near 10 MHz and gives 62 to 72 degrees.
- Input offset was 3.3 mV sigma with a 10/1 pair over a 4/1 mirror. A 20/1 pair over an 8/2 mirror gives 1.9 mV. The longer mirror's pole then took reset margin from 66 to 59 degrees, which the 47 kOhm resistor recovered.
- A dummy on the summing node cancelled the reset switch's pedestal (-0.7 mV) but its junctions took the ff_hot leakage to 4.2 pA, over the 3 pA budget. It was removed, and the model takes the pedestal (about +4 mV at the output) from the block run.
- The amplify-case loop-gain bench railed at first, because the summing node has no DC path with the reset open. A very large inductor from the summing node to a fixed level now sets the operating point and does nothing above 10 Hz.
- A leakage reading of 3 to 5 pA came from a drift window that started inside the settling tail. Measured from edge 50 it is 1.4 pA at ff_hot.

## Sampling and range decision

- The first range comparator had a fast tail (4/0.15) and kicked both inputs by about 80 mV within 1 ns, before the mux node could follow `held`. The kick on `held` was 9 mV smaller than on `held_tap`, and the threshold moved to 88.6 mV. A deliberately weak tail (0.42/0.5) spreads the kick over a few ns, and the systematic offset is now under 0.7 mV at every corner.
- A footer-evaluated latch with its inputs on top pinned the threshold at the edge of the bisection bracket, and PMOS dummies on each input driven by `eval_b` increased the kick. Neither was kept.
- Comparator offset was 3.4 mV rms with 8 um2 inputs. A longer channel did not help, because the latch then weighs more. Doubling the width gives 2.4 mV rms alone.
- Injection on `held` ran from -0.5 to +0.8 mV with the input level, with +0.7 mV from the bottom-plate switch. A dummy on the bottom switch and a longer NMOS dummy (0.42/1.4, because the bottom plate floats when the gate opens and more than half the channel charge lands on `held`) bring it under 1 mV at 0, 80 mV and 0.8 V.
- The 0.2 V tap with 3 pF of decoupling left 84 uV unsettled after one track at ss_cold. Two 1 pF units leave 2 uV.
- The divider draws 2.83 uA with low resistors (ff_hot), over its 2.5 uA budget. No limit of the specification rests on it, and the power row has room, so it stands.

## Ramp reference and ramp

- Start-up was slew-limited at first. About 20 nA of fold current into 2 pF moved `vgate` at roughly 10 mV/us. A start-up path now acts while `x` is far below the tap: `fold_x` lifts `x` and pulls `vgate` toward it, through two devices with their sources on `x`, so at balance they sit near zero gate-source voltage.
- The first pull device had its source on ground and leaked about 10 nA at ff_hot, because `fold_x` sits near threshold. That gave a 4.8 mV servo offset and a +2.4% step. Moving its source to `x` fixed it.
- Large mirror gates (w=1 l=20) held the servo mirror off for about 10 us after power-up, which gave a 30% current overshoot and a 19 us start-up. w=0.42 l=4 recovers in about 2 us.
- The reference overshot by 13% at ss_cold on the tap step with 2 pF of compensation. 2.5 pF holds it under 4% at every corner.
- The step is 12.73 to 12.77 mV at every corner, 1.9% above 12.5 mV, from the ripple on `x` and the parasitics of the ramp node. It is a fixed ratio, and the model takes the measured ramp at each evaluation.
- The compensation capacitor returns to `vbp` so that `vgate` starts near the mirrored bias. `vbp` also biases the OTA and the comparator preamplifier, and the clock ripple it now carries has not been measured (pending list).

## Ramp comparator

- The comparator had a 2 to 3 mV systematic trip offset that favoured its last decision, because a NAND latch loaded the StrongARM outputs with a state-dependent capacitance. Inverters now isolate the StrongARM from a NOR latch.
- The kick on `sig` was 2.8 mV from the fast precharge and evaluate edges coupling through the StrongARM input overlap and then through the preamplifier's overlap. A weak tail, long precharge devices and a narrower, longer latch input pair bring it to 1.0 to 1.1 mV at tt and ss_cold, but it is 1.46 mV at ff_hot, over the 1.25 mV budget (pending list).
- At ff_hot the latch once flipped for a single time point with no set input, a false trip at -4.7 mV, because its nodes had no capacitance. Wire loads of 1 to 2 fF on the latch nodes removed it.

## Model and convert bench

- The first trip runs took the comparator's trip point on a slow bench ramp (0.5 mV a clock), which is not the slope the comparator sees in the converter. They now use a bench sawtooth at the real 12.5 mV a clock around each evaluation, whose level at the evaluation advances by 0.5 mV a clock.
