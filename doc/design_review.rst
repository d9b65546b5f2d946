Design review
=============

The plan was reviewed before any circuit existed, by reviewers who saw only the
specification and the plan. Each finding below was worked through with a concrete
case. The table keeps the failing case, its severity, the fix and the test or run
that covers it. A second round on the plan added R1 and R2. Rows marked *to come*
name a part that is not built yet; each of them also stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A passive SC CMFB on the first-stage loads closes a loop through two
       inversions with a gain of several hundred, so the outputs latch at a rail.
       A Tian probe can still report a large margin by wrapping the phase.
     - high
     - The SC CMFB drives the second-stage NMOS sinks (one inversion) and is
       referred to VBN. The first stage holds its own common mode through two
       resistors at the load gates.
     - ``ota1_loop`` and ``ota2_loop`` (``pm_cm_deg``), which fail on a positive
       DC loop gain or a loop that never crosses 0 dB, and the ``startup`` row.
   * - DR2
     - The 200-cycle DC mean started from an arbitrary state misses by 0.43 to
       1.0 % of FS while x1 climbs to b2 u/a2.
     - high
     - The ``sdm`` bench ramps the supply over 10 us, takes start-up over cycles
       40 to 50 and the window over cycles 50 to 249. The model is to start from
       the transistors' state at the window.
     - ``sdm`` rows ``dc_mean_typical``, ``dc_mean``, ``startup``;
       ``model_agreement`` *to come*.
   * - DR3
     - A plain DC feedback path biases the OTA inputs at 0.6 V instead of VCMI,
       and nets with no DC path in the P2 network are placed by gmin.
     - high
     - Inputs held at VCMI through large resistors, DC feedback through a much
       larger one, and nets without a DC path held at the levels a short
       transient of the same deck settles to.
     - ``ota1_ac``, ``ota1_loop``, ``ota2_loop`` and ``noise`` print their
       operating point and fail beyond 20 mV from the transient.
   * - DR4
     - A DAC unit drawn 10 % small cannot reach a model that draws units from
       the kit's sigma alone.
     - medium
     - The model bench measures the 14 unit capacitances and Ci on the netlist
       under test.
     - The DAC-unit fault entry *to come* with the model.
   * - DR5
     - With the nulling resistor shorted the phase margin stays near 62 degrees,
       so that planted fault would not fail its row.
     - medium
     - The planted fault enters and draws the OTA1 Miller capacitor at a
       quarter of its value, and the cells are extracted again.
     - The ``[[fault]]`` entry ``tests/faults/ota1_miller_quarter.patch``,
       failing ``ota1_pm_dm`` (24.5 degrees at tt on the extracted ota1,
       ``signoff sim`` in a patched copy).
   * - DR6
     - At 1.08 V, -20 C and ss a mid-rail switch near 0.6 V has almost no
       overdrive on either device.
     - medium
     - Every mid-rail switch is a transmission gate at L = 0.5 um, 6 um wide.
     - ``switches`` bench with the project's ``switch_*`` rows (5 kOhm) at
       every corner.
   * - DR7
     - A quantizer gain written twice (k = 4) puts an NTF pole outside the unit
       circle.
     - medium
     - Thresholds are stated on x2 alone, so k = 2 follows from them.
     - The loop script's quantizer test and the ``quantizer_check`` bench;
       ``model_agreement`` *to come*.
   * - DR8
     - The whole-modulator run had no CPU margin against a 30-minute limit.
     - medium
     - Start-up merged into the ``sdm`` run, 60 minutes for that bench, tmax of
       2 ns and only the measured nodes saved.
     - The recorded run time of ``sdm`` at tt and slow_hot.
   * - DR9
     - A PMOS input pair in this kit gives about 23 uV of OTA noise alone.
     - medium
     - NMOS input pairs at VCMI = 0.7 V with devices of about 150 um2.
     - ``noise`` (``input_noise``); the model's idle noise *to come*.
   * - DR10
     - The output first jumps the wrong way, so the travel is 0.95 |u - v|, and
       35 uA slews too slowly at slow_hot.
     - low
     - 60 uA per side in the OTA1 second stage and the bench step taken from the
       loop script's largest |u - v| (0.458 V).
     - ``int1_settle`` at every corner.
   * - DR11
     - The worst 0.5 pF mismatch draw leaves about 1 dB of SNDR margin, and the
       stretch rows are out of reach at 3.5 pF.
     - low
     - Resonator capacitor from x2 into int1 (zeros near 11.4 kHz). The loop
       script sweeps 100 draws and keeps the 0.5 pF unit unless the worst falls
       under 74 dB.
     - ``python3 model/loop.py`` (worst draw 74.5 dB, unit stays 0.5 pF);
       ``sndr`` and the stretch rows *to come* with the model.
   * - R1
     - Test mode was only planned on the model. A TEST gate tied to the wrong
       level passes every normal-mode row while the input keeps driving the
       capacitors in test mode. Nothing generated TESTB.
     - medium
     - The TESTB inverter and the TEST decode are placed in ``int1_sc``. The
       ``sdm`` bench holds TEST high for cycles 0 to 29 with 0.5 FS at the pins.
     - Project row ``test_mode_mean`` (mean of cycles 10 to 29 within 5 % of
       FS).
   * - R2
     - X2P and X2N swapped at ``int1_sc`` turn the resonator into a real-axis
       zero pair and cost about 5 dB of SNDR, while both DC-mean rows still pass.
     - medium
     - The model bench is to measure the signed change of x1 per volt of x2 over
       one cycle on the wired top level and pass it to the model as g.
     - *To come* with the model bench.
   * - DR12
     - Every bench used reltol = 1e-4, so the ``sdm`` run took 687 time points a
       cycle and about 50 minutes a corner, and CI took 66 minutes.
     - high
     - *Open.* The ``sdm`` bench sets its own tolerances (reltol = 1e-3 with
       trtol = 1, the fix of DR16) and took 638 to 699 points a cycle, 45 to
       51 minutes a corner in the clean-clone CI run at commit 40b5a76, where
       the whole CI took 52 minutes and 344 core-minutes. With trtol = 3 the
       sdm runs went through at the four corners and at DC and sine inputs
       with 463 to 506 points a cycle and a fifth fewer iterations (47 to 53
       minutes a corner, eight runs side by side on 8 cores); 25 minutes needs
       the point count of the setting that stops.
     - ``doc/notes/sdm-timestep-stop.md`` (probe and whole-run counts);
       ``sdm_run_time`` in ``signoff/pending``.
   * - DR13
     - Comparator k always drives unit k, so a gradient across the array is
       unshaped error (in the review's loop-script case a 0.2 % gradient took 80.5 dB to 72.5 dB).
     - high
     - Each index's P and N units point-symmetric about the array centre in
       ``layout/int1.py``, P and N bottom-plate routes equal by a 180 degree
       rotation (extracted coupling to the top-plate and summing nets equal
       within each index, 1.74 to 1.91 fF).
     - ``tests/test_layout.py`` and ``signoff run signoff/int1.toml``; the
       loop-script case reads the unit centres from the layout script, and a
       0.2 % gradient costs 0.019 dB along x and 0.000 dB along y
       (``python3 model/loop.py``, model; the same gradient with each N unit
       moved into its P unit's column costs 5.89 dB).
   * - DR14
     - Near an outer threshold one device of each comparator pair barely
       conducts, so an offset c between the x2 and ladder common modes moves
       the outer trip points by about 2c, at tt as well as slow_cold. The
       resonator charge on x2 at P1D also moves them outward before PC.
     - medium
     - A 16 kOhm rppd from each input device to the tail. ``quantizer_check``
       drives x2 through 10 kOhm with int1's resonator gates on it and steps
       the outer threshold again at -30 and +30 mV of common mode. The worst
       trip error over that range is 6.5 to 17.5 mV across the corners, and
       the resonator charge no longer moves the outer trip points outward.
       With the preamplifier of DR20 each input device is a follower into
       its own 100 kOhm to VSS for the same reason, and the window is 2.0 to
       6.5 mV (clean-clone CI run at commit 0b77e73).
     - Project row ``quantizer_threshold_cm`` (at most 20 mV, every corner);
       ``doc/notes/comparator-source-degeneration.md``.
   * - DR15
     - No transistor run goes above 0.5 FS, where x2 would come near 0.6 V.
     - medium
     - *Fixed.* With seven Ci2 units int2 peaked at 0.632 to 0.652 V at
       0.75 FS (``make sdm_inputs``), a settled 0.51 V plus a 0.12 V kick at
       the start of P2. Ci2 now has nine units, the ladder's taps span 7/9 of
       the references and the resonator is 28.3 fF, so x2 is 7/9 as large with
       the same NTF. The sdm075 bench (0.75 FS DC, 100 cycles after start-up)
       gives int2 peaks of 0.457 to 0.504 V and int1 peaks of 0.535 to
       0.559 V at the four corners (``signoff sim``, schematic).
     - Own rows ``dc_mean_075``, ``int1_swing_075`` and ``int2_swing_075`` at
       every corner; doc/notes/int2-swing-scaling.md.
   * - DR16
     - The ``sdm`` run stops with 'timestep too small' at a CLK edge or at the
       P1D and PC edge. The node that ngspice names is only the first
       unconverged node in its order, and Newton fails across the circuit.
     - high
     - A preload probe traced each stop to one Newton solve that fails or is
       rejected at a regenerative node (the comparator latches or the clkgen
       P2 path). The kit's PSP model has no Newton limiting, and ngspice
       restarts a failed OSDI solve from its last iterate, so no smaller step
       recovers. The bench now places breakpoints just before every CLK edge,
       so the step is short when the edge arrives, and sets trtol = 1 (now 3),
       so the latch decisions are taken in steps that converge the first time. On the
       extracted int1 a run stopped in the supply ramp, where the comparators
       regenerated at 0.67 V of supply, so the bench holds CLK low until the
       ramp ends, as a power-on reset would.
     - Every ``sdm`` row at every corner; ``make sdm_inputs`` (DC inputs to
       0.75 FS of both signs and sines, results in ``doc/sdm-inputs/``);
       ``doc/notes/sdm-timestep-stop.md``.
   * - DR17
     - P2D carries both dacdrv and four VCM gates, about 0.5 pF with its route,
       where ``clkgen_check`` gave it 0.2 pF, and the main phases were
       overstated at 1.5 pF.
     - low
     - ``clkgen_check`` loads every phase with the gates counted in
       ``ricta_sdm`` and a route estimate, and the P2D driver is 2.5 times
       larger (4u/10u into a 2.5u rppd). The slowest phase edge is 0.84 ns.
     - ``clock_gap``, ``clock_p1d_delay`` and ``clock_p2d_delay`` at every
       corner (gap 3.47 to 7.46 ns).
   * - DR18
     - ``ota1_loop``, ``ota2_loop``, ``noise`` and ``int1_settle`` each carried
       their own copy of the P2 network, and a table in the notes no longer
       matched the sign-off run.
     - low
     - One network (``benches/p2_network.inc``) with a shared preset
       (``benches/p2_preset.inc``) and held operating point
       (``benches/p2_held_op.inc``).
     - The refactored decks matched the old ones within 0.2 ns and 0.04 deg on
       the same circuits at tt and slow_hot. The per-corner tables of the OTA,
       noise, clock and quantizer notes are written by ``tools/notes_tables.py``
       from the sign-off run and name it (``make notes_tables``, with tests).
   * - DR19
     - ``noise`` integrated the summing-node noise to a fixed 100 MHz and took
       it as the sampled term. The integral had not converged: on the
       schematic at slow_cold input_uvrms was 24.8, 34.2 and 38.8 uV at 100
       MHz, 1 GHz and 10 GHz, and the extracted int1 read lower only because
       of its larger summing-node capacitance.
     - high
     - The floor near 50 MHz is ota1's output PMOS and nulling resistor seen
       through Ci (device summary), with the P2 switches a seventh of it at tt
       on the schematic. Each source is counted once: the switches in the
       computed kT/C term, ota1 and its bias in an in-band term and in a
       sampled term taken from x1 against the summing node (the charge on
       Ci), integrated to 1 GHz and 10 GHz. The summing-node wire estimates of
       the int1_sc schematic and of int2_sc follow the drawn int1, scaled by
       plate area for int2_sc. input_uvrms is 21.7 to 26.3 uV on the
       extracted int1 and 17.9 to 24.8 uV on the schematic.
     - ``input_noise`` at every corner; the bench prints no figure if the
       sampled term moves 2 % or more from 1 GHz to 10 GHz (it moved 0.6 to
       1.1 %); ``tests/test_noise_terms.py``;
       ``doc/notes/noise-converged.md``.
   * - DR20
     - The dual-pair StrongARM had about 10 mV of offset sigma on x2 against an
       89 mV quantizer step, and random trip errors of that size cost 1.1 to
       1.3 dB of SQNR at the median in the loop script. The trip-point limit
       of 2.70 mV assumed the worst sign pattern, which random offsets seldom
       take.
     - medium
     - The loop script derives the row's limit from random errors: 4.02 mV of
       sigma costs 0.5 dB at the 90th percentile of 40 draws, and 21 sampled
       errors of that sigma stay under 11.29 mV nine times in ten. Larger
       dynamic input pairs (12u x 1u, 4.1 mV of sigma at tt) put x2 over
       0.6 V with their precharge kick in the whole modulator. The comparator
       now has a static preamplifier: each of the four 3u x 8u input devices is
       a follower into its own 100 kOhm, the signal and reference devices of a
       side share a 146 kOhm load (gain 0.81 to 0.91), and an undegenerated
       StrongARM latch with 20u x 1u inputs follows. About 60 uA for the seven.
       Trip errors are 2.93 mV rms over 84 trips at the four corners, and the
       worst is 6.20 mV (slow_hot). The trip-point bench starts CLK at 600 ns,
       so the preamplifier has settled. In the clean-clone CI run at commit
       0b77e73 (schematic comparator) every row passed. int2_swing_075 was
       0.381 to 0.411 V, and the model's SNDR was 77.90 to 79.08 dB, against
       75.57 to 78.75 dB before. The supply at tt was 270.6 uA, and ota2's
       phase margin 62.3 deg at worst with the preamplifiers' gates on x2.
     - ``quantizer_trip_mismatch`` (``trip_points``, three samples at every
       corner); ``quantizer_check`` rows; ``int2_swing_075`` and
       ``int2_swing`` for the kick on x2; the model's ``sndr`` on the sampled
       trip points; ``tests/test_loop.py``;
       ``doc/notes/comparator-offset-sizing.md``.
   * - DR21
     - The N rows of the drawn int1_sc were turned in place rather than about the
       array centre, and all trunks shared one bank in alphabetical order. OUTP
       carried 477 fF against 400 fF on OUTN, X2P 16.9 fF to VCM against 0.2 fF
       on X2N, and SUMN ran beside P2DB (25.9 fF against 2.1 fF on SUMP), about
       31 fC on SUMN at each P2D edge. In ota1 OUTP coupled 30.9 fF to x2
       against 12.0 fF from OUTN to x1.
     - low
     - Every N row is its P row turned by 180 degrees about the array centre,
       with the N trunks at the left in the mirrored places of the P trunks and
       the upper channels packed as mirror images of the lower ones. The test
       decode is split between the two sides. The summing nodes couple under
       0.04 fF to P2D and P2DB. One int1_sc comparison of 433 (CRPC total, 18.1
       against 16.0 fF) and 11 of 59 in ota1 remain outside 5 % or 2 fF
       (extracted, ``make layout`` at commit 4c54341).
     - ``tests/test_layout_symmetry.py`` on ``build/extracted`` with its listed
       misses; ``signoff run signoff/int1.toml`` (DRC, LVS);
       ``doc/notes/layout-p-n-symmetry.md``.
