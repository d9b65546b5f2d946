import itertools
import math
import os
import sys
from functools import lru_cache
from pathlib import Path

# Pin BLAS to one thread before numpy loads, the run is timed on one core.
for name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(name, "1")

import numpy as np  # noqa: E402

# CLOCK AND BAND
FS_HZ = 1.28e6
OSR = 32
BAND_HZ = FS_HZ / (2 * OSR)

# LEVELS
FULL_SCALE_V = 0.8                            # differential peak, VREFP - VREFN
UNITS = 7                                     # DAC units per side, comparators
LSB_V = 2 * FULL_SCALE_V / UNITS
IDEAL_LEVELS_V = FULL_SCALE_V * (2 * np.arange(UNITS + 1) - UNITS) / UNITS

# CAPACITORS
CU = 0.5e-12                                  # int1 sampling and DAC unit
CI = 20 * CU
MIM_F_PER_UM2 = 1.5e-15                       # cap_cmim
CG = 4.34**2 * MIM_F_PER_UM2                  # resonator, x2 into int1, 28.3 fF
CS2 = 0.5e-12
CU2 = 50e-15                                  # int2 DAC unit
CI2 = 9 * CU2                                 # 9 units: x2 is 7/9 of the k = 2 loop's

# COEFFICIENTS
A1 = UNITS * CU / CI
A2 = CS2 / CI2
B2 = UNITS * CU2 / CI2
G = CG / CI
QUANTIZER_GAIN = 2 / B2                       # output step over threshold step, k b2 = 2

# THRESHOLDS
# The ladder's taps span 7/9 of the references, so the thresholds scale with x2.
THRESHOLDS_V = B2 * FULL_SCALE_V / UNITS * np.arange(-3, 4)

# MISMATCH AND NOISE
MISMATCH_PCT_UM = 1.0                         # sigma = 1 % / sqrt(area in um2)
NOISE_V = 20e-6                               # input-referred, in band

# RUNS
SAMPLES = 2**16
SIGNAL_BIN = 157                              # 3066 Hz, odd and prime
AMPLITUDE_V = 0.75 * FULL_SCALE_V
DC_LEVEL = 0.5                                # share of full scale
DC_CYCLES = 200
SETTLE_CYCLES = 2000
DRAWS = 100
UNIT_CHOICES_F = (0.5e-12, 1e-12)
SNDR_FLOOR_DB = 74.0

# SPECTRUM
DC_BINS = 2                                   # bins 0 and 1 hold the Hann leakage of DC
SIGNAL_SPAN = 1                               # Hann main lobe of a bin-centred tone

# SEEDED STARTS
# The quantized loop is chaotic, so one run scatters by about 0.3 dB with any change of
# trajectory. Losses are taken from the mean noise of several runs started from seeded
# small states, always the same for the changed and the ideal loop.
STATES = 8
STATE_SEED = 1
STATE_SPREAD_V = 0.05

# ARRAY GRADIENT
LAYOUT = Path(__file__).resolve().parent.parent / "layout"
CI_UNITS = round(CI / CU)
ARRAY_NAMES = ([f"CUP{k}" for k in range(UNITS)] + [f"CUN{k}" for k in range(UNITS)]
               + [f"CIP{k}" for k in range(CI_UNITS)] + [f"CIN{k}" for k in range(CI_UNITS)]
               + ["CGP", "CGN"])
GRADIENT = 0.002                              # edge to edge of the array

# TRIP POINTS
TRIP_LOSS_DB = 0.5
TRIP_PROBE_V = 10e-3                          # sign-pattern search
TRIP_HIGH_V = 20e-3                           # bisection bracket
TRIP_STEPS = 10
SEARCH_STATES = 4

# RANDOM TRIP ERRORS
# Untrimmed comparator offsets are random, so the mismatch row's limit comes from a sigma
# whose 90th-percentile loss over seeded draws is 0.5 dB, not from the worst sign pattern.
RANDOM_TRIP_DRAWS = 40
RANDOM_TRIP_SEED = 7
RANDOM_TRIP_PERCENTILE = 90
RANDOM_TRIP_HIGH_V = 20e-3
ROW_SAMPLES = 3                               # mismatch samples of the trip-point row
ROW_PASS_SHARE = 0.9                          # a comparator at the derived sigma passes this often

# INPUT OFFSET
DC_LIMIT_PCT = 1.0                            # DC-accuracy row, share of full scale
REFERENCE_DROP_PCT = 0.14                     # 100 Ohm reference sources, ladder current
OFFSET_SHARE = 0.5
DC_RUN_CYCLES = 20000
CW = 150e-15                                  # top-plate wiring of int1, per side
OFFSET_REFERRAL = (UNITS * CU + CG + CW) / (UNITS * CU)

# INT1 OUTPUT RANGE
VCM_V = 0.6
SWING_LIMIT_V = 0.6                           # differential peak of each integrator
OUTPUT_LOW_V = VCM_V - SWING_LIMIT_V / 2      # per side
OUTPUT_HIGH_V = VCM_V + SWING_LIMIT_V / 2


def checked_thresholds(thresholds):
    thresholds = np.asarray(thresholds, dtype=float)
    if thresholds.shape[-1:] != (UNITS,) or not np.all(np.isfinite(thresholds)):
        raise ValueError("thresholds must be finite with shape (..., %d)" % UNITS)
    return thresholds


def quantize(x2, thresholds=THRESHOLDS_V):
    """Comparator count m for x2, against seven thresholds or one row of seven per value of x2."""
    return comparator_count(x2, checked_thresholds(thresholds))


def comparator_count(x2, thresholds):
    x2 = np.asarray(x2, dtype=float)
    if not np.all(np.isfinite(x2)):
        raise ValueError("quantizer input contains NaN or infinity")

    # A comparator counts only when x2 lies strictly above its threshold.
    return (x2[..., None] > thresholds).sum(axis=-1)


def output_level(codes):
    """Digital output in full-scale units for comparator counts m."""
    return (2 * np.asarray(codes, dtype=float) - UNITS) / UNITS


def zero_frequency_hz(g=G, a2=A2):
    return np.sqrt(a2 * g) * FS_HZ / (2 * np.pi)


def stf_dc_gain(a1=A1, a2=A2, g=G, k=QUANTIZER_GAIN):
    return k * a1 * a2 / (a2 * g + k * a1 * a2)


def mismatch_sigma(unit_f):
    area_um2 = unit_f / MIM_F_PER_UM2
    return MISMATCH_PCT_UM / 100 / np.sqrt(area_um2)


def dac(units):
    """Int1 DAC levels (volts, codes 0 to 7) and input gain for relative unit values.

    units has shape (..., 2, 7): sides p and n, units 0 to 6 at nominal 1.
    """
    units = np.asarray(units, dtype=float)
    if units.shape[-2:] != (2, UNITS) or not np.all(np.isfinite(units)):
        raise ValueError("units must be finite with shape (..., 2, %d)" % UNITS)

    # Thermometer: units below m take VREFP on side p and VREFN on side n.
    selected = np.arange(UNITS)[None, :] < np.arange(UNITS + 1)[:, None]
    sign = np.where(selected, 1.0, -1.0)

    # Input and reference common modes are both 0.6 V, so the side
    # imbalance cancels and each unit counts as the sum of its two sides.
    pair = units[..., 0, :] + units[..., 1, :]
    sampling = pair.sum(axis=-1, keepdims=True) / 2
    levels = FULL_SCALE_V / 2 * (pair @ sign.T) / sampling
    gain = A1 * sampling[..., 0] / UNITS
    return levels, gain


def draw(seed, unit_f, samples=SAMPLES):
    """Relative DAC unit values and input noise for one mismatch draw."""
    rng = np.random.default_rng(seed)
    units = 1 + mismatch_sigma(unit_f) * rng.standard_normal((2, UNITS))
    noise = NOISE_V * np.sqrt(OSR) * rng.standard_normal(samples)
    return units, noise


def run_loop(u, levels=None, a1=A1, g=G, noise=None, x1=0.0, x2=0.0, thresholds=THRESHOLDS_V):
    """Run the loop on the differential input u (volts), one row per draw.

    Returns codes, x1 and x2 per cycle, each of shape (draws, len(u)).
    """
    u = np.asarray(u, dtype=float)
    if u.ndim != 1 or u.size == 0:
        raise ValueError("input must be a non-empty 1-D array")
    if not np.all(np.isfinite(u)):
        raise ValueError("input contains NaN or infinity")

    levels = np.atleast_2d(IDEAL_LEVELS_V if levels is None else levels)
    draws, cycles = levels.shape[0], u.size
    a1 = np.broadcast_to(np.asarray(a1, dtype=float), (draws,))
    g = np.broadcast_to(np.asarray(g, dtype=float), (draws,))
    drive = np.broadcast_to(u[:, None], (cycles, draws))
    if noise is not None:
        drive = drive + np.atleast_2d(noise).T
    if not np.all(np.isfinite(levels)) or not np.all(np.isfinite(drive)):
        raise ValueError("levels or noise contain NaN or infinity")

    thresholds = checked_thresholds(thresholds)
    if thresholds.ndim > 2 or (thresholds.ndim == 2 and thresholds.shape[0] != draws):
        raise ValueError("need one row of thresholds per draw")

    x1 = np.array(np.broadcast_to(x1, (draws,)), dtype=float)
    x2 = np.array(np.broadcast_to(x2, (draws,)), dtype=float)
    codes = np.empty((cycles, draws), dtype=np.int8)
    x1_history = np.empty((cycles, draws))
    x2_history = np.empty((cycles, draws))
    flat_levels = levels.ravel()
    row = np.arange(draws) * (UNITS + 1)

    for n in range(cycles):
        m = comparator_count(x2, thresholds)
        v = flat_levels[row + m]
        codes[n], x1_history[n], x2_history[n] = m, x1, x2
        x1, x2 = (x1 + a1 * (drive[n] - v) - g * x2,
                  x2 + A2 * x1 - B2 * IDEAL_LEVELS_V[m])

    return codes.T, x1_history.T, x2_history.T


def sine(samples=SAMPLES, signal_bin=SIGNAL_BIN, amplitude=AMPLITUDE_V):
    return amplitude * np.sin(2 * np.pi * signal_bin * np.arange(samples) / samples)


def sndr_db(bitstream, fs, band, signal_bin):
    """In-band SNDR of a bitstream carrying a bin-centred tone at signal_bin.

    Hann window. Bins 0 and 1 are left out, and the tone takes three bins.
    """
    x = np.asarray(bitstream, dtype=float)
    if x.ndim != 1 or x.size < 64:
        raise ValueError("bitstream must be a 1-D array of at least 64 samples")
    if not np.all(np.isfinite(x)):
        raise ValueError("bitstream contains NaN or infinity")
    if not (fs > 0 and 0 < band <= fs / 2):
        raise ValueError("need fs > 0 and 0 < band <= fs/2")
    if int(signal_bin) != signal_bin:
        raise ValueError("signal bin must be an integer")

    n = x.size
    band_bin = int(np.floor(band * n / fs + 1e-9))
    tone = np.arange(signal_bin - SIGNAL_SPAN, signal_bin + SIGNAL_SPAN + 1)
    if tone[0] < DC_BINS or tone[-1] > band_bin:
        raise ValueError("signal bin %d is outside bins %d to %d"
                         % (signal_bin, DC_BINS + SIGNAL_SPAN, band_bin - SIGNAL_SPAN))

    # Periodic Hann keeps a bin-centred tone inside its three bins.
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(n) / n)
    power = np.abs(np.fft.rfft(x * window)) ** 2

    in_band = np.zeros(power.size, dtype=bool)
    in_band[DC_BINS:band_bin + 1] = True
    in_band[tone] = False
    signal = power[tone].sum()
    noise = power[in_band].sum()
    if signal <= 0 or noise <= 0:
        raise ValueError("no signal or no in-band noise in the bitstream")
    return 10 * np.log10(signal / noise)


def sndr_of(codes, signal_bin=SIGNAL_BIN):
    return sndr_db(output_level(codes), FS_HZ, BAND_HZ, signal_bin)


def dc_mean_error_pct(codes):
    return 100 * abs(output_level(codes).mean() - DC_LEVEL)


def sweep(unit_f, draws=DRAWS):
    units, noise = zip(*(draw(seed, unit_f) for seed in range(draws)))
    levels, gain = dac(np.array(units))
    codes, _, _ = run_loop(sine(), levels, gain, G, np.array(noise))
    return np.array([sndr_of(row) for row in codes])


# SEEDED SQNR

def start_states(states=STATES, seed=STATE_SEED):
    rng = np.random.default_rng(seed)
    return rng.uniform(-STATE_SPREAD_V, STATE_SPREAD_V, (2, states))


def mean_sqnr_db(codes, signal_bin=SIGNAL_BIN):
    """SQNR of the mean in-band noise of several runs of one loop."""
    sqnr = np.array([sndr_of(row, signal_bin) for row in np.atleast_2d(codes)])
    return -10 * np.log10(np.mean(10 ** (-sqnr / 10)))


def case_sqnr_db(levels=None, a1=A1, g=G, thresholds=THRESHOLDS_V, states=STATES,
                 samples=SAMPLES, signal_bin=SIGNAL_BIN):
    """Seeded SQNR at 0.75 FS of one or more loop cases, one value per case.

    levels (..., 8), a1, g and thresholds (..., 7) each give one case or one row per case.
    """
    levels = np.atleast_2d(IDEAL_LEVELS_V if levels is None else levels)
    thresholds = np.atleast_2d(thresholds)
    a1, g = np.atleast_1d(a1), np.atleast_1d(g)
    cases = max(levels.shape[0], thresholds.shape[0], a1.size, g.size)

    def rows(value, shape):
        return np.repeat(np.broadcast_to(value, (cases,) + shape), states, axis=0)

    x1, x2 = start_states(states)
    codes, _, _ = run_loop(sine(samples, signal_bin), rows(levels, (UNITS + 1,)),
                           rows(a1, ()), rows(g, ()),
                           x1=np.tile(x1, cases), x2=np.tile(x2, cases),
                           thresholds=rows(thresholds, (UNITS,)))
    return np.array([mean_sqnr_db(block, signal_bin) for block in np.split(codes, cases)])


@lru_cache(maxsize=None)
def ideal_sqnr_db(states=STATES, samples=SAMPLES, signal_bin=SIGNAL_BIN):
    return case_sqnr_db(states=states, samples=samples, signal_bin=signal_bin)[0]


# ARRAY GRADIENT

def layout_plan():
    """Centres (um, array centre at the origin) of every int1 array unit, and the array span."""
    if str(LAYOUT) not in sys.path:
        sys.path.insert(0, str(LAYOUT))
    import int1

    centres = dict(int1.unit_centres())
    slots = int1.slot_names()
    for slot, name in slots.items():
        if name.startswith(("CI", "CG")):
            centres[name] = int1.slot_centre(*slot)
    edges = np.array([int1.slot_centre(*slot) for slot in slots])
    span = edges.max(axis=0) - edges.min(axis=0) + int1.UNIT
    return centres, span


def gradient_values(centres, span, gradient, axis):
    """Relative value of every array unit under a linear gradient along axis (0 x, 1 y).

    The value runs from 1 - gradient/2 at one edge of the span to 1 + gradient/2 at the other.
    """
    if axis not in (0, 1):
        raise ValueError("axis must be 0 (x) or 1 (y)")
    if not np.isfinite(gradient):
        raise ValueError("gradient must be finite")
    try:
        missing = set(ARRAY_NAMES) - set(centres)
        position = np.array([centres[name] for name in ARRAY_NAMES if name in centres], dtype=float)
        span = np.array(span, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError("centres must map unit names to (x, y) in um: %s" % error) from None
    if missing:
        raise ValueError("no centre for %s" % ", ".join(sorted(missing)))
    if position.shape != (len(ARRAY_NAMES), 2) or not np.all(np.isfinite(position)):
        raise ValueError("every centre must be a finite (x, y) pair")
    if span.shape != (2,) or not np.all(span > 0) or not np.all(np.isfinite(span)):
        raise ValueError("span must be a finite, positive (width, height)")
    if np.any(np.abs(position) > span / 2):
        raise ValueError("a unit centre lies outside the array span")

    return dict(zip(ARRAY_NAMES, 1 + gradient * position[:, axis] / span[axis]))


def array_coefficients(values):
    """Int1 DAC levels, a1 and g from relative unit values keyed by array unit name."""
    cup = np.array([values[f"CUP{k}"] for k in range(UNITS)])
    cun = np.array([values[f"CUN{k}"] for k in range(UNITS)])
    cip = np.mean([values[f"CIP{k}"] for k in range(CI_UNITS)])
    cin = np.mean([values[f"CIN{k}"] for k in range(CI_UNITS)])

    # Each side charges its own Ci, so every unit counts over the Ci of its side.
    levels, a1 = dac(np.array([cup / cip, cun / cin]))
    g = G * (values["CGP"] / cip + values["CGN"] / cin) / 2
    return levels, a1, g


def column_pairs(centres):
    """The drawn centres with each N unit in its P unit's column, mirrored about the x axis only."""
    moved = dict(centres)
    for k in range(UNITS):
        x, y = centres[f"CUP{k}"]
        moved[f"CUN{k}"] = (x, -y)
    return moved


def level_error_ppm(centres, span, gradient=GRADIENT, axis=0):
    levels, _, _ = array_coefficients(gradient_values(centres, span, gradient, axis))
    return 1e6 * np.abs(levels - IDEAL_LEVELS_V).max() / FULL_SCALE_V


def gradient_loss_db(centres, span, gradient=GRADIENT, axis=0, states=STATES,
                     samples=SAMPLES, signal_bin=SIGNAL_BIN):
    """SQNR at 0.75 FS lost to a linear gradient against the same array without it."""
    flat = array_coefficients(gradient_values(centres, span, 0.0, axis))
    tilted = array_coefficients(gradient_values(centres, span, gradient, axis))
    levels, a1, g = (np.array(pair) for pair in zip(flat, tilted))
    sqnr = case_sqnr_db(levels, a1, g, states=states, samples=samples, signal_bin=signal_bin)
    return sqnr[0] - sqnr[1]


# TRIP POINTS

def sign_patterns():
    return np.array(list(itertools.product((-1.0, 1.0), repeat=UNITS)))


def checked_pattern(pattern):
    pattern = np.asarray(pattern, dtype=float)
    if pattern.shape[-1:] != (UNITS,) or not np.all(np.isin(pattern, (-1.0, 1.0))):
        raise ValueError("a sign pattern holds %d values of -1 or +1" % UNITS)
    return pattern


def worst_trip_pattern(patterns=None, magnitude=TRIP_PROBE_V, states=SEARCH_STATES,
                       samples=SAMPLES, signal_bin=SIGNAL_BIN):
    """The sign pattern of equal trip-point errors that costs the most SQNR at magnitude."""
    patterns = np.atleast_2d(checked_pattern(sign_patterns() if patterns is None else patterns))
    sqnr = case_sqnr_db(thresholds=THRESHOLDS_V + magnitude * patterns, states=states,
                        samples=samples, signal_bin=signal_bin)
    return patterns[np.argmin(sqnr)]


def trip_loss_db(magnitude, pattern, states=STATES, samples=SAMPLES, signal_bin=SIGNAL_BIN):
    """SQNR at 0.75 FS lost when trip point k moves by pattern[k] * magnitude on x2."""
    pattern = checked_pattern(pattern)
    if pattern.ndim != 1 or not (np.isfinite(magnitude) and magnitude >= 0):
        raise ValueError("need one sign pattern and a finite magnitude of at least 0")
    sqnr = case_sqnr_db(thresholds=THRESHOLDS_V + magnitude * pattern, states=states,
                        samples=samples, signal_bin=signal_bin)[0]
    return ideal_sqnr_db(states, samples, signal_bin) - sqnr


def trip_limit_v(pattern, loss_db=TRIP_LOSS_DB, high=TRIP_HIGH_V, steps=TRIP_STEPS,
                 states=STATES, samples=SAMPLES, signal_bin=SIGNAL_BIN):
    """Largest trip-point error on x2 found to cost less than loss_db, by bisection."""
    def loss(magnitude):
        return trip_loss_db(magnitude, pattern, states, samples, signal_bin)

    if loss(high) < loss_db:
        raise ValueError("%.1f mV costs less than %.2f dB, widen the bracket" % (1e3 * high, loss_db))
    low = 0.0
    for _ in range(steps):
        middle = (low + high) / 2
        if loss(middle) < loss_db:
            low = middle
        else:
            high = middle
    return low


def random_trip_draws(draws=RANDOM_TRIP_DRAWS, seed=RANDOM_TRIP_SEED):
    """Unit-sigma trip errors, one row of seven per draw, the same for every sigma tried."""
    return np.random.default_rng(seed).standard_normal((draws, UNITS))


def random_trip_losses_db(sigma, draws=None, states=STATES, samples=SAMPLES, signal_bin=SIGNAL_BIN):
    """SQNR at 0.75 FS lost in each draw when the trip points move by sigma times the draw."""
    draws = random_trip_draws() if draws is None else np.atleast_2d(draws)
    if not (np.isfinite(sigma) and sigma >= 0):
        raise ValueError("need a finite sigma of at least 0")
    if sigma == 0:
        return np.zeros(draws.shape[0])
    sqnr = case_sqnr_db(thresholds=THRESHOLDS_V + sigma * checked_thresholds(draws), states=states,
                        samples=samples, signal_bin=signal_bin)
    return ideal_sqnr_db(states, samples, signal_bin) - sqnr


def random_trip_sigma_v(loss_db=TRIP_LOSS_DB, percentile=RANDOM_TRIP_PERCENTILE, draws=None,
                        high=RANDOM_TRIP_HIGH_V, steps=TRIP_STEPS, states=STATES, samples=SAMPLES,
                        signal_bin=SIGNAL_BIN):
    """Largest offset sigma whose percentile loss over the draws stays below loss_db, by bisection."""
    draws = random_trip_draws() if draws is None else np.atleast_2d(draws)
    if draws.shape[0] < 10:
        raise ValueError("a percentile needs at least 10 draws, not %d" % draws.shape[0])

    def loss(sigma):
        return np.percentile(random_trip_losses_db(sigma, draws, states, samples, signal_bin), percentile)

    if loss(high) < loss_db:
        raise ValueError("%.1f mV of sigma costs less than %.2f dB, widen the bracket" % (1e3 * high, loss_db))
    low = 0.0
    for _ in range(steps):
        middle = (low + high) / 2
        if loss(middle) < loss_db:
            low = middle
        else:
            high = middle
    return low


def worst_of_normal(count, share=ROW_PASS_SHARE):
    """q such that the largest |error| of count unit-normal draws stays below q with the given share."""
    if count < 1 or not 0 < share < 1:
        raise ValueError("need at least one draw and a share between 0 and 1")
    each = share ** (1 / count)
    low, high = 0.0, 40.0
    for _ in range(200):
        middle = (low + high) / 2
        if math.erf(middle / math.sqrt(2)) < each:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def sampled_trip_limit_v(sigma, samples=ROW_SAMPLES, share=ROW_PASS_SHARE):
    """Worst trip error over the row's samples of seven comparators that sigma allows."""
    return sigma * worst_of_normal(samples * UNITS, share)


# INPUT OFFSET

def window_error_pct(level=DC_LEVEL, cycles=DC_RUN_CYCLES, window=DC_CYCLES):
    """Worst error of a window mean of the settled loop at a DC input, over every window start."""
    u = np.full(SETTLE_CYCLES + cycles, level * FULL_SCALE_V)
    codes, _, _ = run_loop(u)
    total = np.concatenate(([0.0], np.cumsum(output_level(codes[0, SETTLE_CYCLES:]))))
    means = (total[window:] - total[:-window]) / window
    return 100 * np.abs(means - level).max()


def offset_limit_mv(window_pct, limit_pct=DC_LIMIT_PCT, reference_pct=REFERENCE_DROP_PCT,
                    share=OFFSET_SHARE):
    """Input-referred ota1 offset allowed by the DC-accuracy row, in mV."""
    if not all(np.isfinite(value) and value >= 0 for value in (window_pct, limit_pct, reference_pct)):
        raise ValueError("shares of full scale must be finite and not negative")
    if not 0 < share <= 1:
        raise ValueError("the offset share must lie in (0, 1]")
    remainder = limit_pct - reference_pct - window_pct
    if remainder <= 0:
        raise ValueError("the window and reference terms already use the whole limit")
    return 1e3 * share * remainder / 100 * FULL_SCALE_V


# INT1 OUTPUT COMMON MODE

def common_mode_limit_mv(x1_peak_v, low=OUTPUT_LOW_V, high=OUTPUT_HIGH_V, vcm=VCM_V):
    """Shift of x1's common mode from vcm that keeps each side inside low to high, in mV."""
    if not all(np.isfinite(value) for value in (x1_peak_v, low, high, vcm)):
        raise ValueError("peak and range must be finite")
    if x1_peak_v < 0 or not low < vcm < high:
        raise ValueError("need a peak of at least 0 and low < vcm < high")
    room = min(high - (vcm + x1_peak_v / 2), (vcm - x1_peak_v / 2) - low)
    if room <= 0:
        raise ValueError("the x1 peak alone fills the output range")
    return 1e3 * room


def main():
    u = sine()

    def report(name, value, digits=4):
        print("%s = %.*f" % (name, digits, value) if digits is not None
              else "%s = %s" % (name, value), flush=True)

    # COEFFICIENTS
    report("a1", A1)
    report("a2", A2)
    report("b2", B2)
    report("g", G, 5)
    report("zero_khz", zero_frequency_hz() / 1e3, 2)
    report("stf_dc_gain", stf_dc_gain(), 5)
    report("samples", SAMPLES, None)
    report("signal_hz", SIGNAL_BIN * FS_HZ / SAMPLES, 1)

    # IDEAL LOOP AT 0.75 FS
    codes, x1, x2 = run_loop(u)
    error = np.abs(u - IDEAL_LEVELS_V[codes[0]])
    report("x1_peak_v", np.abs(x1).max(), 3)
    report("x2_peak_v", np.abs(x2).max(), 3)
    report("u_minus_v_max_v", error.max(), 3)
    report("u_minus_v_p999_v", np.percentile(error, 99.9), 3)
    report("sqnr_db", sndr_of(codes[0]), 2)
    report("sqnr_g0_db", sndr_of(run_loop(u, g=0.0)[0][0]), 2)

    # DC MEAN AT 0.5 FS
    dc = np.full(SETTLE_CYCLES + DC_CYCLES, DC_LEVEL * FULL_SCALE_V)
    codes_dc, x1_dc, x2_dc = run_loop(dc)
    report("dc_mean_error_from_zero_pct", dc_mean_error_pct(codes_dc[0, :DC_CYCLES]), 3)
    report("dc_mean_error_settled_pct", dc_mean_error_pct(codes_dc[0, SETTLE_CYCLES:]), 3)

    # MISMATCH SWEEP
    report("draws", DRAWS, None)
    worst = {}
    for unit_f in UNIT_CHOICES_F:
        tag = "%gpf" % (unit_f * 1e12)
        sndr = sweep(unit_f)
        worst[unit_f] = sndr.min()
        report("unit_sigma_pct_" + tag.replace(".", "p"), 100 * mismatch_sigma(unit_f), 4)
        report("sndr_median_%s_db" % tag.replace(".", "p"), np.median(sndr), 2)
        report("sndr_worst_%s_db" % tag.replace(".", "p"), sndr.min(), 2)

    # UNIT DECISION
    small = UNIT_CHOICES_F[0]
    unit_f = small if worst[small] >= SNDR_FLOOR_DB else UNIT_CHOICES_F[1]
    report("unit_pf", unit_f * 1e12, 1)

    # SETTLING BENCH STEP
    report("int1_step_v", error.max(), 3)

    # ARRAY GRADIENT
    centres, span = layout_plan()
    for axis, tag in ((0, "x"), (1, "y")):
        report("gradient_level_error_%s_ppm" % tag, level_error_ppm(centres, span, axis=axis), 4)
        report("gradient_loss_%s_db" % tag, gradient_loss_db(centres, span, axis=axis), 3)
    report("gradient_level_error_x_column_pairs_ppm", level_error_ppm(column_pairs(centres), span), 1)
    report("gradient_loss_x_column_pairs_db", gradient_loss_db(column_pairs(centres), span), 2)

    # TRIP POINTS
    pattern = worst_trip_pattern()
    limit = trip_limit_v(pattern)
    report("trip_pattern", "".join("+" if sign > 0 else "-" for sign in pattern), None)
    report("trip_limit_mv", 1e3 * limit, 2)
    report("trip_loss_at_limit_db", trip_loss_db(limit, pattern), 3)
    report("trip_loss_at_double_db", trip_loss_db(2 * limit, pattern), 3)
    sigma = random_trip_sigma_v()
    losses = random_trip_losses_db(sigma)
    report("random_trip_draws", RANDOM_TRIP_DRAWS, None)
    report("random_trip_sigma_mv", 1e3 * sigma, 2)
    report("random_trip_loss_median_db", np.median(losses), 3)
    report("random_trip_loss_p90_db", np.percentile(losses, RANDOM_TRIP_PERCENTILE), 3)
    report("random_trip_loss_worst_db", losses.max(), 3)
    report("trip_sampled_limit_mv", 1e3 * sampled_trip_limit_v(sigma), 2)

    # INPUT OFFSET
    window = window_error_pct()
    offset = offset_limit_mv(window)
    report("dc_window_worst_pct", window, 3)
    report("offset_limit_input_mv", offset, 2)
    report("offset_limit_ota1_mv", offset / OFFSET_REFERRAL, 2)

    # INT1 OUTPUT COMMON MODE
    report("x1_cm_limit_mv", common_mode_limit_mv(np.abs(x1).max()), 1)


if __name__ == "__main__":
    main()
