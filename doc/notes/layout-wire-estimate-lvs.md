# Estimated wire loads fail LVS on int1_sc

The schematic of int1_sc carried eleven `cparasitic` instances under ESTIMATED WIRING (150 fF on each top plate, 20 fF on each summing node and on CMFB, 40 fF on each output, 60 fF on each TEST enable). The sign-off reads `cparasitic` as an ideal capacitor, and LVS refuses a schematic that holds ideal elements, so int1_sc could not be compared with its layout.

The schematic keeps its estimate, because the loop benches still simulate it. `make layout` writes a copy without the ESTIMATED WIRING section to `build/layout/int1_sc.sp`, and `signoff/int1.toml` compares the layout with that copy. Once int1_sc has its `layout` key in the models configuration, every bench simulates the extracted netlist, which carries the drawn wiring in place of the estimate.

| Net | Estimate (fF) | Extracted, total (fF) | Extracted, to VSS (fF) |
|---|---|---|---|
| TPP, TPN | 150 | 96, 88 | 49, 49 |
| SUMP, SUMN | 20 | 396, 414 | 65, 65 |
| OUTP, OUTN | 40 | 477, 400 | 225, 158 |
| CMFB | 20 | 54 | 27 |
| ENI, ENIB, ENT, ENTB | 60 | 186 to 287 | 21 to 33 |

The extracted figures are the sums of the `C` elements on each net in `build/extracted/int1_sc.spice`, written by `signoff extract signoff/int1.toml int1_sc`. The totals include the coupling to other nets, for example the summing nodes couple mostly to the other summing node and to the outputs.
