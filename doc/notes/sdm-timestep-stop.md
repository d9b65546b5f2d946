# Whole-modulator run: the 'timestep too small' stop

The sdm run stopped now and then with 'timestep too small', always at a CLK edge or a few nanoseconds after one, where P1D, P2D and PC switch. Newton then failed at every step size down to 1e-20 s. The node that ngspice names (vrefp) is only the first unconverged node in its own order. The cause is one failed or rejected Newton solve at a regenerative node, which the kit's PSP and ngspice's OSDI retry cannot recover from. The sdm bench now keeps the step short as each CLK edge arrives and tightens the truncation-error tolerance (trtol = 1), and every run with that setting has gone through.

## How the stop happens

We built a small preload probe (`tools/osdi_probe.c`, `make probe`) that wraps the evaluation of every OSDI instance and prints each new time point and every instance whose Newton iterate puts a terminal above a given voltage. It only reads, and a run with it follows the same trajectory and stops at the same time as without it. Three stopping runs were traced with it.

| Run | Stop | Failing step | Where the iterates leave the rails |
|---|---|---|---|
| tt, -0.75 FS, reltol = 1e-3 | 11.958 us, 4.7 ns after a CLK fall | a 1.0 ns step across P1D and PC falling ended after 15 iterations, well inside the iteration limit, so it converged and was rejected for its truncation error; the retry 0.45 ns later than the last accepted point diverged | comparators, front latch and output buffers, up to 4e8 V |
| tt, 0.75 FS sine, reltol = 1e-3, supply ramp | 5.356 us | a 0.67 ns step while the comparators regenerate slowly at 0.64 V supply | comparators, op, on, sp, sn and tail, 5 to 18 V |
| tt, 0.5 FS, reltol = 1e-3, trtol = 1 | 23.281 us, at a CLK rise | the first step after the CLK breakpoint, 1 ns across the whole CLK ramp, after a 9.8 ns step | clkgen P2 path (NOR gate, a2, P2 driver, P2D delay chain), 5 to 50 V, oscillating for 40 iterations |
| slow_cold, 0.5 FS, reltol = 1e-3, breakpoint grid | 39.688 us, at a CLK rise | the first step after the CLK breakpoint, only 0.1 ns, after a 4.9 ns step | the same clkgen P2 path, up to 113 V, then int2's OTA and CMFB switches |

Two facts turn one bad Newton solve into a stop.

- PSP 103 as compiled for ngspice has no Newton limiting. The kit's Verilog-A source contains no `$limit`, so a MOSFET's terminal voltages may move by any amount between iterations, unlike the built-in models with their own voltage limiting. Regenerative nodes (the comparator latches and the clkgen's cross-coupled phase gates) are where a large step lets the iterates run away.
- ngspice evaluates OSDI devices at the last iterate on every try (read in the source of ngspice's OSDI load routine, which hands the models the last iterate in every mode). Built-in devices extrapolate from the accepted states when a step is retried, but an OSDI device starts a retried step from where the failed or rejected solve ended. Once the iterates have left the rails, every smaller step starts there and fails too.

The second fact also explains why the stop is so sensitive to the trajectory and why no tolerance removed it: a single failed or rejected solve at a regenerative event is enough, and any change to the deck moves where that happens.

## What was tried

Each run is the sdm deck run directly in ngspice, with only the change named. Points are accepted time points a clock cycle, including the supply ramp.

| Change | Runs | Result | Points a cycle |
|---|---|---|---|
| none (reltol = 1e-4, sign-off settings) | 4 corners, 0.5 FS | 3 through 205 us, fast_cold stopped at 63.9 us | 687 |
| reltol = 1e-3 | 0.5, -0.75 FS DC, 0.75 FS sine | all stopped within 80 us | 310 |
| gmin = 1e-11, rshunt = 1e12, method = trap, ideal resistors, MIM without series resistor | 0.5 FS and others | each moved the stop | |
| reltol = 1e-3, itl4 = 100, KLU, pivrel = 1e-2, bypass = 0 | -0.75 FS | itl4, pivrel and bypass stopped at the same 11.958 us, KLU at 20.9 us | |
| reltol = 1e-3, breakpoints every 2 ns from 2 to 16 ns after each CLK edge | 0.5, +-0.75 FS DC, sine, 100 us | +-0.75 FS through, 0.5 FS and sine stopped at 62.7 and 63.9 us | 354 |
| reltol = 1e-3, breakpoints every 0.5 ns from 1 to 17 ns after each CLK edge | 0.5 FS, sine | 0.5 FS through 100 us, sine stopped in the ramp at 5.36 us | 541 |
| reltol = 1e-3, chgtol = 1e-16 | -0.75, 0.5 FS | -0.75 FS through 30 us, 0.5 FS stopped at 23.28 us | 640 |
| reltol = 1e-3, trtol = 1 | 0.5, +-0.75 FS DC, sine, 100 us | +-0.75 FS and sine through, 0.5 FS stopped at 23.28 us | 608 |
| reltol = 1e-3, default abstol and vntol, breakpoints every 0.1 ns on the CLK ramps and every 0.5 ns to 20 ns after each edge (60 ns in the ramp) | 4 corners at 0.5 FS, tt at +-0.75 FS and sine, 205 us | the sine ran through, every other run stopped at a CLK rise (tt 74.8 us, slow_hot 115.5 us, slow_cold 39.7 us, fast_cold 126.4 us, -0.75 FS 189.7 us, +0.75 FS 202.2 us) | 690 |
| reltol = 1e-3, default abstol and vntol, breakpoints 2, 1, 0.7 and 0.2 ns before each CLK edge | 4 corners at 0.5 FS, tt at -0.75 FS and sine, 205 us | no stop at a CLK edge; stops at PC edges (tt 59.6 us, slow_hot 11.2 us, slow_cold 15.5 us, fast_cold 33.8 us, sine 58.1 us); -0.75 FS was stopped unfinished | |
| reltol = 1e-3, trtol = 1 and the breakpoints before each CLK edge | 0.5 FS at every corner, and -0.75 FS, +0.75 FS and a 0.75 FS sine at tt, 205 us each (a 100 us tt run before) | all eight through (trtol = 1 alone stopped the tt run at a CLK rise) | 641 to 698 |

The stops at a CLK rise after a long quiet step happened even with a 0.1 ns first step, but breakpoints just before each CLK edge, which keep the step short as the edge arrives, removed that family in every run. The stops at the PC edges (the comparators deciding and being precharged) remain, and trtol = 1 removed them in three of four runs. The combination of both ran through once, at about the point count of the sign-off settings, so it would make the run robust but not faster. Why the first step after a long step fails in a circuit that has not yet started to switch is still open.

The slow_cold run with that combination gave, against the sign-off run at the same corner (reltol = 1e-4, schematic): mean error 0.0000 % against 0.1429 % (one code step of the window), int1 peak 0.4134 V against 0.4081 V, int2 peak 0.4621 V against 0.4521 V, start-up 8.608 mV against 8.650 mV, supply 199.22 uA against 199.21 uA, and test-mode mean 0.0000 % against 1.4286 %. The int2 peak differs by 2.2 %, just over the 2 % we allow for a chaotic bitstream. It took 4.45 Newton iterations a point.

The fast_cold run with the same combination is the first whole sdm run at that corner: mean error 0.0000 %, int1 peak 0.3968 V, int2 peak 0.4909 V, start-up 22.361 mV, supply 216.63 uA and test-mode mean 1.4286 % (deck run directly in ngspice, schematic, 183,664 points, 4.48 iterations a point). At tt and slow_hot the same setting matched the sign-off run within the bounds we set for a chaotic bitstream (the same mean, peaks within 1.0 %, supply within 0.01 %):

| Corner | Mean error | int1 peak | int2 peak | Start-up | Supply | Test-mode mean |
|---|---|---|---|---|---|---|
| tt | 0.0000 % | 0.4096 V | 0.4761 V | 9.709 mV | 211.72 uA | 0.0000 % |
| slow_hot | 0.0000 % | 0.4232 V | 0.4606 V | 10.913 mV | 207.95 uA | 0.0000 % |

At tt with -0.75 FS, +0.75 FS and the 0.75 FS sine the bitstream means of the DC inputs were -0.749 and +0.750 of FS, int1 peaked at 0.550, 0.553 and 0.552 V and int2 at 0.619, 0.625 and 0.613 V. So int2 goes above 0.6 V at 0.75 FS, as the design review found (DR15).

## The fix in the bench

The sdm bench carries the combination above: breakpoints 2, 1, 0.7, 0.2 and 0.1 ns before every CLK edge (two pulse sources that drive nothing), trtol = 1 and reltol = 1e-3, with the deck's abstol = 1e-10, vntol = 1e-5 and itl4 = 40. The bench's own `.option` line comes after the configuration's, so it overrides reltol = 1e-4 for this bench alone. `signoff sim signoff/ricta.toml sdm --corner C` then ran all four corners through at 0.5 FS (schematic, with the clkgen of that time, four runs side by side with two helpers' benches on 8 cores):

| Corner | Mean error | int1 peak | int2 peak | Start-up | Supply | Test-mode mean | Points a cycle | Wall time |
|---|---|---|---|---|---|---|---|---|
| tt | 0.0000 % | 0.4096 V | 0.4761 V | 9.709 mV | 211.72 uA | 0.0000 % | 674 | 48.8 min |
| slow_hot | 0.0000 % | 0.4232 V | 0.4605 V | 10.913 mV | 207.95 uA | 0.0000 % | 641 | 45.9 min |
| slow_cold | 0.0000 % | 0.4134 V | 0.4622 V | 8.608 mV | 199.22 uA | 0.0000 % | 668 | 48.7 min |
| fast_cold | 0.0000 % | 0.3968 V | 0.4908 V | 22.360 mV | 216.63 uA | 1.4286 % | 698 | 52.3 min |

Against the sign-off settings at the same corners (reltol = 1e-4, the earlier table) the mean agrees within one code step of the window, the peaks within 2.2 % and the supply within 0.01 %. The bitstream is chaotic, so no closer agreement is expected.

With the larger P2D driver and the degenerated comparator, the same bench again ran all four corners through (`signoff sim signoff/ricta.toml sdm --corner C` at commit 8ccac1f, schematic, four runs side by side with four more sdm runs on 8 cores):

| Corner | Mean error | int1 peak | int2 peak | Start-up | Supply | Test-mode mean | Points a cycle | Wall time |
|---|---|---|---|---|---|---|---|---|
| tt | 0.1429 % | 0.4090 V | 0.4818 V | 9.867 mV | 211.77 uA | 1.4286 % | 673 | 53.1 min |
| slow_hot | 0.1429 % | 0.4255 V | 0.4532 V | 10.868 mV | 208.05 uA | 0.0000 % | 639 | 50.1 min |
| slow_cold | 0.0000 % | 0.4129 V | 0.4521 V | 8.625 mV | 199.27 uA | 0.0000 % | 668 | 53.8 min |
| fast_cold | 0.0000 % | 0.4004 V | 0.5117 V | 22.229 mV | 216.70 uA | 0.0000 % | 700 | 56.0 min |

The input is now a parameter of the bench (level, and sine_hz for a sine of that peak), and `make sdm_inputs` runs DC inputs of both signs to 0.75 FS and sines at each corner and writes what signoff prints to doc/sdm-inputs/.

## Clock held through the supply ramp

With ota1 and int1_sc taken from their extraction, `make sdm_inputs` at commit a7580da (16 runs, DC and sines of -0.75 and +0.75 FS at the four corners, side by side on 8 cores) stopped once: slow_cold at +0.75 FS DC with TEST high stopped at 6.183 us, in the supply ramp, 89 ns after a CLK rise, with VDDA at 0.67 V. The stop repeated exactly in two more runs of the same deck in ngspice. The same deck with the schematic ota1 and int1_sc, or with Magic's netlist before the fingers are merged, ran through 6.3 us, so the netlist only moved the trajectory. With the probe the iterates of comparator 4 (latch, its reset devices and the output buffers) reached -5 V at 6.184 us; that run went through, so the probe does not always follow the same trajectory. It is the family of the 5.356 us stop in the first table: comparators that regenerate slowly because the supply is far below its range.

The bench clocked the modulator for the last 12 cycles of the ramp. The specification's range starts at 1.08 V, and a chip holds its clock in power-on reset until the supply is up, so the bench now holds CLK low through the ramp and gives its first rise at 10 us, as before. Cycle numbers and windows are unchanged. The failing deck with only that change ran to 40 us (the ramp and 38 cycles, 27,301 points and 117,757 iterations, 833 s with 15 other runs on 8 cores).

## Where the run time goes

ngspice's rusage for the traced tt run at reltol = 1e-3 (12 us): 112 s of analysis, of which 98.5 s loading the 688 PSP and 36 poly-resistor instances, 8.8 s factoring and 2.4 s solving. About 88 % of the time is device evaluation, so the run time follows the number of Newton iterations, about 4.6 a time point. About 90 % of the points fall within 20 ns of a CLK edge.

The sign-off settings (reltol = 1e-4, gear, the deck's abstol = 1e-10, vntol = 1e-5) took 46 minutes for the whole tt run (`signoff sim signoff/ricta.toml sdm --corner tt`, schematic, 180,654 points over 263 cycles): mean error 0.0000 %, int1 peak 0.4101 V, int2 peak 0.4811 V, start-up 9.709 mV, supply 211.73 uA.

Time follows Newton iterations. The bench's setting was probed at tt over 40 us (the ramp and 38 cycles, deck run directly in ngspice with `rusage all`, schematic) with only trtol or the step cap changed:

| Setting | Accepted points a cycle | Rejected points | Iterations | Iterations a point |
|---|---|---|---|---|
| trtol = 1, step cap 10 ns (the bench) | 618 | 10,526 | 139,800 | 4.42 |
| trtol = 1, step cap 50 ns | 572 | 10,477 | 135,159 | 4.61 |
| trtol = 2 | 509 | 8,142 | 119,009 | 4.56 |
| trtol = 3 | 453 | 6,577 | 107,574 | 4.64 |

A quarter of all points are rejected. The step cap hardly matters, because the quiet part of a cycle costs few iterations. trtol = 3 would save a quarter of the iterations, but it has not been run through whole runs, and trtol = 7 with reltol = 1e-3 (310 points a cycle) stopped. The whole run took 46 to 52 minutes a corner with four side by side, and the trtol = 1 probe took 3.4 ms an iteration. The 25 minutes we aim at would need about 440,000 iterations a run, close to what reltol = 1e-3 with the default trtol takes, and that setting is the one that stops. Tolerances alone will not reach the target.

Where the points fall in a cycle (the whole tt deck at 0.5 FS run directly in ngspice with the bench's setting, points of sdm.dat after the ramp counted by their time after the last CLK edge):

| After the edge | Points a cycle |
|---|---|
| 0 to 2 ns (clkgen on the CLK ramp) | 141 |
| 2 to 5 ns | 23 |
| 5 to 8 ns (P1D, P2D, dacdrv) | 184 |
| 8 to 12 ns (PC, comparators) | 164 |
| 12 to 50 ns | 61 |
| 50 ns to the next edge | 112 |

The 688 MOSFETs split into 203 in the comparators, 196 in the two dacdrv, 202 in the two switched-capacitor networks, 62 in clkgen and 25 in the OTAs and bias. Every one is evaluated at every iteration, quiet or not, so the logic costs as much as the loop.

In the clean-clone CI run at commit 40b5a76 (schematic, int2 scaled to 7/9, eight sdm and sdm075 runs side by side on 8 cores) the sdm runs took 47.4, 45.4, 47.7 and 50.6 minutes (tt, slow_hot, slow_cold, fast_cold) with 672, 638, 668 and 699 points a cycle, and the 133-cycle sdm075 runs took 21.4 to 23.6 minutes with 829 to 917 points a cycle. The point count a cycle did not change with the scaling.

## trtol = 3

The probe above showed trtol = 3 saving a quarter of the iterations, so it was run through whole runs. Each run below is `signoff sim signoff/ricta.toml sdm` (extracted int1 with mirrored P and N halves, the rest schematic), eight runs side by side on 8 cores, with the deck printing ngspice's `rusage all`. The first row is the tree at commit fb1cbdf (trtol = 1), the others a copy of it with trtol = 3 alone (the setting of commit 537dfd0). Points a cycle count the accepted time points over the 262.8 clock periods of the deck, the supply ramp included.

| trtol | Corner | Input | Mean error | int1 peak | int2 peak | Start-up | Supply | Test-mode mean | Points a cycle | Iterations | Analysis time |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | tt | +0.5 FS | 0.1429 % | 0.4302 V | 0.3449 V | 13.721 mV | 209.93 uA | 1.4286 % | 654 | 740,530 | 61.2 min |
| 3 | tt | +0.5 FS | 0.0000 % | 0.4318 V | 0.3513 V | 13.861 mV | 209.94 uA | 1.4286 % | 482 | 583,369 | 47.9 min |
| 3 | slow_hot | +0.5 FS | 0.1429 % | 0.4439 V | 0.3335 V | 12.460 mV | 206.49 uA | 1.4286 % | 463 | 559,562 | 47.3 min |
| 3 | slow_cold | +0.5 FS | 0.1429 % | 0.4486 V | 0.3348 V | 14.350 mV | 197.67 uA | 1.4286 % | 481 | 593,446 | 49.6 min |
| 3 | fast_cold | +0.5 FS | 0.1429 % | 0.4110 V | 0.3614 V | 26.250 mV | 214.48 uA | 1.4286 % | 506 | 634,873 | 52.6 min |
| 3 | tt | -0.75 FS | 0.1429 % | 0.5636 V | 0.4504 V | 15.084 mV | 209.21 uA | 1.4286 % | 480 | 581,040 | 48.1 min |
| 3 | tt | -0.25 FS | 0.0000 % | 0.2765 V | 0.2297 V | 13.910 mV | 210.39 uA | 1.4286 % | 481 | 582,789 | 48.8 min |
| 3 | tt | 0.75 FS sine, 10 kHz | (sine) | 0.5657 V | 0.4515 V | 14.500 mV | 209.90 uA | 1.4286 % | 480 | 581,082 | 49.3 min |

Every run went through and every sdm row was met. At tt the two settings agree within the bounds we set for a chaotic bitstream: the mean within one code step of the window (0.1429 %), the int1 peak within 0.4 %, the int2 peak within 1.9 %, the supply within 0.01 % and the start-up within 1.0 %. trtol = 3 took 21 % fewer iterations and 26 % fewer accepted points at tt; the analysis time fell by 22 %, though the trtol = 1 run had the machine more to itself in its last minutes. About 3.6 iterations a time point (accepted and rejected) stayed as before, and 23 % of the points were still rejected.

The sdm benches (sdm and sdm075, which share `benches/sdm_top.inc`) now set trtol = 3. That is still about twice the 25 minutes a corner we aim at, which stays in `signoff/pending`.

`make -j2 sdm_inputs SDM_JOBS=6` at commit 537dfd0 (trtol = 3, extracted int1 with mirrored P and N halves, twelve runs side by side on 8 cores, the last two beside a whole CI run) ran DC inputs of -0.75 and -0.25 FS and a 0.75 FS sine of 10 kHz at the four corners. All twelve went through and every row was met: mean error at most 0.1429 % at the DC inputs, int1 peak at most 0.5755 V (slow_cold, -0.75 FS), int2 peak at most 0.4807 V (fast_cold, sine), start-up at most 26.817 mV (fast_cold, -0.25 FS), supply 196.68 to 214.88 uA and model_agreement at most 0.2857 % (that run's records). The same target at commit 45d9cf5, with the comparator's static preamplifier, went through as well and met every row: int1 peak at most 0.5713 V (slow_cold, -0.75 FS), int2 peak at most 0.4069 V (slow_hot, -0.75 FS), start-up at most 27.866 mV (fast_cold, -0.25 FS), supply 245.26 to 288.1 uA and model_agreement at most 0.4286 % (doc/sdm-inputs/dc.txt and sine.txt). The two fast_cold DC runs, alone on the machine at the end, took about 50 minutes each.
