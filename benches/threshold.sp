* range threshold with both track-and-holds, the divider and the range comparator

.include spice/drivers.spice

* SUPPLIES
vvdd vdd 0 {vdd}
vvss vss 0 0
vvref vref_src 0 {vref}
rvref vref_src vref 10

* INPUT
* the dc value is stepped by the bisection below
vvin vin_src 0 dc 0.08
rvin vin_src vin 1k

* FRAME TIMING
* 125 ns clock, edge 0 at t = 0, 1 ns edges
vtrk trk_src 0 pwl(0 {vdd} 2.0625u {vdd} 2.0635u 0)
vbps bps_src 0 pwl(0 {vdd} 2u {vdd} 2.001u 0 2.125u 0 2.126u {vdd})
veval eval_src 0 pwl(0 0 2.1875u 0 2.1885u {vdd} 2.25u {vdd} 2.251u 0)
vsh sh_src 0 {vdd}
vsa sa_src 0 0
rtrk trk_src trk_in 100
rbps bps_src bps_in 100
reval eval_src eval_in 100
rsh sh_src sh_in 100
rsa sa_src sa_in 100

xdrv_trk trk_in trk trk_b vdd vss switch_driver
xdrv_bps bps_in bps bps_b vdd vss switch_driver
xdrv_eval eval_in eval eval_b vdd vss switch_driver
xdrv_sh sh_in sh sh_b vdd vss switch_driver
xdrv_sa sa_in sa sa_b vdd vss switch_driver

* REFERENCE TAPS
xdiv vref tap80 tap200 vss divider

* SAMPLING
xth_vin vin held trk trk_b bps bps_b vdd vss track_hold
xth_tap tap80 held_tap trk trk_b bps bps_b vdd vss track_hold

* mux on held, amp held at the 0.2 V reset level of the gain-8 stage
xmux held tap200 mux_out sh sh_b sa sa_b vdd vss mux

* ramp comparator behind the mux, idle with the ramp at ground as in track
iref vdd ibias {ibias}
xbias ibias vbn vbp vbnc vbpc vdd vss bias
vcmp_eval cmp_eval vss 0
xramp_cmp mux_out ramp_gnd cmp_eval cdec vbn vbp vdd vss ramp_comparator
cramp ramp_gnd vss 3.2p
rramp ramp_gnd vss 1k

* DECISION
xcmp held held_tap eval rdec vdd vss range_comparator
cff rdec vss 3f

.control
set num_threads=1
save held held_tap rdec vdd

* bisection on vin, 10 runs from an 80 mV bracket
let lo = 0.04
let hi = 0.12
let k = 0
while k < 10
  let mid = (lo + hi)/2
  alter vvin dc = $&mid
  tran 0.2n 2.3125u
  meas tran decision find v(rdec) at=2.245u
  let half = v(vdd)[0]/2
  if decision > half
    let hi = mid
  else
    let lo = mid
  end
  destroy all
  let k = k + 1
end
let threshold = 1000*(lo + hi)/2

* kick at the threshold
let mid = (lo + hi)/2
alter vvin dc = $&mid
tran 0.2n 2.3125u
meas tran held_pre find v(held) at=2.185u
meas tran held_max max v(held) from=2.1875u to=2.25u
meas tran held_min min v(held) from=2.1875u to=2.25u
meas tran tap_pre find v(held_tap) at=2.185u
meas tran tap_max max v(held_tap) from=2.1875u to=2.25u
meas tran tap_min min v(held_tap) from=2.1875u to=2.25u
let kick_held = 1000*max(abs(held_max - held_pre), abs(held_min - held_pre))
let kick_tap = 1000*max(abs(tap_max - tap_pre), abs(tap_min - tap_pre))

echo "threshold_mv = $&threshold"
echo "kick_held_mv = $&kick_held"
echo "kick_tap_mv = $&kick_tap"
.endc
.end
