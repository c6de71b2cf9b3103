ramp comparator kickback and trip offset

.include spice/drivers.spice

.param level=0.5

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
vgnd vss 0 0
iib vdd ibias {ibias}
xbias ibias vbn vbp vbnc vbpc vdd vss bias

* EVALUATE CLOCK
* eval rises on the falling clk edge at 62.5 ns and falls on the next rising edge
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
* 3.2 pF ramp node: 20 mV below sig to 5 us, 20 mV above to 10 us, then from
* 15 mV below to 15 mV above at about 0.19 mV a clock
vramp ramp_src 0 pwl(0 {level-0.02} 5u {level-0.02} 5.05u {level+0.02} 10u {level+0.02}
+ 10.05u {level-0.015} 12u {level-0.015} 32u {level+0.015})
rramp ramp_src ramp 100k
cramp ramp 0 3.2p

xcmp sig ramp eval cdec vbn vbp vdd vss ramp_comparator
cnext cdec 0 5f

.control
set num_threads=1
save v(sig) v(ramp) v(cdec) v(held)
let kick_sig = 0
let kick_ramp = 0
let droop = 0
let point = 0
foreach lvl 0.05 0.5 1.0
  alterparam level = $lvl
  reset
  tran 0.2n 34u

  * kick over one evaluation with cdec steady low (4.0625 us) and high (9.0625 us)
  foreach tedge 4.0625e-6 9.0625e-6
    let tb = $tedge - 1e-9
    let te = $tedge + 124e-9
    meas tran sbase find v(sig) at=$&tb
    meas tran smax max v(sig) from=$&tb to=$&te
    meas tran smin min v(sig) from=$&tb to=$&te
    meas tran rbase find v(ramp) at=$&tb
    meas tran rmax max v(ramp) from=$&tb to=$&te
    meas tran rmin min v(ramp) from=$&tb to=$&te
    let ks = 1000*abs(smax - sbase)
    if 1000*abs(sbase - smin) > ks
      let ks = 1000*abs(sbase - smin)
    end
    let kr = 1000*abs(rmax - rbase)
    if 1000*abs(rbase - rmin) > kr
      let kr = 1000*abs(rbase - rmin)
    end
    if ks > kick_sig
      let kick_sig = ks
    end
    if kr > kick_ramp
      let kick_ramp = kr
    end
  end

  * decision held through each precharge, low before 5 us and high after
  * The counter takes cdec on the rising edge that precharges the latch, so cdec must not move there.
  let vdd_now = v(vdd)[0]
  meas tran low_peak max v(cdec) from=0.3u to=4.9u
  meas tran high_dip min v(cdec) from=6u to=9.9u
  let dl = 100*low_peak/vdd_now
  let dh = 100*(vdd_now - high_dip)/vdd_now
  if dl > droop
    let droop = dl
  end
  if dh > droop
    let droop = dh
  end

  * trip: first rise of cdec on the slow ramp, read at the evaluation edge before it
  let half = v(vdd)[0]/2
  meas tran ttrip when v(cdec)=$&half rise=1 from=12.1u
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
echo "kick_sig_mv = $&kick_sig"
echo "kick_ramp_mv = $&kick_ramp"
echo "decision_droop_pct = $&droop"
.endc
.end
