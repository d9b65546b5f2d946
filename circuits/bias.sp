.subckt bias IBIAS VBN VBP VDDA VSS
* IBIAS diode, 10 uA near 0.4 V, L = 1u like every mirror off VBN
XMN0 IBIAS IBIAS VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* VBN filter, 10 kOhm and 0.5 pF, keeps CMFB and switch kickback off the diode
XR1 IBIAS VBN VSS rppd w=0.5u l=19u b=0
XC1 VBN VSS cap_cmim w=18.3u l=18.3u

* PMOS reference, 10 uA
XMN1 VBP VBN VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP1 VBP VBP VDDA VDDA sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends bias
