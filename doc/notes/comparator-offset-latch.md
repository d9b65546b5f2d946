# Comparator offset under mismatch

The comparator offset is set by the latch NMOS as much as by the input pairs. At 2u x 0.13u the latch NMOS (XMNXP, XMNXN) have a threshold sigma of 7.6 mV each in the kit, twice that of a 3u x 0.4u input device, and they sit on the drains of the input pairs. The degenerated pairs give little gain before the latch starts to regenerate, so this offset reaches the input almost undivided. Making the four latch devices 4u x 0.4u brought the offset sigma from 10.2 to 7.4 mV, close to the 7.1 mV of the input pairs alone. That change is not in the comparator, because it slows the decision and brings back an outward bow of the outer trip points in quantizer_check (below), and the whole modulator has not been run with it.

That is still more than twice the 3.30 mV trip-point limit from the loop script. A static comparator of sensible size cannot meet that limit, as explained below.

## Testbench

The figures come from a single-comparator deck kept outside the project (schematic, tt, 27 C, 1.2 V, kit mismatch libraries `mos_tt_mismatch` and `res_typ_mismatch`, `.option seed=1`). It holds 20 comparators, each drawing its own mismatch, at the middle threshold with x2 and the taps driven by ideal sources at 0.6 V. PC runs at 20 ns with 100 ps edges. Each comparator has its own bisection loop that steps the differential input after every decision by 32, 16, 8 mV and so on down to 0.1 mV, and the offset is the mean input over the last ten decisions. Mismatch was switched on by device group through the kit's `mm_ok` instance parameter. ngspice draws the samples again when a group is switched off, so group shares are compared as spreads and not sample by sample.

## Results

Offset sigma over 20 comparators, seed 1.

| Comparator | Offset sigma | Largest offset |
|---|---|---|
| 16 kOhm degeneration, latch 2u x 0.13u (as in the comparator) | 10.2 mV | 26.5 mV |
| same, PC edges of 1.5 ns | 10.6 mV | 25.2 mV |
| no degeneration, latch 2u x 0.13u | 9.1 mV | 26.3 mV |
| 16 kOhm degeneration, latch 4u x 0.4u (tried) | 7.4 mV | 15.5 mV |
| same, PC edges of 1.5 ns | 7.6 mV | 14.8 mV |
| latch 4u x 0.4u, resistors 1u x 60u | 6.9 mV | 13.6 mV |
| latch NMOS 4u x 0.4u, PMOS 2u x 0.13u | 8.9 mV | 19.5 mV |

Share of each group in the comparator as it is, as RMS offset over 10 comparators with only that group mismatched. With 10 samples each figure is uncertain by about 25 %, and the squares add up to 14 mV against the 10.2 mV measured with every group on. The drop to 7.4 mV with the larger latch puts the latch share nearer 7 mV.

| Group | Devices | RMS offset | Estimate from the kit |
|---|---|---|---|
| input pairs | XMNIP, XMNRN, XMNIN, XMNRP | 7.3 mV | 7.1 mV (3.56 mV per device) |
| degeneration | XRIP, XRRN, XRIN, XRRP | 2.5 mV | 2.2 mV |
| latch NMOS | XMNXP, XMNXN | 11.3 mV (6.9 mV without degeneration) | |
| latch PMOS | XMPXP, XMPXN | 3.2 mV | |
| tail, precharge, buffers, output latch | | 2.1 mV | |

The degeneration resistors are not the main cause. Each input device draws about 14 uA at the decision, so the 15.4 kOhm rppd drops 0.22 V, and a 0.5u x 30u rppd has a sigma of 0.52 % in the kit (0.24 % at 1u x 60u). That gives 1.1 mV per resistor and 2.2 mV for the four. The resistors do raise the latch NMOS share, from 6.9 to 11.3 mV, because they cut the gain of the input pairs. Without them the comparator is hardly better (9.1 mV), since the minimum-length latch is poor either way.

## Cost of the larger latch

Nominal figures from the same deck, one comparator without mismatch. Resolve time runs from the PC edge to 0.6 V between op and on at 1 mV overdrive. Kickback is the peak differential excursion after PC rises with 10 kOhm and 50 fF on every gate line (one comparator's share of x2 and of a tap). The common-mode check steps comparator 0 (threshold -342.9 mV) with the x2 common mode 30 mV below, at and 30 mV above the ladder midpoint.

| Figure | Latch 2u x 0.13u | Latch 4u x 0.4u |
|---|---|---|
| resolve time, middle / outer threshold | 1.05 / 1.13 ns | 2.33 / 2.39 ns |
| x2 kick, middle threshold | +26.5 mV | +18.1 mV |
| x2 kick, outer threshold | -19.9 / +17.4 mV | -14.8 / +19.7 mV |
| tap kick, outer threshold | -36.3 mV | -21.8 mV |
| trip error of comparator 0 at -30 / 0 / +30 mV | -6.3 / 0.0 / +2.8 mV | -3.4 / 0.0 / -0.4 mV |

The peak kickback is no larger and the common-mode error is smaller. The decision takes about 1.2 ns longer in this deck. The extra gate area is about 5 um2 per comparator, small beside the four resistors. Enlarging the latch NMOS alone gave 8.9 mV at a resolve time of 1.47 ns, so the PMOS must grow as well. Resistors of 1u x 60u would cut the offset only to 6.9 mV for four times their area, so we did not try them further.

quantizer_check at tt (schematic, nominal matching, `signoff sim signoff/ricta.toml quantizer_check --corner tt --samples 0`) gave the figures below with the larger latch, against those in the note on source degeneration. That run was made in a separate copy of the project with only the latch sizes changed.

| Figure | Latch 2u x 0.13u | Latch 4u x 0.4u |
|---|---|---|
| threshold_error_mv | 0.50 | 4.0 |
| trip errors, comparators 0 to 6 | | -4.0, -2.0, -2.0, +0.5, +2.0, +2.0, +4.0 mV |
| comparator 0 at -30 / 0 / +30 mV | -13.0 / -0.5 / +6.5 mV | -13.0 / -4.0 / +2.0 mV |
| threshold_cm_error_mv | 13.0 | 13.0 |
| thermometer_errors | 0 | 0 |
| resolve_ns | 2.48 | 4.39 |

The common-mode row is unchanged, but the outer trip points now lie 4 mV outward and comparators 1 and 5 lie 2 mV outward at the ladder midpoint. This is the same pattern as the resonator charge on x2 at PC, which the degeneration had cancelled at tt, and it comes back because the decision is slower. It is an even bow of the characteristic, the pattern that the loop script finds most costly, so it must be cancelled (for example by the timing of PC against P1D) before the offset work pays off. We have not run the other corners.

## Limit from the loop script

For all seven trip points to stay within 3.30 mV in nine samples out of ten, each comparator needs an offset sigma of 1.36 mV. For a mismatch row of 30 samples to pass nine times in ten, the sigma must be about 0.95 mV. The input pairs alone would then need 67 um2 per device, 56 times the present 1.2 um2, and even 1.36 mV needs 33 um2. Pairs of 5u x 0.5u, about twice the present area, already moved the outer trip points by 116 mV through kickback. The resistors would need some 30 times their area to bring their share under 0.4 mV.

The limit is therefore not within reach of a static comparator. It needs one of these:

- offset trim of each comparator, set at start-up with both inputs at the same tap, for example a small capacitor DAC on op and on
- an auto-zeroed preamplifier with capacitive input sampling, which also subtracts the reference linearly and could replace the degeneration
- a derivation in the loop script from random trip errors of a given sigma, in place of the same error on all seven trip points with the worst sign pattern

With 7.4 mV of sigma, a trip point lies outside its 20 mV window in quantizer_check about once in 140 comparators, or in about one mismatch sample in twenty, so most mismatch runs of that bench now print their figures.

## Open items

- The larger latch is not in the comparator. quantizer_check has been run with it at tt only, and not with mismatch.
- The 4 mV outward error of the outer trip points at tt must be found and cut.
- The hysteresis test of the note on the output latch has not been repeated.

Larger latches and input pairs, and PC taken from P1, were tried later (see the note Comparator offset: sizing and the comparator clock). They are not in the comparator.
