ota1 open-loop gain
.include ../circuits/bias.sp
.include ../circuits/ota1.sp

* SUPPLY AND BIAS
vdda vdda 0 {vdd}
iib 0 ibias 10u
rib ibias 0 10meg
xb ibias vbn vbp vdda 0 bias

* COMMON-MODE REFERENCES
vcmi_src vcmi_s 0 0.7
rcmi vcmi_s vcmi 100
vcm_src vcm_s 0 0.6
rcm vcm_s vcm 100

* INPUT HOLD AND DC FEEDBACK
* The inputs sit at VCMI through 10 MOhm and see the opposite outputs through 1 GOhm,
* which defines the differential operating point without moving the input common mode.
* The 1 mF capacitors carry the test signal and open the DC loop well below 10 Hz.
rbp inp vcmi 10meg
rbn inn vcmi 10meg
rfp inp outn 1g
rfn inn outp 1g
cbp inp acp 1m
cbn inn acn 1m
vacp acp 0 dc 0 ac 0.5
vacn acn 0 dc 0 ac 0.5 180

* COMMON-MODE HOLD
* DC stand-in for the switched-capacitor CMFB, which keeps CMFB - VBN equal to the
* output common-mode error. vshift is set to v(vbn) - v(vcm) before the final op.
rsp outp ocm 100meg
rsn outn ocm 100meg
vshift cmfb ocm 0

* LOAD AS IN INT1
clp outp 0 4.4p
cln outn 0 4.4p

* OTA
* Its own supply lead gives its current without probing devices, which the
* extracted netlist renumbers.
vota vdda vdda_ota 0
xota inp inn outp outn cmfb vbn vdda_ota 0 ota1

.control
set num_threads=1

* OPERATING POINT
op
let shift = v(vbn) - v(vcm)
alter vshift dc = shift
op
let vdda_ua = -1e6*i(vdda)
let ota_ua = 1e6*i(vota)
echo "vbn_v = $&v(vbn)"
echo "tail_v = $&v(xota.tail)"
echo "x1_v = $&v(xota.x1)"
echo "sense_v = $&v(xota.sense)"
echo "outp_v = $&v(outp)"
echo "outn_v = $&v(outn)"
echo "cmfb_v = $&v(cmfb)"
echo "inp_v = $&v(inp)"
echo "ota1_supply_ua = $&ota_ua"
echo "vdda_ua = $&vdda_ua"
let output_diff = v(outp) - v(outn)
let input_diff = v(inp) - v(inn)
set input_diff = $&input_diff
set output_diff = $&output_diff

* GAIN
ac dec 20 1 1g
let gain = db((v(outp) - v(outn))/(v(inp) - v(inn)))
* a measure that misses keeps this value
let gain_10 = -1e3
let unity_hz = -1
meas ac gain_10 find gain at=10
meas ac unity_hz when gain=0
if gain_10 > -100
  echo "gain_db = $&gain_10"

* INPUT OFFSET
* The 1 GOhm feedback holds the outputs at about 100 times the offset, so the offset
* is the input difference at the operating point less the output difference over
* the DC gain (vid at which vod would be zero, INP - INN).
  let dc_gain = exp(2.302585093*gain_10/20)
  let offset = ($input_diff) - ($output_diff)/dc_gain
  let offset_mv = 1e3*offset
  echo "ota1_offset_mv = $&offset_mv"

* Referred to the modulator input: in int1 INP sits on SUMN, and the top plates
* go from VCMI in P1 to the summing node in P2. The charge that the offset moves
* each cycle is (Cs + Cg + Cw) vos, with Cs = 3.5 pF, the resonator Cg = 28.3 fF and
* the top-plate wiring Cw = 150 fF, against Cs (u - v) from the input, so the loop
* settles at v = u - 1.051 vos. The top-plate switch junctions, about 1 % more, are
* left out.
  let input_offset_mv = -(3.5 + 0.0283 + 0.15)/3.5*offset_mv
  let input_offset_abs_mv = abs(input_offset_mv)
  echo "input_offset_mv = $&input_offset_mv"
  echo "input_offset_abs_mv = $&input_offset_abs_mv"
else
  echo "error: gain at 10 Hz not found"
end
.endc
.end
