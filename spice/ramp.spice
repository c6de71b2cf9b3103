* RAMP
.subckt ramp vgate vcas rst out vdd_ramp vdd vss

* copy of the reference source
* Its source has a supply port of its own, so that the ramp current can be metered.
xp_src src vgate vdd_ramp vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp_cas out vcas src vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reset
* l=0.5 keeps the off-state leakage at ff_hot far below the 0.32 uA ramp current
xn_rst out rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* RAMP CAPACITOR
* 32 separate 100 fF units, so each takes its own mismatch draw
xc_u0 out vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc_u1 out vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc_u2 out vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc_u3 out vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc_u4 out vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc_u5 out vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc_u6 out vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc_u7 out vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc_u8 out vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc_u9 out vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc_u10 out vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc_u11 out vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc_u12 out vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc_u13 out vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc_u14 out vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc_u15 out vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc_u16 out vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc_u17 out vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc_u18 out vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc_u19 out vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc_u20 out vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc_u21 out vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc_u22 out vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc_u23 out vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc_u24 out vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc_u25 out vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc_u26 out vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc_u27 out vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc_u28 out vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc_u29 out vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc_u30 out vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc_u31 out vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

.ends ramp
