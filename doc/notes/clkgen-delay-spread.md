# Bottom-plate delay over the corners

The first delay chain (four long-channel inverters into MIM loads) gave a P1D delay of 2.6 ns at fast_cold and 7.3 ns at slow_hot. The non-overlap gap is that delay plus the NOR and driver delay, so it could not stay between 3 and 10 ns at every corner with 2 ns of bottom-plate delay. Narrow minimum-length inverters spread even more.
Two stages of 16 kOhm rppd into 110 fF of MIM now set most of the delay, and the gap runs from 3.7 ns at fast_cold to 8.3 ns at slow_cold.
