import math
from pathlib import Path

import numpy as np
import pytest

import loop
import run_model

ROOT = Path(__file__).resolve().parent.parent
IDEAL = ROOT / "tests" / "cases" / "ideal.params"
NOMINAL = ROOT / "model" / "nominal.params"

PHASE_S = 380e-9
SHORT = dict(states=4, samples=2**14, signal_bin=37)


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    run_model.compile_model(folder)
    return folder


def seeded_sqnr_db(build, changes=None, states=loop.STATES, samples=loop.SAMPLES,
                   signal_bin=loop.SIGNAL_BIN):
    """Mean SQNR of the model at 0.75 FS from loop.py's seeded start states, as loop.case_sqnr_db."""
    sqnr = []
    for x1, x2 in zip(*loop.start_states(states)):
        starts = dict(changes or {}, x1_start_v=x1, x2_start_v=x2)
        sqnr.append(run_model.sndr_db(IDEAL, samples, skip=0, signal_bin=signal_bin,
                                      changes=starts, build=build))
    return -10 * np.log10(np.mean(10 ** (-np.array(sqnr) / 10)))


def one_cycle(build, level_v=0.0, x1=0.0, x2=0.0, params=IDEAL, **changes):
    """x1 and x2 after one cycle from the start state (x1, x2) at a DC input."""
    record = run_model.run(params, 2, level_v=level_v, build=build,
                           changes=dict(changes, x1_start_v=x1, x2_start_v=x2))
    return record.x1[1], record.x2[1]


# IDEAL LOOP

def test_ideal_parameters_reproduce_the_loop_sqnr(build):
    # The quantized loop is chaotic and the model's 1e12 gain moves a trajectory by 1e-13 V,
    # so runs part after about 8000 cycles. The means of loop.py's eight seeded 2^16 runs
    # scatter by about 0.1 dB between such trajectories.
    model = seeded_sqnr_db(build)
    assert model == pytest.approx(loop.ideal_sqnr_db(), abs=0.3)


def test_one_cycle_follows_the_loop_equations(build):
    # x2 = 0.05 sets four comparators, so v = 1/7 of full scale.
    x1, x2 = one_cycle(build, level_v=0.3, x1=0.1, x2=0.05)
    v = 0.8 / 7
    assert x1 == pytest.approx(0.1 + loop.A1 * (0.3 - v) - loop.G * 0.05, abs=1e-9)
    assert x2 == pytest.approx(0.05 + loop.A2 * 0.1 - loop.B2 * v, abs=1e-9)


def test_comparator_k_drives_unit_k(build):
    # x2 = -0.2 sets comparator 0 alone, so only unit 0 of each side sits on VREFP (p) or VREFN (n).
    changes = dict(int1_unit_p0=0.25e-12, int2_unit_p0=25e-15)
    x1, x2 = one_cycle(build, 0.0, x1=0.0, x2=-0.2, **changes)
    side_p = 0.25e-12 * (0.6 - 1.0) + 6 * 0.5e-12 * (0.6 - 0.2)
    side_n = 0.5e-12 * (0.6 - 0.2) + 6 * 0.5e-12 * (0.6 - 1.0)
    assert x1 == pytest.approx((side_p - side_n) / 10e-12 + loop.G * 0.2, abs=1e-10)
    side_p = 25e-15 * (0.6 - 1.0) + 6 * 50e-15 * (0.6 - 0.2)
    side_n = 50e-15 * (0.6 - 0.2) + 6 * 50e-15 * (0.6 - 1.0)
    assert x2 == pytest.approx(-0.2 + (side_p - side_n) / 450e-15, abs=1e-10)


def test_dc_mean_follows_the_loop_equations(build):
    codes, _, _ = loop.run_loop(np.full(200, 0.4), x1=0.1, x2=-0.05)
    expected = loop.output_level(codes[0]).mean()
    changes = dict(x1_start_v=0.1, x2_start_v=-0.05)
    assert run_model.run_mean(IDEAL, 0.5, build=build, changes=changes) == pytest.approx(expected, abs=1e-12)
    assert run_model.run_mean(NOMINAL, 0.5, build=build, changes=changes) == pytest.approx(expected, abs=0.01)


def test_test_pin_shorts_the_input(build):
    shorted = run_model.run(NOMINAL, 200, level_v=0.4, test=True, build=build)
    assert abs(loop.output_level(shorted.codes).mean()) < 0.01
    assert run_model.run_mean(NOMINAL, 0.5, build=build) == pytest.approx(0.5, abs=0.01)


# ERROR TERMS

def test_leak_raises_the_noise_as_the_leaky_pole_predicts(build):
    gain = 4.0
    alpha = (loop.UNITS * loop.CU / loop.CI + loop.G) / gain
    factor = 1 / (1 + 1 / (gain * 0.71))

    # Linear loop with quantizer gain k and int1 at z = 1 - alpha, in-band noise and signal gain.
    k = 2 / loop.B2
    z = np.exp(2j * np.pi * np.linspace(0, loop.BAND_HZ / loop.FS_HZ, 2001)[1:])

    def noise_and_signal(alpha, factor):
        d = (z - 1 + alpha) * (z - 1) + loop.A2 * loop.G * factor
        denominator = d + k * loop.A2 * loop.A1 * factor + k * loop.B2 * (z - 1 + alpha)
        return np.mean(np.abs(d / denominator) ** 2), abs(k * loop.A2 * loop.A1 * factor / denominator[0]) ** 2

    noise, signal = noise_and_signal(alpha, factor)
    ideal_noise, ideal_signal = noise_and_signal(0.0, 1.0)
    predicted = 10 * np.log10(noise / ideal_noise * ideal_signal / signal)

    loss = loop.ideal_sqnr_db(**SHORT) - seeded_sqnr_db(build, dict(ota1_gain=gain), **SHORT)
    assert 6.0 < predicted < 11.0
    assert loss == pytest.approx(predicted, abs=1.5)


def settling_error(step, tau, slew, phase=PHASE_S):
    if abs(step) <= slew * tau:
        return step * math.exp(-phase / tau)
    slewing = abs(step) / slew - tau
    if slewing < phase:
        return math.copysign(slew * tau * math.exp(-(phase - slewing) / tau), step)
    return step - math.copysign(slew * phase, step)


def slow_loop_sqnr_db(gbw, slew, beta=0.71, states=4, samples=2**14, signal_bin=37):
    """The ideal loop with the settling error of int1 taken off every step."""
    tau = 1 / (2 * math.pi * beta * gbw)
    u = loop.sine(samples, signal_bin).tolist()
    thresholds = loop.THRESHOLDS_V.tolist()
    levels = loop.IDEAL_LEVELS_V.tolist()
    sqnr = []
    for x1, x2 in zip(*loop.start_states(states).tolist()):
        codes = np.empty(samples, dtype=int)
        for n in range(samples):
            m = sum(x2 > threshold for threshold in thresholds)
            codes[n] = m
            step = loop.A1 * (u[n] - levels[m]) - loop.G * x2
            x1, x2 = x1 + step - settling_error(step, tau, slew), x2 + loop.A2 * x1 - loop.B2 * levels[m]
        sqnr.append(loop.sndr_of(codes, signal_bin))
    return -10 * np.log10(np.mean(10 ** (-np.array(sqnr) / 10)))


def test_slow_ota_loses_as_the_settling_error_predicts(build):
    # tau = 56 ns and SR tau = 28 mV: about 60 % of the int1 steps slew and all recover.
    gbw, slew = 4e6, 0.5e6
    predicted = loop.ideal_sqnr_db(**SHORT) - slow_loop_sqnr_db(gbw, slew)
    loss = loop.ideal_sqnr_db(**SHORT) - seeded_sqnr_db(
        build, dict(ota1_gbw_hz=gbw, ota1_slew_v_per_s=slew), **SHORT)
    assert predicted > 4.0
    assert loss == pytest.approx(predicted, abs=1.0)


def test_small_unit_loses_as_the_loop_does(build):
    units = np.ones((2, loop.UNITS))
    units[0, 3] = 0.9
    levels, gain = loop.dac(units)
    expected = loop.case_sqnr_db(levels, gain, **SHORT)[0]
    model = seeded_sqnr_db(build, dict(int1_unit_p3=0.45e-12), **SHORT)
    assert loop.ideal_sqnr_db(**SHORT) - expected > 20
    assert model == pytest.approx(expected, abs=0.5)


# SETTLING REGIONS
# x2 = 0 sets three comparators, v = -0.8/7, and an input of d/a1 + v gives int1 the step d.

def int1_step(build, step, tau, slew):
    level = step / loop.A1 - 0.8 / 7
    gbw = 1 / (2 * math.pi * 0.71 * tau)
    return one_cycle(build, level, ota1_gbw_hz=gbw, ota1_slew_v_per_s=slew)[0]


@pytest.mark.parametrize("sign", [1, -1])
def test_settling_linear_step(build, sign):
    tau = PHASE_S / 6
    assert int1_step(build, sign * 0.1, tau, 1e15) == pytest.approx(sign * 0.1 * (1 - math.exp(-6)), abs=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_settling_slewing_step_that_recovers(build, sign):
    # SR tau = 20 mV: the output slews for 4 tau and settles for the last 2 tau.
    tau = PHASE_S / 6
    step = int1_step(build, sign * 0.1, tau, 0.02 / tau)
    assert step == pytest.approx(sign * (0.1 - 0.02 * math.exp(-2)), abs=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_settling_step_that_never_leaves_slewing(build, sign):
    tau = PHASE_S / 3
    assert int1_step(build, sign * 0.1, tau, 0.02 / tau) == pytest.approx(sign * 0.06, abs=1e-9)


def test_finite_gain_leaks_and_scales(build):
    gain, beta = 10.0, 0.71
    x1, _ = one_cycle(build, 0.3, x1=0.1, ota1_gain=gain)
    alpha = (loop.A1 + loop.G) / gain
    change = loop.A1 * (0.3 + 0.8 / 7)
    assert x1 == pytest.approx((1 - alpha) * 0.1 + change / (1 + 1 / (gain * beta)), abs=1e-9)


def mim_step(vc1, vc2):
    """int1's step from x1 = 0.1, x2 = 0 at u = 0.3 with every charge on the MIM curve."""
    def charge(c, v):
        return c * (v + vc1 * v**2 / 2 + vc2 * v**3 / 3)

    def side(sign):
        vin = 0.6 + sign * 0.15
        high, low = (1.0, 0.2) if sign > 0 else (0.2, 1.0)
        moved = 7 * charge(0.5e-12, vin - 0.7) - 3 * charge(0.5e-12, high - 0.7) - 4 * charge(0.5e-12, low - 0.7)
        held = 0.6 + sign * 0.05 - 0.7
        roots = np.roots([10e-12 * vc2 / 3, 10e-12 * vc1 / 2, 10e-12, -(charge(10e-12, held) + moved)])
        real = [root.real for root in roots if abs(root.imag) < 1e-12]
        return min(real, key=lambda root: abs(root - held)) - held

    return side(1) - side(-1)


@pytest.mark.parametrize("vc1", [0.05, -0.05])
def test_mim_charge_is_inverted_on_ci(build, vc1):
    # The coefficients are exaggerated. The differential step cancels most of vc1, but not all,
    # because the plates sit about VCMI = 0.7 V and not the 0.6 V common mode.
    vc2 = 0.02
    linear = loop.A1 * (0.3 + 0.8 / 7)
    assert abs(mim_step(vc1, vc2) - linear) > 1e-5
    assert abs(mim_step(vc1, vc2) - mim_step(-vc1, vc2)) > 1e-7
    x1, _ = one_cycle(build, 0.3, x1=0.1, mim_vc1_per_v=vc1, mim_vc2_per_v2=vc2)
    assert x1 == pytest.approx(0.1 + mim_step(vc1, vc2), abs=1e-10)


# NOISE

def test_noise_sets_the_idle_channel(build):
    # 150 and 200 uV add to 250 uV in band, and the dithered quantizer adds about 20 uV.
    changes = dict(ktc_uvrms=150, ota_uvrms=200)
    record = run_model.run(IDEAL, run_model.SETTLE_CYCLES + 2**14, test=True, changes=changes, build=build)
    assert record.cpu_s < 20
    idle = 1e6 * run_model.in_band_rms_v(loop.output_level(record.codes[run_model.SETTLE_CYCLES:]) * 0.8)
    assert idle == pytest.approx(250, rel=0.1)


def test_seed_repeats_the_draws(build):
    first = run_model.run(NOMINAL, 500, test=True, build=build).codes
    again = run_model.run(NOMINAL, 500, test=True, build=build).codes
    other = run_model.run(NOMINAL, 500, test=True, changes=dict(seed=2), build=build).codes
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)


# SPECTRUM

def test_in_band_rms_known_answers():
    n = 2**14
    sigma = 1e-3
    noise = sigma * np.random.default_rng(1).standard_normal(n)
    assert run_model.in_band_rms_v(noise) == pytest.approx(sigma / np.sqrt(32), rel=0.1)
    tone = 1e-3 * np.sin(2 * np.pi * 37 * np.arange(n) / n)
    assert run_model.in_band_rms_v(tone + 0.2) == pytest.approx(1e-3 / np.sqrt(2), rel=1e-6)
    assert run_model.in_band_rms_v(np.sin(2 * np.pi * 3001 * np.arange(n) / n)) < 1e-6


@pytest.mark.parametrize("record", [np.zeros(10), np.zeros((2, 100)), np.full(100, np.nan)])
def test_in_band_rms_rejects_bad_records(record):
    with pytest.raises(ValueError):
        run_model.in_band_rms_v(record)


def test_tone_bin_is_an_odd_prime_near_3_khz():
    assert run_model.tone_bin(2**14) == 37
    assert run_model.tone_bin(2**15) == 79
    assert run_model.tone_bin(2**16) == 151


def test_spectrum_needs_2_to_the_14_cycles():
    with pytest.raises(ValueError):
        run_model.sndr_db(NOMINAL, 2**13)


# BAD INPUT

def edited(tmp_path, name, line):
    """ideal.params with the line of name replaced by line, or removed when line is None."""
    kept = []
    for text in IDEAL.read_text().splitlines():
        fields = text.split()
        if fields and fields[0] == name:
            if line is None:
                continue
            text = line
        kept.append(text)
    path = tmp_path / "edited.params"
    path.write_text("\n".join(kept) + "\n")
    return path


@pytest.mark.parametrize("name, line", [
    ("ota2_beta", None),
    ("int1_ci_n", None),
    ("seed", "seed 1\nspeed 1"),
    ("trip3", "trip3 0.0\ntrip3 0.0"),
    ("int1_unit_p3", "int1_unit_p3 0.5e-12x"),
    ("int1_unit_p3", "int1_unit_p3 abc"),
    ("int1_unit_p3", "int1_unit_p3 nan"),
    ("int1_unit_p3", "int1_unit_p3"),
    ("int1_unit_p3", "int1_unit_p3 0.5e-12 0.6e-12"),
    ("int1_unit_p3", "int1_unit_p3 1e"),
    ("int1_unit_p3", "int1_unit_p3 0"),
    ("int2_ci_p", "int2_ci_p -450e-15"),
    ("ota1_gain", "ota1_gain 1"),
    ("ota2_gbw_hz", "ota2_gbw_hz 0"),
    ("ota1_beta", "ota1_beta 1.2"),
    ("ota1_beta", "ota1_beta 0"),
    ("ota2_slew_v_per_s", "ota2_slew_v_per_s -1e6"),
    ("phase_s", "phase_s 0"),
    ("ktc_uvrms", "ktc_uvrms -1"),
    ("seed", "seed 1.5"),
])
def test_bad_parameter_file_stops_the_run(build, tmp_path, name, line):
    with pytest.raises(run_model.ModelError):
        run_model.run(edited(tmp_path, name, line), 4, build=build)


def test_edited_file_still_runs(build, tmp_path):
    path = edited(tmp_path, "seed", "seed 7   # comment")
    assert run_model.run(path, 4, build=build).codes.size == 4


def test_missing_parameter_file_stops_the_run(build, tmp_path):
    with pytest.raises(run_model.ModelError):
        run_model.run(tmp_path / "none.params", 4, build=build)


def test_change_of_an_unknown_name_fails(build):
    with pytest.raises(run_model.ModelError):
        run_model.run(IDEAL, 4, changes=dict(ota3_gain=10), build=build)


@pytest.mark.parametrize("text", [
    "3 0.1 0.2\n",
    "3 0.1 0.2\n4 0.1\n",
    "3 0.1 0.2\n4 0.1 x\n",
    "3 0.1 0.2\n8 0.1 0.2\n",
    "3 0.1 0.2\n2.5 0.1 0.2\n",
    "3 0.1 0.2\n4 nan 0.2\n",
])
def test_short_or_garbled_output_fails(tmp_path, text):
    path = tmp_path / "cycles.txt"
    path.write_text(text)
    with pytest.raises(run_model.ModelError):
        run_model.read_record(path, 2)


def test_missing_simulator_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(run_model.shutil, "which", lambda name: None)
    with pytest.raises(run_model.ModelError):
        run_model.run(IDEAL, 4, build=tmp_path)


def test_command_line(build, capsys):
    assert run_model.main([str(NOMINAL), "--build", str(build), "--mean", "0.5"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert 76 < float(figures["sndr_db"]) < 84
    assert 20 < float(figures["idle_uvrms"]) < 40
    assert float(figures["dc_mean"]) == pytest.approx(0.5, abs=0.01)
    assert run_model.main([str(ROOT / "none.params"), "--build", str(build)]) == 1
