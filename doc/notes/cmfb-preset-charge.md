# Output common mode read before the CMFB had settled

The P2-network testbenches first preset their CMFB holds so that the operating point put each integrator output at VCM. That charges the sense capacitors to VCM - CMFB, while the refresh capacitors settle them to VCM - VBN. The difference is the CMFB offset from VBN, about 3 mV at tt. Each refresh removes only about a third of it, because the refresh capacitor is half the size of the sense capacitor. After the two cycles of int1_settle, x1 sat 1.5 mV above VCM at the end of the long P2 (tt, schematic), about half of its settled error.

The shared preset (`benches/p2_preset.inc`) now bisects the CMFB holds until each output sits VCM - VBN above its CMFB net, the charge that the refresh settles to. With that start x1 stayed at 3.2 and 2.9 mV above VCM at the ends of the two P2s, and int1_settle reads 2.86 mV at tt. The other figures moved by less than 0.04 degrees, 0.02 uV and 0.2 ns.

The preset also nulls each differential output by bisecting the N summing-node hold, because a mismatch sample otherwise started int1 with x1 near a rail (x1 from -0.63 to +0.49 V before the step over three samples at tt). Bisecting the CMFB and the differential holds in one loop failed at fast_cold: some ops fell back to a transient op, the bisection followed them, and ota2_loop ended 30 mV off its transient levels. The preset now runs the CMFB pass, the differential pass and the CMFB pass again, and ota2_loop at fast_cold passes its check.
