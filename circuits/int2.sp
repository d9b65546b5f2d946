.subckt int2 X1P X1N VCM VCMI VREFP VREFN X2P X2N VBN P1 P1B P1D P1DB P2 P2B P2D P2DB UP0 UP1 UP2 UP3 UP4 UP5 UP6 UPB0 UPB1 UPB2 UPB3 UPB4 UPB5 UPB6 DN0 DN1 DN2 DN3 DN4 DN5 DN6 DNB0 DNB1 DNB2 DNB3 DNB4 DNB5 DNB6 VDDA VSS
xsc X1P X1N VCM VCMI VREFP VREFN SUMP SUMN X2P X2N CMFB VBN P1 P1B P1D P1DB P2 P2B P2D P2DB UP0 UP1 UP2 UP3 UP4 UP5 UP6 UPB0 UPB1 UPB2 UPB3 UPB4 UPB5 UPB6 DN0 DN1 DN2 DN3 DN4 DN5 DN6 DNB0 DNB1 DNB2 DNB3 DNB4 DNB5 DNB6 VDDA VSS int2_sc
xota SUMN SUMP X2P X2N CMFB VBN VDDA VSS ota2
.ends int2
