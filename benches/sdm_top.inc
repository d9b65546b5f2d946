* Ricta modulator on transistors: the circuit, sources and run settings of the sdm benches.
* The deck sets level, sine_hz, ttest and test_level.
.include $ROOT/circuits/int1.sp
.include $ROOT/circuits/int2.sp
.include $ROOT/circuits/quantizer.sp
.include $ROOT/circuits/ricta_sdm.sp

.param tclk = 781.25n
.param tramp = 10u
* CLK is held low through the ramp and first rises exactly at its end. Clocked in the ramp,
* the comparators regenerated at 0.6 to 0.7 V of supply, below the supply range, and their
* Newton iterates left the rails there (doc/notes/sdm-timestep-stop.md). A chip's power-on
* reset holds the clock the same way.
.param tdclk = {tramp}

* SUPPLIES AND REFERENCES
* everything ramps with the supply over 10 us
vdda vdda 0 pwl(0 0 {tramp} {vdd})
vddd vddd 0 pwl(0 0 {tramp} {vddd})
vrefp refp_in 0 pwl(0 0 {tramp} 1.0)
rrefp refp_in vrefp 100
vrefn_src vrefn_in 0 pwl(0 0 {tramp} 0.2)
rrefn vrefn_in vrefn 100
vcm_src vcm_in 0 pwl(0 0 {tramp} 0.6)
rcm vcm_in vcm 100
vcmi_src vcmi_in 0 pwl(0 0 {tramp} 0.7)
rcmi vcmi_in vcmi 100
iib 0 ibias_src pwl(0 0 {tramp} 10u)
rib ibias_src 0 10meg
* ammeter oriented like a supply, negative while IBIAS flows into the pin
vibias ibias ibias_src 0

* INPUT
* level is the input's share of full scale (0.8 V differential), held from the end of the
* ramp, or the peak of a sine of sine_hz that starts there. The deck sets both, and
* make sdm_inputs sets them through signoff sim --at.
.csparam level = {level}
.csparam sine_hz = {sine_hz}
bvinp vinp_in 0 v = 0.6*min(time/{tramp}, 1) + {0.4*level}*({sine_hz} > 0 ? sin(6.283185307*{sine_hz}*max(time - {tramp}, 0)) : min(time/{tramp}, 1))
rinp vinp_in vinp 1k
bvinn vinn_in 0 v = 0.6*min(time/{tramp}, 1) - {0.4*level}*({sine_hz} > 0 ? sin(6.283185307*{sine_hz}*max(time - {tramp}, 0)) : min(time/{tramp}, 1))
rinn vinn_in vinn 1k

* CLOCK AND TEST
vclk clk_src 0 pulse(0 {vddd} {tdclk} 1n 1n {tclk/2 - 1n} {tclk})
rclk clk_src clk 100
* TEST is held at test_level (the deck's) from the ramp to ttest, then low
vtest test_src 0 pwl(0 0 {tramp} {test_level} {ttest} {test_level} {ttest + 1n} 0)
rtest test_src test 100

xdut vdda vddd 0 vinp vinn vrefp vrefn vcm vcmi ibias clk test q0 q1 q2 q3 q4 q5 q6 ricta_sdm

* OUTPUT PINS
XCQ0 q0 0 cap_cmim w=2.58u l=2.58u
XCQ1 q1 0 cap_cmim w=2.58u l=2.58u
XCQ2 q2 0 cap_cmim w=2.58u l=2.58u
XCQ3 q3 0 cap_cmim w=2.58u l=2.58u
XCQ4 q4 0 cap_cmim w=2.58u l=2.58u
XCQ5 q5 0 cap_cmim w=2.58u l=2.58u
XCQ6 q6 0 cap_cmim w=2.58u l=2.58u

* Newton tolerances for this long run. With the defaults (1 pA, 1 uV) and 10 iterations a
* time point, runs stopped with 'timestep too small' at node vrefp right after a CLK rise.
*
* Why runs stopped (doc/notes/sdm-timestep-stop.md): one Newton solve that failed or was
* rejected for its truncation error at a regenerative node (the comparator latches as PC
* moves, or the clkgen P2 path on the first step after a long quiet step into a CLK edge).
* The kit's PSP has no Newton limiting and ngspice retries an OSDI solve from its last
* iterate, so once the iterates left the rails no smaller step came back.
* Two changes keep that first bad solve from happening:
* - breakpoints 2, 1, 0.7, 0.2 and 0.1 ns before every CLK edge (the corners of the two
*   pulses below; vpre2 also adds two 10 ns after it), so the step is short when the edge
*   arrives instead of a 5 to 10 ns step ending on the ramp;
* - trtol = 3 (default 7), so the truncation-error estimate keeps the steps through the
*   latch decisions short enough that Newton converges the first time. trtol = 1 was the
*   first setting that ran through; trtol = 3 ran through at the four corners and at DC
*   and sine inputs with a fifth fewer iterations and the same figures within the
*   bounds of a chaotic bitstream; trtol = 7 stopped.
* With them reltol = 1e-3 is enough (the sign-off default 1e-4 took as many points).
vpre1 pre1 0 pulse(0 1 {tdclk-2n} 1n 0.5n 0.3n {tclk/2})
rpre1 pre1 0 1meg
vpre2 pre2 0 pulse(0 1 {tdclk-0.2n} 0.1n 10n 10n {tclk/2})
rpre2 pre2 0 1meg
.option reltol=1e-3 trtol=3 abstol=1e-10 vntol=1e-5 itl4=40
