int1 settling of the largest charge step, int2 attached
.include ../circuits/bias.sp
.include ../circuits/ota1.sp
.include ../circuits/ota2.sp
.include ../circuits/int1_sc.sp
.include ../circuits/int2_sc.sp
.include ../circuits/quantizer.sp
.include ../circuits/ladder.sp
.include ../circuits/comparator.sp
.include p2_network.inc

* INPUT
vinp_src vinp_s 0 0.773
rinp vinp_s vinp 1k
vinn_src vinn_s 0 0.427
rinn vinn_s vinn 1k

* DAC CODES
* Three units up (v = -0.114 V) against u = +0.346 V gives |u - v| = 0.46 V in int1.
* int2 keeps four units up.

* INTEGRATORS
xi1 vinp vinn vcm vcmi vrefp vrefn x2p x2n sum1p sum1n x1p x1n cmfb1 vbn test p1 p1b p1d p1db p2 p2b p2d p2db dacon dacon dacon dacoff dacoff dacoff dacoff daconb daconb daconb dacoffb dacoffb dacoffb dacoffb dacoff dacoff dacoff dacon dacon dacon dacon dacoffb dacoffb dacoffb daconb daconb daconb daconb vdda 0 int1_sc
xi2 x1p x1n vcm vcmi vrefp vrefn sum2p sum2n x2p x2n cmfb2 vbn p1 p1b p1d p1db p2 p2b p2d p2db dacon dacon dacon dacon dacoff dacoff dacoff daconb daconb daconb daconb dacoffb dacoffb dacoffb dacoff dacoff dacoff dacoff dacon dacon dacon dacoffb dacoffb dacoffb dacoffb daconb daconb daconb vdda 0 int2_sc

* OTAS
xo1 sum1n sum1p x1p x1n cmfb1 vbn vdda 0 ota1
xo2 sum2n sum2p x2p x2n cmfb2 vbn vdda 0 ota2

.control
set num_threads=1
.include p2_preset.inc

* TWO STEPS, THE SECOND WITH A 2 US P2
tran 0.1n 3221.25n 0 0.5n
let x1d = v(x1p) - v(x1n)
let x1_before = 0
let x1_final = 0
let t_settled = -1
meas tran x1_before find x1d at=1210.25n
meas tran x1_final find x1d at=3211.25n
let step_v = x1_final - x1_before
let tolerance = 0.0005*abs(step_v)
let error_v = abs(x1d - x1_final)
meas tran t_settled when error_v=tolerance cross=last
echo "step_v = $&step_v"
echo "x1_final_v = $&x1_final"
if $preset_bad > 0
  echo "error: settling not judged, the preset op was off its bounds"
else
  if abs(step_v) < 0.05
    echo "error: the charge step is missing"
  else
    if t_settled > 1211.25e-9
      let settle = (t_settled - 1211.25e-9)*1e9
      echo "settle_ns = $&settle"
    else
      echo "error: settling point not found inside P2"
    end
  end
end

* OUTPUT COMMON MODE
* x1 against VCM at the int1 pin at the end of the long P2
let x1_cm = (v(x1p) + v(x1n))/2 - v(vcm)
let cm_end = 1e3
meas tran cm_end find x1_cm at=3211.25n
if $preset_bad > 0
  echo "error: x1 common mode not judged, the preset op was off its bounds"
else
  if abs(cm_end) < 1
    let cm_mv = 1e3*cm_end
    let cm_abs_mv = abs(cm_mv)
    echo "x1_cm_error_mv = $&cm_mv"
    echo "x1_cm_error_abs_mv = $&cm_abs_mv"
  else
    echo "error: x1 common mode not found at the end of P2"
  end
end
.endc
.end
