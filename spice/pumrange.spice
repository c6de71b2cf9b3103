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
cw_vin vin vss 5f
cw_held held vss 4f
cw_amp amp vss 4f
cw_sig sig vss 3f
cw_ramp ramp vss 5f
cw_tap200 tap200 vss 6f
.ends pumrange
