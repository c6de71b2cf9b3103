gain-8 stage closed-loop gain over two frames

.include spice/gain8.spice
.include spice/drivers.spice
.include spice/mux.spice
.include spice/ramp_comparator.spice

.param tclk=125n tframe={160*tclk}

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
iref vdd ibias {ibias}
xbias ibias vbn vbp vbnc vbpc vdd 0 bias

* REFERENCE TAPS
vreference vref_source 0 {vref}
rreference vref_source vref 100
xdivider vref tap80 tap200 0 divider

* SWITCH CONTROLS
vrst rst_source 0 pulse({vdd} 0 {16*tclk} 1n 1n {114*tclk-1n} {tframe})
rrst rst_source rst_in 100
xdrive_rst rst_in rst rst_b vdd 0 switch_driver

vsmp smp_source 0 pulse({vdd} 0 {16.5*tclk} 1n 1n {143.5*tclk-1n} {tframe})
rsmp smp_source smp_in 100
xdrive_smp smp_in smp smp_b vdd 0 switch_driver

vamp amp_source 0 pulse(0 {vdd} {18*tclk} 1n 1n {112*tclk-1n} {tframe})
ramp amp_source amp_in 100
xdrive_amp amp_in amp amp_b vdd 0 switch_driver

* INPUT
* 10 mV in the first frame, 70 mV in the second, changed during idle
vin vin_source 0 pwl(0 10m {140*tclk} 10m {140*tclk+1n} 70m)
rin vin_source vin 1k

* STAGE
* out and fb are joined as in the converter
xdut vin tap200 out out rst rst_b smp smp_b amp amp_b vbn vbp vbnc vbpc vdd 0 gain8
cw_amp out 0 4f

* NEXT STAGES
* mux on the amp side, and the ramp comparator in precharge with the ramp at its reset level,
* as they are at edge 50 when the output is read
vsh sh_source 0 0
rsh sh_source sh_in 100
xdrive_sh sh_in sh sh_b vdd 0 switch_driver
vsa sa_source 0 {vdd}
rsa sa_source sa_in 100
xdrive_sa sa_in sa sa_b vdd 0 switch_driver
vheld held_source 0 0.2
rheld held_source held 1k
xmux held out sig sh sh_b sa sa_b vdd 0 mux
cw_sig sig 0 3f
veval eval_source 0 0
reval eval_source eval 100
vramp ramp_source 0 0
rramp ramp_source ramp 1k
xcompare sig ramp eval cdec vbn vbp vdd 0 ramp_comparator
ccdec cdec 0 5f

* The reset switch's charge is integrated to within 1.5 mV of output at the default reltol, and
* differently in each frame, which moved the two-frame gain by 0.02. 1e-6 costs no run time here.
.option reltol=1e-6

.control
set num_threads=1
save v(out) v(vin)
tran 2n 26.5u

* edge 16 of each frame for the input, edge 50 for the output
meas tran vin_low find v(vin) at=2u
meas tran vin_high find v(vin) at=22u
meas tran out_low find v(out) at=6.25u
meas tran out_high find v(out) at=26.25u

let gain = (out_high - out_low) / (vin_high - vin_low)
let pedestal = out_low - gain * vin_low
echo "gain = $&gain"
echo "pedestal_v = $&pedestal"
.endc

.end
