# Quantizer trip points followed the x2 common mode

With the x2 common mode 30 mV above or below the ladder midpoint, the outer trip points moved by about 60 mV, inward for a common mode above the midpoint and outward below it. This was the same at tt and at slow_cold.

Near an outer trip point each side of the comparator has one gate near 0.77 V and one near 0.43 V. The device at 0.43 V barely conducts, so the signal and reference devices at the high gate carry the decision alone, and a common-mode offset c between the pairs acts on them as a differential input of 2c. The error comes from the curvature of the devices, not from their size or offset, so wider or longer input pairs do not help.

A 16 kOhm rppd (0.5u x 30u) from each input device to the shared tail makes each device draw a current close to linear in its gate voltage, so the devices at both gates weigh a common-mode offset alike. This degeneration is not in the comparator yet. It has not been run in quantizer_check, under mismatch, or in the whole modulator, and it adds 28 resistors to the longest run, so the trip points still follow the x2 common mode.

The figures below come from a single-comparator deck kept outside the project (schematic, ideal x2 and tap sources, PC period 100 ns), not from quantizer_check.

| Corner | Degeneration | Outer trip error at -30 / 0 / +30 mV |
|---|---|---|
| tt | none | -59 / - / +57 mV |
| slow_cold | none | -61 / -1 / +59 mV |
| slow_cold | 16 kOhm | -15 / +1 / +9 mV |
| fast_cold | 16 kOhm | -7 / +1 / +5 mV |

Degeneration of 5 kOhm only halved the error, and 26 kOhm left some decisions unresolved in that deck.
