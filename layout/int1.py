"""First integrator layout: writes build/layout/ota1.gds and build/layout/int1_sc.gds."""

import os
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "layout"

# CAPACITOR ARRAY PLAN
# Slots are (column, row) of a 10 x 9 grid whose outer ring is dummies. Each index k
# has its P unit and its N unit point-symmetric about the array centre.
UNIT = 18.26  # cap_cmim side of one 0.5 pF unit
RESONATOR = 4.34  # cap_cmim side of the 28.3 fF resonator
COLUMNS, ROWS = 10, 9
PITCH_X = 22.0
PITCH_Y = 30.0
SAMPLING_ROW = 3  # CUP0..CUP6 and CGP; CUN and CGN sit in row 5


def slot_names():
    names = {}
    for column in range(COLUMNS):
        for row in range(ROWS):
            if column in (0, COLUMNS - 1) or row in (0, ROWS - 1):
                names[column, row] = "dummy"
    for k in range(7):
        names[k + 1, SAMPLING_ROW] = f"CUP{k}"
    names[8, SAMPLING_ROW] = "CGP"
    count = 0
    for row in range(1, ROWS - 1):
        for column in range(1, COLUMNS - 1):
            if (column, row) in names or (COLUMNS - 1 - column, ROWS - 1 - row) in names:
                continue
            names[column, row] = f"CIP{count}" if (column + row) % 2 else f"CIN{count}"
            names[COLUMNS - 1 - column, ROWS - 1 - row] = f"CIN{count}" if (column + row) % 2 else f"CIP{count}"
            count += 1
    for (column, row), name in list(names.items()):
        twin = COLUMNS - 1 - column, ROWS - 1 - row
        if name.startswith(("CUP", "CGP")):
            names[twin] = name.replace("P", "N", 1)
    return names


def slot_centre(column, row):
    """Centre of the MIM of a slot, in um, with the array centre at the origin of int1_sc."""
    return (column - (COLUMNS - 1) / 2) * PITCH_X, (row - (ROWS - 1) / 2) * PITCH_Y


def unit_centres():
    """Centre (x, y) in um of each sampling and DAC unit, CUP0..CUP6 and CUN0..CUN6."""
    return {name: slot_centre(*slot) for slot, name in slot_names().items() if name.startswith("CU")}


# LAYERS
LAYER = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0), "Via1": (19, 0),
         "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "Via3": (49, 0), "Metal4": (50, 0),
         "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "MIM": (36, 0)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = ["Via1", "Via2", "Via3", "Via4"]

TRACK = 0.8  # channel track pitch
WIRE = 0.3  # M3 track and M4 trunk width
STUB = 0.26  # M2 stub width
MARGIN = 1.2  # row edge to the first track
BANK_PITCH = 1.2  # trunk pitch; at the track pitch, neighbouring full-height trunks couple about 40 fF


class Device:
    """Shapes, PCell instances and terminals in local um; terminals are (net, x, y, side)."""

    def __init__(self, name):
        self.name, self.boxes, self.cells, self.terminals = name, [], [], []

    def box(self, layer, left, bottom, right, top):
        self.boxes.append((layer, (min(left, right), min(bottom, top), max(left, right), max(bottom, top))))

    def extent(self, layout):
        import klayout.db as db
        region = db.DBox()
        for _, (left, bottom, right, top) in self.boxes:
            region += db.DBox(left, bottom, right, top)
        for cell, trans in self.cells:
            region += layout.cell(cell).dbbox().transformed(trans)
        return region

    def shifted(self, dx, dy):
        import klayout.db as db
        move = db.DCplxTrans(dx, dy)
        self.boxes = [(layer, (left + dx, bottom + dy, right + dx, top + dy)) for layer, (left, bottom, right, top) in self.boxes]
        self.cells = [(cell, move * trans) for cell, trans in self.cells]
        self.terminals = [(net, x + dx, y + dy, side) for net, x, y, side in self.terminals]
        return self

    def rotated(self, layout, centre=None):
        """Turn by 180 degrees about centre, by default the centre of its extent."""
        import klayout.db as db
        extent = self.extent(layout)
        x, y = centre or ((extent.left + extent.right) / 2, (extent.bottom + extent.top) / 2)
        turn = db.DCplxTrans(1, 180, False, 2 * x, 2 * y)
        self.boxes = [(layer, _turned(turn, edges)) for layer, edges in self.boxes]
        self.cells = [(cell, turn * trans) for cell, trans in self.cells]
        flip = {"up": "down", "down": "up", "direct": "direct"}
        self.terminals = [(net, *_point(turn, x, y), flip[side]) for net, x, y, side in self.terminals]
        return self


def _turned(trans, edges):
    import klayout.db as db
    box = db.DBox(*edges).transformed(trans)
    return box.left, box.bottom, box.right, box.top


def _point(trans, x, y):
    import klayout.db as db
    point = trans * db.DPoint(x, y)
    return point.x, point.y


def via_stack(device, x, y, low, high):
    """Cuts from metal index low to high (1 = Metal1) with pads, centred on (x, y)."""
    for index in range(low, high):
        device.box(CUTS[index - 1], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for index in range(max(low, 2), high + 1):
        if index == 2:
            device.box("Metal2", x - STUB / 2, y - 0.2, x + STUB / 2, y + 0.2)
        else:
            device.box(METALS[index - 1], x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    if low == 1:
        device.box("Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)


class Kit:
    """The kit's PCells, each evaluated once per parameter set."""

    def __init__(self, layout):
        import klayout.db as db
        klayout_path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
        for folder in ("python", "python/pycell4klayout-api/source/python"):
            if str(klayout_path / folder) not in sys.path:
                sys.path.append(str(klayout_path / folder))
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
        self.db, self.layout, self.cache = db, layout, {}

    def cell(self, name, **parameters):
        key = (name, tuple(sorted(parameters.items())))
        if key not in self.cache:
            cell = self.layout.create_cell(name, "SG13_dev", parameters)
            if cell is None:
                raise RuntimeError(f"PCell {name} {parameters} was not made")
            self.cache[key] = cell.cell_index()
        return self.cache[key]

    def shapes(self, cell, layer):
        region = self.db.Region(self.layout.cell(cell).begin_shapes_rec(self.layout.layer(*LAYER[layer])))
        return sorted((box.left * 0.001, box.bottom * 0.001, box.right * 0.001, box.top * 0.001)
                      for box in (polygon.bbox() for polygon in region.merged().each()))


# DEVICES

def mos(kit, name, model, width, length, fingers, drain, gate, source):
    """One PCell; even contact strips are the source, odd ones the drain. Gates join on a poly bar below."""
    device = Device(name)
    cell = kit.cell("nmos" if model == "nmos" else "pmos", w=f"{width:g}u", l=f"{length:g}u", ng=str(fingers))
    device.cells.append((cell, kit.db.DCplxTrans()))
    strips = [box for box in kit.shapes(cell, "Metal1")]
    gates = kit.shapes(cell, "GatPoly")
    height = width / fingers
    for index, (left, _, right, _) in enumerate(strips):
        x = (left + right) / 2
        via_stack(device, x, height - 0.25, 1, 2)
        device.terminals.append((drain if index % 2 else source, x, height - 0.25, "up"))

    # GATE BAR
    device.box("GatPoly", gates[0][0] - 0.1, -0.66, gates[-1][2] + 0.1, -0.1)
    centres = [(left + right) / 2 for left, _, right, _ in gates]
    for x in centres:
        device.box("Cont", x - 0.08, -0.52, x + 0.08, -0.36)
    device.box("Metal1", min(centres) - 0.2, -0.59, max(centres) + 0.2, -0.29)
    via_stack(device, centres[0], -0.44, 1, 2)
    device.terminals.append((gate, centres[0], -0.44, "down"))
    return device


def tap(kit, name, net, height, well):
    """Substrate (ptap) or well (ntap) contact strip, 1 um wide."""
    device = Device(name)
    device.box("Activ", 0, 0, 1.0, height)
    if not well:
        device.box("pSD", -0.03, -0.03, 1.03, height + 0.03)
    rows = int((height - 0.3) // 0.36) + 1
    for row in range(rows):
        y = 0.07 + row * 0.36
        for x in (0.15, 0.69):
            device.box("Cont", x, y, x + 0.16, y + 0.16)
    device.box("Metal1", 0.1, 0.02, 0.9, height - 0.02)
    via_stack(device, 0.5, height - 0.25, 1, 2)
    device.terminals.append((net, 0.5, height - 0.25, "up"))
    return device


def resistor(kit, name, model, width, length, segments, end_a, end_b):
    """Straight segments joined in series by Metal1 at alternate ends. The first end leaves at the bottom,
    the last at the bottom for an even count of segments and at the top for an odd one."""
    device = Device(name)
    cell = kit.cell(model, w=f"{width:g}u", l=f"{length / segments:.6g}u", b="0")
    pitch = width + 2.0
    heads = kit.shapes(cell, "Metal1")
    bottom, top = heads[0], heads[-1]
    for index in range(segments):
        device.cells.append((cell, kit.db.DCplxTrans(index * pitch, 0)))
    for index in range(segments - 1):
        head = top if index % 2 == 0 else bottom
        device.box("Metal1", index * pitch + head[0], head[1], (index + 1) * pitch + head[2], head[3])
    last = top if segments % 2 else bottom
    for net, index, head, side in ((end_a, 0, bottom, "down"), (end_b, segments - 1, last, "up" if segments % 2 else "down")):
        x = index * pitch + (head[0] + head[2]) / 2
        y = (head[1] + head[3]) / 2
        via_stack(device, x, y, 1, 2)
        device.terminals.append((net, x, y, side))
    return device


def capacitor(kit, name, side, top_net, bottom_net, direct=False):
    """cap_cmim with its top plate (TopMetal1) and bottom plate (Metal5) brought to Metal2 below it.
    With direct, the bottom plate leaves instead on Metal4 at its left edge for a straight route."""
    device = Device(name)
    device.cells.append((kit.cell("cmim", w=f"{side:g}u", l=f"{side:g}u"), kit.db.DCplxTrans()))
    x_bottom, x_top = (0.3, 2.5) if side < 6 else (1.0, side - 2.0)

    # TOP PLATE
    device.box("TopMetal1", x_top - 0.82, -2.5, x_top + 0.82, 1.0)
    device.box("TopVia1", x_top - 0.21, -2.01, x_top + 0.21, -1.59)
    device.box("Metal5", x_top - 0.31, -2.11, x_top + 0.31, -1.49)
    via_stack(device, x_top, -1.8, 2, 5)
    device.terminals.append((top_net, x_top, -1.8, "down"))

    # BOTTOM PLATE
    if direct:
        device.box("Metal5", -1.81, 0.69, -0.3, 1.31)
        via_stack(device, -1.5, 1.0, 4, 5)
        device.terminals.append((bottom_net, -1.5, 1.0, "direct"))
    else:
        device.box("Metal5", x_bottom - 0.31, -2.11, x_bottom + 0.31, -0.3)
        via_stack(device, x_bottom, -1.8, 2, 5)
        device.terminals.append((bottom_net, x_bottom, -1.8, "down"))
    return device


# ROWS, CHANNELS AND TRUNKS

class Row:
    def __init__(self, name, well=None, pitch_lock=None):
        self.name, self.well, self.pitch_lock, self.devices = name, well, pitch_lock, []

    def add(self, device, x):
        self.devices.append((device, x))

    def pack(self, devices, x, gap=1.0, layout=None, taps=None, flush=False):
        """Place left to right from x, or with flush ending at x. With taps = (kit, net, height, well), a tap
        strip starts and ends the run and goes in before any device that would end more than 18 um past the
        last one (latch-up rules)."""
        if flush:
            placed = len(self.devices)
            end = self.pack(devices, 0.0, gap, layout, taps)
            self.devices[placed:] = [(device, at + x - end + gap) for device, at in self.devices[placed:]]
            return x
        last = None
        for device in devices + [None]:
            width = device.extent(layout).width() if device else 0
            if taps and (last is None or device is None or x + width - last > 18.0):
                strip = tap(taps[0], f"{self.name}_tap{len(self.devices)}", *taps[1:])
                self.add(strip, x)
                x += 1.0 + gap
                last = x
            if device is None:
                break
            extent = device.extent(layout)
            self.add(device, x - extent.left)
            x += extent.width() + gap
        return x


# Track order ahead of the left edges. Each summing node sits between its own output and the other
# summing node, so that SUMP and SUMN see the same neighbours; the ranks come before the left edges
# because the two sides' trunks end the array tracks at different x. TESTB has no twin on the N
# side, so it takes the last track and leaves every other track where its twin is.
RANK = {"VSS": 0, "OUTP": 1, "SUMP": 2, "SUMN": 3, "OUTN": 4, "TESTB": 9}
UNRANKED = 5


def _pack(spans, first=()):
    """Left-edge packing of {net: (left, right)} into tracks; nets in first go first, then by RANK."""
    order = sorted(spans, key=lambda net: (net not in first, RANK.get(net, UNRANKED), spans[net][0], net))
    ends, tracks = [], {}
    for net in order:
        left, right = spans[net]
        for index, end in enumerate(ends):
            if end < left - 0.5 - WIRE:
                ends[index], tracks[net] = right, index
                break
        else:
            tracks[net] = len(ends)
            ends.append(right)
    return tracks, len(ends)


def build(kit, cell, rows, ports, bank=(), pairs=(), one_trunk=(), centre_x=None, first=(), full_width=(), lock_pitch=None):
    """Place rows bottom to top with a routing channel below, between and above them.
    Each channel keeps the 'up' terminals of the row below and the 'down' terminals of the row above
    in two halves, one M3 track per net and half. Nets in several halves join on M4 trunks at the right
    edge, in the order of bank from the cell outward; 'direct' terminals run on M4 straight to their
    net's trunk. With centre_x the upper half of the cell is the lower half turned about that x and the
    cell's middle: the first net of each pair keeps its trunk at the right, the second at the left in
    the mirrored place, and a net of both halves without a twin gets one trunk on each side unless it is
    in one_trunk."""
    db, layout = kit.db, kit.layout
    extents = [[device.extent(layout).moved(x, 0) for device, x in row.devices] for row in rows]
    bottoms = [min(extent.bottom for extent in row) for row in extents]
    tops = [max(extent.top for extent in row) for row in extents]
    right_edge = max(extent.right for row in extents for extent in row)
    left_edge = min(extent.left for row in extents for extent in row)
    last = len(rows)
    mirror = centre_x is not None
    twin = {}
    for positive, negative in pairs:
        twin[positive], twin[negative] = negative, positive

    def in_upper_half(key):
        return mirror and key[0] > last - key[0]

    def twin_key(key):
        return last - key[0], 1 - key[1]

    # TERMINALS BY HALF-CHANNEL
    halves = defaultdict(lambda: defaultdict(list))  # (channel, 0 lower / 1 upper) -> net -> [x]
    directs = defaultdict(list)
    for index, row in enumerate(rows):
        for device, x in row.devices:
            for net, tx, ty, side in device.terminals:
                if side == "up":
                    halves[index + 1, 0][net].append(x + tx)
                elif side == "down":
                    halves[index, 1][net].append(x + tx)
                else:
                    directs[net].append((index, x + tx, ty))

    # TRUNKS
    count, found_in = defaultdict(int), defaultdict(set)
    for key, nets in halves.items():
        for net in nets:
            count[net] += 1
            found_in[net].add(in_upper_half(key))
    trunked = [net for net in count if count[net] > 1 and net not in directs]
    positives = {positive for positive, _ in pairs}
    right_side = [net for net in trunked if net in positives or (net not in twin and False in found_in[net])]
    left_side = [net for net in trunked if net not in positives and
                 (net in twin or (True in found_in[net] and (net not in one_trunk or False not in found_in[net])))]
    rank = {net: index for index, net in enumerate(bank)}
    reach = max(right_edge - centre_x, centre_x - left_edge) if mirror else right_edge
    origin = centre_x if mirror else 0.0
    trunk_x = defaultdict(list)
    right_order = sorted(right_side, key=lambda net: (rank.get(net, len(rank)), net))
    for index, net in enumerate(right_order):
        trunk_x[net].append(origin + reach + 2.0 + index * BANK_PITCH)
    spare = len(right_order)
    for net in sorted(left_side, key=lambda net: (rank.get(twin.get(net, net), len(rank)), net)):
        partner = twin.get(net, net)
        if partner in right_side:
            trunk_x[net].append(2 * centre_x - trunk_x[partner][0])
        else:
            trunk_x[net].append(origin - reach - 2.0 - spare * BANK_PITCH)
            spare += 1
    for net, found in directs.items():
        trunk_x.setdefault(net, [found[0][1]])

    # A net with a trunk on each side joins the two in one lower half-channel, the one whose
    # terminals reach furthest left, and in its mirror image; its other tracks stop at the trunk
    # of their own side.
    links = {}
    for key, nets in sorted(halves.items()):
        for net, xs in nets.items():
            if len(trunk_x.get(net, [])) == 2 and not in_upper_half(key):
                if net not in links or min(xs) < links[net][0]:
                    links[net] = (min(xs), key)

    def reached(key, net):
        found = trunk_x.get(net, [])
        if len(found) < 2 or key in (links[net][1], twin_key(links[net][1])):
            return found
        return found[1:] if in_upper_half(key) else found[:1]

    # TRACKS
    # An upper half-channel is packed as its lower twin would be, in mirrored x and twin names,
    # so that the two come out as mirror images.
    tracks, sizes = {}, {}
    for key, nets in halves.items():
        spans = {}
        for net, xs in nets.items():
            xs = xs + reached(key, net)
            if key[0] in full_width:
                xs = xs + list(full_width[key[0]])
            spans[net] = (min(xs) - 0.3, max(xs) + 0.3)
        if in_upper_half(key):
            flipped = {twin.get(net, net): (2 * centre_x - right, 2 * centre_x - left) for net, (left, right) in spans.items()}
            packed, sizes[key] = _pack(flipped, first)
            packed = {net: packed[twin.get(net, net)] for net in spans}
        else:
            packed, sizes[key] = _pack(spans, first)
        tracks[key] = {net: (index, spans[net]) for net, index in packed.items()}
    if mirror:
        for key in list(sizes):
            sizes[key] = sizes[twin_key(key)] = max(sizes[key], sizes.get(twin_key(key), 0))

    # ROW HEIGHTS
    ys, channel_bottom, top_so_far = [], {}, None
    for index, row in enumerate(rows):
        lower, upper = sizes.get((index, 0), 0), sizes.get((index, 1), 0)
        height = (lower + upper) * TRACK + 2 * MARGIN
        base = 0.0 if top_so_far is None else top_so_far
        channel_bottom[index] = base
        y = base + height - bottoms[index]
        if row.pitch_lock is not None and lock_pitch is not None:
            anchor = next((ys[i] - rows[i].pitch_lock * lock_pitch for i in range(index) if rows[i].pitch_lock is not None), None)
            if anchor is not None:
                locked = anchor + row.pitch_lock * lock_pitch
                if locked < y - 1e-6:
                    raise ValueError(f"row {row.name} needs {y - locked:.2f} um more than its pitch")
                y = locked
        ys.append(y)
        top_so_far = y + tops[index]
    channel_bottom[last] = top_so_far

    def track_y(key, index):
        channel, half = key
        lower = sizes.get((channel, 0), 0)
        if half == 0:
            return channel_bottom[channel] + MARGIN + (index + 0.5) * TRACK
        upper_top = (ys[channel] + bottoms[channel]) - MARGIN if channel < last else channel_bottom[channel] + (lower + sizes.get((channel, 1), 0)) * TRACK + 2 * MARGIN - MARGIN
        return upper_top - (index + 0.5) * TRACK

    # DRAW DEVICES
    top = layout.cell(cell)

    def put(layer, left, bottom, right, tp):
        top.shapes(layout.layer(*LAYER[layer])).insert(db.DBox(left, bottom, right, tp))

    for index, row in enumerate(rows):
        for device, x in row.devices:
            move = db.DCplxTrans(x, ys[index])
            for cell_index, trans in device.cells:
                top.insert(db.DCellInstArray(cell_index, move * trans))
            for layer, (left, bottom, right, tp) in device.boxes:
                put(layer, left + x, bottom + ys[index], right + x, tp + ys[index])
        if row.well:
            row_extent = extents[index]
            put("NWell", min(e.left for e in row_extent) - 0.6, ys[index] + bottoms[index] - 0.3,
                max(e.right for e in row_extent) + 0.6, ys[index] + tops[index] + 0.3)

    # DRAW STUBS AND TRACKS
    levels = defaultdict(list)
    for index, row in enumerate(rows):
        for device, x in row.devices:
            for net, tx, ty, side in device.terminals:
                if side == "direct":
                    levels[net, trunk_x[net][0]].append(ys[index] + ty)
                    continue
                key = (index + 1, 0) if side == "up" else (index, 1)
                level = track_y(key, tracks[key][net][0])
                y0 = ys[index] + ty
                put("Metal2", x + tx - STUB / 2, min(y0, level) - 0.2, x + tx + STUB / 2, max(y0, level) + 0.2)
                put("Via2", x + tx - 0.095, level - 0.095, x + tx + 0.095, level + 0.095)
    labelled = {}
    for key, nets in tracks.items():
        for net, (index, (left, right)) in nets.items():
            level = track_y(key, index)
            put("Metal3", left, level - WIRE / 2, right, level + WIRE / 2)
            labelled.setdefault(net, ("Metal3", left + 0.3, level))
            for x in reached(key, net):
                levels[net, x].append(level)
                put("Via3", x - 0.095, level - 0.095, x + 0.095, level + 0.095)
    for (net, x), found in levels.items():
        put("Metal4", x - WIRE / 2, min(found) - 0.2, x + WIRE / 2, max(found) + 0.2)

    # PORT LABELS
    for port in ports:
        if port not in labelled:
            raise ValueError(f"port {port} reaches no track")
        layer, x, y = labelled[port]
        top.shapes(layout.layer(LAYER[layer][0], 25)).insert(db.DText(port, db.DTrans(db.DVector(x, y))))
    return ys, channel_bottom


# OTA1

# Trunks from the cell outward: the shared nets, then each P net and its N twin in mirrored places.
OTA1_BANK = ["VSS", "VDDA", "CMFB", "VBN", "tail", "sense", "sinkp", "zp", "INP", "x1", "OUTP",
             "OUTN", "x2", "INN", "zn", "sinkn"]


def ota1(kit, layout):
    cell = layout.create_cell("ota1").cell_index()

    def nmos(name, w, l, ng, d, g, s):
        return mos(kit, name, "nmos", w, l, ng, d, g, s)

    def pmos(name, w, l, ng, d, g, s):
        return mos(kit, name, "pmos", w, l, ng, d, g, s)

    def dummy_n(name, w, l, ng):
        return nmos(name, w, l, ng, "VSS", "VSS", "VSS")

    def dummy_p(name, w, l, ng):
        return pmos(name, w, l, ng, "VDDA", "VDDA", "VDDA")

    rows = []

    # SINKS: XM9 | XM7 and XM8 interleaved | XM10
    row = Row("sinks")
    order = "ABABABBABABABA"
    sink = [dummy_n("DS0", 2, 1, 1)] + [
        nmos(f"XM{7 if side == 'A' else 8}_{n}", 2, 1, 1, "sinkp" if side == "A" else "sinkn", "CMFB", "VSS")
        for n, side in enumerate(order)] + [dummy_n("DS1", 2, 1, 1)]
    parts = [nmos("XM9", 96, 0.5, 16, "OUTP", "CMFB", "sinkp")] + sink + [nmos("XM10", 96, 0.5, 16, "OUTN", "CMFB", "sinkn")]
    row.pack(parts, 0, layout=layout, taps=(kit, "VSS", 6.0, False))
    rows.append(row)

    # INPUT PAIR: two rows ABBA and BAAB with dummies, tail beside
    for name, order in (("pair0", "ABBA"), ("pair1", "BAAB")):
        row = Row(name)
        parts = [dummy_n(f"D{name}0", 18, 2, 2)]
        for n, side in enumerate(order):
            parts.append(nmos(f"XM{1 if side == 'A' else 2}_{name}{n}", 18, 2, 2, "x1" if side == "A" else "x2",
                              "INP" if side == "A" else "INN", "tail"))
        parts.append(dummy_n(f"D{name}1", 18, 2, 2))
        if name == "pair0":
            parts += [dummy_n("DT0", 4.8, 1, 2), nmos("XM0", 4.8, 1, 2, "tail", "VBN", "VSS"), dummy_n("DT1", 4.8, 1, 2)]
        row.pack(parts, 0, layout=layout, taps=(kit, "VSS", 9.0, False))
        rows.append(row)

    # LOADS: two rows ABBA and BAAB with dummies, second stage beside
    # XM6 is turned so that the two output devices face each other across the channel between
    # the load rows, and neither output runs along the other side's gate.
    for name, order, second in (("load0", "ABBA", ("XM5", "OUTP", "x1")), ("load1", "BAAB", ("XM6", "OUTN", "x2"))):
        row = Row(name, well="VDDA")
        parts = [dummy_p(f"D{name}0", 12, 2, 2)]
        for n, side in enumerate(order):
            parts.append(pmos(f"XM{3 if side == 'A' else 4}_{name}{n}", 12, 2, 2, "x1" if side == "A" else "x2", "sense", "VDDA"))
        parts.append(dummy_p(f"D{name}1", 12, 2, 2))
        output = pmos(second[0], 130, 1, 13, second[1], second[2], "VDDA")
        parts.append(output.rotated(layout) if name == "load1" else output)
        row.pack(parts, 0, layout=layout, taps=(kit, "VDDA", 6.0, True))
        rows.append(row)

    # PASSIVES
    row = Row("passives")
    parts = [resistor(kit, "XR1", "rhigh", 0.5, 340, 8, "x1", "sense"),
             resistor(kit, "XR2", "rhigh", 0.5, 340, 8, "x2", "sense"),
             resistor(kit, "XR3", "rppd", 1, 9.6, 1, "x1", "zp"),
             resistor(kit, "XR4", "rppd", 1, 9.6, 1, "x2", "zn"),
             capacitor(kit, "XC3", 18.26, "sense", "x1"),
             capacitor(kit, "XC4", 18.26, "sense", "x2"),
             capacitor(kit, "XC1", 40.8, "zp", "OUTP"),
             capacitor(kit, "XC2", 40.8, "zn", "OUTN")]
    row.pack(parts, 0, gap=3.0, layout=layout)
    rows.append(row)

    build(kit, cell, rows, ["INP", "INN", "OUTP", "OUTN", "CMFB", "VBN", "VDDA", "VSS"], bank=OTA1_BANK)
    return cell


# INT1_SC

# P-side nets with their N-side twins. X2N feeds the P-side resonator and X2P the N side.
INT1_TWINS = [("SUMP", "SUMN"), ("OUTP", "OUTN"), ("TPP", "TPN"), ("VINP", "VINN"), ("X2N", "X2P"),
              ("GBP", "GBN"), ("CRPC", "CRNC"), ("CRPO", "CRNO")] + \
             [(f"BPP{k}", f"BPN{k}") for k in range(7)] + [(f"UPB{k}", f"DNB{k}") for k in range(7)] + \
             [(f"DN{k}", f"UP{k}") for k in range(7)]

# Right-hand trunks from the array outward; the left-hand bank is its mirror image with the N twins.
# The summing node sits between its own output and top plate, with the clocks well away from both.
# CMFB is outermost, beside the short TESTB trunk, to keep its load down.
INT1_BANK = ["OUTP", "SUMP", "TPP", "VINP", "X2N", "CRPO", "CRPC", "VSS", "VCM", "VREFP", "VREFN", "VDDA",
             "ENI", "ENIB", "ENT", "ENTB", "P1D", "P1DB", "P2D", "P2DB", "VCMI", "VBN", "TEST", "P1", "P1B", "P2",
             "P2B", "TESTB", "CMFB"]

# Shared nets of the top-plate and CMFB rows only, far from the array: a second full-height
# trunk would more than double their load, so they keep one trunk at the right.
INT1_ONE_TRUNK = {"VCMI", "CMFB", "VBN", "TEST", "P1", "P1B", "P2", "P2B"}


def int1_sc(kit, layout):
    cell = layout.create_cell("int1_sc").cell_index()
    names = slot_names()
    left = {column: slot_centre(column, 0)[0] - UNIT / 2 for column in range(COLUMNS)}
    centre_x = (left[0] + left[COLUMNS - 1] + UNIT) / 2

    def nmos(name, w, l, d, g, s, fingers=1):
        return mos(kit, name, "nmos", w, l, fingers, d, g, s)

    def pmos(name, w, l, d, g, s, fingers=1):
        return mos(kit, name, "pmos", w, l, fingers, d, g, s)

    # Each N row is planned at the P row's places with the N nets, then turned about the array centre.
    def turn(row):
        row.devices = [(device.rotated(layout, (0, 0)), 2 * centre_x - x) for device, x in row.devices]

    # UNIT SWITCHES, in the column of their unit
    switch_pmos = {side: Row(f"switch_pmos_{side}", well="VDDA") for side in "PN"}
    switch_nmos = {side: Row(f"switch_nmos_{side}") for side in "PN"}
    for side in "PN":
        pmos_row, nmos_row = switch_pmos[side], switch_nmos[side]
        for k in range(8):
            base = left[k + 1]
            pmos_row.add(tap(kit, f"tap{side}{k}p", "VDDA", 6.0, True), base + 1.0)
            nmos_row.add(tap(kit, f"tap{side}{k}n", "VSS", 6.0, False), base + 1.0)
            if k == 7:
                plate, x2 = f"GB{side}", {"P": "X2N", "N": "X2P"}[side]
                pmos_row.add(pmos(f"MGX{side}p", 6, 0.5, plate, "P1DB", x2), base + 4.0)
                pmos_row.add(pmos(f"MGM{side}p", 6, 0.5, plate, "P2DB", "VCM"), base + 7.0)
                nmos_row.add(nmos(f"MGX{side}n", 6, 0.5, plate, "P1D", x2), base + 4.0)
                nmos_row.add(nmos(f"MGM{side}n", 6, 0.5, plate, "P2D", "VCM"), base + 7.0)
                continue
            plate, vin = f"BP{side}{k}", f"VIN{side}"
            up, dn = (f"UPB{k}", f"DN{k}") if side == "P" else (f"DNB{k}", f"UP{k}")
            pmos_row.add(pmos(f"MI{plate}p", 6, 0.5, plate, "ENIB", vin), base + 4.0)
            pmos_row.add(pmos(f"MC{plate}p", 6, 0.5, plate, "ENTB", "VCM"), base + 7.0)
            pmos_row.add(pmos(f"MR{plate}p", 4, 0.13, plate, up, "VREFP"), base + 10.0)
            nmos_row.add(nmos(f"MI{plate}n", 6, 0.5, plate, "ENI", vin), base + 4.0)
            nmos_row.add(nmos(f"MC{plate}n", 6, 0.5, plate, "ENT", "VCM"), base + 7.0)
            nmos_row.add(nmos(f"MR{plate}n", 2, 0.13, plate, dn, "VREFN"), base + 10.0)

    # TOP-PLATE SWITCHES, in a well at VCMI
    # These rows end at the right edge of the array (the left edge on the N side), next to the
    # trunks, to keep the summing nodes short.
    top = {side: Row(f"top_plate_{side}", well="VCMI") for side in "PN"}
    right = left[COLUMNS - 1] + UNIT
    for side in "PN":
        plate, summing = f"TP{side}", f"SUM{side}"
        top[side].pack([pmos(f"MTC{plate}", 40, 0.13, plate, "P1B", "VCMI", 4), pmos(f"MTS{plate}", 40, 0.13, plate, "P2B", summing, 4)],
                       right, gap=2.0, layout=layout, taps=(kit, "VCMI", 10.0, True), flush=True)

    # CMFB AND THE TEST DECODE
    # The ENI half of the decode sits on the P side and the ENT half on the N side, in the same
    # places; the TESTB inverter stands outside the P side's run, next to its first tie.
    cmfb_pmos = {side: Row(f"cmfb_pmos_{side}", well="VDDA") for side in "PN"}
    cmfb_nmos = {side: Row(f"cmfb_nmos_{side}") for side in "PN"}
    cmfb_caps = {side: Row(f"cmfb_caps_{side}") for side in "PN"}
    for side, out in (("P", "OUTP"), ("N", "OUTN")):
        hold, sample = f"CR{side}C", f"CR{side}O"
        cmfb_pmos[side].pack([pmos(f"MCR{side}Mp", 6, 0.5, sample, "P1B", "VCM"), pmos(f"MCR{side}Op", 6, 0.5, sample, "P2B", out)],
                             right, layout=layout, taps=(kit, "VDDA", 6.0, True), flush=True)
        cmfb_nmos[side].pack([nmos(f"MCR{side}Mn", 6, 0.5, sample, "P1", "VCM"), nmos(f"MCR{side}On", 6, 0.5, sample, "P2", out),
                              nmos(f"MCR{side}B", 1, 0.3, hold, "P1", "VBN"), nmos(f"MCR{side}F", 1, 0.3, hold, "P2", "CMFB")],
                             right, layout=layout, taps=(kit, "VSS", 6.0, False), flush=True)
        cmfb_caps[side].pack([capacitor(kit, f"XCR{side}", 8.16, hold, sample), capacitor(kit, f"XCS{side}", 11.55, "CMFB", out)],
                             right, gap=4.0, layout=layout, flush=True)
    for side, word, select in (("P", "ENI", "TESTB"), ("N", "ENT", "TEST")):
        inverted, middle = f"{word}B", f"{word}X"
        decode_pmos = [pmos(f"M{word}3", 4, 0.13, inverted, "P1D", "VDDA"), pmos(f"M{word}4", 4, 0.13, inverted, select, "VDDA"),
                       pmos(f"M{word}6", 12, 0.13, word, inverted, "VDDA")]
        decode_nmos = [nmos(f"M{word}1", 4, 0.13, inverted, "P1D", middle), nmos(f"M{word}2", 4, 0.13, middle, select, "VSS"),
                       nmos(f"M{word}5", 6, 0.13, word, inverted, "VSS")]
        if side == "P":
            cmfb_pmos[side].pack([pmos("MT2", 2, 0.13, "TESTB", "TEST", "VDDA")], left[1] - 1.0, layout=layout, flush=True)
            cmfb_nmos[side].pack([nmos("MT1", 1, 0.13, "TESTB", "TEST", "VSS")], left[1] - 1.0, layout=layout, flush=True)
        cmfb_pmos[side].pack(decode_pmos, left[1], layout=layout, taps=(kit, "VDDA", 6.0, True))
        cmfb_nmos[side].pack(decode_nmos, left[1], layout=layout, taps=(kit, "VSS", 6.0, False))
    for row in (switch_pmos["N"], switch_nmos["N"], top["N"], cmfb_pmos["N"], cmfb_nmos["N"], cmfb_caps["N"]):
        turn(row)

    # CAPACITOR ARRAY
    array = []
    for row_index in range(ROWS):
        row = Row(f"array{row_index}", pitch_lock=row_index)
        for column in range(COLUMNS):
            name = names[column, row_index]
            turned = row_index > (ROWS - 1) // 2 or (row_index == (ROWS - 1) // 2 and column >= COLUMNS // 2)
            if name == "dummy":
                device = capacitor(kit, "dummy", UNIT, "VSS", "VSS")
            elif name.startswith("CU"):
                device = capacitor(kit, name, UNIT, "TP" + name[2], "BP" + name[2:], direct=True)
            elif name.startswith("CG"):
                device = capacitor(kit, name, RESONATOR, "TP" + name[2], "GB" + name[2], direct=True)
            else:
                device = capacitor(kit, name, UNIT, "SUM" + name[2], "OUT" + name[2])
            side = RESONATOR if name.startswith("CG") else UNIT
            offset = (UNIT - side) / 2
            if turned:
                device.rotated(layout, (side / 2, side / 2))
            row.add(device.shifted(offset, offset), left[column])
        array.append(row)

    lower = [cmfb_caps["P"], cmfb_nmos["P"], cmfb_pmos["P"], top["P"], switch_nmos["P"], switch_pmos["P"]]
    upper = [switch_pmos["N"], switch_nmos["N"], top["N"], cmfb_pmos["N"], cmfb_nmos["N"], cmfb_caps["N"]]
    rows = lower + array + upper
    first_array = rows.index(array[0])
    ports = ["VINP", "VINN", "VCM", "VCMI", "VREFP", "VREFN", "X2P", "X2N", "SUMP", "SUMN", "OUTP", "OUTN", "CMFB", "VBN",
             "TEST", "P1", "P1B", "P1D", "P1DB", "P2", "P2B", "P2D", "P2DB"] + \
            [f"{word}{k}" for word in ("UP", "UPB", "DN", "DNB") for k in range(7)] + ["VDDA", "VSS"]
    span = (left[0] - 2.0, left[COLUMNS - 1] + UNIT + 2.0)
    full = {index: span for index in range(first_array, first_array + ROWS + 1)}
    first = [f"BP{side}{k}" for side in "PN" for k in range(7)] + ["GBP", "GBN"]
    ys, _ = build(kit, cell, rows, ports, bank=INT1_BANK, pairs=INT1_TWINS, one_trunk=INT1_ONE_TRUNK, centre_x=centre_x, first=first,
                  full_width=full, lock_pitch=PITCH_Y)

    # ARRAY CENTRE TO THE ORIGIN
    centre_y = ys[first_array] + (ROWS - 1) / 2 * PITCH_Y + UNIT / 2
    layout.cell(cell).transform(kit.db.DTrans(kit.db.DVector(-centre_x, -centre_y)))
    return cell


def draw(name):
    """(layout, top cell index) of one leaf, drawn in memory."""
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    kit = Kit(layout)
    return layout, {"ota1": ota1, "int1_sc": int1_sc}[name](kit, layout)


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    for name in ("ota1", "int1_sc"):
        layout, cell = draw(name)
        layout.cell(cell).write(str(OUT / f"{name}.gds"))
        box = layout.cell(cell).dbbox()
        print(f"{name}: {box.width():.2f} x {box.height():.2f} um, written to {OUT / name}.gds")


if __name__ == "__main__":
    main()
