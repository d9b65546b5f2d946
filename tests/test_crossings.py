import tomllib

import pytest

import crossings
from crossings import CROSSINGS, Crossing, CrossingError

LOG = """\
Circuit: ota2 loop gain
tr_sum1p            =  7.004176e-01
sum1p_v = 0.700418
pm_dm_deg = 77.0696
fc_first            =  5.803273e+06
ota2_fc_dm = 5.80327E+06
note: input_uvrms is an estimate from .noise plus computed kT/C
pm_cm_deg = 122.892
pm_dm_deg = 71.5
"""


def test_figures_are_the_echoed_lines():
    figures = crossings.read_figures(LOG)
    assert figures == {"sum1p_v": [0.700418], "pm_dm_deg": [77.0696, 71.5], "ota2_fc_dm": [5.80327e6], "pm_cm_deg": [122.892]}


@pytest.mark.parametrize("line", ["gain_db = abc", "gain_db = nan", "gain_db = inf", "gain_db = 1.2.3"])
def test_garbled_figure_fails(line):
    with pytest.raises(CrossingError):
        crossings.read_figures("vbn_v = 0.42\n" + line + "\n")


def test_missing_or_empty_log_fails(tmp_path):
    with pytest.raises(CrossingError, match="cannot read"):
        crossings.read_run(tmp_path / "absent.log", "")
    empty = tmp_path / "empty.log"
    empty.write_text("Circuit: nothing\nDoing analysis at TEMP = 27\n")
    with pytest.raises(CrossingError, match="no 'name = number'"):
        crossings.read_run(empty, "")


def test_run_keeps_deck_errors_and_verdicts(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("sum1p_v = 0.7\nerror: cmfb1 op differs from the transient by 0.03 V\n")
    output = ("ota1_loop fast_hot_low: sum1p_v=0.7\n"
              "row ota1_pm_dm, MISSED on the schematic: 41.2 deg (at least 55) at fast_hot_low\n"
              "row ota1_pm_cm, met on the schematic: 120 deg (at least 55) at fast_hot_low\n")
    result = crossings.read_run(log, output)
    assert result["errors"] == ["error: cmfb1 op differs from the transient by 0.03 V"]
    assert result["verdicts"] == [("ota1_pm_dm", "MISSED on the schematic", "41.2 deg (at least 55) at fast_hot_low"),
                                  ("ota1_pm_cm", "met on the schematic", "120 deg (at least 55) at fast_hot_low")]


SLOW_COLD = {"name": "slow_cold", "process": "ss", "vdd": 1.08, "temp": -20, "res": "wcs", "cap": "wcs", "hbt": "wcs",
             "params": {"vddd": 1.08}}


def test_config_adds_only_the_new_corners():
    text = crossings.config_text(CROSSINGS, {"slow_cold": SLOW_COLD})
    config = tomllib.loads(text)
    assert config["include"] == "signoff/ricta.toml"
    corners = {entry["name"]: entry for entry in config["corner"]}
    assert sorted(corners) == ["fast_hot_low", "fast_slow_rc", "slow_fast_rc"]
    assert corners["fast_hot_low"] == {"name": "fast_hot_low", "process": "ff", "vdd": 1.08, "temp": 85, "res": "bcs",
                                       "cap": "bcs", "hbt": "bcs", "params": {"vddd": 1.08}}
    assert (corners["slow_fast_rc"]["process"], corners["slow_fast_rc"]["res"], corners["slow_fast_rc"]["cap"]) == ("ss", "bcs", "bcs")
    assert (corners["fast_slow_rc"]["process"], corners["fast_slow_rc"]["res"], corners["fast_slow_rc"]["cap"]) == ("ff", "wcs", "wcs")
    assert corners["fast_slow_rc"]["vdd"] == 1.2 and corners["fast_slow_rc"]["params"] == {"vddd": 1.2}


def test_existing_corner_with_other_settings_fails():
    for key, value in (("res", "bcs"), ("temp", 85), ("vdd", 1.2)):
        with pytest.raises(CrossingError, match="other settings"):
            crossings.config_text(CROSSINGS, {"slow_cold": SLOW_COLD | {key: value}})


def test_slow_cold_crossing_is_the_locked_corner():
    corners = crossings.existing_corners(crossings.LIMITS.read_text())
    assert "slow_cold" in corners
    crossings.config_text(CROSSINGS, corners)


def test_report_places_values_by_crossing_and_lists_problems():
    pair = [Crossing("alpha", "ss", 1.08, -20, "wcs", ""), Crossing("beta", "ff", 1.08, 85, "bcs", "")]
    results = {
        ("ota1_ac", "alpha"): {"figures": {"gain_db": [64.0]}, "errors": [], "verdicts": [], "exit": 0},
        ("ota1_ac", "beta"): {"figures": {"gain_db": [71.0], "tail_v": [0.4]}, "errors": ["error: gain at 10 Hz not found"],
                              "verdicts": [("ota1_gain", "met on the schematic", "71 dB")], "exit": 1},
        ("switches", "alpha"): CrossingError("switches at alpha was not run"),
        ("switches", "beta"): {"figures": {"input_kohm": [2.5]}, "errors": [], "verdicts": [], "exit": 0},
    }
    text, problems = crossings.report(results, pair)
    assert "| gain_db | 64 | 71 |" in text
    assert "| tail_v | none | 0.4 |" in text
    assert "| input_kohm | none | 2.5 |" in text
    assert "| ota1_gain | beta | met on the schematic | 71 dB |" in text
    assert problems == ["ota1_ac at beta: error: gain at 10 Hz not found", "ota1_ac at beta: signoff exit 1",
                        "switches at alpha: switches at alpha was not run"]


def test_collect_needs_the_run(tmp_path):
    with pytest.raises(CrossingError, match="was not run"):
        crossings.collect("ota1_ac", "beta", tmp_path)
    (tmp_path / "ota1_ac.beta.out").write_text("signoff sim x ota1_ac --corner beta\nexit 1\n")
    with pytest.raises(CrossingError, match="cannot read"):
        crossings.collect("ota1_ac", "beta", tmp_path)
    (tmp_path / "ota1_ac.beta.log").write_text("gain_db = 70.5\n")
    assert crossings.collect("ota1_ac", "beta", tmp_path)["exit"] == 1
