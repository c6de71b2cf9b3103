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

* DUMMY RING
* Sixteen units around the 3 x 3 centre, both plates on vss, so that every active unit sees the same neighbours.
xc_dummy0 vss vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc_dummy1 vss vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc_dummy2 vss vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc_dummy3 vss vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc_dummy4 vss vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc_dummy5 vss vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc_dummy6 vss vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc_dummy7 vss vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc_dummy8 vss vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc_dummy9 vss vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc_dummy10 vss vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc_dummy11 vss vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc_dummy12 vss vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc_dummy13 vss vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc_dummy14 vss vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc_dummy15 vss vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
.ends cap_array
