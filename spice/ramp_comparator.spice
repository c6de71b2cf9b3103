* RAMP COMPARATOR
.subckt ramp_comparator sig ramp eval cdec vbn vbp vdd vss

* PREAMPLIFIER
* lvt pmos pair, 0.55 uA, covers the low common mode
xp_tail ptail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=2 ad=0.638 as=0.638 pd=4.98 ps=4.98
* wide pair in weak inversion, 8 um2. lvt pmos matches worst in the kit (about 12 mV um),
* so this pair alone is near 6 mV rms of trip offset at 0.05 V.
xp_ins dps sig ptail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xp_inr dpr ramp ptail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6

* lvt diodes keep the pmos drains low enough for a 0 V input
xn_ds dps dps vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_dr dpr dpr vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_ms nb dps vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_mr na dpr vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* lvt nmos pair, 0.55 uA, covers the high common mode
xn_tail ntail vbn vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=2 ad=0.319 as=0.319 pd=2.78 ps=2.78
* 4 um2, weak inversion down to 0.6 V common mode at ss_cold
xn_ins dns sig ntail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_inr dnr ramp ntail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* nmos pair folded onto the pmos-pair diodes
* Every input drain sits on a diode, so the latch edges that swing na and nb by 0.2 to 0.5 V
* never reach an input gate through its drain overlap.
xp_ds dns dns vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=4 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp_dr dnr dnr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=4 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp_ms dpr dns vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=4 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp_mr dps dnr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=4 ad=0.244 as=0.244 pd=2.26 ps=2.26

* loads
xp_la na na vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=4 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp_lb nb nb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=4 ad=0.244 as=0.244 pd=2.26 ps=2.26

* STRONGARM LATCH
* weak tail and slow d precharge (l=8) soften the edges that kick na, nb and so sig
xn_st st eval vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* narrow and long: half the drain overlap on na and nb for the same 2 um2
xn_1 d1 na st vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_2 d2 nb st vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum latch, regeneration well inside the half clock at ss_cold
xn_3 o1 o2 d1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_4 o2 o1 d2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_5 o1 o2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_6 o2 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* precharge while eval is low
xp_p1 o1 eval vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp_p2 o2 eval vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp_p3 d1 eval vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp_p4 d2 eval vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42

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
