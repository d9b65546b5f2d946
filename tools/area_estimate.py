import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"

# DEVICE FOOTPRINTS
# A device's own area with its diffusion or plate margin, in um. Routing, wells and
# spacing are taken as one factor, measured on the drawn int1.
MOS_MARGIN_UM = 0.6                           # source and drain beside the gate
MIM_MARGIN_UM = 1.2                           # plate enclosure and spacing
RESISTOR_MARGIN_UM = 1.0                      # heads and contacts

# DRAWN CELLS
DRAWN_UM2 = {"ota1": 28600, "int1_sc": 144730}

# UNDRAWN BLOCKS AND THEIR COUNT IN THE MODULATOR
UNDRAWN = {"ota2": 1, "int2_sc": 1, "comparator": 7, "ladder": 1, "bias": 1, "clkgen": 1, "dacdrv": 2}

SIZE = re.compile(r"\b(w|l)\s*=\s*([0-9.]+(?:e-?\d+)?)(u?)", re.I)


class AreaError(RuntimeError):
    pass


def value_um(number, suffix):
    return float(number) * (1.0 if suffix.lower() == "u" else 1e6)


def device_area_um2(line):
    """Footprint of one device line, 0 for lines that are not a kit device."""
    words = line.split()
    if not words or words[0][0].lower() != "x":
        return 0.0
    sizes = {name.lower(): value_um(number, suffix) for name, number, suffix in SIZE.findall(line)}
    kind = next((word for word in words if word in ("sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", "rppd", "rhigh")), None)
    if kind is None:
        return 0.0
    if "w" not in sizes or "l" not in sizes:
        raise AreaError(f"no w or l in: {line.strip()}")
    w, l = sizes["w"], sizes["l"]
    if kind.startswith("sg13_lv"):
        return w * (l + 2 * MOS_MARGIN_UM)
    if kind == "cap_cmim":
        return (w + 2 * MIM_MARGIN_UM) * (l + 2 * MIM_MARGIN_UM)
    return w * (l + 2 * RESISTOR_MARGIN_UM)


def cell_area_um2(path):
    path = Path(path)
    if not path.is_file():
        raise AreaError(f"{path} is missing")
    total = 0.0
    inside = False
    for line in path.read_text().splitlines():
        stripped = line.strip()
        if re.match(r"\.subckt\b", stripped, re.I):
            inside = True
        elif re.match(r"\.ends\b", stripped, re.I):
            inside = False
        elif inside and not stripped.startswith("*"):
            total += device_area_um2(stripped.split(";")[0])
    if total <= 0:
        raise AreaError(f"{path} holds no kit device")
    return total


def estimate(circuits=CIRCUITS):
    """Layout factor from the drawn cells, then the estimated area of every undrawn block."""
    drawn = sum(DRAWN_UM2.values())
    devices = sum(cell_area_um2(Path(circuits) / f"{cell}.sp") for cell in DRAWN_UM2)
    factor = drawn / devices
    blocks = {cell: count * factor * cell_area_um2(Path(circuits) / f"{cell}.sp")
              for cell, count in UNDRAWN.items()}
    return factor, blocks


def main(argv=None):
    parser = argparse.ArgumentParser(description="Area of the undrawn blocks from their device areas.")
    parser.add_argument("--circuits", type=Path, default=CIRCUITS)
    arguments = parser.parse_args(argv)
    try:
        factor, blocks = estimate(arguments.circuits)
    except AreaError as error:
        print(f"area_estimate: {error}", file=sys.stderr)
        return 1
    print(f"layout_factor = {factor:.2f}")
    for cell, area in blocks.items():
        print(f"{cell}_um2 = {area:.0f}")
    print(f"undrawn_um2 = {sum(blocks.values()):.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
