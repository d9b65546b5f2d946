# Second integrator scaled for headroom at 0.75 FS

With Ci2 of seven 50 fF units (a2 = 1.43, b2 = 1, thresholds 0.8/7 V apart) the whole modulator peaked at 0.632 and 0.634 V on x2 at -0.75 and +0.75 FS DC at tt, and at 0.645 to 0.652 V at fast_cold (`make sdm_inputs` at commits 59d38cf and 5566e5d, schematic). The limit is 0.6 V. int1 stayed under 0.56 V.

## Cause

In the +0.75 FS run at tt the settled x2, read 5 ns before each CLK edge, peaked at 0.510 V, close to the loop script's 0.46 V for that input. The continuous peak of 0.634 V came from a kick of about 0.4 ns at the start of P2, when int2's sampling and DAC charge reaches its summing nodes before OTA2 responds. x2 moved by 0.12 V differentially and 0.17 V in common mode and settled within 1 ns. The same kick at the 0.5 FS bench is why the transistors swing above the ideal loop there.

## Fix

The loop now scales x2 to 7/9 of the k = 2 loop's with the same noise transfer function:

- Ci2 has nine 50 fF units (0.45 pF), so a2 = 1.11 and b2 = 7/9.
- The ladder has 18 segments with the taps on the inner 14, so the thresholds are 0.8/9 V apart and k b2 = 2 still holds.
- The resonator grows from 22 fF to 28.3 fF (4.34 um square), so g = 0.00283 and a2 g, which sets the NTF zeros at 11.4 kHz, is unchanged.
- The tap capacitors grow from 0.1 to 0.129 pF, because they match the kickback on an x2 line that now carries 0.45 pF.

The loop script gives 82.0 dB SQNR at 0.75 FS and an ideal x2 peak of 0.362 V (model). The price is a smaller quantizer step, 89 mV instead of 114 mV on x2, so the trip-point limit from the loop script falls from 3.30 to 2.70 mV. The kick at the start of P2 does not shrink with the scaling, so it is a larger part of the x2 peak now.

## Results

The sdm075 bench runs the modulator at 0.75 FS DC from the end of the supply ramp, with TEST low, and measures a 100-cycle window from cycle 20. It shares the circuit, sources and run settings with the sdm bench through `benches/sdm_top.inc`. Figures are from `signoff sim signoff/ricta.toml sdm075 --corner C` on the circuits and benches of commit b8068ca (schematic, four runs side by side with four other simulations on 8 cores).

| Corner | Mean error | int1 peak | int2 peak | Start-up | Supply | Points a cycle | Wall time |
|---|---|---|---|---|---|---|---|
| tt | 0.4286 % | 0.5549 V | 0.4863 V | 9.171 mV | 208.81 uA | 888 | 29.1 min |
| slow_hot | 0.1429 % | 0.5592 V | 0.4586 V | 11.772 mV | 205.03 uA | 829 | 27.5 min |
| slow_cold | 0.4286 % | 0.5354 V | 0.4568 V | 9.148 mV | 196.19 uA | 880 | 29.0 min |
| fast_cold | 0.1429 % | 0.5403 V | 0.5043 V | 21.211 mV | 213.53 uA | 917 | 30.4 min |

int2 now peaks 0.10 to 0.15 V under the limit. At the 0.5 FS bench (`signoff sim signoff/ricta.toml sdm --corner tt`, same circuits, schematic) it peaks at 0.381 V against 0.482 V before, with the mean error at 0.1429 % of FS, int1 at 0.415 V, start-up at 9.8 mV and the supply at 209.5 uA. int1, which the scaling does not touch, peaks at up to 0.559 V at slow_hot, so it carries the smaller margin at 0.75 FS.

Other benches at tt on the same circuits (`signoff sim`, schematic): ota2_loop gives 73.6 degrees of differential phase margin (77.1 before) at a 6.9 MHz crossover, because the larger Ci2 raises the feedback factor, and quantizer_check gives trip errors of 0.50 mV at the ladder midpoint and 6.5 mV with the common mode 30 mV off (13.0 mV before). signoff/int1.toml passes with the larger resonator drawn.
