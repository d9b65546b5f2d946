import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
PLOTS = ROOT / "doc" / "plots"
sys.path.insert(0, str(PLOTS))

import plot_controller  # noqa: E402
import plot_model  # noqa: E402


# MODEL PLOTS

@pytest.mark.parametrize("amplitude, expected_dbfs", [(1.0, 0.0), (0.75, 20 * np.log10(0.75))])
def test_bin_centred_sine_reads_its_amplitude_in_dbfs(amplitude, expected_dbfs):
    samples, signal_bin = 2**14, 37
    sine = amplitude * np.sin(2 * np.pi * signal_bin * np.arange(samples) / samples)
    frequency, power = plot_model.spectrum_dbfs(sine)
    assert np.argmax(power) == signal_bin
    assert frequency[signal_bin] == pytest.approx(signal_bin * 1.28e6 / samples)
    assert power[signal_bin] == pytest.approx(expected_dbfs, abs=0.1)


def test_sweep_includes_the_specified_level():
    levels = plot_model.levels_dbfs()
    assert levels[0] == -80 and levels[-1] == 0
    assert np.any(np.isclose(levels, 20 * np.log10(0.75)))


def test_sndr_limit_comes_from_the_limits_file():
    assert plot_model.sndr_limit_db() == 72


def run_script(script, *arguments):
    return subprocess.run([sys.executable, str(PLOTS / script), *map(str, arguments)],
                          capture_output=True, text=True, timeout=300)


def test_model_plot_refuses_a_missing_parameter_file(tmp_path):
    done = run_script("plot_model.py", tmp_path / "absent.params", "--out-dir", tmp_path)
    assert done.returncode != 0 and "missing" in done.stderr
    assert not list(tmp_path.glob("*.png"))


def test_model_plot_needs_one_label_per_file(tmp_path):
    params = ROOT / "model" / "nominal.params"
    done = run_script("plot_model.py", params, params, "--labels", "tt", "--out-dir", tmp_path)
    assert done.returncode != 0
    assert not list(tmp_path.glob("*.png"))


# CONTROLLER PLOT

VCD = """\
$timescale 1ps $end
$scope module plot_tb $end
$var reg 1 ! clk $end
$var reg 7 " q [6:0] $end
$upscope $end
$enddefinitions $end
#0
$dumpvars
0!
b0 "
$end
#500
1!
#600
b111 "
#1000
0!
"""


def test_vcd_changes_are_read_per_signal():
    signals = plot_controller.parse_vcd(VCD)
    assert signals["clk"] == [(0, "0"), (500, "1"), (1000, "0")]
    assert signals["q"] == [(0, "0"), (600, "111")]
    assert plot_controller.value_at(signals["q"], 599) == "0"
    assert plot_controller.as_int(plot_controller.value_at(signals["q"], 600)) == 7


def test_controller_plot_runs_the_rtl(tmp_path):
    done = run_script("plot_controller.py", "--out-dir", tmp_path)
    assert done.returncode == 0, done.stderr
    image = tmp_path / "controller_timing.png"
    assert 0 < image.stat().st_size < 100_000
