.subckt int2_sc X1P X1N VCM VCMI VREFP VREFN SUMP SUMN OUTP OUTN CMFB VBN P1 P1B P1D P1DB P2 P2B P2D P2DB UP0 UP1 UP2 UP3 UP4 UP5 UP6 UPB0 UPB1 UPB2 UPB3 UPB4 UPB5 UPB6 DN0 DN1 DN2 DN3 DN4 DN5 DN6 DNB0 DNB1 DNB2 DNB3 DNB4 DNB5 DNB6 VDDA VSS

* POSITIVE SAMPLING
* Cs2 = 0.5 pF for a2 = 0.5p / 0.45p = 1.11; x1 gate is mid-rail, as in the first integrator
XCS2P TPP BSP cap_cmim w=18.26u l=18.26u
XMSXPn BSP P1D X1P VSS sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMSXPp BSP P1DB X1P VDDA sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMSMPn BSP P2D VCM VSS sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMSMPp BSP P2DB VCM VDDA sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
* 50 fF DAC units, b2 = 7 x 50f / 0.45p = 7/9
XCDP0 TPP BDP0 cap_cmim w=5.77u l=5.77u
XMDP0n BDP0 P1D VCM VSS sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMDP0p BDP0 P1DB VCM VDDA sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMRP0p BDP0 UPB0 VREFP VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRP0n BDP0 DN0 VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCDP1 TPP BDP1 cap_cmim w=5.77u l=5.77u
XMDP1n BDP1 P1D VCM VSS sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMDP1p BDP1 P1DB VCM VDDA sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMRP1p BDP1 UPB1 VREFP VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRP1n BDP1 DN1 VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCDP2 TPP BDP2 cap_cmim w=5.77u l=5.77u
XMDP2n BDP2 P1D VCM VSS sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMDP2p BDP2 P1DB VCM VDDA sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMRP2p BDP2 UPB2 VREFP VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRP2n BDP2 DN2 VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCDP3 TPP BDP3 cap_cmim w=5.77u l=5.77u
XMDP3n BDP3 P1D VCM VSS sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMDP3p BDP3 P1DB VCM VDDA sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMRP3p BDP3 UPB3 VREFP VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRP3n BDP3 DN3 VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCDP4 TPP BDP4 cap_cmim w=5.77u l=5.77u
XMDP4n BDP4 P1D VCM VSS sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMDP4p BDP4 P1DB VCM VDDA sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMRP4p BDP4 UPB4 VREFP VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRP4n BDP4 DN4 VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCDP5 TPP BDP5 cap_cmim w=5.77u l=5.77u
XMDP5n BDP5 P1D VCM VSS sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMDP5p BDP5 P1DB VCM VDDA sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMRP5p BDP5 UPB5 VREFP VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRP5n BDP5 DN5 VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCDP6 TPP BDP6 cap_cmim w=5.77u l=5.77u
XMDP6n BDP6 P1D VCM VSS sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMDP6p BDP6 P1DB VCM VDDA sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMRP6p BDP6 UPB6 VREFP VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRP6n BDP6 DN6 VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* NEGATIVE SAMPLING
* Cs2 = 0.5 pF for a2 = 0.5p / 0.45p = 1.11; x1 gate is mid-rail, as in the first integrator
XCS2N TPN BSN cap_cmim w=18.26u l=18.26u
XMSXNn BSN P1D X1N VSS sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMSXNp BSN P1DB X1N VDDA sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMSMNn BSN P2D VCM VSS sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMSMNp BSN P2DB VCM VDDA sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
* 50 fF DAC units, b2 = 7 x 50f / 0.45p = 7/9
XCDN0 TPN BDN0 cap_cmim w=5.77u l=5.77u
XMDN0n BDN0 P1D VCM VSS sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMDN0p BDN0 P1DB VCM VDDA sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMRN0p BDN0 DNB0 VREFP VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRN0n BDN0 UP0 VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCDN1 TPN BDN1 cap_cmim w=5.77u l=5.77u
XMDN1n BDN1 P1D VCM VSS sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMDN1p BDN1 P1DB VCM VDDA sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMRN1p BDN1 DNB1 VREFP VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRN1n BDN1 UP1 VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCDN2 TPN BDN2 cap_cmim w=5.77u l=5.77u
XMDN2n BDN2 P1D VCM VSS sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMDN2p BDN2 P1DB VCM VDDA sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMRN2p BDN2 DNB2 VREFP VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRN2n BDN2 UP2 VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCDN3 TPN BDN3 cap_cmim w=5.77u l=5.77u
XMDN3n BDN3 P1D VCM VSS sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMDN3p BDN3 P1DB VCM VDDA sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMRN3p BDN3 DNB3 VREFP VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRN3n BDN3 UP3 VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCDN4 TPN BDN4 cap_cmim w=5.77u l=5.77u
XMDN4n BDN4 P1D VCM VSS sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMDN4p BDN4 P1DB VCM VDDA sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMRN4p BDN4 DNB4 VREFP VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRN4n BDN4 UP4 VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCDN5 TPN BDN5 cap_cmim w=5.77u l=5.77u
XMDN5n BDN5 P1D VCM VSS sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMDN5p BDN5 P1DB VCM VDDA sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMRN5p BDN5 DNB5 VREFP VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRN5n BDN5 UP5 VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCDN6 TPN BDN6 cap_cmim w=5.77u l=5.77u
XMDN6n BDN6 P1D VCM VSS sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMDN6p BDN6 P1DB VCM VDDA sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMRN6p BDN6 DNB6 VREFP VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRN6n BDN6 UP6 VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* INTEGRATING CAPACITORS
* 9 units of 50 fF a side, matched to the DAC units. Ci2 = 0.45 pF scales x2 by 7/9
* against a1 a2 = 1/2 and k b2 = 2 with k = 2: x2 peaked at 0.63 to 0.65 V at 0.75 FS
* with 7 units, above the 0.6 V limit, and the thresholds and the resonator follow.
XCIP0 SUMP OUTP cap_cmim w=5.77u l=5.77u
XCIP1 SUMP OUTP cap_cmim w=5.77u l=5.77u
XCIP2 SUMP OUTP cap_cmim w=5.77u l=5.77u
XCIP3 SUMP OUTP cap_cmim w=5.77u l=5.77u
XCIP4 SUMP OUTP cap_cmim w=5.77u l=5.77u
XCIP5 SUMP OUTP cap_cmim w=5.77u l=5.77u
XCIP6 SUMP OUTP cap_cmim w=5.77u l=5.77u
XCIP7 SUMP OUTP cap_cmim w=5.77u l=5.77u
XCIP8 SUMP OUTP cap_cmim w=5.77u l=5.77u
XCIN0 SUMN OUTN cap_cmim w=5.77u l=5.77u
XCIN1 SUMN OUTN cap_cmim w=5.77u l=5.77u
XCIN2 SUMN OUTN cap_cmim w=5.77u l=5.77u
XCIN3 SUMN OUTN cap_cmim w=5.77u l=5.77u
XCIN4 SUMN OUTN cap_cmim w=5.77u l=5.77u
XCIN5 SUMN OUTN cap_cmim w=5.77u l=5.77u
XCIN6 SUMN OUTN cap_cmim w=5.77u l=5.77u
XCIN7 SUMN OUTN cap_cmim w=5.77u l=5.77u
XCIN8 SUMN OUTN cap_cmim w=5.77u l=5.77u

* TOP-PLATE SWITCHES
* PMOS with the well at VCMI, so no body effect at 0.7 V; opened before the bottom plates
XMTCP TPP P1B VCMI VCMI sg13_lv_pmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u
XMTSP TPP P2B SUMP VCMI sg13_lv_pmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u
XMTCN TPN P1B VCMI VCMI sg13_lv_pmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u
XMTSN TPN P2B SUMN VCMI sg13_lv_pmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u

* ESTIMATED WIRING
XCWTPP TPP VSS cparasitic c=40f
XCWTPN TPN VSS cparasitic c=40f
* summing nodes: the drawn int1's, scaled by the plate area on them in P2 (866 against
* 9020 um2, 0.096), 15 fF between the two and 14 fF to the outputs; 10 fF to VSS is kept
* above the scaled 6 fF for the switch and OTA-input wiring
XCWSUMP SUMP VSS cparasitic c=10f
XCWSUMN SUMN VSS cparasitic c=10f
XCWSUMPN SUMP SUMN cparasitic c=15f
XCWSUMOP SUMP OUTP cparasitic c=14f
XCWSUMON SUMN OUTN cparasitic c=14f
XCWOUTP OUTP VSS cparasitic c=30f
XCWOUTN OUTN VSS cparasitic c=30f
XCWCMFB CMFB VSS cparasitic c=10f

* CMFB
* Refresh capacitors hold VCM - VBN from P1 and sit beside the sense capacitors in P2,
* so CMFB = VBN + (output common mode - VCM) and drives the second-stage sinks.
* The switches on the CMFB side are small because their channel charge lands on
* the sense capacitors and moves the output common mode.
XCSP CMFB OUTP cap_cmim w=8.16u l=8.16u
XCRP CRPC CRPO cap_cmim w=5.77u l=5.77u
XMCRPMn CRPO P1 VCM VSS sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMCRPMp CRPO P1B VCM VDDA sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMCRPOn CRPO P2 OUTP VSS sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMCRPOp CRPO P2B OUTP VDDA sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMCRPB CRPC P1 VBN VSS sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCRPF CRPC P2 CMFB VSS sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCSN CMFB OUTN cap_cmim w=8.16u l=8.16u
XCRN CRNC CRNO cap_cmim w=5.77u l=5.77u
XMCRNMn CRNO P1 VCM VSS sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMCRNMp CRNO P1B VCM VDDA sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMCRNOn CRNO P2 OUTN VSS sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMCRNOp CRNO P2B OUTN VDDA sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMCRNB CRNC P1 VBN VSS sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCRNF CRNC P2 CMFB VSS sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends int2_sc
