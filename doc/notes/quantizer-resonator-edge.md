# Resonator charge on x2 at the comparator decision

With x2 driven as ota2 drives it (about 10 kOhm above its bandwidth) and int1's 22 fF resonator capacitors switching onto x2, the outer comparators of quantizer_check did not trip within 20 mV of their thresholds at tt. Comparators 0, 1, 5 and 6 tripped outward, beyond their windows.

The resonator capacitors return from VCM and join x2 on the P1D edge, and PC rises on that same edge. Each capacitor pulls its x2 line toward VCM by about 5 % of its distance, which shrinks the differential x2 at the decision by some 18 mV at the outer thresholds, and ota2 needs several nanoseconds to restore it. Without the resonator load the outer trip error was about 2 mV in the same testbench.

A PC that rose 25 ns (fast_cold) to 45 ns (slow_cold) after P1D, through an rppd and MIM delay and a NAND with the undelayed phase, removed the error, but every quantizer_check run with it stopped with 'timestep too small' as PC rose (at 4.7 to 6.3 us at slow_cold, 12.5 to 49 us at tt), with the default Newton tolerances and with those of the sdm bench. It is not in clkgen. The fix is still open.
