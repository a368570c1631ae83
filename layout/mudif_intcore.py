#!/usr/bin/env python3
# Integrator core layout

import math
from collections import defaultdict
from pathlib import Path

import gdstk

CELL = "mudif_intcore"
GDS = Path("build/layout") / f"{CELL}.gds"

# Devices of ip/mudif_intcore.spice: W and L in um, fingers, drain gate source body
DEVICES = [
    ("xmip",   "nfet",     12.0, 1.5,  4, "inp",  "fgip",   "vss",  "vss"),
    ("xmin",   "nfet",     12.0, 1.5,  4, "inn",  "fgin",   "vss",  "vss"),
    ("xmsip",  "pfet_lvt",  4.0, 4.0,  2, "inp",  "vbp",    "vdd",  "vdd"),
    ("xmsin",  "pfet_lvt",  4.0, 4.0,  2, "inn",  "vbp",    "vdd",  "vdd"),
    ("xmoap",  "nfet",      3.0, 2.5,  2, "oap",  "fgop",   "vss",  "vss"),
    ("xmoan",  "nfet",      3.0, 2.5,  2, "oan",  "fgon",   "vss",  "vss"),
    ("xmobp",  "nfet",      3.0, 2.5,  2, "obp",  "fgop",   "vss",  "vss"),
    ("xmobn",  "nfet",      3.0, 2.5,  2, "obn",  "fgon",   "vss",  "vss"),
    ("xmoc1p", "nfet",      3.0, 2.5,  2, "ocp",  "fgop",   "vss",  "vss"),
    ("xmoc1n", "nfet",      3.0, 2.5,  2, "ocn",  "fgon",   "vss",  "vss"),
    ("xmoc2p", "nfet",      3.0, 2.5,  2, "ocp",  "fgop",   "vss",  "vss"),
    ("xmoc2n", "nfet",      3.0, 2.5,  2, "ocn",  "fgon",   "vss",  "vss"),
    ("xmosp",  "nfet",      3.0, 2.5,  2, "vs",   "fgop",   "vss",  "vss"),
    ("xmosn",  "nfet",      3.0, 2.5,  2, "vs",   "fgon",   "vss",  "vss"),
    ("xmdp",   "nfet",      3.3, 6.0,  2, "vs",   "fgm",    "vss",  "vss"),
    ("xmdn",   "nfet",      3.3, 6.0,  2, "vs",   "fgm",    "vss",  "vss"),
    ("xmcap",  "nfet",      3.3, 6.0,  2, "oap",  "fgm",    "vss",  "vss"),
    ("xmcan",  "nfet",      3.3, 6.0,  2, "oan",  "fgm",    "vss",  "vss"),
    ("xmcbp",  "nfet",      3.3, 6.0,  2, "obp",  "fgm",    "vss",  "vss"),
    ("xmcbn",  "nfet",      3.3, 6.0,  2, "obn",  "fgm",    "vss",  "vss"),
    ("xmcc1p", "nfet",      3.3, 6.0,  2, "ocp",  "fgm",    "vss",  "vss"),
    ("xmcc1n", "nfet",      3.3, 6.0,  2, "ocn",  "fgm",    "vss",  "vss"),
    ("xmcc2p", "nfet",      3.3, 6.0,  2, "ocp",  "fgm",    "vss",  "vss"),
    ("xmcc2n", "nfet",      3.3, 6.0,  2, "ocn",  "fgm",    "vss",  "vss"),
    ("xmsap",  "pfet_lvt",  8.0, 4.0,  2, "oap",  "vbp",    "vdd",  "vdd"),
    ("xmsan",  "pfet_lvt",  8.0, 4.0,  2, "oan",  "vbp",    "vdd",  "vdd"),
    ("xmsbp",  "pfet_lvt",  8.0, 4.0,  2, "obp",  "vbp",    "vdd",  "vdd"),
    ("xmsbn",  "pfet_lvt",  8.0, 4.0,  2, "obn",  "vbp",    "vdd",  "vdd"),
    ("xmsc1p", "pfet_lvt",  8.0, 4.0,  2, "ocp",  "vbpc",   "vdd",  "vdd"),
    ("xmsc1n", "pfet_lvt",  8.0, 4.0,  2, "ocn",  "vbpc",   "vdd",  "vdd"),
    ("xmsc2p", "pfet_lvt",  8.0, 4.0,  2, "ocp",  "vbpc",   "vdd",  "vdd"),
    ("xmsc2n", "pfet_lvt",  8.0, 4.0,  2, "ocn",  "vbpc",   "vdd",  "vdd"),
    ("xmss",   "pfet_lvt", 16.0, 4.0,  4, "vs",   "vbp",    "vdd",  "vdd"),
    ("xrip",   "nfet_lvt",  1.0, 0.15, 1, "fgip", "fgrst",  "vfgi", "vss"),
    ("xrin",   "nfet_lvt",  1.0, 0.15, 1, "fgin", "fgrst",  "vfgi", "vss"),
    ("xripp",  "pfet_lvt",  2.0, 0.35, 1, "fgip", "fgrstb", "vfgi", "vfgi"),
    ("xrinp",  "pfet_lvt",  2.0, 0.35, 1, "fgin", "fgrstb", "vfgi", "vfgi"),
    ("xrop",   "nfet_lvt",  2.0, 0.15,  1, "fgop", "fgrst",  "vfgo", "vss"),
    ("xron",   "nfet_lvt",  2.0, 0.15,  1, "fgon", "fgrst",  "vfgo", "vss"),
    ("xropp",  "pfet_lvt",  4.0, 0.35,  2, "fgop", "fgrstb", "vfgo", "vfgo"),
    ("xronp",  "pfet_lvt",  4.0, 0.35,  2, "fgon", "fgrstb", "vfgo", "vfgo"),
    ("xrm",    "nfet_lvt",  4.0, 0.15,  2, "fgm",  "fgrst",  "vfgm", "vss"),
    ("xrmp",   "pfet_lvt",  8.0, 0.35,  4, "fgm",  "fgrstb", "vfgm", "vfgm"),
    ("xkp",    "nfet_lvt", 30.0, 0.15, 6, "inp",  "clamp",  "vcm",  "vss"),
    ("xkn",    "nfet_lvt", 30.0, 0.15, 6, "inn",  "clamp",  "vcm",  "vss"),
    ("xks",    "nfet_lvt",  4.0, 0.15, 2, "vs",   "clamp",  "vcm",  "vss"),
    ("xkpp",   "pfet_lvt",  4.0, 0.35, 2, "inp",  "clampb", "vcm",  "vdd"),
    ("xkpn",   "pfet_lvt",  4.0, 0.35, 2, "inn",  "clampb", "vcm",  "vdd"),
]

# Coupling groups of ip/mudif_intcore.spice: unit side in um, count, top plate, bottom plate
CAPACITORS = [
    ("own_p",   1.75, 38, "fgip", "inp"),
    ("own_n",   1.75, 38, "fgin", "inn"),
    ("cross_p", 1.75, 38, "fgip", "inn"),
    ("cross_n", 1.75, 38, "fgin", "inp"),
    ("q_p",     1.75,  2, "fgip", "inn"),
    ("q_n",     1.75,  2, "fgin", "inp"),
    ("ctl_ip",  1.75,  2, "fgip", "vss"),
    ("ctl_in",  1.75,  2, "fgin", "vss"),
    ("out_p",   6.0,  20, "fgop", "inp"),
    ("out_n",   6.0,  20, "fgon", "inn"),
    ("ctl_op",  1.75,  2, "fgop", "vss"),
    ("ctl_on",  1.75,  2, "fgon", "vss"),
    ("cmff",    6.0,  40, "fgm",  "vs"),
    ("ctl_m",   1.75,  2, "fgm",  "vss"),
]

# Transistor groups from north to south. A "pair" island interleaves two matched devices
# (drains at the ends, shared source in between), a "chain" island strings devices along one
# diffusion. gates gives the bus side of the first and second device of each pair, straps the
# side of the source and drain straps. A group of two rows splits every device between them,
# the second row mirrored, so each pair is a cross-coupled quad.
SOURCES = [("pair", "xmsc1p", "xmsc1n"), ("pair", "xmsap", "xmsan"), ("pair", "xmsip", "xmsin"),
           ("chain", "xmss"), ("pair", "xmsbp", "xmsbn"), ("pair", "xmsc2p", "xmsc2n"),
           ("pair", "xkpp", "xkpn")]
OUTPUTS = [("pair", "xmoap", "xmoan"), ("pair", "xmoc1p", "xmoc1n"), ("pair", "xmosp", "xmosn"),
           ("pair", "xmoc2p", "xmoc2n"), ("pair", "xmobp", "xmobn")]
MIRROR = [("pair", "xmcap", "xmcan"), ("pair", "xmcc1p", "xmcc1n"), ("pair", "xmdp", "xmdn"),
          ("pair", "xmcc2p", "xmcc2n"), ("pair", "xmcbp", "xmcbn")]
GROUPS = [
    ("input", "pwell", [
        dict(islands=[("pair", "xmip", "xmin")], gates=("up", "down"), straps="up", dummy="vss"),
        dict(islands=[("pair", "xmip", "xmin")], gates=("down", "up"), straps="down", dummy="vss", swap=True)]),
    ("reset_p", "wells", [
        dict(islands=[("chain", "xripp", "xrinp"), ("chain", "xropp", "xronp"), ("chain", "xrmp")],
             gates=("up",), straps="down")]),
    ("reset_n", "pwell", [
        dict(islands=[("chain", "xrip", "xrin"), ("chain", "xrop", "xron"), ("chain", "xrm")],
             gates=("down",), straps="up")]),
    ("output", "pwell", [
        dict(islands=OUTPUTS, gates=("up", "down"), straps="up", dummy="vss"),
        dict(islands=OUTPUTS, gates=("down", "up"), straps="down", dummy="vss", swap=True)]),
    ("mirror", "pwell", [
        dict(islands=MIRROR, gates=("down", "down"), straps="up", dummy="vss"),
        dict(islands=MIRROR, gates=("up", "up"), straps="down", dummy="vss", swap=True)]),
    ("sources", "nwell", [
        dict(islands=SOURCES, gates=("up", "up"), straps="down", dummy="vdd"),
        dict(islands=SOURCES, gates=("up", "up"), straps="down", dummy="vdd", swap=True)]),
    ("clamps", "pwell", [
        dict(islands=[("chain", "xkp"), ("chain", "xks"), ("chain", "xkn")], gates=("up",), straps="down")]),
]

# The group whose lower channel carries the bottom-plate nets east, below the arrays, to their trunks
BRIDGE = "clamps"

# Capacitor arrays from north to south, east of the floating-gate risers: units per row at most,
# whether the rows mirror about the middle (with a dummy row at each end), and the groups in the
# order of the first half of the rows
ARRAYS = [
    ("input", 21, True, ["ctl_ip", "own_p", "cross_p", "q_p", "cross_n", "q_n", "own_n", "ctl_in"]),
    ("output", 10, True, ["ctl_op", "out_p", "out_n", "ctl_on"]),
    ("mirror", 10, False, ["cmff", "ctl_m"]),
]

# GDS layers
NWELL, DIFF, TAP, POLY, LICON, LI, MCON = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44)
MET1, VIA1, MET2, VIA2, MET3, VIA3, MET4 = (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)
CAPM, NSDM, PSDM, NPC, LVTN = (89, 44), (93, 44), (94, 20), (95, 20), (125, 44)
CUTS = {LICON, MCON, VIA1, VIA2, VIA3}
TEXT = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

# Rules and pitches in nm
GRID = 5
CUT = 170
NODE_END, NODE_MID = 285, 280
GATE_TO_CUT = 55
BUS_GAP, PAD_GAP, BUS_W = 350, 800, 400
ENDCAP = 130
STRAP = 260
ISLAND_GAP = 600
RING_W, RING_MARGIN, WELL_MARGIN = 410, 600, 500
WELL_GAP = 2 * (WELL_MARGIN + RING_W + 180) + 1270
TRACK_W, TRACK_PITCH = 300, 600
TRUNK_W, TRUNK_PITCH = 500, 1500
RISER_W, RISER_PITCH = 500, 3000
CAP_GAP, ROW_GAP = 840, 1600


def nm(um):
    value = round(um * 1000)
    assert value % GRID == 0, f"{um} um is off the {GRID} nm grid"
    return value


def down(value):
    return value // GRID * GRID


def spread(lo, hi, size, space):
    """Starts of as many cuts as fit between lo and hi, centred."""
    count = max(1, (hi - lo - size) // (size + space) + 1)
    first = lo + down((hi - lo - count * size - (count - 1) * space) // 2)
    return [first + i * (size + space) for i in range(count)]


class Canvas:
    def __init__(self):
        self.shapes = defaultdict(list)
        self.labels = []

    def rect(self, layer, x0, y0, x1, y1):
        self.shapes[layer].append((min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def centred(self, layer, x, y, w, h):
        self.rect(layer, x - w // 2, y - h // 2, x - w // 2 + w, y - h // 2 + h)

    def label(self, layer, text, x, y):
        self.labels.append((TEXT[layer], text, x, y))

    def cuts(self, layer, x0, y0, x1, y1, size, space):
        """A centred array of square cuts inside the box."""
        nx = max(1, (x1 - x0 - size) // (size + space) + 1)
        ny = max(1, (y1 - y0 - size) // (size + space) + 1)
        sx = x0 + down((x1 - x0 - nx * size - (nx - 1) * space) // 2)
        sy = y0 + down((y1 - y0 - ny * size - (ny - 1) * space) // 2)
        for i in range(nx):
            for j in range(ny):
                x, y = sx + i * (size + space), sy + j * (size + space)
                self.rect(layer, x, y, x + size, y + size)

    def write(self, path):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        cell = library.new_cell(CELL)
        for (layer, datatype), boxes in self.shapes.items():
            rects = [gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000)) for x0, y0, x1, y1 in sorted(set(boxes))]
            if (layer, datatype) not in CUTS:
                rects = gdstk.boolean(rects, [], "or", precision=1e-3)
            for polygon in rects:
                cell.add(gdstk.Polygon(polygon.points, layer=layer, datatype=datatype))
        for (layer, datatype), text, x, y in self.labels:
            cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=layer, texttype=datatype))
        path.parent.mkdir(parents=True, exist_ok=True)
        library.write_gds(path)
        return cell


class Device:
    def __init__(self, name, model, w, l, fingers, drain, gate, source, body):
        self.name, self.model, self.fingers = name, model, fingers
        self.w, self.l = nm(w), nm(l)
        self.drain, self.gate, self.source, self.body = drain, gate, source, body
        assert self.w % fingers == 0 and (self.w // fingers) % GRID == 0, f"{name}: W does not split into {fingers} fingers on grid"
        minimum = 420 if model.startswith("nfet") else 350
        assert self.w // fingers >= minimum, f"{name}: a finger of {self.w // fingers} nm is under {minimum} nm"


class Island:
    """One diffusion: nodes[i] lies between fingers[i-1] and fingers[i]; a finger is (device, gate net, bus side)."""

    def __init__(self, width, length, nodes, fingers, well=None):
        self.w, self.l, self.nodes, self.fingers, self.well = width, length, nodes, fingers, well
        self.size = 2 * NODE_END + len(fingers) * length + (len(fingers) - 1) * NODE_MID

    def place(self, x0):
        self.x0, self.x1 = x0, x0 + self.size
        self.gates = [x0 + NODE_END + i * (self.l + NODE_MID) for i in range(len(self.fingers))]
        self.columns = [x0 + 60 + CUT // 2] + [x + self.l + GATE_TO_CUT + CUT // 2 for x in self.gates]


def pair_island(first, second, per_row, swap, sides):
    a, b = (second, first) if swap else (first, second)
    order = []
    for i in range(2 * per_row):
        order.append(a if not order or (order[-1] is a) != (i % 2 == 1) else b)
    nodes = [order[0].drain]
    for left, right in zip(order, order[1:]):
        nodes.append(left.drain if left is right else left.source)
    nodes.append(order[-1].drain)
    fingers = [(d, d.gate, sides[0] if d is first else sides[-1]) for d in order]
    assert first.source == second.source and first.l == second.l and first.w == second.w
    return Island(first.w // first.fingers, first.l, nodes, fingers)


def chain_island(devices, per_row, sides):
    nodes, fingers = [], []
    for k, device in enumerate(devices):
        if not nodes:
            nodes.append(device.drain)
            if k + 1 < len(devices) and (device.drain if per_row % 2 == 0 else device.source) not in (devices[k + 1].drain, devices[k + 1].source):
                nodes[0] = device.source
        assert nodes[-1] in (device.drain, device.source), f"{device.name} does not continue the chain"
        for _ in range(per_row):
            nodes.append(device.source if nodes[-1] == device.drain else device.drain)
            fingers.append((device, device.gate, sides[0]))
    widths = {d.w // d.fingers for d in devices}
    assert len(widths) == 1 and len({d.l for d in devices}) == 1, "a chain needs one finger size"
    return Island(widths.pop(), devices[0].l, nodes, fingers, well=devices[0].body)


class Row:
    def __init__(self, spec, devices, shares, group_kind):
        self.straps, self.dummy = spec["straps"], spec.get("dummy")
        sides = spec["gates"]
        self.islands = []
        for kind, *names in spec["islands"]:
            members = [devices[name] for name in names]
            per_row = members[0].fingers // shares[names[0]]
            assert all(d.fingers % shares[d.name] == 0 for d in members), f"{names}: fingers do not split over the rows"
            if kind == "pair":
                self.islands.append(pair_island(*members, per_row, spec.get("swap", False), sides))
            else:
                self.islands.append(chain_island(members, per_row, sides))
        if self.dummy:
            for end in (0, -1):
                island = self.islands[end]
                self.islands.insert(len(self.islands) if end else 0,
                                    Island(island.w, island.l, [self.dummy, self.dummy], [(None, self.dummy, None)]))
        self.wells = group_kind == "wells"
        self.h = max(i.w for i in self.islands)
        used = {side for i in self.islands for _, _, side in i.fingers if side}
        assert self.straps not in used or all(net in FLOATING for i in self.islands for _, net, side in i.fingers if side == self.straps), \
            "a contacted gate bus cannot lie on the strap side"
        # A bus keeps its distance from dummy gate contacts beside the diffusion, and from the ends of
        # fingers of another gate, which would otherwise couple to it
        nets = {side: {net for i in self.islands for _, net, s in i.fingers if s == side} for side in ("up", "down")}
        mixed = len({net for i in self.islands for d, net, _ in i.fingers if d}) > 1
        self.gap = {side: PAD_GAP if (self.dummy and side == self.straps) or (mixed and nets[side] & FLOATING) else BUS_GAP
                    for side in ("up", "down")}
        pad = 500 if self.dummy else ENDCAP
        self.top = self.h + (self.gap["up"] + BUS_W if "up" in used else (pad if self.straps == "up" else ENDCAP))
        self.bottom = -(self.gap["down"] + BUS_W if "down" in used else (pad if self.straps == "down" else ENDCAP))
        if self.wells:
            self.top, self.bottom = self.top + WELL_MARGIN + RING_W, self.bottom - WELL_MARGIN - RING_W
        self.bus_nets = nets
        self.floating = any(net in FLOATING for i in self.islands for net in i.nodes + [n for _, n, _ in i.fingers])

    def channel_nets(self):
        """{side: nets that reach the channel on that side}."""
        nets = {"up": [], "down": []}
        for island in self.islands:
            nets[self.straps] += island.nodes
            nets[self.straps] += [island.well] if self.wells else []
            nets.update({side: nets[side] + [net for _, net, s in island.fingers if s == side and net not in FLOATING]
                         for side in ("up", "down") if side != self.straps})
        return {side: list(dict.fromkeys(found)) for side, found in nets.items() if found}

    def place_x(self, x0):
        x = x0 + (WELL_MARGIN + RING_W if self.wells else 0)
        for island in self.islands:
            island.place(x)
            x = island.x1 + (WELL_GAP if self.wells else ISLAND_GAP)
        self.x0 = x0
        self.content = self.islands[-1].x1
        floating = any(net in FLOATING for i in self.islands for _, net, side in i.fingers if side)
        self.pad = (self.content + 300, self.content + 800) if floating else None
        self.x1 = (self.pad[1] if floating else self.content) + (WELL_MARGIN + RING_W if self.wells else 0)


FLOATING = {top for _, _, _, top, _ in CAPACITORS}


def build(canvas):
    # Split every device over the rows of its group
    devices = {row[0]: Device(*row) for row in DEVICES}
    groups = []
    for name, kind, specs in GROUPS:
        shares = defaultdict(int)
        for spec in specs:
            for _, *names in spec["islands"]:
                for device in names:
                    shares[device] += 1
        groups.append((name, kind, [Row(spec, devices, shares, kind) for spec in specs]))
    placed = {name for _, _, specs in GROUPS for spec in specs for _, *names in spec["islands"] for name in names}
    assert placed == set(devices), f"devices left out of the floorplan: {sorted(set(devices) - placed)}"

    # Lay out the capacitor rows
    arrays = [plan_array(*array) for array in ARRAYS]
    grouped = {name for _, _, _, names in ARRAYS for name in names}
    assert grouped == {c[0] for c in CAPACITORS}, f"capacitor groups left out of the arrays: {sorted({c[0] for c in CAPACITORS} - grouped)}"
    east_nets = apart(dict.fromkeys(r["bottom"] for array in arrays for r in array))

    # Give a west trunk to every net that more than one channel carries
    sites = defaultdict(int)
    for name, kind, rows in groups:
        for index, row in enumerate(rows):
            nets = row.channel_nets()
            if index == len(rows) - 1 and kind != "wells":
                assert "down" in nets, "the last row of a group needs a channel below for its ring tie"
                nets["down"] = list(dict.fromkeys(nets["down"] + [ring_net(kind, rows)]))
            row.nets = {side: order_tracks(found) for side, found in nets.items()}
            for found in nets.values():
                for net in found:
                    sites[net] += 1
        if name == BRIDGE:
            missing = set(east_nets) - set(rows[-1].nets["down"]) - {None}
            assert not missing, f"the bridge channel lacks {sorted(missing)}"
    trunks = apart([net for net in sites if sites[net] > 1 and net not in FLOATING])
    trunk_x = {net: 600 + i * TRUNK_PITCH for i, net in enumerate(trunks) if net}
    x0 = 600 + len(trunks) * TRUNK_PITCH + 2500

    # Align the groups that hold floating gates on the east, against the risers
    widths = {}
    for name, kind, rows in groups:
        inset = 0 if kind == "wells" else RING_W + RING_MARGIN
        for row in rows:
            row.place_x(inset)
        widths[name] = max(row.x1 for row in rows) + inset
    x1 = x0 + max(widths.values())
    for name, kind, rows in groups:
        inset = 0 if kind == "wells" else RING_W + RING_MARGIN
        start = x1 - widths[name] if any(row.floating for row in rows) else x0
        for row in rows:
            row.place_x(start + inset)
    # The gates of the northern arrays get the eastern risers, so that few array stubs pass a riser
    gates = list(dict.fromkeys(r["top"] for array in arrays for r in array if r["top"]))[::-1]
    riser_x = {net: x1 + 2000 + i * RISER_PITCH for i, net in enumerate(gates)}
    west = east = max(riser_x.values()) + 2500
    for array in arrays:
        east = max(east, place_array(array, west))
    east_x = {net: east + 2000 + i * TRUNK_PITCH for i, net in enumerate(east_nets) if net}

    # Draw from the north; the arrays go in before the bridge, which must pass below them
    router = Router(canvas, trunk_x, riser_x, east_x)
    y, floor = 0, None
    for name, kind, rows in groups:
        if name == BRIDGE:
            floor = 0
            for array in arrays:
                print(f"drawing array {array[0]['array']}")
                floor = draw_array(canvas, router, array, floor) - 2500
        else:
            assert floor is None or not any(row.floating for row in rows), "floating-gate groups must lie north of the bridge"
        print(f"drawing {name}")
        y = draw_group(canvas, router, kind, rows, y, floor=floor if name == BRIDGE else None) - 1500
    router.finish()
    return devices


def partner(net):
    return net[:-1] + {"p": "n", "n": "p"}[net[-1]] if net and net[-1] in "pn" else None


def apart(nets):
    """The nets with one other net, or else an empty slot (None), between the halves of each
    differential pair: the halves then run alike lengths without facing each other."""
    nets = list(nets)
    pairs = [net for net in nets if net[-1:] == "p" and partner(net) in nets]
    single = [net for net in nets if net not in pairs and partner(net) not in pairs]
    order = []
    for net in pairs:
        order += [net, single.pop(0) if single else None, partner(net)]
    return order + single


def order_tracks(nets):
    """Keep floating-gate tracks apart: a quiet net or an empty track between any two."""
    floating = [net for net in apart([net for net in nets if net in FLOATING]) if net]
    others = apart([net for net in nets if net not in FLOATING])
    if not floating:
        return others
    order = []
    while floating or others:
        if floating:
            order.append(floating.pop(0))
        if others:
            order.append(others.pop(0))
        elif floating:
            order.append(None)
    return order


def ring_net(kind, rows):
    return {"pwell": "vss", "nwell": rows[0].dummy or "vdd"}[kind]


class Router:
    """Tracks on met2; trunks on met3 to the west, and east of the arrays for their bottom plates;
    floating-gate risers on met4 between the transistors and the arrays."""

    def __init__(self, canvas, trunk_x, riser_x, east_x):
        self.canvas, self.trunk_x, self.riser_x, self.east_x = canvas, trunk_x, riser_x, east_x
        self.trunk_y = defaultdict(list)
        self.east_y = defaultdict(list)
        self.riser_y = defaultdict(list)
        self.occupied = defaultdict(set)
        self.labelled = set()

    def track(self, net, y, xs, bridge=False):
        c = self.canvas
        if net in FLOATING:
            self.floating(net, min(xs), y)
            return
        west, east = min(xs), max(xs)
        if bridge and net in self.east_x:
            east = self.east_x[net]
            c.centred(VIA2, east, y, 200, 200)
            self.east_y[net].append(y)
        if net in self.trunk_x:
            west = self.trunk_x[net]
            c.centred(VIA2, west, y, 200, 200)
            self.trunk_y[net].append(y)
        else:
            west = 0
            if net not in self.labelled:
                c.label(MET2, net, 200, y)
                self.labelled.add(net)
        c.rect(MET2, west - 300, y - TRACK_W // 2, east + 300, y + TRACK_W // 2)

    def plate(self, net, x, y):
        """A bottom plate: met2 from x east to the net's trunk beyond the arrays."""
        c = self.canvas
        east = self.east_x[net]
        c.rect(MET2, x - 300, y - TRACK_W // 2, east + 300, y + TRACK_W // 2)
        c.centred(VIA2, east, y, 200, 200)
        self.east_y[net].append(y)

    def crossed(self, net, x):
        """The risers that a stub from x to the net's riser reaches."""
        riser = self.riser_x[net]
        return [r for r in self.riser_x.values() if min(x, riser) <= r <= max(x, riser)]

    def near(self, net, x, y):
        """Whether a stub from x at y would come within 0.9 um of another stub on a riser that it reaches."""
        return any(abs(y - other) < 900 and (other, owner) != (y, net) for r in self.crossed(net, x) for other, owner in self.occupied[r])

    def clear(self, net, x, y):
        """The highest y at or below y where a stub from x keeps clear of the others."""
        while self.near(net, x, y):
            y -= GRID * 20
        return y

    def floating(self, net, x, y):
        """A met2 stub from x to the net's riser."""
        assert not self.near(net, x, y), f"the {net} stub at y = {y / 1000} um runs into another on the risers"
        for r in self.crossed(net, x):
            self.occupied[r].add((y, net))
        riser = self.riser_x[net]
        c = self.canvas
        c.rect(MET2, min(x, riser) - 300, y - TRACK_W // 2, max(x, riser) + 300, y + TRACK_W // 2)
        c.centred(VIA2, riser, y, 200, 200)
        c.centred(MET3, riser, y, 600, 600)
        c.centred(VIA3, riser, y, 200, 200)
        self.riser_y[net].append(y)

    def finish(self):
        c = self.canvas
        for trunks, xs, layer in ((self.trunk_y, self.trunk_x, MET3), (self.east_y, self.east_x, MET3), (self.riser_y, self.riser_x, MET4)):
            for net, ys in trunks.items():
                x = xs[net]
                width = RISER_W if layer == MET4 else TRUNK_W
                c.rect(layer, x - width // 2, min(ys) - 400, x + width // 2, max(ys) + 400)
                if trunks is not self.east_y:
                    c.label(layer, net, x, max(ys) + 200)


def draw_group(c, router, kind, rows, y_top, floor=None):
    """Stack the rows of one group below y_top with their channels; return the bottom."""
    # Stack channels and rows, merging the buses that two rows share
    straps = {index: [] for index in range(len(rows))}
    channels = {}
    y = y_top
    first, last = rows[0], rows[-1]
    if "up" in first.nets:
        y = channel(channels, first.nets["up"], y, 0, "up")
    ring_top = y - 300
    y = ring_top - (RING_W + RING_MARGIN if kind != "wells" else 0)
    placed = []
    for index, row in enumerate(rows):
        if index:
            prev = rows[index - 1]
            merged = "down" not in prev.nets and "up" not in row.nets and prev.bus_nets["down"] & row.bus_nets["up"]
            if merged:
                y += BUS_W
            else:
                y -= 600
                if "down" in prev.nets:
                    y = channel(channels, prev.nets["down"], y, index - 1, "down") - 300
                if "up" in row.nets:
                    y = channel(channels, row.nets["up"], y, index, "up") - 300
        y0 = y - row.top
        placed.append(y0)
        y = y0 + row.bottom
    ring_bottom = y - (RING_W + RING_MARGIN if kind != "wells" else 0)
    y = ring_bottom - 300 if floor is None else min(ring_bottom - 300, floor)
    if "down" in last.nets:
        y = channel(channels, last.nets["down"], y, len(rows) - 1, "down")

    # Draw the rows, then the ring around them
    for index, (row, y0) in enumerate(zip(rows, placed)):
        draw_row(c, router, row, y0, straps[index])
    if kind != "wells":
        x0 = min(row.x0 for row in rows) - RING_W - RING_MARGIN
        x1 = max(row.x1 for row in rows) + RING_MARGIN + RING_W
        net = ring_net(kind, rows)
        ring(c, kind, x0, ring_bottom, x1, ring_top, net, straps[len(rows) - 1], "down")
        if any(d.model.endswith("lvt") for row in rows for i in row.islands for d, _, _ in i.fingers if d):
            c.rect(LVTN, x0 + RING_W + 300, ring_bottom + RING_W + 300, x1 - RING_W - 300, ring_top - RING_W - 300)
    # Strap every node to its track and run the tracks out
    for (index, side), (nets, ys) in channels.items():
        for net, y_track in zip(nets, ys):
            if net is None:
                continue
            points = [x for x, y_from, s, n in straps[index] if s == side and n == net]
            for x, y_from, s, n in straps[index]:
                if s == side and n == net:
                    end = y_track + 160 if side == "up" else y_track - 160
                    c.rect(MET1, x - STRAP // 2, y_from, x + STRAP // 2, end)
                    c.centred(VIA1, x, y_track, 150, 150)
            if points:
                router.track(net, y_track, points, bridge=floor is not None and index == len(rows) - 1 and side == "down")
    return y


def channel(channels, nets, y, index, side):
    """Reserve a channel of tracks below y; return its bottom."""
    height = len(nets) * TRACK_PITCH + 300
    ys = [y - 450 - i * TRACK_PITCH for i in range(len(nets))]
    if side == "up":
        ys = ys[::-1]
    channels[index, side] = nets, ys
    return y - height


def ring(c, kind, x0, y0, x1, y1, net, straps, side):
    """A tap ring with its implant, and for an n-type ring its well; tied to net on the given side."""
    implant = PSDM if kind == "pwell" else NSDM
    for bx0, by0, bx1, by1 in ((x0, y0, x1, y0 + RING_W), (x0, y1 - RING_W, x1, y1),
                               (x0, y0, x0 + RING_W, y1), (x1 - RING_W, y0, x1, y1)):
        c.rect(TAP, bx0, by0, bx1, by1)
        c.rect(implant, bx0 - 125, by0 - 125, bx1 + 125, by1 + 125)
        c.rect(LI, bx0 + 40, by0 + 40, bx1 - 40, by1 - 40)
    for x in range(x0 + 600, x1 - 600, 1000):
        for y in (y0 + RING_W // 2, y1 - RING_W // 2):
            c.centred(LICON, x, y, CUT, CUT)
    for y in range(y0 + 600, y1 - 600, 1000):
        for x in (x0 + RING_W // 2, x1 - RING_W // 2):
            c.centred(LICON, x, y, CUT, CUT)
    if kind == "nwell":
        c.rect(NWELL, x0 - 180, y0 - 180, x1 + 180, y1 + 180)
    tie_y = y0 + RING_W // 2 if side == "down" else y1 - RING_W // 2
    for x in (x0 + 300, x1 - 300):
        c.centred(MCON, x, tie_y, CUT, CUT)
        straps.append((x, tie_y + (145 if side == "down" else -145), side, net))


def draw_row(c, router, row, y0, straps):
    nfet = not any(d.model.startswith("pfet") for i in row.islands for d, _, _ in i.fingers if d)
    implant = NSDM if nfet else PSDM
    if not row.wells:
        c.rect(implant, row.islands[0].x0 - 125, y0 - 125, row.content + 125, y0 + row.h + 125)
    bus = {"up": (y0 + row.h + row.gap["up"], y0 + row.h + row.gap["up"] + BUS_W),
           "down": (y0 - row.gap["down"] - BUS_W, y0 - row.gap["down"])}
    floating = defaultdict(list)
    for island in row.islands:
        yb = y0 + down((row.h - island.w) // 2)
        yt = yb + island.w
        c.rect(DIFF, island.x0, yb, island.x1, yt)

        # Contact every node and strap it to its channel
        starts = spread(yb + 60, yt - 60, CUT, CUT)
        for x, net in zip(island.columns, island.nodes):
            for y in starts:
                c.rect(LICON, x - CUT // 2, y, x + CUT // 2, y + CUT)
            li0, li1 = starts[0] - 80, starts[-1] + CUT + 80
            c.rect(LI, x - CUT // 2, li0, x + CUT // 2, li1)
            c.cuts(MCON, x - CUT // 2, li0, x + CUT // 2, li1, CUT, 190)
            straps.append((x, li0 - 60 if row.straps == "up" else li1 + 60, row.straps, net))

        # Draw the fingers out to their buses
        for index, ((device, net, side), x) in enumerate(zip(island.fingers, island.gates)):
            top = bus["up"][1] if side == "up" else yt + ENDCAP
            bottom = bus["down"][0] if side == "down" else yb - ENDCAP
            if device is None:
                dummy_pad(c, island, x, yb, yt, row.straps, straps)
                top, bottom = (max(top, yt + 500), bottom) if row.straps == "up" else (top, min(bottom, yb - 500))
            c.rect(POLY, x, bottom, x + island.l, top)
            if side and net in FLOATING:
                floating[(side, net)].append(x)

        # Join runs of one gate net into buses with one contact each
        runs = []
        for (device, net, side), x in zip(island.fingers, island.gates):
            if side and net not in FLOATING:
                if runs and runs[-1][0] == (side, net) and runs[-1][2] == x - island.l - NODE_MID:
                    runs[-1][2] = x
                else:
                    runs.append([(side, net), x, x])
        for (side, net), first, last in runs:
            middle = down((first + last + island.l) // 2)
            x0, x1 = min(first, middle - 205), max(last + island.l, middle + 205)
            c.rect(POLY, x0, bus[side][0], x1, bus[side][1])
            gate_contact(c, middle, sum(bus[side]) // 2, side, net, straps)

        if row.wells:
            c.rect(implant, island.x0 - 125, yb - 125, island.x1 + 125, yt + 125)
            c.rect(LVTN, island.x0 - 300, y0 + row.bottom + RING_W + 200, island.x1 + 300, y0 + row.top - RING_W - 200)
            well_ring(c, island, row, y0, straps)

    # Run each floating-gate bus to its pad at the east end
    for (side, net), xs in floating.items():
        px0, px1 = row.pad
        c.rect(POLY, min(xs), bus[side][0], px1, bus[side][1])
        xc, yc = (px0 + px1) // 2, sum(bus[side]) // 2
        c.centred(LICON, xc, yc, CUT, CUT)
        c.centred(NPC, xc, yc, CUT + 200, CUT + 200)
        c.centred(LI, xc, yc, 330, 330)
        c.centred(MCON, xc, yc, CUT, CUT)
        c.centred(MET1, xc, yc, 350, 350)
        c.centred(VIA1, xc, yc, 150, 150)
        c.centred(MET2, xc, yc, 350, 350)
        router.floating(net, xc, yc)


def dummy_pad(c, island, x, yb, yt, side, straps):
    """Tie a dummy gate to its own node through a poly contact beside the diffusion."""
    xc = x + island.l // 2
    outer = island.columns[0]
    if side == "up":
        cy0 = yt + 250
    else:
        cy0 = yb - 250 - CUT
    pad = max(island.l, 330)
    c.rect(POLY, xc - pad // 2, cy0 - 80, xc - pad // 2 + pad, cy0 + CUT + 80)
    c.rect(LICON, xc - CUT // 2, cy0, xc + CUT // 2, cy0 + CUT)
    c.rect(NPC, xc - CUT // 2 - 100, cy0 - 100, xc + CUT // 2 + 100, cy0 + CUT + 100)
    left, right = sorted((outer, xc))
    c.rect(LI, left - CUT // 2 - (0 if left == outer else 80), cy0, right + CUT // 2 + (0 if right == outer else 80), cy0 + CUT)
    c.rect(LI, outer - CUT // 2, min(cy0, yb), outer + CUT // 2, max(cy0 + CUT, yt))


def gate_contact(c, x, y, side, net, straps):
    c.centred(LICON, x, y, CUT, CUT)
    c.centred(NPC, x, y, CUT + 200, CUT + 200)
    c.centred(LI, x, y, 330, 330)
    c.centred(MCON, x, y, CUT, CUT)
    straps.append((x, y - 145 if side == "up" else y + 145, side, net))


def well_ring(c, island, row, y0, straps):
    """An n-well of its own for one island, tapped to the island's body net."""
    x0, x1 = island.x0 - WELL_MARGIN - RING_W, island.x1 + WELL_MARGIN + RING_W
    yb, yt = y0 + row.bottom, y0 + row.top
    ring(c, "nwell", x0, yb, x1, yt, island.well, straps, row.straps)


def plan_array(name, per_row, mirror, names):
    groups = {}
    for key in names:
        _, unit, count, top, bottom = next(c for c in CAPACITORS if c[0] == key)
        entry = groups.setdefault((nm(unit), top, bottom), {"names": [], "count": 0})
        entry["names"].append(key)
        entry["count"] += count
    rows = []
    if mirror:
        halves = []
        for (unit, top, bottom), entry in groups.items():
            pairs = math.ceil(entry["count"] / (2 * per_row))
            sizes = [entry["count"] // (2 * pairs) + (i < entry["count"] % (2 * pairs)) for i in range(2 * pairs)]
            halves.append([(sizes[2 * i], sizes[2 * i + 1], unit, top, bottom) for i in range(pairs)])
        first = [pair for rounds in zip_longest(halves) for pair in rounds]
        rows = [(a, u, t, b) for a, _, u, t, b in first] + [(s, u, t, b) for _, s, u, t, b in reversed(first)]
        # Close the array with a dummy row at each end, its top plate tied to its own bottom plate
        widest = max(rows, key=lambda row: row[0] * row[1])
        rows = [(widest[0], widest[1], None, "vss")] + rows + [(widest[0], widest[1], None, "vss")]
    else:
        for (unit, top, bottom), entry in groups.items():
            count = math.ceil(entry["count"] / per_row)
            rows += [(entry["count"] // count + (i < entry["count"] % count), unit, top, bottom) for i in range(count)]
    return [dict(array=name, units=n, unit=u, top=t, bottom=b) for n, u, t, b in rows]


def zip_longest(lists):
    for i in range(max(len(items) for items in lists)):
        yield [items[i] for items in lists if i < len(items)]


def place_array(rows, x_west):
    """Centre the rows; each top plate drops to met2 on the west, each bottom plate leaves on the east."""
    width = max(r["units"] * r["unit"] + (r["units"] - 1) * CAP_GAP for r in rows)
    middle = x_west + 2100 + down(width // 2)
    east = x_west
    for r in rows:
        span = r["units"] * r["unit"] + (r["units"] - 1) * CAP_GAP
        r["x0"] = middle - down(span // 2)
        r["x1"] = r["x0"] + span
        r["drop"] = x_west + 300
        east = max(east, r["x1"] + 1000)
    return east


def draw_array(c, router, rows, y_top):
    """Rows of unit capacitors, stacked below y_top; return the bottom."""
    y = y_top
    for r in rows:
        u = r["unit"]
        yc = y - u // 2 - 140
        if r["top"]:
            yc = router.clear(r["top"], r["drop"], yc)

        # Draw the units with their top-plate contacts
        vias = 2 if u < 3000 else 3
        span = (vias - 1) * 400
        for i in range(r["units"]):
            x = r["x0"] + i * (u + CAP_GAP)
            c.rect(CAPM, x, yc - u // 2, x + u, yc - u // 2 + u)
            for a in range(vias):
                for b in range(vias):
                    c.centred(VIA3, x + u // 2 - span // 2 + a * 400, yc - span // 2 + b * 400, 200, 200)
            c.centred(MET4, x + u // 2, yc, span + 400, span + 400)

        # Run the bottom plate east and the top plate west
        tie = r["x1"] + 550
        c.rect(MET3, r["x0"] - 140, yc - u // 2 - 140, r["x1"] + 1000, yc - u // 2 + u + 140)
        c.centred(VIA2, tie, yc, 200, 200)
        router.plate(r["bottom"], tie, yc)
        last = r["x0"] + (r["units"] - 1) * (u + CAP_GAP) + u // 2
        if r["top"] is None:
            c.rect(MET4, r["x0"] + u // 2, yc - 150, tie + 200, yc + 150)
            c.centred(MET4, tie, yc, 400, 400)
            c.centred(VIA3, tie, yc, 200, 200)
        else:
            c.rect(MET4, r["drop"] - 300, yc - 150, last, yc + 150)
            c.centred(MET4, r["drop"], yc, 600, 600)
            c.centred(VIA3, r["drop"], yc, 200, 200)
            c.centred(MET3, r["drop"], yc, 600, 600)
            c.centred(VIA2, r["drop"], yc, 200, 200)
            router.floating(r["top"], r["drop"], yc)
        y = yc - u // 2 - 140 - ROW_GAP + 280
    return y


def main():
    canvas = Canvas()
    build(canvas)
    cell = canvas.write(GDS)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"wrote {GDS}: {x1 - x0:.1f} x {y1 - y0:.1f} um, {(x1 - x0) * (y1 - y0) / 1e6:.4f} mm2")


if __name__ == "__main__":
    main()
