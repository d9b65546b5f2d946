# Loop benches on the extracted first integrator

With ota1 and int1_sc both extracted (`signoff sim` at tt with their `layout` keys set), two benches could not give their figures:

- `ota1_ac` stops in ngspice with "no such device" because it reads the currents of `xota.xm0` and `xota.xm5`, and the extracted ota1 has its devices renumbered. The same deck without those two probes gives 67.99 dB on the extracted ota1 against 67.99 dB on the schematic, and 15.3 MHz unity against 15.8 MHz.
- `ota1_loop` refuses its held operating point: the OTA1 outputs sit 24.5 mV (o1p) and 25.1 mV (o1n) under their transient levels, against the 20 mV check. The summing nodes and CMFB are held within 1 uV. In the transient the summing nodes settle at 0.723 V (0.700 V on the schematic) and the outputs at 0.569 V (0.602 V), so the drawn wiring moves the common mode that the open-loop hold has to reproduce. Before the CMFB rows were moved next to the trunks (CMFB 165 fF) the miss was 43 mV.

`ota1_ac` has since been given a series source in its supply lead (`vota`) and runs on the extracted ota1 at every corner. The later runs of every loop bench on the extracted cells are in `int1-extracted-in-loop.md`.

`int1_settle` runs on the extracted cells and gives 106 ns at tt against 85 ns on the schematic. The int1 configuration therefore judges `int1_settling` on that bench. The `ota1_ac` probes need a form that survives extraction (for example the current of a supply source in series), and the held outputs of `ota1_loop` need the same correction toward the transient levels that the summing nodes already get.
