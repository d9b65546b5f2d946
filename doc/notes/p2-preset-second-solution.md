# Preset op with a second solution under a mismatch draw

int1_cm_mismatch read 88.5 mV at slow_cold sample 1 on the extracted int1 (clean-clone `.ci/run` at 2a4affe), against 51.8 mV and against 0.4 to 4.6 mV in the other eleven samples; int1_settle read 604 ns in the same sample. The figure came from the start, not from the CMFB in operation.

## Cause

The shared integrating-phase network (`benches/p2_network.inc`) holds each N summing node through 10 MOhm at the P hold plus the output of a servo that integrates the differential output on 1 F against 1e12 Ohm, a DC gain of 10^6. Nothing bounded that servo. Rerun directly on that draw (`signoff sim signoff/ricta.toml int1_settle --corner slow_cold --samples 3`, the sample 1 deck), the preset put sum1p and sum2p at 0.206 V against their 0.7 V holds and x1's common mode 134 mV off VCM. The same deck with every node saved converged (gmin stepping) elsewhere again: the differential servo at -16.7 kV, sum1n at -15.8 V, drawing 1.7 mA through forward-biased junctions, x1p and x1n at 0.97 and 0.96 V with cmfb1 at 0.84 V, and int2 the same way. With its input pair cut off, ota1 no longer answers the servo, and at the rail the CMFB hold (each output VCM - VBN above its CMFB net) is satisfied too, so these ops are true solutions of the bench's equations, not of the circuit in the loop. The `.nodeset` guesses did not move it. Samples 2 and 3 and the nominal deck found the intended solution (summing nodes at 0.700 V, x1 at 0.60 V).

## Fix

- The N hold follows the P hold plus 0.1 V times tanh of the servo output over 0.1 V: linear for the few millivolts an input offset needs, bounded at 0.1 V, some 20 input-offset sigmas. The same draw then finds the intended solution (sum1n 0.6996 V, x1 0.599 V, cmfb1 0.477 V) and the nominal deck moves by under 1 uV.
- `benches/p2_preset.inc` checks the preset: each summing node within 20 mV of its hold, each output pair within 50 mV of VCM and 20 mV of each other. A start off those bounds prints an error and voids every figure of the bench (int1_settle prints none, and the held-op check of the loop and noise benches fails). With the old unbounded servo on the new bench, the sample 1 deck prints four preset errors and no figure.

## Figures

Extracted ota1 and int1_sc (merged fingers), slow_cold, `signoff sim signoff/ricta.toml int1_settle --corner slow_cold --samples 3` at a9e11f6 (before) and with the bounded hold (after):

| deck | settle_ns before | after | x1_cm_error_mv before | after |
|---|---|---|---|---|
| nominal | 77.02 | 77.02 | 1.885 | 1.885 |
| sample 1 | 604.05 | 76.30 | 88.50 | -1.228 |
| sample 2 | 76.72 | 76.72 | 2.977 | 2.977 |
| sample 3 | 74.37 | 74.37 | 2.553 | 2.553 |
