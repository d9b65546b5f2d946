Ricta modulator on transistors: supply ramp, start-up, 200-cycle window at 0.5 FS
.include sdm_top.inc

* 0.5 FS DC unless signoff sim --at sets level or sine_hz
.param level = 0.5
.param sine_hz = 0
* TEST is held high for cycles 0 to 29, then the window starts at cycle 50
.param ttest = {tramp + 30*tclk}
.param test_level = {vdd}

.control
set num_threads=1
save clk test q0 q1 q2 q3 q4 q5 q6 xdut.x1p xdut.x1n xdut.x2p xdut.x2n vdda#branch vrefp#branch vibias#branch
* 10 us ramp, 250 cycles and 20 ns. The step is capped at 10 ns rather than 2 ns, which
* made the cycles of a ten-cycle probe 25 % faster; a whole run still takes about an hour.
tran 1n 205.3325u 0 10n
let x1p = v(xdut.x1p)
let x1n = v(xdut.x1n)
let x2p = v(xdut.x2p)
let x2n = v(xdut.x2n)
set wr_singlescale
set wr_vecnames
let level_in = 0*time + level
let sine_in = 0*time + sine_hz
wrdata sdm.dat clk q0 q1 q2 q3 q4 q5 q6 x1p x1n x2p x2n test i(vdda) i(vrefp) i(vibias) level_in sine_in
* time points and Newton iterations of the run, for the run-time figures
rusage all
.endc
.end
