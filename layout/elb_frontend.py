import os
import re
import sys

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "layout", "elb_frontend.gds")
PORTS = "VSET WE VRST VREF RST RSTB CLK EN CMP IB_OTA IB_CMP VDDA VDDD VSS".split()

GRID = 0.005
PITCH = 0.6          # channel track pitch
WIRE = 0.3           # M2 to M4 signal width

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]


def fail(message):
    # KLayout ends a script quietly with status 0 on SystemExit with a message.
    sys.stderr.write(f"elb_frontend.py: {message}\n")
    sys.exit(1)


# SCHEMATIC NETLISTS

def read_subcircuits(path):
    text = open(path).read()
    text = re.sub(r"\n\+", " ", text)
    subcircuits = {}
    current = None
    for line in text.splitlines():
        line = line.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = {"ports": words[2:], "devices": {}}
            subcircuits[words[1]] = current
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            current["devices"][words[0]] = {"nodes": nodes[:-1], "model": nodes[-1], "params": params}
    return subcircuits


def microns(value):
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3}
    if value[-1] in scale:
        return float(value[:-1]) * scale[value[-1]]
    return float(value) * 1e6


def flatten(subcircuits, name, prefix="", nets=None):
    """Every primitive device of a subcircuit, with its nets named from the top."""
    subcircuit = subcircuits[name]
    nets = nets or {port: port for port in subcircuit["ports"]}
    devices = {}
    for instance, device in subcircuit["devices"].items():
        connected = [nets.get(node, prefix + node) for node in device["nodes"]]
        if device["model"] in subcircuits:
            inner = dict(zip(subcircuits[device["model"]]["ports"], connected))
            devices.update(flatten(subcircuits, device["model"], prefix + instance + ".", inner))
        else:
            devices[prefix + instance] = dict(device, nodes=connected)
    return devices


SCHEMATIC = {}
for cell in ("elb_frontend", "elb_ota", "elb_comparator"):
    SCHEMATIC.update(read_subcircuits(os.path.join(ROOT, "cells", cell + ".spice")))
DEVICES = flatten(SCHEMATIC, "elb_frontend")


def size(name, key, default=None):
    params = DEVICES[name]["params"]
    if key not in params:
        return default
    return microns(params[key]) if key in ("w", "l") else int(params[key])


def nets_of(name):
    return DEVICES[name]["nodes"]


# LAYOUT AND SHAPES

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("elb_frontend")
library = pya.Library.library_by_name("SG13_dev")
if library is None:
    fail("the SG13_dev PCell library is not loaded; set KLAYOUT_PATH to the kit's klayout folder")


def snap(value):
    return round(value / GRID) * GRID


def layer(name, purpose=0):
    number, datatype = LAYERS[name]
    return layout.layer(number, purpose or datatype)


def rect(name, x1, y1, x2, y2):
    box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(layer(name)).insert(box)
    return box


WIRES = {}   # metal name -> list of (net, box), kept to refuse touching wires of two nets


def wire(name, net, x1, y1, x2, y2):
    box = rect(name, x1, y1, x2, y2)
    WIRES.setdefault(name, []).append((net, box))
    return box


def hwire(name, net, x1, x2, y, width=WIRE):
    return wire(name, net, x1, y - width / 2, x2, y + width / 2)


def vwire(name, net, x, y1, y2, width=WIRE):
    return wire(name, net, x - width / 2, y1, x + width / 2, y2)


def via(index, net, x, y):
    """One cut between METALS[index] and METALS[index + 1] at (x, y), with a landing pad on both."""
    half = 0.095
    rect(VIAS[index], x - half, y - half, x + half, y + half)
    for name in METALS[index:index + 2]:
        wire(name, net, x - half - 0.055, y - half - 0.055, x + half + 0.055, y + half + 0.055)


def via_stack(net, x, y, lowest, highest):
    """The kit's via_stack PCell from lowest to highest metal at (x, y), with pads that meet the minimum area."""
    place(pcell("via_stack", b_layer=lowest, t_layer=highest, vn_columns=1, vn_rows=1, vt1_columns=1, vt1_rows=1), x, y)
    first, last = METALS.index(lowest), METALS.index(highest)
    for name in METALS[first:last + 1]:
        half = {"Metal5": 0.31, "TopMetal1": 0.82}.get(name, 0.2)
        wire(name, net, x - half, y - half, x + half, y + half)


def label(net, name, box):
    top.shapes(layer(name, 2)).insert(box)
    top.shapes(layer(name, 25)).insert(pya.DText(net, pya.DTrans(box.center().x, box.center().y)))


def check_wires():
    """Stop on two nets whose wires on one metal overlap or touch, before any check sees the GDS."""
    for name, shapes in WIRES.items():
        by_net = {}
        for net, box in shapes:
            by_net.setdefault(net, pya.Region()).insert(box.to_itype(layout.dbu))
        merged = {net: region.merged() for net, region in by_net.items()}
        nets = sorted(merged)
        space = int(0.2 / layout.dbu)
        for index, net in enumerate(nets):
            grown = merged[net].sized(space)
            for other in nets[index + 1:]:
                touching = grown & merged[other]
                if not touching.is_empty():
                    where = touching.bbox().to_dtype(layout.dbu)
                    fail(f"{name}: nets {net} and {other} come too close at {where}")


# KIT PCELLS

PCELLS = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in PCELLS:
        declaration = library.layout().pcell_declaration(name)
        values = {p.name: p.default for p in declaration.get_parameters()}
        values.update(params)
        PCELLS[key] = layout.add_pcell_variant(library, library.layout().pcell_id(name), values)
    return layout.cell(PCELLS[key])


def boxes(cell, name):
    region = pya.Region(cell.begin_shapes_rec(layer(name))).merged()
    return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()), key=lambda box: (box.left, box.bottom))


def place(cell, x, y, rotation=0):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, False, snap(x), snap(y))))


def um(value):
    return f"{value:.4g}u"


# TRANSISTORS
# Every transistor is strapped the same way: sources joined by a Metal1 bar below the
# channel, drains by a bar above it, and the gate fingers by a poly bar with a Metal1
# bar above both. Each bar rises to its net's channel track by one Metal2 stub.

DRAWN = {}      # device -> fingers or instances drawn, to refuse a layout that misses one


def drawn(device, count=1):
    if device not in DEVICES:
        fail(f"{device} is drawn but is not in the schematic")
    DRAWN[device] = DRAWN.get(device, 0) + count


def check_drawn():
    for device in DEVICES:
        expected = size(device, "ng", 1) if "mos" in DEVICES[device]["model"] else 1
        if DRAWN.get(device, 0) != expected:
            fail(f"{device}: {DRAWN.get(device, 0)} of its {expected} fingers or instances are drawn")


class Mos:
    def __init__(self, device, fingers=None, dummy=None, flip=False, gate_gap=0.5, upside_down=False):
        """A transistor of the schematic, or some of its fingers, or a dummy finger with every terminal on dummy."""
        model = DEVICES[device]["model"]
        self.kind = "p" if "pmos" in model else "n"
        total = size(device, "w")
        self.l = size(device, "l")
        ng = size(device, "ng", 1)
        self.fingers = fingers or ng
        self.w = total / ng * self.fingers
        drain, gate, source, body = nets_of(device)
        if dummy:
            drain = gate = source = dummy
            body = dummy if self.kind == "p" else body
        else:
            drawn(device, self.fingers)
        self.nets = {"d": drain, "g": gate, "s": source, "b": body}
        self.cell = pcell("pmosHV" if self.kind == "p" else "nmosHV", w=um(self.w), l=um(self.l), ng=str(self.fingers))
        self.strips = boxes(self.cell, "Metal1")
        self.polys = boxes(self.cell, "GatPoly")
        self.width = boxes(self.cell, "Activ")[0].height()
        if len(self.strips) != self.fingers + 1 or len(self.polys) != self.fingers:
            fail(f"the PCell of {device} has {len(self.polys)} gates and {len(self.strips)} contact strips")
        self.gate_x = self.strips[-1].right + gate_gap
        self.left = -0.1
        self.right = self.gate_x + 0.3
        self.flip = flip                    # mirrored left to right, gate stub on the left
        self.upside_down = upside_down      # mirrored top to bottom, gate and drain bars below the channel
        self.bottom, self.top = sorted((self.turn(-0.62), self.turn(self.width + 1.24)))
        self.tap = None                     # the tap strip of its group
        self.lift = 0.0                     # raised from its band's line, lowered if negative

    def mirror(self, value):
        return self.left + self.right - value if self.flip else value

    def turn(self, value):
        return -value if self.upside_down else value

    def jumper(self, x, y):
        """Metal1 from the source bar straight onto the group's tap strip, in place of a stub."""
        strip = self.strips[0]
        edge = self.tap.bottom + 0.08 if self.upside_down else self.tap.top - 0.08
        rect("Metal1", x + self.mirror(strip.left), y + self.lift + self.turn(-0.47), x + self.mirror(strip.right), y + edge)

    def stub_x(self, terminal):
        return self.x + next(x for name, x, _ in self.stubs() if name == terminal)

    def stubs(self):
        """Local (terminal, x, y) of the three stubs."""
        w = self.width
        return [("s", self.mirror(self.strips[0].center().x), self.lift + self.turn(-0.47)),
                ("d", self.mirror(self.strips[1].center().x), self.lift + self.turn(w + 0.47)),
                ("g", self.mirror(self.gate_x), self.lift + self.turn(w + 1.08))]

    def draw(self, x, y):
        y += self.lift
        dx = x + self.left + self.right if self.flip else x
        rotation, mirrored = {(False, False): (0, False), (True, False): (2, True),
                              (False, True): (0, True), (True, True): (2, False)}[(self.flip, self.upside_down)]
        top.insert(pya.DCellInstArray(self.cell.cell_index(), pya.DTrans(rotation, mirrored, snap(dx), snap(y))))
        w = self.width

        def box(name, x1, y1, x2, y2):
            rect(name, x + self.mirror(x1), y + self.turn(y1), x + self.mirror(x2), y + self.turn(y2))

        sources = self.strips[0::2]
        drains = self.strips[1::2]
        for strip in sources:
            box("Metal1", strip.left, -0.62, strip.right, strip.bottom + 0.01)
        box("Metal1", sources[0].left, -0.62, sources[-1].right, -0.32)
        for strip in drains:
            box("Metal1", strip.left, strip.top - 0.01, strip.right, w + 0.62)
        box("Metal1", drains[0].left, w + 0.32, drains[-1].right, w + 0.62)
        for poly in self.polys:
            box("GatPoly", poly.left, poly.top - 0.01, poly.right, w + 1.24)
            cx = poly.center().x
            box("Cont", cx - 0.08, w + 1.0, cx + 0.08, w + 1.16)
        box("GatPoly", self.polys[0].left, w + 0.92, self.polys[-1].right, w + 1.24)
        box("Metal1", self.polys[0].center().x - 0.15, w + 0.93, self.gate_x + 0.15, w + 1.23)


class Tap:
    """A substrate or well tap strip under a row of transistors, or over it, with one stub."""

    def __init__(self, kind, net, length):
        self.kind = kind
        self.nets = {"b": net}
        self.length = length
        self.cell = pcell("ntap1" if kind == "n" else "ptap1", w=um(length), l=um(1.0))
        self.left = 0
        self.right = length
        self.lift(-1.9)

    def lift(self, bottom):
        self.bottom = bottom
        self.top = bottom + 1.0

    def stubs(self):
        return [("b", 0.4, self.bottom + 0.5)]

    def draw(self, x, y):
        place(self.cell, x, y + self.bottom)


# BANDS AND CHANNELS
# A band is a row of transistors and taps with a channel of Metal3 tracks above it.
# Stubs only rise into the channel of their own band, and Metal4 risers join the
# tracks of one net across bands. Blocks side by side share a channel, each net of
# a block keeping to the block's own stretch of its track.

class Channel:
    def __init__(self, tracks):
        self.order = tracks                 # bottom to top; an entry may list nets that share a track
        self.points = {}                    # net -> list of x that must be reached
        self.y = {}
        self.width = {}

    def place(self, y0, widths):
        y = y0
        for entry in self.order:
            nets = entry if isinstance(entry, tuple) else (entry,)
            width = max(widths.get(net, WIRE) for net in nets)
            y += width / 2
            for net in nets:
                self.y[net] = y
                self.width[net] = width
            y += width / 2 + (PITCH - WIRE)
        self.bottom = y0
        self.top = y

    def reach(self, track, x):
        if track not in self.y:
            fail(f"channel at {self.bottom:.2f} has no track for {track}")
        self.points.setdefault(track, []).append(x)

    def draw(self):
        for track, xs in self.points.items():
            middle = (min(xs) + max(xs)) / 2
            half = max((max(xs) - min(xs)) / 2 + 0.2, 0.3)      # minimum area of a track that only joins a stub to a riser
            hwire("Metal3", track.split("/")[0], middle - half, middle + half, self.y[track], self.width[track])


class Band:
    def __init__(self, tracks, widths=None, below=None):
        self.items = []                     # (module, x)
        self.below = below                  # a band whose channel this row's stubs drop into
        self.channel = below.channel if below else Channel(tracks)
        self.widths = widths or {}
        self.wells = []

    def add(self, module, x):
        self.items.append((module, x))
        module.x = x
        return x + module.right

    def row(self, modules, x, gap=0.6):
        for module in modules:
            x = self.add(module, x - module.left) + gap
        return x - gap

    def group(self, modules, x, well=None):
        """Modules side by side from x over their own tap strip, in an n-well tied to well if given."""
        end = self.row(modules, x + self.margin(well)[0]) + self.margin(well)[1]
        tap = self.tap(x, end, well)
        for module in modules:
            module.tap = tap
        return end

    @staticmethod
    def margin(well):
        """Room before the first and after the last module of a group."""
        return (1.6, 1.0) if well else (1.0, 0.4)

    def tap(self, x1, x2, well=None):
        """The tap strip under a group from x1 to x2, and its n-well if it has one."""
        if well:
            self.wells.append((well, x1, x2))
            tap = Tap("n", well, x2 - x1 - 1.4)
            self.add(tap, x1 + 0.7)
        else:
            tap = Tap("p", "VSS", x2 - x1)
            self.add(tap, x1)
        return tap

    def place(self, y):
        if self.below:
            # Taps go over the row, away from the channel that its stubs drop into.
            height = max(module.top for module, _ in self.items if isinstance(module, Mos))
            for module, _ in self.items:
                if isinstance(module, Tap):
                    module.lift(height + 0.5)
        self.y = snap(y - min(module.bottom for module, _ in self.items))
        self.top = self.y + max(module.top for module, _ in self.items)
        if self.below:
            return self.top
        self.channel.place(self.top + 0.6, self.widths)
        return self.channel.top

    def draw(self):
        y = self.y
        for module, x in self.items:
            module.draw(x, y)
            for terminal, sx, sy in module.stubs():
                net = module.nets[terminal]
                if terminal == "s" and getattr(module, "tap", None) and module.tap.nets["b"] == net:
                    module.jumper(x, y)
                    continue
                track_y = self.channel.y[net]
                self.channel.reach(net, x + sx)
                if self.below:
                    # Down into the channel below on Metal4, clear of its own Metal2 stubs.
                    for index in range(3):
                        via(index, net, x + sx, y + sy)
                    for name in ("Metal2", "Metal3"):
                        wire(name, net, x + sx - 0.2, y + sy - 0.2, x + sx + 0.2, y + sy + 0.2)
                    vwire("Metal4", net, x + sx, track_y - 0.15, y + sy + 0.15)
                    via(2, net, x + sx, track_y)
                else:
                    via(0, net, x + sx, y + sy)
                    vwire("Metal2", net, x + sx, y + sy - 0.15, track_y + 0.15, 0.28)
                    via(1, net, x + sx, track_y)
        mos = [(module, x) for module, x in self.items if isinstance(module, Mos)]
        x1 = min(x + module.left for module, x in self.items) - 0.6
        x2 = max(x + module.right for module, x in self.items) + 0.6
        bottom = min(module.bottom for module, _ in self.items)
        rect("ThickGateOx", x1, y + bottom - 0.3, x2, y + max(module.top for module, _ in self.items) + 0.4)
        for net, wx1, wx2 in self.wells:
            inside = [module for module, x in mos if wx1 <= x <= wx2]
            height = max(module.width - module.lift for module in inside)
            if self.below:
                rect("NWell", wx1, y - height - 0.7, wx2, y + max(module.top for module, _ in self.items) + 0.7)
                rect("pSD", wx1 + 0.3, y - height - 0.4, wx2 - 0.3, y + 0.4)
            else:
                rect("NWell", wx1, y - 2.6, wx2, y + height + 0.62)
                rect("pSD", wx1 + 0.3, y - 0.4, wx2 - 0.3, y + height + 0.4)


def riser(net, x, ends, y_low=None, y_high=None):
    """A Metal4 riser at x joining the track of net in each (band, track) of ends."""
    ys = [] if y_low is None else [y_low]
    if y_high is not None:
        ys.append(y_high)
    for end in ends:
        band, track = end if isinstance(end, tuple) else (end, net)
        band.channel.reach(track, x)
        via(2, net, x, band.channel.y[track])
        ys.append(band.channel.y[track])
    vwire("Metal4", net, x, min(ys) - 0.15, max(ys) + 0.15)


def pin(net, x, y, name="Metal4"):
    """A port on the top edge: the riser's end, labelled with the schematic name."""
    box = pya.DBox(snap(x - WIRE / 2), snap(y - 1.0), snap(x + WIRE / 2), snap(y))
    wire(name, net, box.left, box.bottom, box.right, box.top)
    label(net, name, box)


# PASSIVES

def resistor(device, x, y):
    """A straight poly resistor lying along x from x to x + l, its body just below y; returns both ends."""
    model = DEVICES[device]["model"]
    w, l = size(device, "w"), size(device, "l")
    drawn(device)
    cell = pcell(model, w=um(w), l=um(l), b="0")
    place(cell, x, y, rotation=3)
    return (x - 0.28, y - w / 2), (x + l + 0.28, y - w / 2)


def mim(device, x, y):
    """A cap_cmim with its lower left corner at (x, y); returns its Metal5 bottom plate and TopMetal1 top plate."""
    w, l = size(device, "w"), size(device, "l")
    drawn(device)
    cell = pcell("cmim", w=um(w), l=um(l))
    place(cell, x, y)
    plate, top_plate = boxes(cell, "Metal5")[0], boxes(cell, "TopMetal1")[0]
    return plate.moved(x, y), top_plate.moved(x, y)


def top_plate_tab(net, plates, side, at):
    """A TopMetal1 tab out of a MIM's top plate, past its bottom plate, down to Metal4; returns where it lands."""
    plate, top_plate = plates
    if side in ("top", "bottom"):
        if not (top_plate.left <= at - 0.82 and at + 0.82 <= top_plate.right):
            fail(f"a tab at x = {at:.2f} leaves the top plate of {net}")
        x = at
        y = plate.top + 1.6 if side == "top" else plate.bottom - 1.6
        inner = top_plate.top - 1.2 if side == "top" else top_plate.bottom + 1.2
        rect("TopMetal1", x - 0.82, y, x + 0.82, inner)
        rect("TopMetal1", x - 0.82, y - 0.82, x + 0.82, y + 0.82)
    else:
        if not (top_plate.bottom <= at - 0.82 and at + 0.82 <= top_plate.top):
            fail(f"a tab at y = {at:.2f} leaves the top plate of {net}")
        y = at
        x = plate.right + 1.6 if side == "right" else plate.left - 1.6
        inner = top_plate.right - 1.2 if side == "right" else top_plate.left + 1.2
        rect("TopMetal1", x, y - 0.82, inner, y + 0.82)
        rect("TopMetal1", x - 0.82, y - 0.82, x + 0.82, y + 0.82)
    via_stack(net, x, y, "Metal4", "TopMetal1")
    return x, y


# FLOORPLAN
# Four bands of transistors, bottom to top, with the damping network and the OTA's
# zero resistor below them, the Miller capacitor to their left and the comparator
# loads above. VINT stays in band 1 between M1, the reset switch, C_int and the
# middle of the follower row, between two VSS tracks. Every clock net of the
# comparator is in bands 3 and 4 at the right-hand end.

OTA = "xota."
CMP = "xcmp."


def local(*names):
    return [name if name in PORTS else OTA + name for name in names]


def slots(*columns):
    """Tracks of several blocks that share a channel side by side, zipped into shared slots."""
    depth = max(len(column) for column in columns)
    merged = []
    for index in range(depth):
        entry = ()
        for column in columns:
            if index < len(column):
                entry += column[index] if isinstance(column[index], tuple) else (column[index],)
        merged.append(entry if len(entry) > 1 else entry[0])
    return merged


POWER = {"VSS": 0.6, "VDDA": 0.6, "VDDD": 0.6}

# CHANNEL TRACKS
# Bottom to top in each band. VINT keeps an empty slot on each side of it before its
# VSS shields, which roughly halved its coupling to them. Each follower output and each
# preamplifier output lies between VSS shields with an empty track on each side, its
# partner's surroundings drawn as its mirror image, and none runs beside a supply track. nbias keeps an empty track off each
# preamplifier output, whose capacitance sets the comparator's lag.
BANDS = [
    Band(["VSS", "WE", "gate", "VDDA"]
         + slots(local("bn", "fa", "xa", "cn", "cp", "xb", "fb", "hold", "mid", "run"),
                 ["VRST", "RSTB", "RST", "VREF", "VSS/5", "spacer/10", CMP + "follow_p", "spacer/11", "VSS/6",
                  "spacer/12", CMP + "follow_n", "spacer/13", "VSS/7"])
         + ["VSS/1", "spacer/1", "vint", "spacer/2", "VSS/2"], POWER),
    Band(["VSS", "VDDA", "gate"]
         + slots(local("xa", "pa", "xb", "cp", "IB_OTA", "tail", "cn", "pb", "hold", "run"),
                 ["VSS/8", "spacer/14", CMP + "follow_p", "spacer/15", "VSS/9", CMP + "casc_p", CMP + "tail",
                  CMP + "casc_n", "VSS/10", "spacer/16", CMP + "follow_n", "spacer/17", "VSS/11", "spacer/18",
                  CMP + "pre_p", "spacer/8", CMP + "nbias", "spacer/9", CMP + "pre_n", "spacer/19", "VSS/12"]),
         POWER),
    Band(["VSS"]
         + [("WE", CMP + "arm_x_p", CMP + "gate_mid"),
            (OTA + "tail", CMP + "pre_p", CMP + "follow_p"),
            (OTA + "fa", CMP + "arm_tail", "IB_CMP"),
            (OTA + "fb", CMP + "pre_n", CMP + "follow_n"),
            ("VSET", CMP + "arm_x_n"),
            (CMP + "arm_foot", CMP + "sr_b_mid", CMP + "nbias"),
            ("CMP", CMP + "set_b", CMP + "clk_nd"),
            (CMP + "hold_b", CMP + "clk_d", OTA + "hold"),
            (CMP + "hold", CMP + "shift_a", "CLK"),
            (CMP + "sr_q_mid", CMP + "set", CMP + "shift_b", "EN"),
            "VSS/3", "spacer/3", CMP + "latch_p", "spacer/4",
            CMP + "latch_n", "spacer/5", "VSS/4", "spacer/6",
            CMP + "reset_gate", "spacer/7",
            "VDDD", "VDDA"], POWER),
]
# The comparator's PMOS row stands over band 3 and shares its channel.
BANDS.append(Band(None, below=BANDS[2]))


def halves(device):
    ng = size(device, "ng", 1)
    if ng % 2:
        fail(f"{device} has {ng} fingers, which do not split into two units")
    return ng // 2


def pair_units(a, b, dummy_net):
    """Two devices, each split into two units, in common centroid A B B A with a dummy finger at each end."""
    row = [Mos(a, 1, dummy=dummy_net)]
    row += [Mos(a, halves(a)), Mos(b, halves(b)), Mos(b, halves(b)), Mos(a, halves(a))]
    row.append(Mos(a, 1, dummy=dummy_net))
    return row


FRAME = {}      # outline, known once the bands are placed


def to_top(net, x, ends):
    riser(net, x, ends, y_high=FRAME["top"])
    pin(net, x, FRAME["top"])


class Ota:
    def __init__(self, x):
        b1, b2, b3, _ = BANDS
        self.x0 = x
        sinks = [Mos(OTA + name) for name in ("xsink", "xsinka", "xcasa", "xstack2", "xstack1", "xsinkp", "xcasb", "xsinkb",
                                              "xready", "xrunn", "xclampo")]
        end1 = b1.group(sinks, x)
        tops = [Mos(OTA + name) for name in ("xdrive", "xtopa", "xtopca", "xref", "xtail", "xfeedn", "xdiodep", "xtopcb", "xtopb",
                                             "xclampa", "xrunp", "xload")]
        end2 = b2.group(tops, x, well="VDDA")
        end3 = b3.group(pair_units(OTA + "xina", OTA + "xinb", OTA + "tail"), x + 8.0, well=OTA + "tail")
        end3 = b3.group([Mos(OTA + "xcharge")], end3 + 2.5)
        self.x1 = max(end1, end2, end3)

    def wiring(self):
        b1, b2, b3, _ = BANDS
        lanes = iter(self.x0 + 0.6 + 0.6 * index for index in range(40))
        for name, ends in (("xa", (b1, b2)), ("xb", (b1, b2)), ("cn", (b1, b2)), ("cp", (b1, b2)),
                           ("fa", (b1, b3)), ("fb", (b1, b3)), ("tail", (b2, b3))):
            riser(OTA + name, next(lanes), ends)
        riser("gate", next(lanes), (b1, b2))
        riser("WE", next(lanes), (b1, b3))
        riser(OTA + "hold", next(lanes), (b1, b2, b3))
        riser(OTA + "run", next(lanes), (b1, b2))
        to_top("IB_OTA", next(lanes), (b2,))
        to_top("VSET", next(lanes), (b3,))
        to_top("WE", next(lanes), (b3,))


class Conveyor:
    def __init__(self, x):
        b1 = BANDS[0]
        self.x0 = x
        end = b1.group([Mos("xm1")], x)
        self.reset_x = end + 2.5
        # The dummy is mirrored, so RSTB and RST see the same VINT wiring beside their
        # stubs, and both gate stubs stand 1.46 um off the VINT stubs. At the usual 0.5 um
        # the stubs coupled 0.26 fF more of RST than of RSTB into VINT, and the release
        # pedestal of the extracted front end was -2 mV.
        switch = Mos("xreset", gate_gap=1.46)
        dummy = Mos("xdummy", flip=True, gate_gap=1.46)
        self.x1 = b1.group([switch, dummy], self.reset_x, well="VDDA")

    def wiring(self):
        b1, b2, _, _ = BANDS
        # A VSS lane between the VRST and RSTB risers, which otherwise ran side by side
        # up to the pins and put 11.9 fF of the reset edge on VRST.
        lanes = iter(self.x1 - 0.6 * index for index in range(10))
        to_top("VRST", next(lanes), (b1,))
        riser("VSS", next(lanes), ((b1, "VSS"),), y_high=FRAME["top"] - 1.0)
        for net in ("RSTB", "RST"):
            to_top(net, next(lanes), (b1,))

        # C_INT
        # The capacitor sits over the empty part of band 2, its top plate dropping
        # straight onto the VINT track and its bottom plate onto the shield above it.
        w = size("xcint", "w")
        x = self.x0 + 1.0
        y = b1.channel.top + 2.5
        plates = mim("xcint", x, y)
        plate, top_plate = plates
        tab_x, tab_y = top_plate_tab("vint", plates, "bottom", top_plate.left + 0.82)
        riser("vint", tab_x, ((b1, "vint"),), y_high=tab_y)
        riser("VSS", plate.left + w / 2 + 1.0, ((b1, "VSS/2"),), y_high=plate.bottom + 0.3)
        via(3, "VSS", plate.left + w / 2 + 1.0, plate.bottom + 0.3)


class Comparator:
    """Followers, preamplifier, latch and clock gate; the device list follows cells/elb_comparator.spice."""

    def __init__(self, x):
        b1, b2, b3, _ = BANDS
        self.x0 = x
        p, n = CMP + "xfollow_p", CMP + "xfollow_n"
        follow_p, follow_n = CMP + "follow_p", CMP + "follow_n"

        # INPUT FOLLOWERS
        # A B B A in four equal wells, each with one half of a follower and a dummy at
        # both ends. Magic leaves the n-well junction out of the extraction, so only equal
        # wells keep that term equal on both outputs.
        def follower_well(device, well, x):
            row = [Mos(device, 1, dummy=well), Mos(device, halves(device)), Mos(device, 1, dummy=well)]
            return b1.group(row, x, well=well)

        self.wells = []
        end = x - 2.5
        for device, well in ((p, follow_p), (n, follow_n), (n, follow_n), (p, follow_p)):
            self.wells.append(end + 2.5)
            end = follower_well(device, well, end + 2.5)
        end1 = end

        # PREAMPLIFIER
        # The dummies are tied to VSS, not to the tail. Magic gives a device whose source
        # and drain share a net the whole diffusion of that net as its source area,
        # which put 26 um2 of false junction on the tail.
        preamp = pair_units(CMP + "xpair_p", CMP + "xpair_n", "VSS")
        self.preamp = {name: Mos(CMP + name) for name in ("xcasc_p", "xcasc_n", "xtail", "xtail_ref")}
        end2 = b2.group(preamp + list(self.preamp.values()), x)

        # BIAS
        bias = [Mos(CMP + name) for name in ("xbias_diode", "xfollow_src_p", "xfollow_src_n", "xtail_ref_src")]
        end = b3.group(bias, x, well="VDDA")

        self.digital_x = end + 2.5
        end3, end4 = self.latch_and_clock(self.digital_x)
        self.analog_x1 = max(end1, end2)
        self.x1 = max(end1, end2, end3, end4)

    # LATCH AND CLOCK
    # Each NMOS in band 3 stands under the PMOS in band 4 that shares its output, so
    # that most nets rise straight from one to the other. From the left: output stage,
    # SR latch, StrongARM with its buffers, clock level shift and clock gate. Gate stubs
    # stand 1.0 um off the drain stubs, and the latch nodes and reset_gate keep an empty
    # track on each side. With the usual spacing their wiring added about one clock of
    # comparator lag in a whole-channel run.
    COLUMNS = [
        ("VDDD", [("xout_n", "xout_p")]),
        ("VDDA", [("xsr_qn1", "xsr_qp1"), ("xsr_qn2", "xsr_qp2"), ("xsr_bn2", "xsr_bp2"), ("xsr_bn1", "xsr_bp1"),
                  1.0, ("xbuf_pn", "xbuf_pp"), ("xarm_cn_p", "xarm_cp_p"), ("xarm_in_p", "xarm_pre_p"),
                  1.0, ("xarm_tail", None), ("xarm_foot", None), 1.0,
                  ("xarm_in_n", "xarm_pre_n"), ("xarm_cn_n", "xarm_cp_n"), ("xbuf_nn", "xbuf_np"), 1.0,
                  ("xdrive_n", "xdrive_p"), ("xshift_na", "xshift_pa"), ("xshift_nb", "xshift_pb")]),
        ("VDDD", [("xgate_in", "xgate_ip"), ("xgate_na", "xgate_pb"), ("xgate_nb", "xgate_pa")]),
    ]

    # The latch's n side is drawn as the mirror image of its p side, so that each latch node
    # has the same neighbours; reset_gate beside one of them moves the decision by millivolts.
    # The foot is mirrored too, and both stand apart, so that the clock stub of the foot and
    # the reset_gate stub of the tail face each other and neither preamplifier output.
    MIRRORED = {"xarm_foot", "xarm_in_n", "xarm_pre_n", "xarm_cn_n", "xarm_cp_n", "xbuf_nn", "xbuf_np"}

    def latch_and_clock(self, x):
        b3, b4 = BANDS[2:]
        self.devices = {}
        lower = x + Band.margin(None)[0]
        well_x = x
        for well, pairs in self.COLUMNS:
            upper = well_x + Band.margin(well)[0]
            for pair in pairs:
                if isinstance(pair, float):
                    lower = upper = max(lower, upper) + pair
                    continue
                left = max(lower, upper)
                for band, name in zip((b3, b4), pair):
                    if name is None:
                        continue
                    flip = name in self.MIRRORED
                    if band is b3:
                        module = Mos(CMP + name, gate_gap=1.0, flip=flip)
                        lower = left + module.right - module.left + 0.6
                    else:
                        module = Mos(CMP + name, gate_gap=1.0, upside_down=True, flip=flip)
                        upper = left + module.right - module.left + 0.6
                    band.add(module, left - module.left)
                    self.devices[name] = module
            well_end = upper - 0.6 + Band.margin(well)[1]
            tap = b4.tap(well_x, well_end, well)
            for module, _ in b4.items:
                if isinstance(module, Mos) and module.tap is None:
                    module.tap = tap
            well_x = well_end + 2.5
        end = lower - 0.6 + Band.margin(None)[1]
        tap = b3.tap(x, end)
        for name, module in self.devices.items():
            if module.tap is None:
                module.tap = tap

        # The PMOS stand on the lower edge of the widest one, so that their stubs drop
        # into the channel from the same height rather than from their own top line.
        pmos = [module for module, _ in b4.items if isinstance(module, Mos)]
        height = max(module.width for module in pmos)
        for module in pmos:
            module.lift = module.width - height
            module.bottom += module.lift
            module.top += module.lift
        return end, well_end

    def wiring(self):
        b1, b2, b3, _ = BANDS

        # FOLLOWER OUTPUTS AND BIAS
        # The two follower outputs rise apart, each over its own well, so that they do
        # not run side by side.
        follow_p = self.wells[0] + 1.2
        follow_n = self.wells[1] + 1.2
        riser(CMP + "follow_p", follow_p, (b1, b2, b3))
        riser(CMP + "follow_n", follow_n, (b1, b2, b3))
        riser(CMP + "nbias", follow_p + 0.6, (b2, b3))
        to_top("IB_CMP", follow_p + 1.2, (b3,))
        to_top("VREF", follow_p + 1.8, (b1,))

        # PINS OF THE LATCH AND CLOCK
        # CMP leaves left of the latch, the clock and enable right of it, so that no pin
        # crosses the PMOS row. CMP keeps 1.2 um off the rising loads: between them it put
        # 3.3 and 3.8 fF on the preamplifier outputs, which set the lag at the slow corner.
        to_top("CMP", self.digital_x - 3.05, (b3,))
        for index, net in enumerate(("CLK", "EN", "VDDD")):
            to_top(net, self.x1 + 0.6 + 0.6 * index, (b3,))

        # LATCH SHIELDS
        # latch_p and latch_n lie between two VSS tracks, so that each sees the other and
        # one shield at the same spacing. With set and reset_gate beside them instead, the
        # two nodes took 1.5 fF apart from reset_gate and 1.7 fF apart from set, and the
        # extracted comparator's offset was 10.8 mV at 1.995 V (tt). The shields are tied
        # on the latch's axis, where no PMOS drops into the channel. reset_gate keeps an
        # empty track off its shield: beside it, it carried 14 fF, and at the slow corner
        # its weak pull-down no longer reset the latch within the half period.
        channel = b3.channel
        xs = channel.points[CMP + "latch_p"] + channel.points[CMP + "latch_n"]
        for track in ("VSS/3", "VSS/4"):
            channel.points.setdefault(track, []).extend([min(xs) - 1.0, max(xs) + 1.0])
        axis = (self.devices["xarm_tail"].x + self.devices["xarm_foot"].x + self.devices["xarm_foot"].right) / 2
        riser("VSS", axis, ((b3, "VSS"), (b3, "VSS/3"), (b3, "VSS/4")))

        # PREAMPLIFIER OUTPUTS
        # Each output rises from the preamplifier's channel straight onto its latch input,
        # and its rhigh load comes down beside CMP in the gap left of the latch. The loads
        # reach back over the OTA, so their VDDA ends run on Metal5 to the OTA's VDDA riser.
        y = FRAME["loads"]
        for index, (name, latch) in enumerate((("xload_p", "xarm_in_p"), ("xload_n", "xarm_in_n"))):
            net = CMP + ("pre_p" if name.endswith("p") else "pre_n")
            riser(net, self.devices[latch].stub_x("g"), (b2, b3))
            x = self.digital_x - 1.85 + 1.2 * index
            length = size(CMP + name, "l")
            left, right = resistor(CMP + name, x - 0.28 - length, y + 1.5 * index + 0.5)
            via_stack("VDDA", left[0], left[1], "Metal1", "Metal5")
            ends = sorted((FRAME["vdda_x"], left[0]))
            hwire("Metal5", "VDDA", ends[0] - 0.2, ends[1] + 0.2, left[1])
            via(3, "VDDA", FRAME["vdda_x"], left[1])
            riser("VDDA", FRAME["vdda_x"], (b3,), y_high=left[1])
            via_stack(net, right[0], right[1], "Metal1", "Metal4")
            riser(net, right[0], (b2,), y_high=right[1])

        # MATCHED TRACKS AND SHIELDS
        # Both nets of a pair run the same length in every channel, whichever devices
        # they reach, and the VSS shields beside them run as far. The shields are tied
        # on the block's VSS riser.
        tie = self.x0 - 1.6
        ends = []
        for band, pair, shields in ((b1, "follow", ("VSS/5", "VSS/6", "VSS/7")),
                                    (b2, "follow", ("VSS/8", "VSS/9", "VSS/10", "VSS/11")),
                                    (b2, "pre", ("VSS/11", "VSS/12")),
                                    (b3, "follow", ())):
            channel = band.channel
            nets = (CMP + pair + "_p", CMP + pair + "_n")
            xs = channel.points[nets[0]] + channel.points[nets[1]]
            for net in nets:
                channel.points[net].extend([min(xs), max(xs)])
            for track in shields:
                channel.points.setdefault(track, []).extend([tie, max(xs) + 1.0])
                ends.append((band, track))
        riser("VSS", tie, sorted(set(ends), key=lambda end: end[0].channel.y[end[1]]))


def damping(ota):
    """The damping resistor and its three capacitors below the bands, and the OTA's zero resistor."""
    b1 = BANDS[0]
    gap = 2.0
    side = size("xdampc1", "w")
    caps = []
    for index, name in enumerate(("xdampc1", "xdampc2", "xdampc3")):
        caps.append(mim(name, 0.6 + index * (side + 1.2 + gap), 0.6))
    for (_, left), (_, right) in zip(caps, caps[1:]):
        rect("TopMetal1", left.right - 1.0, left.center().y - 5.0, right.left + 1.0, left.center().y + 5.0)
    for plate, _ in caps:
        x = plate.center().x
        via(3, "VSS", x, plate.top - 0.3)
        riser("VSS", x, (b1,), y_low=plate.top - 0.3)

    # DAMPING RESISTOR
    left, right = resistor("xdampr", 2.5, FRAME["damping"])
    tab_x, tab_y = top_plate_tab("damp", caps[0], "top", left[0])
    via_stack("damp", left[0], left[1], "Metal1", "Metal4")
    vwire("Metal4", "damp", left[0], tab_y - 0.15, left[1] + 0.15)
    via_stack("WE", right[0], right[1], "Metal1", "Metal4")
    riser("WE", right[0], (b1,), y_low=right[1])

    # ZERO RESISTOR AND MILLER CAPACITOR
    length = size(OTA + "xzero", "l")
    cz, xa = resistor(OTA + "xzero", ota.x1 - 1.28 - length, FRAME["zero"])
    via_stack(OTA + "xa", xa[0], xa[1], "Metal1", "Metal4")
    riser(OTA + "xa", xa[0], BANDS[:2], y_low=xa[1])
    via_stack(OTA + "cz", cz[0], cz[1], "Metal1", "Metal4")
    miller_plates = mim(OTA + "xmiller", cz[0] - 1.0, b1.y)
    miller = miller_plates[0]
    tab_x, tab_y = top_plate_tab(OTA + "cz", miller_plates, "bottom", cz[0])
    vwire("Metal4", OTA + "cz", cz[0], cz[1] - 0.15, tab_y + 0.15)
    via(3, "gate", miller.right - 0.3, miller.bottom + 0.3)
    riser("gate", miller.right - 0.3, BANDS[:2], y_low=miller.bottom + 0.3)


def power(xs):
    """VSS and VDDA risers through every band at the block edges, and their pins."""
    for x in xs:
        riser("VSS", x, BANDS[:3])
        riser("VDDA", x + 0.8, BANDS[:3])
    to_top("VSS", xs[-1] + 1.6, BANDS[2:3])
    to_top("VDDA", xs[-1] + 2.4, BANDS[2:3])


def shields(x):
    """VSS tracks on both sides of VINT over its whole run, tied to VSS at x."""
    channel = BANDS[0].channel
    xs = channel.points["vint"]
    for track in ("VSS/1", "VSS/2"):
        channel.points.setdefault(track, []).extend([min(xs) - 1.0, max(xs) + 1.0])
    riser("VSS", x, ((BANDS[0], "VSS"), (BANDS[0], "VSS/1"), (BANDS[0], "VSS/2")))


def guard_ring(x1, y1, x2, y2, width=0.6):
    """A p+ substrate ring in Activ and Metal1 from (x1, y1) to (x2, y2), contacted all round."""
    sides = [(x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2),
             (x1, y1 + width, x1 + width, y2 - width), (x2 - width, y1 + width, x2, y2 - width)]
    for left, bottom, right, upper in sides:
        rect("Activ", left, bottom, right, upper)
        rect("Metal1", left, bottom, right, upper)
        rect("pSD", left - 0.18, bottom - 0.18, right + 0.18, upper + 0.18)
    half = 0.08
    pitch = 0.5
    for bottom in (y1, y2 - width):
        count = int((x2 - x1 - 0.6) / pitch) + 1
        for index in range(count):
            x = x1 + 0.3 + index * pitch
            rect("Cont", x - half, bottom + width / 2 - half, x + half, bottom + width / 2 + half)
    for left in (x1, x2 - width):
        count = int((y2 - y1 - 2 * width - 0.6) / pitch) + 1
        for index in range(count):
            y = y1 + width + 0.3 + index * pitch
            rect("Cont", left + width / 2 - half, y - half, left + width / 2 + half, y + half)


def guard_rings(comparator):
    """One VSS ring round the followers and the preamplifier, and one round the clocked section."""
    b1, b2, b3, b4 = BANDS

    # FOLLOWERS AND PREAMPLIFIER
    # The ring keeps 0.95 um off every n-well and is strapped to the VSS tracks of both
    # channels on the block's VSS riser.
    x1, x2 = comparator.x0 - 1.55, comparator.analog_x1 + 1.55
    guard_ring(x1, b1.y - 4.15, x2, b2.channel.top)
    for band in (b1, b2):
        via_stack("VSS", comparator.x0 - 1.6, band.channel.y["VSS"], "Metal1", "Metal3")

    # CLOCKED SECTION
    # The lower side abuts the latch's own substrate tap, which ties the ring to VSS.
    x1, x2 = comparator.digital_x - 1.55, comparator.x1 + 1.55
    guard_ring(x1, b3.y - 2.5, x2, b4.top + 2.25)
    rect("Metal1", x1, b3.y - 1.95, x2, b3.y - 1.6)       # closes the notch against the tap's inset Metal1


def tail_capacitor(comparator):
    """The preamplifier's tail capacitor in the free corner right of the damping capacitors, its top plate
    rising to the tail track of band 2 and its bottom plate to the VSS track of band 1. It is placed from the
    comparator, not from the damping capacitors, so that its riser stays inside the comparator's columns
    whatever their size (with smaller damping capacitors it had risen through the OTA's wiring)."""
    b1, b2 = BANDS[:2]
    side = size("xdampc1", "w")
    name = CMP + "xtail_cap"
    w = size(name, "w")
    x = round(comparator.x0 + 63.65, 3)          # 1 um right of the 20 pF damping capacitors as drawn
    y = max(0.6, 0.6 + side - w - 4.0)            # 4 um under the damping capacitors' top, or on the frame's floor
    assert x >= 0.6 + 3 * (side + 1.2 + 2.0) + 1.0, "tail capacitor overlaps the damping capacitors"
    plates = mim(name, x, y)
    plate, _ = plates
    tab_x, tab_y = top_plate_tab(CMP + "tail", plates, "top", x + w / 2)
    riser(CMP + "tail", tab_x, (b2,), y_low=tab_y)
    for vss_x in (plate.left + 1.0, plate.right - 1.0):
        via(3, "VSS", vss_x, plate.top - 0.3)
        riser("VSS", vss_x, (b1,), y_low=plate.top - 0.3)


def build():
    ota = Ota(51.0)
    FRAME["vdda_x"] = ota.x0 - 0.2
    conveyor = Conveyor(ota.x1 + 2.5)
    # The OTA's start-up sense device stands where VREF's track starts, clear of the reset switch's tracks.
    sense_x1 = BANDS[0].group([Mos(OTA + "xsense")], conveyor.x1 + 2.5)
    comparator = Comparator(sense_x1 + 2.5)

    side = size("xdampc1", "w") + 1.2
    FRAME["damping"] = side + 4.5
    FRAME["zero"] = FRAME["damping"] + 2.0
    y = FRAME["zero"] + 4.0
    for band in BANDS:
        if band.below:
            y -= 0.9        # the PMOS row only drops stubs into the channel below, so it stands closer
        y = band.place(y) + 1.5
    FRAME["loads"] = y + 2.0
    FRAME["top"] = y + 4.0
    for band in BANDS:
        band.draw()

    ota.wiring()
    conveyor.wiring()
    comparator.wiring()
    damping(ota)
    tail_capacitor(comparator)
    power([FRAME["vdda_x"] - 0.8, conveyor.x0 - 1.6, comparator.x0 - 1.6, comparator.x1 + 2.6])
    shields(conveyor.reset_x - 1.0)
    guard_rings(comparator)
    for band in BANDS:
        band.channel.draw()
    check_drawn()
    check_wires()

    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT)
    box = top.dbbox()
    print(f"elb_frontend: {box.width():.1f} x {box.height():.1f} um, {OUTPUT}")


build()
