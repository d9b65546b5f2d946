import argparse
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model"))
import loop  # noqa: E402  pins BLAS to one thread before numpy loads
import run_model  # noqa: E402

import matplotlib  # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

LIMITS = ROOT / "signoff" / "ricta.limits.toml"

# SWEEP
CYCLES = 2**14
AMPLITUDES_DBFS = np.arange(-80.0, 0.1, 5.0)
SPEC_LEVEL = run_model.SNDR_LEVEL             # share of full scale
SPEC_DBFS = 20 * np.log10(SPEC_LEVEL)

# SPECTRUM AXIS
LOW_HZ = 100.0
HIGH_HZ = loop.FS_HZ / 2


def sndr_limit_db(path=LIMITS):
    try:
        specs = tomllib.loads(Path(path).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SystemExit("plot_model: cannot read %s (%s)" % (path, error))
    for spec in specs:
        if spec.get("name") == "sndr" and "min" in spec:
            return float(spec["min"])
    raise SystemExit("plot_model: %s has no sndr limit" % path)


def levels_dbfs():
    return np.union1d(AMPLITUDES_DBFS, [SPEC_DBFS])


def hann(samples):
    return 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(samples) / samples)


def spectrum_dbfs(output_fs, fs=loop.FS_HZ):
    """Frequencies and Hann-windowed spectrum of an output in full-scale units.

    A bin-centred sine of amplitude 1 reads 0 dBFS in its peak bin.
    """
    output_fs = np.asarray(output_fs, dtype=float)
    if output_fs.ndim != 1 or output_fs.size < 64 or not np.all(np.isfinite(output_fs)):
        raise ValueError("need a finite 1-D record of at least 64 samples")
    window = hann(output_fs.size)
    magnitude = np.abs(np.fft.rfft(output_fs * window)) / (window.sum() / 2)
    frequency = np.fft.rfftfreq(output_fs.size, 1 / fs)
    with np.errstate(divide="ignore"):
        return frequency, 20 * np.log10(magnitude)


def sweep(params, cycles=CYCLES, build=None):
    """SNDR at every amplitude, and the output at 0.75 FS."""
    signal_bin = run_model.tone_bin(cycles)
    frequency_hz = signal_bin * loop.FS_HZ / cycles
    skip = run_model.SETTLE_CYCLES
    sndr = []
    spec_output = None
    for dbfs in levels_dbfs():
        amplitude_v = 10 ** (dbfs / 20) * loop.FULL_SCALE_V
        record = run_model.run(params, skip + cycles, amplitude_v=amplitude_v,
                               frequency_hz=frequency_hz, build=build)
        codes = record.codes[skip:]
        sndr.append(loop.sndr_of(codes, signal_bin))
        if dbfs == SPEC_DBFS:
            spec_output = loop.output_level(codes)
    return np.array(sndr), spec_output


# FIGURES

def source_title(what, labels):
    return "%s, model: %s" % (what, ", ".join(labels))


def plot_sndr(results, limit_db, output):
    figure, axis = plt.subplots(figsize=(7, 4.2))
    levels = levels_dbfs()
    spec = levels == SPEC_DBFS
    for label, (sndr, _) in results.items():
        line, = axis.plot(levels, sndr, marker="o", ms=3, lw=1.0, label=label)
        axis.plot(levels[spec], sndr[spec], marker="D", ms=6, ls="none", color=line.get_color())

    axis.axvline(SPEC_DBFS, color="grey", lw=0.5, ls="--")
    axis.text(SPEC_DBFS - 0.8, 0.02, "%.2f FS" % SPEC_LEVEL, fontsize=7, color="grey", ha="right",
              va="bottom", transform=axis.get_xaxis_transform())
    axis.plot([SPEC_DBFS], [limit_db], marker="_", ms=18, mew=2, color="red", ls="none",
              label="limit %g dB at %.2f FS" % (limit_db, SPEC_LEVEL))
    axis.set_xlim(-82, 2)
    axis.set_xlabel("input amplitude (dBFS)")
    axis.set_ylabel("SNDR in 20 kHz (dB)")
    axis.grid(True, lw=0.3)
    axis.legend(loc="upper left", fontsize=8)
    axis.set_title(source_title("SNDR against amplitude", results), fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    plt.close(figure)


def plot_spectrum(results, output):
    figure, axis = plt.subplots(figsize=(7, 4.2))
    levels = levels_dbfs()
    for label, (sndr, spec_output) in results.items():
        frequency, power = spectrum_dbfs(spec_output)
        keep = (frequency >= LOW_HZ) & (frequency <= HIGH_HZ)
        axis.semilogx(frequency[keep], power[keep], lw=0.5,
                      label="%s, SNDR %.1f dB" % (label, sndr[levels == SPEC_DBFS][0]))

    axis.axvline(loop.BAND_HZ, color="grey", lw=0.6, ls="--")
    axis.text(loop.BAND_HZ * 1.08, -5, "20 kHz", fontsize=8, color="grey", va="top")
    axis.set_xlim(LOW_HZ, HIGH_HZ)
    axis.set_ylim(-140, 10)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output (dBFS, Hann)")
    axis.grid(True, which="major", lw=0.3)
    axis.legend(loc="upper left", fontsize=8)
    axis.set_title(source_title("output spectrum at %.2f FS" % SPEC_LEVEL, results), fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    plt.close(figure)


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot model SNDR against amplitude and the model spectrum.")
    parser.add_argument("params", nargs="+", help="model parameter files, one curve each")
    parser.add_argument("--labels", nargs="+", help="one label per file (default: the file names)")
    parser.add_argument("--out-dir", default=str(Path(__file__).resolve().parent),
                        help="folder for the PNGs (default: doc/plots)")
    parser.add_argument("--cycles", type=int, default=CYCLES, help="cycles of each point")
    parser.add_argument("--build", help="folder for the compiled model (default: temporary)")
    arguments = parser.parse_args(argv)

    labels = arguments.labels or [Path(path).stem for path in arguments.params]
    if len(labels) != len(arguments.params):
        parser.error("%d labels for %d parameter files" % (len(labels), len(arguments.params)))
    if len(set(labels)) != len(labels):
        parser.error("labels must differ")
    for path in arguments.params:
        if not Path(path).is_file():
            raise SystemExit("plot_model: missing parameter file %s" % path)
    out_dir = Path(arguments.out_dir)
    if not out_dir.is_dir():
        raise SystemExit("plot_model: missing output folder %s" % out_dir)
    limit_db = sndr_limit_db()

    results = {}
    start = time.monotonic()
    for label, path in zip(labels, arguments.params):
        try:
            results[label] = sweep(path, arguments.cycles, arguments.build)
        except (run_model.ModelError, ValueError) as error:
            raise SystemExit("plot_model: %s: %s" % (path, error))
        sndr = results[label][0][levels_dbfs() == SPEC_DBFS][0]
        print("%s: sndr_db at %.2f FS = %.2f" % (label, SPEC_LEVEL, sndr), flush=True)

    plot_sndr(results, limit_db, out_dir / "model_sndr_amplitude.png")
    plot_spectrum(results, out_dir / "model_spectrum.png")
    print("run_s = %.1f" % (time.monotonic() - start))
    return 0


if __name__ == "__main__":
    sys.exit(main())
