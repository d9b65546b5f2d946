# Comparator source degeneration against the x2 common mode

Each of the four input devices of the comparator now reaches the shared tail through its own 16 kOhm rppd (0.5u x 30u). Without it, an offset between the x2 common mode and the ladder midpoint moved the outer trip points by about twice that offset, because near an outer threshold one gate of each side sits near 0.43 V and barely conducts (see the note Quantizer trip points followed the x2 common mode). With the resistors each device draws a current close to linear in its gate voltage, so the signal and reference devices weigh a common-mode offset alike. The quantizer adds 28 resistors.

## Testbench

quantizer_check now loads and drives x2 as the loop does:

- x2 is driven through 10 kOhm, about the output impedance of ota2 above its loop bandwidth, into the 0.35 pF that the kickback balance of the ladder assumes.
- int1's two 22 fF resonator capacitors and their transmission gates are placed on x2 and driven by the clkgen phases. They sample x2 on the P1D edge, on which PC rises, and return to VCM in P2D. VCM follows the x2 common mode, and the top plates are held at VCMI.
- After the seven windows at the ladder midpoint, the lowest threshold is stepped through once more with the x2 common mode 30 mV below and once 30 mV above the midpoint. Comparator 6 mirrors comparator 0, and the middle comparator is immune by symmetry, so two windows give the worst case.

The bench prints the trip error of every window and these figures:

| Figure | Meaning |
|---|---|
| threshold_error_mv | worst trip error of the seven comparators, x2 common mode at the ladder midpoint |
| threshold_cm_error_mv | worst trip error over the midpoint windows and the two shifted windows |
| thermometer_errors | sampled codes that are not a thermometer code, over every window |
| resolve_ns | slowest decision after PC rises, near every trip |
| overdrive_mv | half the step around the worst trip at the midpoint |

A trip outside its 20 mV window is printed as an error, which voids the run. Errors are signed as trip minus threshold, so for comparator 0 (threshold -342.9 mV) a negative error is outward.

## Results

Schematic, `signoff sim signoff/ricta.toml quantizer_check --corner C`, nominal matching.

| Corner | threshold_error_mv | Comparator 0 at -30 / 0 / +30 mV | threshold_cm_error_mv | thermometer_errors | resolve_ns |
|---|---|---|---|---|---|
| tt | 0.50 | -13.0 / -0.5 / +6.5 mV | 13.0 | 0 | 2.48 |
| slow_cold | 0.50 | -17.5 / +0.5 / +9.5 mV | 17.5 | 0 | 3.68 |
| slow_hot | 2.0 | -6.5 / +2.0 / +6.5 mV | 6.5 | 0 | 3.24 |
| fast_cold | 4.0 | -17.5 / -4.0 / +6.5 mV | 17.5 | 0 | 1.75 |

An earlier tt run that also stepped comparator 6 through both shifted windows gave +13.0 and -6.5 mV for it, the mirror of comparator 0. Without degeneration the same bench found no trip within 20 mV of the threshold in any shifted window at tt.

Note that the margin is thin. At -30 mV the trip of comparator 0 lies between the levels 15 and 20 mV outside its threshold at slow_cold and fast_cold, against a limit of 20 mV. The error is probably larger below the midpoint because the low gate sits further under threshold there.

## Resonator charge at PC

Without degeneration this bench confirms the earlier finding (see the note Resonator charge on x2 at the comparator decision). At tt the outer comparators tripped 17.5 mV outward and comparators 1 and 5 4.0 mV outward. With degeneration the outer trip errors at the midpoint are 0.5 mV at tt and slow_cold, 2.0 mV inward at slow_hot and 4.0 mV outward at fast_cold, so PC can stay on the P1D edge and clkgen needs no change for it. We have not separated how much of this comes from the slower decision and how much from the smaller kickback on x2.

## Kickback and hysteresis

A short deck, run directly in ngspice at tt (schematic, 1 kOhm x2 drive without the resonator load, as in the kickback note), held x2 at the threshold of comparator 6 and stepped the middle comparator up and down in 0.5 mV steps.

| Figure | Without degeneration | With degeneration |
|---|---|---|
| x2 differential kick when comparator 6 latches | -32 to -33 mV | -10 to -13 mV |
| tap 10 to tap 4 kick at the same time | -41 to -42 mV | -18 to -19 mV |
| middle comparator trip, rising x2 | -0.5 to 0 mV | -0.5 to 0 mV |
| middle comparator trip, falling x2 | 0 to +0.5 mV | -0.5 to 0 mV |

Both the kickback and the hysteresis are no worse. With the 10 kOhm drive and the resonator load the middle comparator also tripped between -0.5 and 0 mV in both directions.

## Run time

quantizer_check now simulates 137 cycles in place of 107, and the time points grow in the same ratio, about 1,000 a cycle. The wall times below were taken with every core of the machine busy, so they scatter by some 20 %.

| Corner | Previous bench | Present bench |
|---|---|---|
| tt | 7.9 min | 11.7 min of analysis, 132,962 points |
| slow_cold | 8.2 min, 106,404 points | 13.0 min, 137,839 points |
| slow_hot | not run | 10.4 min, 132,262 points |
| fast_cold | not run | 12.7 min, 138,757 points |

## Mismatch

`signoff sim signoff/ricta.toml quantizer_check --corner tt --samples 3` (schematic, kit mismatch models for the devices, resistors and capacitors) found at least one trip more than 20 mV from its threshold in every sample, so no sample printed a figure. The trips that fell inside their windows were these.

| Sample | Trip errors at the ladder midpoint, comparators 0 to 6 (mV) |
|---|---|
| 1 | -13.0, beyond -20, +17.5, -13.0, +2.0, +13.0, -13.0 |
| 2 | beyond -20, -4.0, -13.0, +9.5, -4.0, +2.0, +4.0 |
| 3 | -13.0, -6.5, +2.0, beyond +20, +13.0, +17.5, beyond +20 |

The middle comparator carries no systematic error, yet it tripped 9.5 mV and more than 20 mV off. The offset is therefore well above the 7 mV sigma expected from the input devices, against a limit of 3.30 mV from the loop script. At slow_cold the quantizer_threshold row read 0.50 mV as a figure that had lost its prefix, because it lies so far under its 20 mV limit, so the bench lists both trip figures as printed as they are. quantizer_check has not been run on the comparator without degeneration under mismatch. A single-comparator deck shows that the cause is mostly the minimum-length latch NMOS, whose offset reaches the input almost undivided, and the degeneration makes that share larger by cutting the gain of the pairs (see the note on comparator offset under mismatch, which found 10.2 mV of offset sigma with the resistors and 9.1 mV without them).

## Open items

- The comparator offset must be cut (see the note on comparator offset under mismatch). The 20 mV windows are also too narrow for a mismatch run, which then prints no figure.
