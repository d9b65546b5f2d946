* pair, extracted by Magic
.subckt pair SUMP SUMN VSS
Cw0 SUMP VSS 6.2e-14
Cw1 SUMN VSS
.ends pair
