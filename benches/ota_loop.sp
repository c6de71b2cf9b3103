gain-8 stage loop gain in amplify and in reset

.include spice/gain8.spice
.include spice/drivers.spice

* SUPPLY
vsupply vdd 0 {vdd}

* AMPLIFY CONFIGURATION
iref_a vdd ibias_a {ibias}
xbias_a ibias_a vbn_a vbp_a vbnc_a vbpc_a vdd 0 bias

vreference_a vref_source_a 0 {vref}
rreference_a vref_source_a vref_a 100
xdivider_a vref_a tap80_a tap_a 0 divider

vrst_a rst_in_a 0 0
xdrive_rst_a rst_in_a rst_a rst_b_a vdd 0 switch_driver
vsmp_a smp_in_a 0 0
xdrive_smp_a smp_in_a smp_a smp_b_a vdd 0 switch_driver
vamp_a amp_in_a 0 {vdd}
xdrive_amp_a amp_in_a amp_a amp_b_a vdd 0 switch_driver

vin_a vin_source_a 0 50m
rin_a vin_source_a vin_a 1k

xamplify vin_a tap_a out_a fb_a rst_a rst_b_a smp_a smp_b_a amp_a amp_b_a vbn_a vbp_a vbnc_a vbpc_a vdd 0 gain8
* next stages, the mux on its amp side into the idle ramp comparator
vsa_a sa_in_a 0 {vdd}
xdrive_sa_a sa_in_a sa_a sa_b_a vdd 0 switch_driver
vsh_a sh_in_a 0 0
xdrive_sh_a sh_in_a sh_a sh_b_a vdd 0 switch_driver
rheld_a vin_a held_a 1meg
xc_held_a held_a 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xmux_a held_a out_a sig_a sh_a sh_b_a sa_a sa_b_a vdd 0 mux
rramp_reset_a ramp_a 0 10k
veval_a eval_in_a 0 0
xdrive_eval_a eval_in_a ceval_a ceval_b_a vdd 0 switch_driver
xcompare_a sig_a ramp_a ceval_a cdec_a vbn_a vbp_a vdd 0 ramp_comparator

* With the reset open the summing node has no DC path, and in the converter its charge
* comes from the reset. A 1e12 H choke from fb sets it instead, invisible above 10 Hz,
* and the 0.4 V in series parks the output where 50 mV of input would put it.
vpark_a fb_a park_a 0.4
lpark_a park_a xamplify.sum 1e12

* Middlebrook injection at out/fb
vbreak_a fb_a out_a dc 0 ac 1
ibreak_a 0 fb_a dc 0 ac 0

* RESET CONFIGURATION
iref_r vdd ibias_r {ibias}
xbias_r ibias_r vbn_r vbp_r vbnc_r vbpc_r vdd 0 bias

vreference_r vref_source_r 0 {vref}
rreference_r vref_source_r vref_r 100
xdivider_r vref_r tap80_r tap_r 0 divider

vrst_r rst_in_r 0 {vdd}
xdrive_rst_r rst_in_r rst_r rst_b_r vdd 0 switch_driver
vsmp_r smp_in_r 0 {vdd}
xdrive_smp_r smp_in_r smp_r smp_b_r vdd 0 switch_driver
vamp_r amp_in_r 0 0
xdrive_amp_r amp_in_r amp_r amp_b_r vdd 0 switch_driver

vin_r vin_source_r 0 50m
rin_r vin_source_r vin_r 1k

xreset vin_r tap_r out_r fb_r rst_r rst_b_r smp_r smp_b_r amp_r amp_b_r vbn_r vbp_r vbnc_r vbpc_r vdd 0 gain8
* next stages, the mux on its amp side into the idle ramp comparator
vsa_r sa_in_r 0 {vdd}
xdrive_sa_r sa_in_r sa_r sa_b_r vdd 0 switch_driver
vsh_r sh_in_r 0 0
xdrive_sh_r sh_in_r sh_r sh_b_r vdd 0 switch_driver
rheld_r vin_r held_r 1meg
xc_held_r held_r 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xmux_r held_r out_r sig_r sh_r sh_b_r sa_r sa_b_r vdd 0 mux
rramp_reset_r ramp_r 0 10k
veval_r eval_in_r 0 0
xdrive_eval_r eval_in_r ceval_r ceval_b_r vdd 0 switch_driver
xcompare_r sig_r ramp_r ceval_r cdec_r vbn_r vbp_r vdd 0 ramp_comparator

vbreak_r fb_r out_r dc 0 ac 1
ibreak_r 0 fb_r dc 0 ac 0

.control
set num_threads=1

* voltage injection
ac dec 40 1 1g
let tv_a = -v(out_a) / v(fb_a)
let tv_r = -v(out_r) / v(fb_r)

* current injection
alter vbreak_a acmag=0
alter ibreak_a acmag=1
alter vbreak_r acmag=0
alter ibreak_r acmag=1
ac dec 40 1 1g
let ti_a = i(vbreak_a) / (1 - i(vbreak_a))
let ti_r = i(vbreak_r) / (1 - i(vbreak_r))

* loop gain, (Tv Ti - 1) / (Tv + Ti + 2)
let t_a = (ac1.tv_a * ti_a - 1) / (ac1.tv_a + ti_a + 2)
let t_r = (ac1.tv_r * ti_r - 1) / (ac1.tv_r + ti_r + 2)
let t_a_db = db(t_a)
let t_r_db = db(t_r)
let t_a_deg = 180 / pi * cph(t_a)
let t_r_deg = 180 / pi * cph(t_r)

meas ac loop_gain_amplify_db find t_a_db at=10
meas ac loop_gain_reset_db find t_r_db at=10
meas ac ugf_a when t_a_db=0
meas ac ugf_r when t_r_db=0
meas ac phase_a find t_a_deg when t_a_db=0
meas ac phase_r find t_r_deg when t_r_db=0

let ugf_amplify = ugf_a / 1e6
let ugf_reset = ugf_r / 1e6
let pm_amplify = 180 + phase_a
let pm_reset = 180 + phase_r
echo "ugf_amplify_mhz = $&ugf_amplify"
echo "ugf_reset_mhz = $&ugf_reset"
echo "pm_amplify_deg = $&pm_amplify"
echo "pm_reset_deg = $&pm_reset"
.endc

.end
