# Summing nodes unequally loaded in the first extraction

The first extraction of int1_sc gave SUMP 184 fF to VSS against 65 fF on SUMN, and 165 fF on CMFB. The tracks of each array channel were ordered by name, so SUMP lay next to the VSS track of the dummies in every channel and SUMN never did. The CMFB and top-plate switch rows started at the left of the array, and their tracks ran across it to the trunks on the right.

The array channels now order their tracks VSS, OUTP, SUMP, SUMN, OUTN, so each summing node sits between its own output and the other summing node. The CMFB, CMFB capacitor and top-plate switch rows end at the right edge of the array next to the trunks. The same extraction then gives 65 fF to VSS on both summing nodes and 54 fF on CMFB.
