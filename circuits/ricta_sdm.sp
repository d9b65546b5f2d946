.subckt ricta_sdm VDDA VDDD VSS VINP VINN VREFP VREFN VCM VCMI IBIAS CLK TEST Q0 Q1 Q2 Q3 Q4 Q5 Q6

* BIAS AND CLOCKS
xbias IBIAS VBN VBP VDDA VSS bias
xclk CLK P1 P1B P1D P1DB P2 P2B P2D P2DB PC VDDD VSS clkgen

* LOOP
xint1 VINP VINN VCM VCMI VREFP VREFN X2P X2N X1P X1N VBN TEST P1 P1B P1D P1DB P2 P2B P2D P2DB UP1_0 UP1_1 UP1_2 UP1_3 UP1_4 UP1_5 UP1_6 UPB1_0 UPB1_1 UPB1_2 UPB1_3 UPB1_4 UPB1_5 UPB1_6 DN1_0 DN1_1 DN1_2 DN1_3 DN1_4 DN1_5 DN1_6 DNB1_0 DNB1_1 DNB1_2 DNB1_3 DNB1_4 DNB1_5 DNB1_6 VDDA VSS int1
xint2 X1P X1N VCM VCMI VREFP VREFN X2P X2N VBN P1 P1B P1D P1DB P2 P2B P2D P2DB UP2_0 UP2_1 UP2_2 UP2_3 UP2_4 UP2_5 UP2_6 UPB2_0 UPB2_1 UPB2_2 UPB2_3 UPB2_4 UPB2_5 UPB2_6 DN2_0 DN2_1 DN2_2 DN2_3 DN2_4 DN2_5 DN2_6 DNB2_0 DNB2_1 DNB2_2 DNB2_3 DNB2_4 DNB2_5 DNB2_6 VDDA VSS int2
xquant X2P X2N VREFP VREFN PC Q0 Q1 Q2 Q3 Q4 Q5 Q6 VDDA VSS quantizer

* DAC DRIVERS
xdac1 Q0 Q1 Q2 Q3 Q4 Q5 Q6 P2D UP1_0 UP1_1 UP1_2 UP1_3 UP1_4 UP1_5 UP1_6 UPB1_0 UPB1_1 UPB1_2 UPB1_3 UPB1_4 UPB1_5 UPB1_6 DN1_0 DN1_1 DN1_2 DN1_3 DN1_4 DN1_5 DN1_6 DNB1_0 DNB1_1 DNB1_2 DNB1_3 DNB1_4 DNB1_5 DNB1_6 VDDD VSS dacdrv
xdac2 Q0 Q1 Q2 Q3 Q4 Q5 Q6 P2D UP2_0 UP2_1 UP2_2 UP2_3 UP2_4 UP2_5 UP2_6 UPB2_0 UPB2_1 UPB2_2 UPB2_3 UPB2_4 UPB2_5 UPB2_6 DN2_0 DN2_1 DN2_2 DN2_3 DN2_4 DN2_5 DN2_6 DNB2_0 DNB2_1 DNB2_2 DNB2_3 DNB2_4 DNB2_5 DNB2_6 VDDD VSS dacdrv

* ESTIMATED WIRING
* x1 runs from int1 to int2 and x2 from int2 to the quantizer and back to int1
XCWX1P X1P VSS cparasitic c=30f
XCWX1N X1N VSS cparasitic c=30f
XCWX2P X2P VSS cparasitic c=40f
XCWX2N X2N VSS cparasitic c=40f
.ends ricta_sdm
