int1 input-referred noise in the integrating phase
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

* OTAS, BETA SOURCE AT THE OTA1 INPUT
vbeta sum1n sum1n_gate dc 0 ac 0
* x1 against the summing node, the charge on Ci over Ci; a B source adds no noise
bheld held 0 v = v(x1p) - v(sum1p) - v(x1n) + v(sum1n)
xo1 sum1n_gate sum1p x1p x1n cmfb1 vbn vdda 0 ota1
xo2 sum2n sum2p x2p x2n cmfb2 vbn vdda 0 ota2

.control
set num_threads=1
.include p2_preset.inc
.include p2_held_op.inc

if $op_failed > 0
  echo "error: noise not judged, held operating point off the transient"
else

* FEEDBACK FACTOR
* beta = Ci/(Ci + Cs + Cp) from the summing-node divider, so (Cs + Cp)/Cs
* = (1/beta - 1) Ci/Cs with Ci/Cs = 20/7 units.
alter @vbeta[acmag] = 1
ac lin 1 200k 200k
let beta = abs((v(sum1p) - v(sum1n))/(v(x1p) - v(x1n)))
let gain_cp = (1/beta - 1)*20/7
set gain_cp = $&gain_cp
echo "beta = $&beta"
echo "cp_gain = $gain_cp"
alter @vbeta[acmag] = 0

* OTA NOISE, COUNTED ONCE
* The P2 switches' thermal noise is the computed kT/C term (both phases), so the OTA
* terms sum only the devices of ota1 and its bias from device summaries
* (benches/noise_terms.py), which also names the largest devices of the
* summing-node density at 50 MHz. In band, the summing-node difference enters the charge on
* Ci like the input, scaled by (Cs + Cp)/Cs.
* Above the band the OTA term is the noise of what P2 leaves held: the charge on Ci,
* Ci times x1 against the summing node (held), referred to the input by Ci/Cs = 20/7
* and, sampled once a cycle, folded over fs/2, so its variance is divided by the OSR.
* The summing node itself is the wrong quantity: its floor near 50 MHz is ota1's
* output stage seen through Ci, which is flat to the GHz on a small node. The charge
* on Ci falls off beyond the closed loop and the switch's R Cs, and the bench
* integrates it to 1 GHz and 10 GHz and judges nothing if the two differ by 2 % or
* more. It counts the Cp share of the charge on Ci as well, which returns in P1, so
* it leans high by up to Cp/Cs.
save all
set filetype = binary
noise v(sum1p, sum1n) vbeta dec 20 10 20k 1
write noise_inband_total.raw
setplot previous
write noise_inband.raw
noise v(held) vbeta dec 20 20k 20g 1
write noise_held_total.raw
setplot previous
write noise_held.raw
set filetype = ascii
noise v(sum1p, sum1n) vbeta dec 1 50meg 50meg 1
write noise_floor.raw
destroy all
shell python3 $ROOT/benches/noise_terms.py noise_terms.raw noise_floor.raw noise_inband.raw noise_inband_total.raw noise_held.raw noise_held_total.raw 1e9 1e10 xo1 xb
load noise_terms.raw
set inband_v = $&inband_ota
set held_low_v = $&held_ota_low
set held_high_v = $&held_ota_high
set held_all_v = $&held_all_high

* RESISTOR NOISE CHECK
* A one-point noise run with a device summary confirms that the nulling resistor,
* a poly resistor, contributes noise. Extraction numbers the devices of ota1 anew, so
* the rppd from x1 to zp is looked up in the cells netlist of this run.
set rz_v = -1
noise v(sum1p, sum1n) vbeta dec 1 1meg 1meg 1
set filetype = ascii
write noise_devices.raw
shell python3 $ROOT/benches/nulling_resistor.py cells.spice noise_devices.raw nulling_resistor.raw xo1
load nulling_resistor.raw
let rz_noise = rz_density
set rz_v = $&rz_noise
echo "rz_density = $rz_v"
if $inband_v > 0 and $held_low_v > 0 and $held_high_v > 0 and $rz_v > 0
  let kelvin = $temp + 273.15
  let ktc = sqrt(4*1.380649e-23*kelvin/(3.5e-12*32))
  let ota_inband = $gain_cp*$inband_v
  let sampled_low = 20/7*$held_low_v/sqrt(32)
  let ota_sampled = 20/7*$held_high_v/sqrt(32)
  let sampled_all = 20/7*$held_all_v/sqrt(32)
  let total = sqrt(ktc^2 + ota_inband^2 + ota_sampled^2)
  let total_uv = 1e6*total
  let ktc_uv = 1e6*ktc
  let inband_uv = 1e6*ota_inband
  let sampled_uv = 1e6*ota_sampled
  let sampled_low_uv = 1e6*sampled_low
  let sampled_all_uv = 1e6*sampled_all
  let moved = 100*abs(ota_sampled - sampled_low)/ota_sampled
  echo "ktc_uvrms = $&ktc_uv"
  echo "ota_inband_uvrms = $&inband_uv"
  echo "ota_sampled_1g_uvrms = $&sampled_low_uv"
  echo "ota_sampled_uvrms = $&sampled_uv"
  echo "sampled_moved_pct = $&moved"
  echo "held_all_devices_uvrms = $&sampled_all_uv"
  if moved < 2
    echo "note: input_uvrms is an estimate from .noise plus computed kT/C"
    echo "input_uvrms = $&total_uv"
  else
    echo "error: the sampled term moved $&moved % from 1 GHz to 10 GHz, not converged"
  end
else
  echo "error: a noise run or the poly resistor noise check found nothing, total not judged"
end
end
.endc
.end
