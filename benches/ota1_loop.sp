ota1 loop gain in the integrating phase of int1
.include ../circuits/bias.sp
.include ../circuits/ota1.sp
.include ../circuits/ota2.sp
.include ../circuits/int1_sc.sp
.include ../circuits/int2_sc.sp
.include ../circuits/quantizer.sp
.include ../circuits/ladder.sp
.include ../circuits/comparator.sp

* SUPPLIES, BIAS AND REFERENCES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
iib 0 ibias 10u
rib ibias 0 10meg
xb ibias vbn vbp vdda 0 bias
vrefp_src vrefp_s 0 1.0
rrefp vrefp_s vrefp 100
vrefn_src vrefn_s 0 0.2
rrefn vrefn_s vrefn 100
vcm_src vcm_s 0 0.6
rcm vcm_s vcm 100
vcmi_src vcmi_s 0 0.7
rcmi vcmi_s vcmi 100
vtest_src test_s 0 0
rtest test_s test 100

* INPUT
vinp_src vinp_s 0 0.6571429
rinp vinp_s vinp 1k
vinn_src vinn_s 0 0.5428571
rinn vinn_s vinn 1k

* PHASES
* Every source starts in the P2 state, so the operating point and the ac analysis
* see the integrating phase.
vpc_src pc_s 0 pwl(0n 0 46n 0 47n {vddd} 427n {vddd} 428n 0 827.25n 0 828.25n {vddd} 1208.25n {vddd} 1209.25n 0)
rpc pc_s pc 100
vp1_src p1_s 0 pwl(0n 0 45n 0 46n {vddd} 425n {vddd} 426n 0 826.25n 0 827.25n {vddd} 1206.25n {vddd} 1207.25n 0)
rp1 p1_s p1 100
vp1b_src p1b_s 0 pwl(0n {vddd} 45n {vddd} 46n 0 425n 0 426n {vddd} 826.25n {vddd} 827.25n 0 1206.25n 0 1207.25n {vddd})
rp1b p1b_s p1b 100
vp1d_src p1d_s 0 pwl(0n 0 46n 0 47n {vddd} 427n {vddd} 428n 0 827.25n 0 828.25n {vddd} 1208.25n {vddd} 1209.25n 0)
rp1d p1d_s p1d 100
vp1db_src p1db_s 0 pwl(0n {vddd} 46n {vddd} 47n 0 427n 0 428n {vddd} 827.25n {vddd} 828.25n 0 1208.25n 0 1209.25n {vddd})
rp1db p1db_s p1db 100
vp2_src p2_s 0 pwl(0n {vddd} 40n {vddd} 41n 0 430n 0 431n {vddd} 821.25n {vddd} 822.25n 0 1211.25n 0 1212.25n {vddd})
rp2 p2_s p2 100
vp2b_src p2b_s 0 pwl(0n 0 40n 0 41n {vddd} 430n {vddd} 431n 0 821.25n 0 822.25n {vddd} 1211.25n {vddd} 1212.25n 0)
rp2b p2b_s p2b 100
vp2d_src p2d_s 0 pwl(0n {vddd} 42n {vddd} 43n 0 431n 0 432n {vddd} 823.25n {vddd} 824.25n 0 1212.25n 0 1213.25n {vddd})
rp2d p2d_s p2d 100
vp2db_src p2db_s 0 pwl(0n 0 42n 0 43n {vddd} 431n {vddd} 432n 0 823.25n 0 824.25n {vddd} 1212.25n {vddd} 1213.25n 0)
rp2db p2db_s p2db 100

* DAC CODES
* int1 keeps four units up, matching the input, so x1 holds its level. int2 takes
* three, four, then three units up, so x2 returns to its start.
vdacon_src dacon_s 0 pwl(0n {vddd} 42n {vddd} 43n 0 431n 0 432n {vddd} 823.25n {vddd} 824.25n 0 1212.25n 0 1213.25n {vddd})
rdacon dacon_s dacon 100
vdaconb_src daconb_s 0 pwl(0n 0 42n 0 43n {vddd} 431n {vddd} 432n 0 823.25n 0 824.25n {vddd} 1212.25n {vddd} 1213.25n 0)
rdaconb daconb_s daconb 100
vup23_src up23_s 0 pwl(0n 0 42n 0 43n 0 431n 0 432n {vddd} 823.25n {vddd} 824.25n 0 1212.25n 0 1213.25n 0)
rup23 up23_s up2_3 100
vupb23_src upb23_s 0 pwl(0n {vddd} 42n {vddd} 43n {vddd} 431n {vddd} 432n 0 823.25n 0 824.25n {vddd} 1212.25n {vddd} 1213.25n {vddd})
rupb23 upb23_s upb2_3 100
vdn23_src dn23_s 0 pwl(0n {vddd} 42n {vddd} 43n 0 431n 0 432n 0 823.25n 0 824.25n 0 1212.25n 0 1213.25n {vddd})
rdn23 dn23_s dn2_3 100
vdnb23_src dnb23_s 0 pwl(0n 0 42n 0 43n {vddd} 431n {vddd} 432n {vddd} 823.25n {vddd} 824.25n {vddd} 1212.25n {vddd} 1213.25n 0)
rdnb23 dnb23_s dnb2_3 100
vdacoff_src dacoff_s 0 0
rdacoff dacoff_s dacoff 100
vdacoffb_src dacoffb_s 0 {vddd}
rdacoffb dacoffb_s dacoffb 100

* FIRST INTEGRATOR
xi1 vinp vinn vcm vcmi vrefp vrefn x2p x2n sum1p sum1n x1p x1n cmfb1 vbn test p1 p1b p1d p1db p2 p2b p2d p2db dacon dacon dacon dacon dacoff dacoff dacoff daconb daconb daconb daconb dacoffb dacoffb dacoffb dacoff dacoff dacoff dacoff dacon dacon dacon dacoffb dacoffb dacoffb dacoffb daconb daconb daconb vdda 0 int1_sc
xo1 sum1n sum1p o1p o1n cmfb1 vbn vdda 0 ota1

* SECOND INTEGRATOR
xi2 x1p x1n vcm vcmi vrefp vrefn sum2p sum2n x2p x2n cmfb2 vbn p1 p1b p1d p1db p2 p2b p2d p2db dacon dacon dacon up2_3 dacoff dacoff dacoff daconb daconb daconb upb2_3 dacoffb dacoffb dacoffb dacoff dacoff dacoff dn2_3 dacon dacon dacon dacoffb dacoffb dacoffb dnb2_3 daconb daconb daconb vdda 0 int2_sc
xo2 sum2n sum2p x2p x2n cmfb2 vbn vdda 0 ota2

* QUANTIZER AND WIRING
xq x2p x2n vrefp vrefn pc q0 q1 q2 q3 q4 q5 q6 vdda 0 quantizer
cq0 q0 0 10f
cq1 q1 0 10f
cq2 q2 0 10f
cq3 q3 0 10f
cq4 q4 0 10f
cq5 q5 0 10f
cq6 q6 0 10f
xcwx1p x1p 0 cparasitic c=30f
xcwx1n x1n 0 cparasitic c=30f
xcwx2p x2p 0 cparasitic c=40f
xcwx2n x2n 0 cparasitic c=40f

* TIAN PROBE
vtp x1p o1p dc 0 ac 0
vtn x1n o1n dc 0 ac 0
itp 0 x1p dc 0 ac 0
itn 0 x1n dc 0 ac 0

* NEWTON START
* Both OTAs run open loop in the held operating point, so the outputs and summing
* nodes get a starting guess; without it the op fails at fast_cold.
.nodeset v(x1p)=0.6 v(x1n)=0.6 v(x2p)=0.6 v(x2n)=0.6 v(sum1p)=0.7 v(sum1n)=0.7 v(sum2p)=0.7 v(sum2n)=0.7

* OPERATING-POINT HOLDS
* The summing nodes and the CMFB nets float in P2. Each is held through 10 MOhm at
* the level the transient settles to. The N side is held as an offset from the P side
* so that the small differential level keeps its precision.
rhs1p sum1p hs1p 10meg
vhs1p hs1p 0 0.7
rhs1n sum1n hs1n 10meg
vhs1n hs1n hs1p 0
rhc1 cmfb1 hc1 10meg
vhc1 hc1 0 0.42
rhs2p sum2p hs2p 10meg
vhs2p hs2p 0 0.7
rhs2n sum2n hs2n 10meg
vhs2n hs2n hs2p 0
rhc2 cmfb2 hc2 10meg
vhc2 hc2 0 0.42


.control
set num_threads=1
save v(vbn) v(vcm) v(vcmi) v(xo1.tail) v(xo2.tail) v(sum1p) v(sum1n) v(cmfb1) v(sum2p) v(sum2n) v(cmfb2) i(vtp) i(vtn) v(x1p) v(x1n) v(x2p) v(x2n) v(o1p) v(o1n) v(x2p) v(x2n)

* PRESET HOLDS
* The CMFB holds are set by bisection so that each output common mode sits at
* VCM, which starts the CMFB capacitors near their settled charge.
op
set sum_start = $&v(vcmi)
alter vhs1p dc = $sum_start
alter vhs2p dc = $sum_start
set lo1 = 0.2
set hi1 = 0.7
set lo2 = 0.2
set hi2 = 0.7
repeat 24
  let mid1 = ($lo1 + $hi1)/2
  let mid2 = ($lo2 + $hi2)/2
  alter vhc1 dc = mid1
  alter vhc2 dc = mid2
  set mid1 = $&mid1
  set mid2 = $&mid2
  op
  if (v(x1p) + v(x1n))/2 > v(vcm)
    set lo1 = $mid1
  else
    set hi1 = $mid1
  end
  if (v(x2p) + v(x2n))/2 > v(vcm)
    set lo2 = $mid2
  else
    set hi2 = $mid2
  end
end

* SETTLING TRANSIENT
tran 0.2n 2400n 0 1n
* a measure that misses keeps this value and fails the check below
let tr_sum1p = 1e3
let tr_sum1n = 1e3
let tr_cmfb1 = 1e3
let tr_sum2p = 1e3
let tr_sum2n = 1e3
let tr_cmfb2 = 1e3
let tr_o1p = 1e3
let tr_o1n = 1e3
let tr_x2p = 1e3
let tr_x2n = 1e3
meas tran tr_sum1p find v(sum1p) at=2390n
meas tran tr_sum1n find v(sum1n) at=2390n
meas tran tr_cmfb1 find v(cmfb1) at=2390n
meas tran tr_sum2p find v(sum2p) at=2390n
meas tran tr_sum2n find v(sum2n) at=2390n
meas tran tr_cmfb2 find v(cmfb2) at=2390n
meas tran tr_o1p find v(o1p) at=2390n
meas tran tr_o1n find v(o1n) at=2390n
meas tran tr_x2p find v(x2p) at=2390n
meas tran tr_x2n find v(x2n) at=2390n
let tr_d1 = tr_sum1n - tr_sum1p
let tr_d2 = tr_sum2n - tr_sum2p
set tr_sum1p = $&tr_sum1p
set tr_sum1n = $&tr_sum1n
set tr_cmfb1 = $&tr_cmfb1
set tr_sum2p = $&tr_sum2p
set tr_sum2n = $&tr_sum2n
set tr_cmfb2 = $&tr_cmfb2
set tr_o1p = $&tr_o1p
set tr_o1n = $&tr_o1n
set tr_x2p = $&tr_x2p
set tr_x2n = $&tr_x2n
set tr_d1 = $&tr_d1
set tr_d2 = $&tr_d2
set hold_s1p = $tr_sum1p
set hold_d1 = $tr_d1
set hold_c1 = $tr_cmfb1
set hold_s2p = $tr_sum2p
set hold_d2 = $tr_d2
set hold_c2 = $tr_cmfb2

* HELD OPERATING POINT
* Gate leakage drops a little across the holds, so the sources are corrected
* three times toward the transient levels.
repeat 4
  alter vhs1p dc = $hold_s1p
  alter vhs1n dc = $hold_d1
  alter vhc1 dc = $hold_c1
  alter vhs2p dc = $hold_s2p
  alter vhs2n dc = $hold_d2
  alter vhc2 dc = $hold_c2
  op
  let next = $hold_s1p + $tr_sum1p - v(sum1p)
  set hold_s1p = $&next
  let next = $hold_d1 + $tr_d1 - (v(sum1n) - v(sum1p))
  set hold_d1 = $&next
  let next = $hold_c1 + $tr_cmfb1 - v(cmfb1)
  set hold_c1 = $&next
  let next = $hold_s2p + $tr_sum2p - v(sum2p)
  set hold_s2p = $&next
  let next = $hold_d2 + $tr_d2 - (v(sum2n) - v(sum2p))
  set hold_d2 = $&next
  let next = $hold_c2 + $tr_cmfb2 - v(cmfb2)
  set hold_c2 = $&next
end

* CHECK AGAINST THE TRANSIENT
let op_failed = 0
let diff = abs(v(sum1p) - $tr_sum1p)
echo "sum1p_v = $&v(sum1p)"
echo "sum1p transient level $tr_sum1p"
if diff > 0.02
  echo "error: sum1p op differs from the transient by $&diff V"
  let op_failed = 1
end
let diff = abs(v(sum1n) - $tr_sum1n)
echo "sum1n_v = $&v(sum1n)"
echo "sum1n transient level $tr_sum1n"
if diff > 0.02
  echo "error: sum1n op differs from the transient by $&diff V"
  let op_failed = 1
end
let diff = abs(v(cmfb1) - $tr_cmfb1)
echo "cmfb1_v = $&v(cmfb1)"
echo "cmfb1 transient level $tr_cmfb1"
if diff > 0.02
  echo "error: cmfb1 op differs from the transient by $&diff V"
  let op_failed = 1
end
let diff = abs(v(sum2p) - $tr_sum2p)
echo "sum2p_v = $&v(sum2p)"
echo "sum2p transient level $tr_sum2p"
if diff > 0.02
  echo "error: sum2p op differs from the transient by $&diff V"
  let op_failed = 1
end
let diff = abs(v(sum2n) - $tr_sum2n)
echo "sum2n_v = $&v(sum2n)"
echo "sum2n transient level $tr_sum2n"
if diff > 0.02
  echo "error: sum2n op differs from the transient by $&diff V"
  let op_failed = 1
end
let diff = abs(v(cmfb2) - $tr_cmfb2)
echo "cmfb2_v = $&v(cmfb2)"
echo "cmfb2 transient level $tr_cmfb2"
if diff > 0.02
  echo "error: cmfb2 op differs from the transient by $&diff V"
  let op_failed = 1
end
let diff = abs(v(o1p) - $tr_o1p)
echo "o1p_v = $&v(o1p)"
echo "o1p transient level $tr_o1p"
if diff > 0.02
  echo "error: o1p op differs from the transient by $&diff V"
  let op_failed = 1
end
let diff = abs(v(o1n) - $tr_o1n)
echo "o1n_v = $&v(o1n)"
echo "o1n transient level $tr_o1n"
if diff > 0.02
  echo "error: o1n op differs from the transient by $&diff V"
  let op_failed = 1
end
let diff = abs(v(x2p) - $tr_x2p)
echo "x2p_v = $&v(x2p)"
echo "x2p transient level $tr_x2p"
if diff > 0.02
  echo "error: x2p op differs from the transient by $&diff V"
  let op_failed = 1
end
let diff = abs(v(x2n) - $tr_x2n)
echo "x2n_v = $&v(x2n)"
echo "x2n transient level $tr_x2n"
if diff > 0.02
  echo "error: x2n op differs from the transient by $&diff V"
  let op_failed = 1
end
set op_failed = $&op_failed
echo "tail1_v = $&v(xo1.tail)"
echo "tail2_v = $&v(xo2.tail)"

* LOOP GAIN, TIAN PROBE IN BOTH OUTPUTS
* Middlebrook's combination of the voltage and the current injection:
* T = (Tv Ti - 1)/(Tv + Ti + 2), positive at low frequency for a negative loop.
alter @vtp[acmag] = 0.5
alter @vtn[acmag] = 0.5
alter @vtn[acphase] = 180
ac dec 40 10 2g
set plot_dm_v = $curplot
let tv = -(v(o1p) - v(o1n))/(v(x1p) - v(x1n))
alter @vtp[acmag] = 0
alter @vtn[acmag] = 0
alter @itp[acmag] = 0.5
alter @itn[acmag] = 0.5
alter @itn[acphase] = 180
ac dec 40 10 2g
set plot_dm_i = $curplot
let iprobe = i(vtn) - i(vtp)
let ti = -iprobe/(iprobe + 1)
alter @itn[acphase] = 0
ac dec 40 10 2g
set plot_cm_i = $curplot
let iprobe = -(i(vtp) + i(vtn))/2
let ti = -iprobe/(iprobe + 0.5)
alter @itp[acmag] = 0
alter @itn[acmag] = 0
alter @vtp[acmag] = 0.5
alter @vtn[acmag] = 0.5
alter @vtn[acphase] = 0
ac dec 40 10 2g
let tv = -(v(o1p) + v(o1n))/(v(x1p) + v(x1n))

let tcm = (tv*{$plot_cm_i}.ti - 1)/(tv + {$plot_cm_i}.ti + 2)
let tdm = ({$plot_dm_v}.tv*{$plot_dm_i}.ti - 1)/({$plot_dm_v}.tv + {$plot_dm_i}.ti + 2)

let t = tdm
let mag = abs(t)
let ph = 180/pi*cph(t)
let peak = vecmax(mag)
let atpeak = mag ge peak
let sign_at_peak = mean(real(t)*atpeak)
echo "ota1_peak_gain_dm = $&peak"
if $op_failed > 0
  echo "error: ota1 dm loop not judged, held operating point off the transient"
else
  if peak le 1
    echo "error: ota1 dm loop gain never crosses 0 dB"
  else
    if sign_at_peak le 0
      echo "error: ota1 dm loop gain is positive feedback at low frequency"
    else
      let fc_first = -1
      let fc_last = -1
      let ph_first = 0
      let ph_last = 0
      meas ac fc_first when mag=1 fall=1
      meas ac fc_last when mag=1 fall=last
      meas ac ph_first find ph when mag=1 fall=1
      meas ac ph_last find ph when mag=1 fall=last
      if fc_first > 0 and fc_last > 0
        let pm = 180 + ph_first
        let pm_last = 180 + ph_last
        if pm_last < pm
          let pm = pm_last
        end
        echo "ota1_fc_dm = $&fc_first"
        echo "pm_dm_deg = $&pm"
      else
        echo "error: ota1 dm crossing not found"
      end
    end
  end
end

let t = tcm
let mag = abs(t)
let ph = 180/pi*cph(t)
let peak = vecmax(mag)
let atpeak = mag ge peak
let sign_at_peak = mean(real(t)*atpeak)
echo "ota1_peak_gain_cm = $&peak"
if $op_failed > 0
  echo "error: ota1 cm loop not judged, held operating point off the transient"
else
  if peak le 1
    echo "error: ota1 cm loop gain never crosses 0 dB"
  else
    if sign_at_peak le 0
      echo "error: ota1 cm loop gain is positive feedback at low frequency"
    else
      let fc_first = -1
      let fc_last = -1
      let ph_first = 0
      let ph_last = 0
      meas ac fc_first when mag=1 fall=1
      meas ac fc_last when mag=1 fall=last
      meas ac ph_first find ph when mag=1 fall=1
      meas ac ph_last find ph when mag=1 fall=last
      if fc_first > 0 and fc_last > 0
        let pm = 180 + ph_first
        let pm_last = 180 + ph_last
        if pm_last < pm
          let pm = pm_last
        end
        echo "ota1_fc_cm = $&fc_first"
        echo "pm_cm_deg = $&pm"
      else
        echo "error: ota1 cm crossing not found"
      end
    end
  end
end

.endc
.end
