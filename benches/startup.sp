bias and gain-8 stage start-up from power-up

.include spice/gain8.spice
.include spice/drivers.spice

* SUPPLY, REFERENCE AND BIAS PIN FROM POWER-UP
vsupply vdd 0 pwl(0 0 1u {vdd})
vreference vref_source 0 pwl(0 0 1u {vref})
rreference vref_source vref 100
vbias_supply bias_supply 0 pwl(0 0 1u {vdd})
ibias_pin bias_supply ibias {ibias}

* BLOCKS
xbias ibias vbn vbp vbnc vbpc vdd 0 bias
xdivider vref tap80 tap200 0 divider

* STAGE IN TRACK
* Reset and sample switches closed, as rst_n holds them, so the OTA runs in unity feedback.
xdrive_rst vdd rst rst_b vdd 0 switch_driver
xdrive_smp vdd smp smp_b vdd 0 switch_driver
xdrive_amp 0 amp amp_b vdd 0 switch_driver
vin vin_source 0 60m
rin vin_source vin 1k
xdut vin tap200 out out rst rst_b smp smp_b amp amp_b vbn vbp vbnc vbpc vdd 0 gain8
cload out 0 60f

.control
set num_threads=1
save v(vbp) v(vbn) v(out)
tran 5n 30u

* last time each node was more than 1 mV from its value at 30 us
meas tran vbp_final find v(vbp) at=30u
meas tran vbn_final find v(vbn) at=30u
meas tran out_final find v(out) at=30u
let vbp_error = abs(v(vbp) - vbp_final)
let vbn_error = abs(v(vbn) - vbn_final)
let out_error = abs(v(out) - out_final)
meas tran vbp_settle when vbp_error=1m cross=last
meas tran vbn_settle when vbn_error=1m cross=last
meas tran out_settle when out_error=1m cross=last
let bias_us = 1e6*vbp_settle
if vbn_settle > vbp_settle
  let bias_us = 1e6*vbn_settle
end
let ota_us = 1e6*out_settle
echo "bias_settle_us = $&bias_us"
echo "ota_settle_us = $&ota_us"
.endc

.end
