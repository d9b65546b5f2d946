"""Write the x2 staircases of benches/quantizer_check.sp.

Each window holds 15 levels around one threshold (j - 3) x LSB of x2, with steps of 1 mV
near it; the first seven windows sit at the ladder midpoint, the last two repeat the
lowest threshold at 30 mV below and above it. Levels change 600 ns into each cycle of
781.25 ns, with 10 ns ramps, from cycle 2 on. The deck's vxp and vxn sources are this
script's output: python3 benches/staircase.py > staircase.txt, pasted in place.
"""
import argparse

OFFSETS_MV = (-20, -15, -11, -8, -5, -3, -1, 0, 1, 3, 5, 8, 11, 15, 20)
WINDOWS = ((0, 0.0), (1, 0.0), (2, 0.0), (3, 0.0), (4, 0.0), (5, 0.0), (6, 0.0),
           (0, -0.03), (0, 0.03))
PERIOD_NS = 781.25
FIRST_STEP_NS = 2 * PERIOD_NS + 600
RAMP_NS = 10
MID_V = 0.6


def levels(lsb):
    """(x2p, x2n) of every level, in order."""
    out = []
    for j, shift in WINDOWS:
        for offset in OFFSETS_MV:
            diff = (j - 3) * lsb + offset * 1e-3
            out.append((MID_V + shift + diff / 2, MID_V + shift - diff / 2))
    return out


def points(values):
    pts = [(0.0, values[0])]
    for n in range(1, len(values)):
        start = FIRST_STEP_NS + PERIOD_NS * (n - 1)
        pts.append((start, values[n - 1]))
        pts.append((start + RAMP_NS, values[n]))
    return pts


def source(name, node, values):
    pts = points(values)
    lines = [f"{name} {node} 0 pwl("]
    for k in range(0, len(pts), 6):
        lines.append("+ " + " ".join(f"{t:.4f}n {v:.7f}" for t, v in pts[k:k + 6]))
    lines[-1] += " )"
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--steps", type=float, default=9, help="x2 full scale over LSB")
    args = parser.parse_args()
    lsb = 0.8 / args.steps
    pairs = levels(lsb)
    print(source("vxp", "x2ps", [p for p, _ in pairs]))
    print(source("vxn", "x2ns", [n for _, n in pairs]))


if __name__ == "__main__":
    main()
