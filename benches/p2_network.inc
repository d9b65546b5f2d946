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
* dacon is high in every P2 and dacoff never; the testbench wires them to the units
* and adds its own codes.
vdacon_src dacon_s 0 pwl(0n {vddd} 42n {vddd} 43n 0 431n 0 432n {vddd} 823.25n {vddd} 824.25n 0 1212.25n 0 1213.25n {vddd})
rdacon dacon_s dacon 100
vdaconb_src daconb_s 0 pwl(0n 0 42n 0 43n {vddd} 431n {vddd} 432n 0 823.25n 0 824.25n {vddd} 1212.25n {vddd} 1213.25n 0)
rdaconb daconb_s daconb 100
vdacoff_src dacoff_s 0 0
rdacoff dacoff_s dacoff 100
vdacoffb_src dacoffb_s 0 {vddd}
rdacoffb dacoffb_s dacoffb 100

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

* NEWTON START
* The outputs and summing nodes get a starting guess.
.nodeset v(x1p)=0.6 v(x1n)=0.6 v(x2p)=0.6 v(x2n)=0.6 v(sum1p)=0.7 v(sum1n)=0.7 v(sum2p)=0.7 v(sum2n)=0.7

* OPERATING-POINT HOLDS
* The summing nodes and the CMFB nets float in P2. Each is held through 10 MOhm. The
* P summing node is held at a fixed level, the N summing node and the CMFB net through
* the servos below. The holds are noiseless because they are no part of the circuit.
* The N hold stays within 0.1 V of the P hold, some 20 input-offset sigmas: unbounded, a
* slow_cold mismatch draw found an op with the servo at -17 kV, sum1n at -16 V through
* forward-biased junctions and x1 at the top rail, where the CMFB hold is also satisfied.
rhs1p sum1p hs1p 10meg noisy=0
vhs1p hs1p 0 0.7
rhs1n sum1n hs1n 10meg noisy=0
bhs1n hs1n 0 v = v(hs1p) + 0.1*tanh(v(dm1)/0.1)
rhc1 cmfb1 hc1 10meg noisy=0
ehc1 hc1 0 cm1 0 1
rhs2p sum2p hs2p 10meg noisy=0
vhs2p hs2p 0 0.7
rhs2n sum2n hs2n 10meg noisy=0
bhs2n hs2n 0 v = v(hs2p) + 0.1*tanh(v(dm2)/0.1)
rhc2 cmfb2 hc2 10meg noisy=0
ehc2 hc2 0 cm2 0 1

* HOLD SERVOS
* With fixed holds the OTAs ran open loop, and their differential outputs (about 2300
* times the summing-node difference at slow_cold) were finer than the solver resolves
* through 10 MOhm, so ops fell back to the transient op. Each servo integrates its
* error on 1 F, so the error is zero at DC and the hold is a fixed level from 10 Hz up.
* The common-mode error keeps CMFB in it, which gives the op a slope while an output
* sits at a rail.
bdm1 0 dm1 i=-1e-6*(v(x1p) - v(x1n) - v(dmt1))
cdm1 dm1 0 1
rdm1 dm1 0 1e12 noisy=0
vdmt1 dmt1 0 0
bcm1 0 cm1 i=1e-6*((v(x1p) + v(x1n))/2 - v(cmfb1) - v(cmt1) - v(cmw1)*(v(vcm) - v(vbn)))
ccm1 cm1 0 1
rcm1 cm1 0 1e12 noisy=0
vcmt1 cmt1 0 0
vcmw1 cmw1 0 1
bdm2 0 dm2 i=-1e-6*(v(x2p) - v(x2n) - v(dmt2))
cdm2 dm2 0 1
rdm2 dm2 0 1e12 noisy=0
vdmt2 dmt2 0 0
bcm2 0 cm2 i=1e-6*((v(x2p) + v(x2n))/2 - v(cmfb2) - v(cmt2) - v(cmw2)*(v(vcm) - v(vbn)))
ccm2 cm2 0 1
rcm2 cm2 0 1e12 noisy=0
vcmt2 cmt2 0 0
vcmw2 cmw2 0 1
