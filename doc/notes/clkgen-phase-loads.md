# Phase loads in the clock testbench

clkgen_check loaded every main phase with 1.5 pF and P2D with 0.2 pF. Counting the gates that ricta_sdm hangs on each phase gives much less on P1, P2, P1B and P2B (one set of CMFB switches per integrator and the top-plate PMOS) and about 1 pF on P1D and P1DB (the int2 DAC and Cs2 switches and the resonator). P2D carries both dacdrv (56 gates of 1.2u x 0.13u) and the four VCM switches of the resonator and of Cs2, about 0.4 pF before the route. Into that load the old P2D driver gave the slowest edge of all phases, 1.97 ns at slow_cold in clkgen_check.
The testbench now loads each phase with its counted gates, lumped by geometry and biased as in the loop, and adds an estimate of 100 fF of route on every phase (30 fF on PC). With these loads the old drivers held every clock row at the four corners (`signoff sim signoff/ricta.toml clkgen_check --corner C`, schematic):

| Corner | clock_gap (ns) | clock_p1d_delay (ns) | clock_p2d_delay (ns) |
|---|---|---|---|
| tt | 4.807 | 4.503 | 4.905 |
| slow_hot | 7.031 | 6.550 | 7.006 |
| slow_cold | 7.461 | 6.966 | 7.400 |
| fast_cold | 3.470 | 3.265 | 3.642 |

P2D then had the slowest edge, 1.97 ns at slow_cold. Its driver is now 4u/10u into a 2.5u x 9.2u rppd, about 2.5 times the old size. With it the slowest edge of any phase is 0.84 ns (slow_hot), and the gap, which P1 and P2 set, is unchanged (`signoff sim signoff/ricta.toml clkgen_check --corner C`, schematic):

| Corner | clock_gap (ns) | clock_p1d_delay (ns) | clock_p2d_delay (ns) | slowest edge (ns) |
|---|---|---|---|---|
| tt | 4.807 | 4.503 | 4.548 | 0.755 |
| slow_hot | 7.031 | 6.550 | 6.591 | 0.838 |
| slow_cold | 7.461 | 6.966 | 7.013 | 0.778 |
| fast_cold | 3.470 | 3.265 | 3.310 | 0.686 |

The main phases switch in 0.12 to 0.84 ns, faster than the 1 to 2 ns their drivers were sized for, because the old testbench overstated their load at 1.5 pF.
