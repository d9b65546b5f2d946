# Second-stage gain limited by the NMOS sinks

With a plain NMOS sink (12u/1u at VBN) ota1 gave 60.3 dB at typical and 57.8 dB at slow_hot. In sg13_lv the NMOS output conductance is near 0.3 x Id/V at L = 1u and hardly improves with longer channels (0.33 at L = 4u in moderate inversion), so the sink (18.8 uS) set the second-stage gain, not the PMOS (4.7 uS).

The sink is now a self-cascode: the 2u-finger device at L = 1u whose width follows the bias diode, with a wide 0.5u device on top sharing the CMFB gate. Its output conductance is about 3 uS, and the gain rose to 69.3 dB at typical and 65.6 dB at slow_hot with the first input pair (68.0 and 63.9 dB with the final one). The stack drops the current about 15 %, so the bottom device has 7 fingers instead of 6. The CMFB still drives one inversion to the output.
