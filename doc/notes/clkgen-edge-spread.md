# Phase edges over the corners

With plain inverter drivers sized for about 1 ns at typical, the 1.5 pF phase edges spanned 0.55 ns at fast_cold to 2.0 ns at slow_hot, a ratio near 3.6 that no single size can fit into 1 to 2 ns.
Each driver now works into a series rppd resistor of about 60 % of the total drive resistance (4u x 4.4u for 1.5 pF, scaled for P2D, P2DB and PC). The poly spreads far less than the transistor on-resistance, and the edges now span 0.99 to 1.96 ns.
The rise at slow_hot hardly improved with more PMOS width beyond 32u, so the remaining margin there is small.
