* OUTPUT MUX
.subckt mux held amp out sh sh_b sa sa_b vdd vss

* held gate, long channel for leakage off the hold capacitor
xn_held held sh out vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp_held held sh_b out vdd sky130_fd_pr__pfet_01v8 w=1.68 l=1 ad=0.487 as=0.487 pd=3.94 ps=3.94

* amp gate
* low-vt devices, because regular ones are both near cut-off at 1.0 V with a 1.62 V supply
xn_amp amp sa out vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp_amp amp sa_b out vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.5 ad=0.487 as=0.487 pd=3.94 ps=3.94

* wire loads
cw_out out vss 3f
.ends mux
