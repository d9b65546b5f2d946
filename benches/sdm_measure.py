import argparse
import os
import sys
import warnings

import numpy as np

# TIMING
PERIOD_S = 1 / 1.28e6
START_S = 10e-6                               # end of the supply ramp, CLK rise of cycle 0
TOLERANCE_S = 1e-12
SETTLED_S = 5e-9                              # common mode is read this long before each CLK edge

# COLUMNS
VOLTAGES = ["clk"] + ["q%d" % bit for bit in range(7)] + ["x1p", "x1n", "x2p", "x2n", "test"]
SUPPLIES = ["vdda", "vrefp", "vibias"]
INPUTS = ["level_in", "sine_in"]              # share of full scale, and 0 Hz for DC


class MeasureError(Exception):
    pass


def cycle_start(k):
    return START_S + k * PERIOD_S


def read_wrdata(path):
    try:
        with open(path) as handle:
            header = handle.readline().split()
    except OSError as error:
        raise MeasureError("cannot read %s (%s)" % (path, error.strerror))
    except UnicodeDecodeError:
        raise MeasureError("%s is not a text file" % path)

    names = [name.lower() for name in header]
    if not names or names[0] != "time":
        raise MeasureError("%s has no header line starting with 'time'" % path)
    if len(set(names)) != len(names):
        raise MeasureError("%s repeats a column name (written without wr_singlescale?)" % path)

    # Read with comments=None to make a stray '#' line garbled instead of skipped.
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            data = np.loadtxt(path, skiprows=1, comments=None, ndmin=2, dtype=float)
    except ValueError as error:
        raise MeasureError("garbled data in %s: %s" % (path, str(error).split(";")[0]))

    if data.shape[0] < 2:
        raise MeasureError("%s holds fewer than two data rows" % path)
    if data.shape[1] != len(names):
        raise MeasureError("%s has %d columns under a header of %d names"
                           % (path, data.shape[1], len(names)))
    bad = ~np.isfinite(data)
    if bad.any():
        row, column = np.argwhere(bad)[0]
        raise MeasureError("%s has a NaN or infinite value in %s at data row %d"
                           % (path, names[column], row + 1))
    if np.any(np.diff(data[:, 0]) < 0):
        row = int(np.argmax(np.diff(data[:, 0]) < 0)) + 2
        raise MeasureError("time steps backwards at data row %d of %s" % (row, path))
    return names, data


def columns(names, data):
    found = {}
    wanted = [(name, ("v(%s)" % name, name)) for name in VOLTAGES]
    wanted += [(name, ("i(%s)" % name, name + "#branch")) for name in SUPPLIES]
    wanted += [(name, (name,)) for name in INPUTS]
    for name, aliases in wanted:
        hits = [index for index, header in enumerate(names) if header in aliases]
        if not hits:
            raise MeasureError("column %s is missing" % aliases[0])
        if len(hits) > 1:
            raise MeasureError("column %s appears under more than one name" % aliases[0])
        found[name] = data[:, hits[0]]
    return found


def span(time, first, last):
    """Raw samples from the start of cycle first to the end of cycle last."""
    return ((time >= cycle_start(first) - TOLERANCE_S)
            & (time <= cycle_start(last + 1) + TOLERANCE_S))


def time_mean(time, values, start, end):
    inside = (time > start) & (time < end)
    t = np.concatenate(([start], time[inside], [end]))
    y = np.concatenate(([np.interp(start, time, values)], values[inside],
                        [np.interp(end, time, values)]))
    return np.sum((y[1:] + y[:-1]) * np.diff(t)) / 2 / (end - start)


def input_mean(level, sine_hz, start, end):
    """Mean input over start..end, share of full scale."""
    if sine_hz == 0:
        return level
    omega = 2 * np.pi * sine_hz
    a, b = omega * (start - START_S), omega * (end - START_S)
    return level * (np.cos(a) - np.cos(b)) / (b - a)


def constant(values, label):
    if np.ptp(values) > 1e-12 * max(1.0, np.abs(values).max()):
        raise MeasureError("%s is not constant over the run" % label)
    return float(values[0])


def bitstream(time, signal, k, threshold, undefined):
    """Output of cycles k in FS units, (2m - 7)/7, with Q read at each CLK falling edge."""
    fall = cycle_start(k) + PERIOD_S / 2
    count = np.zeros(k.size, dtype=int)
    for bit in range(7):
        level = np.interp(fall, time, signal["q%d" % bit])
        between = (level > undefined[0]) & (level < undefined[1])
        if between.any():
            raise MeasureError("q%d is between logic levels at the sampling edge of cycle %d"
                               % (bit, k[between][0]))
        count += level > threshold
    return (2 * count - 7) / 7


def measure(time, signal, options):
    ranges = {"window": options.window, "startup": options.startup}
    if options.test_cycles is not None:
        ranges["test"] = options.test_cycles
    for label, (first, last) in ranges.items():
        if first < 0 or last < first:
            raise MeasureError("cycle range %s %d..%d is empty or negative" % (label, first, last))
    first_cycle = min(first for first, _ in ranges.values())
    last_cycle = max(last for _, last in ranges.values())

    # COVERAGE
    if time[0] > cycle_start(first_cycle) + TOLERANCE_S:
        raise MeasureError("data start at %.4g s, after cycle %d begins" % (time[0], first_cycle))
    if time[-1] < cycle_start(last_cycle + 1) - TOLERANCE_S:
        raise MeasureError("data end at %.4g s, before cycle %d is complete"
                           % (time[-1], last_cycle))
    cycles = int(np.floor((time[-1] - START_S + TOLERANCE_S) / PERIOD_S))

    # LOGIC LEVELS
    clk = signal["clk"]
    low, high = clk.min(), clk.max()
    if high - low < 0.5:
        raise MeasureError("CLK swings only %.3f V" % (high - low))
    threshold = (low + high) / 2
    undefined = (low + 0.25 * (high - low), low + 0.75 * (high - low))

    # CLOCK PHASE
    k = np.arange(first_cycle, last_cycle + 1)
    rise = cycle_start(k)
    in_high = np.interp(rise + PERIOD_S / 4, time, clk) > threshold
    in_low = np.interp(rise + 3 * PERIOD_S / 4, time, clk) < threshold
    if not (in_high.all() and in_low.all()):
        bad = k[~(in_high & in_low)][0]
        raise MeasureError("CLK is not high in the first half and low in the second half"
                           " of cycle %d" % bad)

    # BITSTREAM
    output = bitstream(time, signal, k, threshold, undefined)
    level = constant(signal["level_in"], "level_in")
    sine_hz = constant(signal["sine_in"], "sine_in")
    if sine_hz < 0 or abs(level) > 1:
        raise MeasureError("input level %g or sine frequency %g Hz is out of range"
                           % (level, sine_hz))
    expected = input_mean(level, sine_hz, cycle_start(options.window[0]),
                          cycle_start(options.window[1] + 1))

    def cycle_mean(first, last):
        return output[first - first_cycle:last - first_cycle + 1].mean()

    # TEST INPUT
    test = signal["test"]
    if options.test_cycles is not None:
        first, last = options.test_cycles
        held = ((time >= cycle_start(first) - TOLERANCE_S)
                & (time <= cycle_start(last) + PERIOD_S / 2))
        if not np.all(test[held] > threshold):
            raise MeasureError("TEST is not high over cycles %d..%d" % (first, last))
    window = span(time, *options.window)
    if not np.all(test[window] < threshold):
        raise MeasureError("TEST is not low over cycles %d..%d" % options.window)

    # INTEGRATOR SWING
    int1 = np.abs(signal["x1p"] - signal["x1n"])[window].max()
    int2 = np.abs(signal["x2p"] - signal["x2n"])[window].max()

    # START-UP COMMON MODE
    # Read at the end of each phase, where the next stage takes the output. The switching
    # and kickback transients in between are not a common-mode error of the loop.
    first, last = options.startup
    k = np.arange(first, last + 1)
    settled = np.concatenate((cycle_start(k) + PERIOD_S / 2, cycle_start(k + 1))) - SETTLED_S
    common = [np.abs(np.interp(settled, time, (signal[side + "p"] + signal[side + "n"]) / 2)
                     - options.vcm).max()
              for side in ("x1", "x2")]

    # SUPPLY
    # ngspice reports a source delivering current as negative.
    delivered = -(signal["vdda"] + signal["vrefp"] + signal["vibias"])
    supply = time_mean(time, delivered, cycle_start(options.window[0]),
                       cycle_start(options.window[1] + 1))

    # WINDOW START
    # The integrators hold through P1, where the comparators sample x2, so the state that
    # a model of the window starts from is read in the middle of the first P1.
    held = cycle_start(options.window[0]) + PERIOD_S / 4
    x1_start = float(np.interp(held, time, signal["x1p"] - signal["x1n"]))
    x2_start = float(np.interp(held, time, signal["x2p"] - signal["x2n"]))

    figures = [
        ("cycles", cycles, "%d"),
        ("input_mean", expected, "%.4f"),
        ("window_mean", cycle_mean(*options.window), "%.6f"),
        ("mean_error_pct", 100 * abs(cycle_mean(*options.window) - expected), "%.4f"),
        ("int1_peak_v", int1, "%.4f"),
        ("int2_peak_v", int2, "%.4f"),
        ("startup_cm_mv", 1e3 * max(common), "%.3f"),
        ("supply_ua", 1e6 * supply, "%.2f"),
        ("x1_start_v", x1_start, "%.6f"),
        ("x2_start_v", x2_start, "%.6f"),
    ]
    if options.test_cycles is not None:
        figures.append(("test_mean_pct", 100 * abs(cycle_mean(*options.test_cycles)), "%.4f"))
    return figures


def parse(argv):
    parser = argparse.ArgumentParser(description="Figures of the sdm bench from sdm.dat.")
    parser.add_argument("path", nargs="?",
                        help="sdm.dat or its run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--window", type=int, nargs=2, default=(50, 249), metavar=("FIRST", "LAST"))
    parser.add_argument("--startup", type=int, nargs=2, default=(40, 50), metavar=("FIRST", "LAST"))
    parser.add_argument("--test-cycles", type=int, nargs=2, default=(10, 29),
                        metavar=("FIRST", "LAST"))
    parser.add_argument("--no-test-mode", action="store_true",
                        help="the run has no TEST cycles; no test_mean_pct is printed")
    parser.add_argument("--vcm", type=float, default=0.6, help="integrator output common mode, V")
    options = parser.parse_args(argv)
    options.window = tuple(options.window)
    options.startup = tuple(options.startup)
    options.test_cycles = None if options.no_test_mode else tuple(options.test_cycles)
    return options


def main(argv=None):
    options = parse(sys.argv[1:] if argv is None else argv)
    try:
        path = options.path or os.environ.get("SIGNOFF_DIR")
        if not path:
            raise MeasureError("no path given and SIGNOFF_DIR is not set")
        if os.path.isdir(path):
            path = os.path.join(path, "sdm.dat")
        if not os.path.isfile(path):
            raise MeasureError("%s does not exist" % path)

        names, data = read_wrdata(path)
        figures = measure(data[:, 0], columns(names, data), options)
    except MeasureError as error:
        print("sdm_measure: %s" % error, file=sys.stderr)
        return 1

    for name, value, form in figures:
        print(("%s = " + form) % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
