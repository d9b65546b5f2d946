#!/usr/bin/env python3
import argparse
import sys
from collections import defaultdict
from pathlib import Path

from merge_fingers import NetlistError, value

CLOCKS = ["P1", "P1B", "P1D", "P1DB", "P2", "P2B", "P2D", "P2DB"]

# TWINS
# Each P-side net with its N-side twin, as circuits/int1_sc.sp and circuits/ota1.sp wire them.
# The clocks drive both sides alike, so a clock is its own twin. X2N feeds the P-side
# resonator (GBP) and X2P the N side, and the DAC data lines cross in the same way.
TWINS = {
    "int1_sc": [("SUMP", "SUMN"), ("OUTP", "OUTN"), ("TPP", "TPN"), ("VINP", "VINN"), ("X2N", "X2P"),
                ("GBP", "GBN"), ("CRPC", "CRNC"), ("CRPO", "CRNO")]
               + [(f"BPP{k}", f"BPN{k}") for k in range(7)]
               + [(f"UPB{k}", f"DNB{k}") for k in range(7)] + [(f"DN{k}", f"UP{k}") for k in range(7)],
    "ota1": [("INP", "INN"), ("X1", "X2"), ("OUTP", "OUTN"), ("ZP", "ZN"), ("SINKP", "SINKN")],
}

# Nets each pair is compared against; a twinned reference is taken on the twin's side.
REFERENCES = {
    "int1_sc": ["VSS", "VDDA", "VCM", "VCMI"] + CLOCKS + ["SUMP", "SUMN"],
    "ota1": ["VSS", "VDDA", "TAIL", "SENSE", "CMFB", "VBN", "INP", "INN", "X1", "X2", "OUTP", "OUTN"],
}

TOTAL = "total"


class Capacitances:
    """Wiring capacitors of one extracted cell, in farads, with net names in upper case."""

    def __init__(self, cell, pairs, nets):
        self.cell, self.pairs, self.nets = cell, pairs, nets

    def between(self, first, second):
        self.require(first, second)
        return self.pairs.get(frozenset((first, second)), 0.0)

    def total(self, net):
        self.require(net)
        return sum(farads for pair, farads in self.pairs.items() if net in pair)

    def require(self, *nets):
        for net in nets:
            if net not in self.nets:
                raise NetlistError(f"net {net} is not in the extracted {self.cell}")


def read(text):
    """Capacitances of the one .subckt in a netlist that Magic extracted."""
    cell, pairs, nets = None, defaultdict(float), set()
    ended = False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if cell is not None or len(words) < 2:
                raise NetlistError(f"line {number}: unexpected .subckt")
            cell = words[1]
            nets.update(word.upper() for word in words[2:])
        elif head == ".ends":
            if cell is None or ended:
                raise NetlistError(f"line {number}: .ends without .subckt")
            ended = True
        elif cell is None or ended:
            raise NetlistError(f"line {number}: outside the .subckt: {line}")
        elif head.startswith("c"):
            if len(words) != 4:
                raise NetlistError(f"line {number}: a capacitor needs two nets and a value: {line}")
            first, second = words[1].upper(), words[2].upper()
            farads = value(words[3])
            if first != second:
                pairs[frozenset((first, second))] += farads
            nets.update((first, second))
        elif head.startswith("r"):
            # Magic ties floating nodes to ground through 1e15 Ohm
            if len(words) != 4:
                raise NetlistError(f"line {number}: a resistor needs two nets and a value: {line}")
            value(words[3])
            nets.update(word.upper() for word in words[1:3])
        elif head.startswith("x"):
            if len(words) < 4:
                raise NetlistError(f"line {number}: a device needs nets and a model: {line}")
            nets.update(word.upper() for word in words[1:] if "=" not in word)
        else:
            raise NetlistError(f"line {number}: not a device, capacitor or comment: {line}")
    if cell is None or not ended:
        raise NetlistError("no complete .subckt")
    return Capacitances(cell, dict(pairs), nets)


def twin_map(cell):
    found = {}
    for positive, negative in TWINS[cell]:
        found[positive], found[negative] = negative, positive
    return found


def compare(caps, pairs, references, relative=0.05, floor=2e-15):
    """Rows (positive, negative, reference, C positive, C negative, within) for each pair, with the
    total first. A reference that is one of the pair's own nets is left out."""
    twins = {}
    for positive, negative in pairs:
        twins[positive], twins[negative] = negative, positive
    rows = []
    for positive, negative in pairs:
        caps.require(positive, negative)
        measured = [(TOTAL, caps.total(positive), caps.total(negative))]
        for reference in references:
            if reference in (positive, negative):
                continue
            measured.append((reference, caps.between(positive, reference),
                             caps.between(negative, twins.get(reference, reference))))
        for reference, first, second in measured:
            within = abs(first - second) <= max(relative * max(first, second), floor)
            rows.append((positive, negative, reference, first, second, within))
    return rows


def table(rows, everything=False):
    lines = ["| P net | N net | To | P (fF) | N (fF) | Within |", "|---|---|---|---|---|---|"]
    for positive, negative, reference, first, second, within in rows:
        if everything or not within or reference in (TOTAL, "VSS"):
            lines.append(f"| {positive} | {negative} | {reference} | {first * 1e15:.1f} | {second * 1e15:.1f} | "
                         f"{'yes' if within else 'no'} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="P and N wiring capacitance of an extracted cell, pair by pair")
    parser.add_argument("netlist", type=Path, help="build/extracted/CELL.spice from make layout")
    parser.add_argument("--all", action="store_true", help="every comparison, not only the total, VSS and misses")
    args = parser.parse_args(argv)
    try:
        caps = read(args.netlist.read_text())
        if caps.cell not in TWINS:
            raise NetlistError(f"no twin list for cell {caps.cell}")
        rows = compare(caps, TWINS[caps.cell], REFERENCES[caps.cell])
    except (OSError, NetlistError) as error:
        print(f"pn_caps: {args.netlist}: {error}", file=sys.stderr)
        return 1
    print(table(rows, args.all))
    misses = sum(not row[-1] for row in rows)
    print(f"\n{caps.cell}: {len(rows)} comparisons, {misses} outside 5 % or 2 fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
