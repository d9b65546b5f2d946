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

## Results at typical

Every figure below is simulated in ngspice with the kit's models at tt (1.2 V, 27 C) by the
sign-off run `signoff run signoff/ricta.toml` in a clean-clone `.ci/run` at commit 2a4affe, the
same command that CI runs. ota1 and int1_sc are simulated from their layout (Magic's extraction
with the fingers merged back), every other block from its schematic. signoff labels these rows
"schematic" because the other cells of each bench have no layout. The last column names the
bench. Rows marked pending are listed in `signoff/pending`.

| Row | Limit | tt | Bench |
|---|---|---|---|
| ota1_gain, first OTA DC gain | at least 60 dB | 68.0 dB | ota1_ac |
| int1_settling, largest charge step to 0.05 % | at most 300 ns | 105 ns | int1_settle |
| ota1_pm_dm, ota1_pm_cm | at least 55 deg | 66.9 / 118.3 deg | ota1_loop |
| ota2_pm_dm, ota2_pm_cm | at least 55 deg | 72.3 / 120.9 deg | ota2_loop |
| input_noise, in-band, estimate from .noise plus computed kT/C, sampled term converged to 10 GHz | at most 30 uV | 24.8 uV (`signoff sim` of noise after 2a4affe) | noise |
| dc_mean_typical, 200-cycle mean at 0.5 FS | within 1 % of FS | 0 % | sdm |
| int1_swing, int2_swing, differential peak at 0.5 FS | at most 0.6 V | 0.429 / 0.336 V | sdm |
| startup, output common mode over cycles 40 to 50 | at most 30 mV | 11.3 mV | sdm |
| supply_current, VDDA, IBIAS and VREFP | at most 460 uA | 210 uA | sdm |
| test_mode_mean, TEST high with 0.5 FS at the pins (own row) | within 5 % of FS | 0 % | sdm |
| dc_mean_075, 100-cycle mean at 0.75 FS DC (own row) | within 1 % of FS | 0.14 % | sdm075 |
| int1_swing_075, int2_swing_075, differential peak at 0.75 FS DC (own rows) | at most 0.6 V | 0.563 / 0.452 V | sdm075 |
| quantizer_threshold_cm, worst trip error over +-30 mV of x2 common mode (own row) | at most 20 mV | 6.5 mV | quantizer_check |
| ota1_offset_mismatch, ota1 offset at the modulator input, 3 samples (own row) | at most 1.73 mV | 0.67 mV | ota1_ac |
| int1_cm_mismatch, x1 common mode against VCM, 3 samples (own row) | at most 51.8 mV | 4.6 mV | int1_settle |
| switch_* worst mid-rail gate (own rows) | at most 5 kOhm | 2.03 kOhm | switches |
| sndr, model_agreement | 72 dB, 1 % | pending: the model is not built | model, sdm |

The figures at the other three corners are in `build/signoff/ricta/spec/table.md` after a run.
In the same run every sdm and sdm075 row is met at all four corners on the extracted int1: the
worst mean error is 0.14 % of FS at 0.5 FS and 0.43 % at 0.75 FS, the int1 peak 0.574 V at
0.75 FS at slow_hot, the int2 peak 0.464 V at 0.75 FS at fast_cold, and the start-up common
mode 25.5 mV at fast_cold. ota1's differential margin is 63.4 to 71.4 degrees, int1 settles in
77 to 130 ns and the input noise, estimated to 100 MHz in that run, is 20.5 to 24.8 uV; the converged estimate is 21.7 to 26.3 uV (24.79 / 26.26 / 21.71 / 23.72 uV, `signoff sim` of noise at every corner on the extracted int1; 23.67 / 24.78 / 17.92 / 22.89 uV on the schematic with the drawn wire loads; doc/notes/noise-converged.md). The x1 common mode under mismatch read 88.5 mV in one sample at slow_cold in that run, because
the bench's preset op found a second solution with int1's summing nodes off their holds; with the
differential hold bounded and the preset checked, the same sample reads -1.2 mV (`signoff sim`
of int1_settle at slow_cold, extracted int1; doc/notes/p2-preset-second-solution.md). The worst trip error over the x2 common-mode range is 9.5 mV at slow_cold
and the mid-rail gates reach 3.92 kOhm there.

The schematic and extracted figures side by side, each with its run:

| Row | Schematic, CI at 40b5a76 (tt / slow_hot / slow_cold / fast_cold) | Extracted int1, CI at 2a4affe |
|---|---|---|
| ota1_pm_dm (deg) | 74.6 / 77.8 / 92.1 / 70.8 | 66.9 / 69.5 / 71.4 / 63.4 |
| int1_settling (ns) | 85.5 / 121.1 / 166.6 / 62.1 | 104.9 / 130.0 / 77.0 / 84.8 |
| input_noise (uV) | 23.09 / 26.23 / 24.83 / 20.88 | 22.79 / 24.77 / 20.51 / 21.20 |
| ota2_pm_dm (deg) | 73.6 / 75.7 / 76.7 / 71.3 | 72.3 / 74.6 / 75.4 / 69.8 |
| sdm mean error (% of FS) | 0.14 / 0.14 / 0 / 0.14 | 0 / 0 / 0.14 / 0 |
| sdm int1 / int2 peak (V) | 0.415 / 0.422 / 0.394 / 0.402 and 0.381 / 0.347 / 0.334 / 0.400 | 0.429 / 0.435 / 0.531 / 0.412 and 0.336 / 0.328 / 0.377 / 0.360 |
| sdm start-up (mV) | 9.8 / 10.8 / 8.6 / 22.6 | 11.3 / 10.7 / 8.6 / 25.5 |
| sdm075 mean error (% of FS) | 0.43 / 0.14 / 0.43 / 0.14 | 0.14 / 0.14 / 0.43 / 0.14 |
| sdm075 int1 / int2 peak (V) | 0.555 / 0.559 / 0.535 / 0.540 and 0.486 / 0.459 / 0.457 / 0.504 | 0.563 / 0.574 / 0.567 / 0.554 and 0.452 / 0.450 / 0.434 / 0.464 |

The run at 2a4affe also holds CLK low through the supply ramp, which the run at 40b5a76 did not,
so the sdm rows differ by the bench as well as by the netlist.

The whole-modulator run used to stop with 'timestep too small' where one Newton solve at a
regenerative node (the comparator latches, the clock generator's P2 path) failed or was
rejected. The kit's PSP model has no Newton limiting, and ngspice restarts a failed OSDI solve
from its last iterate, so no smaller step recovered. The sdm bench now places breakpoints just
before every CLK edge and sets trtol = 1 with reltol = 1e-3, and every run since has gone
through, including DC inputs of +-0.75 FS and 0.75 FS sines at fast_cold (`make sdm_inputs`,
doc/sdm-inputs/) and at tt (doc/notes/sdm-timestep-stop.md).

With seven Ci2 units int2 peaked at 0.61 to 0.65 V at 0.75 FS, over the 0.6 V limit, so Ci2
now has nine units and x2 is 7/9 as large with the same noise transfer function (design
above, doc/notes/int2-swing-scaling.md). The `sdm075` bench runs the modulator at 0.75 FS DC
for 100 cycles after start-up at every corner, with own rows on both peaks and the mean.

The first integrator is drawn (layout below) and its own configuration `signoff/int1.toml`
passes DRC, LVS and extraction. `signoff/ricta.toml` simulates both drawn cells in every bench
from `build/merged/`, Magic's extraction with each device's fingers merged back into one
instance by `tools/merge_fingers.py` (ota1 has 128 PSP instances as extracted, 11 merged). In a
30-cycle probe of the sdm deck at tt the merged netlist took 5 % longer than the schematic and
Magic's own 23 % longer (doc/notes/int1-extracted-in-loop.md).

The clean-clone `.ci/run` at commit 2a4affe took 78.2 minutes of wall time and 527
core-minutes on 8 cores (`/usr/bin/time -v bash .ci/run` with an empty HOME and nothing else
running), against the 40 minutes and about 150 core-minutes we aim at. It exited 2 on the
int1_cm_mismatch row, which is now in `signoff/pending`. The sdm runs took 69 to 75 minutes a
corner and the sdm075 runs 32 to 36 minutes, eight side by side, at 664 to 723 points a cycle
as before; on this machine a Newton iteration took 5.6 ms in the probe against 3.4 ms recorded
earlier, and the run at 40b5a76 took 52 minutes.

![sdm at tt](doc/plots/sdm_tt.png)

The plot is made by `python3 doc/plots/plot_sdm.py SDM.DAT doc/plots/sdm_tt.png` from the
sdm run at tt of the clean-clone CI run at commit 40b5a76 (schematic).

## Design

The loop is a CIFB structure with two delaying integrators, a 7-comparator quantizer on the
inner 14 segments of an 18-segment ladder and a 7-unit thermometer DAC into each integrator. The loop script
`model/loop.py` fixes the coefficients from capacitor ratios and checks the loop at 0.75 FS.

| Term | Value | From |
|---|---|---|
| a1 | 0.35 | 7 units of 0.5 pF over Ci = 20 units |
| a2 | 1.11 | Cs2 = 0.5 pF over Ci2 = 9 x 50 fF = 0.45 pF |
| b2 | 7/9 | 7 x 50 fF over 0.45 pF |
| g | 0.00283 | 28.3 fF resonator from x2, zeros at 11.4 kHz |
| quantizer thresholds on x2 | 0, +-0.089, +-0.178, +-0.267 V | 0.8 V x 7/9 over 7, so k b2 = 2 |

Ci2 of nine units scales x2 to 7/9 of the k = 2 loop's with the same noise transfer: the
ladder's taps span 7/9 of the references and the resonator is 9/7 as large. With seven
units int2 peaked at 0.63 to 0.65 V on transistors at 0.75 FS DC, over the 0.6 V limit
(`make sdm_inputs`, doc/sdm-inputs/, schematic), mostly a 0.12 V kick at the start of P2 on
top of a settled 0.51 V.

`python3 model/loop.py` gives 82.0 dB SQNR at 0.75 FS (78.5 dB with g = 0), peaks of 0.50 V
on x1 and 0.36 V on x2, and a largest |u - v| of 0.462 V, which is the step of the
`int1_settle` bench. Over 100 fixed-seed DAC mismatch draws with 20 uV of thermal noise the
0.5 pF unit gives a median of 79.1 dB and a worst case of 74.4 dB, so the unit stays at 0.5 pF.
These are model figures from the loop script, not from transistors.

The design follows a stage-by-stage noise and settling budget. The first sampling
capacitor (3.5 pF per side) is set by the in-band kT/C budget, and int2 shrinks to 0.5 pF
because its noise is shaped. OTA1 is sized from the settling of the largest charge step at
slow_hot and from its leak terms, and OTA2 from the smaller load of int2.

| Block | Contents |
|---|---|
| bias | NMOS diode for IBIAS = 10 uA, 10 kOhm and 0.5 pF filter on VBN, a PMOS reference |
| ota1 | NMOS input pair 72u/2u at VCMI = 0.7 V, self-biased PMOS loads, self-cascode sinks on CMFB, 2.5 pF Miller, 24 uA tail and 60 uA per side |
| int1_sc | 7 + 7 units of 0.5 pF, Ci of 20 units a side, 28.3 fF resonator, TEST decode with its own TESTB, SC CMFB referred to VBN |
| ota2, int2_sc | the same OTA at 8 uA and 12 uA per side, Cs2 0.5 pF, DAC2 7 x 50 fF, Ci2 9 x 50 fF |
| comparator | dual-pair StrongARM with an SR latch, input pairs 3u/0.4u, each input device degenerated by 16 kOhm against the x2 common mode |
| ladder | 18 rppd segments of 5.7 kOhm with the taps on the inner 14, 0.13 pF on each tap |
| clkgen | non-overlapping P1 and P2, delayed bottom-plate phases, comparator clock |
| dacdrv | UP = T and P2D, DN = not T and P2D, with complements, one per integrator |

Every switch that passes a mid-rail voltage is a 6u/0.5u transmission gate. The top-plate
switches at VCMI are PMOS with the well tied to VCMI.

## Layout

`layout/int1.py` draws ota1 (195 x 143 um, 27,969 um2) and int1_sc (249 x 507 um,
126,560 um2) with the kit's PCells; `make layout` writes the GDS to `build/layout/`. The
sampling, DAC, integrating and resonator capacitors form one 10 x 9 common-centroid array with
a ring of dummies, and each index's P and N units are point-symmetric about its centre. The
input pair and loads of ota1 are common-centroid with dummies. The areas are from
`signoff run signoff/int1.toml`.

![int1 layout](doc/plots/int1_layout.png)

## Test mode

TEST high shorts the modulator input to VCM inside `int1_sc`, which also makes TESTB. The
`sdm` bench holds TEST high for cycles 0 to 29 with 0.5 FS at the pins and requires the
bitstream mean of cycles 10 to 29 to be within 5 % of FS of zero.

## Commands

| What | Command |
|---|---|
| run the modulator at tt on transistors and print its figures | `make sdm` |
| run the project's tests, print the pending list, draw the layout and run both sign-off configurations | `make check` (this is what CI runs) |
| the loop script: coefficients, peaks, SQNR and the DAC mismatch sweep | `make loop` |
| the modulator at DC inputs to 0.75 FS of both signs and at sines, every corner, outside CI (results in `doc/sdm-inputs/`) | `make sdm_inputs` |
| one bench at every corner | `make corners BENCH=ota1_loop` |
| the GDS of ota1 and int1_sc, their extraction and its merged-finger copy that the benches simulate | `make layout` |
| each block's shortest bench at the corner crossings, outside CI | `make crossings` |
| the Newton-iterate probe for ngspice's OSDI devices, used in the sdm stop note | `make probe` |
| the per-corner tables of the notes from the last sign-off run | `make notes_tables RUN="..."` |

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
| `signoff/` | `ricta.toml`, the locked `ricta.limits.toml`, `int1.toml` for the drawn integrator, and `pending` |
| `layout/` | the klayout.db script that draws ota1 and int1_sc |
| `tools/` | `merge_fingers.py`, which merges the fingers of the extracted ota1 and int1_sc back into one instance a device for the loop benches, `notes_tables.py`, which writes the per-corner tables of the notes from a sign-off run, and a preload probe that logs ngspice's OSDI instances whose Newton iterates leave the supply range (diagnosis only, not used by CI) |
| `tests/` | pytest tests, planted faults in `tests/faults/` (the Miller capacitor and a unit wired to its neighbour's switch) |
| `doc/` | the design review table and notes on design failures |
