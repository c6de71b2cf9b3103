* RAMP CORE
.subckt ramp_core tap200 ph1 ph1_b ph2 ph2_b rst out vbn vbp vbnc vbpc vdd_ramp vdd vss
xreference tap200 ph1 ph1_b ph2 ph2_b vgate vcas vbn vbp vbnc vbpc vdd vss ramp_reference
xramp vgate vcas rst out vdd_ramp vdd vss ramp
.ends ramp_core
