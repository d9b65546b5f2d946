# Mid-rail gates at 4 um missed 5 kOhm at slow_cold

The resonator, CMFB and DAC2 VCM gates were first drawn as 4u/0.5u transmission gates, from a hand estimate of about 3 kOhm at 0.6 V. The `switches` bench measured 6.1 kOhm at slow_cold, because the worst point of the range lies above mid-rail, near 0.7 V, where the NMOS has almost no overdrive and the PMOS still carries body effect.

Every mid-rail gate is now 6u/0.5u on both devices, which gives 3.9 kOhm worst case at slow_cold and 2.0 to 3.1 kOhm at tt.
