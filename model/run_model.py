import argparse
import atexit
import resource
import shutil
import subprocess
import sys
import tempfile
import time
from collections import namedtuple
from pathlib import Path

import loop  # pins BLAS to one thread before numpy loads
import numpy as np

# SOURCES
MODEL = Path(__file__).resolve().parent
SOURCES = (MODEL / "ricta_model.sv", MODEL / "model_top.sv")

# RUNS
SNDR_CYCLES = 2**14
IDLE_CYCLES = 2**14
SETTLE_CYCLES = 1024                          # left out before every spectrum
SNDR_LEVEL = 0.75                             # share of full scale
TONE_HZ = 3e3
MEAN_CYCLES = 200

Record = namedtuple("Record", "codes x1 x2 cpu_s")


class ModelError(Exception):
    pass


# BUILD

_default_build = None
_images = {}


def build_folder(build=None):
    """The caller's build folder, or one temporary folder for the whole process."""
    global _default_build
    if build is not None:
        folder = Path(build)
        folder.mkdir(parents=True, exist_ok=True)
        return folder
    if _default_build is None:
        _default_build = Path(tempfile.mkdtemp(prefix="ricta_model_"))
        atexit.register(shutil.rmtree, _default_build, True)
    return _default_build


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise ModelError("%s is not on the PATH" % name)
    return path


def compile_model(build=None):
    """Compile the model and its top into build once per source change; returns the vvp image."""
    folder = build_folder(build)
    stamp = tuple(source.stat().st_mtime_ns for source in SOURCES)
    image = folder / "ricta_model.vvp"
    if _images.get(folder.resolve()) == stamp and image.exists():
        return image

    command = [tool("iverilog"), "-g2012", "-o", str(image)] + [str(source) for source in SOURCES]
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    if result.returncode != 0 or not image.exists():
        raise ModelError("iverilog failed (exit %d):\n%s" % (result.returncode, result.stdout + result.stderr))
    _images[folder.resolve()] = stamp
    return image


# PARAMETERS

def write_parameters(params, changes, path):
    """Copy a parameter file to path with the values in changes replaced."""
    try:
        lines = Path(params).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ModelError("cannot read %s (%s)" % (params, error))

    pending = dict(changes)
    for index, line in enumerate(lines):
        fields = line.split("#", 1)[0].split()
        if fields and fields[0] in pending:
            lines[index] = "%s %r" % (fields[0], float(pending.pop(fields[0])))
    if pending:
        raise ModelError("%s has no %s to change" % (params, ", ".join(sorted(pending))))
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


# RUN

def read_record(path, cycles):
    """Codes m, x1 and x2 of every cycle from the top's output file."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ModelError("cannot read the model output %s (%s)" % (path, error))

    rows = text.splitlines()
    if len(rows) != cycles:
        raise ModelError("%s holds %d lines for %d cycles" % (path, len(rows), cycles))
    try:
        data = np.array([[float(field) for field in row.split()] for row in rows])
    except ValueError as error:
        raise ModelError("garbled model output in %s: %s" % (path, error))
    if data.shape != (cycles, 3):
        raise ModelError("%s does not hold three columns on every line" % path)
    if not np.all(np.isfinite(data)):
        raise ModelError("%s holds NaN or infinity" % path)

    codes = data[:, 0]
    if np.any(codes != np.round(codes)) or codes.min() < 0 or codes.max() > loop.UNITS:
        raise ModelError("%s holds a code outside 0 to %d" % (path, loop.UNITS))
    return codes.astype(int), data[:, 1], data[:, 2]


def run(params, cycles, level_v=0.0, amplitude_v=0.0, frequency_hz=0.0, test=False,
        changes=None, build=None):
    """Run the model for cycles clock cycles on level_v + amplitude_v sin(2 pi frequency_hz t)."""
    if int(cycles) != cycles or cycles < 1:
        raise ValueError("cycles must be a positive integer")
    if not all(np.isfinite(value) for value in (level_v, amplitude_v, frequency_hz)):
        raise ValueError("the stimulus must be finite")

    image = compile_model(build)
    folder = Path(tempfile.mkdtemp(prefix="run_", dir=build_folder(build)))
    params = Path(params).resolve()
    if changes:
        params = write_parameters(params, changes, folder / "changed.params")
    output = folder / "cycles.txt"
    command = [tool("vvp"), "-n", str(image), "+model_params=%s" % params, "+out=%s" % output,
               "+cycles=%d" % cycles, "+level_v=%r" % float(level_v),
               "+amplitude_v=%r" % float(amplitude_v), "+frequency_hz=%r" % float(frequency_hz),
               "+test=%d" % bool(test)]

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if result.returncode != 0:
        log = (result.stdout + result.stderr).strip().splitlines()
        raise ModelError("vvp failed (exit %d), files kept in %s:\n%s"
                         % (result.returncode, folder, "\n".join(log[-10:])))

    codes, x1, x2 = read_record(output, cycles)
    shutil.rmtree(folder, ignore_errors=True)
    cpu_s = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return Record(codes, x1, x2, cpu_s)


# FIGURES

def is_prime(number):
    return number > 1 and all(number % divisor for divisor in range(2, int(number**0.5) + 1))


def tone_bin(cycles, tone_hz=TONE_HZ):
    """Odd prime bin nearest tone_hz for a record of cycles samples, the lower one on a tie."""
    target = tone_hz * cycles / loop.FS_HZ
    candidates = [number for number in range(3, 2 * int(target) + 4, 2) if is_prime(number)]
    return min(candidates, key=lambda number: (abs(number - target), number))


def in_band_rms_v(x, fs=loop.FS_HZ, band=loop.BAND_HZ):
    """In-band rms of x without its DC bins, from a Hann-windowed spectrum."""
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or x.size < 64:
        raise ValueError("need a 1-D record of at least 64 samples")
    if not np.all(np.isfinite(x)):
        raise ValueError("record contains NaN or infinity")
    if not (fs > 0 and 0 < band <= fs / 2):
        raise ValueError("need fs > 0 and 0 < band <= fs/2")

    n = x.size
    band_bin = int(np.floor(band * n / fs + 1e-9))
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(n) / n)
    power = np.abs(np.fft.rfft(x * window)) ** 2

    # One-sided bins, so white noise of variance s2 gives s2 * sum(window**2) a bin.
    return np.sqrt(2 * power[loop.DC_BINS:band_bin + 1].sum() / (n * np.sum(window**2)))


def checked_cycles(cycles, skip):
    if int(cycles) != cycles or cycles < 2**14:
        raise ValueError("a spectrum needs at least 2^14 cycles")
    if int(skip) != skip or skip < 0:
        raise ValueError("the settling prefix must be a whole number of cycles, at least 0")


def sndr_db(params, cycles=SNDR_CYCLES, level=SNDR_LEVEL, skip=SETTLE_CYCLES, signal_bin=None,
            changes=None, build=None):
    """SNDR of a coherent sine of level times full scale near 3 kHz, after skip cycles."""
    checked_cycles(cycles, skip)
    signal_bin = tone_bin(cycles) if signal_bin is None else signal_bin
    record = run(params, skip + cycles, amplitude_v=level * loop.FULL_SCALE_V,
                 frequency_hz=signal_bin * loop.FS_HZ / cycles, changes=changes, build=build)
    return loop.sndr_of(record.codes[skip:], signal_bin)


def idle_uvrms(params, cycles=IDLE_CYCLES, skip=SETTLE_CYCLES, changes=None, build=None):
    """In-band rms of the output with TEST high, input-referred, in uV."""
    checked_cycles(cycles, skip)
    record = run(params, skip + cycles, test=True, changes=changes, build=build)
    return 1e6 * in_band_rms_v(loop.output_level(record.codes[skip:]) * loop.FULL_SCALE_V)


def run_mean(params_path, level, cycles=MEAN_CYCLES, build=None, changes=None):
    """Bitstream mean, as a share of full scale, over cycles at a DC input of level times full scale.

    The run starts from x1_start_v and x2_start_v of the parameter file.
    """
    if not np.isfinite(level):
        raise ValueError("level must be finite")
    record = run(params_path, cycles, level_v=level * loop.FULL_SCALE_V, changes=changes, build=build)
    return float(loop.output_level(record.codes).mean())


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the Ricta loop model on one parameter file.")
    parser.add_argument("params", help="parameter file, one 'name value' pair a line")
    parser.add_argument("--build", help="folder for the compiled model and run files (default: temporary)")
    parser.add_argument("--cycles", type=int, default=SNDR_CYCLES, help="cycles of each spectrum")
    parser.add_argument("--mean", type=float, metavar="LEVEL",
                        help="also print the %d-cycle mean at a DC input of LEVEL times full scale" % MEAN_CYCLES)
    arguments = parser.parse_args(argv)

    def report(name, value, digits):
        print("%s = %.*f" % (name, digits, value), flush=True)

    try:
        start = time.monotonic()
        report("sndr_db", sndr_db(arguments.params, arguments.cycles, build=arguments.build), 2)
        report("idle_uvrms", idle_uvrms(arguments.params, arguments.cycles, build=arguments.build), 2)
        if arguments.mean is not None:
            report("dc_mean", run_mean(arguments.params, arguments.mean, build=arguments.build), 5)
        report("run_s", time.monotonic() - start, 1)
    except (ModelError, ValueError) as error:
        print("run_model: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
