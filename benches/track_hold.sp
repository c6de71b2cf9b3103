track-and-hold pedestal step at 0, 80 mV and 0.8 V

.include spice/drivers.spice

.param tclk=125n tframe={160*tclk}

* SUPPLY, BIAS AND TAP
vsupply vdd 0 {vdd}
iref vdd ibias {ibias}
xbias ibias vbn vbp vbnc vbpc vdd 0 bias
vreference vref_source 0 {vref}
rreference vref_source vref 100
xdivider vref tap80 tap200 0 divider

* SWITCH CONTROLS
* bottom plate open from edge 16 to 17, input gate open from edge 16.5
vtrk trk_source 0 pulse({vdd} 0 {16.5*tclk} 1n 1n {143.5*tclk-1n} {tframe})
rtrk trk_source trk_in 100
xdrive_trk trk_in trk trk_b vdd 0 switch_driver
vbps bps_source 0 pulse({vdd} 0 {16*tclk} 1n 1n {tclk-1n} {tframe})
rbps bps_source bps_in 100
xdrive_bps bps_in bps bps_b vdd 0 switch_driver

* MUX SELECTS, HELD PATH
vsh sh 0 {vdd}
vsh_b sh_b 0 0
vsa sa 0 0
vsa_b sa_b 0 {vdd}

* COMPARATORS, IDLE
* The range comparator on held and the ramp comparator behind the mux load each held node as
* in the converter. Both sit in precharge, so the figure is the gate's step alone; the range
* comparator's kick at edge 17.5 is the threshold bench's concern.
veval eval_source 0 0
xdrive_eval eval_source eval eval_b vdd 0 switch_driver
rramp_reset ramp 0 10k

* THREE LEVELS
vzero zero_source 0 0
rzero zero_source in_zero 1k
xhold_zero in_zero held_zero trk trk_b bps bps_b vdd 0 track_hold
xmux_zero held_zero 0 sig_zero sh sh_b sa sa_b vdd 0 mux
xcompare_zero sig_zero ramp eval cdec_zero vbn vbp vdd 0 ramp_comparator
xrange_zero held_zero tap80 eval rdec_zero vdd 0 range_comparator

vthreshold threshold_source 0 80m
rthreshold threshold_source in_threshold 1k
xhold_threshold in_threshold held_threshold trk trk_b bps bps_b vdd 0 track_hold
xmux_threshold held_threshold 0 sig_threshold sh sh_b sa sa_b vdd 0 mux
xcompare_threshold sig_threshold ramp eval cdec_threshold vbn vbp vdd 0 ramp_comparator
xrange_threshold held_threshold tap80 eval rdec_threshold vdd 0 range_comparator

vfull full_source 0 0.8
rfull full_source in_full 1k
xhold_full in_full held_full trk trk_b bps bps_b vdd 0 track_hold
xmux_full held_full 0 sig_full sh sh_b sa sa_b vdd 0 mux
xcompare_full sig_full ramp eval cdec_full vbn vbp vdd 0 ramp_comparator
xrange_full held_full tap80 eval rdec_full vdd 0 range_comparator

.control
set num_threads=1
save v(held_zero) v(held_threshold) v(held_full)
tran 0.5n 2.5u

* settled in hold, a clock after the bottom plate is grounded again
meas tran zero_held find v(held_zero) at=2.4u
meas tran threshold_held find v(held_threshold) at=2.4u
meas tran full_held find v(held_full) at=2.4u
let pedestal_zero = 1000*zero_held
let pedestal_threshold = 1000*(threshold_held - 0.08)
let pedestal_full = 1000*(full_held - 0.8)
echo "pedestal_0mv_mv = $&pedestal_zero"
echo "pedestal_80mv_mv = $&pedestal_threshold"
echo "pedestal_800mv_mv = $&pedestal_full"
.endc

.end
