#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
AREAS = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")
SCALE = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class NetlistError(Exception):
    pass


def value(text):
    match = NUMBER.match(text.strip())
    if not match or match.group(2).lower() not in SCALE:
        raise NetlistError(f"'{text}' is not a number")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def params(words, line):
    found = {}
    for word in words:
        if "=" not in word:
            raise NetlistError(f"'{word}' is not a parameter in: {line}")
        name, text = word.split("=", 1)
        found[name.lower()] = text
    return found


# MOS FINGERS

class Device:
    def __init__(self, model, drain, gate, source, bulk, length):
        self.model = model
        self.drain, self.gate, self.source, self.bulk = drain, gate, source, bulk
        self.length = length
        self.width = 0.0
        self.fingers = 0
        self.areas = dict.fromkeys(AREAS, 0.0)
        self.extra = {}

    def add(self, drain, values, line):
        swapped = drain != self.drain
        self.width += value(values["w"])
        self.fingers += int(value(values.get("ng", "1")))
        for name, twin in AREAS.items():
            self.areas[twin if swapped else name] += value(values.get(name, "0"))
        extra = {name: text for name, text in values.items() if name not in ("w", "l", "ng", *AREAS)}
        if self.extra and extra != self.extra:
            raise NetlistError(f"parallel fingers differ in {sorted(set(extra) ^ set(self.extra)) or extra}: {line}")
        self.extra = extra

    def line(self, name):
        words = [name, self.drain, self.gate, self.source, self.bulk, self.model,
                 f"w={self.width * 1e6:.6g}u", f"l={self.length * 1e6:.6g}u", f"ng={self.fingers}"]
        words += [f"{key}={self.areas[key]:.6g}" for key in AREAS]
        words += [f"{key}={text}" for key, text in self.extra.items()]
        return " ".join(words)


def merge(text):
    lines = text.splitlines()
    if any(line.startswith("+") for line in lines):
        raise NetlistError("continuation lines are not expected in a Magic netlist")

    header, footer = [], []
    devices = {}
    order = []
    inside = False
    counts = {"mos_in": 0, "mos_out": 0, "inert_mos": 0, "inert_mim": 0}

    for line in lines:
        words = line.split()
        lower = line.lower()
        if lower.startswith(".subckt"):
            if inside:
                raise NetlistError("nested .subckt")
            inside = True
            header.append(line)
            continue
        if lower.startswith(".ends"):
            if not inside:
                raise NetlistError(".ends without .subckt")
            inside = False
            footer.append(line)
            continue
        if not inside:
            (footer if footer else header).append(line)
            continue
        if not words or line.startswith("*"):
            order.append(("line", line))
            continue

        if words[0][0] in "Xx" and len(words) > 5 and words[5] in MOS_MODELS:
            counts["mos_in"] += 1
            drain, gate, source, bulk, model = words[1:6]
            values = params(words[6:], line)
            if "w" not in values or "l" not in values:
                raise NetlistError(f"MOS without w or l: {line}")
            if drain == gate == source == bulk:
                counts["inert_mos"] += 1
                continue
            length = value(values["l"])
            key = (model, gate, bulk, frozenset((drain, source)), round(length * 1e9))
            if key not in devices:
                devices[key] = Device(model, drain, gate, source, bulk, length)
                order.append(("mos", key))
            devices[key].add(drain, values, line)
        elif words[0][0] in "Xx" and len(words) > 3 and words[3] == "cap_cmim" and words[1] == words[2]:
            counts["inert_mim"] += 1
        else:
            order.append(("line", line))

    if inside or not header or not footer:
        raise NetlistError("no complete .subckt")
    if counts["mos_in"] == 0:
        raise NetlistError("no MOS device found")

    out = list(header)
    for kind, item in order:
        if kind == "mos":
            out.append(devices[item].line(f"XM{counts['mos_out']}"))
            counts["mos_out"] += 1
        else:
            out.append(item)
    out += footer
    return "\n".join(out) + "\n", counts


def main(argv=None):
    parser = argparse.ArgumentParser(description="merge the fingers of an extracted netlist into one instance a device")
    parser.add_argument("source", type=Path, help="Magic's extracted netlist (signoff extract)")
    parser.add_argument("target", type=Path)
    args = parser.parse_args(argv)

    try:
        text = args.source.read_text()
        merged, counts = merge(text)
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {args.source}: {error}", file=sys.stderr)
        return 1

    args.target.parent.mkdir(parents=True, exist_ok=True)
    note = (f"* Generated by tools/merge_fingers.py from {args.source}: parallel MOS fingers merged, "
            f"inert dummies dropped\n")
    args.target.write_text(note + merged)
    print(f"{args.target}: MOS {counts['mos_in']} -> {counts['mos_out']} "
          f"with {counts['inert_mos']} inert MOS and {counts['inert_mim']} shorted MIM dummies dropped")
    return 0


if __name__ == "__main__":
    sys.exit(main())
