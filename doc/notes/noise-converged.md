# A converged noise estimate

## Failure

The `noise` bench integrated the differential summing-node noise of int1 from 20 kHz to a fixed 100 MHz and divided it by sqrt(OSR) as the sampled OTA term. That integral had not converged. On the schematic at slow_cold the summing-node spectrum is flat near 10 to 12 nV/rtHz from 10 to 100 MHz, and the same deck gave input_uvrms 24.8, 34.2 and 38.8 uV with the upper frequency at 100 MHz, 1 GHz and 10 GHz, against the 30 uV limit (figures of the design review). On the extracted int1 at slow_cold the differential summing-node noise from 20 kHz, every device, came to 75.4, 96.9 and 113.5 uV rms at the same three upper frequencies (a probe deck, not kept). The extracted figure was lower only because each extracted summing node carries about 0.4 pF against the 20 fF estimate of the schematic.

## Cause

The summing node is the wrong quantity to sample. What P2 leaves behind is the charge on Ci, which is Ci times x1 against the summing node, and the closed loop limits its bandwidth. The summing node on its own follows ota1's output stage through Ci up to where the small summing-node capacitance and the P2 switch roll it off, which on the schematic lies beyond 1 GHz.

A device summary at 50 MHz names the devices of the floor (the deck prints them, shares of the summing-node noise power):

| Netlist, corner | Density | Largest devices |
|---|---|---|
| schematic, slow_cold | 11.6 nV/rtHz | ota1 output PMOS xm5, xm6 17.8 % each; nulling resistors xr3, xr4 10.4 % each; ota1 sinks xm7, xm8 7.5 % each |
| schematic, tt | 7.8 nV/rtHz | ota1 output PMOS xm5, xm6 15.3 / 15.2 %; P2 top-plate switches xmtsn, xmtsp 14.2 / 14.1 %; nulling resistors 8.3 % each |
| extracted int1, tt | 5.8 nV/rtHz | ota1 output PMOS (xm0, xm4 after merging) 19.0 / 18.7 %; nulling resistors (x80, x117) 9.3 % each; ota1 NMOS xm7, xm5 7.7 / 7.6 % |
| extracted int1, slow_cold | 5.8 nV/rtHz | ota1 output PMOS 16.8 / 16.6 %; nulling resistors 8.9 / 8.8 %; int1 P2 switches xm33, xm2 8.6 % each |

So the floor is ota1's second stage (its output PMOS and the nulling resistor) seen through Ci, not chiefly the P2 switches that the review suspected; the switches make a seventh of it at tt on the schematic and less elsewhere. (Schematic figures from the runs with the raised wire estimates below.)

## Fix

`benches/noise.sp` counts every source once:

- kT/C of int1, both phases, computed as 4kT/(Cs OSR) with Cs = 3.5 pF: the thermal noise of every switch.
- OTA in band: the summing-node difference from 10 Hz to 20 kHz, summed over ota1 and its bias only, times (Cs + Cp)/Cs from the measured beta.
- OTA sampled: the noise of x1 against the summing node (a B source `held`, which adds no noise), summed over ota1 and its bias only, from 20 kHz to 10 GHz, times Ci/Cs = 20/7, divided by sqrt(OSR) because it is sampled once a cycle and folds over fs/2. The bench also integrates it to 1 GHz and prints no input_uvrms, with an error, if the two differ by 2 % or more. It counts the Cp share of the charge on Ci as well, which returns in P1, so it leans high by up to Cp/Cs.

The per-device sums come from ngspice's device summaries through `benches/noise_terms.py`, which integrates each device's density with ngspice's own power-law rule and checks its sum of every device against ngspice's integrated total within 1 %. ngspice's own integrated per-device figures are not used: on this circuit they add to many times the total. The script has its own tests (`tests/test_noise_terms.py`: flat, 1/f and first-order spectra with known integrals, an upper frequency inside an interval, devices chosen by prefix, the floor's largest device first, an integral off ngspice's total, and missing, truncated, complex or garbled files, which fail). The bench also prints the held term summed over every device (switches included) to show what counting them twice would add.

The summing-node wire estimates of the undrawn integrators follow the drawn int1 (`circuits/int1_sc.sp`, `circuits/int2_sc.sp`, ESTIMATED WIRING): the int1_sc schematic takes the extracted values (65 fF to VSS on each summing node, 160 fF between SUMP and SUMN, 142 fF from each summing node to its output), and int2_sc takes them scaled by its plate area (866 against 9020 um2, 0.096): 10 fF to VSS kept, 15 fF between the summing nodes and 14 fF to each output.

## Figures

input_uvrms in uV, tt / slow_hot / slow_cold / fast_cold.

| Method, netlist | Run | input_uvrms | sampled term | moved 1 to 10 GHz |
|---|---|---|---|---|
| old (to 100 MHz), schematic | clean-clone CI run at commit 40b5a76 | 23.09 / 26.23 / 24.83 / 20.88 | 17.8 / 20.3 / 20.8 / 16.2 | not measured |
| old (to 100 MHz), extracted int1 | clean-clone CI run at commit 2a4affe | 22.79 / 24.77 / 20.51 / 21.20 | | not measured |
| new, schematic with the drawn wire loads | `signoff sim signoff/ricta.toml noise -D int1_schematic=circuits/int1_sc.sp --schematic` on the tree of commit 8de8f9f | 23.67 / 24.78 / 17.92 / 22.89 | 18.21 / 17.92 / 11.27 / 18.52 | 0.59 / 0.59 / 1.09 / 0.60 % |
| new, extracted int1 | `signoff sim signoff/ricta.toml noise` on the same tree, and the clean-clone CI run at commit 8de8f9f to the printed digits | 24.79 / 26.26 / 21.71 / 23.72 | 19.73 / 20.10 / 16.77 / 19.57 | 0.64 / 0.61 / 0.62 / 0.66 % |

Terms of the new extracted run: kT/C 12.17 / 13.29 / 11.17 / 11.17 uV, OTA in band 8.79 / 10.45 / 8.08 / 7.40 uV, sampled to 1 GHz 19.60 / 19.97 / 16.67 / 19.44 uV, held summed over every device 20.27 / 20.71 / 17.40 / 20.06 uV, beta 0.713 / 0.715 / 0.715 / 0.710. On the schematic the in-band term is 8.99 / 10.78 / 8.31 / 7.49 uV and beta 0.708 / 0.709 / 0.709 / 0.707.

The sound estimate meets the 30 uV limit at every corner on both netlists, with 3.7 uV of margin at slow_hot on the extracted int1; no circuit change was needed. One schematic run at slow_cold without the raised wire estimates gave 16.69 uV with the sampled term moving 1.70 % from 1 to 10 GHz: the small summing node lets more of the output stage's noise through above 1 GHz and that is still inside the 2 % test.

The int2 benches on the new int2_sc estimate (`signoff sim signoff/ricta.toml ota2_loop int1_settle`, extracted int1): ota2_pm_dm 72.09 / 74.35 / 75.13 / 69.61 deg against 72.31 / 74.58 / 75.40 / 69.84 before, ota2_pm_cm 120.82 / 119.59 / 123.43 / 121.39 deg against 120.91 / 119.68 / 123.53 / 121.48, int1_settling 104.9 / 130.0 / 77.0 / 84.8 ns unchanged, int1_cm_mismatch at most 5.46 mV over the twelve samples.
