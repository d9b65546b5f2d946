.subckt ota1 INP INN OUTP OUTN CMFB VBN VDDA VSS
* TAIL AND INPUT PAIR
XM0 tail VBN VSS VSS sg13_lv_nmos w=4.8u l=1u ng=2 as=1.632p ad=0.912p ps=10.96u pd=5.56u ; 24 uA, 2u per 10 uA off the bias diode
XM1 x1 INP tail VSS sg13_lv_nmos w=72u l=2u ng=8 as=16.38p ad=13.68p ps=93.64u pd=75.04u ; 144 um2 for flicker, weak inversion for gm against the loads' noise
XM2 x2 INN tail VSS sg13_lv_nmos w=72u l=2u ng=8 as=16.38p ad=13.68p ps=93.64u pd=75.04u

* FIRST-STAGE LOADS
XM3 x1 sense VDDA VDDA sg13_lv_pmos w=48u l=2u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u ; W/L 24 for low Vsg at 1.08 V, 96 um2 against PMOS flicker
XM4 x2 sense VDDA VDDA sg13_lv_pmos w=48u l=2u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u
XR1 x1 sense VSS rhigh w=0.5u l=340u b=0 ; 1 MOhm common-mode sense, fast enough to settle within P2
XR2 x2 sense VSS rhigh w=0.5u l=340u b=0
XC3 sense x1 cap_cmim w=18.26u l=18.26u ; 0.5 pF bypass, keeps the sense loop from ringing
XC4 sense x2 cap_cmim w=18.26u l=18.26u

* SECOND STAGE
XM5 OUTP x1 VDDA VDDA sg13_lv_pmos w=130u l=1u ng=13 as=26.2p ad=26.2p ps=145.2u pd=145.2u ; 60 uA at the load Vsg, L = 1u keeps the second pole high
XM6 OUTN x2 VDDA VDDA sg13_lv_pmos w=130u l=1u ng=13 as=26.2p ad=26.2p ps=145.2u pd=145.2u
XM7 sinkp CMFB VSS VSS sg13_lv_nmos w=14u l=1u ng=7 as=2.96p ad=2.96p ps=18.96u pd=18.96u ; 2u fingers as the bias diode, one more than 6 for the stack drop
XM8 sinkn CMFB VSS VSS sg13_lv_nmos w=14u l=1u ng=7 as=2.96p ad=2.96p ps=18.96u pd=18.96u
XM9 OUTP CMFB sinkp VSS sg13_lv_nmos w=96u l=0.5u ng=16 as=20.04p ad=18.24p ps=114.7u pd=102.1u ; self-cascode, wide so XM7 stays near saturation
XM10 OUTN CMFB sinkn VSS sg13_lv_nmos w=96u l=0.5u ng=16 as=20.04p ad=18.24p ps=114.7u pd=102.1u

* MILLER COMPENSATION
XR3 x1 zp VSS rppd w=1u l=9.6u b=0 ; 2.5 kOhm nulling resistor
XR4 x2 zn VSS rppd w=1u l=9.6u b=0
XC1 zp OUTP cap_cmim w=40.8u l=40.8u ; 2.5 pF, sets fu near 12 MHz with the weak-inversion pair
XC2 zn OUTN cap_cmim w=40.8u l=40.8u
.ends ota1
