# Whole-modulator run: switching glitches and run time

The first 250-cycle run at tt took 58.5 minutes with tmax = 2 ns, close to the 60-minute limit of the bench. About 1,000 time points a cycle were taken, 400 of them forced by tmax. A ten-cycle probe with tmax = 10 ns ran 25 % faster on the cycles, so the bench now caps the step at 10 ns. In the clean-clone sign-off run each corner still took about 57 minutes with four runs side by side. KLU and reltol = 1e-3 after the ramp gave under 10 % more, and reltol = 1e-3 stopped the ramp with 'timestep too small', so neither is used.

The same run showed a common-mode spike of up to 0.3 V on x2 lasting about 1 ns at the start of every P2, when the comparators precharge and their input gates give back charge to the x2 lines. The start-up figure is therefore read at the end of each phase (5 ns before each CLK edge), where int2 and the quantizer take the integrator outputs, and not as a continuous maximum. The swing figures stay continuous maxima, so such spikes still count against the 0.6 V limit.

Runs also stopped with 'timestep too small' at node vrefp, each exactly at a CLK rise: at 172.5 us at slow_cold and 81.9 us at fast_cold with 10 pF of MIM decoupling on the references, and at 84.2 us at tt without it. The decoupling is therefore not the cause, and it stays in the ladder. Forty Newton steps a time point (itl4 = 40) alone did not help. The sdm bench now also relaxes the Newton tolerances to 0.1 nA and 10 uV, which are far below the currents and voltages it measures. With them the tt, slow_hot and slow_cold runs went through, but fast_cold still stopped at 63.9 us, again at a CLK rise, so the cause is not found yet and the fast_cold rows stay pending.
