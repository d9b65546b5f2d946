* PRESET HOLDS
* The CMFB servos hold each output VCM - VBN above its CMFB net, the charge that the
* refresh capacitors settle the sense capacitors to. Starting from the output at VCM
* instead, the refresh removes only about a third of the difference a cycle, and x1
* after two cycles shows half its common-mode error. The differential servos null
* each output, so that a mismatch sample does not start its integrators at a rail.
save v(vbn) v(vcm) v(vcmi) v(x1p) v(x1n) v(x2p) v(x2n) v(cmfb1) v(cmfb2)
op
set sum_start = $&v(vcmi)
alter vhs1p dc = $sum_start
alter vhs2p dc = $sum_start
op
