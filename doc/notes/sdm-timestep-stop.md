# Whole-modulator run: the 'timestep too small' stop

The sdm run stops now and then with 'timestep too small', always right at a CLK edge or about 9.5 ns after a CLK rise, where P1D and PC rise, with the circuit quasi-static just before. Newton then fails at every step size down to 1e-20 s. The cause is not found yet. What follows is what was run and what it rules out.

## The reported node is not the node at fault

ngspice names the first node in its own node order that failed the convergence test, and vrefp is the first node of the sdm deck that no source fixes. We reran one stopping case (tt, -0.75 FS, reltol = 1e-3, stop at 4.20 us in the supply ramp) with the instance order changed. The run stopped at the same time and named `xdut.xint2.xsc.tpp` with int2 listed first, `xdut.xquant.tap1` with the quantizer listed first and `ibias` (at 29.5 us) with the bias block first. In each case the very first free node of the block listed first was unconverged, so Newton fails across the whole circuit at that point, not at the reference node. The poly resistors print warnings of internal voltages above their vmax during the failing steps, so the Newton iterates leave the supply range.

## Ruled out

Each case is the sdm deck run directly in ngspice at tt, reltol = 1e-3, with only the change named.

| Change | Inputs | Result |
|---|---|---|
| none | 0.5, -0.75 FS DC, 0.75 FS sine at 10 kHz | stops at 17.03, 80.3, 25.6 and 18.6 us |
| gmin = 1e-11 | 0.5 FS | stops at 17.03 us |
| rshunt = 1e12 | 0.5 FS | stops at 21.33 us (CLK fall) |
| method = trap | 0.5 FS | stops at 7.67 us |
| default abstol and vntol | 0.5 FS | runs to 45 us, stop not tried further |
| ladder of ideal resistors | 0.5, -0.75 FS, sine | stops in two of four runs |
| every rppd and rhigh ideal | 0.5 FS | stops at 20.95 us |
| every MIM without its 55 mOhm series resistor | 0.5 FS, sine | stops in one of two runs |

Each change moves the stop or lets one run through, because the trajectory of a chaotic loop changes with any change to the deck, but none removes it. The plain capacitors rule out the MIM series resistor, and the ideal resistors rule out the poly-resistor model as the only cause.

## Run time

The sign-off settings (reltol = 1e-4, gear, the sdm deck's abstol = 1e-10, vntol = 1e-5, itl4 = 40) took 46 minutes for the whole tt run with other runs on the machine, 687 time points a cycle over 263 cycles (`signoff sim signoff/ricta.toml sdm --corner tt`, schematic): mean error 0.0000 %, int1 peak 0.4101 V, int2 peak 0.4811 V, start-up 9.764 mV, supply 211.73 uA. A 20-cycle probe after the ramp took 692 points a cycle at reltol = 1e-4 and 310 at reltol = 1e-3, about half the time. At reltol = 1e-3 every input tried stopped within 80 us, so the tolerance stays at 1e-4 until the stop is mended, and the run stays at about 50 minutes a corner.
