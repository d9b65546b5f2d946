import pytest

import model
import model_blocks
import sdm_run

ALL_CELLS = {"bias", "ota1", "int1_sc", "dacdrv", "ota2", "int2_sc", "comparator", "ladder", "clkgen"}


# DECKS

def test_adapt_drops_cells_and_keeps_levels_above(tmp_path):
    text = model_blocks.adapt_deck(model_blocks.BENCHES / "sdm.sp", "/h.spice", "/n.spice", ALL_CELLS,
                                   workdir=tmp_path)
    lines = text.splitlines()
    assert lines[1:3] == [".include /h.spice", ".include /n.spice"]
    inner = (tmp_path / "adapted_sdm_top.inc").read_text()
    assert f".include {model_blocks.CIRCUITS / 'int1.sp'}" in inner
    assert f".include {model_blocks.CIRCUITS / 'ricta_sdm.sp'}" in inner
    assert "$ROOT" not in inner


def test_adapt_drops_only_listed_cells(tmp_path):
    text = model_blocks.adapt_deck(model_blocks.BENCHES / "noise.sp", "/h", "/n", {"ota1"})
    assert "circuits/ota1.sp" not in text
    assert f".include {model_blocks.CIRCUITS / 'ota2.sp'}" in text
    assert "$ROOT" not in text and str(model_blocks.ROOT) in text


def test_adapt_adds_lines_before_endc_and_sets_params(tmp_path):
    text = model_blocks.adapt_deck(model_blocks.BENCHES / "sdm.sp", "/h", "/n", ALL_CELLS,
                                   extra_control="echo added", workdir=tmp_path, params={"level": -0.25})
    lines = text.splitlines()
    assert lines[lines.index("echo added") + 1].startswith(".endc")
    assert ".param level = -0.25" in lines and ".param level = 0.5" not in lines


def test_adapt_fails_on_unknown_param_or_include(tmp_path):
    with pytest.raises(model_blocks.BlockError):
        model_blocks.adapt_deck(model_blocks.BENCHES / "sdm.sp", "/h", "/n", ALL_CELLS,
                                workdir=tmp_path, params={"nothing": 1})
    deck = tmp_path / "bad.sp"
    deck.write_text("title\n.include missing.inc\n")
    with pytest.raises(model_blocks.BlockError):
        model_blocks.adapt_deck(deck, "/h", "/n", ALL_CELLS)


def test_netlist_cells(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt OTA1 a b\n.ends\n  .SUBCKT int1_sc x\n.ends\n")
    assert model_blocks.netlist_cells(netlist) == {"ota1", "int1_sc"}


# FIGURES

def test_parse_figures_reads_numbers_and_fails_on_errors():
    assert model_blocks.parse_figures("a = 1.5\nb = -2e-3\nnote: c = 4\nd = nan x\n") == {"a": 1.5, "b": -2e-3}
    with pytest.raises(model_blocks.BlockError):
        model_blocks.parse_figures("a = 1\nerror: settling not judged\n")


def test_require_fails_on_missing_or_nan():
    assert model_blocks.require({"a": 1.0, "b": 2.0}, ["b", "a"], "deck") == [2.0, 1.0]
    with pytest.raises(model_blocks.BlockError):
        model_blocks.require({"a": 1.0}, ["a", "b"], "deck")
    with pytest.raises(model_blocks.BlockError):
        model_blocks.require({"a": float("nan")}, ["a"], "deck")


# RESONATOR

def resonator(change_high, change_low, high=0.2, low=-0.2):
    return {"x1_change_high": change_high, "x1_change_low": change_low,
            "x2_held_high": high, "x2_held_low": low}


def test_resonator_gain_known_answer_and_sign():
    # x1 moves 1.14 mV less with x2 0.4 V higher: g = -2.85e-3
    assert model_blocks.resonator_gain(resonator(0.04551, 0.04665)) == pytest.approx(-2.85e-3, rel=1e-3)
    # swapped x2 wiring turns the sign
    assert model_blocks.resonator_gain(resonator(0.04665, 0.04551)) == pytest.approx(2.85e-3, rel=1e-3)
    # unequal presets in the other order give the same slope
    assert model_blocks.resonator_gain(resonator(0.04665, 0.04551, -0.2, 0.2)) == pytest.approx(-2.85e-3, rel=1e-3)


def test_resonator_fails_without_preset_or_figure():
    with pytest.raises(model_blocks.BlockError):
        model_blocks.resonator_gain(resonator(0.05, 0.04, 0.01, -0.01))
    figures = resonator(0.05, 0.04)
    del figures["x2_held_low"]
    with pytest.raises(model_blocks.BlockError):
        model_blocks.resonator_gain(figures)


@pytest.mark.parametrize("node, units_up, net", [
    ("UP1_2", 3, "dacon"), ("UP1_3", 3, "dacoff"), ("UPB1_2", 3, "daconb"), ("UPB1_3", 3, "dacoffb"),
    ("DN1_2", 3, "dacoff"), ("DN1_3", 3, "dacon"), ("DNB1_2", 3, "dacoffb"), ("DNB1_3", 3, "daconb"),
    ("UP2_3", 4, "dacon"), ("X2P", 4, None)])
def test_dac_net_matches_the_settling_bench(node, units_up, net):
    assert model_blocks.dac_net(node, units_up) == net


def test_resonator_deck_wires_the_modulator(tmp_path):
    text = model_blocks.resonator_deck("/h", "/n", ALL_CELLS, 0.2, tmp_path / "preset.inc")
    int1 = next(line for line in text.splitlines() if line.startswith("xint1 "))
    words = int1.split()
    assert words[7:9] == ["x2p", "x2n"] and words[-1] == "int1" and words[-2] == "0"
    assert "sum1p" not in text and "xint1.sump" in text
    assert "alter vdmt2 dc" in text


# PARAMETERS AND AGREEMENT

def test_parameter_file_holds_every_name(tmp_path):
    figures = {name: 1.0 for name in ["int1_ci_p", "trip0"]}
    values = model.write_parameters(figures, 3, tmp_path / "p.params", "tt")
    text = (tmp_path / "p.params").read_text().splitlines()
    assert text[0].startswith("#") and "seed 3" in text
    assert values["mim_vc1_per_v"] == -26e-6 and values["trip0"] == 1.0


def test_agreement_pct():
    assert sdm_run.agreement_pct(0.5, 0.5 + 1 / 7) == pytest.approx(100 / 7)
    assert sdm_run.agreement_pct(0.5 + 1 / 7, 0.5) == pytest.approx(100 / 7)
    assert sdm_run.agreement_pct(0.49, 0.50) == pytest.approx(1.0)


def test_spice_failure_lines():
    assert sdm_run.spice_failure("doAnalyses: TRAN:  Timestep too small; time = 1e-5") is not None
    assert sdm_run.spice_failure("tran simulation(s) aborted") is not None
    assert sdm_run.spice_failure("Error: no such vector x1p") is not None
    assert sdm_run.spice_failure("No. of Data Rows : 2117\nnote: fine") is None


def test_swept_params(monkeypatch):
    monkeypatch.delenv("SIGNOFF_LEVEL", raising=False)
    monkeypatch.setenv("SIGNOFF_SINE_HZ", "1e4")
    assert sdm_run.swept_params() == {"sine_hz": 1e4}
