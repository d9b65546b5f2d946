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
    threshold = j * 0.8 / 7
    assert loop.quantize(threshold - 1e-9) == j + 3
    assert loop.quantize(loop.THRESHOLDS_V[j + 3]) == j + 3
    assert loop.quantize(threshold + 1e-9) == j + 4


def test_quantizer_thresholds_and_gain():
    assert np.allclose(loop.THRESHOLDS_V, [-0.342857, -0.228571, -0.114286, 0, 0.114286,
                                           0.228571, 0.342857], atol=1e-6)

    # One threshold step moves v by two, so k = 2 with no extra factor.
    steps = np.diff(loop.IDEAL_LEVELS_V)
    assert np.allclose(steps / np.diff(loop.THRESHOLDS_V)[0], 2.0)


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
    assert loop.A2 == pytest.approx(1.43, abs=0.005)
    assert loop.B2 == pytest.approx(1.0)
    assert 2 * loop.A1 * loop.A2 == pytest.approx(1.0, abs=0.002)
    assert loop.G == pytest.approx(0.0022)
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
                  x2 + loop.A2 * x1 - loop.B2 * (2 * m - 7) / 7 * 0.8)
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
