# First integrator extracted in the loop benches

`signoff/ricta.toml` gives ota1 and int1_sc their layouts (`layout = "build/layout/{cell}.gds"` and `parasitics = "c"` on both cells, and `schematic = "build/layout/int1_sc.sp"` on int1_sc, the copy without the wire estimate). Every bench that instantiates either cell, `sdm` and `sdm075` included, then simulates the extracted netlist, which carries the drawn wiring in place of the `cparasitic` estimate. The benches take the extraction with its fingers merged (`extracted = "build/merged/{cell}.spice"`, below). The figures in the tables that follow come from a configuration copy in `build/` that had only the layout keys, so they are on Magic's netlist with every finger apart.

The models configuration has no drawn group, so it runs neither DRC nor LVS. The netgen match is part of the extraction and takes about 2 s for both cells. DRC and the LVS verdict stay with `signoff/int1.toml`.

## Held operating point

The loop and noise benches hold the summing nodes and the CMFB nets of both integrators through 10 MOhm. With every hold a fixed source, both OTAs ran open loop in every op of the preset and of the held operating point. The differential output of an OTA is then its DC gain (2300 for ota1 at slow_cold) times the summing-node difference, and that difference is set through 10 MOhm. ngspice resolves node voltages to 1 uV (vntol) and branch currents to 1 pA (abstol, 10 uV across a hold), so x1p - x1n is fixed only to a few millivolts, while its own convergence test asks for 60 uV. Each op converged or not by chance, and already on the schematic every preset op needed gmin stepping.

At slow_cold on the extracted cells the first op that failed was op 7 of the first CMFB bisection (CMFB holds 0.477344 and 0.469531 V). It is the first op with both outputs inside their linear range (x1 at 0.66 V and x2 at 0.49 V on the schematic). Dynamic gmin, true gmin and source stepping failed, and the 10 us transient op that ngspice falls back to left x2 with 88 mV of difference, sum2p at 0.621 V against its 0.700 V hold and cmfb2 5 mV under its hold. The int2 bisection then followed that point. In the whole run 27 ops fell back, the settling transient started from the wrong preset and ended with the summing nodes at 0.823 V (int1) and 0.875 V (int2), and the check refused the held op.

We ran that one op alone, at the same holds, on several netlists:

| Netlist, at op 7 of the preset (slow_cold) | Result | Time (s) |
|---|---|---|
| Schematic ota1 and int1_sc | converged | 2.5 |
| Extracted ota1 and int1_sc, as the first op | converged | 7.8 to 8.1 |
| Extracted ota1 and int1_sc, after ops 1 to 6 of the preset | transient op | 12 |
| Schematic ota1, extracted int1_sc | transient op | 12 |
| Same, CMFB hold of int2 at 0.45 V (x2 at the rail) | converged | 1.7 |
| Same, CMFB hold of int1 at 0.45 V (x1 at the rail) | converged | 6.6 |
| Same, CMFB holds closed through VBN + output common mode - VCM | transient op | 13 |
| Same, summing-node difference closed by a servo on x1p - x1n and x2p - x2n | converged | 1.6 |

Only the differential servo made the op converge reliably, and x1p - x1n came out at -1.9 to +0.9 mV across the converged runs at the same holds. The extracted netlists do not change the DC circuit beyond that noise level. int1_sc differs from its schematic only in the top-plate switches (16 fingers of 10 um in place of four 40 um devices), 34 dummy MIM units and 1,098 capacitors, and ota1 in its fingers, dummies and segmented resistors. No node of either cell floats at DC. The one node held by leakage alone is ENTX in the int1_sc enable logic (P1D and TEST both low), which the schematic has too, and tying it through 1 GOhm did not stop the fallbacks.

## Servo holds

`benches/p2_network.inc` keeps the P summing-node holds as sources and drives the N summing-node and CMFB holds from servos. Each servo is a 1 uS transconductance into 1 F with a 1 TOhm leak, so its error is zero at DC (within 1 uV) and its gain from error to hold is 1.6e-8 at 10 Hz and falls from there. The AC, noise and 2.4 to 3.2 us transient analyses therefore see fixed holds.

| Hold | Error driven to zero |
|---|---|
| N summing node (offset from P) | x1p - x1n less vdmt |
| CMFB net | output common mode less CMFB, less vcmt and vcmw (VCM - VBN) |

- The preset (`p2_preset.inc`) uses vdmt = 0, vcmt = 0 and vcmw = 1, which nulls each output and puts it VCM - VBN above its CMFB net, as the bisection did. It takes two ops in place of 73.
- The held operating point (`p2_held_op.inc`) sets vdmt and vcmt from the transient and vcmw = 0, so each output difference and each output common mode less CMFB match the transient. It corrects the P summing-node holds twice for the gate leakage, in three ops. The check against the transient (20 mV) is unchanged.
- Keeping CMFB in the common-mode error gives the op a slope when an output sits at a rail. With the output common mode alone the held op at slow_cold failed again.

After the change no op of the four benches falls back to a transient op at any corner, on either netlist. On the schematic the figures agree with the fixed holds within 0.02 degrees (ota1_loop at tt, 74.586 against 74.575 degrees, at slow_cold, 92.137 against 92.130 degrees, and ota2_loop at tt, 73.584 degrees in both), so the tables in the other notes stand. int1_settle at tt still ends with x1 2.87 mV above VCM (schematic), as it did with the bisection.

## Nulling-resistor noise check

`noise.sp` confirms from a device summary that the OTA's own nulling resistor contributes noise. The extraction numbers the devices of ota1 anew, so `benches/nulling_resistor.py` finds the rppd from x1 to zp in the run's `cells.spice` (xr3 on the schematic, x80 on the extracted ota1) and reads its density from the summary that the deck writes. The density is 0.344 nV/rtHz (schematic) and 0.354 nV/rtHz (extracted) at tt.

## Results

Schematic figures are from `signoff sim signoff/ricta.toml BENCH --corner CORNER` and extracted figures from `signoff sim build/ricta_extracted.toml BENCH --corner CORNER`, both with the benches of commit 01a9c9d (later commits change only comments), one bench at a time in each of two clones. Wall times are with the other cores busy. signoff marks the extracted rows "schematic" in `values.csv`, because the other cells of each bench have no layout, while the `cells.spice` of each run holds the extracted ota1 and int1_sc.

| Bench, figure | Corner | Schematic | Extracted | Wall time (s), schematic / extracted |
|---|---|---|---|---|
| ota1_loop, pm_dm_deg / pm_cm_deg | tt | 74.59 / 120.80 | 66.34 / 119.82 | 34 / 44 |
| ota1_loop | slow_hot | 77.77 / 120.27 | 68.97 / 119.39 | 27 / 40 |
| ota1_loop | slow_cold | 92.14 / 123.93 | 70.74 / 122.66 | 30 / 46 |
| ota1_loop | fast_cold | 70.79 / 120.32 | 62.76 / 119.26 | 39 / 43 |
| int1_settle, settle_ns | tt | 85.5 | 106.3 | 49 / 65 |
| int1_settle | slow_hot | 121.1 | 132.1 | 47 / 61 |
| int1_settle | slow_cold | 166.6 | 109.6 | 45 / 78 |
| int1_settle | fast_cold | 62.1 | 99.5 | 53 / 77 |
| noise, input_uvrms | tt | 23.09 | 22.78 | 27 / 50 |
| noise | slow_hot | 26.23 | 24.76 | 23 / 43 |
| noise | slow_cold | 24.83 | 20.50 | 30 / 39 |
| noise | fast_cold | 20.88 | 21.19 | 37 / 59 |
| ota2_loop, pm_dm_deg / pm_cm_deg | tt | 73.58 / 122.06 | 72.31 / 120.91 | 25 / 45 |
| ota2_loop | slow_hot | 75.68 / 120.73 | 74.58 / 119.68 | 23 / 67 |
| ota2_loop | slow_cold | 76.66 / 124.70 | 75.40 / 123.53 | 38 / 43 |
| ota2_loop | fast_cold | 71.31 / 122.74 | 69.84 / 121.48 | 35 / 53 |

Every figure meets its limit on the extracted cells. The drawn wiring lowers the ota1 differential margin by 8 to 21 degrees, the least at 62.8 degrees (fast_cold) against 55. int1 settles 11 to 37 ns slower at tt, slow_hot and fast_cold, and 57 ns faster at slow_cold. There the schematic has its largest margin (92 degrees) and a slow tail, which the extracted loop at 71 degrees does not have. The extracted x1 also sits about 20 mV higher in the long P2 at slow_cold and ends 11.7 mV above VCM (1.9 mV on the schematic), from the same decks run directly with a waveform dump. ota2 loses about 1.2 degrees, because the drawn int1_sc adds 87 and 62 fF of wiring on x2p and x2n.

## Run time

The 16 runs above took 560 s on the schematic and 851 s on the extracted cells. With the fixed holds the same benches took five to seven times as long on the extracted cells, almost all of it in the ops:

| Run | Schematic (s) | Extracted (s) |
|---|---|---|
| ota1_loop at tt, fixed holds, wall | 139 | 955 (no value) |
| ota1_loop at tt, fixed holds, op time | 118 | 907 |
| ota1_loop at slow_cold, fixed holds, wall | 160 | 844 (no value) |
| First 11 preset ops at slow_cold, fixed holds, one ngspice run | 16 | 70 |
| ota1_loop at tt, servo holds, wall | 34 | 44 |
| ota1_loop at tt, servo holds, op time | 9.8 | 7.4 |
| ota1_loop at tt, servo holds, transient time | 27.1 | 32.4 |
| ota1_loop at slow_cold, servo holds, wall | 30 | 46 |
| ota1_loop at slow_cold, servo holds, op time | 5.4 | 5.4 |
| noise at tt, servo holds, op and noise time | 4.9 | 5.0 |
| int1_settle at tt, servo holds, op time | 5.2 | 4.7 |
| int1_settle at tt, servo holds, transient time | 35.4 | 65.6 |

Op time is the total analysis time of `rusage all` less the transient and AC time. The fixed-hold rows at tt come from `signoff sim` with the benches of commit 77aa570 and `rusage all` added to `ota1_loop.sp`, and the servo rows from the decks of the runs above, run directly with ngspice. With the committed fixed holds the extracted ota1_loop also fails its check at tt (x1 164 mV off the transient after 13 transient-op fallbacks). The extracted cells now cost 20 to 30 % more transient time in ota1_loop and nearly twice the transient time in noise and int1_settle, and the ops cost the same on both netlists.

## Whole modulator on the extracted cells

`signoff sim build/ricta_extracted.toml sdm075 --corner tt` (the configuration copy with the layout keys, on the circuits and benches of commit 86bebcb, ten runs on 8 cores) ran through at 0.75 FS DC: mean error 0.1429 % of FS, int1 peak 0.568 V against 0.555 V on the schematic, int2 peak 0.456 V against 0.486 V, start-up 10.6 mV, supply 209.4 uA. It took 38 minutes and 117,154 time points, against 29 minutes and 117,999 points on the schematic with eight runs on 8 cores. The sdm bench and the other corners have not run on the extracted cells.

## Merged fingers

Magic extracts every finger of a multi-finger device as its own instance, so the drawn ota1 holds 128 PSP instances (22 of them dummies with all four terminals on one rail) against 11 on its schematic, and int1_sc holds 134 against 122. `tools/merge_fingers.py` reads Magic's netlist (`signoff extract signoff/int1.toml`) and writes one instance a device. Fingers merge when they share model, length, gate, bulk and the pair of drain and source nets. The merged instance takes the summed width, the number of fingers as `ng` and the summed junction areas and perimeters, each finger's turned to the merged device's drain and source. Inert dummies (a MOS with all terminals on one net, a MIM with both plates on one net) are dropped. Every wiring capacitor is kept, so the merged netlist holds all of Magic's capacitance (944.6 fF in ota1, 3983.0 fF in int1_sc). `make layout` writes it to `build/merged/`, and signoff checks that it matches the schematic before the benches use it.

The merge leaves ota1 with 11 instances and int1_sc with 122, exactly the device count of the schematics. We ran the first 30 cycles of the sdm deck at tt (tran to 33.44 us, `rusage all`) on the three netlists side by side, from the decks that `signoff sim signoff/ricta.toml sdm --corner tt` writes, with and without `--schematic` and with a copy of the configuration without the `extracted` keys:

| Netlist of ota1 and int1_sc | Accepted / rejected points | Iterations | Analysis time (s) | Device load time (s) |
|---|---|---|---|---|
| Schematic | 25,266 / 8,229 | 111,187 | 620 | 539 |
| Magic's extraction, every finger apart | 25,769 / 8,453 | 111,859 | 763 | 641 |
| Extraction with merged fingers | 25,770 / 8,246 | 111,218 | 650 | 544 |

The run on Magic's netlist costs 23 % more than the schematic, and the merged netlist 4.7 %, with the same points and iterations. The load time follows the PSP instance count, and the 1,306 wiring capacitors add little.

`signoff sim signoff/ricta.toml ota1_loop int1_settle noise ota2_loop switches --corner tt` on the merged netlist gave ota1_pm_dm 66.91 deg, ota1_pm_cm 118.25 deg, int1_settling 104.9 ns, input noise 22.79 uV and ota2_pm_dm 72.31 deg, against 66.34, 119.82 deg, 106.3 ns, 22.78 uV and 72.31 deg on Magic's netlist in the table above.

## Sign-off run on the merged netlist

The clean-clone `.ci/run` at commit 2a4affe ran every bench of `signoff/ricta.toml` on the merged extraction of ota1 and int1_sc at the four corners, with CLK held low through the supply ramp of the sdm benches. Every row met its limit except one mismatch sample of int1_cm_mismatch:

| Row | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| ota1_gain (dB) | 67.99 | 63.92 | 67.18 | 71.72 |
| ota1_pm_dm / ota1_pm_cm (deg) | 66.91 / 118.25 | 69.51 / 117.95 | 71.38 / 121.47 | 63.38 / 117.48 |
| ota2_pm_dm / ota2_pm_cm (deg) | 72.31 / 120.91 | 74.58 / 119.68 | 75.40 / 123.53 | 69.84 / 121.48 |
| int1_settling (ns) | 104.9 | 130.0 | 77.0 | 84.8 |
| input_noise (uV) | 22.79 | 24.77 | 20.51 | 21.20 |
| sdm mean error (% of FS) | 0 | 0 | 0.1429 | 0 |
| sdm int1 / int2 peak (V) | 0.4288 / 0.3361 | 0.4354 / 0.3283 | 0.5311 / 0.3769 | 0.4119 / 0.3602 |
| sdm start-up (mV) | 11.26 | 10.65 | 8.60 | 25.48 |
| sdm test-mode mean (% of FS) | 0 | 1.4286 | 1.4286 | 0 |
| sdm supply (uA) | 210.16 | 206.65 | 197.92 | 214.77 |
| sdm075 mean error (% of FS) | 0.1429 | 0.1429 | 0.4286 | 0.1429 |
| sdm075 int1 / int2 peak (V) | 0.5633 / 0.4519 | 0.5744 / 0.4500 | 0.5667 / 0.4337 | 0.5542 / 0.4641 |
| sdm run time (min) / points a cycle | 69 / 687 | 70 / 664 | 73 / 692 | 75 / 716 |
| sdm075 run time (min) / points a cycle | 34 / 694 | 32 / 667 | 34 / 702 | 36 / 723 |

The ota1 offset at the input under mismatch was 0.09 to 0.71 mV over the twelve samples. int1_cm_mismatch gave 0.4 to 4.6 mV in eleven samples and 88.5 mV in sample 1 at slow_cold, where int1_settle also read 604 ns. Rerun directly, that deck's preset op (gmin stepping) put both int1 summing nodes at 0.206 V against their 0.7 V holds through 10 MOhm, with x1 at 0.466 V and cmfb1 at 0.345 V, where sample 2 starts at 0.700, 0.603 and 0.479 V. The `.nodeset` of 0.7 V on the summing nodes did not move it. From that start x1's common mode goes from -134 mV at 30 ns to +219 mV at 810 ns and sits near 88 mV through the last 600 ns of the long P2, because the refresh removes only part of a CMFB charge error a cycle. The figure therefore comes from a second DC solution of the held preset under this draw, and int1_settle has no check on its summing nodes after the preset, as the loop benches have on their held op. The differential hold is now bounded and the preset checked (note 'Preset op with a second solution under a mismatch draw'); the same sample then reads -1.2 mV and 76.3 ns.

The sdm int1 peak at slow_cold rose to 0.531 V at 0.5 FS (0.394 V on the schematic at 40b5a76). That run is the first with CLK held through the ramp as well as the extracted cells, so the two causes are not separated.
