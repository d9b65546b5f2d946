# Ricta

Ricta is a second-order, 3-bit, fully differential switched-capacitor delta-sigma
modulator for the acoustic front end of a hearing-aid chip. It converts a 20 kHz
band at OSR 32 and 1.28 MHz in IHP SG13G2 with sg13_lv devices on 1.2 V. Full scale
is 0.8 V differential peak, set by the references VREFP = 1.0 V and VREFN = 0.2 V,
and the loop is stable to 0.75 of full scale.

```
          +--------- int1 ----------+      +--------- int2 ----------+      quantizer
 VINP/N ->| int1_sc  <-> ota1       |-x1-->| int2_sc  <-> ota2       |-x2-->| 7 x comparator |--Q[6:0]-->
          | units 7+7, Ci, CMFB, g  |<-x2--|                         |      | on ladder      |
          +-----^-------------------+      +-----^-------------------+      +-------^--------+
                | UP/DN                          | UP/DN                            | PC
             dacdrv <--------- Q[6:0] ------- dacdrv <------------------------------+
 CLK -> clkgen -> P1, P1D, P2, P2D, PC (and complements)      IBIAS -> bias -> VBN, VBP
```

RESULTS_TABLE

## Commands

| What | Command |
|---|---|
| run the modulator at tt on transistors and print its figures | `make sdm` |
| run the project's tests, print the pending list and the whole sign-off | `make check` (this is what CI runs) |
| the loop script: coefficients, peaks, SQNR and the DAC mismatch sweep | `make loop` |
| one bench at every corner | `make corners BENCH=ota1_loop` |

The sign-off command `signoff` is a required tool. It comes with the machine, not
from a registry, and `.ci/run` fails when it or ngspice is missing. Its last line
is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed stands in `signoff/pending`.

## Layout of the project

| Folder | Contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit a block; `int1`, `int2`, `quantizer` and `ricta_sdm` are wiring only |
| `benches/` | ngspice decks, one a bench, and the post-script of the `sdm` bench |
| `model/` | the loop script (difference equations, quantizer, SNDR) |
| `signoff/` | `ricta.toml`, the locked `ricta.limits.toml` and `pending` |
| `tests/` | pytest tests, planted faults in `tests/faults/` |
| `doc/` | the design review table and notes on design failures |
