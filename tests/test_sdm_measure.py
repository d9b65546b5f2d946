import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import sdm_measure

ROOT = Path(__file__).resolve().parent.parent
T = 781.25e-9
T0 = 10e-6
NS = 1e-9
VDD = 1.2
CYCLES = 263
OFFSETS_NS = [0, 0.25, 0.5, 0.75, 1, 1.25, 1.5, 1.75, 2, 50, 60, 100, 180, 250, 260, 300, 340,
              385.625, 390.625, 391.625, 440, 490, 500, 600, 700, 776.25]
END_P1_NS, END_P2_NS = 385.625, 776.25         # 5 ns before each CLK edge


def rise(k):
    return T0 + k * T


def thermometer(code):
    return [1.0 if bit < code else 0.0 for bit in range(7)]


def bump(cycle, height):
    """Triangle inside one cycle, peaking 300 ns after its CLK rise."""
    return ([rise(cycle) + 250 * NS, rise(cycle) + 300 * NS, rise(cycle) + 340 * NS],
            [0.0, height, 0.0])


def bump_at(cycle, offset_ns, height):
    """Triangle peaking offset_ns after the CLK rise of cycle, 10 ns on each side."""
    peak = rise(cycle) + offset_ns * NS
    return ([peak - 10 * NS, peak, peak + 10 * NS], [0.0, height, 0.0])


def sum_bumps(t, bumps):
    total = np.zeros_like(t)
    for times, values in bumps:
        total += np.interp(t, times, values)
    return total


class Bench:
    """Synthetic sdm.dat, as ngspice wrdata writes it with wr_singlescale and wr_vecnames."""

    def __init__(self):
        self.codes = np.array([3 + k % 2 if k < 30 else [5, 5, 5, 6][k % 4] for k in range(CYCLES)])
        self.early = None                     # code from rise + 60 ns to rise + 250 ns
        self.late = None                      # code from fall + 100 ns to the next rise + 50 ns
        self.bits = thermometer
        self.x1_amplitude, self.x2_amplitude = 0.3, 0.2
        self.x1_bumps, self.x2_bumps = [], []
        self.cm1_bumps, self.cm2_bumps = [], []
        self.vdda = lambda t: np.full_like(t, 100e-6)
        self.vrefp = lambda t: np.full_like(t, 5e-6)
        self.vibias = lambda t: np.full_like(t, 10e-6)
        self.test_end = rise(30)
        self.clk_inverted = False
        self.clk_swing = VDD
        self.start, self.end = 0.0, rise(CYCLES)
        self.names = None
        self.drop = []
        self.level, self.sine_hz = 0.5, 0.0
        self.level_wobble = 0.0

    def grid(self):
        k = np.arange(-13, CYCLES)
        t = (rise(k)[:, None] + np.array(OFFSETS_NS)[None, :] * NS).ravel()
        extra = np.random.default_rng(7).uniform(0, self.end, 4 * CYCLES)
        t = np.unique(np.concatenate(([0.0, self.end], t, extra)))
        return t[(t >= self.start) & (t <= self.end)]

    def q_bits(self, t):
        early = self.codes if self.early is None else self.early
        late = self.codes if self.late is None else self.late
        times, values = [0.0], [self.bits(0)]
        for k in range(CYCLES):
            previous = self.bits(late[k - 1]) if k else self.bits(0)
            r = rise(k)
            times += [r + 50 * NS, r + 60 * NS, r + 250 * NS, r + 260 * NS, r + T / 2 + 100 * NS,
                      r + T / 2 + 110 * NS]
            values += [previous, self.bits(early[k]), self.bits(early[k]), self.bits(self.codes[k]),
                       self.bits(self.codes[k]), self.bits(late[k])]
        values = np.array(values)
        return [VDD * np.interp(t, times, values[:, bit]) for bit in range(7)]

    def clk(self, t):
        k = np.arange(-13, CYCLES + 1)
        r = rise(k)
        times = np.stack([r, r + 1 * NS, r + T / 2, r + T / 2 + 1 * NS], axis=1).ravel()
        values = np.tile([0.0, 1.0, 1.0, 0.0], k.size)
        clk = self.clk_swing * np.interp(t, times, values)
        return self.clk_swing - clk if self.clk_inverted else clk

    def table(self):
        t = self.grid()
        phase = np.sin(2 * np.pi * (t - T0) / (4 * T))
        x1 = self.x1_amplitude * phase + sum_bumps(t, self.x1_bumps)
        x2 = self.x2_amplitude * phase + sum_bumps(t, self.x2_bumps)
        cm1 = 0.6 + sum_bumps(t, self.cm1_bumps)
        cm2 = 0.6 + sum_bumps(t, self.cm2_bumps)
        test = VDD * np.interp(t, [0.0, self.test_end, self.test_end + 1 * NS], [1.0, 1.0, 0.0])
        columns = ([t, self.clk(t)] + self.q_bits(t)
                   + [cm1 + x1 / 2, cm1 - x1 / 2, cm2 + x2 / 2, cm2 - x2 / 2, test]
                   + [-self.vdda(t), -self.vrefp(t), -self.vibias(t)]
                   + [self.level + self.level_wobble * (t > rise(100)), np.full_like(t, self.sine_hz)])
        names = self.names or (["time", "v(clk)"] + ["v(q%d)" % bit for bit in range(7)]
                               + ["v(x1p)", "v(x1n)", "v(x2p)", "v(x2n)", "v(test)",
                                  "i(vdda)", "i(vrefp)", "i(vibias)", "level_in", "sine_in"])
        keep = [index for index, name in enumerate(names) if name not in self.drop]
        return [names[index] for index in keep], np.stack(columns, axis=1)[:, keep]

    def write(self, folder, edit=None):
        names, data = self.table()
        lines = ["".join(" %-15s" % name for name in names)]
        lines += ["".join("% .8e " % value for value in row) for row in data]
        if edit:
            lines = edit(lines)
        path = Path(folder) / "sdm.dat"
        path.write_text("\n".join(lines) + "\n")
        return path


def run(capsys, path, *options):
    code = sdm_measure.main([str(path), *options])
    out, err = capsys.readouterr()
    figures = {}
    for line in out.splitlines():
        match = re.fullmatch(r"(\w+) = (-?[0-9.]+)", line)
        assert match, line
        figures[match.group(1)] = float(match.group(2))
    return code, figures, err


def passes(capsys, bench, folder, *options):
    code, figures, err = run(capsys, bench.write(folder), *options)
    assert code == 0, err
    return figures


def fails(capsys, path, message, *options):
    code, figures, err = run(capsys, path, *options)
    assert code != 0
    assert figures == {}
    assert re.search(message, err), err


# BITSTREAM

def test_default_bench(capsys, tmp_path):
    figures = passes(capsys, Bench(), tmp_path)
    assert figures["cycles"] == CYCLES
    assert figures["mean_error_pct"] == pytest.approx(0, abs=1e-4)
    assert figures["test_mean_pct"] == pytest.approx(0, abs=1e-4)
    assert figures["int1_peak_v"] == pytest.approx(0.3, abs=1e-4)
    assert figures["int2_peak_v"] == pytest.approx(0.2, abs=1e-4)
    assert figures["startup_cm_mv"] == pytest.approx(0, abs=1e-3)
    assert figures["supply_ua"] == pytest.approx(115, abs=0.01)


def test_constant_code(capsys, tmp_path):
    bench = Bench()
    bench.codes[30:] = 5
    assert passes(capsys, bench, tmp_path)["mean_error_pct"] == pytest.approx(100 / 14, abs=1e-4)


def test_codes_outside_window_ignored(capsys, tmp_path):
    bench = Bench()
    bench.codes[30:50] = 0
    bench.codes[250:] = 7
    assert passes(capsys, bench, tmp_path)["mean_error_pct"] == pytest.approx(0, abs=1e-4)


def test_level_and_window_options(capsys, tmp_path):
    bench = Bench()
    bench.codes[30:] = 5
    bench.codes[40:60] = 7
    bench.level = 3 / 7
    figures = passes(capsys, bench, tmp_path, "--window", "60", "259")
    assert figures["mean_error_pct"] == pytest.approx(0, abs=1e-4)


def test_negative_level(capsys, tmp_path):
    bench = Bench()
    bench.codes[30:] = 1
    bench.level = -0.75
    figures = passes(capsys, bench, tmp_path)
    assert figures["input_mean"] == pytest.approx(-0.75, abs=1e-4)
    assert figures["mean_error_pct"] == pytest.approx(100 * (0.75 - 5 / 7), abs=1e-4)


def test_sine_input_mean(capsys, tmp_path):
    # Window of cycles 50 to 249 against a sine starting at cycle 0: with a period of
    # 400 cycles the window runs from phase pi/4 to 5 pi/4, a mean of sqrt(2)/pi of the peak.
    bench = Bench()
    bench.codes[30:] = 5
    bench.level, bench.sine_hz = 0.7, 1 / (400 * T)
    figures = passes(capsys, bench, tmp_path)
    expected = 0.7 * np.sqrt(2) / np.pi
    assert figures["input_mean"] == pytest.approx(expected, abs=1e-4)
    assert figures["mean_error_pct"] == pytest.approx(100 * (3 / 7 - expected), abs=1e-3)


def test_bits_counted_in_any_order(capsys, tmp_path):
    bench = Bench()
    bench.codes[30:] = 5
    bench.bits = lambda code: thermometer(code)[::-1] if code == 5 else thermometer(code)
    assert passes(capsys, bench, tmp_path)["mean_error_pct"] == pytest.approx(100 / 14, abs=1e-4)


def test_test_mean(capsys, tmp_path):
    bench = Bench()
    bench.codes[10:30] = 4
    bench.codes[:10] = 7
    assert passes(capsys, bench, tmp_path)["test_mean_pct"] == pytest.approx(100 / 7, abs=1e-4)


def test_no_test_mode(capsys, tmp_path):
    # The 0.75 FS bench keeps TEST low from the ramp: 100-cycle window from cycle 20,
    # codes 6 and 7 in turn (mean 13/14 of the way, 0.857 of FS), no test figure.
    bench = Bench()
    bench.test_end = 0.0
    bench.level = 0.75
    bench.codes[:] = [6 + k % 2 for k in range(CYCLES)]
    figures = passes(capsys, bench, tmp_path, "--window", "20", "119", "--startup", "10", "20",
                     "--no-test-mode")
    assert "test_mean_pct" not in figures
    assert figures["input_mean"] == pytest.approx(0.75)
    assert figures["mean_error_pct"] == pytest.approx(100 * (6 / 7 - 0.75), abs=1e-4)
    # Without the option the same file fails: TEST never went high.
    fails(capsys, bench.write(tmp_path), "TEST is not high", "--window", "20", "119",
          "--startup", "10", "20")


def test_no_test_mode_still_needs_test_low(capsys, tmp_path):
    bench = Bench()                           # TEST high to cycle 30, inside a window from 20
    fails(capsys, bench.write(tmp_path), "TEST is not low", "--window", "20", "119",
          "--startup", "10", "20", "--no-test-mode")


def test_sampled_at_falling_edge(capsys, tmp_path):
    # Codes differ at the rise, at rise + 100 ns and after the fall, so only
    # the falling edge gives 6 (5/7 of full scale).
    bench = Bench()
    bench.codes[30:] = 6
    bench.early = np.full(CYCLES, 2)
    bench.late = np.full(CYCLES, 1)
    figures = passes(capsys, bench, tmp_path)
    assert figures["mean_error_pct"] == pytest.approx(100 * (5 / 7 - 0.5), abs=1e-4)
    assert figures["test_mean_pct"] == pytest.approx(0, abs=1e-4)


# INTEGRATOR SWING

@pytest.mark.parametrize("x1, x2", [(0.45, 0.3), (0.3, 0.45)])
def test_peaks(capsys, tmp_path, x1, x2):
    bench = Bench()
    bench.x1_amplitude, bench.x2_amplitude = x1, x2
    for cycle in (30, 49, 250, 255):
        bench.x1_bumps.append(bump(cycle, 0.9))
        bench.x2_bumps.append(bump(cycle, -0.9))
    figures = passes(capsys, bench, tmp_path)
    assert figures["int1_peak_v"] == pytest.approx(x1, abs=1e-4)
    assert figures["int2_peak_v"] == pytest.approx(x2, abs=1e-4)


def test_negative_peak(capsys, tmp_path):
    bench = Bench()
    bench.x2_amplitude = 0.0
    bench.x2_bumps.append(bump(100, -0.52))
    figures = passes(capsys, bench, tmp_path)
    assert figures["int2_peak_v"] == pytest.approx(0.52, abs=1e-4)
    assert figures["int1_peak_v"] == pytest.approx(0.3, abs=1e-4)


# START-UP COMMON MODE

@pytest.mark.parametrize("inside, outside, expected", [
    ("cm2_bumps", "cm1_bumps", 12.0),
    ("cm1_bumps", "cm2_bumps", 12.0),
])
def test_startup_common_mode(capsys, tmp_path, inside, outside, expected):
    bench = Bench()
    getattr(bench, inside).append(bump_at(45, END_P1_NS, -0.012))
    for cycle in (39, 51, 60):
        getattr(bench, outside).append(bump_at(cycle, END_P2_NS, 0.025))
        getattr(bench, inside).append(bump_at(cycle, END_P1_NS, -0.025))
    figures = passes(capsys, bench, tmp_path)
    assert figures["startup_cm_mv"] == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("offset, expected", [(END_P1_NS, 20.0), (END_P2_NS, 20.0)])
def test_startup_both_phases(capsys, tmp_path, offset, expected):
    bench = Bench()
    bench.cm2_bumps.append(bump_at(44, offset, 0.020))
    assert passes(capsys, bench, tmp_path)["startup_cm_mv"] == pytest.approx(expected, abs=1e-3)


def test_startup_ignores_switching_spike(capsys, tmp_path):
    # A 300 mV spike between the settled instants is a switching transient, while a
    # 15 mV shift at the end of a phase is a common-mode error.
    bench = Bench()
    bench.cm2_bumps.append(bump(45, 0.3))
    bench.cm1_bumps.append(bump_at(46, END_P2_NS, 0.015))
    assert passes(capsys, bench, tmp_path)["startup_cm_mv"] == pytest.approx(15.0, abs=1e-3)


@pytest.mark.parametrize("cycle, offset, expected", [
    (40, END_P1_NS, 20.0), (50, END_P2_NS, 20.0), (39, END_P2_NS, 0.0), (51, END_P1_NS, 0.0),
])
def test_startup_range_edges(capsys, tmp_path, cycle, offset, expected):
    bench = Bench()
    bench.cm1_bumps.append(bump_at(cycle, offset, 0.020))
    assert passes(capsys, bench, tmp_path)["startup_cm_mv"] == pytest.approx(expected, abs=1e-3)


# SUPPLY

def test_supply_time_weighted(capsys, tmp_path):
    # A 2 ns triangle of 7.8125 mA at every CLK rise adds 10 uA on average. The
    # samples crowd around it, so a plain sample mean would read far high.
    def vdda(t):
        phase = np.mod(t - T0, T)
        spike = np.interp(phase, [0, 1 * NS, 2 * NS], [0, 7.8125e-3, 0], right=0)
        outside = np.interp(t, [0, rise(45), rise(45) + NS, rise(255), rise(255) + NS, 1],
                            [1e-3, 1e-3, 0, 0, 1e-3, 1e-3])
        return 100e-6 + spike + outside

    bench = Bench()
    bench.vdda = vdda
    figures = passes(capsys, bench, tmp_path)
    assert figures["supply_ua"] == pytest.approx(125, abs=0.01)

    names, data = bench.table()
    inside = (data[:, 0] >= rise(50)) & (data[:, 0] <= rise(250))
    assert -1e6 * data[inside, names.index("i(vdda)")].mean() > 200


def test_supply_sign(capsys, tmp_path):
    bench = Bench()
    for name in ("vdda", "vrefp", "vibias"):
        value = {"vdda": -100e-6, "vrefp": -5e-6, "vibias": -10e-6}[name]
        setattr(bench, name, lambda t, value=value: np.full_like(t, value))
    assert passes(capsys, bench, tmp_path)["supply_ua"] == pytest.approx(-115, abs=0.01)


# COLUMN NAMES

def test_bare_names(capsys, tmp_path):
    bench = Bench()
    bench.names = (["time", "clk"] + ["q%d" % bit for bit in range(7)]
                   + ["x1p", "x1n", "x2p", "x2n", "test", "vdda#branch", "vrefp#branch",
                      "vibias#branch", "level_in", "sine_in"])
    bench.codes[30:] = 5
    figures = passes(capsys, bench, tmp_path)
    assert figures["mean_error_pct"] == pytest.approx(100 / 14, abs=1e-4)
    assert figures["supply_ua"] == pytest.approx(115, abs=0.01)


def test_extra_columns_ignored(capsys, tmp_path):
    def edit(lines):
        return [line + (" v(vcm)" if index == 0 else " 0.6") for index, line in enumerate(lines)]

    code, figures, err = run(capsys, Bench().write(tmp_path, edit))
    assert code == 0, err
    assert figures["supply_ua"] == pytest.approx(115, abs=0.01)


# INPUTS THAT MUST FAIL

def edit_row(row, change):
    def edit(lines):
        fields = lines[row].split()
        lines[row] = " ".join(change(fields))
        return lines
    return edit


@pytest.mark.parametrize("edit, message", [
    (edit_row(0, lambda f: [name.replace("i(vrefp)", "i(vrefn)") for name in f]),
     r"i\(vrefp\) is missing"),
    (edit_row(0, lambda f: [name.replace("v(test)", "q3") for name in f]),
     r"more than one name"),
    (edit_row(0, lambda f: [name.replace("v(x2n)", "time") for name in f]), r"repeats"),
    (lambda lines: lines[1:], r"no header"),
    (lambda lines: lines[:1], r"fewer than two"),
    (lambda lines: lines[:1] + lines[1:2], r"fewer than two"),
    (edit_row(500, lambda f: f[:3] + ["abc"] + f[4:]), r"garbled"),
    (edit_row(500, lambda f: f[:-1]), r"garbled|columns"),
    (edit_row(500, lambda f: f + ["1.0"]), r"garbled|columns"),
    (edit_row(0, lambda f: f + ["v(extra)"]), r"columns under a header"),
    (edit_row(3000, lambda f: f[:9] + ["nan"] + f[10:]), r"NaN"),
    (edit_row(3000, lambda f: f[:9] + ["NaN"] + f[10:]), r"NaN"),
    (edit_row(3000, lambda f: f[:9] + ["inf"] + f[10:]), r"NaN or infinite"),
    (lambda lines: lines[:1000] + ["# comment"] + lines[1000:], r"garbled"),
    (lambda lines: lines[:1000] + lines[1200:1201] + lines[1000:], r"backwards"),
])
def test_garbled_inputs_fail(capsys, tmp_path, edit, message):
    fails(capsys, Bench().write(tmp_path, edit), message)


@pytest.mark.parametrize("column", ["v(q3)", "v(clk)", "v(x2n)", "v(test)", "i(vibias)",
                                    "level_in", "sine_in"])
def test_missing_column_fails(capsys, tmp_path, column):
    bench = Bench()
    bench.drop = [column]
    fails(capsys, bench.write(tmp_path), re.escape(column) + " is missing")


def test_changing_level_fails(capsys, tmp_path):
    bench = Bench()
    bench.level_wobble = 0.01
    fails(capsys, bench.write(tmp_path), "level_in is not constant")


@pytest.mark.parametrize("level, sine_hz", [(1.5, 0.0), (0.5, -1e4)])
def test_input_out_of_range_fails(capsys, tmp_path, level, sine_hz):
    bench = Bench()
    bench.level, bench.sine_hz = level, sine_hz
    fails(capsys, bench.write(tmp_path), "out of range")


def test_truncated_file_fails(capsys, tmp_path):
    bench = Bench()
    bench.end = rise(200)
    fails(capsys, bench.write(tmp_path), r"before cycle 249 is complete")


def test_file_ending_inside_last_window_cycle_fails(capsys, tmp_path):
    bench = Bench()
    bench.end = rise(250) - 100 * NS
    fails(capsys, bench.write(tmp_path), r"before cycle 249 is complete")


def test_late_start_fails(capsys, tmp_path):
    bench = Bench()
    bench.start = rise(20)
    fails(capsys, bench.write(tmp_path), r"after cycle 10 begins")


def test_missing_file_fails(capsys, tmp_path):
    fails(capsys, tmp_path, r"sdm.dat does not exist")
    fails(capsys, tmp_path / "other.dat", r"does not exist")


def test_no_path_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code = sdm_measure.main([])
    out, err = capsys.readouterr()
    assert code != 0 and out == "" and "SIGNOFF_DIR" in err


def test_binary_file_fails(capsys, tmp_path):
    path = tmp_path / "sdm.dat"
    path.write_bytes(bytes(range(256)) * 4)
    fails(capsys, path, r"header|text|garbled")


# WAVEFORMS THAT MUST FAIL

def test_flat_clock_fails(capsys, tmp_path):
    bench = Bench()
    bench.clk_swing = 0.1
    fails(capsys, bench.write(tmp_path), r"CLK swings")


def test_inverted_clock_fails(capsys, tmp_path):
    bench = Bench()
    bench.clk_inverted = True
    fails(capsys, bench.write(tmp_path), r"CLK is not high")


def test_undefined_q_fails(capsys, tmp_path):
    bench = Bench()
    bench.bits = lambda code: [0.5] + thermometer(code)[1:] if code == 6 else thermometer(code)
    fails(capsys, bench.write(tmp_path),
          r"q0 is between logic levels at the sampling edge of cycle 31")


def test_test_low_in_test_cycles_fails(capsys, tmp_path):
    bench = Bench()
    bench.test_end = rise(29)
    fails(capsys, bench.write(tmp_path), r"TEST is not high over cycles 10..29")


def test_test_high_in_window_fails(capsys, tmp_path):
    bench = Bench()
    bench.test_end = rise(60)
    fails(capsys, bench.write(tmp_path), r"TEST is not low over cycles 50..249")


def test_empty_range_fails(capsys, tmp_path):
    fails(capsys, Bench().write(tmp_path), r"empty or negative", "--window", "60", "50")


# ENTRY POINT

def test_script_reads_signoff_dir(tmp_path):
    Bench().write(tmp_path)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "benches/sdm_measure.py"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["cycles", "input_mean", "window_mean", "mean_error_pct", "int1_peak_v", "int2_peak_v",
                     "startup_cm_mv", "supply_ua", "x1_start_v", "x2_start_v", "test_mean_pct"]


def test_script_fails_on_empty_folder(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "benches/sdm_measure.py"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "sdm.dat" in result.stderr


# WINDOW START AND MEAN

@pytest.mark.parametrize("x1, x2", [(0.3, 0.2), (0.2, 0.3)])
def test_window_start_state(capsys, tmp_path, x1, x2):
    bench = Bench()
    bench.x1_amplitude, bench.x2_amplitude = x1, x2
    figures = passes(capsys, bench, tmp_path)

    # middle of P1 of cycle 50, where the integrators hold
    phase = np.sin(2 * np.pi * (50 * T + T / 4) / (4 * T))
    assert figures["x1_start_v"] == pytest.approx(x1 * phase, abs=1.5e-3)
    assert figures["x2_start_v"] == pytest.approx(x2 * phase, abs=1.5e-3)


def test_window_mean(capsys, tmp_path):
    bench = Bench()
    bench.codes = np.array([2 if k < 50 else [5, 6, 6, 6][k % 4] for k in range(CYCLES)])
    figures = passes(capsys, bench, tmp_path)
    assert figures["window_mean"] == pytest.approx((3 / 7 + 3 * 5 / 7) / 4, abs=1e-5)
