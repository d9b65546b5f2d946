.subckt int1 VINP VINN VCM VCMI VREFP VREFN X2P X2N X1P X1N VBN TEST P1 P1B P1D P1DB P2 P2B P2D P2DB UP0 UP1 UP2 UP3 UP4 UP5 UP6 UPB0 UPB1 UPB2 UPB3 UPB4 UPB5 UPB6 DN0 DN1 DN2 DN3 DN4 DN5 DN6 DNB0 DNB1 DNB2 DNB3 DNB4 DNB5 DNB6 VDDA VSS
xsc VINP VINN VCM VCMI VREFP VREFN X2P X2N SUMP SUMN X1P X1N CMFB VBN TEST P1 P1B P1D P1DB P2 P2B P2D P2DB UP0 UP1 UP2 UP3 UP4 UP5 UP6 UPB0 UPB1 UPB2 UPB3 UPB4 UPB5 UPB6 DN0 DN1 DN2 DN3 DN4 DN5 DN6 DNB0 DNB1 DNB2 DNB3 DNB4 DNB5 DNB6 VDDA VSS int1_sc
* Ci of the positive path sits between SUMP and X1P, so SUMP is the inverting input
xota SUMN SUMP X1P X1N CMFB VBN VDDA VSS ota1
.ends int1
