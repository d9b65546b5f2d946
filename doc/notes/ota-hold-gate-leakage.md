# Operating-point holds and gate leakage

The loop and noise benches hold the summing nodes and CMFB through large resistors. At 1 GOhm the summing node sat 80 mV under its source, because the input pair's gate leakage (tens of pA) flows through the hold, and the operating point failed to converge (gmin and source stepping both failed, leaving a transient op).

The holds are 10 MOhm. The benches correct the hold sources three times toward the transient levels, and hold the N summing node as an offset from the P one so that the microvolt differential level is kept.
