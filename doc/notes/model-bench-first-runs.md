# Model bench: slew taken at the charge step's edge

The first runs of the model bench took the steepest slope of x1 in the long P2 of `int1_settle` as ota1's slew rate and read 344 V/us at tt, with 58.8 V/us for ota2. Both maxima fell within 1.1 ns of the P2 edge (1213.3 ns against 1212.25 ns). There the charge step reaches the output through Ci and the summing-node capacitance at once, before the OTA has moved, so the slope is the switch's RC edge and says nothing of the OTA. The model would have let every step settle linearly however large.

We now take the slope from 10 ns after the edge, which leaves out the jump. At tt this gave 18.4 V/us for ota1 and 2.75 V/us for ota2 (`signoff sim signoff/ricta.toml model --corner tt --samples 0`, extracted int1). The bench now takes it from its resonator deck, whose input and int1 code give the same largest step, so `int1_settle` no longer runs in it. Where an OTA does not slew in that step the figure is the step over tau, a lower bound of its slew rate, and the model keeps that step and every smaller one linear. With tau near 23 ns and 385 ns of P2, the slewing that the model then gives ota2 on larger steps leaves an error below e^-13 of the step, so it does not move SNDR.

Two more faults of the first runs were in the bench, not the circuit:

- The noise deck calls its post-scripts through `$ROOT` and reads the netlist as `cells.spice` in its own folder. signoff provides both to a deck bench but not to a command, so the first model runs stopped at the noise deck. The bench now writes `$ROOT` out and links the netlist into its folder.
- Each deck had a 20-minute limit of its own. On a machine loaded with a CI run and niced, one resonator deck passed it and failed the bench. The decks now have no limit of their own, and the bench's `minutes` bound the whole run.

## Clock bench with a coarser step

To save a minute a run, the model bench once ran `clkgen_check` with a 0.2 ns step in place of its 50 ps, since the P2 time needs the gap only to a tenth of a nanosecond. At tt that read the same gap (4.806 against 4.807 ns) in a quarter of the time, but in the clean-clone CI run at commit 34cf2b5 the mismatch sample 2 at slow_cold stopped at the first time point ('timestep too small', trouble at node xgen.ckb), so one sndr sample had no figure. The clock bench's own step runs at every corner and sample in CI, so the stop was not pursued further at the node. The model bench no longer runs a clock deck at all: it takes P2 as half the period less the widest gap that the clock_gap row allows (380.6 ns), because with tau near 20 ns the settling error left after P2 is below e^-19 of the step at any gap within the row.

## Run time of the planted DAC-unit fault

signoff reruns the sndr row of a planted fault at every corner and sample, twelve model runs, two at a time. In the clean-clone CI run at commit 34cf2b5 one model run took 6 to 7 minutes of one core (400 s of it in the decks), so the fault alone would have added about 40 minutes after the other rows. The bench now runs its decks four at a time and leaves out the clock and settling decks.
