import os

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
THRESHOLDS_V = FULL_SCALE_V / UNITS * np.arange(-3, 4)
IDEAL_LEVELS_V = FULL_SCALE_V * (2 * np.arange(UNITS + 1) - UNITS) / UNITS

# CAPACITORS
CU = 0.5e-12                                  # int1 sampling and DAC unit
CI = 20 * CU
CG = 22e-15                                   # resonator, x2 into int1
CS2 = 0.5e-12
CI2 = 0.35e-12
CU2 = 50e-15                                  # int2 DAC unit

# COEFFICIENTS
A1 = UNITS * CU / CI
A2 = CS2 / CI2
B2 = UNITS * CU2 / CI2
G = CG / CI

# MISMATCH AND NOISE
MIM_F_PER_UM2 = 1.5e-15                       # cap_cmim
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


def quantize(x2):
    x2 = np.asarray(x2, dtype=float)
    if not np.all(np.isfinite(x2)):
        raise ValueError("quantizer input contains NaN or infinity")

    # A comparator counts only when x2 lies strictly above its threshold.
    return np.searchsorted(THRESHOLDS_V, x2, side="left")


def output_level(codes):
    """Digital output in full-scale units for comparator counts m."""
    return (2 * np.asarray(codes, dtype=float) - UNITS) / UNITS


def zero_frequency_hz(g=G, a2=A2):
    return np.sqrt(a2 * g) * FS_HZ / (2 * np.pi)


def stf_dc_gain(a1=A1, a2=A2, g=G, k=2.0):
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


def run_loop(u, levels=None, a1=A1, g=G, noise=None, x1=0.0, x2=0.0):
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

    x1 = np.array(np.broadcast_to(x1, (draws,)), dtype=float)
    x2 = np.array(np.broadcast_to(x2, (draws,)), dtype=float)
    codes = np.empty((cycles, draws), dtype=np.int8)
    x1_history = np.empty((cycles, draws))
    x2_history = np.empty((cycles, draws))
    flat_levels = levels.ravel()
    row = np.arange(draws) * (UNITS + 1)

    for n in range(cycles):
        m = quantize(x2)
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


if __name__ == "__main__":
    main()
