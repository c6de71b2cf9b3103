* TRACK AND HOLD
.subckt track_hold in held trk trk_b bps bps_b vdd vss

* input gate
* l=1 keeps off-state leakage onto held to a few pA at ff_hot
xn_gate in trk held vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
* regular-vt pmos still conducts at 0.8 V and 1.62 V, ss, 0 C (about 120 kOhm with the nmos)
xp_gate in trk_b held vdd sky130_fd_pr__pfet_01v8 w=1.68 l=1 ad=0.487 as=0.487 pd=3.94 ps=3.94

* dummies
* the nmos dummy is half width but 1.3 um long. The bottom plate floats when the gate opens,
* so more than half of the nmos channel charge lands on held.
xn_dummy held trk_b held vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp_dummy held trk held vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* hold capacitor
* 1 pF keeps kT/C near 64 uV rms
xc_hold held bottom sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* bottom-plate switch
* short channel is fine here because the bottom plate only floats from edge 16 to 17
xn_bottom bottom bps vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn_bottom_dummy bottom bps_b bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* wire loads
cw_held held vss 3f
cw_bottom bottom vss 12f  ; m3 plate to substrate
.ends track_hold
