# Comparator offset: sizing and the comparator clock

A comparator with 12u x 1u input devices, an 8u x 0.5u latch (NMOS and PMOS) and 1u x 60u degeneration resistors, with PC taken from P1 instead of P1D, brought the offset sigma on x2 from 13.7 mV (14.0 mV over three samples at the four corners) to 4.1 mV at tt in the trip-point bench and kept every quantizer row met at every corner. It did not go into the circuit: in the whole modulator its kick at the start of P2 pushed x2 over the 0.6 V swing limit, as shown further down. The comparator now has a static, resistively loaded dual-pair preamplifier ahead of an undegenerated StrongARM latch (the last section), with PC from P1D as before. Its offset sigma is 2.84 mV over 84 trips of three samples at the four corners.

The larger devices alone moved the outer trip points outward by up to 17.5 mV, because a slower decision falls into the dip of x2 that int1's resonator capacitors cause when P1D connects them. Taking PC from P1 puts the decision 3 to 7 ns ahead of P1D.

## Offset against size

Each candidate was run in a copy of the project with only the comparator changed (schematic, `signoff sim signoff/ricta.toml trip_points --corner tt --samples 6`). The offset sigma is the spread of the 42 trip errors of six samples of seven comparators, and includes the ladder's mismatch. With 42 values each sigma is uncertain by about 11 %, but the samples draw the same unit-normal numbers for every candidate, so the comparison between candidates is closer than that.

| Input devices | Latch | Resistors | Offset sigma | Worst of 42 |
|---|---|---|---|---|
| 3u x 0.4u | 2u x 0.13u | 0.5u x 30u | 13.7 mV (21 values) | 27.4 mV (three samples) |
| 3u x 0.4u | 4u x 0.13u | 1u x 60u | 11.4 mV | 25.9 mV |
| 3u x 0.4u | 4u x 0.4u | 1u x 60u | 9.4 mV | 22.7 mV |
| 3u x 2u | 4u x 0.4u | 1u x 60u | 9.1 mV | 25.0 mV |
| 4u x 0.75u | 4u x 0.4u | 1u x 60u | 6.9 mV | 15.5 mV |
| 6u x 0.5u | 4u x 0.13u | 1u x 60u | 9.3 mV | 20.4 mV |
| 6u x 0.5u | 8u x 0.13u | 1u x 60u | 8.3 mV | 17.1 mV |
| 6u x 1u | 4u x 0.4u | 1u x 60u | 5.8 mV | 13.6 mV |
| 6u x 1u | 4u x 0.4u | 1u x 30u | 6.0 mV | 14.7 mV |
| 6u x 1u | 8u x 0.5u | 1u x 60u | 5.4 mV | 14.1 mV |
| 8u x 0.5u | 8u x 0.5u | 1u x 60u | 5.5 mV | 12.0 mV |
| 8u x 1u | 4u x 0.4u | 1u x 60u | 5.4 mV | 13.2 mV |
| 8u x 1u | 8u x 0.5u | 1u x 60u | 4.8 mV | 11.5 mV |
| 12u x 0.5u | 4u x 0.13u | 1u x 60u | 7.9 mV (35 values) | 18.4 mV |
| 12u x 0.5u | 4u x 0.4u | 1u x 60u | 5.5 mV | 12.5 mV |
| 12u x 1u | 4u x 0.4u | 1u x 60u | 5.0 mV | 12.5 mV |
| 12u x 1u | 8u x 0.5u | 1u x 60u | 4.1 mV | 10.6 mV |

Three things follow from the table:

- A minimum-length latch caps the offset near 8 mV whatever the input pairs, because the degeneration limits the gain of the input stage to about 1/R and the latch offset reaches x2 almost undivided.
- Wider input devices help more than longer ones at the same area (3u x 2u against 6u x 1u), for the same reason: the gain before regeneration follows the width.
- Halving the degeneration did not help.

## Trip points moved by the resonator load

quantizer_check at fast_cold (schematic, nominal matching, PC from P1D) moved the outer trip points outward by 13 to 17.5 mV with any latch of 4u x 0.4u, including the present 3u x 0.4u input devices. With the 8u x 0.5u latch at tt the pattern was -17.5, -9.5, -6.5, +0.5, +6.5, +9.5, +17.5 mV on comparators 0 to 6, about 6.5 % of each threshold, and the common-mode windows left the bench's 20 mV range. The present latch gave 0.5 to 2 mV at every corner.

A short deck with x2 held at 0.25 V through the bench's 10 kOhm and 0.45 pF showed where it comes from. P1D rose 0.2 to 0.35 ns after PC, and x2 dipped by 2 to 7 % within 0.5 ns of PC and by about 20 % after 1 to 3 ns, as int1's resonator capacitors and their switches joined x2. The minimum-length latch decides in about 1 ns, before most of the dip, and the long latch takes 4 to 8 ns. The gain error is that dip.

x2 is final once P2 has fallen, so the comparators need not wait for P1D. PC is now driven from the node that drives P1, which puts its rise 3.3 ns (fast_cold) to 4.7 ns (tt) ahead of P1D (`clkgen_check`: pc_delay_ns 0.13 ns after P1 at fast_cold). With that clock, quantizer_check gave:

| Comparator | Corner | threshold_error_mv | threshold_cm_error_mv | resolve_ns |
|---|---|---|---|---|
| 12u x 0.5u, latch 4u x 0.4u | tt | 0.5 | 9.5 | 4.85 |
| 12u x 0.5u, latch 4u x 0.4u | fast_cold | 2.0 | 13.0 | 4.69 |
| 12u x 1u, latch 8u x 0.5u | tt | 4.0 | 9.5 | 8.49 |
| 12u x 1u, latch 8u x 0.5u | slow_hot | 2.0 | 4.0 | 9.07 |
| 12u x 1u, latch 8u x 0.5u | slow_cold | 4.0 | 6.5 | 8.56 |
| 12u x 1u, latch 8u x 0.5u | fast_cold | 6.5 | 17.5 | 8.37 |

The last four rows are the resized comparator with PC from P1 (`signoff sim signoff/ricta.toml quantizer_check --samples 0` in a copy of the project with its circuits, schematic, with the breakpoints below at slow_hot, slow_cold and fast_cold). thermometer_errors was 0 in every run. The fast_cold common-mode window is the closest to its 20 mV limit.

## Trip-point row

`signoff sim signoff/ricta.toml trip_points --samples 3` on the same circuits gave worst trips of 10.6 (tt), 15.1 (slow_hot), 13.0 (slow_cold) and 15.0 mV (fast_cold) against the 11.29 mV that the loop script derives for random errors. The random part is near the 4 mV that the limit assumes, but the outer comparators carry a systematic shift at the corners: comparator 0 sits 5 to 15 mV inward at slow_hot and slow_cold in all three samples, and comparators 0 and 6 sit outward at fast_cold. This is the kick of the input devices' gate charge on the x2 lines against that on the taps (see the note on kickback), whose cancellation by the tap capacitors holds near tt only, and it grows with the gate area. The row stays open until that cancellation holds over the corners.

## Runs that stopped

With PC from P1, quantizer_check at fast_cold stopped twice with 'timestep too small', at 35.6 us at node clk (3u x 0.4u input, 4u x 0.4u latch) and at 49.6 us at node xgen.ckb (12u x 1u input), both on the first step into a CLK edge. This is the family of stops found in the whole-modulator run (see the note on the timestep stop), where the kit's PSP without Newton limiting and ngspice's OSDI retry from the last iterate turn one bad solve into a stop. With the same breakpoints before every CLK edge and trtol = 1 as the sdm bench, the 12u x 1u comparator ran through at fast_cold (the table above). The breakpoints went with that comparator and are not in quantizer_check.

## Swing of x2 in the whole modulator

The clean-clone CI run at commit 4949fcc carried the resized comparator and PC from P1 (extracted int1 with mirrored P and N halves). Every row but three passed. int2_swing at 0.5 FS was 0.4933 to 0.6262 V (0.6262 V at fast_cold) and int2_swing_075 at 0.75 FS 0.628 to 0.7875 V at all four corners, against 0.6 V. In the sdm075 run at tt every sample of x2 above 0.6 V fell between 393 and 397 ns after the CLK rise, just after the CLK fall, where PC falls and the comparators precharge, while x2 read 5 ns before each CLK edge peaked at only 0.332 V. The drains of the 12u input devices rise to VDDA through their gate-drain capacitance on the shared x2 lines, a kick ten times that of the 3u x 0.4u devices.

The model's SNDR in that run, on the trip points sampled with the resized comparator, was 77.66 to 79.25 dB over the twelve samples, against 74.79 to 77.68 dB with the present comparator in the run at commit c75a0ec.

A comparator of lower offset therefore needs its input devices isolated from the precharge edge as well (for example a preamplifier, or precharge of the drains through a path that the input gates do not see), and the tap-capacitor cancellation must hold over the corners.

## The preamplifier

The four input devices now sit in a static preamplifier. Each is a follower into its own resistor to VSS, and the signal and reference devices of each side share a resistor load, so dp - dn crosses zero where INP - INN = REFP - REFN. The preamplifier never switches, so the x2 lines see no tail edge. The latch's kick lands on dp and dn, and reaches x2 only through the gate-drain capacitance of a static device. The latch that follows sees almost no input at the trip point, so it needs no degeneration.

With degeneration the gain cannot be high. Each device must stay linear over the 0.27 V that its gate differs from its twin's at the outer thresholds, so its resistor must drop more than that. The load carries the current of two devices and has about 0.5 V of room. So the gain is about V_load / (2 (V_degeneration + n kT/q)), and it comes out below 1. Long, narrow input devices have a higher VGS and need a smaller degeneration drop. That took the gain from 0.54 (12u x 1u) to 0.86 at tt (3u x 8u).

Candidates at tt, each the same three mismatch samples, 21 trip errors (schematic, `signoff sim signoff/ricta.toml trip_points --corner tt --samples 3` in copies of the project with only the comparator changed). The degeneration is 100 kOhm and the loads 146 kOhm, except in the first row (150 and 105 kOhm). The first six rows ran with the bench's clock starting at 300 ns. That left up to 2 mV of the preamplifier's start-up in some decisions, so those rows are less exact than the last three.

| Input devices | Resistor width | Latch input | Regeneration | rms error | Worst |
|---|---|---|---|---|---|
| 12u x 1u | 1u | 20u x 1u | 4u x 0.4u | 5.86 mV | 12.74 mV |
| 2u x 6u | 1u | 20u x 1u | 4u x 0.4u | 4.13 mV | 6.88 mV |
| 2u x 6u | 1u | 20u x 1u | 8u x 0.5u | 3.77 mV | 6.59 mV |
| 2u x 6u | 1u | 40u x 1u | 4u x 0.4u | 3.88 mV | 6.69 mV |
| 2u x 6u | 2u | 20u x 1u | 8u x 0.5u | 3.53 mV | 6.59 mV |
| 3u x 8u | 2u | 20u x 1u | 8u x 0.5u | 3.03 mV | 6.40 mV |
| 2u x 6u | 1u | 20u x 1u | 8u x 0.5u | 3.76 mV | 6.69 mV (600 ns) |
| 3u x 8u | 1u | 20u x 1u | 8u x 0.5u | 3.96 mV | 6.98 mV (600 ns) |
| 3u x 8u | 2u | 20u x 1u | 8u x 0.5u | 2.85 mV | 5.03 mV (600 ns) |
| 3u x 8u | 1u degeneration, 2u loads | 20u x 1u | 8u x 0.5u | 2.94 mV | 5.42 mV (600 ns) |
| 3u x 8u | 1.5u | 20u x 1u | 8u x 0.5u | 3.02 mV | 5.32 mV (600 ns) |
| 3u x 8u | 2u, 50 and 73 kOhm at twice the current | 20u x 1u | 8u x 0.5u | 3.42 mV | 6.88 mV (600 ns) |

In the first candidate, runs with the mismatch of only one group switched on (`mm_ok=0` on the rest, the ladder's mismatch kept) gave these errors:
- the preamplifier devices: 2.16 mV rms
- the resistors: 2.12 mV rms
- the latch: 3.64 mV rms

The kit's resistor mismatch has a width term. Over 30 instances, rppd of 1u x 384u spread by 0.10 % and 2u x 768u by 0.04 %. The loads count most, because their error reaches x2 divided by the gain. So the circuit has 2u loads and 1u degeneration: 2.94 mV rms against 2.85 mV with every resistor 2u wide, for 43 % less resistor area. The seven comparators' 42 resistors are about 42,100 um2 of device area.

The trip-point bench held CLK low until 300 ns, 100 ns after the supply ramp. At a fixed input, the preamplifier's outputs still moved by 2 mV after that, because they settle with about 30 ns. A sample whose outputs had not settled gave +9.6, +9.6 and -9.6 mV on comparators 1, 2 and 6, against 6.2, 7.0 and -6.1 mV with a later start. The bench now starts CLK at 600 ns, and a sample takes 42 to 58 s.

The circuit (3u x 8u, 1u degeneration, 2u loads), at every corner:
- trip_points with three samples: worst trips of 5.23, 4.54 and 5.42 mV (tt), 6.20, 5.03 and 5.62 (slow_hot), 5.23, 4.64 and 4.35 (slow_cold), and 4.83, 4.15 and 5.13 mV (fast_cold), against 11.29 mV. The rms error is 2.76 to 3.24 mV a corner and 2.93 mV over all 84 trips, and the mean error is within 0.07 mV of zero at every corner, so no systematic shift remains. Each sample took 42 to 58 s.
- quantizer_check at nominal matching, run with the 2u degeneration resistors (the same resistances): threshold_error_mv 2.0 / 2.0 / 0.5 / 0.5, threshold_cm_error_mv 2.0 / 2.0 / 6.5 / 4.0 (tt / slow_hot / slow_cold / fast_cold), and no thermometer errors, about 12 minutes a corner.

These figures come from the schematic, run on this tree before it was committed. The clean-clone CI run at commit 0b77e73 gave the same trip errors (the samples have fixed seeds), and quantizer_check on the committed circuit gave threshold_error_mv 2.0 / 2.0 / 0.5 / 0.5 and threshold_cm_error_mv 2.0 / 2.0 / 6.5 / 4.0.

## The modulator with the new comparator

In the clean-clone CI run at commit 0b77e73, every row passed at every corner (extracted int1, the other blocks schematic):
- int2_swing_075 was 0.381 to 0.411 V, against 0.427 to 0.472 V with the old comparator in the run at commit 7445af0. int2_swing was 0.318 to 0.331 V. The kick that had put x2 over 0.6 V is gone.
- The model's SNDR at 0.75 FS, on each sample's measured trip points, was 77.90 to 79.08 dB over the twelve samples, against 75.57 to 78.75 dB. The 78 dB stretch row is met in 11 of 12.
- The supply current at tt rose from 209.9 to 270.6 uA with the preamplifiers.
- The preamplifier's gates load x2. ota2's phase margin fell from 70.1 to 75.5 deg to 62.3 to 68.9 deg (62.3 at fast_cold, against 55).
- int1_swing at 0.5 FS rose from 0.41 to 0.45 V to 0.52 to 0.53 V. At tt the peak is a transient in the first nanoseconds of P2 after the loop has taken code 7. That code did not occur in the 200 window cycles of the old run, and occurred 3 times in the new one. x1 at the end of each phase peaks at 0.356 V, against 0.357 V before (read from the sdm waveforms of both CI runs at tt).
