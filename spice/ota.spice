* TWO-STAGE MILLER OTA
.subckt ota inp inn out vbn vbp vbnc vbpc vdd vss

* TAIL, 2 uA
xp_tail1 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp_tail2 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* INPUT PAIR
* Regular-threshold devices with the well on the tail: at a 0.2 V gate the source sits near 1.2 V,
* which leaves the drains room above the nmos mirror. Low-threshold devices would fall into triode.
* 20 um2 a side, with the long mirror below, holds the input offset near 1.9 mV sigma
xp_inn dm inn tail tail sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xp_inp first inp tail tail sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* MIRROR LOAD
xn_diode dm dm vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn_mirror first dm vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* SECOND STAGE, 4 uA
* Kept at L=1 rather than scaled from the mirror, so its gate adds little to the first-stage pole.
xn_driver out first vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xp_load1 out vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp_load2 out vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp_load3 out vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp_load4 out vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* COMPENSATION
* about 47 kOhm, well above 1/gm of the driver: the zero sits in the left half plane near 10 MHz
* and buys back the phase of the mirror pole in the unity-feedback reset
xr_null first zero vss sky130_fd_pr__res_high_po w=0.69 l=100
* 0.4 pF: unity gain near 6 MHz with 25 uS of input gm, slew about 4.5 V/us from the 2 uA tail
xc_miller zero out sky130_fd_pr__cap_mim_m3_1 w=14 l=14
.ends ota
