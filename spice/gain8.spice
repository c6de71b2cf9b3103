* GAIN-8 STAGE
.subckt gain8 vin tap200 out fb rst rst_b smp smp_b amp amp_b vbn vbp vbnc vbpc vdd vss

xarray sum bot fb vss cap_array
xamp tap200 sum out vbn vbp vbnc vbpc vdd vss ota

* T-SWITCH RESET
* While open, the middle node is held at the tap, so the switch on the summing node
* sees only the OTA offset across it and leaks almost nothing. Minimum size: its channel
* charge lands on the summing node as a pedestal of about 4 mV at the output, and its
* drain junction is the main leak (about 1.4 pA at ff_hot), so the node carries no dummy.
xn_reset_sum sum rst middle vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_reset_fb middle rst fb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_reset_tap middle rst_b tap200 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BOTTOM-PLATE SWITCHES
* about 2 kOhm on 0.8 pF, settled well inside the 2 us track
xn_sample bot smp vin vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_sample bot smp_b vin vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_ground bot amp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends gain8
