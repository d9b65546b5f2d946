.subckt int1_sc VINP VINN VCM VCMI VREFP VREFN X2P X2N SUMP SUMN OUTP OUTN CMFB VBN TEST P1 P1B P1D P1DB P2 P2B P2D P2DB UP0 UP1 UP2 UP3 UP4 UP5 UP6 UPB0 UPB1 UPB2 UPB3 UPB4 UPB5 UPB6 DN0 DN1 DN2 DN3 DN4 DN5 DN6 DNB0 DNB1 DNB2 DNB3 DNB4 DNB5 DNB6 VDDA VSS

* TEST DECODE
XMT1 TESTB TEST VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMT2 TESTB TEST VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* ENI and ENT follow P1D, selected by TEST; each drives 14 transmission gates
XMENI1 ENIB P1D ENIX VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMENI2 ENIX TESTB VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMENI3 ENIB P1D VDDA VDDA sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMENI4 ENIB TESTB VDDA VDDA sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMENI5 ENI ENIB VSS VSS sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMENI6 ENI ENIB VDDA VDDA sg13_lv_pmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.7u pd=24.7u
XMENT1 ENTB P1D ENTX VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMENT2 ENTX TEST VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMENT3 ENTB P1D VDDA VDDA sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMENT4 ENTB TEST VDDA VDDA sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMENT5 ENT ENTB VSS VSS sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMENT6 ENT ENTB VDDA VDDA sg13_lv_pmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.7u pd=24.7u

* POSITIVE UNITS
* 0.5 pF units sample the input and act as the DAC. Input and test gates are mid-rail
* transmission gates at L = 0.5u, where the threshold is lower, 6u keeps them under 4 kOhm at slow_cold.
XCUP0 TPP BPP0 cap_cmim w=18.26u l=18.26u
XMIP0n BPP0 ENI VINP VSS sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMIP0p BPP0 ENIB VINP VDDA sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMCP0n BPP0 ENT VCM VSS sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMCP0p BPP0 ENTB VCM VDDA sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMRP0p BPP0 UPB0 VREFP VDDA sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMRP0n BPP0 DN0 VREFN VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCUP1 TPP BPP1 cap_cmim w=18.26u l=18.26u
XMIP1n BPP1 ENI VINP VSS sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMIP1p BPP1 ENIB VINP VDDA sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMCP1n BPP1 ENT VCM VSS sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMCP1p BPP1 ENTB VCM VDDA sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMRP1p BPP1 UPB1 VREFP VDDA sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMRP1n BPP1 DN1 VREFN VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCUP2 TPP BPP2 cap_cmim w=18.26u l=18.26u
XMIP2n BPP2 ENI VINP VSS sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMIP2p BPP2 ENIB VINP VDDA sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMCP2n BPP2 ENT VCM VSS sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMCP2p BPP2 ENTB VCM VDDA sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMRP2p BPP2 UPB2 VREFP VDDA sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMRP2n BPP2 DN2 VREFN VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCUP3 TPP BPP3 cap_cmim w=18.26u l=18.26u
XMIP3n BPP3 ENI VINP VSS sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMIP3p BPP3 ENIB VINP VDDA sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMCP3n BPP3 ENT VCM VSS sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMCP3p BPP3 ENTB VCM VDDA sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMRP3p BPP3 UPB3 VREFP VDDA sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMRP3n BPP3 DN3 VREFN VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCUP4 TPP BPP4 cap_cmim w=18.26u l=18.26u
XMIP4n BPP4 ENI VINP VSS sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMIP4p BPP4 ENIB VINP VDDA sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMCP4n BPP4 ENT VCM VSS sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMCP4p BPP4 ENTB VCM VDDA sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMRP4p BPP4 UPB4 VREFP VDDA sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMRP4n BPP4 DN4 VREFN VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCUP5 TPP BPP5 cap_cmim w=18.26u l=18.26u
XMIP5n BPP5 ENI VINP VSS sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMIP5p BPP5 ENIB VINP VDDA sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMCP5n BPP5 ENT VCM VSS sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMCP5p BPP5 ENTB VCM VDDA sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMRP5p BPP5 UPB5 VREFP VDDA sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMRP5n BPP5 DN5 VREFN VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCUP6 TPP BPP6 cap_cmim w=18.26u l=18.26u
XMIP6n BPP6 ENI VINP VSS sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMIP6p BPP6 ENIB VINP VDDA sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMCP6n BPP6 ENT VCM VSS sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMCP6p BPP6 ENTB VCM VDDA sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMRP6p BPP6 UPB6 VREFP VDDA sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMRP6n BPP6 DN6 VREFN VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* NEGATIVE UNITS
* 0.5 pF units sample the input and act as the DAC. Input and test gates are mid-rail
* transmission gates at L = 0.5u, where the threshold is lower, 6u keeps them under 4 kOhm at slow_cold.
XCUN0 TPN BPN0 cap_cmim w=18.26u l=18.26u
XMIN0n BPN0 ENI VINN VSS sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMIN0p BPN0 ENIB VINN VDDA sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMCN0n BPN0 ENT VCM VSS sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMCN0p BPN0 ENTB VCM VDDA sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMRN0p BPN0 DNB0 VREFP VDDA sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMRN0n BPN0 UP0 VREFN VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCUN1 TPN BPN1 cap_cmim w=18.26u l=18.26u
XMIN1n BPN1 ENI VINN VSS sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMIN1p BPN1 ENIB VINN VDDA sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMCN1n BPN1 ENT VCM VSS sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMCN1p BPN1 ENTB VCM VDDA sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMRN1p BPN1 DNB1 VREFP VDDA sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMRN1n BPN1 UP1 VREFN VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCUN2 TPN BPN2 cap_cmim w=18.26u l=18.26u
XMIN2n BPN2 ENI VINN VSS sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMIN2p BPN2 ENIB VINN VDDA sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMCN2n BPN2 ENT VCM VSS sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMCN2p BPN2 ENTB VCM VDDA sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMRN2p BPN2 DNB2 VREFP VDDA sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMRN2n BPN2 UP2 VREFN VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCUN3 TPN BPN3 cap_cmim w=18.26u l=18.26u
XMIN3n BPN3 ENI VINN VSS sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMIN3p BPN3 ENIB VINN VDDA sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMCN3n BPN3 ENT VCM VSS sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMCN3p BPN3 ENTB VCM VDDA sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMRN3p BPN3 DNB3 VREFP VDDA sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMRN3n BPN3 UP3 VREFN VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCUN4 TPN BPN4 cap_cmim w=18.26u l=18.26u
XMIN4n BPN4 ENI VINN VSS sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMIN4p BPN4 ENIB VINN VDDA sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMCN4n BPN4 ENT VCM VSS sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMCN4p BPN4 ENTB VCM VDDA sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMRN4p BPN4 DNB4 VREFP VDDA sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMRN4n BPN4 UP4 VREFN VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCUN5 TPN BPN5 cap_cmim w=18.26u l=18.26u
XMIN5n BPN5 ENI VINN VSS sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMIN5p BPN5 ENIB VINN VDDA sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMCN5n BPN5 ENT VCM VSS sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMCN5p BPN5 ENTB VCM VDDA sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMRN5p BPN5 DNB5 VREFP VDDA sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMRN5n BPN5 UP5 VREFN VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCUN6 TPN BPN6 cap_cmim w=18.26u l=18.26u
XMIN6n BPN6 ENI VINN VSS sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMIN6p BPN6 ENIB VINN VDDA sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMCN6n BPN6 ENT VCM VSS sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMCN6p BPN6 ENTB VCM VDDA sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMRN6p BPN6 DNB6 VREFP VDDA sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMRN6n BPN6 UP6 VREFN VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* INTEGRATING CAPACITORS
* 20 units a side, a1 = 7/20; bottom plates on the OTA outputs
XCIP0 SUMP OUTP cap_cmim w=18.26u l=18.26u
XCIP1 SUMP OUTP cap_cmim w=18.26u l=18.26u
XCIP2 SUMP OUTP cap_cmim w=18.26u l=18.26u
XCIP3 SUMP OUTP cap_cmim w=18.26u l=18.26u
XCIP4 SUMP OUTP cap_cmim w=18.26u l=18.26u
XCIP5 SUMP OUTP cap_cmim w=18.26u l=18.26u
XCIP6 SUMP OUTP cap_cmim w=18.26u l=18.26u
XCIP7 SUMP OUTP cap_cmim w=18.26u l=18.26u
XCIP8 SUMP OUTP cap_cmim w=18.26u l=18.26u
XCIP9 SUMP OUTP cap_cmim w=18.26u l=18.26u
XCIP10 SUMP OUTP cap_cmim w=18.26u l=18.26u
XCIP11 SUMP OUTP cap_cmim w=18.26u l=18.26u
XCIP12 SUMP OUTP cap_cmim w=18.26u l=18.26u
XCIP13 SUMP OUTP cap_cmim w=18.26u l=18.26u
XCIP14 SUMP OUTP cap_cmim w=18.26u l=18.26u
XCIP15 SUMP OUTP cap_cmim w=18.26u l=18.26u
XCIP16 SUMP OUTP cap_cmim w=18.26u l=18.26u
XCIP17 SUMP OUTP cap_cmim w=18.26u l=18.26u
XCIP18 SUMP OUTP cap_cmim w=18.26u l=18.26u
XCIP19 SUMP OUTP cap_cmim w=18.26u l=18.26u
XCIN0 SUMN OUTN cap_cmim w=18.26u l=18.26u
XCIN1 SUMN OUTN cap_cmim w=18.26u l=18.26u
XCIN2 SUMN OUTN cap_cmim w=18.26u l=18.26u
XCIN3 SUMN OUTN cap_cmim w=18.26u l=18.26u
XCIN4 SUMN OUTN cap_cmim w=18.26u l=18.26u
XCIN5 SUMN OUTN cap_cmim w=18.26u l=18.26u
XCIN6 SUMN OUTN cap_cmim w=18.26u l=18.26u
XCIN7 SUMN OUTN cap_cmim w=18.26u l=18.26u
XCIN8 SUMN OUTN cap_cmim w=18.26u l=18.26u
XCIN9 SUMN OUTN cap_cmim w=18.26u l=18.26u
XCIN10 SUMN OUTN cap_cmim w=18.26u l=18.26u
XCIN11 SUMN OUTN cap_cmim w=18.26u l=18.26u
XCIN12 SUMN OUTN cap_cmim w=18.26u l=18.26u
XCIN13 SUMN OUTN cap_cmim w=18.26u l=18.26u
XCIN14 SUMN OUTN cap_cmim w=18.26u l=18.26u
XCIN15 SUMN OUTN cap_cmim w=18.26u l=18.26u
XCIN16 SUMN OUTN cap_cmim w=18.26u l=18.26u
XCIN17 SUMN OUTN cap_cmim w=18.26u l=18.26u
XCIN18 SUMN OUTN cap_cmim w=18.26u l=18.26u
XCIN19 SUMN OUTN cap_cmim w=18.26u l=18.26u

* RESONATOR
* 28.3 fF samples the opposite x2 side in P1 and returns to VCM in P2, giving -g x2 with
* g = 0.00283: x2 is 7/9 of the unscaled loop's, so g is 9/7 of 0.0022 and a2 g stays 0.0031
XCGP TPP GBP cap_cmim w=4.34u l=4.34u
XMGXPn GBP P1D X2N VSS sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMGXPp GBP P1DB X2N VDDA sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMGMPn GBP P2D VCM VSS sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMGMPp GBP P2DB VCM VDDA sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XCGN TPN GBN cap_cmim w=4.34u l=4.34u
XMGXNn GBN P1D X2P VSS sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMGXNp GBN P1DB X2P VDDA sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMGMNn GBN P2D VCM VSS sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMGMNp GBN P2DB VCM VDDA sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u

* TOP-PLATE SWITCHES
* PMOS with the well at VCMI, so no body effect at 0.7 V; opened before the bottom plates
XMTCP TPP P1B VCMI VCMI sg13_lv_pmos w=40u l=0.13u ng=1 as=13.6p ad=13.6p ps=80.7u pd=80.7u
XMTSP TPP P2B SUMP VCMI sg13_lv_pmos w=40u l=0.13u ng=1 as=13.6p ad=13.6p ps=80.7u pd=80.7u
XMTCN TPN P1B VCMI VCMI sg13_lv_pmos w=40u l=0.13u ng=1 as=13.6p ad=13.6p ps=80.7u pd=80.7u
XMTSN TPN P2B SUMN VCMI sg13_lv_pmos w=40u l=0.13u ng=1 as=13.6p ad=13.6p ps=80.7u pd=80.7u

* ESTIMATED WIRING
XCWTPP TPP VSS cparasitic c=150f
XCWTPN TPN VSS cparasitic c=150f
* summing nodes as the drawn int1 extracts (Magic, capacitance only): 65 fF to VSS, 160 fF
* between the two and 142 fF across the Ci array to their outputs
XCWSUMP SUMP VSS cparasitic c=65f
XCWSUMN SUMN VSS cparasitic c=65f
XCWSUMPN SUMP SUMN cparasitic c=160f
XCWSUMOP SUMP OUTP cparasitic c=142f
XCWSUMON SUMN OUTN cparasitic c=142f
XCWOUTP OUTP VSS cparasitic c=40f
XCWOUTN OUTN VSS cparasitic c=40f
XCWCMFB CMFB VSS cparasitic c=20f
XCWENI ENI VSS cparasitic c=60f
XCWENIB ENIB VSS cparasitic c=60f
XCWENT ENT VSS cparasitic c=60f
XCWENTB ENTB VSS cparasitic c=60f

* CMFB
* Refresh capacitors hold VCM - VBN from P1 and sit beside the sense capacitors in P2,
* so CMFB = VBN + (output common mode - VCM) and drives the second-stage sinks.
* The switches on the CMFB side are small because their channel charge lands on
* the sense capacitors and moves the output common mode.
XCSP CMFB OUTP cap_cmim w=11.55u l=11.55u
XCRP CRPC CRPO cap_cmim w=8.16u l=8.16u
XMCRPMn CRPO P1 VCM VSS sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMCRPMp CRPO P1B VCM VDDA sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMCRPOn CRPO P2 OUTP VSS sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMCRPOp CRPO P2B OUTP VDDA sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMCRPB CRPC P1 VBN VSS sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCRPF CRPC P2 CMFB VSS sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCSN CMFB OUTN cap_cmim w=11.55u l=11.55u
XCRN CRNC CRNO cap_cmim w=8.16u l=8.16u
XMCRNMn CRNO P1 VCM VSS sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMCRNMp CRNO P1B VCM VDDA sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMCRNOn CRNO P2 OUTN VSS sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMCRNOp CRNO P2B OUTN VDDA sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMCRNB CRNC P1 VBN VSS sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCRNF CRNC P2 CMFB VSS sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends int1_sc
