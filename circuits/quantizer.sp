.subckt quantizer X2P X2N VREFP VREFN PC Q0 Q1 Q2 Q3 Q4 Q5 Q6 VDDA VSS

XLAD VREFP VREFN tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 VSS ladder

* COMPARATORS
* Comparator j takes TAP(4+j) against TAP(10-j), a threshold of (j-3) x 0.8/9 V on x2.
XC0 X2P X2N tap4 tap10 PC Q0 qb0 VDDA VSS comparator
XC1 X2P X2N tap5 tap9 PC Q1 qb1 VDDA VSS comparator
XC2 X2P X2N tap6 tap8 PC Q2 qb2 VDDA VSS comparator
XC3 X2P X2N tap7 tap7 PC Q3 qb3 VDDA VSS comparator
XC4 X2P X2N tap8 tap6 PC Q4 qb4 VDDA VSS comparator
XC5 X2P X2N tap9 tap5 PC Q5 qb5 VDDA VSS comparator
XC6 X2P X2N tap10 tap4 PC Q6 qb6 VDDA VSS comparator
.ends quantizer
