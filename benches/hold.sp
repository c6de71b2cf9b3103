hold drift of held and amp from sample to the last count

.include spice/gain8.spice
.include spice/drivers.spice

.param tclk=125n tframe={160*tclk}

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
iref vdd ibias {ibias}
xbias ibias vbn vbp vbnc vbpc vdd 0 bias
vreference vref_source 0 {vref}
rreference vref_source vref 100
xdivider vref tap80 tap200 0 divider

* SWITCH CONTROLS, ONE GAIN-8 FRAME
vtrk trk_source 0 pulse({vdd} 0 {16.5*tclk} 1n 1n {143.5*tclk-1n} {tframe})
rtrk trk_source trk_in 100
xdrive_trk trk_in trk trk_b vdd 0 switch_driver
vbps bps_source 0 pulse({vdd} 0 {16*tclk} 1n 1n {tclk-1n} {tframe})
rbps bps_source bps_in 100
xdrive_bps bps_in bps bps_b vdd 0 switch_driver
vrst rst_source 0 pulse({vdd} 0 {16*tclk} 1n 1n {114*tclk-1n} {tframe})
rrst rst_source rst_in 100
xdrive_rst rst_in rst rst_b vdd 0 switch_driver
vamp amp_source 0 pulse(0 {vdd} {18*tclk} 1n 1n {112*tclk-1n} {tframe})
ramp amp_source amp_in 100
xdrive_amp amp_in amp amp_b vdd 0 switch_driver

* INPUTS
* The held input swings from 0.8 V to 0 after the sample, the worst voltage across the open gate.
vheld held_source 0 pwl(0 0.8 {17*tclk} 0.8 {17*tclk+1n} 0)
rheld held_source vin_held 1k
* 95 mV puts the stage output at its highest gain-8 level.
vstage stage_source 0 pwl(0 95m {17*tclk} 95m {17*tclk+1n} 0.8)
rstage stage_source vin_stage 1k

* BLOCKS
xhold vin_held held trk trk_b bps bps_b vdd 0 track_hold
xstage vin_stage tap200 out out rst rst_b trk trk_b amp amp_b vbn vbp vbnc vbpc vdd 0 gain8
xmux held out sig sh sh_b sa sa_b vdd 0 mux
vsh sh 0 {vdd}
vsh_b sh_b 0 0
vsa sa 0 0
vsa_b sa_b 0 {vdd}

* NEXT STAGES, IDLE
* Both comparators sit in precharge here, so they load held and sig as they do while the
* sample is held. Their kickback is the threshold and ramp_comparator benches' concern.
veval eval_source 0 0
xdrive_eval eval_source eval eval_b vdd 0 switch_driver
rramp_reset ramp 0 10k
xcompare sig ramp eval cdec vbn vbp vdd 0 ramp_comparator
xrange held tap80 eval rdec vdd 0 range_comparator

* GAIN-1 FRAME
* held near 0 V while the stage sits in reset at the 0.2 V tap, so the amp-side lvt nmos of
* the mux is at zero gate-source voltage. The input then rises to 0.8 V, so both gates leak upward.
vlow low_source 0 pwl(0 0 {17*tclk} 0 {17*tclk+1n} 0.8)
rlow low_source vin_low 1k
xhold_low vin_low held_low trk trk_b bps bps_b vdd 0 track_hold
xmux_low held_low tap200 sig_low sh sh_b sa sa_b vdd 0 mux
xcompare_low sig_low ramp eval cdec_low vbn vbp vdd 0 ramp_comparator
xrange_low held_low tap80 eval rdec_low vdd 0 range_comparator

.control
set num_threads=1
save v(held) v(out) v(held_low)
tran 2n 16.3u
meas tran held_start find v(held) at=2.2u
meas tran held_end find v(held) at=16.25u
meas tran low_start find v(held_low) at=2.2u
meas tran low_end find v(held_low) at=16.25u
meas tran out_start find v(out) at=6.25u
meas tran out_end find v(out) at=16.25u
let held_drift = (held_end - held_start) * 1e3
let held_low_drift = (low_end - low_start) * 1e3
let amp_drift = (out_end - out_start) * 1e3
echo "held_drift_mv = $&held_drift"
echo "held_low_drift_mv = $&held_low_drift"
echo "amp_drift_mv = $&amp_drift"
.endc

.end
