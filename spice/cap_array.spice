* GAIN-8 CAPACITOR ARRAY
.subckt cap_array sum bot fb vss

* SAMPLING UNITS
* 100 fF each, (6.92 + 0.15)^2 um2 at 2 fF/um2; 0.07% sigma a unit keeps the 8:1 ratio within 0.21% at 3 sigma
xc_sample0 sum bot sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc_sample1 sum bot sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc_sample2 sum bot sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc_sample3 sum bot sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc_sample4 sum bot sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc_sample5 sum bot sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc_sample6 sum bot sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc_sample7 sum bot sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* FEEDBACK UNIT
xc_feedback sum fb sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* WIRE LOADS
cw_sum sum vss 2f
cw_bot bot vss 6f
cw_fb fb vss 2f
.ends cap_array
