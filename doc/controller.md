# Controller

`ricta_ctrl` (`rtl/ricta_ctrl.sv`) counts the ones of the quantizer output Q[6:0] over a programmed number of CLK cycles. It then shifts the 20-bit sum out serially and flags whether the sum lies between two programmed limits. It runs on CLK and captures q on the falling edge, in the middle of the time that q is valid. TEST is a pin of the IP, and the controller only counts what it is given, so the same logic serves normal and test mode.

A window of w cycles adds up to 7 w ones, at most 458,745 for the longest window of 65,535 cycles, which fits in the 20-bit sum with bit 19 never set by the count.

## Ports

| Port | Direction | Width | Description |
|---|---|---|---|
| clk | input | 1 | CLK, 1.28 MHz (781.25 ns) |
| rst_n | input | 1 | reset, active low, asserted asynchronously and released through a two-stage synchroniser |
| cfg_en | input | 1 | while high, cfg_in is shifted into the configuration register at each rising edge |
| cfg_in | input | 1 | configuration word, MSB first |
| start | input | 1 | starts a window at the rising edge where it is high |
| q | input | 7 | thermometer code from the quantizer |
| sum_out | output | 1 | sum, MSB first, while done is high; low otherwise |
| done | output | 1 | high for the 20 bits of the read-out |
| pass | output | 1 | high when limit_low <= sum <= limit_high, from the first bit of the read-out until the next start |

Every output comes straight from a register.

## Configuration word

The word has 56 bits and is shifted in MSB first, so bit 55 goes in first.

| Bits | Field | Meaning |
|---|---|---|
| 55:40 | window | cycles counted, 0 to 65,535 |
| 39:20 | limit_low | lowest sum that passes |
| 19:0 | limit_high | highest sum that passes |

Reset clears the word, which gives a window of 0 and both limits at 0.

## Read-out timing

R0 is the rising edge at which start is high, Rk the k-th rising edge after it and Fk the falling edge that follows Rk. For a window of w cycles:

| Edge | Event |
|---|---|
| R0 | start is sampled. The sum is cleared, pass goes low, and the window and both limits are copied from the configuration register |
| F0 to F(w-1) | q is captured, w samples in all |
| R1 to Rw | each sample is added to the sum |
| Rw | done rises, sum_out shows bit 19, pass shows the result |
| R(w+k), k = 1 to 19 | sum_out shows bit 19-k |
| R(w+20) | done falls and sum_out goes low. pass holds |

A receiver takes bit 19-k at F(w+k) or at R(w+k+1), for k = 0 to 19. q must be settled at every falling edge, and the model sets it just after CLK rises.

After rst_n rises, the logic leaves reset at the second rising edge, so start and cfg_en act from the third rising edge after the release.

## Choices

- A start in any state begins a new window. A window or read-out under way is dropped, done falls at that edge, and the sum and pass are cleared. We chose this because a host that asserts start again wants a fresh count, and it is the only way to abandon a long window without a reset. start held high restarts at every edge, so the window begins at the last rising edge where start is high.
- The configuration register is a shadow. A window runs on the copies taken at its start, so a word shifted in while it runs changes neither its length nor its limits and applies from the next start. When start and cfg_en are high at the same edge, start takes the word as it was before that edge's shift.
- A window of 0 counts nothing. The sum of 0 is read out at once (done rises at R0), and pass is high only when limit_low is 0.

## Verification

### Testbench

`benches/logic_tb.sv` runs the controller on the q of `ricta_model` with `model/nominal.params`. The testbench keeps its own count, a running total of the ones of q taken at every falling edge. A window's expected sum is the difference of the totals at its start edge and at Rw. Every read-out is checked for its sum, its pass flag from the first bit until four cycles after done falls, and the edge at which done rises and falls. pass must also be low right after start. The cases are:

| Mode | Input | Cases |
|---|---|---|
| normal | DC at 0.5 FS | windows of 1 (four times), 2, 37 and 1000 cycles, pass high and low |
| normal | DC at -0.5 FS | 500 cycles |
| normal | DC at 0.25 FS | limit edges, windows of 16 cycles |
| normal | sine at 0.75 FS, 2.5 kHz | 4096 and 65,535 cycles |
| normal | DC at 0.5 FS | start again 121 cycles into a 300-cycle window, start again in the middle of a read-out, a 90-cycle word shifted in during a 200-cycle window and then run, windows of 0 with pass high and low |
| test | input shorted | windows of 1 (four times), 100 and 4096 cycles, limit edges |

A sum can't be known before its window starts, so the limit edges are found by aiming. Each try sets the limits from the previous sum, and the tries go on until sums have landed on limit_low and on limit_high (pass high) and one below and one above (pass low). A case that is not met within 200 tries is a failure. The testbench prints how many tries each mode took.

### Reset test

`benches/logic_reset.sv` starts with every input unknown, rst_n included, and alternates unknown and random inputs through the reset. After the release the inputs are driven: a 5-cycle window, then 2000 cycles of random traffic with occasional starts, a second reset in the middle of traffic and 2000 more cycles. sum_out, done and pass are sampled at every falling edge from the assertion of reset on, and each sample with an x or z counts as an unknown output.

### Running them

`python3 benches/logic.py tb` and `python3 benches/logic.py reset` compile with `iverilog -g2012`, run vvp in `$SIGNOFF_DIR` (or a temporary folder) and print the figures. They exit with 1 when a source is missing, iverilog or vvp fails, or a figure is missing or not a count. `--model` and `--params` name other model files.

| Figure | Value |
|---|---|
| logic_tb.failures | 0 |
| logic_tb.normal_checks | 39 |
| logic_tb.test_checks | 16 |
| logic_reset.unknown_outputs | 0 |

These are from `signoff sim signoff/ricta.toml logic_tb --corner tt` and `signoff sim signoff/ricta.toml logic_reset --corner tt` on the files of this block over commit 8de8f9f. The limit edges took 21 tries in normal mode and 9 in test mode, and the testbench ran in about 10 s.

### Planted fault

`tests/faults/ctrl_window_short.patch` ends each window when two cycles remain instead of one, so every window of two or more cycles is one cycle short. With it the testbench printed failures = 130 (`python3 benches/logic.py tb` on a scratch clone after `patch -p1`).

## Implementation

`benches/logic_flow.py` runs the stock OpenROAD-flow-scripts of `$FLOW_HOME` for ihp-sg13g2 on copies of `flow/ricta_ctrl/` and the RTL, in `$SIGNOFF_DIR` or a temporary folder, with `WORK_HOME` there too, so nothing is written into `$FLOW_HOME`. Synthesis reads the RTL through slang. The settings that differ from the stock flow are:

- CORNERS = slow fast, so that repair sees both corners, with HOLD_SLACK_MARGIN of 0.1 ns.
- CTS_CLUSTER_SIZE = 8 and CTS_BUF_DISTANCE = 100, because Liberty's fanout limit of 8 binds the clock tree too.
- Tracks at 0.48 um in x and 0.42 um in y on Metal1 to Metal5, and a global routing layer adjustment of 0.3.
- Fillers without decap cells.
- CORE_UTILIZATION = 55 and PLACE_DENSITY = 0.70.

`constraint.sdc` sets the 781.25 ns clock with 0.2 ns setup and 0.05 ns hold uncertainty, derates of 0.95 early and 1.05 late, and port delays as follows. q is valid from 100 ns after CLK rises (its input delay) and is captured at the falling edge. The host inputs have 20 % of the period as input delay and the outputs 20 % as output delay, with minimum delays of 0. rst_n is a false path, since it only reaches the synchroniser, and the synchroniser's output is timed for recovery and removal.

We don't run the flow's KLayout DRC or its LVS (`make lvs` fails as installed), so the only layout check is the detailed router's.

After the final extraction, `flow/ricta_ctrl/corner_report.tcl` writes the worst setup and hold slack of each corner on the routed parasitics, and the die and cell areas. The script prints the worst of the two corners and the router's violation count. It fails when a report is missing or unreadable, when the router's log and its DRC report disagree, or when the figures differ from the flow's own metrics.

| Figure | slow | fast | Printed |
|---|---|---|---|
| setup slack (ns) | 290.6174 | 290.5164 | 290.516 |
| hold slack (ns) | 0.3857 | 0.1243 | 0.1243 |
| routing violations | | | 0 |
| die area (um2) | | | 42,302 (205.7 um square) |
| cell area (um2) | | | 17,317 |

These are from `signoff sim signoff/ricta.toml logic_flow --corner tt` on the files of this block over commit 8de8f9f. The flow took 4.0 minutes on 2 cores (196 s in its own steps, 158 s of them in detailed routing) with every core of the machine busy. The netlist has 1088 cells, 144 of them flip-flops. Setup slack is large because the slowest path is q from its 100 ns input delay to the falling edge. The worst hold path is a short one from the configuration register into the window's copies at the fast corner.
