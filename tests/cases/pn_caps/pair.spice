* pair, extracted by Magic
.subckt pair SUMP SUMN OUTP OUTN P2D VSS
X0 SUMP OUTP cap_cmim l=18.26u w=18.26u
X1 SUMN OUTN cap_cmim l=18.26u w=18.26u
X2 OUTP P2D bpp VSS sg13_lv_nmos ad=2.04p pd=12.68u as=2.04p ps=12.68u w=6u l=0.5u pre_layout=0
Cw0 SUMP VSS 6.2e-14
Cw1 SUMN VSS 6.3e-14
Cw2 SUMP P2D 1.0e-15
Cw3 P2D SUMN 1.5e-15
Cw4 OUTP VSS 2.0e-14
Cw5 OUTN VSS 4.0e-14
Cw6 OUTP SUMP 1.2e-14
Cw7 OUTN SUMN 1.2e-14
Cw8 SUMP SUMN 1.6e-13
Cw9 bpp VSS 3f
Cw10 SUMP VSS 2.0e-15
Rfloat0 bpp 0 1e15
.ends pair
