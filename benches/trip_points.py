#!/usr/bin/env python3
import argparse
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice_batch  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
QUANTIZER = ROOT / "circuits" / "quantizer.sp"

# THRESHOLDS
COMPARATORS = 7
REFERENCE_SPAN = 0.8                          # VREFP - VREFN
SEGMENTS = 9                                  # taps on the inner 14 of 18 segments, x2 is 7/9 of the loop's
COMMON_MODE = 0.6

# BISECTION
# Codes run from the nominal threshold - 50 mV (0) to + 50 mV (1024), so ten halvings leave
# one code of 0.098 mV and the midpoint lies within 0.05 mV of the trip. The end codes are
# never simulated: a bisection that closes on either of them has no bracket and fails.
BRACKET_V = 0.05
CODES = 1024
HALVINGS = 10

# TIMING
PERIOD_NS = 781.25
# CLK is held low through the 200 ns supply ramp and 400 ns more: the preamplifier's
# outputs settle with about 30 ns, and at 300 ns a 2 mV residue of start-up remained.
CLOCK_START_NS = 600.0
DECISIONS = 1                                 # a second decision moved no trip by more than a code at tt
READ_AFTER_NS = 100.0                         # Q is read this long after the last CLK rise

# X2 LINES
# Each comparator has its own x2 pair, loaded with a seventh of Ci2 through seven times the
# 10 kOhm of ota2, so its kickback moves its line as the seven gates move the shared x2.
X2_RESISTANCE = "70k"
X2_CAP_SIDE = "6.5u"                          # 64 fF of cap_cmim

PINS = {
    "comparator": "INP INN REFP REFN PC Q QB VDDA VSS",
    "ladder": "VREFP VREFN " + " ".join("TAP%d" % tap for tap in range(1, 14)) + " VSS",
    "clkgen": "CLK P1 P1B P1D P1DB P2 P2B P2D P2DB PC VDDD VSS",
}

STEP = re.compile(r"^trip_step (\d+) (\d+) (-?\d+) (-?\d+)$")


class TripError(Exception):
    pass


def nominal(k):
    return (k - 3) * REFERENCE_SPAN / SEGMENTS


def code_volts(k, code):
    return nominal(k) + (code - CODES // 2) * 2 * BRACKET_V / CODES


def subckt_pins(netlist_text, name):
    pattern = re.compile(r"^\.subckt\s+%s\s+(.*)$" % re.escape(name), re.I | re.M)
    found = pattern.findall(netlist_text)
    if len(found) != 1:
        raise TripError("the netlist holds %d definitions of %s, not one" % (len(found), name))
    return found[0].split()


def check_pins(netlist_text):
    for name, pins in PINS.items():
        have = [pin.upper() for pin in subckt_pins(netlist_text, name)]
        if have != pins.split():
            raise TripError("%s has pins %s, the testbench wires %s" % (name, " ".join(have), pins))


def comparator_taps(quantizer_text):
    """(REFP tap, REFN tap) of each comparator, as the quantizer wires them."""
    line = re.compile(r"^XC(\d+)\s+X2P\s+X2N\s+(tap\d+)\s+(tap\d+)\s+PC\s+Q(\d+)\s+\S+\s+VDDA\s+VSS"
                      r"\s+comparator\s*$", re.I | re.M)
    taps = {}
    for index, refp, refn, output in line.findall(quantizer_text):
        k = int(index)
        if int(output) != k or k in taps or not 0 <= k < COMPARATORS:
            raise TripError("comparator line XC%s in the quantizer is not in the expected order" % index)
        taps[k] = (refp.lower(), refn.lower())
    if sorted(taps) != list(range(COMPARATORS)):
        raise TripError("the quantizer wires comparators %s, not 0 to 6" % sorted(taps))
    for refp, refn in taps.values():
        for tap in (refp, refn):
            if not 1 <= int(tap[3:]) <= 13:
                raise TripError("%s is not a ladder tap" % tap)
    return [taps[k] for k in range(COMPARATORS)]


def write_deck(header, netlist, taps):
    stop_ns = CLOCK_START_NS + (DECISIONS - 1) * PERIOD_NS + READ_AFTER_NS
    high_ns = PERIOD_NS / 2 - 1
    lines = [
        "comparator trip points by bisection",
        "",
        ".include %s" % header,
        ".include %s" % netlist,
        "",
        ".option noinit",
        "",
        "* SUPPLIES AND CLOCK",
        "vdda vdda 0 pwl(0 0 200n {vdd})",
        "vddd vddd 0 pwl(0 0 200n {vddd})",
        "vclk clks 0 pulse(0 {vddd} %gn 1n 1n %gn %gn)" % (CLOCK_START_NS, high_ns, PERIOD_NS),
        "rclk clks clk 100",
        "xgen clk p1 p1b p1d p1db p2 p2b p2d p2db pc vddd 0 clkgen",
        "xl1 p1 0 cap_cmim w=31.6u l=31.6u",
        "xl2 p1b 0 cap_cmim w=31.6u l=31.6u",
        "xl3 p1d 0 cap_cmim w=31.6u l=31.6u",
        "xl4 p1db 0 cap_cmim w=31.6u l=31.6u",
        "xl5 p2 0 cap_cmim w=31.6u l=31.6u",
        "xl6 p2b 0 cap_cmim w=31.6u l=31.6u",
        "xl7 p2d 0 cap_cmim w=11.5u l=11.5u",
        "xl8 p2db 0 cap_cmim w=18.3u l=18.3u",
        "",
        "* REFERENCES AND LADDER",
        "vrefp vrefps 0 1.0",
        "rrefp vrefps vrefp 100",
        "vrefn vrefns 0 0.2",
        "rrefn vrefns vrefn 100",
        "xlad vrefp vrefn %s 0 ladder" % " ".join("tap%d" % tap for tap in range(1, 14)),
        "",
        "* COMPARATORS",
    ]
    for k, (refp, refn) in enumerate(taps):
        lines += [
            "vxp%d xs%dp 0 dc %.6f" % (k, k, COMMON_MODE + nominal(k) / 2),
            "vxn%d xs%dn 0 dc %.6f" % (k, k, COMMON_MODE - nominal(k) / 2),
            "rxp%d xs%dp x%dp %s" % (k, k, k, X2_RESISTANCE),
            "rxn%d xs%dn x%dn %s" % (k, k, k, X2_RESISTANCE),
            "xcxp%d x%dp 0 cap_cmim w=%s l=%s" % (k, k, X2_CAP_SIDE, X2_CAP_SIDE),
            "xcxn%d x%dn 0 cap_cmim w=%s l=%s" % (k, k, X2_CAP_SIDE, X2_CAP_SIDE),
            "xc%d x%dp x%dn %s %s pc q%d qb%d vdda 0 comparator" % (k, k, k, refp, refn, k, k),
            "xlq%dn 0 q%d 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u" % (k, k),
            "xlq%dp vddd q%d vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u" % (k, k),
            "xlq%dw q%d 0 cparasitic c=10f" % (k, k),
        ]

    # CONTROL
    # Every step is a fresh transient from the zero-supply operating point, so no
    # decision carries the latch state of the step before. Q counts only when it and QB
    # sit at opposite rails; anything else prints -1 and fails the run.
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "let nominal = (vector(7) - 3)*%r/%r" % (REFERENCE_SPAN, SEGMENTS),
        "let low = vector(7)*0",
        "let high = vector(7)*0 + %d" % CODES,
        "let step = 0",
        "while step lt %d" % HALVINGS,
        "  let code = floor((low + high)/2)",
        "  let x = nominal + (code - %d)*%r/%d" % (CODES // 2, 2 * BRACKET_V, CODES),
    ]
    for k in range(COMPARATORS):
        lines += [
            "  let level = %r + x[%d]/2" % (COMMON_MODE, k),
            "  alter vxp%d dc = level" % k,
            "  let level = %r - x[%d]/2" % (COMMON_MODE, k),
            "  alter vxn%d dc = level" % k,
        ]
    lines += [
        "  tran 0.1n %gn 0 2n" % stop_ns,
        "  let last = length(time) - 1",
        "  let finished = time[last] gt %ge-9" % (stop_ns - 0.01),
        "  let supply = v(vdda)[last]",
        "  let tpc = -1",
        "  meas tran tpc when v(pc)=0.6 rise=%d" % DECISIONS,
        "  let fired = tpc gt %ge-9" % (CLOCK_START_NS + (DECISIONS - 1) * PERIOD_NS),
    ]
    for k in range(COMPARATORS):
        lines += [
            "  let up = (v(q%d)[last] gt 0.9*supply) and (v(qb%d)[last] lt 0.1*supply)" % (k, k),
            "  let down = (v(q%d)[last] lt 0.1*supply) and (v(qb%d)[last] gt 0.9*supply)" % (k, k),
            "  let decision = (finished and fired)*(up - (1 - up - down)) - (1 - (finished and fired))",
            "  set decision%d = \"$&decision\"" % k,
        ]
    lines += [
        "  set tranplot = $curplot",
        "  setplot const",
        "  destroy $tranplot",
    ]
    for k in range(COMPARATORS):
        lines += [
            "  let c = code[%d]" % k,
            "  echo \"trip_step $&step %d $&c $decision%d\"" % (k, k),
            "  if $decision%d eq 1" % k,
            "    let high[%d] = c" % k,
            "  end",
            "  if $decision%d eq 0" % k,
            "    let low[%d] = c" % k,
            "  end",
        ]
    lines += [
        "  let step = step + 1",
        "end",
        "echo \"trip_done\"",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_ngspice(deck, workdir):
    return spice_batch.run_split(deck, workdir, TripError)


def trips_from_log(text):
    """Replay the bisection of every comparator from its step lines and return the trip points."""
    steps = {k: [] for k in range(COMPARATORS)}
    done = False
    for line in text.splitlines():
        line = line.strip()
        if line == "trip_done":
            done = True
            continue
        if not line.startswith("trip_"):
            continue
        match = STEP.match(line)
        if not match:
            raise TripError("garbled line in the ngspice output: '%s'" % line)
        step, k, code, decision = (int(group) for group in match.groups())
        if k not in steps:
            raise TripError("step line for comparator %d, which does not exist" % k)
        if step != len(steps[k]):
            raise TripError("comparator %d reports step %d out of order" % (k, step))
        steps[k].append((code, decision))
    if not done:
        raise TripError("the bisection did not finish")

    trips = []
    for k in range(COMPARATORS):
        if len(steps[k]) != HALVINGS:
            raise TripError("comparator %d has %d steps, not %d" % (k, len(steps[k]), HALVINGS))
        low, high = 0, CODES
        for step, (code, decision) in enumerate(steps[k]):
            if code != (low + high) // 2:
                raise TripError("comparator %d tried code %d at step %d, not the midpoint of %d..%d"
                                % (k, code, step, low, high))
            if decision not in (0, 1):
                raise TripError("comparator %d did not latch a clean decision at step %d (%.3f mV)"
                                % (k, step, 1e3 * code_volts(k, code)))
            if decision:
                high = code
            else:
                low = code
        if high - low != 1:
            raise TripError("comparator %d ends on codes %d..%d, not one code apart" % (k, low, high))
        if low == 0 or high == CODES:
            raise TripError("comparator %d trips beyond %.0f mV of its threshold, outside the bisection"
                            % (k, 1e3 * BRACKET_V))
        trips.append((code_volts(k, low) + code_volts(k, high)) / 2)
    return trips


def measure(header, netlist, workdir):
    """Seven trip points on the differential x2, volts, comparator 0 first."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    for path in (header, netlist):
        if not Path(path).is_file():
            raise TripError("%s is missing" % path)
    check_pins(Path(netlist).read_text())
    taps = comparator_taps(QUANTIZER.read_text())
    deck = workdir / "trip_points.sp"
    deck.write_text(write_deck(Path(header).resolve(), Path(netlist).resolve(), taps))
    text = run_ngspice(deck, workdir)
    return trips_from_log(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="comparator trip points on x2 by bisection")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR"))
    options = parser.parse_args(argv)
    if not (options.header and options.netlist and options.workdir):
        print("error: header, netlist and work folder are needed"
              " (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR)")
        return 1
    try:
        figures = error_figures(measure(options.header, options.netlist, options.workdir))
    except TripError as error:
        print("error: %s" % error)
        return 1
    for name, value in figures.items():
        print("%s = %.3f" % (name, value))
    return 0


def error_figures(trips):
    """Each trip point's error against its threshold in mV, and the largest of either sign."""
    if len(trips) != COMPARATORS:
        raise TripError("%d trip points, not %d" % (len(trips), COMPARATORS))
    errors = [1e3 * (trip - nominal(k)) for k, trip in enumerate(trips)]
    figures = {"trip%d_mv" % k: error for k, error in enumerate(errors)}
    figures["trip_worst_mv"] = max(abs(error) for error in errors)
    return figures


if __name__ == "__main__":
    sys.exit(main())
