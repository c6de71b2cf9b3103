gain-8 stage settling of a 0.8 V output step

.include spice/gain8.spice
.include spice/drivers.spice

.param tclk=125n

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
iref vdd ibias {ibias}
xbias ibias vbn vbp vbnc vbpc vdd 0 bias

* REFERENCE TAPS
vreference vref_source 0 {vref}
rreference vref_source vref 100
xdivider vref tap80 tap200 0 divider

* SWITCH CONTROLS
* One frame whose amplify phase runs 30 us past edge 50 to give the final value.
vrst rst_source 0 pwl(0 {vdd} {16*tclk} {vdd} {16*tclk+1n} 0)
rrst rst_source rst_in 100
xdrive_rst rst_in rst rst_b vdd 0 switch_driver

vsmp smp_source 0 pwl(0 {vdd} {16.5*tclk} {vdd} {16.5*tclk+1n} 0)
rsmp smp_source smp_in 100
xdrive_smp smp_in smp smp_b vdd 0 switch_driver

vamp amp_source 0 pwl(0 0 {18*tclk} 0 {18*tclk+1n} {vdd})
ramp amp_source amp_in 100
xdrive_amp amp_in amp amp_b vdd 0 switch_driver

* INPUT
vin vin_source 0 100m
rin vin_source vin 1k

* STAGE
xdut vin tap200 out out rst rst_b smp smp_b amp amp_b vbn vbp vbnc vbpc vdd 0 gain8

* NEXT STAGES
* The mux passes out to the ramp comparator, which stays idle with its ramp in reset
* until edge 50. The held side carries a 1 pF sample of the input.
vsa sa_source 0 {vdd}
rsa sa_source sa_in 100
xdrive_sa sa_in sa sa_b vdd 0 switch_driver
vsh sh_source 0 0
rsh sh_source sh_in 100
xdrive_sh sh_in sh sh_b vdd 0 switch_driver
rheld vin held 1meg
xc_held held 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xmux held out sig sh sh_b sa sa_b vdd 0 mux
rramp_reset ramp 0 10k
veval eval_source 0 0
xdrive_eval eval_source ceval ceval_b vdd 0 switch_driver
xcompare sig ramp ceval cdec vbn vbp vdd 0 ramp_comparator

.control
set num_threads=1
save v(out)
tran 2n 36.25u

* edges 18 and 50, then 30 us later
meas tran out_start find v(out) at=2.25u
meas tran out_end find v(out) at=6.25u
meas tran out_final find v(out) at=36.25u

let error = 100 * abs(out_end - out_final) / abs(out_final - out_start)
echo "error_pct = $&error"

* waveform for the datasheet plot
set wr_singlescale
set wr_vecnames
wrdata settling.data v(out)
.endc

.end
