import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CIRCUITS = ROOT / "circuits"

# P2 TIME
# Half the period less the widest non-overlap gap that the clock_gap row allows. With tau
# near 20 ns and P2 near 380 ns a settling error of e^-19 of the step is left, so the
# model does not take the gap of each corner.
CLOCK_PERIOD_S = 781.25e-9
CLOCK_GAP_MAX_S = 10e-9
PHASE_S = CLOCK_PERIOD_S / 2 - CLOCK_GAP_MAX_S

DECKS_AT_ONCE = 4

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")

# CPU seconds of each deck run, for the bench's own report
CPU_S = {}


class BlockError(RuntimeError):
    pass


# DECKS

def netlist_cells(netlist):
    """Subcircuit names that the sign-off netlist defines."""
    text = Path(netlist).read_text()
    return {match.group(1).lower() for match in re.finditer(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)}


def adapt_includes(lines, base, cells, workdir):
    """Include lines made absolute, with the cells' own files dropped.

    An included bench file that includes more is written adapted into workdir.
    """
    out = []
    for line in lines:
        match = re.match(r"^(\s*)\.include\s+(\S+)\s*$", line, re.I)
        if not match:
            out.append(line)
            continue
        name = match.group(2).strip("'\"").replace("$ROOT", str(ROOT))
        target = (base / name).resolve()
        if target.parent == CIRCUITS and target.stem.lower() in cells:
            continue
        if not target.exists():
            raise BlockError(f"include {name} not found from {base}")
        inner = target.read_text().replace("$ROOT", str(ROOT)).splitlines()
        if target.parent == BENCHES and any(re.match(r"^\s*\.include", item, re.I) for item in inner):
            if workdir is None:
                raise BlockError(f"{target.name} includes more and no folder was given for its copy")
            copy = Path(workdir) / f"adapted_{target.name}"
            copy.write_text("\n".join(adapt_includes(inner, target.parent, cells, workdir)) + "\n")
            target = copy
        out.append(f"{match.group(1)}.include {target}")
    return out


def adapt_deck(source, header, netlist, cells, extra_control="", workdir=None, params=None):
    """A bench deck with the sign-off header and netlist in place of the cells' own files.

    Other includes are made absolute, so the deck can run in any folder. Lines in
    extra_control go just before the deck's .endc, and params replaces the values of
    the deck's own .param lines of those names.
    """
    source = Path(source)
    lines = source.read_text().replace("$ROOT", str(ROOT)).splitlines()
    if not lines:
        raise BlockError(f"{source}: empty deck")
    body = adapt_includes(lines[1:], source.parent, cells, workdir)

    for name, value in (params or {}).items():
        pattern = re.compile(rf"^\s*\.param\s+{re.escape(name)}\s*=", re.I)
        hits = [index for index, line in enumerate(body) if pattern.match(line)]
        if len(hits) != 1:
            raise BlockError(f"{source}: .param {name} found {len(hits)} times")
        body[hits[0]] = f".param {name} = {value}"

    out = [lines[0], f".include {header}", f".include {netlist}"]
    inserted = False
    for line in body:
        if re.match(r"^\s*\.endc\b", line, re.I) and extra_control and not inserted:
            out.extend(extra_control.strip("\n").splitlines())
            inserted = True
        out.append(line)
    if extra_control and not inserted:
        raise BlockError(f"{source}: no .endc for the added lines")
    return "\n".join(out) + "\n"


def parse_figures(text):
    """Figures printed as 'name = number'; any 'error:' line fails the run."""
    figures = {}
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.lower().startswith("error:"):
            raise BlockError(stripped)
        match = FIGURE.match(stripped)
        if match and NUMBER.match(match.group(2)):
            figures[match.group(1)] = float(match.group(2))
    return figures


def run_deck(text, workdir, name):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck = workdir / f"{name}.sp"
    deck.write_text(text)
    log = workdir / f"{name}.log"

    # No time limit of its own: the bench's minutes bound the whole run. The child's own
    # rusage is taken, because the decks of one bench run side by side.
    with open(log, "w") as output:
        child = subprocess.Popen(["ngspice", "-b", deck.name], cwd=workdir, stdout=output,
                                 stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(child.pid, 0)
        child.returncode = os.waitstatus_to_exitcode(status)
    CPU_S[name] = usage.ru_utime + usage.ru_stime
    if child.returncode != 0:
        raise BlockError(f"{name}: ngspice exit status {child.returncode}, see {log}")
    return parse_figures(log.read_text(errors="replace"))


def require(figures, names, deck):
    missing = [name for name in names if name not in figures]
    if missing:
        raise BlockError(f"{deck}: no figure {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(figures[name])]
    if bad:
        raise BlockError(f"{deck}: figure {', '.join(bad)} is not finite")
    return [figures[name] for name in names]


# RESONATOR AND SLEW
# x2 is preset 0.2 V above and below its common mode, with the input and both DAC codes
# alike, and the change of x1 over the next cycle is taken in each. The integrators are
# instantiated from the modulator's own wiring, so a swapped X2P and X2N shows as a sign.
# The input and int1's code give the largest |u - v| of the loop, as in int1_settle, and
# the steepest slope of each output in that P2 is taken as its OTA's slew rate. Where an
# OTA does not slew, the slope is step/tau, a lower bound that keeps every smaller step
# linear. The first 10 ns are left out: the charge step reaches the output through Ci at
# once there, a jump of a few hundred V/us that is no slewing of the OTA.
RESONATOR_X2_V = 0.2
RESONATOR_INPUT_V = (0.773, 0.427)
RESONATOR_UNITS = (3, 4)                      # int1 and int2 units up
RESONATOR_CONTROL = """.control
set num_threads=1
.include {preset}
let x2_set = {x2}
alter vdmt2 dc = $&x2_set
op
tran 0.1n 830n 0 0.5n
let x1d = v(x1p) - v(x1n)
let x2d = v(x2p) - v(x2n)
meas tran x1_start find x1d at=428n
meas tran x1_end find x1d at=820n
meas tran x2_held find x2d at=420n
let slope1 = abs(deriv(x1d))
let slope2 = abs(deriv(x2d))
meas tran slew1 max slope1 from=441n to=820n
meas tran slew2 max slope2 from=441n to=820n
let x1_change = x1_end - x1_start
echo "x1_change_{tag} = $&x1_change"
echo "x2_held_{tag} = $&x2_held"
echo "ota1_slew_{tag} = $&slew1"
echo "ota2_slew_{tag} = $&slew2"
if $preset_bad > 0
  echo "error: resonator preset off its bounds"
end
.endc
"""


def modulator_wiring():
    """The int1 and int2 instance lines of the modulator, as ricta_sdm.sp has them."""
    lines = {}
    for line in (CIRCUITS / "ricta_sdm.sp").read_text().splitlines():
        words = line.split()
        if words and words[0].lower() in ("xint1", "xint2"):
            lines[words[0].lower()] = words
    if set(lines) != {"xint1", "xint2"}:
        raise BlockError("ricta_sdm.sp: int1 or int2 instance not found")
    return lines["xint1"], lines["xint2"]


def dac_net(name, units_up):
    """Fixed-code drive net for a modulator DAC node UPi_k, UPBi_k, DNi_k or DNBi_k."""
    match = re.fullmatch(r"(UP|DN)(B?)[12]_(\d)", name, re.I)
    if not match:
        return None
    kind, complement, unit = match.group(1).upper(), match.group(2), int(match.group(3))
    up = unit < units_up
    active = up if kind == "UP" else not up
    return ("dacon" if active else "dacoff") + ("b" if complement else "")


INTERNAL_NETS = {"sum1p": "xint1.sump", "sum1n": "xint1.sumn", "cmfb1": "xint1.cmfb",
                 "sum2p": "xint2.sump", "sum2n": "xint2.sumn", "cmfb2": "xint2.cmfb"}


def with_internal_nets(text):
    """The loop benches' summing and CMFB nets, renamed to those inside int1 and int2."""
    for old, new in INTERNAL_NETS.items():
        text = re.sub(rf"\b{old}\b", new, text)
    return text


def resonator_deck(header, netlist, cells, x2, preset):
    network = with_internal_nets((BENCHES / "p2_network.inc").read_text())

    int1, int2 = modulator_wiring()
    instances = []
    for words in (int1, int2):
        mapped = [words[0]]
        for node in words[1:-1]:
            if node.upper() == "VSS":
                mapped.append("0")
                continue
            units = RESONATOR_UNITS[0] if words is int1 else RESONATOR_UNITS[1]
            net = dac_net(node, units)
            mapped.append(net if net else node.lower())
        mapped.append(words[-1])
        instances.append(" ".join(mapped))

    tag = "high" if x2 > 0 else "low"
    body = [
        "int1 change per volt of x2 on the modulator's wiring",
        f".include {header}",
        f".include {netlist}",
        f".include {CIRCUITS / 'int1.sp'}" if "int1" not in cells else "",
        f".include {CIRCUITS / 'int2.sp'}" if "int2" not in cells else "",
        f".include {CIRCUITS / 'quantizer.sp'}" if "quantizer" not in cells else "",
        network,
        f"vinp_src vinp_s 0 {RESONATOR_INPUT_V[0]}",
        "rinp vinp_s vinp 1k",
        f"vinn_src vinn_s 0 {RESONATOR_INPUT_V[1]}",
        "rinn vinn_s vinn 1k",
        *instances,
        RESONATOR_CONTROL.format(preset=preset, x2=x2, tag=tag),
        ".end",
    ]
    return "\n".join(line for line in body if line != "") + "\n"


def resonator_gain(figures):
    """Signed change of x1 per volt of x2 from the high and low presets."""
    change_high, change_low, held_high, held_low = require(
        figures, ["x1_change_high", "x1_change_low", "x2_held_high", "x2_held_low"], "resonator")
    if abs(held_high - held_low) < RESONATOR_X2_V:
        raise BlockError(f"resonator: x2 held {held_high:.4f} and {held_low:.4f} V, preset not reached")
    return (change_high - change_low) / (held_high - held_low)


# BLOCK FIGURES

def characterise(header, netlist, workdir, with_noise=True):
    """Transistor-level figures of the loop at the header's corner and mismatch draw.

    Without the noise bench the noise terms are zero, as in a transient, and ota1's
    feedback factor comes from its measured capacitors like ota2's.
    """
    cells = netlist_cells(netlist)
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    figures = {}

    # the noise deck reads the netlist under the name signoff gives it in a deck's folder
    own_copy = workdir / "cells.spice"
    if not own_copy.exists():
        own_copy.symlink_to(Path(netlist).resolve())

    def deck(name):
        return run_deck(adapt_deck(BENCHES / f"{name}.sp", header, netlist, cells), workdir, name)

    preset = workdir / "p2_preset_modulator.inc"
    preset.write_text(with_internal_nets((BENCHES / "p2_preset.inc").read_text()))

    def resonator(x2):
        tag = "high" if x2 > 0 else "low"
        return run_deck(resonator_deck(header, netlist, cells, x2, preset), workdir, f"resonator_{tag}")

    sys.path.insert(0, str(BENCHES))
    import trip_points
    import unit_caps

    # The decks are independent, so they run side by side, one thread of ngspice each.
    jobs = {"ota1_ac": lambda: deck("ota1_ac"), "ota1_loop": lambda: deck("ota1_loop"),
            "ota2_loop": lambda: deck("ota2_loop"),
            "resonator_high": lambda: resonator(RESONATOR_X2_V),
            "resonator_low": lambda: resonator(-RESONATOR_X2_V),
            "trips": lambda: trip_points.measure(header, netlist, workdir / "trips"),
            "caps": lambda: unit_caps.measure(header, netlist, workdir / "caps")}
    if with_noise:
        jobs["noise"] = lambda: deck("noise")
    with ThreadPoolExecutor(max_workers=DECKS_AT_ONCE) as pool:
        futures = {name: pool.submit(job) for name, job in jobs.items()}
        results = {name: future.result() for name, future in futures.items()}

    (gain_db,) = require(results["ota1_ac"], ["gain_db"], "ota1_ac")
    (fc1,) = require(results["ota1_loop"], ["ota1_fc_dm"], "ota1_loop")
    fc2, peak2 = require(results["ota2_loop"], ["ota2_fc_dm", "ota2_peak_gain_dm"], "ota2_loop")
    if with_noise:
        beta1, ktc, inband, sampled = require(
            results["noise"], ["beta", "ktc_uvrms", "ota_inband_uvrms", "ota_sampled_uvrms"], "noise")
    resonator_figures = {**results["resonator_high"], **results["resonator_low"]}
    slew1 = max(require(resonator_figures, ["ota1_slew_high", "ota1_slew_low"], "resonator"))
    slew2 = max(require(resonator_figures, ["ota2_slew_high", "ota2_slew_low"], "resonator"))
    trips, caps = results["trips"], results["caps"]

    # feedback factors from the measured capacitors, summing-node wiring left out
    sampling2 = caps["int2_sampling_p"] + sum(caps[f"int2_unit_p{k}"] for k in range(7))
    beta2 = caps["int2_ci_p"] / (caps["int2_ci_p"] + sampling2)
    if not with_noise:
        sampling1 = sum(caps[f"int1_unit_p{k}"] for k in range(7))
        beta1 = caps["int1_ci_p"] / (caps["int1_ci_p"] + sampling1)
        ktc = inband = sampled = 0.0

    figures.update(caps)
    figures.update({f"trip{k}": trips[k] for k in range(7)})
    figures.update({
        "int1_resonator": resonator_gain(resonator_figures),
        "ota1_gain": 10 ** (gain_db / 20),
        "ota1_gbw_hz": fc1 / beta1,
        "ota1_beta": beta1,
        "ota1_slew_v_per_s": slew1,
        "ota2_gain": peak2 / beta2,
        "ota2_gbw_hz": fc2 / beta2,
        "ota2_beta": beta2,
        "ota2_slew_v_per_s": slew2,
        "phase_s": PHASE_S,
        "ktc_uvrms": ktc,
        "ota_uvrms": math.hypot(inband, sampled),
    })
    return figures
