Mid-rail switch on-resistance, measured inside the integrators
* Each instance closes exactly one DC path through the switch under test and a partner switch.
* The drop across the switch under test is read on its inner node, so the partner's resistance
* does not enter the figure. Current flows from the 20 mV higher side. Nodes lo and hi are the gate levels. P1 is held on in every
* instance so the top plates and refresh capacitors have a DC path.

vhi hi 0 {vdd}
vlo lo 0 0
vx x 0 0.6
vxo xo x 0.02

* INPUT GATE: VINP to unit P0, returned through both reference switches of that unit
va_in a_in x 0
va_cm a_cm 0 0.6
xa a_in a_cm a_cm vcmi_a xo xo a_cm a_cm vcmi_a vcmi_a a_outp a_outn a_cmfb vbn_a lo hi lo hi lo lo hi lo hi lo lo lo lo lo lo lo lo hi hi hi hi hi hi hi lo lo lo lo lo lo hi hi hi hi hi hi hi hi 0 int1_sc
vcmi_a vcmi_a 0 0.7
va_out a_outp 0 0.6
va_outn a_outn 0 0.6
vbn_a vbn_a 0 0.42
va_cmfb a_cmfb 0 0.42

* TEST GATE: VCM to unit P0, TEST high
vb_cm b_cm x 0
xb b_in b_in b_cm vcmi_b xo xo b_in b_in vcmi_b vcmi_b b_outp b_outn b_cmfb vbn_b hi hi lo hi lo lo hi lo hi lo lo lo lo lo lo lo lo hi hi hi hi hi hi hi lo lo lo lo lo lo hi hi hi hi hi hi hi hi 0 int1_sc
vb_in b_in 0 0.6
vcmi_b vcmi_b 0 0.7
vb_out b_outp 0 0.6
vb_outn b_outn 0 0.6
vbn_b vbn_b 0 0.42
vb_cmfb b_cmfb 0 0.42

* RESONATOR: X2N to its plate in P1D, then to VCM in P2D
vc_x2 c_x2 x 0
xc c_in c_in c_cm vcmi_c c_ref c_ref c_x2p c_x2 vcmi_c vcmi_c c_outp c_outn c_cmfb vbn_c lo hi lo hi lo lo hi hi lo lo lo lo lo lo lo lo hi hi hi hi hi hi hi lo lo lo lo lo lo lo hi hi hi hi hi hi hi hi 0 int1_sc
vc_cm c_cm xo 0
vc_x2p c_x2p x 0
vc_in c_in 0 0.6
vc_ref c_ref 0 0.6
vcmi_c vcmi_c 0 0.7
vc_out c_outp 0 0.6
vc_outn c_outn 0 0.6
vbn_c vbn_c 0 0.42
vc_cmfb c_cmfb 0 0.42

* CMFB REFRESH: output to the refresh capacitor in P2, then to VCM in P1
vd_out d_outp x 0
xd d_in d_in d_cm vcmi_d d_ref d_ref d_in d_in vcmi_d vcmi_d d_outp d_outn vbn_d vbn_d lo hi lo lo hi hi lo lo hi lo lo lo lo lo lo lo hi hi hi hi hi hi hi lo lo lo lo lo lo lo hi hi hi hi hi hi hi hi 0 int1_sc
vd_cm d_cm xo 0
vd_in d_in 0 0.6
vd_ref d_ref 0 0.6
vcmi_d vcmi_d 0 0.7
vd_outn d_outn 0 0.6
vbn_d vbn_d 0 0.42

* CS2 GATE: x1 to Cs2 in P1D, then to VCM in P2D
ve_x1 e_x1 x 0
xe e_x1 e_x1n e_cm vcmi_e e_ref e_ref vcmi_e vcmi_e e_outp e_outn e_cmfb vbn_e hi lo hi lo lo hi hi lo lo lo lo lo lo lo lo hi hi hi hi hi hi hi lo lo lo lo lo lo lo hi hi hi hi hi hi hi hi 0 int2_sc
ve_cm e_cm xo 0
ve_x1n e_x1n x 0
ve_ref e_ref 0 0.6
vcmi_e vcmi_e 0 0.7
ve_out e_outp 0 0.6
ve_outn e_outn 0 0.6
vbn_e vbn_e 0 0.42
ve_cmfb e_cmfb 0 0.42

* DAC2 VCM GATE: VCM to unit P0 in P1D, returned through its reference switches
vf_cm f_cm x 0
xf f_x1 f_x1 f_cm vcmi_f xo xo vcmi_f vcmi_f f_outp f_outn f_cmfb vbn_f hi lo hi lo lo hi lo hi lo lo lo lo lo lo lo lo hi hi hi hi hi hi hi lo lo lo lo lo lo hi hi hi hi hi hi hi hi 0 int2_sc
vf_x1 f_x1 0 0.6
vcmi_f vcmi_f 0 0.7
vf_out f_outp 0 0.6
vf_outn f_outn 0 0.6
vbn_f vbn_f 0 0.42
vf_cmfb f_cmfb 0 0.42

.control
set num_threads=1
dc vx 0.2 1.0 0.01
let r_input = (v(xa.bpp0) - v(x)) / i(va_in)
let r_test = (v(xb.bpp0) - v(x)) / i(vb_cm)
let r_res_x2 = (v(xc.gbp) - v(x)) / i(vc_x2)
let r_res_vcm = (v(xo) - v(xc.gbp)) / i(vc_x2)
let r_cmfb_out = (v(xd.crpo) - v(x)) / i(vd_out)
let r_cmfb_vcm = (v(xo) - v(xd.crpo)) / i(vd_out)
let r_cs2_x1 = (v(xe.bsp) - v(x)) / i(ve_x1)
let r_cs2_vcm = (v(xo) - v(xe.bsp)) / i(ve_x1)
let r_dac2_vcm = (v(xf.bdp0) - v(x)) / i(vf_cm)
* input gate over the full-scale range, x1 and x2 gates over +-0.35 V a side, VCM gates at 0.5 to 0.7 V
meas dc input_max max r_input from=0.2 to=1.0
meas dc test_max max r_test from=0.5 to=0.7
meas dc res_x2_max max r_res_x2 from=0.25 to=0.95
meas dc res_vcm_max max r_res_vcm from=0.5 to=0.7
meas dc cmfb_out_max max r_cmfb_out from=0.25 to=0.95
meas dc cmfb_vcm_max max r_cmfb_vcm from=0.5 to=0.7
meas dc cs2_x1_max max r_cs2_x1 from=0.25 to=0.95
meas dc cs2_vcm_max max r_cs2_vcm from=0.5 to=0.7
meas dc dac2_vcm_max max r_dac2_vcm from=0.5 to=0.7
let vcm_worst = max(test_max, max(res_vcm_max, max(cmfb_vcm_max, max(cs2_vcm_max, dac2_vcm_max))))
let kohm = 1e-3
let input_kohm = input_max * kohm
let test_kohm = test_max * kohm
let x2_kohm = res_x2_max * kohm
let x1_kohm = cs2_x1_max * kohm
let cmfb_out_kohm = cmfb_out_max * kohm
let vcm_kohm = vcm_worst * kohm
echo "input_kohm = $&input_kohm"
echo "test_kohm = $&test_kohm"
echo "x1_kohm = $&x1_kohm"
echo "x2_kohm = $&x2_kohm"
echo "cmfb_out_kohm = $&cmfb_out_kohm"
echo "vcm_kohm = $&vcm_kohm"
.endc
.end
