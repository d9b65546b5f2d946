# Noise margin at slow_hot

With a 36u/4u input pair and 2 pF Miller capacitors the estimate reached 29.3 uV at slow_hot against the 30 uV limit (kT/C 13.3, OTA in band 13.1, OTA sampled 22.5 uV). The loads' noise, referred through gm3/gm1 of about 0.86, and the loop bandwidth set the sampled term.

The input pair is now 72u/2u (same 144 um2, weak inversion, about 23 % more gm) and the Miller capacitors 2.5 pF, which keeps fu near its old value. The estimate fell to 26.2 uV at slow_hot (in band 10.0, sampled 20.2 uV). The cost is gain (63.9 dB at slow_hot against 65.6 dB), and settling at slow_hot stayed near 120 ns.
