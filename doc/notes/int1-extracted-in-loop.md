# First integrator extracted in the loop benches

We gave ota1 and int1_sc their layouts in a copy of `signoff/ricta.toml` (`layout = "build/layout/{cell}.gds"`, `parasitics = "c"`, and int1_sc compared with `build/layout/int1_sc.sp`, the copy without the wire estimate). Every bench that instantiates either cell then simulates the extracted netlist, which carries the drawn wiring in place of the `cparasitic` estimate. The committed `signoff/ricta.toml` still simulates their schematics, because `ota1_loop` fails at slow_cold on the extracted cells and the loop benches take about five times as long on them (below).

The models configuration has no drawn group, so it runs neither DRC nor LVS. The netgen match is part of the extraction and takes about 2 s for both cells. DRC and the LVS verdict stay with `signoff/int1.toml`.

## Bench changes tried

- `ota1_ac` already reads the OTA current from its own supply lead (`vota`), so it runs on the extracted ota1 at every corner with no change.
- `p2_held_op.inc` corrected the CMFB holds toward the transient output common mode, after the summing-node and CMFB corrections it already had. The open-loop output common mode follows CMFB with a gain of about -72 at tt (extracted), so the step is a fraction of a millivolt on CMFB. The CMFB check of 20 mV still applies, and the summing nodes stay within microvolts of the transient. It is not committed, because it was run only at tt and slow_hot and does not hold at slow_cold.
- `noise.sp` stops on the extracted ota1, because its resistor noise check reads `xo1.xr3`, which the extraction renumbers. Reading a bench-owned rppd of the same size instead ran, but it is not committed, because the check would then show only that the kit's rppd is noisy and no longer that the OTA's own nulling resistor contributes.

## Held operating point on the extracted cells

With CMFB held at its transient level, the extracted ota1 outputs missed their transient levels by 24.5 and 25.1 mV at tt (extracted, from the run in `layout-extracted-benches.md`). With the output correction, `ota1_loop` at tt (extracted) holds x1p at 0.6032 V against 0.6025 V in the transient and x1n at 0.6039 V against 0.6046 V. CMFB moves by 0.12 mV.

## Results

Schematic figures are from `signoff sim` on the committed tree, extracted figures from `signoff sim` with the layout keys and the two bench changes above. Wall times are with the machine shared by other long runs.

| Bench, figure | Corner | Schematic | Extracted | Wall time, schematic / extracted |
|---|---|---|---|---|
| ota1_ac, gain_db | tt | 67.99 | 67.99 | 1 s / 2 s |
| ota1_ac, gain_db | slow_hot | 63.91 | 63.92 | 1 s / 3 s |
| ota1_ac, gain_db | slow_cold | 67.18 | 67.18 | 1 s / 2 s |
| ota1_ac, gain_db | fast_cold | 71.71 | 71.72 | 1 s / 2 s |
| ota1_loop, pm_dm_deg / pm_cm_deg | tt | 74.6 / 120.8 | 66.3 / 119.8 | 181 s / 901 s |
| ota1_loop | slow_hot | 77.8 / 120.3 | 69.0 / 119.4 | 96 s / 267 s |
| ota1_loop | slow_cold | 92.1 / 123.9 | no value, held op off the transient | 148 s / 844 s |
| int1_settle, settle_ns | tt | 85.5 | 106.2 | 172 s / 721 s |
| noise, input_uvrms | tt | 23.1 | 22.8 | 433 s / 753 s |
| switches, worst gate (kOhm) | every corner | 2.03, 3.25, 3.92, 1.37 | same to 0.1 % | 3 to 6 s |

The drawn wiring lowers the ota1 differential phase margin from 74.6 to 66.3 degrees at tt (77.8 to 69.0 at slow_hot) and slows int1 settling from 85 to 106 ns. Both stay inside their limits. The switch figures do not change, because that bench sees only the devices of int1_sc.

At slow_cold the held operating point of `ota1_loop` fails on the extracted cells. Three of the four corrected ops and both output corrections end in ngspice's transient-op fallback, which stops before the 10 MOhm holds settle, so even the summing nodes sit 30 mV (int1) and 62 mV (int2) off their hold levels. The measured CMFB gain (-220) is then taken from a fallback point and is not trusted. The transient itself puts x1 at 0.621 and 0.661 V and the summing nodes at 0.645 V, against 0.602 and 0.601 V (x1) and 0.700 V (summing nodes) on the schematic at the same corner. That difference has not been checked against a longer transient yet.

## Run time of the held operating points

Each `op` of the preset bisection (`p2_preset.inc`) starts with dynamic gmin stepping on the schematic as well. On the extracted cells the gmin stepping takes several times longer and falls back to true gmin, source stepping or a transient op more often. The operating points themselves agree: at slow_cold with the same holds, every node of int1_sc and ota1 is within 1.3 mV of the schematic (the open-loop outputs) and within 0.1 mV elsewhere.

We timed the first nine preset ops at slow_cold (ngspice run directly on the deck that `signoff sim` wrote, one process):

| Netlist | Time (s) |
|---|---|
| Schematic ota1 and int1_sc | 8.6 |
| Extracted ota1 and int1_sc | 37 to 39 |
| Extracted, floating pieces tied by 1 GOhm instead of 1e15 Ohm | 43 |
| Extracted, each 8-segment rhigh merged into one device | 42 |
| Extracted, every extracted capacitor removed | 54 |
| Extracted, `pre_layout=1` on every device | 45 |
| Extracted, `.nodeset` on the top plates or on the ota1 inner nodes | 45 to 90 |
| Schematic ota1, extracted int1_sc | 39 to 46 |
| Extracted ota1, schematic int1_sc | 19 |
| Schematic ota1, extracted int1_sc with the schematic top-plate switches | 23 |

The 18 floating pieces in the extracted ota1 (`net_*_98_96`, one beside each resistor segment) are not the cause, and neither are the extracted capacitors. Most of the extra time comes with the extracted int1_sc, and part of it goes away when its top-plate switches are replaced by the schematic's single 40 um devices. The cause is not yet found at a node, so the loop benches on the extracted cells take about five times as long as on the schematic.
