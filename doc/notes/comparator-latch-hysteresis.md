# Comparator hysteresis from the output latch

The middle comparator, whose reference gates sit on the same tap, gave Q = 1 at x2 = -10 mV in one run and Q = 0 at +7 mV in another. Its decision followed its previous result.
The StrongARM outputs drove the NAND SR latch directly. A NAND input loads its node with a capacitance that depends on the state of the other NAND input, so op and on carried loads about 10 % apart at the start of each decision.
We put two small inverters between each StrongARM output and the latch. Both first inverters start every evaluation in the same state, so the load is symmetric, and the middle comparator now trips between 0 and +1 mV.
