ramp comparator trip offset, short form for mismatch samples

.include spice/drivers.spice

.param level=0.5

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
vgnd vss 0 0
iib vdd ibias {ibias}
xbias ibias vbn vbp vbnc vbpc vdd vss bias

* EVALUATE CLOCK
veval eval_in 0 pulse(0 {vdd} 62.5n 1n 1n 61.5n 125n)
xdeval eval_in eval eval_b vdd vss switch_driver

* SIGNAL SIDE
* Levels up to 0.8 V come from a 1 pF held sample through the held side, with amp at its
* 0.2 V reset level. 1.0 V is reached only by the gain-8 output, so it comes through the amp
* side from about the output stage's 1/gm, with held at 0.8 V.
.param side={level > 0.9 ? 1 : 0}
vlevel level_src 0 {side ? 0.8 : level}
rhold level_src held 1meg
chold held 0 1p
vamp amp_src 0 {side ? level : 0.2}
ramp_out amp_src amp 10k
vsh sh_src 0 {side ? 0 : vdd}
vsa sa_src 0 {side ? vdd : 0}
rsh sh_src sh_in 100
rsa sa_src sa_in 100
xdsh sh_in sh sh_b vdd vss switch_driver
xdsa sa_in sa sa_b vdd vss switch_driver
xmux held amp sig sh sh_b sa sa_b vdd vss mux

* RAMP SIDE
* a stiff ramp from start, rising by rise until tend, after 0.25 us at its start
.param start=-0.016 rise=0.032 tend=2.25u
vramp ramp_src 0 pwl(0 {level+start} 0.25u {level+start} {tend} {level+start+rise})
rramp ramp_src ramp 1k
cramp ramp 0 3.2p

xcmp sig ramp eval cdec vbn vbp vdd vss ramp_comparator
cnext cdec 0 5f

.control
set num_threads=1
save v(sig) v(ramp) v(cdec)
let point = 0
foreach lvl 0.05 0.5 1.0
  alterparam level = $lvl

  * coarse pass, 2 mV a clock over 16 mV either side
  * Keep the 0.2 ns step. At 0.5 ns or 1 ns the latch resolved falsely and the trip moved by 4 to 11 mV.
  alterparam start = -0.016
  alterparam rise = 0.032
  alterparam tend = 2.25u
  reset
  tran 0.2n 2.35u
  let half = v(vdd)[0]/2
  meas tran ttrip when v(cdec)=$&half rise=1 from=0.3u
  let tedge = 62.5e-9 + 125e-9*floor((ttrip - 62.5e-9)/125e-9)
  let tread = tedge - 1e-9
  meas tran rtrip find v(ramp) at=$&tread
  meas tran strip find v(sig) at=$&tread
  let coarse = rtrip - strip

  * fine pass, 0.15 mV a clock from 2.5 mV below the coarse trip
  let fine_start = coarse - 0.0025
  alterparam start = $&fine_start
  alterparam rise = 0.003
  alterparam tend = 2.75u
  reset
  tran 0.2n 2.85u
  let half = v(vdd)[0]/2
  meas tran ttrip when v(cdec)=$&half rise=1 from=0.3u
  let tedge = 62.5e-9 + 125e-9*floor((ttrip - 62.5e-9)/125e-9)
  let tread = tedge - 1e-9
  meas tran rtrip find v(ramp) at=$&tread
  meas tran strip find v(sig) at=$&tread
  let offset_mv = 1000*(rtrip - strip)
  if point = 0
    echo "offset_50mv_mv = $&offset_mv"
  end
  if point = 1
    echo "offset_500mv_mv = $&offset_mv"
  end
  if point = 2
    echo "offset_1000mv_mv = $&offset_mv"
  end
  let point = point + 1
end
.endc
.end
