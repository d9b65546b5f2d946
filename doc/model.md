# Loop model

`model/ricta_model.sv` is a real-number model of the Ricta loop in SystemVerilog for Icarus Verilog (`-g2012`). It takes one step a clock cycle and computes each integrator's new output from the charge that its capacitors move between P1 and P2. It carries the error terms that the specification asks of the model: finite OTA gain, GBW and slew, kT/C and OTA noise, MIM nonlinearity and the value of every DAC unit. With ideal parameters it is the loop of `model/loop.py`.

The parameters come from one text file. The model bench measures them on the netlist under test at each corner, so a wrongly sized unit or a slow OTA reaches the model. `model/nominal.params` holds the design values, written by hand, and `tests/cases/ideal.params` holds the ideal loop.

## Ports and timing

| Port | Direction | Description |
|---|---|---|
| clk | input | CLK, P1 while high and P2 while low |
| test | input | high shorts the input to common mode (u = 0) |
| vin | input, real | differential input VINP - VINN, volts |
| q[6:0] | output | comparator k's output, set just after CLK rises and held through CLK low |
| x1, x2 | output, real | differential integrator outputs, volts, for observation |

At the rising edge of cycle n the model takes the state x1(n), x2(n) left by the last P2, sets q from x2(n), samples u(n) and computes the state at the end of the coming P2. x1 and x2 take the new state when CLK falls and hold it until the next fall. The parameter file is named by the plusarg `+model_params=PATH` and read at time 0.

## Equations

Each side s (p, n) is worked out on its own. A side output sits at vcm +- x/2, and a capacitor of value C0 holds the charge Q(V) = C0 (V + vc1 V^2/2 + vc2 V^3/3) at the voltage V from its driven plate to its top plate.

- int1: in P1 unit k samples VINs - vcmi, with VINP = vcm + u/2 and VINN = vcm - u/2. In P2 its bottom plate goes to vrefp on side p and vrefn on side n when q[k] = 1, and the other way round when q[k] = 0. The charge moved onto Ci is the sum over the units of Q(V_P1) - Q(V_P2).
- int2: in P1 Cs2 samples its side of x1(n) and the DAC units sample vcm. In P2 Cs2 goes to vcm and the units go to the references as in int1.
- Ci: the new side output solves Q_Ci(V_new) = Q_Ci(V_old) + moved, where V is the output minus vcmi, by Newton steps from the linear answer.
- The ideal change d is the difference of the two side steps, plus int1_resonator x2(n) for int1.
- Finite gain: the target is (1 - alpha) x(n) + d / (1 + 1/(A beta)), with alpha = (sum of the sampling capacitances over Ci) / A. For int1 the sum is the seven units and the resonator capacitor (|int1_resonator| Ci). For int2 it is Cs2 and the seven DAC units. Both sides are averaged.
- Settling: the step is the target minus x(n), tau = 1/(2 pi beta gbw), T = phase_s and SR the slew rate. A step up to SR tau settles linearly and leaves the error step exp(-T/tau). A larger step slews for t0 = |step|/SR - tau and leaves sign(step) SR tau exp(-(T - t0)/tau) when t0 < T. Otherwise the output moves only sign(step) SR T. The new state is x(n) plus the step minus the error.
- Noise: u gets sqrt(32) (ktc_uvrms n1 + ota_uvrms n2) 1e-6 V, where n1 and n2 are independent standard normal draws made every cycle (xorshift64* seeded through splitmix64, then Box-Muller). The same seed gives the same sequence.
- Quantizer: q[k] = x2(n) > trip_k, and m is the number of ones.

With every unit at Cu, linear capacitors and ideal OTAs this gives x1(n+1) = x1(n) + a1 (u - v) + g x2(n) and x2(n+1) = x2(n) + a2 x1(n) - b2 v(n), where a1 = 7 Cu/Ci, a2 = Cs2/Ci2, b2 = 7 Cu2/Ci2, g = int1_resonator and v = (2m - 7)/7 (vrefp - vrefn).

## Parameters

The file holds one `name value` pair a line in SI units, and `#` starts a comment. Every name is required, and the model stops with `$fatal` (vvp exits with 1) on a missing file, a missing, unknown or repeated name, a value that is not a decimal number, or a value out of range: a capacitance of 0 or less, a gain of 1 or less, a GBW, beta, slew or phase of 0 or less, a beta above 1, negative noise, or a seed that is not an integer from 0 to 2^31 - 1.

| Name | Unit | Meaning | Source |
|---|---|---|---|
| vrefp_v, vrefn_v | V | references (1.0, 0.2) | bench references |
| vcm_v | V | input and reference common mode (0.6) | bench references |
| vcmi_v | V | summing-node common mode (0.7) | bench references |
| int1_unit_p0 .. p6, int1_unit_n0 .. n6 | F | int1 sampling and DAC units (0.5 pF) | measured by the model bench on the netlist under test |
| int1_ci_p, int1_ci_n | F | int1 integrating capacitor (10 pF) | measured by the model bench on the netlist under test |
| int1_resonator | 1 | signed change of x1 per volt of x2 in one cycle (-28.3 fF / 10 pF) | measured by the model bench on the netlist under test |
| int2_sampling_p, int2_sampling_n | F | Cs2 (0.5 pF) | measured by the model bench on the netlist under test |
| int2_unit_p0 .. p6, int2_unit_n0 .. n6 | F | int2 DAC units (50 fF) | measured by the model bench on the netlist under test |
| int2_ci_p, int2_ci_n | F | int2 integrating capacitor (450 fF) | measured by the model bench on the netlist under test |
| ota1_gain, ota2_gain | 1 | differential DC gain (2000, 1000) | measured by the model bench on the netlist under test |
| ota1_gbw_hz, ota2_gbw_hz | Hz | unity-gain frequency with the P2 load (60 MHz, 30 MHz) | measured by the model bench on the netlist under test |
| ota1_beta, ota2_beta | 1 | P2 feedback factor (0.71, 0.5) | measured by the model bench on the netlist under test |
| ota1_slew_v_per_s, ota2_slew_v_per_s | V/s | differential slew rate (50 V/us, 20 V/us) | measured by the model bench on the netlist under test |
| phase_s | s | time the integrators settle in P2 (380 ns) | measured by the model bench on the netlist under test |
| trip0 .. trip6 | V | trip point of comparator k on x2 ((k - 3) 0.8/9) | measured by the model bench on the netlist under test |
| ktc_uvrms | uV | input-referred in-band kT/C of both phases (12) | measured by the model bench on the netlist under test |
| ota_uvrms | uV | input-referred in-band noise of ota1 and the bias (20) | measured by the model bench on the netlist under test |
| mim_vc1_per_v, mim_vc2_per_v2 | 1/V, 1/V^2 | MIM voltage coefficients (-26e-6, 5e-6) | SG13G2 Process Specification, section 2.12 |
| seed | 1 | noise sequence (1) | the sample's mismatch seed, 1 at nominal matching |
| x1_start_v, x2_start_v | V | integrator state at time 0 (0) | the transistors' state at the window in the agreement run, 0 otherwise |

The design values are in brackets.

## The model bench

`benches/model.py` is the command of the `model` bench. At each corner and mismatch sample it simulates the blocks on the netlist under test (signoff's header and netlist, so the drawn int1 is its extraction), writes `ricta.params` in its run folder and runs the model. The bench decks are included as they stand, with the cells' own files dropped (`benches/model_blocks.py`).

| Parameter | Deck | Figure taken |
|---|---|---|
| ota1_gain | `ota1_ac` | gain at 10 Hz |
| ota1_gbw_hz | `ota1_loop` | differential loop crossover over ota1_beta |
| ota1_beta, ktc_uvrms, ota_uvrms | `noise` | summing-node divider; kT/C; the in-band and sampled ota1 terms, root-sum-square |
| ota2_gain, ota2_gbw_hz | `ota2_loop` | peak differential loop gain and crossover, each over ota2_beta |
| ota2_beta | capacitors | Ci2 over Ci2 + Cs2 + the seven units, summing-node wiring left out |
| int1_resonator | own deck | change of x1 over one cycle with x2 preset 0.2 V above and below, same input and codes, int1 and int2 instantiated from the modulator's own wiring |
| ota1_slew_v_per_s, ota2_slew_v_per_s | the same deck | steepest slope of x1 and of x2 in that P2, from 10 ns after its edge, the larger of the two runs; the input and int1's code give the largest \|u - v\| of the loop, as in `int1_settle` |
| phase_s | none | half the period less the 10 ns widest gap of the clock_gap row, 380.6 ns |
| trip0 .. trip6 | `benches/trip_points.py` | bisection of each comparator on its own x2 source, one ladder |
| int1_*, int2_* capacitors | `benches/unit_caps.py` | charge per volt into the held summing node, one AC point each |

The slope of x1 is the step over tau where the OTA does not slew, a lower bound of its slew rate. The model then keeps that step and every smaller one linear. P2 is not measured, because with tau near 20 ns the error left after 380 ns is below e^-19 of the step. The decks run four at a time, each on one thread. Each deck draws its own mismatch from the sample's seed, so the parameters of one sample are draws of the same devices in different decks, not one draw.

The `sdm` bench makes the same characterisation at its corner without the noise bench (a transient carries no noise), starts the model from x1 and x2 in the middle of the window's first P1, and runs the same 200 cycles (`benches/sdm_run.py`).

## Running the model

`model/run_model.py` compiles the model with the top `model/model_top.sv` into a build folder (a temporary folder unless one is given, never the checkout) and runs vvp. The top drives level_v + amplitude_v sin(2 pi f t) or the test pin for a given number of cycles and writes m, x1 and x2 of every cycle. A failed compile or run, or an output that is short or garbled, raises `ModelError`.

| Function | Returns |
|---|---|
| `run(params, cycles, level_v, amplitude_v, frequency_hz, test, changes, build)` | codes, x1, x2 and the child's CPU seconds |
| `sndr_db(params, cycles=2**14, level=0.75, skip=1024, ...)` | SNDR of a coherent sine on the odd prime bin nearest 3 kHz, after a settling prefix |
| `idle_uvrms(params, cycles=2**14, skip=1024, ...)` | in-band rms of the output with TEST high, bins 0 and 1 left out, in uV at the input |
| `run_mean(params_path, level, cycles=200)` | bitstream mean, as a share of full scale, at a DC input of level times full scale from the file's start state |

`changes` replaces values of the file for one run, for example the start state. The spectra use the Hann window and bin counts of `loop.sndr_db`.

`python3 model/run_model.py PARAMS [--build DIR] [--cycles N] [--mean LEVEL]` prints `sndr_db`, `idle_uvrms`, `dc_mean` (with `--mean`) and `run_s` as `name = number`. It exits with 1 when the model cannot run and with 2 on a usage error. One run of 2^14 cycles takes about 1.5 s of CPU, and 2^16 cycles about 7.4 s.

## Results

These figures are from the model with the files named, not from parameters measured at a corner.

| Case | Figure |
|---|---|
| nominal.params, 2^14 cycles | sndr_db 80.43, idle_uvrms 30.05 |
| nominal.params, 2^16 cycles | sndr_db 80.30, idle_uvrms 29.59 |
| nominal.params, 200 cycles at 0.5 FS from x = 0 | dc_mean 0.49286 |
| ideal.params, mean of the eight seeded 2^16 runs of `loop.ideal_sqnr_db` | 81.97 dB, against 82.01 dB from `loop.py` |

The tests in `tests/test_model.py` also check each error term against its own equation, on 4 seeded runs of 2^14 cycles (bin 37) from the ideal file:

| Change | Model SQNR | Expected |
|---|---|---|
| none | 82.17 dB | 82.13 dB (`loop.py`) |
| ota1_gain = 4 | 8.41 dB lost | 8.43 dB (linear loop with the leaky pole) |
| ota1_gbw_hz = 4 MHz, ota1_slew_v_per_s = 0.5 V/us | 6.15 dB lost | 6.25 dB (ideal loop with the settling error on every int1 step) |
| int1_unit_p3 = 0.45 pF | 49.54 dB | 49.60 dB (`loop.py` through `loop.dac`) |

We compare means of several runs because the quantized loop is chaotic. The ideal file's gain of 1e12 changes each step by about 1e-13 V, and the resonator loop lets such a difference grow by about 0.16 % a cycle until the runs part, after about 8000 cycles.

## What the model leaves out

- Comparator offset, hysteresis, noise and metastability beyond the measured trip points.
- Switch resistance, charge injection, clock feedthrough, clock jitter and the non-overlap gaps. Only the OTAs limit settling.
- Reference source resistance and ripple, so the 100 Ohm reference drop is not in the DC mean.
- Common-mode behaviour. Each side is recentred on vcm every cycle, and the CMFB is not modelled.
- OTA output clipping and gain that varies with swing. Settling has one pole and a symmetric slew rate.
- int1's load step when Cs2 connects in P1, and settling of int2's sampling in P1.
- Parasitic capacitance on the summing nodes, except as it enters the measured beta.
- Mismatch between the two resonator capacitors and their MIM nonlinearity, because the resonator is one signed gain.
- Flicker noise and any noise shape. Both noise terms are white at the input, and int2's noise is in them.
