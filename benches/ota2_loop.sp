ota2 loop gain in the integrating phase of int2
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
vinp_src vinp_s 0 0.6571429
rinp vinp_s vinp 1k
vinn_src vinn_s 0 0.5428571
rinn vinn_s vinn 1k

* DAC CODES
* int1 keeps four units up, matching the input, so x1 holds its level. int2 takes
* three, four, then three units up, so x2 returns to its start.
vup23_src up23_s 0 pwl(0n 0 42n 0 43n 0 431n 0 432n {vddd} 823.25n {vddd} 824.25n 0 1212.25n 0 1213.25n 0)
rup23 up23_s up2_3 100
vupb23_src upb23_s 0 pwl(0n {vddd} 42n {vddd} 43n {vddd} 431n {vddd} 432n 0 823.25n 0 824.25n {vddd} 1212.25n {vddd} 1213.25n {vddd})
rupb23 upb23_s upb2_3 100
vdn23_src dn23_s 0 pwl(0n {vddd} 42n {vddd} 43n 0 431n 0 432n 0 823.25n 0 824.25n 0 1212.25n 0 1213.25n {vddd})
rdn23 dn23_s dn2_3 100
vdnb23_src dnb23_s 0 pwl(0n 0 42n 0 43n {vddd} 431n {vddd} 432n {vddd} 823.25n {vddd} 824.25n {vddd} 1212.25n {vddd} 1213.25n 0)
rdnb23 dnb23_s dnb2_3 100

* INTEGRATORS
xi1 vinp vinn vcm vcmi vrefp vrefn x2p x2n sum1p sum1n x1p x1n cmfb1 vbn test p1 p1b p1d p1db p2 p2b p2d p2db dacon dacon dacon dacon dacoff dacoff dacoff daconb daconb daconb daconb dacoffb dacoffb dacoffb dacoff dacoff dacoff dacoff dacon dacon dacon dacoffb dacoffb dacoffb dacoffb daconb daconb daconb vdda 0 int1_sc
xi2 x1p x1n vcm vcmi vrefp vrefn sum2p sum2n x2p x2n cmfb2 vbn p1 p1b p1d p1db p2 p2b p2d p2db dacon dacon dacon up2_3 dacoff dacoff dacoff daconb daconb daconb upb2_3 dacoffb dacoffb dacoffb dacoff dacoff dacoff dn2_3 dacon dacon dacon dacoffb dacoffb dacoffb dnb2_3 daconb daconb daconb vdda 0 int2_sc

* OTAS, TIAN PROBE AT THE OTA2 OUTPUTS
xo1 sum1n sum1p x1p x1n cmfb1 vbn vdda 0 ota1
xo2 sum2n sum2p o2p o2n cmfb2 vbn vdda 0 ota2
vtp x2p o2p dc 0 ac 0
vtn x2n o2n dc 0 ac 0
itp 0 x2p dc 0 ac 0
itn 0 x2n dc 0 ac 0

.control
set num_threads=1
save i(vtp) i(vtn) v(o2p) v(o2n)
.include p2_preset.inc
.include p2_held_op.inc

* LOOP GAIN, TIAN PROBE IN BOTH OUTPUTS
* Middlebrook's combination of the voltage and the current injection:
* T = (Tv Ti - 1)/(Tv + Ti + 2), positive at low frequency for a negative loop.
alter @vtp[acmag] = 0.5
alter @vtn[acmag] = 0.5
alter @vtn[acphase] = 180
ac dec 40 10 2g
set plot_dm_v = $curplot
let tv = -(v(o2p) - v(o2n))/(v(x2p) - v(x2n))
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
let tv = -(v(o2p) + v(o2n))/(v(x2p) + v(x2n))

let tcm = (tv*{$plot_cm_i}.ti - 1)/(tv + {$plot_cm_i}.ti + 2)
let tdm = ({$plot_dm_v}.tv*{$plot_dm_i}.ti - 1)/({$plot_dm_v}.tv + {$plot_dm_i}.ti + 2)

let t = tdm
let mag = abs(t)
let ph = 180/pi*cph(t)
let peak = vecmax(mag)
let atpeak = mag ge peak
let sign_at_peak = mean(real(t)*atpeak)
echo "ota2_peak_gain_dm = $&peak"
if $op_failed > 0
  echo "error: ota2 dm loop not judged, held operating point off the transient"
else
  if peak le 1
    echo "error: ota2 dm loop gain never crosses 0 dB"
  else
    if sign_at_peak le 0
      echo "error: ota2 dm loop gain is positive feedback at low frequency"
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
        echo "ota2_fc_dm = $&fc_first"
        echo "pm_dm_deg = $&pm"
      else
        echo "error: ota2 dm crossing not found"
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
echo "ota2_peak_gain_cm = $&peak"
if $op_failed > 0
  echo "error: ota2 cm loop not judged, held operating point off the transient"
else
  if peak le 1
    echo "error: ota2 cm loop gain never crosses 0 dB"
  else
    if sign_at_peak le 0
      echo "error: ota2 cm loop gain is positive feedback at low frequency"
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
        echo "ota2_fc_cm = $&fc_first"
        echo "pm_cm_deg = $&pm"
      else
        echo "error: ota2 cm crossing not found"
      end
    end
  end
end

.endc
.end
