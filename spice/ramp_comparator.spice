* RAMP COMPARATOR
.subckt ramp_comparator sig ramp eval cdec vbn vbp vdd vss

* PREAMPLIFIER
* regular-vt pmos pair, 0.65 uA, covers the low common mode
xp_tail ptail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 48 um2 for 1.2 mV rms. The n-well stays on vdd, so body effect lifts ptail at a 0 V
* input and leaves the pmos drains room above the fold nodes at ff_hot.
xp_ins fold_s sig ptail vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xp_inr fold_r ramp ptail vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58

* regular-vt nmos pair, 0.55 uA, covers the high common mode, 24 um2 for 1.0 mV rms
xn_tail ntail vbn vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=2 ad=0.348 as=0.348 pd=2.98 ps=2.98
xn_ins fold_s sig ntail vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xn_inr fold_r ramp ntail vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58

* fold sinks, 0.58 uA each
* Both pairs fold onto the same nodes, so no mirror sits in the signal path. A sink's gate
* is a bias line, so its 120 um2 costs no speed and keeps it near 0.15 mV rms.
xn_sink_s0 fold_s sink_gate sink_s1 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_sink_s1 sink_s1 sink_gate sink_s2 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_sink_s2 sink_s2 sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_sink_r0 fold_r sink_gate sink_r1 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_sink_r1 sink_r1 sink_gate sink_r2 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_sink_r2 sink_r2 sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascodes keep the latch swing on na and nb off the input drains
xn_cas_s na cascode_gate fold_s vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_cas_r nb cascode_gate fold_r vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* loads, 560 kOhm high-po for a gain of 3.5 to 5 and 0.15% matching
xr_load_a vdd na vss sky130_fd_pr__res_high_po w=0.35 l=600
xr_load_b vdd nb vss sky130_fd_pr__res_high_po w=0.35 l=600

* BIAS
* 0.14 uA through the cascode offset resistor into a quarter-current replica of the sinks
xp_bias cascode_gate vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=6.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 170 fF holds the cascode gate while the latch swings na and nb by 0.5 V. Left bare, it
* moved 70 mV and carried the fold nodes, and so sig, with it.
xn_cascode_cap vss cascode_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 0.35 V above the sink gate puts the fold nodes near 0.7 V at every corner
* 2.6 MOhm of high-po. xhigh-po would be shorter but loses its temperature coefficient in
* ngspice and can give a false operating point.
xr_cascode cascode_gate sink_gate vss sky130_fd_pr__res_high_po w=0.35 l=2650
xn_replica0 sink_gate sink_gate replica1 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_replica1 replica1 sink_gate replica2 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_replica2 replica2 sink_gate replica3 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_replica3 replica3 sink_gate replica4 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_replica4 replica4 sink_gate replica5 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_replica5 replica5 sink_gate replica6 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_replica6 replica6 sink_gate replica7 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_replica7 replica7 sink_gate replica8 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_replica8 replica8 sink_gate replica9 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_replica9 replica9 sink_gate replica10 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_replica10 replica10 sink_gate replica11 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_replica11 replica11 sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* STRONGARM LATCH
* weak tail and slow d precharge (l=8) soften the edges that kick na, nb and so sig
xn_st st eval vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 4 um2, 0.5 to 0.7 mV rms behind the preamplifier gain
xn_1 d1 na st vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_2 d2 nb st vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* l=0.5 for matching, regeneration still well inside the half clock at ss_cold
xn_3 o1 o2 d1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_4 o2 o1 d2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_5 o1 o2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_6 o2 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* precharge while eval is low
xp_p1 o1 eval vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp_p2 o2 eval vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp_p3 d1 eval vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_p4 d2 eval vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* SR LATCH
* Inverters isolate o1 and o2 from the latch, whose input capacitance depends on its
* state and would otherwise favour the last decision.
xp_i1 set o1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn_i1 set o1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp_i2 rst o2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn_i2 rst o2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* nor pair, set when ramp is above sig, both inputs low through precharge
xp_q1 pq rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_q2 q qb pq vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_q1 q rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn_q2 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp_qb1 pqb set vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_qb2 qb q pqb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_qb1 qb set vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn_qb2 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output buffer
xp_o cdec qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_o cdec qb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

cw_na na vss 3f
cw_nb nb vss 3f
cw_o1 o1 vss 2f
cw_o2 o2 vss 2f
cw_set set vss 1f
cw_rst rst vss 1f
cw_q q vss 2f
cw_qb qb vss 2f
cw_eval eval vss 5f
.ends ramp_comparator
