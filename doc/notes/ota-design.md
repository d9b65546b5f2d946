# OTA1 and OTA2

Both integrators use the same two-stage Miller OTA (`circuits/ota1.sp`, `circuits/ota2.sp`). The input pair is NMOS with an NMOS tail mirrored from VBN. The PMOS first-stage loads hold their own drains' common mode through two rhigh resistors, each bridged by a small MIM capacitor. A PMOS common-source stage drives each output, and the output sinks take their gate from the CMFB port. Miller capacitors with rppd nulling resistors set the dominant pole.

The switched-capacitor CMFB of int1_sc and int2_sc drives the output sinks only, so the common-mode loop has one inversion. The first stage has no CMFB input and holds its own common mode. With the output at VCM the CMFB net sits within 3 mV of VBN at typical, because the sinks are sized from the bias diode.

| Port | Direction | Description |
|---|---|---|
| INP, INN | input | summing nodes, common mode VCMI = 0.7 V (INP = SUMN, INN = SUMP in the integrator) |
| OUTP, OUTN | output | integrator outputs, common mode VCM = 0.6 V |
| CMFB | input | gate of the output sinks, near VBN |
| VBN | input | bias from `bias`, 10 uA per 2u of NMOS width at L = 1u |
| VDDA, VSS | supply | 1.08 to 1.32 V |

## Sizing

| Device | ota1 | ota2 | Reason |
|---|---|---|---|
| tail XM0 | 4.8u/1u, 24 uA | 1.6u/1u, 8 uA | mirrors the bias diode |
| input XM1, XM2 | 72u/2u (144 um2) | 12u/2u | flicker area, weak inversion for gm |
| loads XM3, XM4 | 48u/2u (96 um2) | 8u/1u | W/L 24 keeps Vsg low for headroom at 1.08 V |
| sense XR1, XR2 | 1 MOhm, 0.5 pF bridge | 2 MOhm, 0.1 pF bridge | common-mode sense of the first stage |
| second stage XM5, XM6 | 130u/1u, 60 uA | 24u/1u, 12 uA | sized for the design current at the loads' Vsg |
| sinks XM7, XM8 | 14u/1u | 2.8u/1u | width from the bias diode, plus the stack drop |
| cascode XM9, XM10 | 96u/0.5u | 20u/0.5u | self-cascode on the CMFB gate |
| Miller XC1, XC2 | 2.5 pF, 2.5 kOhm | 0.5 pF, 8 kOhm | fu and the right-half-plane zero |

Two choices differ from a textbook two-stage OTA.

- The output sinks are self-cascodes. In sg13_lv the NMOS output conductance stays near 0.3 Id/V even at long channels, and a plain sink capped the gain at 58 dB at slow_hot. Both devices share the CMFB gate, so the common-mode path still has one inversion.
- The sense resistors are bridged by capacitors. Without them the first-stage common-mode loop (sense node and first-stage drains) rang for microseconds after every phase edge. The bridge must stay small because it loads the first stage differentially and lowers the phase margin.

Devices are drawn with fingers of 10u or less, because the kit's model does not hold for a single wide finger.

## Operating point

From `signoff sim signoff/ricta.toml ota1_ac --corner C` at each corner (schematic, inputs at VCMI, output common mode held at VCM by the CMFB stand-in). The supply current is that of the OTA's own supply lead.

| Corner | VBN (V) | tail (V) | first-stage drains (V) | output CM (V) | CMFB (V) | ota1 supply (uA) |
|---|---|---|---|---|---|---|
| tt | 0.419 | 0.445 | 0.761 | 0.605 | 0.421 | 146.6 |
| slow_hot | 0.453 | 0.442 | 0.624 | 0.603 | 0.455 | 145.6 |
| slow_cold | 0.476 | 0.378 | 0.578 | 0.602 | 0.478 | 138.5 |
| fast_cold | 0.384 | 0.454 | 0.911 | 0.608 | 0.388 | 148.0 |

The tightest headroom is at slow_cold, where the input pair has 0.20 V from drain to source.

## Results

Schematic, all four corners, each column from `signoff sim signoff/ricta.toml BENCH --corner C` with the bench named in the table below. In these runs int1_sc carried no wire-load estimate. The estimate is back in the schematic (LVS compares a copy without it, see the note on estimated wire loads), so a run on the committed schematic differs slightly; at fast_cold it gave 71.7 dB, 70.8 / 120.3 deg for ota1 and 75.1 / 123.6 deg for ota2. Phase margins are from the integrating-phase loop with the switched-capacitor CMFB, and the crossover is that of the differential loop.

| Corner | ota1 gain (dB) | ota1 PM dm / cm (deg) | ota1 crossover (MHz) | ota2 PM dm / cm (deg) | ota2 crossover (MHz) | int1 settling (ns) | x1 CM error (mV) | input noise (uV rms) |
|---|---|---|---|---|---|---|---|---|
| tt | 68.0 | 74.9 / 121.5 | 11.9 | 77.1 / 122.9 | 5.8 | 84 | 2.87 | 22.5 |
| slow_hot | 63.9 | 78.0 / 121.0 | 8.9 | 78.9 / 121.5 | 4.4 | 119 | 2.25 | 25.5 |
| slow_cold | 67.2 | 91.8 / 125.6 | 13.5 | 79.8 / 125.6 | 5.9 | 161 | 1.96 | 24.0 |
| fast_cold | 71.7 | 71.1 / 121.0 | 15.8 | 75.1 / 123.6 | 7.7 | 61 | 3.62 | 20.4 |

| Column | Bench |
|---|---|
| ota1 gain | ota1_ac |
| ota1 PM, crossover | ota1_loop |
| ota2 PM, crossover | ota2_loop |
| int1 settling, x1 CM error | int1_settle |
| input noise | noise |

At typical ota1 draws 146.6 uA, and its open-loop unity-gain frequency with 4.4 pF per side is 15.8 MHz (ota1_ac).

The gain margin is smallest at slow_hot (3.9 dB over the 60 dB limit). The noise estimate exceeds the 21 uV budget at every corner except fast_cold but stays under the 30 uV limit, with the sampled OTA term as the largest share. The slowest settling is at slow_cold, not slow_hot, and still leaves 139 ns of the 300 ns limit. The x1 common-mode error stays under 4 mV, against the 30 mV of the startup row on the whole modulator.

## Mismatch

Three fixed-seed samples at tt (`signoff sim signoff/ricta.toml BENCH --corner tt --samples 3`, schematic) give the figures that the mismatch rows take.

| Figure | Bench | Nominal | Sample 1 | Sample 2 | Sample 3 |
|---|---|---|---|---|---|
| input_offset_mv, ota1 offset at the modulator input | ota1_ac | 0.000 | 0.142 | -0.588 | 0.546 |
| x1_cm_error_mv, x1 common mode against VCM at the end of P2 | int1_settle | 2.87 | -0.10 | 1.79 | 3.58 |
| settle_ns | int1_settle | 84.4 | 85.7 | 85.3 | 83.3 |

Each bench also prints the magnitude (input_offset_abs_mv, x1_cm_error_abs_mv) for a row with a lone maximum.

ota1_ac refers the OTA offset to the modulator input through the top-plate charge of int1. The top plates move from VCMI to the summing node in each P2, so the offset moves (Cs + Cg + Cw) vos against Cs (u - v) from the input, with Cs = 3.5 pF, the resonator Cg = 28.3 fF and the top-plate wiring Cw = 150 fF. The modulator then converts u - 1.051 vos. The junctions of the top-plate switches add about 1 % and are left out. The x1 common-mode error is read at the end of the 2 us P2 of int1_settle, against VCM at the int1 pin.

## Testbenches

- ota1_ac holds the inputs at VCMI through 10 MOhm and closes the DC loop through 1 GOhm, so the input common mode stays at VCMI. A DC source from the sensed output common mode to CMFB stands in for the switched-capacitor CMFB, which keeps CMFB - VBN equal to the output common-mode error. The OTA current is read from its own supply lead, not from device probes, because the extracted netlist renumbers the devices. The offset is the input difference at the operating point less the output difference over the DC gain; a planted 1 mV source in series with INP read as -1.0002 mV (tt, schematic).
- ota1_loop, ota2_loop, noise and int1_settle share one integrating-phase network: `benches/p2_network.inc` (supplies, references, phases, the common DAC codes, the quantizer, wiring and the operating-point holds), `benches/p2_preset.inc` (the hold preset) and `benches/p2_held_op.inc` (the settling transient, the held operating point and its check). Each testbench keeps its own input, its unit codes, the integrator and OTA instances and its analysis.
- In the loop and noise benches the phase and DAC sources start in the P2 state, run two clock cycles and stay in P2. The summing nodes and both CMFB nets are then held through 10 MOhm at their transient levels, and the op is checked against the transient (20 mV on the held nets and on x1 and x2). ota1_loop and ota2_loop put a Tian probe in the OTA outputs for the differential and the common-mode loop gain. A bench prints no margin when the op check fails, when the loop gain never crosses 0 dB, or when its real part at the peak is negative, which marks a positive loop.
- The preset bisects the CMFB holds so that each output starts VCM - VBN above its CMFB net, the charge that the refresh settles to, and the N summing-node holds so that each differential output starts at zero (see the note on the CMFB preset charge).
- int1_settle applies |u - v| = 0.46 V (u = +0.346 V, three DAC units up) in two consecutive cycles. The second P2 lasts 2 us and gives the final value, and the figure is the time from the P2 edge after which x1 stays within 0.05 % of the step.

The planted fault `tests/faults/ota1_miller_quarter.patch` draws the ota1 Miller capacitors at a quarter of their area. Applied to a copy, it brings the ota1 differential phase margin at typical to 36.7 degrees, under the 55 degree limit.
