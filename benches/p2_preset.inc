* PRESET HOLDS
* The CMFB holds are set by bisection so that each output sits VCM - VBN above its
* CMFB net, the charge that the refresh capacitors settle the sense capacitors to.
* Starting from the output at VCM instead, the refresh removes only about a third of
* the difference a cycle, and x1 after two cycles shows half its common-mode error.
* Between two such passes the N summing-node holds are bisected to null each
* differential output, so that a mismatch sample does not start its integrators at
* a rail. Bisecting both at once sent some ops at fast_cold to the transient
* fallback, which then steered the bisection away.
save v(vbn) v(vcm) v(vcmi) v(x1p) v(x1n) v(x2p) v(x2n) v(cmfb1) v(cmfb2)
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
  if (v(x1p) + v(x1n))/2 - v(cmfb1) > v(vcm) - v(vbn)
    set lo1 = $mid1
  else
    set hi1 = $mid1
  end
  if (v(x2p) + v(x2n))/2 - v(cmfb2) > v(vcm) - v(vbn)
    set lo2 = $mid2
  else
    set hi2 = $mid2
  end
end

set lod1 = -0.01
set hid1 = 0.01
set lod2 = -0.01
set hid2 = 0.01
repeat 24
  let midd1 = ($lod1 + $hid1)/2
  let midd2 = ($lod2 + $hid2)/2
  alter vhs1n dc = midd1
  alter vhs2n dc = midd2
  set midd1 = $&midd1
  set midd2 = $&midd2
  op
  if v(x1p) > v(x1n)
    set hid1 = $midd1
  else
    set lod1 = $midd1
  end
  if v(x2p) > v(x2n)
    set hid2 = $midd2
  else
    set lod2 = $midd2
  end
end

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
  if (v(x1p) + v(x1n))/2 - v(cmfb1) > v(vcm) - v(vbn)
    set lo1 = $mid1
  else
    set hi1 = $mid1
  end
  if (v(x2p) + v(x2n))/2 - v(cmfb2) > v(vcm) - v(vbn)
    set lo2 = $mid2
  else
    set hi2 = $mid2
  end
end
