# Quantizer trip points moved by kickback

With 5u x 0.5u input pairs and 1 pF on every ladder tap, comparator 1 tripped at x2 = -0.345 V instead of -0.229 V, and the outer comparators left the input range altogether.
During precharge the comparator tail floats up to about 0.69 V, just under the highest gate. When PC rises the tail drops to ground and every input device draws channel charge from its gate. Seven gates hang on each x2 line of 0.35 pF, and the device with the higher gate draws more, so x2 moved by 57 mV differentially at the moment of decision while the 1 pF taps hardly moved.
At its trip point a comparator sees the same voltages on its reference gates as on its signal gates, so the error cancels when each tap (two gates) carries 2/7 of the x2 capacitance. We cut the tap capacitors to 0.1 pF and the input devices to 3u x 0.4u (about 7 mV offset sigma). The worst trip error is then 5 to 8 mV at every corner. The cancellation is not exact over the corners: at slow_cold the outer thresholds move inward and at fast_cold outward.
The cancellation assumes 0.35 pF on x2. If int2 ends up with a different output load, the tap capacitors must follow it.

The comparator has since been given a static preamplifier (see the note on comparator offset), so no input pair switches under x2 and the tap capacitors no longer balance a kick.
