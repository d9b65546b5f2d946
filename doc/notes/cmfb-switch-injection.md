# Second integrator common mode moved 60 mV in phase 1

In the first whole-modulator run the output common mode of int2 sat at 0.58 V in P2 and climbed to 0.66 V during every P1. The CMFB-side switches of the refresh capacitors were 2u/0.5u NMOS. When P2 fell they dropped about 5 fC of channel charge onto the CMFB node, which with 50 fF sense capacitors is a 30 mV step, and the CM loop then moved the outputs to restore the sink current.

The CMFB-side switches are now 1u/0.3u (a third of the gate area, 7.5 kOhm at slow_cold) and the int2 sense and refresh capacitors are doubled to 100 fF and 50 fF. A ten-cycle run at tt then held both integrators within 10 mV of VCM at the end of every phase.
