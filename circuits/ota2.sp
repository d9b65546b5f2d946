.subckt ota2 INP INN OUTP OUTN CMFB VBN VDDA VSS
* TAIL AND INPUT PAIR
XM0 tail VBN VSS VSS sg13_lv_nmos w=1.6u l=1u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; 8 uA off the bias diode
XM1 x1 INP tail VSS sg13_lv_nmos w=12u l=2u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u ; moderate inversion, noise shaped by int1
XM2 x2 INN tail VSS sg13_lv_nmos w=12u l=2u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u

* FIRST-STAGE LOADS
XM3 x1 sense VDDA VDDA sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; same density as ota1
XM4 x2 sense VDDA VDDA sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XR1 x1 sense VSS rhigh w=0.5u l=680u b=0 ; 2 MOhm common-mode sense
XR2 x2 sense VSS rhigh w=0.5u l=680u b=0
XC3 sense x1 cap_cmim w=8.16u l=8.16u ; 100 fF bypass
XC4 sense x2 cap_cmim w=8.16u l=8.16u

* SECOND STAGE
XM5 OUTP x1 VDDA VDDA sg13_lv_pmos w=24u l=1u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u ; 3 x the load, 12 uA
XM6 OUTN x2 VDDA VDDA sg13_lv_pmos w=24u l=1u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XM7 sinkp CMFB VSS VSS sg13_lv_nmos w=2.8u l=1u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u ; 12 uA with CMFB at VBN, 1.2 x for the stack drop
XM8 sinkn CMFB VSS VSS sg13_lv_nmos w=2.8u l=1u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u
XM9 OUTP CMFB sinkp VSS sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; self-cascode
XM10 OUTN CMFB sinkn VSS sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

* MILLER COMPENSATION
XR3 x1 zp VSS rppd w=0.5u l=15.4u b=0 ; 8 kOhm nulling resistor
XR4 x2 zn VSS rppd w=0.5u l=15.4u b=0
XC1 zp OUTP cap_cmim w=18.26u l=18.26u ; 0.5 pF
XC2 zn OUTN cap_cmim w=18.26u l=18.26u
.ends ota2
