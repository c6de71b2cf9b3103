* REFERENCE DIVIDER
.subckt divider vref tap80 tap200 vss

* 30 units of 16 kOhm draw 2.5 uA from 1.2 V
* w=1 puts unit mismatch near 0.3%, under 0.3 mV on the 80 mV tap
xr01 tap80 n01 vss sky130_fd_pr__res_high_po w=1 l=47.7
xr02 n01 vss vss sky130_fd_pr__res_high_po w=1 l=47.7
xr03 n03 tap80 vss sky130_fd_pr__res_high_po w=1 l=47.7
xr04 n04 n03 vss sky130_fd_pr__res_high_po w=1 l=47.7
xr05 tap200 n04 vss sky130_fd_pr__res_high_po w=1 l=47.7
xr06 n06 tap200 vss sky130_fd_pr__res_high_po w=1 l=47.7
xr07 n07 n06 vss sky130_fd_pr__res_high_po w=1 l=47.7
xr08 n08 n07 vss sky130_fd_pr__res_high_po w=1 l=47.7
xr09 n09 n08 vss sky130_fd_pr__res_high_po w=1 l=47.7
xr10 n10 n09 vss sky130_fd_pr__res_high_po w=1 l=47.7
xr11 n11 n10 vss sky130_fd_pr__res_high_po w=1 l=47.7
xr12 n12 n11 vss sky130_fd_pr__res_high_po w=1 l=47.7
xr13 n13 n12 vss sky130_fd_pr__res_high_po w=1 l=47.7
xr14 n14 n13 vss sky130_fd_pr__res_high_po w=1 l=47.7
xr15 n15 n14 vss sky130_fd_pr__res_high_po w=1 l=47.7
xr16 n16 n15 vss sky130_fd_pr__res_high_po w=1 l=47.7
xr17 n17 n16 vss sky130_fd_pr__res_high_po w=1 l=47.7
xr18 n18 n17 vss sky130_fd_pr__res_high_po w=1 l=47.7
xr19 n19 n18 vss sky130_fd_pr__res_high_po w=1 l=47.7
xr20 n20 n19 vss sky130_fd_pr__res_high_po w=1 l=47.7
xr21 n21 n20 vss sky130_fd_pr__res_high_po w=1 l=47.7
xr22 n22 n21 vss sky130_fd_pr__res_high_po w=1 l=47.7
xr23 n23 n22 vss sky130_fd_pr__res_high_po w=1 l=47.7
xr24 n24 n23 vss sky130_fd_pr__res_high_po w=1 l=47.7
xr25 n25 n24 vss sky130_fd_pr__res_high_po w=1 l=47.7
xr26 n26 n25 vss sky130_fd_pr__res_high_po w=1 l=47.7
xr27 n27 n26 vss sky130_fd_pr__res_high_po w=1 l=47.7
xr28 n28 n27 vss sky130_fd_pr__res_high_po w=1 l=47.7
xr29 n29 n28 vss sky130_fd_pr__res_high_po w=1 l=47.7
xr30 vref n29 vss sky130_fd_pr__res_high_po w=1 l=47.7

* 0.2 V tap decoupling
* 2 pF behind 67 kOhm settles to a few uV within one track at ss_cold
xc_tap1 tap200 vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc_tap2 tap200 vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* wire loads
cw_tap80 tap80 vss 5f
cw_tap200 tap200 vss 5f
.ends divider
