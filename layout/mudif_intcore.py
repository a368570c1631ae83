#!/usr/bin/env python3
# Integrator core layout

import math
import re
from collections import defaultdict
from pathlib import Path

import gdstk

CELL = "mudif_intcore"
NETLIST = Path("ip") / f"{CELL}.spice"
GDS = Path("build/layout") / f"{CELL}.gds"

# Fingers of the split transistors; sizes, nets and unit counts come from the netlist
FINGERS = {"xmip": 2, "xmin": 2, "xmsip": 2, "xmsin": 2, "xkp": 6, "xkn": 6, "xks": 2}

# Device rows. A pair island interleaves two matched devices around their shared source, so two
# fingers each make it common-centroid; a chain strings devices along one diffusion. gates gives
# the bus side of the first and second device of each pair, pads the end where each floating-gate
# bus leaves the row, and straps the side of the node straps.
ROWS = {
    "cmff": dict(islands=[("pair", "xmcap", "xmcan"), ("pair", "xmdp", "xmdn"), ("pair", "xmcbp", "xmcbn")],
                 gates=("up", "up"), straps="down", dummy="vdd", pads={"up": "west"}),
    "cmffc": dict(islands=[("pair", "xmcc1p", "xmcc1n"), ("pair", "xmcc2p", "xmcc2n")],
                  gates=("up", "up"), straps="down", dummy="vddc", pads={"up": "east"}),
    "output": dict(islands=[("pair", "xmoap", "xmoan"), ("pair", "xmosp", "xmosn"), ("pair", "xmobp", "xmobn"),
                            ("pair", "xmoc1p", "xmoc1n"), ("pair", "xmoc2p", "xmoc2n")],
                   gates=("up", "down"), straps="up", dummy="vss", pads={"up": "west", "down": "east"}),
    "input": dict(islands=[("pair", "xmip", "xmin")], gates=("up", "down"), straps="up", dummy="vss",
                  pads={"up": "west", "down": "east"}),
    "sources": dict(islands=[("pair", "xmsip", "xmsin"), ("pair", "xkpp", "xkpn")], gates=("down", "down"),
                    straps="up", dummy="vdd"),
    "clamps": dict(islands=[("chain", "xkp"), ("chain", "xks"), ("chain", "xkn")], gates=("up",), straps="down"),
}

# Floorplan from north to south: channels of met2 tracks and the rows between them (a tuple of
# rows sits side by side)
STACK = ["sense", ("cmff", "cmffc"), "drains", "output", "nodes", "input", "supply", "sources",
         "controls", "clamps", "bottom"]

# Coupling arrays, one per floating gate: unit rows, dummy rows at both ends, the channel that the
# bottom plates drop into, a channel that the array must stay under, and the side of the core.
# The devices lie on the inner edge, the reset switches on the outer edge.
ARRAYS = {
    "fgm": dict(rows=2, dummies=False, channel="sense", side=0),
    "fgop": dict(rows=3, dummies=True, channel="nodes", side=-1),
    "fgon": dict(rows=3, dummies=True, channel="nodes", side=1),
    "fgip": dict(rows=8, dummies=True, channel="bottom", below="nodes", side=-1),
    "fgin": dict(rows=8, dummies=True, channel="bottom", below="nodes", side=1),
}

# Trunks from the inner edge outward: node nets beside the rows, reset nets around the core
TRUNKS = {-1: ["inp", "vs", "vss"], 1: ["inn", "vdd", "vcm"]}
PERIPHERY = ["fgrst", "vfgi", "fgrstb", "vfgo", "vss"]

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
RING_W, RING_MARGIN = 410, 600
PAD_CONTACT, PAD_STACK, PAD_END = 600, 1400, 2000
RISE = 900
TRACK_W, TRACK_PITCH = 300, 900
TRUNK_W, TRUNK_PITCH = 500, 1500
ZONE_GAP = 2000
CAP_GAP, CAP_APART = 840, 1500
ARRAY_MARGIN = 1500
SPINE_W, BAR_W = 400, 400
WELL_GAP = 2500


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


def partner(net):
    return net[:-1] + {"p": "n", "n": "p"}[net[-1]] if net and net[-1] in "pn" else None


def apart(nets):
    """The nets with another net, or else an empty track (None), between the halves of each pair."""
    nets = list(dict.fromkeys(nets))
    pairs = [net for net in nets if net[-1:] == "p" and partner(net) in nets]
    single = [net for net in nets if net not in pairs and partner(net) not in pairs]
    order = []
    for net in pairs:
        order += [net, single.pop(0) if single else None, partner(net)]
    return order + single


def read_netlist(path):
    """Transistors and capacitors of the core's subcircuit, and its ports."""
    transistors, capacitors, ports = {}, [], []
    lines = []
    for line in path.read_text().splitlines():
        line = line.split("$")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    inside = False
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = words[1] == CELL
            ports = words[2:] if inside else ports
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].lower().startswith("x"):
            params = dict(word.split("=") for word in words if "=" in word)
            nets = [word for word in words[1:] if "=" not in word]
            model = re.sub(r"^sky130_fd_pr__|_01v8", "", nets.pop())
            if model.startswith("cap_mim"):
                capacitors.append((nets[0], nets[1], nm(float(params["w"])), nm(float(params["l"]))))
            else:
                transistors[words[0]] = Device(words[0], model, float(params["w"]), float(params["l"]),
                                               FINGERS.get(words[0], 1), *nets)
    assert ports and transistors and capacitors, f"{path} holds no {CELL} subcircuit"
    return transistors, capacitors, ports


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
        for x in spread(min(x0, x1), max(x0, x1), size, space):
            for y in spread(min(y0, y1), max(y0, y1), size, space):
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


class Mirror:
    """A canvas seen through x -> origin + sign * x, for parts drawn once for both sides."""

    def __init__(self, canvas, origin, sign):
        self.canvas, self.origin, self.sign = canvas, origin, sign

    def x(self, x):
        return self.origin + self.sign * x

    def rect(self, layer, x0, y0, x1, y1):
        self.canvas.rect(layer, self.x(x0), y0, self.x(x1), y1)

    def centred(self, layer, x, y, w, h):
        self.rect(layer, x - w // 2, y - h // 2, x - w // 2 + w, y - h // 2 + h)

    def cuts(self, layer, x0, y0, x1, y1, size, space):
        for x in spread(min(x0, x1), max(x0, x1), size, space):
            for y in spread(min(y0, y1), max(y0, y1), size, space):
                self.rect(layer, x, y, x + size, y + size)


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

    def __init__(self, width, length, nodes, fingers):
        self.w, self.l, self.nodes, self.fingers = width, length, nodes, fingers
        self.size = 2 * NODE_END + len(fingers) * length + (len(fingers) - 1) * NODE_MID

    def place(self, x0):
        self.x0, self.x1 = x0, x0 + self.size
        self.gates = [x0 + NODE_END + i * (self.l + NODE_MID) for i in range(len(self.fingers))]
        self.columns = [x0 + 60 + CUT // 2] + [x + self.l + GATE_TO_CUT + CUT // 2 for x in self.gates]


def pair_island(first, second, sides):
    assert first.source == second.source and first.l == second.l and first.w == second.w and first.fingers == second.fingers, \
        f"{first.name} and {second.name} are not a matched pair"
    order = []
    for i in range(2 * first.fingers):
        order.append(first if not order or (order[-1] is first) != (i % 2 == 1) else second)
    nodes = [order[0].drain]
    for left, right in zip(order, order[1:]):
        nodes.append(left.drain if left is right else left.source)
    nodes.append(order[-1].drain)
    fingers = [(d, d.gate, sides[0] if d is first else sides[-1]) for d in order]
    return Island(first.w // first.fingers, first.l, nodes, fingers)


def chain_island(devices, sides):
    nodes, fingers = [], []
    for device in devices:
        nodes = nodes or [device.drain]
        assert nodes[-1] in (device.drain, device.source), f"{device.name} does not continue the chain"
        for _ in range(device.fingers):
            nodes.append(device.source if nodes[-1] == device.drain else device.drain)
            fingers.append((device, device.gate, sides[0]))
    widths = {d.w // d.fingers for d in devices}
    assert len(widths) == 1 and len({d.l for d in devices}) == 1, "a chain needs one finger size"
    return Island(widths.pop(), devices[0].l, nodes, fingers)


class Row:
    """A row of islands in its own tap ring, with dummies at the ends and floating-gate pads."""

    def __init__(self, name, spec, devices, floating):
        self.name, self.straps, self.dummy = name, spec["straps"], spec.get("dummy")
        self.pads = spec.get("pads", {})
        self.floating = floating
        sides = spec["gates"]
        self.islands = []
        for kind, *names in spec["islands"]:
            members = [devices.pop(name) for name in names]
            self.islands.append(pair_island(*members, sides) if kind == "pair" else chain_island(members, sides))
        members = [d for i in self.islands for d, _, _ in i.fingers]
        self.pfet = members[0].model.startswith("pfet")
        self.lvt = members[0].model.endswith("lvt")
        assert all(d.model == members[0].model for d in members), f"{name}: one model to a row"
        self.body = members[0].body
        assert all(d.body == self.body for d in members), f"{name}: one body to a row"
        if self.dummy:
            for end in (0, -1):
                island = self.islands[end]
                self.islands.insert(len(self.islands) if end else 0,
                                    Island(island.w, island.l, [self.dummy, self.dummy], [(None, self.dummy, None)]))
        self.h = max(i.w for i in self.islands)
        used = {side for i in self.islands for _, _, side in i.fingers if side}
        self.bus_nets = {side: list(dict.fromkeys(net for i in self.islands for _, net, s in i.fingers if s == side))
                         for side in ("up", "down")}
        assert all(net in floating for net in self.bus_nets[self.straps]), f"{name}: a contacted bus on the strap side"
        assert all(net in floating for side, net in ((s, n) for s in self.pads for n in self.bus_nets[s])), \
            f"{name}: a pad on a contacted bus"
        # A floating bus keeps its distance from the fingers of another gate that end beside it
        mixed = len({net for i in self.islands for d, net, _ in i.fingers if d}) > 1
        self.gap = {side: PAD_GAP if (self.dummy and side == self.straps) or (mixed and side in self.pads) else BUS_GAP
                    for side in ("up", "down")}
        pad = 500 if self.dummy else ENDCAP
        self.top = self.h + (self.gap["up"] + BUS_W if "up" in used else (pad if self.straps == "up" else ENDCAP))
        self.bottom = -(self.gap["down"] + BUS_W if "down" in used else (pad if self.straps == "down" else ENDCAP))
        self.rise = set()

    def nets(self, side):
        """Nets that reach the channel on one side."""
        found = [self.body if self.pfet else "vss"] if side == self.straps else []
        if side == self.straps:
            found += [net for i in self.islands for net in i.nodes]
        found += [net for net in self.bus_nets[side] if net not in self.floating]
        return list(dict.fromkeys(found))

    def place(self, x0):
        """Place the row with its ring's west edge at x0."""
        x = x0 + RING_W + RING_MARGIN + (PAD_END if self.pads.get("up") == "west" or self.pads.get("down") == "west" else 0)
        for island in self.islands:
            island.place(x)
            x = island.x1 + ISLAND_GAP
        self.content = (self.islands[0].x0, self.islands[-1].x1)
        east = self.content[1] + (PAD_END if "east" in self.pads.values() else 0)
        self.x0, self.x1 = x0, east + RING_MARGIN + RING_W
        self.width = self.x1 - self.x0

    def extent(self):
        """Heights above and below the diffusion's foot, ring included."""
        return self.top + RING_MARGIN + RING_W, self.bottom - RING_MARGIN - RING_W

    def pad_x(self, side):
        """The poly contact and the via stack of a floating-gate pad."""
        if self.pads[side] == "west":
            edge = self.content[0]
            return edge - PAD_CONTACT, edge - PAD_STACK
        edge = self.content[1]
        return edge + PAD_CONTACT, edge + PAD_STACK


def draw_row(c, row, y0):
    """Draw a placed row with its foot at y0; return its straps as (x, y, side, net) and its pads."""
    straps, pads = [], []
    implant = PSDM if row.pfet else NSDM
    c.rect(implant, row.content[0] - 125, y0 - 125, row.content[1] + 125, y0 + row.h + 125)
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
            straps.append((x, li0 - 60, li1 + 60, row.straps, net))

        # Draw the fingers out to their buses
        for (device, net, side), x in zip(island.fingers, island.gates):
            top = bus["up"][1] if side == "up" else yt + ENDCAP
            bottom = bus["down"][0] if side == "down" else yb - ENDCAP
            if device is None:
                dummy_pad(c, island, x, yb, yt, row.straps)
                top, bottom = (max(top, yt + 500), bottom) if row.straps == "up" else (top, min(bottom, yb - 500))
            c.rect(POLY, x, bottom, x + island.l, top)
            if side and net in row.floating:
                floating[(side, net)].append((x, x + island.l))

        # Join runs of one gate net into buses with one contact each
        runs = []
        for (device, net, side), x in zip(island.fingers, island.gates):
            if side and net not in row.floating:
                if runs and runs[-1][0] == (side, net) and runs[-1][2] == x - island.l - NODE_MID:
                    runs[-1][2] = x
                else:
                    runs.append([(side, net), x, x])
        for (side, net), first, last in runs:
            middle = down((first + last + island.l) // 2)
            c.rect(POLY, min(first, middle - 205), bus[side][0], max(last + island.l, middle + 205), bus[side][1])
            gate_contact(c, middle, sum(bus[side]) // 2)
            straps.append((middle, sum(bus[side]) // 2 - 145, sum(bus[side]) // 2 + 145, side, net))

    # Run each floating-gate bus out to its pad
    for (side, net), spans in floating.items():
        contact, stack = row.pad_x(side)
        yc = sum(bus[side]) // 2
        c.rect(POLY, min([x0 for x0, _ in spans] + [contact - 250]), bus[side][0],
               max([x1 for _, x1 in spans] + [contact + 250]), bus[side][1])
        gate_contact(c, contact, yc)
        c.centred(MET1, contact, yc, 350, 350)
        c.centred(VIA1, contact, yc, 150, 150)
        c.rect(MET2, min(contact, stack) - 175, yc - 175, max(contact, stack) + 175, yc + 175)
        via_stack(c, stack, yc)
        pads.append((net, stack, yc))

    # Draw the ring and its threshold implant
    top, bottom = row.extent()
    ring(c, row.pfet, row.x0, y0 + bottom, row.x1, y0 + top, straps, row.straps, row.body if row.pfet else "vss")
    if row.lvt:
        c.rect(LVTN, row.x0 + RING_W + 300, y0 + bottom + RING_W + 300, row.x1 - RING_W - 300, y0 + top - RING_W - 300)
    return straps, pads


def gate_contact(c, x, y):
    c.centred(LICON, x, y, CUT, CUT)
    c.centred(NPC, x, y, CUT + 200, CUT + 200)
    c.centred(LI, x, y, 330, 330)
    c.centred(MCON, x, y, CUT, CUT)


def via_stack(c, x, y):
    """met2 to met4 at one point."""
    c.centred(MET2, x, y, 400, 400)
    c.centred(VIA2, x, y, 200, 200)
    c.centred(MET3, x, y, 600, 600)
    c.centred(VIA3, x, y, 200, 200)
    c.centred(MET4, x, y, 600, 600)


def dummy_pad(c, island, x, yb, yt, side):
    """Tie a dummy gate to its own node through a poly contact beside the diffusion."""
    xc = x + island.l // 2
    outer = island.columns[0]
    cy0 = yt + 250 if side == "up" else yb - 250 - CUT
    pad = max(island.l, 330)
    c.rect(POLY, xc - pad // 2, cy0 - 80, xc - pad // 2 + pad, cy0 + CUT + 80)
    c.rect(LICON, xc - CUT // 2, cy0, xc + CUT // 2, cy0 + CUT)
    c.rect(NPC, xc - CUT // 2 - 100, cy0 - 100, xc + CUT // 2 + 100, cy0 + CUT + 100)
    left, right = sorted((outer, xc))
    c.rect(LI, left - CUT // 2 - (0 if left == outer else 80), cy0, right + CUT // 2 + (0 if right == outer else 80), cy0 + CUT)
    c.rect(LI, outer - CUT // 2, min(cy0, yb), outer + CUT // 2, max(cy0 + CUT, yt))


def ring(c, nwell, x0, y0, x1, y1, straps, side, net):
    """A tap ring with its implant, and for an n-type ring its well; tied to net on the given side."""
    implant = NSDM if nwell else PSDM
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
    if nwell:
        c.rect(NWELL, x0 - 180, y0 - 180, x1 + 180, y1 + 180)
    tie_y = y0 + RING_W // 2 if side == "down" else y1 - RING_W // 2
    for x in (x0 + 300, x1 - 300) if straps is not None else ():
        c.centred(MCON, x, tie_y, CUT, CUT)
        straps.append((x, tie_y - 145, tie_y + 145, side, net))


class Channel:
    """Horizontal met2 tracks, one a net, below y_top."""

    def __init__(self, nets, y_top):
        self.nets = nets
        self.y = {net: y_top - 450 - i * TRACK_PITCH for i, net in enumerate(nets) if net}
        self.top, self.bottom = y_top, y_top - 300 - len(nets) * TRACK_PITCH
        self.xs = defaultdict(list)

    def strap(self, c, x, lo, hi, net, rise):
        """A strap from a contact that spans lo to hi up or down to its track, in met1 or, where
        another row's straps reach the channel from the other side, rising on met3 from the edge
        of its own ring."""
        y = self.y[net]
        step = 1 if y > hi else -1
        target = y if not rise else (self.bottom - RISE if step > 0 else self.top + RISE)
        c.rect(MET1, x - STRAP // 2, min(lo, target - 160), x + STRAP // 2, max(hi, target + 160))
        c.centred(VIA1, x, target, 150, 150)
        if rise:
            c.rect(MET2, x - 185, target - step * 160, x + 185, target + step * 660)
            c.centred(VIA2, x, target + step * 500, 200, 200)
            c.rect(MET3, x - 200, target + step * 300, x + 200, y + step * 200)
            c.centred(VIA2, x, y, 200, 200)
        self.xs[net].append(x)

    def draw(self, c, labels):
        for net, xs in self.xs.items():
            y = self.y[net]
            c.rect(MET2, min(xs) - 300, y - TRACK_W // 2, max(xs) + 300, y + TRACK_W // 2)
            if net in labels:
                c.label(MET2, net, (min(xs) + max(xs)) // 2, y)
                labels.discard(net)


class Array:
    """Unit capacitors of one floating gate in columns, one bottom-plate net to a column; the top
    plates join on met4 bars along the columns and a spine across the north end."""

    def __init__(self, gate, spec, capacitors):
        self.gate, self.dummies, self.side = gate, spec["dummies"], spec["side"]
        rows = spec["rows"]
        groups = defaultdict(int)
        for top, bottom, w, l in capacitors:
            if top == gate:
                assert w == l, f"{gate}: a capacitor unit is not square"
                groups[bottom, w] += 1
        assert groups, f"{gate} has no coupling capacitors"

        # Deal each bottom-plate net's units into columns. The gate's own node is split around
        # the other nets, which keeps the groups common-centroid with few edges between nodes.
        columns = defaultdict(list)
        for (net, unit), count in groups.items():
            n = math.ceil(count / rows)
            columns[net] += [(net, unit, count // n + (i < count % n)) for i in range(n)]
        nets = sorted(columns, key=lambda net: (-len(columns[net]), net != self.own()))
        own, others = nets[0], [net for net in nets[1:] if len(columns[net]) > 1]
        small = [column for net in nets[1:] if net not in others for column in columns[net]]
        half = len(columns[own]) // 2
        order = columns[own][:half] + [column for net in others for column in columns[net]] + columns[own][half:] + small
        self.columns = order
        self.rows = rows
        self.pitch = max(unit for _, unit, _ in order) + CAP_GAP

        # Place the columns from the inner edge outward
        x = ARRAY_MARGIN
        self.x = []
        for i, (net, unit, _) in enumerate(order):
            self.x.append(x)
            if i + 1 < len(order):
                x += unit + (CAP_GAP if order[i + 1][0] == net else CAP_APART)
        self.width = x + order[-1][1] + ARRAY_MARGIN
        slots = rows + (2 if self.dummies else 0)
        self.height = slots * self.pitch + 1000

    def own(self):
        return "inp" if self.gate.endswith("p") else "inn" if self.gate.endswith("n") else None

    def draw(self, c, y_foot, channel):
        """Draw with the foot of the lowest row at y_foot; return the spine's y."""
        first = (1 if self.dummies else 0)
        centre = [y_foot + 500 + (first + r) * self.pitch + self.pitch // 2 for r in range(self.rows)]
        spine = centre[-1] + self.pitch // 2
        spans = []
        for i, ((net, unit, count), x) in enumerate(zip(self.columns, self.x)):
            xc = x + unit // 2

            # Draw the units and their bars up to the spine
            for y in centre[:count]:
                mim_unit(c, xc, y, unit)
            c.rect(MET4, xc - BAR_W // 2, centre[0], xc + BAR_W // 2, spine)
            top = centre[count - 1] + unit // 2 + 140
            bottom = centre[0] - unit // 2 - 140

            # Short the dummies to their own column
            if self.dummies:
                for y, step in ((centre[0] - self.pitch, -1), (centre[-1] + self.pitch, 1)):
                    mim_unit(c, xc, y, unit)
                    tie = y + step * (unit // 2 + 500)
                    c.rect(MET4, xc - 150, y, xc + 150, tie)
                    c.centred(MET4, xc, tie, 400, 400)
                    c.centred(VIA3, xc, tie, 200, 200)
                    top, bottom = max(top, tie + 300), min(bottom, tie - 300)

            # Drop the first bottom plate of each run of one net into the channel
            if i == 0 or self.columns[i - 1][0] != net:
                bottom = channel.y[net] - 200
                c.centred(VIA2, xc, channel.y[net], 200, 200)
                channel.xs[net].append(c.x(xc))
            c.rect(MET3, x - 140, bottom, x + unit + 140, top)
            spans.append((bottom, top))

        # Join neighbouring bottom plates of one net
        for i, ((net, unit, _), x) in enumerate(zip(self.columns, self.x)):
            if i + 1 < len(self.columns) and self.columns[i + 1][0] == net:
                c.rect(MET3, x + unit, max(spans[i][0], spans[i + 1][0]), self.x[i + 1], min(spans[i][1], spans[i + 1][1]))
        c.rect(MET4, 0, spine - SPINE_W // 2, self.width, spine + SPINE_W // 2)
        self.top = max([top for _, top in spans] + [spine + SPINE_W])
        return spine


def mim_unit(c, x, y, unit):
    """A unit capacitor centred on (x, y) with its top-plate contacts."""
    c.centred(CAPM, x, y, unit, unit)
    vias = 2 if unit < 3000 else 3
    span = (vias - 1) * 400
    for a in range(vias):
        for b in range(vias):
            c.centred(VIA3, x - span // 2 + a * 400, y - span // 2 + b * 400, 200, 200)
    c.centred(MET4, x, y, span + 400, span + 400)


class Reset:
    """A floating gate's reset switch, an nfet and where the gate needs one a pfet in a well on its
    level, drawn with x growing away from the gate's via stack at x = 0."""

    def __init__(self, gate, devices):
        switches = [d for d in devices.values() if gate in (d.drain, d.source) and d.gate != gate]
        nfets = [d for d in switches if d.model.startswith("nfet")]
        pfets = [d for d in switches if d.model.startswith("pfet")]
        assert len(nfets) == 1 and len(pfets) <= 1, f"{gate}: no reset switch of one nfet and at most one pfet"
        for device in switches:
            devices.pop(device.name)
        self.gate, self.nfet = gate, nfets[0]
        self.level = self.nfet.source if self.nfet.drain == gate else self.nfet.drain
        self.blocks = pfets + nfets
        for device in pfets:
            assert self.level in (device.drain, device.source) and device.body == self.level, \
                f"{gate}: the pfet half does not pass the level in a well of its own"
        self.x1 = 1000 + 2 * (RING_W + RING_MARGIN) + 2 * NODE_END + max(d.l for d in self.blocks)
        self.width = self.x1 + 1200
        heights = [self.block(d) for d in self.blocks]
        self.above = (heights[0] if pfets else 0) + WELL_GAP // 2
        self.below = heights[-1] + WELL_GAP // 2

    @staticmethod
    def block(device):
        return 2 * (RING_W + RING_MARGIN) + ENDCAP + device.w + BUS_GAP + BUS_W

    def draw(self, c, y_stack):
        """Draw with the via stack at y_stack; return the pins as {net: (x, y)} in local x."""
        pins, gate_columns, levels = {}, [], []
        for device in self.blocks:
            pfet = device.model.startswith("pfet")
            bottom = y_stack + WELL_GAP // 2 if pfet else y_stack - WELL_GAP // 2 - self.block(device)
            top = bottom + self.block(device)
            x0, x1 = 1000, 1000 + 2 * (RING_W + RING_MARGIN) + 2 * NODE_END + device.l
            inside = bottom + RING_W + RING_MARGIN
            yb = inside + (ENDCAP if pfet else BUS_W + BUS_GAP)
            yt = yb + device.w
            island = Island(device.w, device.l, [self.gate, self.level], [(device, device.gate, None)])
            island.place(x0 + RING_W + RING_MARGIN)
            c.rect(DIFF, island.x0, yb, island.x1, yt)
            c.rect(PSDM if pfet else NSDM, island.x0 - 125, yb - 125, island.x1 + 125, yt + 125)

            # Contact both nodes
            starts = spread(yb + 60, yt - 60, CUT, CUT)
            for x in island.columns:
                for y in starts:
                    c.rect(LICON, x - CUT // 2, y, x + CUT // 2, y + CUT)
                c.rect(LI, x - CUT // 2, starts[0] - 80, x + CUT // 2, starts[-1] + CUT + 80)
                c.cuts(MCON, x - CUT // 2, starts[0] - 80, x + CUT // 2, starts[-1] + CUT + 80, CUT, 190)
            gate_columns.append((island.columns[0], starts[0] - 140, starts[-1] + CUT + 140))
            levels.append((island.columns[1], starts[0] - 140, starts[-1] + CUT + 140))

            # Draw the gate out to its contact, on the side away from the other block
            gx = island.gates[0] + device.l // 2
            pad = (yt + BUS_GAP, yt + BUS_GAP + BUS_W) if pfet else (yb - BUS_GAP - BUS_W, yb - BUS_GAP)
            c.rect(POLY, island.gates[0], min(yb - ENDCAP, pad[0]), island.gates[0] + device.l, max(yt + ENDCAP, pad[1]))
            c.rect(POLY, gx - 205, pad[0], gx + 205, pad[1])
            gate_contact(c, gx, sum(pad) // 2)
            c.centred(MET1, gx, sum(pad) // 2, 350, 350)
            pins[device.gate] = (gx, sum(pad) // 2)

            # Draw the ring: an n-well on the level for the pfet, a tap tied to vss for the nfet
            ring(c, pfet, x0, bottom, x1, top, None, "down", None)
            c.rect(LVTN, x0 + RING_W + 300, bottom + RING_W + 300, x1 - RING_W - 300, top - RING_W - 300)
            if pfet:
                c.centred(MCON, island.columns[1], bottom + RING_W // 2, CUT, CUT)
                levels.append((island.columns[1], bottom, bottom + RING_W))
            else:
                c.centred(MCON, x1 - RING_W // 2, bottom + RING_W // 2, CUT, CUT)
                c.centred(MET1, x1 - RING_W // 2, bottom + RING_W // 2, 350, 350)
                pins["vss"] = (x1 - RING_W // 2, bottom + RING_W // 2)

        # Join the gate's nodes and run them to the via stack
        x_gate = gate_columns[0][0]
        c.rect(MET1, x_gate - STRAP // 2, min(lo for _, lo, _ in gate_columns), x_gate + STRAP // 2,
               max(hi for _, _, hi in gate_columns))
        c.rect(MET1, 400, y_stack - 175, x_gate + STRAP // 2, y_stack + 175)
        c.centred(VIA1, 550, y_stack, 150, 150)
        c.rect(MET2, 0, y_stack - 175, 725, y_stack + 175)
        via_stack(c, 0, y_stack)

        # Join the level's nodes and the well on a jog below the stack
        jog = y_stack - 700
        for x, lo, hi in levels:
            c.rect(MET1, x - STRAP // 2, min(lo, jog), x + STRAP // 2, max(hi, jog))
        pin = self.x1 + 500
        c.rect(MET1, min(x for x, _, _ in levels) - STRAP // 2, jog - 130, pin + 175, jog + 130)
        c.centred(MET1, pin, jog, 350, 350)
        pins[self.level] = (pin, jog)
        return pins


def element(item):
    """The rows of a stack element, or none for a channel."""
    return item if isinstance(item, tuple) else (item,) if item in ROWS else ()


def stack(rows, channel_nets, extra):
    """The top of each channel and the foot of each row element, from the north."""
    y, tops, feet = 0, {}, {}
    for item in STACK:
        y -= extra.get(item, 0)
        if not element(item):
            tops[item] = y
            y -= 300 + len(channel_nets[item]) * TRACK_PITCH
        else:
            group = [rows[name] for name in element(item)]
            feet[item] = y - 300 - max(row.extent()[0] for row in group)
            y = feet[item] + min(row.extent()[1] for row in group) - 300
    return tops, feet


def build(c):
    devices, capacitors, ports = read_netlist(NETLIST)
    floating = set(ARRAYS)
    assert {top for top, _, _, _ in capacitors} <= floating, "a capacitor's top plate is on no listed floating gate"
    resets = {gate: Reset(gate, devices) for gate in ARRAYS}
    rows = {name: Row(name, spec, devices, floating) for name, spec in ROWS.items()}
    assert not devices, f"devices left out of the floorplan: {sorted(devices)}"
    arrays = {gate: Array(gate, spec, capacitors) for gate, spec in ARRAYS.items()}

    # Centre each element of the stack, rows side by side
    for item in STACK:
        if element(item):
            group = [rows[name] for name in element(item)]
            for row in group:
                row.place(0)
            x = -(sum(row.width for row in group) + WELL_GAP * (len(group) - 1)) // 2
            for row in group:
                row.place(down(x))
                x = row.x1 + WELL_GAP
    core = max(max(-row.x0, row.x1) for row in rows.values())

    # Gather each channel's nets from the rows and arrays that reach it
    channel_nets = {}
    for index, item in enumerate(STACK):
        if element(item):
            continue
        above = [rows[name] for name in element(STACK[index - 1])] if index > 0 else []
        below = [rows[name] for name in element(STACK[index + 1])] if index + 1 < len(STACK) else []
        nets = [net for row in above for net in row.nets("down")] + [net for row in below for net in row.nets("up")]
        nets += [net for gate, spec in ARRAYS.items() if spec["channel"] == item for net, _, _ in arrays[gate].columns]
        channel_nets[item] = apart(nets)
        if any(row.nets("down") for row in above):
            for row in below:
                row.rise.add("up")

    # Stack the channels and rows, with room for the arrays that lie between two channels
    extra = {}
    while True:
        tops, feet = stack(rows, channel_nets, extra)
        short = {}
        for gate, spec in ARRAYS.items():
            if "below" in spec:
                limit = tops[spec["below"]] - 300 - len(channel_nets[spec["below"]]) * TRACK_PITCH
                room = limit - tops[spec["channel"]] - 700 - arrays[gate].height - 1000
                if room < 0:
                    short[spec["channel"]] = max(short.get(spec["channel"], 0), -room)
        if not short:
            break
        for name, length in short.items():
            extra[name] = extra.get(name, 0) + down(length + GRID - 1)
    channels = {name: Channel(channel_nets[name], tops[name]) for name in channel_nets}

    # Draw the rows and strap them to their channels
    pads = []
    for index, item in enumerate(STACK):
        for name in element(item):
            row = rows[name]
            straps, found = draw_row(c, row, feet[item])
            pads += found
            print(f"drawing {name}: {row.width / 1000:.1f} um wide")
            for x, lo, hi, side, net in straps:
                channel = channels[STACK[index - 1] if side == "up" else STACK[index + 1]]
                channel.strap(c, x, lo, hi, net, side in row.rise)

    # Run the trunks of the nets that more than one channel holds
    zone = {s: [s * (core + ZONE_GAP + i * TRUNK_PITCH) for i in range(len(nets))] for s, nets in TRUNKS.items()}
    held = defaultdict(list)
    for name, channel in channels.items():
        for net in channel.y:
            held[net].append(channel)
    for s, nets in TRUNKS.items():
        for net, x in zip(nets, zone[s]):
            ys = [channel.y[net] for channel in held[net]]
            for channel in held[net]:
                c.centred(VIA2, x, channel.y[net], 200, 200)
                channel.xs[net].append(x)
            c.rect(MET3, x - TRUNK_W // 2, min(ys) - 300, x + TRUNK_W // 2, max(ys) + 300)
    trunked = {net for nets in TRUNKS.values() for net in nets}
    assert all(len(found) == 1 or net in trunked for net, found in held.items()), "a net in two channels has no trunk"

    # Draw the side arrays beside their rows and the middle one above its channel
    inner = core + ZONE_GAP + max(len(nets) for nets in TRUNKS.values()) * TRUNK_PITCH
    spines, frames, tops_of = {}, {}, []
    for gate, array in arrays.items():
        s = array.side
        frames[gate] = Mirror(c, s * inner if s else -array.width // 2, s or 1)
        channel = channels[ARRAYS[gate]["channel"]]
        print(f"drawing array {gate}: {len(array.columns)} columns of {array.rows}")
        spines[gate] = array.draw(frames[gate], channel.top + 700, channel)
        if s:
            tops_of.append(array.top)

    # Join each row's floating-gate pad to its array's spine
    for gate, x, y in pads:
        array, frame, spine = arrays[gate], frames[gate], spines[gate]
        if array.side:
            leg = frame.x(0)
        else:
            leg = x
            edge = frame.x(0)
            assert (x < 0 and x + 300 < edge + ARRAY_MARGIN - 600) or (x > 0 and x - 300 > frame.x(array.width) - ARRAY_MARGIN + 600), \
                f"the {gate} leg at {x / 1000} um runs into its array"
            c.rect(MET4, min(x, edge) - 300, spine - SPINE_W // 2, max(x, frame.x(array.width)) + 300, spine + SPINE_W // 2)
        c.rect(MET4, min(x, leg) - 300, y - 300, max(x, leg) + 300, y + 300)
        c.rect(MET4, leg - 300, min(y, spine) - 300, leg + 300, max(y, spine) + 300)

    # Put each reset switch on its array's outer edge, the middle one above the side arrays
    pins, reach = [], 0
    for gate, reset in resets.items():
        array, frame, spine = arrays[gate], frames[gate], spines[gate]
        if array.side:
            y = spine
            if "below" in ARRAYS[gate]:
                y = min(y, channels[ARRAYS[gate]["below"]].bottom - 1000 - reset.above)
            frame.rect(MET4, array.width - 800, min(y, spine) - 300, array.width - 200, max(y, spine) + 300)
            frame.rect(MET4, array.width - 800, y - 300, array.width + 1000, y + 300)
            local = Mirror(c, frame.x(array.width + 1000), array.side)
        else:
            y = max(tops_of) + 1000 + reset.below
            west = min(x for g, x, _ in pads if g == gate)
            c.rect(MET4, west - 1300, y - 300, west + 300, y + 300)
            c.rect(MET4, west - 300, spines[gate], west + 300, y + 300)
            local = Mirror(c, west - 1000, -1)
        print(f"drawing reset of {gate}")
        for net, (x, y_pin) in reset.draw(local, y).items():
            pins.append((net, local.x(x), y_pin, local.sign))
        tops_of.append(y + reset.above)
        reach = max(reach, abs(local.x(reset.width)))

    # Run the reset nets to trunks around the core, joined across its north side
    north = max(tops_of) + 1500
    ring_x = {net: reach + ZONE_GAP + i * TRUNK_PITCH for i, net in enumerate(PERIPHERY)}
    lowest = defaultdict(lambda: north)
    for net, x, y, s in pins:
        c.centred(VIA1, x, y, 150, 150)
        if net in ring_x:
            end = s * ring_x[net]
            c.centred(VIA2, end, y, 200, 200)
            lowest[net] = min(lowest[net], y)
        else:
            end = x + s * 3000
            c.label(MET2, net, end, y)
            ports.remove(net)
        c.rect(MET2, min(x, end) - 300, y - TRACK_W // 2, max(x, end) + 300, y + TRACK_W // 2)
    bottom = channels[STACK[-1]]
    for s in (-1, 1):
        x = s * ring_x["vss"]
        c.centred(VIA2, x, bottom.y["vss"], 200, 200)
        bottom.xs["vss"].append(x)
        lowest["vss"] = min(lowest["vss"], bottom.y["vss"])
    for i, (net, x) in enumerate(ring_x.items()):
        y = north + i * TRUNK_PITCH
        c.rect(MET3, -x - TRUNK_W // 2, y - TRUNK_W // 2, x + TRUNK_W // 2, y + TRUNK_W // 2)
        for s in (-1, 1):
            c.rect(MET3, s * x - TRUNK_W // 2, lowest[net] - 300, s * x + TRUNK_W // 2, y + TRUNK_W // 2)
        if net in ports:
            c.label(MET3, net, 0, y)
            ports.remove(net)

    # Draw the tracks and label the ports on them
    labels = set(ports)
    for channel in channels.values():
        channel.draw(c, labels)
    assert not labels, f"ports with no label: {sorted(labels)}"


def main():
    canvas = Canvas()
    build(canvas)
    cell = canvas.write(GDS)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"wrote {GDS}: {x1 - x0:.1f} x {y1 - y0:.1f} um, {(x1 - x0) * (y1 - y0) / 1e6:.4f} mm2")


if __name__ == "__main__":
    main()
