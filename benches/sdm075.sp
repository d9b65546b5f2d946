Ricta modulator on transistors at 0.75 FS DC: supply ramp, start-up, 100-cycle window
.include sdm_top.inc

* 0.75 FS DC from the end of the ramp, the largest input the loop is built for
.param level = 0.75
.param sine_hz = 0
* no test mode: TEST stays low, the window starts at cycle 20
.param ttest = {tramp + 10*tclk}
.param test_level = 0

.control
set num_threads=1
save clk test q0 q1 q2 q3 q4 q5 q6 xdut.x1p xdut.x1n xdut.x2p xdut.x2n vdda#branch vrefp#branch vibias#branch
* 10 us ramp, 120 cycles and 20 ns
tran 1n 103.7700u 0 10n
let x1p = v(xdut.x1p)
let x1n = v(xdut.x1n)
let x2p = v(xdut.x2p)
let x2n = v(xdut.x2n)
set wr_singlescale
set wr_vecnames
let level_in = 0*time + level
let sine_in = 0*time + sine_hz
wrdata sdm.dat clk q0 q1 q2 q3 q4 q5 q6 x1p x1n x2p x2n test i(vdda) i(vrefp) i(vibias) level_in sine_in
rusage all
.endc
.end
