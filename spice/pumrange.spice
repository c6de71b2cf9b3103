* PUMRANGE CONVERTER
* The control logic sits outside this netlist and drives trk to cwin, reading rdec and cdec.
.subckt pumrange vin vref ibias clk trk bps rst8 amp8 selamp rramp rwin cwin rdec cdec vdd vss

* bias and references
xbias ibias vbn vbp vbnc vbpc vdd vss bias
xdivider vref tap80 tap200 vss divider

* switch drivers
xdrivers clk trk bps rst8 amp8 selamp rramp rwin cwin
+ trk_on trk_on_b bps_on bps_on_b rst_on rst_on_b amp_on amp_on_b
+ sh sh_b sa sa_b ramp_rst reval ceval ph1 ph1_b ph2 ph2_b vdd vss drivers

* sampling
xhold_in vin held trk_on trk_on_b bps_on bps_on_b vdd vss track_hold
xhold_tap tap80 held_tap trk_on trk_on_b bps_on bps_on_b vdd vss track_hold
xgain8 vin tap200 amp amp rst_on rst_on_b trk_on trk_on_b amp_on amp_on_b vbn vbp vbnc vbpc vdd vss gain8

* range decision
xrange held held_tap reval rdec vdd vss range_comparator

* ramp
xmux held amp sig sh sh_b sa sa_b vdd vss mux
xramp_core tap200 ph1 ph1_b ph2 ph2_b ramp_rst ramp vbn vbp vbnc vbpc vdd vdd vss ramp_core
xcompare sig ramp ceval cdec vbn vbp vdd vss ramp_comparator

* wire loads between blocks
* About 0.1 fF/um of lower metal over the substrate, on runs across a core of roughly 300 um
* a side. trk_on reaches both track-and-holds and the array's eight sampling gates, and the
* bias lines run to the OTA, both comparators and the servo.
cw_trk_on trk_on vss 20f
cw_trk_on_b trk_on_b vss 20f
cw_bps_on bps_on vss 12f
cw_bps_on_b bps_on_b vss 12f
cw_rst_on rst_on vss 10f
cw_rst_on_b rst_on_b vss 10f
cw_amp_on amp_on vss 10f
cw_amp_on_b amp_on_b vss 10f
cw_sh sh vss 8f
cw_sh_b sh_b vss 8f
cw_sa sa vss 8f
cw_sa_b sa_b vss 8f
cw_ramp_rst ramp_rst vss 10f
cw_reval reval vss 8f
cw_ceval ceval vss 8f
cw_ph1 ph1 vss 10f
cw_ph1_b ph1_b vss 10f
cw_ph2 ph2 vss 10f
cw_ph2_b ph2_b vss 10f
cw_vbn vbn vss 30f
cw_vbp vbp vss 30f
cw_vbnc vbnc vss 30f
cw_vbpc vbpc vss 30f
cw_held_tap held_tap vss 4f
cw_rdec rdec vss 15f
cw_cdec cdec vss 15f
cw_vin vin vss 5f
cw_held held vss 4f
cw_amp amp vss 4f
cw_sig sig vss 3f
cw_ramp ramp vss 5f
cw_tap200 tap200 vss 6f
.ends pumrange
