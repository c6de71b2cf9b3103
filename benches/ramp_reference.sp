ramp reference start-up, step per clock and loop stability

.include spice/drivers.spice

* SUPPLY AND BIAS
vsup vdd 0 pwl(0 0 1u {vdd})
vgnd vss 0 0
iib vdd ibias {ibias}
xbias ibias vbn vbp vbnc vbpc vdd vss bias

* CLOCKS
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 61.5n 125n)
rclk clk_src clk 1k
xnov clk ph1 ph1_b ph2 ph2_b vdd vss nonoverlap

* REFERENCE AND DIVIDER
* vref rises with the supply through the pin's 100 Ohm, as in the converter, and steps up
* by 5% at 40 us for the stability check
vvref vref_src 0 pwl(0 0 1u {vref} 40u {vref} 40.001u {1.05*vref})
rvref vref_src vref 100
xdiv vref tap80 tap200 vss divider
* gain-8 stage on the tap
ctap_load tap200 0 50f

* RAMP REFERENCE AND RAMP
vsense_ref vdd vdd_ref 0
xcore tap200 ph1 ph1_b ph2 ph2_b rst out vbn vbp vbnc vbpc vdd_ramp vdd_ref vss ramp_core

* the ramp copy has its own supply branch so that its source current can be read
vsense vdd vdd_ramp 0

* reset open from edge 50 to edge 130 of every 160-clock frame
vrst rst_in 0 pulse({vdd} 0 6.25u 1n 1n 9.999u 20u)
xdrst rst_in rst rst_b vdd vss switch_driver

* RAMP COMPARATOR
* evaluates while clk is low inside the ramp window, as the converter's drivers do
vcwin cwin_src 0 pulse(0 {vdd} 6.25u 1n 1n 9.999u 20u)
rcwin cwin_src cwin 100
xcwin_b cwin cwin_b vdd vss driver_inv
xnor_c cwin_b clk ceval_in vdd vss driver_nor
xceval ceval_in ceval ceval_b vdd vss switch_driver

* held sample of 1 pF behind the mux, with amp at the 0.2 V reset level
vheld held_src 0 0.5
rheld held_src held 1meg
chold held 0 1p
vamp amp 0 0.2
vsh sh_src 0 {vdd}
vsa sa_src 0 0
rsh sh_src sh_in 100
rsa sa_src sa_in 100
xdsh sh_in sh sh_b vdd vss switch_driver
xdsa sa_in sa sa_b vdd vss switch_driver
xmux held amp sig sh sh_b sa sa_b vdd vss mux

xcmp sig out ceval cdec vbn vbp vdd vss ramp_comparator
cnext cdec 0 5f

.control
set num_threads=1
save v(out) i(vsense) i(vsense_ref) v(vbp)
tran 1n 60u

* per-clock average of the ramp source current
let period = 125e-9
let nclk = 480
let iavg = vector(nclk)
let k = 0
while k < nclk
  let t1 = k*period
  let t2 = (k+1)*period
  meas tran iclk avg i(vsense) from=$&t1 to=$&t2
  let iavg[k] = iclk
  let k = k + 1
end

* Closing the reset drops out by 1 V and recharges the cascode drain junction from the
* ramp supply, which is not source current: clock 130 of each frame is left out.
let keep = vector(nclk)
let k = 0
while k < nclk
  let keep[k] = 1
  if k - 160*floor(k/160) = 130
    let keep[k] = 0
  end
  let k = k + 1
end

* start-up: last clock before the step outside 1% of the settled current
let isettled = mean(iavg[300,319])
let last = 0
let k = 0
while k < 320
  if keep[k] > 0
    if abs(iavg[k] - isettled) > 0.01*isettled
      let last = k
    end
  end
  let k = k + 1
end
let startup_us = (last + 1)*period*1e6

* overshoot after the 5% vref step at clock 320
let ifinal = mean(iavg[460,479])
let ipeak = ifinal
let k = 320
while k < nclk
  if keep[k] > 0
    if iavg[k] > ipeak
      let ipeak = iavg[k]
    end
  end
  let k = k + 1
end
let overshoot_pct = 100*(ipeak - ifinal)/(ifinal - isettled)

* ramp of the second frame, edges 210 to 290
meas tran va find v(out) at=26.3125u
meas tran vb find v(out) at=27.5625u
meas tran vc find v(out) at=34.9375u
meas tran vd find v(out) at=36.1875u
let step_mv = 1000*(vd - va)/79
let slope_change_pct = 100*((vd - vc)/(vb - va) - 1)

* vbp ripple over the settled second frame and over one clock of its ramp
* The frame figure includes the ramp's reset edges, which reach vbp through vgate and
* the compensation capacitor.
meas tran vbp_hi max v(vbp) from=20u to=40u
meas tran vbp_lo min v(vbp) from=20u to=40u
let vbp_ripple_mv = 1000*(vbp_hi - vbp_lo)
meas tran vbpc_hi max v(vbp) from=30u to=30.125u
meas tran vbpc_lo min v(vbp) from=30u to=30.125u
let vbp_clock_ripple_mv = 1000*(vbpc_hi - vbpc_lo)

* ramp current ripple, edges 212 to 288 of the second frame
* The spread of the per-clock averages is what moves the step from one clock to the next.
meas tran iw_hi max i(vsense) from=26.5u to=36u
meas tran iw_lo min i(vsense) from=26.5u to=36u
meas tran iw_avg avg i(vsense) from=26.5u to=36u
let iramp_ripple_pct = 100*(iw_hi - iw_lo)/iw_avg
let ic_hi = iavg[212]
let ic_lo = iavg[212]
let k = 212
while k < 288
  if iavg[k] > ic_hi
    let ic_hi = iavg[k]
  end
  if iavg[k] < ic_lo
    let ic_lo = iavg[k]
  end
  let k = k + 1
end
let iramp_clock_spread_pct = 100*(ic_hi - ic_lo)/iw_avg

meas tran iref avg i(vsense_ref) from=37.5u to=40u
let supply_ua = (iref + isettled)*1e6
echo "supply_ua = $&supply_ua"
echo "startup_us = $&startup_us"
echo "overshoot_pct = $&overshoot_pct"
echo "step_mv = $&step_mv"
echo "slope_change_pct = $&slope_change_pct"
echo "vbp_ripple_mv = $&vbp_ripple_mv"
echo "vbp_clock_ripple_mv = $&vbp_clock_ripple_mv"
echo "iramp_ripple_pct = $&iramp_ripple_pct"
echo "iramp_clock_spread_pct = $&iramp_clock_spread_pct"
.endc
.end
