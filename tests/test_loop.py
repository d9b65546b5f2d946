import tomllib
from pathlib import Path

import numpy as np
import pytest

import loop

N = 2**16
FS = 1.28e6
BAND = 20e3
BIN = 157
AMPLITUDE = 0.6


def tone(signal_bin=BIN, amplitude=AMPLITUDE, n=N):
    return amplitude * np.sin(2 * np.pi * signal_bin * np.arange(n) / n)


# SNDR

@pytest.mark.parametrize("seed", [1, 2, 3])
@pytest.mark.parametrize("target_db", [60.0, 80.0])
def test_sndr_of_sine_in_white_noise(seed, target_db):
    # Bins 2 to 1024 are in band, less the three tone bins.
    noise_bins = 1024 - 1 - 3
    sigma = np.sqrt(AMPLITUDE**2 / 2 / 10 ** (target_db / 10) * N / (2 * noise_bins))
    x = tone() + sigma * np.random.default_rng(seed).standard_normal(N)
    assert loop.sndr_db(x, FS, BAND, BIN) == pytest.approx(target_db, abs=0.5)


def test_sndr_counts_in_band_harmonic():
    x = tone() + AMPLITUDE * 10 ** (-70 / 20) * np.sin(2 * np.pi * 3 * BIN * np.arange(N) / N)
    assert loop.sndr_db(x, FS, BAND, BIN) == pytest.approx(70.0, abs=0.01)


def test_sndr_ignores_out_of_band_and_dc():
    x = tone() + 0.1 * np.sin(2 * np.pi * 3000 * np.arange(N) / N) + 0.3
    x += AMPLITUDE * 1e-4 * np.sin(2 * np.pi * 501 * np.arange(N) / N)
    assert loop.sndr_db(x, FS, BAND, BIN) == pytest.approx(80.0, abs=0.01)


def test_sndr_scale_free():
    x = tone() + AMPLITUDE * 1e-3 * np.sin(2 * np.pi * 2 * BIN * np.arange(N) / N)
    assert loop.sndr_db(x / 0.8, FS, BAND, BIN) == pytest.approx(loop.sndr_db(x, FS, BAND, BIN))


@pytest.mark.parametrize("bitstream, signal_bin", [
    (np.array([]), BIN),
    (np.full(N, np.nan), BIN),
    (np.where(np.arange(N) == 99, np.nan, tone()), BIN),
    (np.tile(tone(), (2, 1)), BIN),
    (tone(), 1),
    (tone(), 1024),
    (tone(), 157.5),
    (np.zeros(N), BIN),
])
def test_sndr_rejects_bad_input(bitstream, signal_bin):
    with pytest.raises(ValueError):
        loop.sndr_db(bitstream, FS, BAND, signal_bin)


# QUANTIZER

@pytest.mark.parametrize("j", range(-3, 4))
def test_quantizer_steps_at_thresholds(j):
    threshold = j * 0.8 / 9
    assert loop.quantize(threshold - 1e-9) == j + 3
    assert loop.quantize(loop.THRESHOLDS_V[j + 3]) == j + 3
    assert loop.quantize(threshold + 1e-9) == j + 4


def test_quantizer_thresholds_and_gain():
    # The ladder's inner 14 of 18 segments: thresholds 0.8/9 V apart on x2.
    assert np.allclose(loop.THRESHOLDS_V, [-0.266667, -0.177778, -0.088889, 0, 0.088889,
                                           0.177778, 0.266667], atol=1e-6)

    # One threshold step moves v by 18/7, and k b2 = 2 with b2 = 7/9.
    steps = np.diff(loop.IDEAL_LEVELS_V)
    assert np.allclose(steps / np.diff(loop.THRESHOLDS_V)[0], 18 / 7)
    assert loop.QUANTIZER_GAIN * loop.B2 == pytest.approx(2.0)


def test_quantizer_full_scale_codes():
    assert list(loop.quantize([-0.8, -2.0, 0.8, 2.0])) == [0, 0, 7, 7]
    assert loop.IDEAL_LEVELS_V[0] == pytest.approx(-0.8)
    assert loop.IDEAL_LEVELS_V[7] == pytest.approx(0.8)
    assert list(loop.output_level([0, 3, 4, 7])) == pytest.approx([-1, -1 / 7, 1 / 7, 1])


def test_quantizer_rejects_nan():
    with pytest.raises(ValueError):
        loop.quantize([0.1, np.nan])


# COEFFICIENTS

def test_coefficients():
    assert loop.A1 == pytest.approx(0.35)
    assert loop.A2 == pytest.approx(1.111, abs=0.001)
    assert loop.B2 == pytest.approx(7 / 9)
    assert loop.QUANTIZER_GAIN * loop.A1 * loop.A2 == pytest.approx(1.0)
    assert loop.G == pytest.approx(0.002825, abs=2e-6)
    assert loop.zero_frequency_hz() == pytest.approx(11.5e3, abs=200)


# DAC

def test_matched_dac_is_ideal():
    levels, gain = loop.dac(np.ones((2, 7)))
    assert np.allclose(levels, loop.IDEAL_LEVELS_V)
    assert gain == pytest.approx(loop.A1)


def test_small_unit_bends_the_dac():
    units = np.ones((2, 7))
    units[0, 3] = 0.9
    levels, gain = loop.dac(units)

    # Charge per side with the references about their 0.6 V common mode.
    expected = []
    for m in range(8):
        reference = np.where(np.arange(7) < m, 0.4, -0.4)
        charge = np.sum(units[0] * reference) - np.sum(units[1] * -reference)
        expected.append(charge / (units.sum() / 2))
    assert np.allclose(levels, expected)
    assert levels[0] == pytest.approx(-0.8) and levels[7] == pytest.approx(0.8)
    assert abs(levels[4] - loop.IDEAL_LEVELS_V[4]) > 1e-3
    assert gain == pytest.approx(loop.A1 * 13.9 / 14)


def test_mismatch_sigma():
    assert 100 * loop.mismatch_sigma(0.5e-12) == pytest.approx(0.0548, abs=1e-4)
    assert 100 * loop.mismatch_sigma(1e-12) == pytest.approx(0.0387, abs=1e-4)


def test_dac_rejects_bad_units():
    with pytest.raises(ValueError):
        loop.dac(np.ones((2, 6)))
    with pytest.raises(ValueError):
        loop.dac(np.full((2, 7), np.nan))


def test_draws_are_fixed():
    first, noise = loop.draw(5, 0.5e-12, 1000)
    again, noise_again = loop.draw(5, 0.5e-12, 1000)
    assert np.array_equal(first, again) and np.array_equal(noise, noise_again)
    assert np.std(noise) == pytest.approx(20e-6 * np.sqrt(32), rel=0.1)


# LOOP

def reference_loop(u, levels, a1, g):
    x1 = x2 = 0.0
    codes = []
    for sample in u:
        m = int(np.sum(x2 > loop.THRESHOLDS_V))
        codes.append(m)
        x1, x2 = (x1 + a1 * (sample - levels[m]) - g * x2,
                  x2 + loop.A2 * x1 - loop.B2 * (0.8 * (2 * m - 7) / 7))
    return np.array(codes)


def test_vectorised_loop_matches_plain_loop():
    u = tone(n=3000, signal_bin=7)
    units = np.stack([loop.draw(seed, 0.5e-12, 1)[0] * (1 + 0.05 * seed) for seed in range(3)])
    levels, gain = loop.dac(units)
    codes, _, _ = loop.run_loop(u, levels, gain, loop.G)
    for row in range(3):
        assert np.array_equal(codes[row], reference_loop(u, levels[row], gain[row], loop.G))


def test_loop_stable_at_three_quarter_scale():
    codes, x1, x2 = loop.run_loop(loop.sine())
    assert np.abs(x2).max() < 0.6
    assert np.abs(x1).max() < 0.6
    assert loop.sndr_of(codes[0]) > 80


def test_resonator_lowers_in_band_noise():
    with_zeros = loop.sndr_of(loop.run_loop(loop.sine())[0][0])
    without = loop.sndr_of(loop.run_loop(loop.sine(), g=0.0)[0][0])
    assert 2.5 < with_zeros - without < 5.0


def test_dc_mean_from_settled_state():
    u = np.full(1200, 0.4)
    codes, _, _ = loop.run_loop(u, g=0.0)
    assert loop.dc_mean_error_pct(codes[0, 1000:]) < 0.01


@pytest.mark.parametrize("u", [np.array([]), np.array([0.1, np.nan]), np.zeros((2, 4))])
def test_loop_rejects_bad_input(u):
    with pytest.raises(ValueError):
        loop.run_loop(u)


def test_loop_rejects_nan_noise():
    with pytest.raises(ValueError):
        loop.run_loop(np.zeros(8), noise=np.full(8, np.nan))


# SEEDED RUNS (a quarter of the samples, tone near 2.9 kHz)

SHORT = dict(samples=2**14, signal_bin=37, states=4)
WORST = [1, 1, -1, -1, -1, 1, 1]


def test_quantizer_follows_moved_thresholds():
    moved = loop.THRESHOLDS_V + 0.01
    assert loop.quantize(0.005) == 4
    assert loop.quantize(0.005, moved) == 3
    assert loop.quantize(0.015, moved) == 4
    rows = np.stack([loop.THRESHOLDS_V, moved])
    assert list(loop.quantize([0.005, 0.005], rows)) == [4, 3]


def test_quantizer_rejects_bad_thresholds():
    with pytest.raises(ValueError):
        loop.quantize(0.1, loop.THRESHOLDS_V[:6])
    with pytest.raises(ValueError):
        loop.quantize(0.1, np.where(np.arange(7) == 2, np.nan, loop.THRESHOLDS_V))
    with pytest.raises(ValueError):
        loop.run_loop(np.zeros(8), np.tile(loop.IDEAL_LEVELS_V, (2, 1)), thresholds=np.tile(loop.THRESHOLDS_V, (3, 1)))


def test_seeded_cases_share_their_starts():
    same = loop.case_sqnr_db(thresholds=np.tile(loop.THRESHOLDS_V, (2, 1)), **SHORT)
    assert same[0] == same[1]
    assert loop.ideal_sqnr_db(4, 2**14, 37) == same[0]


# ARRAY GRADIENT

@pytest.fixture(scope="module")
def plan():
    return loop.layout_plan()


def test_layout_plan_known_answer(plan):
    centres, span = plan
    assert sorted(centres) == sorted(loop.ARRAY_NAMES) and len(centres) == 56
    assert centres["CUP0"] == pytest.approx((-77.0, -30.0))
    assert span == pytest.approx([9 * 22.0 + 18.26, 8 * 30.0 + 18.26])


def test_gradient_values_known_answer(plan):
    centres, span = plan
    values = loop.gradient_values(centres, span, 0.002, 0)
    assert values["CUP0"] == pytest.approx(1 + 0.002 * -77.0 / span[0])
    assert values["CUN0"] == pytest.approx(1 + 0.002 * 77.0 / span[0])
    along_y = loop.gradient_values(centres, span, 0.002, 1)
    assert along_y["CUP0"] == pytest.approx(1 - 0.002 * 30.0 / span[1])


def test_each_unit_counts_over_the_ci_of_its_side():
    values = dict.fromkeys(loop.ARRAY_NAMES, 1.0)
    values.update({f"CIP{k}": 1.01 for k in range(20)}, CUP0=1.1, CGP=1.1)
    levels, a1, g = loop.array_coefficients(values)
    assert a1 == pytest.approx(loop.A1 * (7.1 / 1.01 + 7) / 14)
    assert g == pytest.approx(loop.G * (1.1 / 1.01 + 1) / 2)
    assert levels[0] == pytest.approx(-0.8) and levels[7] == pytest.approx(0.8)


def test_zero_gradient_costs_nothing(plan):
    assert loop.gradient_loss_db(*plan, gradient=0.0, **SHORT) == 0.0


@pytest.mark.parametrize("axis", [0, 1])
def test_drawn_array_cancels_a_gradient(plan, axis):
    levels, a1, g = loop.array_coefficients(loop.gradient_values(*plan, 0.002, axis))
    assert np.abs(levels - loop.IDEAL_LEVELS_V).max() < 1e-7
    assert a1 == pytest.approx(loop.A1, rel=1e-7) and g == pytest.approx(loop.G, rel=1e-7)


def test_column_pairs_lose_to_a_gradient(plan):
    centres, span = plan
    paired = loop.column_pairs(centres)
    assert paired["CUN3"] == (centres["CUP3"][0], -centres["CUP3"][1])
    levels, _, _ = loop.array_coefficients(loop.gradient_values(paired, span, 0.002, 0))
    assert np.abs(levels - loop.IDEAL_LEVELS_V).max() > 1e-4
    drawn = loop.gradient_loss_db(centres, span, axis=0, **SHORT)
    assert loop.gradient_loss_db(paired, span, axis=0, **SHORT) > drawn + 2.0


@pytest.mark.parametrize("change", [
    lambda c: c.pop("CIN3"),
    lambda c: c.pop("CUP6"),
    lambda c: c.update(CGP=(np.nan, 0.0)),
    lambda c: c.update(CUN2=(1.0,)),
    lambda c: c.update(CIP0="far"),
    lambda c: c.update(CIP0=None),
    lambda c: c.update(CUP1=(500.0, 0.0)),
])
def test_gradient_rejects_bad_centres(plan, change):
    centres, span = plan
    centres = dict(centres)
    change(centres)
    with pytest.raises(ValueError):
        loop.gradient_values(centres, span, 0.002, 0)


def test_gradient_rejects_bad_span_and_axis(plan):
    centres, span = plan
    with pytest.raises(ValueError):
        loop.gradient_values(centres, [span[0]], 0.002, 0)
    with pytest.raises(ValueError):
        loop.gradient_values(centres, span, 0.002, 2)
    with pytest.raises(ValueError):
        loop.gradient_values(centres, span, np.nan, 0)


# TRIP POINTS

def test_trip_error_of_zero_costs_nothing():
    assert loop.trip_loss_db(0.0, WORST, **SHORT) == 0.0


def test_common_trip_offset_is_shaped():
    # A shift of every trip point alike is a quantizer offset inside the loop.
    common = loop.trip_loss_db(0.01, np.ones(7), **SHORT)
    assert loop.trip_loss_db(0.01, WORST, **SHORT) > common + 1.5


@pytest.mark.parametrize("order", [1, -1])
def test_pattern_search_finds_the_worst_in_either_order(order):
    candidates = np.array([np.ones(7), WORST])[::order]
    found = loop.worst_trip_pattern(candidates, samples=2**14, signal_bin=37, states=2)
    assert list(found) == WORST


def test_trip_limit_in_range_and_doubled_costs_more():
    # 2**14 samples scatter by about 0.5 dB between runs of 1 mV trip errors, as much as
    # the loss sought, so this case takes 2**15 samples and eight seeded starts.
    longer = dict(samples=2**15, signal_bin=79, states=8)
    limit = loop.trip_limit_v(WORST, steps=6, **longer)
    assert 1e-3 < limit < 8e-3
    assert loop.trip_loss_db(limit, WORST, **longer) < 0.5
    assert loop.trip_loss_db(2 * limit, WORST, **longer) > 0.5


@pytest.mark.parametrize("pattern, magnitude", [
    ([1, 1, -1, -1, -1, 1], 0.003),
    ([1, 1, -1, 0.5, -1, 1, 1], 0.003),
    ([1, 1, -1, np.nan, -1, 1, 1], 0.003),
    (WORST, -0.003),
    (WORST, np.nan),
])
def test_trip_loss_rejects_bad_input(pattern, magnitude):
    with pytest.raises(ValueError):
        loop.trip_loss_db(magnitude, pattern, **SHORT)


def test_trip_limit_needs_a_bracket():
    with pytest.raises(ValueError):
        loop.trip_limit_v(WORST, high=1e-4, steps=2, **SHORT)


# RANDOM TRIP ERRORS

@pytest.mark.parametrize("count, share, expected", [(1, 0.9, 1.6449), (1, 0.5, 0.6745), (21, 0.9, 2.8067)])
def test_worst_of_normal_known_answers(count, share, expected):
    assert loop.worst_of_normal(count, share) == pytest.approx(expected, abs=2e-4)


def test_worst_of_normal_against_seeded_draws():
    z = np.random.default_rng(3).standard_normal((200000, 21))
    q = loop.worst_of_normal(21)
    assert np.mean(np.abs(z).max(axis=1) < q) == pytest.approx(0.9, abs=0.003)


def test_sampled_limit_scales_with_sigma_and_count():
    assert loop.sampled_trip_limit_v(4e-3) == pytest.approx(4e-3 * 2.8067, rel=1e-4)
    assert loop.sampled_trip_limit_v(8e-3) == pytest.approx(2 * loop.sampled_trip_limit_v(4e-3))
    assert loop.sampled_trip_limit_v(4e-3, samples=1) < loop.sampled_trip_limit_v(4e-3, samples=3)


@pytest.mark.parametrize("count, share", [(0, 0.9), (21, 0.0), (21, 1.0), (21, np.nan)])
def test_worst_of_normal_rejects_bad_input(count, share):
    with pytest.raises(ValueError):
        loop.worst_of_normal(count, share)


def test_random_trip_sigma_holds_its_percentile():
    # Losses scatter by a few tenths of a dB at 2**15 samples, so the bound is checked with
    # a factor of 2 on sigma, which costs well over the 0.5 dB sought.
    longer = dict(samples=2**15, signal_bin=79, states=4)
    draws = loop.random_trip_draws(draws=20)
    sigma = loop.random_trip_sigma_v(draws=draws, steps=6, **longer)
    assert 1e-3 < sigma < 10e-3
    assert np.percentile(loop.random_trip_losses_db(sigma, draws, **longer), 90) < 0.5
    assert np.percentile(loop.random_trip_losses_db(2 * sigma, draws, **longer), 90) > 0.5


def test_random_trip_of_zero_sigma_costs_nothing():
    assert not np.any(loop.random_trip_losses_db(0.0, loop.random_trip_draws(draws=10), **SHORT))


@pytest.mark.parametrize("sigma", [-1e-3, np.nan, np.inf])
def test_random_trip_rejects_bad_sigma(sigma):
    with pytest.raises(ValueError):
        loop.random_trip_losses_db(sigma, loop.random_trip_draws(draws=10), **SHORT)


def test_random_trip_sigma_needs_draws_and_a_bracket():
    with pytest.raises(ValueError):
        loop.random_trip_sigma_v(draws=loop.random_trip_draws(draws=5), **SHORT)
    with pytest.raises(ValueError):
        loop.random_trip_sigma_v(draws=loop.random_trip_draws(draws=10), high=1e-5, steps=2, **SHORT)


def test_random_trip_draws_are_seeded():
    assert np.array_equal(loop.random_trip_draws(draws=10), loop.random_trip_draws(draws=10))
    assert loop.random_trip_draws(draws=10).shape == (10, 7)


# INPUT OFFSET

@pytest.mark.parametrize("offset", [2e-3, -1e-3])
def test_input_offset_moves_the_mean(offset):
    u = np.full(12000, 0.4)
    shifted = loop.run_loop(u + offset)[0][0, 2000:]
    plain = loop.run_loop(u)[0][0, 2000:]
    moved = (loop.output_level(shifted).mean() - loop.output_level(plain).mean()) * 0.8
    assert moved == pytest.approx(offset * loop.stf_dc_gain(), abs=0.05e-3)


def test_window_error_counts_the_stf_gain():
    # The resonator leaves a DC gain of 0.99687, 0.157 % of FS at 0.5 FS, and a 200-cycle
    # window resolves 2/7/200 = 0.143 %.
    window = loop.window_error_pct(cycles=4000)
    assert 0.157 < window < 0.6
    assert window / (100 * 2 / 7 / 200) == pytest.approx(round(window / (100 * 2 / 7 / 200)), abs=1e-6)


def test_offset_limit_known_answer():
    assert loop.offset_limit_mv(0.36) == pytest.approx(0.5 * 0.5 / 100 * 800)
    assert loop.offset_limit_mv(0.36, share=1.0) == pytest.approx(4.0)
    assert loop.OFFSET_REFERRAL == pytest.approx(1.051, abs=5e-4)


@pytest.mark.parametrize("arguments", [
    dict(window_pct=np.nan),
    dict(window_pct=-0.1),
    dict(window_pct=0.9),
    dict(window_pct=0.3, share=0.0),
    dict(window_pct=0.3, share=1.5),
])
def test_offset_limit_rejects_bad_input(arguments):
    with pytest.raises(ValueError):
        loop.offset_limit_mv(**arguments)


# INT1 OUTPUT COMMON MODE

def test_common_mode_limit_known_answer():
    assert loop.common_mode_limit_mv(0.5) == pytest.approx(50.0)
    assert loop.common_mode_limit_mv(0.0) == pytest.approx(300.0)


@pytest.mark.parametrize("low, high", [(0.25, 0.9), (0.3, 0.95)])
def test_common_mode_limit_takes_the_tighter_side(low, high):
    assert loop.common_mode_limit_mv(0.5, low, high) == pytest.approx(50.0)


def test_common_mode_limit_holds_the_loop_outputs():
    _, x1, _ = loop.run_loop(loop.sine())
    limit = loop.common_mode_limit_mv(np.abs(x1).max()) / 1e3
    for shift, inside in ((limit, True), (-limit, True), (2 * limit, False), (-2 * limit, False)):
        sides = np.concatenate([0.6 + shift + x1[0] / 2, 0.6 + shift - x1[0] / 2])
        assert (sides.min() >= 0.3 - 1e-12 and sides.max() <= 0.9 + 1e-12) == inside


@pytest.mark.parametrize("peak, low, high", [(np.nan, 0.3, 0.9), (-0.1, 0.3, 0.9), (0.6, 0.3, 0.9),
                                             (0.5, 0.9, 0.3), (0.5, 0.3, np.inf)])
def test_common_mode_limit_rejects_bad_input(peak, low, high):
    with pytest.raises(ValueError):
        loop.common_mode_limit_mv(peak, low, high)


# MISMATCH ROWS

def test_mismatch_rows_carry_the_derived_limits():
    config = tomllib.loads((Path(__file__).resolve().parent.parent / "signoff" / "ricta.toml").read_text())
    rows = {row["name"]: row for row in config["spec"]}
    _, x1, _ = loop.run_loop(loop.sine())
    assert rows["ota1_offset_mismatch"]["max"] == pytest.approx(
        loop.offset_limit_mv(loop.window_error_pct()), abs=0.005)
    assert rows["int1_cm_mismatch"]["max"] == pytest.approx(
        loop.common_mode_limit_mv(np.abs(x1).max()), abs=0.05)
    assert rows["ota1_offset_mismatch"]["samples"] == rows["int1_cm_mismatch"]["samples"] == 3


def test_trip_row_carries_the_random_error_limit():
    config = tomllib.loads((Path(__file__).resolve().parent.parent / "signoff" / "ricta.toml").read_text())
    row = {row["name"]: row for row in config["spec"]}["quantizer_trip_mismatch"]
    assert row["samples"] == loop.ROW_SAMPLES
    assert row["figure"] == "trip_points.trip_worst_mv"
    assert row["max"] == pytest.approx(1e3 * loop.sampled_trip_limit_v(loop.random_trip_sigma_v()), abs=0.005)
