* RAMP REFERENCE
.subckt ramp_reference tap200 ph1 ph1_b ph2 ph2_b vgate vcas vbn vbp vbnc vbpc vdd vss

* CASCODED SOURCE
* copy of the ramp source, 32 um2 for matching, near 0.3 V drain headroom at 0.32 uA
xp_src src vgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* wide so its gate-source voltage leaves about 0.35 V across xp_src
xp_cas x vcas src vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cascode gate
* 0.25 uA from a quarter of the bias unit into a 1/16-density diode, like vbpc
xn_cas vcas vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp_cd vcas vcas vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58

* reservoir on x
* The servo holds the mean of x, while the charge taken is set by x at the end of each
* phase. 2 pF keeps that difference to 2.4% of the step and the loop pole above 100 kHz.
xc_x x vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* SWITCHED CAPACITORS
* 100 fF units, top plate switched
xc_a a vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc_b b vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* minimum switches, under 1 ns against 100 fF, and the least channel charge on a and b
xn_ax x ph1 a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn_ag a ph2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn_bx x ph2 b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn_bg b ph1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* SERVO AMPLIFIER
* Folded cascode with an lvt pmos pair at the 0.2 V common mode. Most of the tail and of
* the fold sinks copies the source current, which is the switched-capacitor conductance
* times the tap. The pair's gm then follows the capacitor corner, and the loop gain moves
* about 2 times over the ranges (temperature alone) instead of 4.6 times with a tail
* from vbp.

* tail
* About 15 nA from vbp runs the servo at power-up while the source is off. The copy is
* three w=1 l=8 in series because its ratio to w=4 l=8 holds within 6% over the corners.
xp_tail tail vbp ts1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp_tail1 ts1 vbp ts2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp_tail2 ts2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp_tv1 tail vgate tv1 vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_tv2 tv1 vgate tv2 vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_tv3 tv2 vgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* 16 um2 pair in weak inversion, about 3.9 mV rms of offset from the kit's matching (2% of step)
xp_inx fold_x x tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp_intap fold_t tap200 tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* fold sinks
* vbs carries a replica of the tail, so the sinks stay at 0.85 of the tail at every
* corner and at power-up. Sinks from vbn gave 0.4 to 1.0 of it, and the start-up then
* stuck with x at 0.5 V at ss_cold or never raised fold_x at ff_hot_low.
xp_sc1 vbs vgate sc1 vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_sc2 sc1 vgate sc2 vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_sc3 sc2 vgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_sb vbs vbp sb1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp_sb1 sb1 vbp sb2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp_sb2 sb2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn_sd vbs vbs vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_skx fold_x vbs vss vss sky130_fd_pr__nfet_01v8 w=1.7 l=8 ad=0.493 as=0.493 pd=3.98 ps=3.98
xn_skt fold_t vbs vss vss sky130_fd_pr__nfet_01v8 w=1.7 l=8 ad=0.493 as=0.493 pd=3.98 ps=3.98

* long cascodes hold the fold nodes near 0.25 V, under the pair's drain limit at ff_hot
xn_fcx mir vbnc fold_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn_fct vgate vbnc fold_t vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42

* pmos mirror
* Small gates, so that mir recovers in about 2 us after it has been pulled to vdd at
* power-up. Larger ones held the mirror off for 10 us and overshot the current by 30%.
xp_mx mtop_x mir vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp_mt mtop_t mir vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp_mcx mir vbpc mtop_x vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp_mct vgate vbpc mtop_t vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* START-UP
* fold_x rises only while x is far below the tap. xn_pre then lifts x, so the loop does
* not wait for the source to fill 2 pF, and xn_boost pulls vgate toward x faster than
* the fold current can. Both have their source on x, so at balance they sit near zero
* gate-source voltage and leak nothing that matters at ff_hot. Stronger ones pulled
* vgate past its final value and lifted x to 0.5 V, which took 5 to 10 us to recover.
xn_pre vdd fold_x x vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn_boost vgate fold_x x vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* COMPENSATION
* About 3.6 pF keeps the overshoot under 10% at ff, 1.98 V, 0 C with low capacitors,
* where the loop gain is highest. It returns to vbp so that vgate starts near the
* mirrored bias at power-up. Returned to vdd, vgate starts with the source and its
* copies off, and the start-up took 31 to 40 us.
xc_comp vgate vbp sky130_fd_pr__cap_mim_m3_1 w=42.3 l=42.3

.ends ramp_reference
