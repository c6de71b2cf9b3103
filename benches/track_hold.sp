track-and-hold pedestal step at 0, 80 mV and 0.8 V

.include spice/drivers.spice

.param tclk=125n tframe={160*tclk}

* SUPPLY
vsupply vdd 0 {vdd}

* SWITCH CONTROLS, EDGES 16 TO 17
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

* THREE LEVELS
* Each held node is loaded by the mux and the comparator input behind it, as in the converter.
vzero zero_source 0 0
rzero zero_source in_zero 1k
xhold_zero in_zero held_zero trk trk_b bps bps_b vdd 0 track_hold
xmux_zero held_zero 0 sig_zero sh sh_b sa sa_b vdd 0 mux
csig_zero sig_zero 0 30f

vthreshold threshold_source 0 80m
rthreshold threshold_source in_threshold 1k
xhold_threshold in_threshold held_threshold trk trk_b bps bps_b vdd 0 track_hold
xmux_threshold held_threshold 0 sig_threshold sh sh_b sa sa_b vdd 0 mux
csig_threshold sig_threshold 0 30f

vfull full_source 0 0.8
rfull full_source in_full 1k
xhold_full in_full held_full trk trk_b bps bps_b vdd 0 track_hold
xmux_full held_full 0 sig_full sh sh_b sa sa_b vdd 0 mux
csig_full sig_full 0 30f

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
