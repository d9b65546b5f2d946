* PRESET HOLDS
* The CMFB servos hold each output VCM - VBN above its CMFB net, the charge that the
* refresh capacitors settle the sense capacitors to. Starting from the output at VCM
* instead, the refresh removes only about a third of the difference a cycle, and x1
* after two cycles shows half its common-mode error. The differential servos null
* each output, so that a mismatch sample does not start its integrators at a rail.
save v(vbn) v(vcm) v(vcmi) v(x1p) v(x1n) v(x2p) v(x2n) v(cmfb1) v(cmfb2)
save v(sum1p) v(sum1n) v(sum2p) v(sum2n)
op
set sum_start = $&v(vcmi)
alter vhs1p dc = $sum_start
alter vhs2p dc = $sum_start
op

* PRESET CHECK
* Each summing node sits at its hold and each output pair near VCM with no difference.
* A mismatch draw has given the preset a second solution with x1 at a rail; a start off
* these bounds voids every figure of the bench.
let preset_bad = 0
let dev = abs(v(sum1p) - v(vcmi))
if dev > 0.02
  echo "error: preset sum1p $&v(sum1p) V, not at its 0.7 V hold"
  let preset_bad = 1
end
let dev = abs(v(sum1n) - v(sum1p))
if dev > 0.02
  echo "error: preset sum1n $&v(sum1n) V, not beside sum1p"
  let preset_bad = 1
end
let dev = abs(v(sum2p) - v(vcmi))
if dev > 0.02
  echo "error: preset sum2p $&v(sum2p) V, not at its 0.7 V hold"
  let preset_bad = 1
end
let dev = abs(v(sum2n) - v(sum2p))
if dev > 0.02
  echo "error: preset sum2n $&v(sum2n) V, not beside sum2p"
  let preset_bad = 1
end
let dev = abs((v(x1p) + v(x1n))/2 - v(vcm))
if dev > 0.05
  echo "error: preset x1 common mode $&dev V off VCM"
  let preset_bad = 1
end
let dev = abs(v(x1p) - v(x1n))
if dev > 0.02
  echo "error: preset x1 difference $&dev V"
  let preset_bad = 1
end
let dev = abs((v(x2p) + v(x2n))/2 - v(vcm))
if dev > 0.05
  echo "error: preset x2 common mode $&dev V off VCM"
  let preset_bad = 1
end
let dev = abs(v(x2p) - v(x2n))
if dev > 0.02
  echo "error: preset x2 difference $&dev V"
  let preset_bad = 1
end
set preset_bad = $&preset_bad
