* SWITCH DRIVER
.subckt switch_driver in on on_b vdd vss
* 0.4 to 0.6 ns edges into 40 fF at tt, enough for the longest gate nets of the converter
xp1 on_b in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1 on_b in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp2 on on_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 on on_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends switch_driver

* GATES
.subckt driver_inv in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends driver_inv

* slow inverter for delay chains, about 0.3 ns a stage
.subckt driver_delay in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends driver_delay

.subckt driver_nor a b out vdd vss
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb out b mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xna out a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnb out b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends driver_nor

* NON-OVERLAPPING CLOCKS
* Each phase waits for the other's delayed copy to fall. The gap is one NOR, four slow stages
* and the output buffer, about 2 ns at tt.
.subckt nonoverlap clk ph1 ph1_b ph2 ph2_b vdd vss
xclk_b clk clk_b vdd vss driver_inv
xnor1 clk_b ph2 one vdd vss driver_nor
xd1a one d1a vdd vss driver_delay
xd1b d1a d1b vdd vss driver_delay
xd1c d1b d1c vdd vss driver_delay
xd1d d1c d1d vdd vss driver_delay
xbuf1 d1d ph1 ph1_b vdd vss switch_driver
xnor2 clk ph1 two vdd vss driver_nor
xd2a two d2a vdd vss driver_delay
xd2b d2a d2b vdd vss driver_delay
xd2c d2b d2c vdd vss driver_delay
xd2d d2c d2d vdd vss driver_delay
xbuf2 d2d ph2 ph2_b vdd vss switch_driver
.ends nonoverlap

* CONVERTER DRIVERS
.subckt drivers clk trk bps rst8 amp8 selamp rramp rwin cwin
+ trk_on trk_on_b bps_on bps_on_b rst_on rst_on_b amp_on amp_on_b
+ sh sh_b sa sa_b ramp_rst reval ceval ph1 ph1_b ph2 ph2_b vdd vss

* switch gates
xtrk trk trk_on trk_on_b vdd vss switch_driver
xbps bps bps_on bps_on_b vdd vss switch_driver
xrst rst8 rst_on rst_on_b vdd vss switch_driver
xamp amp8 amp_on amp_on_b vdd vss switch_driver
xrramp rramp ramp_rst ramp_rst_b vdd vss switch_driver

* mux break before make
* The side that closes waits for the delayed select, the side that opens follows at once.
xsel_d1 selamp sel_d1 vdd vss driver_delay
xsel_d2 sel_d1 sel_d2 vdd vss driver_delay
xsel_d3 sel_d2 sel_d3 vdd vss driver_delay
xsel_d4 sel_d3 sel_d4 vdd vss driver_delay
xsel_b selamp sel_b vdd vss driver_inv
xsel_d4b sel_d4 sel_d4_b vdd vss driver_inv
xnor_sa sel_b sel_d4_b sa_in vdd vss driver_nor
xnor_sh selamp sel_d4 sh_in vdd vss driver_nor
xsa sa_in sa sa_b vdd vss switch_driver
xsh sh_in sh sh_b vdd vss switch_driver

* comparator clocks, evaluate while clk is low inside each window
xrwin_b rwin rwin_b vdd vss driver_inv
xcwin_b cwin cwin_b vdd vss driver_inv
xnor_r rwin_b clk reval_in vdd vss driver_nor
xnor_c cwin_b clk ceval_in vdd vss driver_nor
xreval reval_in reval reval_b vdd vss switch_driver
xceval ceval_in ceval ceval_b vdd vss switch_driver

* ramp reference clocks
xnov clk ph1 ph1_b ph2 ph2_b vdd vss nonoverlap
.ends drivers
