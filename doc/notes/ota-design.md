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

From the ota1_ac testbench at each corner (inputs at VCMI, output common mode held at VCM by the CMFB stand-in).

| Corner | VBN (V) | tail (V) | first-stage drains (V) | output CM (V) | CMFB (V) | tail (uA) | second stage (uA per side) |
|---|---|---|---|---|---|---|---|
| tt | 0.419 | 0.445 | 0.761 | 0.605 | 0.421 | 24.7 | 60.9 |
| slow_hot | 0.453 | 0.442 | 0.624 | 0.603 | 0.455 | 24.4 | 60.6 |
| slow_cold | 0.476 | 0.378 | 0.578 | 0.602 | 0.478 | 23.7 | 57.4 |
| fast_cold | 0.384 | 0.454 | 0.911 | 0.608 | 0.388 | 25.1 | 61.4 |

The tightest headroom is at slow_cold, where the input pair has 0.20 V from drain to source.

## Results

Schematic, all four corners. Phase margins are from the integrating-phase loop with the switched-capacitor CMFB, and the crossover is that of the differential loop.

| Corner | ota1 gain (dB) | ota1 PM dm / cm (deg) | ota1 crossover (MHz) | ota2 PM dm / cm (deg) | ota2 crossover (MHz) | int1 settling (ns) | input noise (uV rms) |
|---|---|---|---|---|---|---|---|
| tt | 68.0 | 74.5 / 120.3 | 11.7 | 78.3 / 116.6 | 5.8 | 86 | 23.1 |
| slow_hot | 63.9 | 77.7 / 119.8 | 8.8 | 80.0 / 116.3 | 4.4 | 121 | 26.2 |
| slow_cold | 67.2 | 92.0 / 123.5 | 13.6 | 81.1 / 119.5 | 5.9 | 164 | 24.8 |
| fast_cold | 71.7 | 70.7 / 119.7 | 15.6 | 76.5 / 116.2 | 7.7 | 64 | 20.9 |

At typical ota1 draws 146.5 uA (24.7 uA tail, 60.9 uA per side) and ota2 30.9 uA (7.8 uA tail, 11.6 uA per side). The open-loop unity-gain frequency of ota1 with 4.4 pF per side is 15.8 MHz at typical.

The gain margin is smallest at slow_hot (3.9 dB over the 60 dB limit). A capacitance-only extraction leaves the DC gain unchanged, so the margin is for layout mismatch and model spread. The noise estimate exceeds the 21 uV budget at every corner but stays under the 30 uV limit, with the sampled OTA term as the largest share. The slowest settling is at slow_cold, not slow_hot, and still leaves 136 ns of the 300 ns limit.

## Testbenches

- ota1_ac holds the inputs at VCMI through 10 MOhm and closes the DC loop through 1 GOhm, so the input common mode stays at VCMI. A DC source from the sensed output common mode to CMFB stands in for the switched-capacitor CMFB, which keeps CMFB - VBN equal to the output common-mode error.
- ota1_loop and ota2_loop run int1_sc with ota1 and int2_sc with ota2 together, with the quantizer on x2. Phase and DAC sources start in the P2 state, run two clock cycles and stay in P2. The summing nodes and both CMFB nets are then held through 10 MOhm at their transient levels, the op is checked against the transient (20 mV on the held nets and the OTA outputs), and a Tian probe in both OTA outputs gives the differential and the common-mode loop gain. A bench prints no margin when the op check fails, when the loop gain never crosses 0 dB, or when its real part at the peak is negative, which marks a positive loop.
- noise and int1_settle use the same network. The noise method is in the noise estimate note.
- int1_settle applies |u - v| = 0.46 V (u = +0.346 V, three DAC units up) in two consecutive cycles. The second P2 lasts 2 us and gives the final value, and the figure is the time from the P2 edge after which x1 stays within 0.05 % of the step.

The planted fault `tests/faults/ota1_miller_quarter.patch` draws the ota1 Miller capacitors at a quarter of their area. Applied to a copy, it brings the ota1 differential phase margin at typical to 36.7 degrees, under the 55 degree limit.
