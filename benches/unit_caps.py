#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice_batch  # noqa: E402

FREQUENCY_HZ = 100e3
UNITS = 7

# DRAWN VALUES
# The sanity window is half to one and a half times these. A unit measured twice or
# not at all means a wrong DAC setting, while a unit drawn 10 % small must still pass
# through to the model.
DRAWN_F = {
    "int1_unit": 0.5e-12,
    "int1_ci": 10e-12,
    "int2_sampling": 0.5e-12,
    "int2_unit": 50e-15,
    "int2_ci": 450e-15,
}
WINDOW = (0.5, 1.5)

DAC_PINS = " ".join("%s%d" % (line, k) for line in ("UP", "UPB", "DN", "DNB") for k in range(UNITS))
CLOCK_PINS = "P1 P1B P1D P1DB P2 P2B P2D P2DB"
INT1_PINS = ("VINP VINN VCM VCMI VREFP VREFN X2P X2N SUMP SUMN OUTP OUTN CMFB VBN TEST %s %s VDDA VSS"
             % (CLOCK_PINS, DAC_PINS))
INT2_PINS = "X1P X1N VCM VCMI VREFP VREFN SUMP SUMN OUTP OUTN CMFB VBN %s %s VDDA VSS" % (CLOCK_PINS, DAC_PINS)

LOGIC = ("up", "upb", "dn", "dnb")
VALUE = re.compile(r"^(int[12]_\w+) = (\S+),(\S+)$")


class CapError(Exception):
    pass


def names():
    """Every figure, in the order the deck measures and the CLI prints them."""
    result = []
    for k in range(UNITS):
        result += ["int1_unit_p%d" % k, "int2_unit_p%d" % k, "int1_unit_n%d" % k, "int2_unit_n%d" % k]
    result += ["int2_sampling_p", "int2_sampling_n", "int1_ci_p", "int2_ci_p", "int1_ci_n", "int2_ci_n"]
    return result


def drawn(name):
    return DRAWN_F[name.rsplit("_", 1)[0]]


def runs():
    """AC runs as (DAC unit on the driven reference or None, driven sources,
    [(figure, summing-node source, driven node)])."""
    result = []
    for k in range(UNITS):
        result.append((k, ["vrefp_src"], [("int1_unit_p%d" % k, "vs1p", "vrefp"),
                                          ("int2_unit_p%d" % k, "vs2p", "vrefp")]))
        result.append((k, ["vrefn_src"], [("int1_unit_n%d" % k, "vs1n", "vrefn"),
                                          ("int2_unit_n%d" % k, "vs2n", "vrefn")]))
    # Cs2 gives its charge to the summing node in P2, as its bottom plate moves from x1 to VCM
    result.append((None, ["vcm_src"], [("int2_sampling_p", "vs2p", "vcm"), ("int2_sampling_n", "vs2n", "vcm")]))
    result.append((None, ["vo1p_src", "vo2p_src"], [("int1_ci_p", "vs1p", "o1p"), ("int2_ci_p", "vs2p", "o2p")]))
    result.append((None, ["vo1n_src", "vo2n_src"], [("int1_ci_n", "vs1n", "o1n"), ("int2_ci_n", "vs2n", "o2n")]))
    return result


def subckt_pins(netlist_text, name):
    pattern = re.compile(r"^\.subckt\s+%s\s+(.*)$" % re.escape(name), re.I | re.M)
    found = pattern.findall(netlist_text)
    if len(found) != 1:
        raise CapError("the netlist holds %d definitions of %s, not one" % (len(found), name))
    return [pin.upper() for pin in found[0].split()]


def check_pins(netlist_text):
    for name, pins in (("int1_sc", INT1_PINS), ("int2_sc", INT2_PINS)):
        have = subckt_pins(netlist_text, name)
        if have != pins.split():
            raise CapError("%s has pins %s, the testbench wires %s" % (name, " ".join(have), pins))


def write_deck(header, netlist):
    dac = DAC_PINS.lower()
    lines = [
        "int1 and int2 capacitors as charge per volt into the summing nodes",
        "",
        ".include %s" % header,
        ".include %s" % netlist,
        "",
        "* SUPPLIES AND BIASES",
        "vdda vdda 0 {vdd}",
        "vddd vddd 0 {vddd}",
        "vvcmi vcmis 0 0.7",
        "rvcmi vcmis vcmi 100",
        "vbn_src vbns 0 0.45",
        "rvbn vbns vbn 10k",
        "",
        "* DRIVEN NODES",
        "* References, VCM and the outputs carry the AC source in turn. Each run",
        "* divides by the node voltage, so the source resistors do not scale the result.",
        "vrefp_src vrefps 0 dc 1.0 ac 0",
        "rrefp vrefps vrefp 100",
        "vrefn_src vrefns 0 dc 0.2 ac 0",
        "rrefn vrefns vrefn 100",
        "vcm_src vcms 0 dc 0.6 ac 0",
        "rvcm vcms vcm 100",
        "vo1p_src o1ps 0 dc 0.6 ac 0",
        "ro1p o1ps o1p 100",
        "vo1n_src o1ns 0 dc 0.6 ac 0",
        "ro1n o1ns o1n 100",
        "vo2p_src o2ps 0 dc 0.6 ac 0",
        "ro2p o2ps o2p 100",
        "vo2n_src o2ns 0 dc 0.6 ac 0",
        "ro2n o2ns o2n 100",
        "",
        "* STATIC PHASE 2",
        "vp1 p1s 0 0",
        "vp1b p1bs 0 {vddd}",
        "vp1d p1ds 0 0",
        "vp1db p1dbs 0 {vddd}",
        "vp2 p2s 0 {vddd}",
        "vp2b p2bs 0 0",
        "vp2d p2ds 0 {vddd}",
        "vp2db p2dbs 0 0",
        "vtest tests 0 0",
    ]
    for net in ("p1", "p1b", "p1d", "p1db", "p2", "p2b", "p2d", "p2db", "test"):
        lines.append("r%s %ss %s 100" % (net, net, net))
    lines += ["", "* DAC LINES"]
    for prefix in LOGIC:
        for k in range(UNITS):
            lines.append("v%s%d %s%ds 0 dc 0" % (prefix, k, prefix, k))
            lines.append("r%s%d %s%ds %s%d 100" % (prefix, k, prefix, k, prefix, k))
    lines += [
        "",
        "* OTHER PINS",
        "* held where the neighbouring blocks hold them; the CMFB nets have no DC path without the OTAs",
        "vx2 x2s 0 0.6",
        "rx2p x2s x2p 1k",
        "rx2n x2s x2n 1k",
        "vx1 x1s 0 0.6",
        "rx1p x1s x1p 1k",
        "rx1n x1s x1n 1k",
        "vin ins 0 0.6",
        "rinp ins vinp 1k",
        "rinn ins vinn 1k",
        "rcmfb1 vbn cmfb1 10k",
        "rcmfb2 vbn cmfb2 10k",
        "",
        "* SUMMING NODES",
        "* ideal holds at VCMI, as the OTA inputs hold them; their current is the measurement",
        "vs1p sum1p 0 0.7",
        "vs1n sum1n 0 0.7",
        "vs2p sum2p 0 0.7",
        "vs2n sum2n 0 0.7",
        "",
        "* NETWORKS",
        "xi1 vinp vinn vcm vcmi vrefp vrefn x2p x2n sum1p sum1n o1p o1n cmfb1 vbn test "
        "p1 p1b p1d p1db p2 p2b p2d p2db %s vdda 0 int1_sc" % dac,
        "xi2 x1p x1n vcm vcmi vrefp vrefn sum2p sum2n o2p o2n cmfb2 vbn "
        "p1 p1b p1d p1db p2 p2b p2d p2db %s vdda 0 int2_sc" % dac,
        "",
    ]

    # CONTROL
    # One unit k a side sits on the driven reference and the other six on the quiet one.
    # UPk puts the positive unit on VREFP and the negative unit on VREFN, DN the rest the
    # other way round. No bottom plate floats, because a floating plate would pass the
    # driven reference into the summing node through the capacitance of its off switches.
    lines += [
        ".control",
        "set num_threads=1",
        "set numdgt=12",
        "let high = @vddd[dc]",
    ]
    sources = ["vrefp_src", "vrefn_src", "vcm_src", "vo1p_src", "vo1n_src", "vo2p_src", "vo2n_src"]
    for unit, driven, figures in runs():
        for k in range(UNITS):
            up = unit == k
            levels = {"up": up, "upb": not up, "dn": not up, "dnb": up}
            for prefix in LOGIC:
                lines.append("alter v%s%d dc = %s" % (prefix, k, "high" if levels[prefix] else "0"))
        for other in sources:
            lines.append("alter @%s[acmag] = %d" % (other, other in driven))
        lines.append("ac lin 1 %g %g" % (FREQUENCY_HZ, FREQUENCY_HZ))
        for figure, summing, node in figures:
            lines += [
                "let %s_amps = i(%s)" % (figure, summing),
                "let %s_volts = v(%s)" % (figure, node),
                "let %s_hz = frequency" % figure,
                "print %s_amps %s_volts %s_hz" % (figure, figure, figure),
            ]
        lines.append("destroy $curplot")
    lines += [
        "echo \"unit_caps_done\"",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def capacitance(current, voltage, frequency):
    """Charge per volt from the summing-node current and the driven-node voltage."""
    if voltage == 0:
        raise CapError("the driven node has no AC voltage")
    return (current / voltage).imag / (2 * math.pi * frequency)


def caps_from_log(text):
    values = {}
    done = False
    for line in text.splitlines():
        line = line.strip()
        if line == "unit_caps_done":
            done = True
            continue
        if not line.startswith("int"):
            continue
        match = VALUE.match(line)
        if not match:
            raise CapError("garbled line in the ngspice output: '%s'" % line)
        key, real, imag = match.groups()
        try:
            number = complex(float(real), float(imag))
        except ValueError:
            raise CapError("garbled number in the ngspice output: '%s'" % line)
        if not (math.isfinite(number.real) and math.isfinite(number.imag)):
            raise CapError("%s is not a finite number" % key)
        if key in values:
            raise CapError("%s appears twice in the ngspice output" % key)
        values[key] = number
    if not done:
        raise CapError("the AC runs did not finish")

    expected = {name + suffix for name in names() for suffix in ("_amps", "_volts", "_hz")}
    unknown = sorted(set(values) - expected)
    if unknown:
        raise CapError("unexpected figure %s in the ngspice output" % unknown[0])

    caps = {}
    for name in names():
        missing = [suffix for suffix in ("_amps", "_volts", "_hz") if name + suffix not in values]
        if missing:
            raise CapError("%s%s is missing from the ngspice output" % (name, missing[0]))
        frequency = values[name + "_hz"]
        if abs(frequency - FREQUENCY_HZ) > 1e-6 * FREQUENCY_HZ:
            raise CapError("%s was run at %g Hz, not %g Hz" % (name, frequency.real, FREQUENCY_HZ))
        value = capacitance(values[name + "_amps"], values[name + "_volts"], FREQUENCY_HZ)
        low, high = (factor * drawn(name) for factor in WINDOW)
        if not low < value < high:
            raise CapError("%s reads %.4g fF, outside %.4g to %.4g fF"
                           % (name, 1e15 * value, 1e15 * low, 1e15 * high))
        caps[name] = value
    return caps


def run_ngspice(deck, workdir):
    return spice_batch.run_split(deck, workdir, CapError)


def measure(header, netlist, workdir):
    """Capacitance of every int1 and int2 capacitor in farads, keyed by figure name."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    for path in (header, netlist):
        if not Path(path).is_file():
            raise CapError("%s is missing" % path)
    check_pins(Path(netlist).read_text())
    deck = workdir / "unit_caps.sp"
    deck.write_text(write_deck(Path(header).resolve(), Path(netlist).resolve()))
    text = run_ngspice(deck, workdir)
    return caps_from_log(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="int1 and int2 capacitors as charge per volt")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR"))
    options = parser.parse_args(argv)
    if not (options.header and options.netlist and options.workdir):
        print("error: header, netlist and work folder are needed"
              " (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR)")
        return 1
    try:
        caps = measure(options.header, options.netlist, options.workdir)
    except CapError as error:
        print("error: %s" % error)
        return 1
    for name in caps:
        print("%s_ff = %.4f" % (name, 1e15 * caps[name]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
