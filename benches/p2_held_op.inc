save v(sum1p) v(sum1n) v(sum2p) v(sum2n) v(xo1.tail) v(xo2.tail)
* SETTLING TRANSIENT
tran 0.2n 2400n 0 1n
* a measure that misses keeps this value and fails the check below
let tr_sum1p = 1e3
let tr_sum1n = 1e3
let tr_cmfb1 = 1e3
let tr_sum2p = 1e3
let tr_sum2n = 1e3
let tr_cmfb2 = 1e3
let tr_x1p = 1e3
let tr_x1n = 1e3
let tr_x2p = 1e3
let tr_x2n = 1e3
meas tran tr_sum1p find v(sum1p) at=2390n
meas tran tr_sum1n find v(sum1n) at=2390n
meas tran tr_cmfb1 find v(cmfb1) at=2390n
meas tran tr_sum2p find v(sum2p) at=2390n
meas tran tr_sum2n find v(sum2n) at=2390n
meas tran tr_cmfb2 find v(cmfb2) at=2390n
meas tran tr_x1p find v(x1p) at=2390n
meas tran tr_x1n find v(x1n) at=2390n
meas tran tr_x2p find v(x2p) at=2390n
meas tran tr_x2n find v(x2n) at=2390n
set tr_sum1p = $&tr_sum1p
set tr_sum1n = $&tr_sum1n
set tr_cmfb1 = $&tr_cmfb1
set tr_sum2p = $&tr_sum2p
set tr_sum2n = $&tr_sum2n
set tr_cmfb2 = $&tr_cmfb2
set tr_x1p = $&tr_x1p
set tr_x1n = $&tr_x1n
set tr_x2p = $&tr_x2p
set tr_x2n = $&tr_x2n
set hold_s1p = $tr_sum1p
set hold_s2p = $tr_sum2p

* HELD OPERATING POINT
* The servos hold each output difference and each output common mode less CMFB at
* their transient levels. Gate leakage drops a little across the P summing-node holds,
* so those are corrected twice toward the transient.
alter vcmw1 dc = 0
alter vcmw2 dc = 0
let target = (tr_x1p + tr_x1n)/2 - tr_cmfb1
alter vcmt1 dc = target
let target = tr_x1p - tr_x1n
alter vdmt1 dc = target
let target = (tr_x2p + tr_x2n)/2 - tr_cmfb2
alter vcmt2 dc = target
let target = tr_x2p - tr_x2n
alter vdmt2 dc = target
repeat 3
  alter vhs1p dc = $hold_s1p
  alter vhs2p dc = $hold_s2p
  op
  let next = $hold_s1p + $tr_sum1p - v(sum1p)
  set hold_s1p = $&next
  let next = $hold_s2p + $tr_sum2p - v(sum2p)
  set hold_s2p = $&next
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
let diff = abs(v(x1p) - $tr_x1p)
echo "x1p_v = $&v(x1p)"
echo "x1p transient level $tr_x1p"
if diff > 0.02
  echo "error: x1p op differs from the transient by $&diff V"
  let op_failed = 1
end
let diff = abs(v(x1n) - $tr_x1n)
echo "x1n_v = $&v(x1n)"
echo "x1n transient level $tr_x1n"
if diff > 0.02
  echo "error: x1n op differs from the transient by $&diff V"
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
if $preset_bad > 0
  echo "error: the preset op was off its bounds, so the transient levels are too"
  let op_failed = 1
end
set op_failed = $&op_failed
echo "tail1_v = $&v(xo1.tail)"
echo "tail2_v = $&v(xo2.tail)"
