# Array gradient and mismatch limits in the loop script

Comparator k always drives unit k, so a systematic difference between DAC units reaches the output unshaped. The int1 array places the P and N units of each index point-symmetric about the array centre, and the Ci and resonator units in the same way. The loop script now checks this placement against a linear gradient and derives the limits for the mismatch rows on the quantizer trip points, the ota1 offset and the int1 output common mode.

All figures below come from the model (the loop script), not from transistors. They were made by `python3 model/loop.py`, which takes a few minutes on one core.

## Seeded runs

The quantized loop is chaotic, so a single run at 0.75 FS scatters by about 0.3 dB with any change of its trajectory. Every loss below is therefore the SQNR of the mean in-band noise of eight runs, each started from a small seeded state of x1 and x2 (seed 1, within 50 mV). The changed loop and the ideal loop always start from the same states. The remaining scatter of a loss is about 0.1 to 0.2 dB, and a loss that small means no measurable change.

## Gradient across the array

The case reads the centre of every unit from the array plan of the layout script (`unit_centres()` for the 7 + 7 sampling and DAC units, the slot plan for the 40 Ci units and the two resonator units). It applies a linear capacitance gradient of 0.2 % from one edge of the array to the other, with the array centre at nominal. The span includes the dummy ring (216.26 um by 258.26 um). Each unit then counts over the Ci of its own side, which gives the DAC levels, a1 and g of the loop.

| Figure | Along x | Along y |
|---|---|---|
| largest DAC level error, ppm of FS | 0.0071 | 0.0000 |
| SQNR loss at 0.75 FS, dB | -0.134 | 0.000 |

A negative loss is the scatter of the chaotic loop, about 0.1 dB between runs with any change of trajectory.

The requirement is a loss under 0.5 dB in each direction, and the drawn array meets it with the pair sums cancelling the gradient to rounding. To show that the case can fail, the script also moves each N unit into the column of its P unit (mirrored about the x axis only). The same gradient along x then gives a level error of 348.8 ppm of FS and costs 5.79 dB.

## Quantizer trip points

The row on the quantizer takes the worst trip-point error of each sample, so we derive the limit for the same error magnitude on all seven trip points with the worst sign pattern. The script runs all 128 sign patterns at 10 mV (four seeded states each) and keeps the worst. That is the four outer trip points moving one way and the three inner ones the other way (`++---++`), an even bow of the quantizer characteristic that puts a second harmonic into the band. A common shift of all seven is a quantizer offset inside the loop and costs almost nothing.

The limit is then found by bisection on that pattern between 0 and 20 mV, in 10 steps, as the largest error that costs less than 0.5 dB.

| Figure | Value |
|---|---|
| trip-point error limit, differential x2 | 2.70 mV |
| loss at the limit | 0.415 dB |
| loss at twice the limit | 1.708 dB |

These are from `python3 model/loop.py` with int2 scaled to 7/9 (Ci2 of nine units, thresholds 0.8/9 V apart). With the unscaled loop (thresholds 0.8/7 V apart) the limit was 3.30 mV, so it follows the threshold spacing.

This limit holds a systematic error, which can line up in the costly pattern. Comparator offsets are random and untrimmed, and random signs seldom line up like that, so the mismatch row takes its limit from random errors instead, as below. The worst-pattern limit is still printed beside it.

## Random trip errors

The script draws 40 sets of seven unit-normal trip errors (seed 7) and scales them all by one offset sigma, so every sigma tried sees the same draws. Each set costs some SQNR at 0.75 FS against the ideal loop, eight seeded starts each. The sigma is found by bisection between 0 and 20 mV, in 10 steps, as the largest whose 90th-percentile loss over the 40 sets stays under 0.5 dB.

The trip-point mismatch row runs three samples of the seven comparators, so its figure is the worst of 21 errors. The limit is the value that 21 errors of that sigma stay under nine times in ten, which is 2.807 sigma.

| Figure | Value |
|---|---|
| offset sigma at 0.5 dB, 90th percentile of 40 sets | 4.02 mV |
| loss at that sigma, median / 90th percentile / worst set | 0.250 / 0.475 / 0.807 dB |
| limit of the trip-point mismatch row, worst of 21 errors | 11.29 mV |
| worst-pattern limit (`++---++`), for comparison | 2.70 mV |

The row's figure includes the systematic trip error of each comparator as well as its offset, so a systematic error of a few millivolts takes part of the room.

## ota1 input offset

The specification's DC-accuracy row holds the 200-cycle bitstream mean at 0.5 FS within 1 % of full scale (8 mV at the input). It gives no offset figure, so we split the row as follows:

- the reference drop of the 100 Ohm sources, 0.14 % of FS from the architecture budget,
- the worst 200-cycle window error of the settled loop, taken over every window start in 20,000 cycles at 0.5 FS, which is 0.429 % of FS (three counts of the window, including the 0.157 % that the resonator's STF gain of 0.99687 leaves at 0.5 FS),
- half of the remaining 0.431 % for the ota1 offset, and half for the terms that the loop script does not carry (finite OTA gain, switch charge injection, DAC unit mismatch at 0.5 FS).

The offset is untrimmed and adds to the mean with either sign, which is why it gets a full half of the remainder and not more.

| Figure | Value |
|---|---|
| offset limit referred to the modulator input | 1.73 mV |
| the same at the ota1 pins | 1.64 mV |

The limit applies to the input-referred offset that ota1_ac prints. The referral factor is (Cs + Cg + Cw)/Cs = 1.051 with Cs = 3.5 pF, Cg = 28.3 fF and Cw = 150 fF. Ci does not enter it, because a constant offset at the summing node moves no charge on Ci from one cycle to the next.

## int1 output common mode

The architecture gives the integrator swing as 0.6 V differential peak around VCM = 0.6 V and no separate per-side figure, so we take the ota1 output range as 0.30 V to 0.90 V on each side. Each side swings half of x1 about the output common mode. With the x1 peak of the loop at 0.75 FS (0.496 V), a common-mode shift of either sign must stay under 0.30 V minus 0.248 V.

| Figure | Value |
|---|---|
| x1 common-mode limit against VCM | 51.8 mV |

The transistors swing above the ideal loop. With the 0.542 V x1 peak seen on transistors at 0.75 FS (design review, DR15) the same range leaves 29 mV, close to the 30 mV of the startup row.

The tables are from `python3 model/loop.py` on the loop with Ci2 of nine units and the 28.3 fF resonator (model, not transistors).
