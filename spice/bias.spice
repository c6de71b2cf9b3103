* BIAS GENERATOR
.subckt bias ibias vbn vbp vbnc vbpc vdd vss

* reference diode, 1 uA from the pin
xn_ref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* series resistor and gate capacitor
* About 9.9 kOhm and 0.2 pF, a pole near 70 MHz. It only slows edges coupled onto the pin
* from reaching every mirror gate, and filters none of the bias current's noise.
xr_filter ibias vbn vss sky130_fd_pr__res_high_po w=0.69 l=20
xc_filter vbn vss vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* pmos reference branch, 1 uA
xn_p vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_ref vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wide-swing pmos cascode gate, 0.5 uA into a 1/16-density diode
xn_pc vbpc vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_cd vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wide-swing nmos cascode gate, same scheme
xp_nc vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_cd vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends bias
