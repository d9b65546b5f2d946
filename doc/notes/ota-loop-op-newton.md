# Held operating point fails at fast_cold

In the held operating point both OTAs run open loop, with about 72 dB of differential gain at fast_cold. The noise testbench at fast_cold failed gmin and source stepping, fell back to a transient op, and missed the transient levels by 90 mV on x1 and 80 mV on x2. Raising the iteration and stepping limits did not help.

The loop, noise and settling testbenches now give `.nodeset` guesses for the OTA outputs (0.6 V) and the summing nodes (0.7 V). With them the op converges at every corner and the check against the transient passes.
