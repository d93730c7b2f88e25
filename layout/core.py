"""Draws the gridos core cells on SKY130 from their subcircuits, with klayout.db.

Usage: $PYTHON_EXE layout/core.py [--cells DIR] [--out DIR] [CELL ...]
Reads cells/CELL.spice and writes build/gds/CELL.gds (default: gridos_ring, gridos_ndbb, gridos_pdbb).

Plan of every cell, bottom to top, inside one substrate guard ring on VSS:
  regions, one for each (device kind, body net):
    NMOS with body VSS    substrate, tapped to VSS only
    NMOS with other body  one p-well in deep n-well, tapped to the body; n-well ring tapped to VDDL
    PMOS                  one n-well, tapped to the body
  rows in each region, thin and thick oxide apart, wrapped near ROW_MAX. The first region's rows face
  up, the others' down, so the two rows beside a region boundary share the channel between them:
    tap strip (body)      p+ or n+ tap, li and metal1, run right to the body's spine
    rail                  metal2 between tap and diffusion for the row's other supply; S/D strips on
                          a supply drop to the rail or the tap, away from the channel
    chains                devices of one model and finger width on one diffusion, ordered and mirrored
                          so that each net's terminals sit close; vertical gate fingers; the gate bar
                          on the channel side, one head for neighbours on one gate net; S/D licons over
                          CONTACT_LEN at the strip's metal end
    channel               metal2 tracks, each trimmed to its own terminals, the nets with most columns
                          nearest the devices; metal1 columns from each strip's end or gate head
  links                   a metal3 line across the rows for each signal net in two or more rows
  spines                  a metal3 line for each supply and body, right of the regions
Ports on a spine are labelled there, the others on their link, track or column.
"""

import argparse
import functools
import itertools
import math
import random
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["gridos_ring", "gridos_ndbb", "gridos_pdbb"]
GROUND = "VSS"          # the one net that taps the substrate
DNW_TIE = "VDDL"        # deep n-well rings

# ---- kit layers (GDS layer, datatype) ----
LAYERS = {
    "nwell": (64, 20), "dnwell": (64, 18), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44), "hvtp": (78, 44), "hvi": (75, 20), "lvid": (81, 60),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via": (68, 44),
    "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
    "m1_label": (68, 5), "m1_pin": (68, 16), "m2_label": (69, 5), "m2_pin": (69, 16),
    "m3_label": (70, 5), "m3_pin": (70, 16),
}
CUTS = {"licon", "mcon", "via", "via2"}

# ---- the kit's devices: kind, threshold implant, thick oxide ----
MODELS = {
    "sky130_fd_pr__nfet_01v8": ("n", None, False),
    "sky130_fd_pr__nfet_01v8_lvt": ("n", "lvtn", False),
    "sky130_fd_pr__pfet_01v8": ("p", None, False),
    "sky130_fd_pr__pfet_01v8_lvt": ("p", "lvtn", False),
    "sky130_fd_pr__pfet_01v8_hvt": ("p", "hvtp", False),
    "sky130_fd_pr__nfet_03v3_nvt": ("n", "lvtn", True),   # native: LVTN, HVI and the LVID mark
}

# ---- matched groups: one row, one orientation, end dummies on rail ends; a like pair (one model,
# L of OVER_L or more, widths with a common finger) interdigitated in common-centroid order.
# A name that a cell no longer has is left out with a warning.
MATCHED = {
    # the trigger's ratio devices: N1 and the keeper N2 on SX; P1, which sets V_M- against N2
    "gridos_ring": [("XN1", "XN2"), ("XP1",)],
    # the NDBB's chain has no pair: each stage is one 01v8 device against a native stack, drawn in
    # the fingers that its netlist lists
    "gridos_ndbb": [],
    # sensing pair: the long on-device against the short gate-on-source load
    "gridos_pdbb": [("XT1", "XB1")],
}

# ---- drawing rules, nm (kit rule in brackets) ----
GRID = 5
SD = 420            # S/D strip: licon 170 + 2 x 125 to gate (licon.11, poly.7)
HEAD = 750          # gate head beside the diffusion: poly licon 190+ from diff (licon.14)
OVER_L = 500        # shortest gate with its head above it, between two S/D columns
DEV_GAP = 600       # between chains
W_MAX = 8000        # finger width: fewer strips, shorter gate bars
W_MIN = 420         # narrowest transistor (diff/tap.2)
ROW_MAX = 40000     # rows wrap near this: the ring's in one row a kind
TAP_H = 410         # tap strip: licon 170 + 2 x 120 (licon.7)
TAP_GAP = 700       # tap strip to diffusion: a dummy's poly contact, the rail
RAIL_DROP = 300     # rail below the diffusion, clear of the tap's metal1 (m1.2)
CONTACT_LEN = 1500  # S/D licons at the metal's end only: nA currents, less li beside gates
ENDCAP = 130        # poly past diffusion (poly.8)
BAR_GAP = 350       # diffusion top to the gates' poly bar: a dummy's endcap 130 + 210 (poly.2)
BAR_H = 370         # poly bar: licon 170 + 2 x 100 (licon.8a)
CUT = 170           # licon and mcon
TRACK_W = 280       # metal2 track: via2 200 + 2 x 40 (via2.4), its ends 85 past (via2.4a)
PAD = 380           # metal2 pad of a via stack: via2 200 + 2 x 90 (via2.4a)
TRACK_PITCH = 700   # m2.2 needs 420; wider for less coupling
TRACK_END = 200     # metal2 past its last via
TRACK_SPACE = 600   # track to track on one level, TRACK_END included
CH_GAP = -325       # first tracks over the gate bars, via1 on a head's mcon
ROW_GAP = 700       # last track to the next row's tap strip
COL_W = 260         # metal1 column: via1 150 + 2 x 55 (via.4a)
LINK_W = 330        # metal3 link: via2 200 + 2 x 65 (m3.4)
LINK_PITCH = 700    # metal3 spacing 300 (m3.2)
ANNEAL_RUNS = 3     # placement searches, fixed seeds
SPINE_W = 400       # metal3 spine: via2 200 + 2 x 100 (m3.4)
SPINE_PITCH = 900
SPINE_GAP = 1500    # regions to the first spine
WELL_MARGIN = 500   # n-well past taps and p-diffusion (diff/tap.8, .10: 180)
HOLE_MARGIN = 700   # p-well hole past its devices: n-diff to n-well 340 (diff/tap.9)
DNW_IN = 1100       # deep n-well past the hole (nwell.5a: 1030)
DNW_OUT = 500       # n-well ring past the deep n-well (nwell.5a: 400)
HVI_MARGIN = 400    # thick oxide past native devices
HVI_SPACE = 700     # between two thick-oxide rows (hvi.2a)
IMPLANT = 125       # implant past diffusion or tap (nsd/psd.5)
THRESH = 200        # threshold implant past gates (lvtn.4b: 180)
DUMMY_L = 2000      # end dummies beside gates shorter than this; a longer gate swamps its edge effects
DUMMY_CUT = 250     # dummy's poly licon below the diffusion (licon.9 + psdm.5a: 235)
GUARD_MARGIN = 1000
GAP_REGION = 1500   # between regions; n-well spacing 1270 (nwell.2a)
GAP_DNW_NW = 4100   # deep n-well to n-well 4500 (nwell.7), ring to well
GAP_DNW_DNW = 6500  # deep n-well spacing 6300 (dnwell.3)


def snap(value):
    return int(round(value / GRID)) * GRID


def fail(message):
    sys.exit(f"core.py: {message}")


# ---------------------------------------------------------------- netlist

@dataclass
class Device:
    name: str
    model: str
    d: str
    g: str
    s: str
    b: str
    w: int          # nm, whole device
    l: int          # nm
    origin: str = ""    # the schematic's name, for a part of a long device

    @property
    def kind(self):
        return MODELS[self.model][0]

    @property
    def thick(self):
        return MODELS[self.model][2]

    @functools.cached_property
    def split(self):
        """(finger count, finger width): W split evenly on the grid, no finger over W_MAX."""
        start = max(1, math.ceil(self.w / W_MAX - 1e-9))
        for count in range(start, start + 40):
            if self.w % count == 0 and (self.w // count) % GRID == 0 and self.w // count >= W_MIN:
                return count, self.w // count
        return start, snap(self.w / start)


def _number(text, what):
    try:
        return float(text)
    except ValueError:
        fail(f"{what} = {text!r} is not a plain number in um")


def read_subckt(path, name):
    """(ports, devices) of .subckt name in path; the kit's MOSFETs only."""
    lines = []
    for raw in path.read_text().splitlines():
        line = re.split(r"\s[$;]", raw)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    ports, devices, inside = None, [], False
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and words[1] == name:
            ports, inside = [word for word in words[2:] if "=" not in word], True
        elif head == ".ends" and inside:
            break
        elif inside and head[0] in "xm":
            params = {key.lower(): value for key, _, value in (word.partition("=") for word in words if "=" in word)}
            nodes = [word for word in words[1:] if "=" not in word]
            model = nodes.pop()
            if model not in MODELS or len(nodes) != 4:
                fail(f"{path}: {words[0]} is a {model}, which this script cannot draw")
            copies = int(_number(params.get("m", params.get("mult", "1")), f"{words[0]} m"))
            w, l = (snap(1000 * _number(params[key], f"{words[0]} {key}")) for key in ("w", "l"))
            for copy in range(copies):
                devices.append(Device(words[0] + (f"_{copy}" if copies > 1 else ""), model, *nodes, w, l))
        elif inside:
            fail(f"{path}: cannot draw {words[0]}")
    if ports is None:
        fail(f"no .subckt {name} in {path}")
    return ports, devices


def parts(dev):
    """A device too long for one row as parallel parts of whole fingers (LVS merges them again)."""
    count, wf = dev.split
    if count * (dev.l + SD) + SD + 2 * HEAD <= ROW_MAX * 5 // 4:
        return [dev]
    per = max(1, (ROW_MAX - 2 * HEAD - SD) // (dev.l + SD))
    pieces = math.ceil(count / per)
    sizes = [count // pieces + (k < count % pieces) for k in range(pieces)]
    return [Device(f"{dev.name}.p{k}", dev.model, dev.d, dev.g, dev.s, dev.b, size * wf, dev.l, dev.name)
            for k, size in enumerate(sizes)]


# ---------------------------------------------------------------- chains

@dataclass
class Link:
    dev: Device
    flip: bool      # drain on the left
    dummy: bool = False   # gate, drain and source on one rail; its gate tied below the diffusion

    def nets(self):
        """S/D nets from left to right, one more than the fingers."""
        first, other = (self.dev.d, self.dev.s) if self.flip else (self.dev.s, self.dev.d)
        return [first if j % 2 == 0 else other for j in range(self.dev.split[0] + 1)]


@dataclass
class Chain:
    """Devices on one diffusion, each sharing its end strips with its neighbours."""
    links: list
    x: int = 0
    xe: int = 0                                   # right end of the diffusion
    strip_x: list = field(default_factory=list)   # left edge of each S/D strip
    gate_x: list = field(default_factory=list)    # (left edge, length, device, dummy) of each gate
    head_x: list = field(default_factory=list)    # (x, place, bar from, bar to, device) of each gate head

    @property
    def model(self):
        return self.links[0].dev.model

    @property
    def wf(self):
        return self.links[0].dev.split[1]

    def heads(self):
        """Where each device's gate contact goes: left or right of the diffusion, over a gate, or tied (a dummy)."""
        real = [at for at, link in enumerate(self.links) if not link.dummy]
        places = []
        for at, link in enumerate(self.links):
            if link.dummy:
                places.append("tied")
            elif link.dev.l >= OVER_L:
                places.append("over")
            elif at == real[0]:
                places.append("left")
            elif at == real[-1]:
                places.append("right")
            else:
                raise AssertionError("a short gate inside a chain")
        return places

    def mirrored(self):
        return Chain([Link(link.dev, not link.flip, link.dummy) for link in reversed(self.links)])

    def metal_strips(self):
        """(index, net) of the strips that may need metal: all but a dummy's outer strip."""
        strips = list(enumerate(self.strips()))
        return strips[self.links[0].dummy:len(strips) - self.links[-1].dummy]

    def strips(self):
        """S/D nets of the whole diffusion, left to right."""
        if "_strips" not in self.__dict__:
            nets = self.links[0].nets()
            for link in self.links[1:]:
                nets += link.nets()[1:]
            self._strips = nets
        return list(self._strips)

    def length(self):
        heads = self.heads()
        return (HEAD * ("left" in heads) + HEAD * ("right" in heads) + SD +
                sum(link.dev.split[0] * (link.dev.l + SD) for link in self.links))


def chains_of(devices, rails=()):
    """Greedy chains: a device joins an end whose net it shares, if every inner device keeps room for its
    head and the chain stays under ROW_MAX. Ends on a rail are not joined here: chains that meet on one
    are joined after placement (merged), where they end up side by side."""
    pool, chains = list(devices), []
    def fits(a, b):
        return a.model == b.model and a.split[1] == b.split[1]
    while pool:
        first = pool.pop(0)
        chain = None
        for flip in (False, True):                # the side with a partner on the right
            trial = [Link(first, flip)]
            end = trial[0].nets()[-1]
            if end not in rails and any(fits(dev, first) and end in (dev.s, dev.d) for dev in pool):
                chain = trial
                break
        chain = chain or [Link(first, False)]
        for side in ("right", "left"):
            while True:
                inner = chain[-1] if side == "right" else chain[0]
                if len(chain) > 1 and inner.dev.l < OVER_L:
                    break                           # it would lose the room for its head
                end = inner.nets()[-1] if side == "right" else inner.nets()[0]
                if end in rails:
                    break
                found = None
                for dev in pool:
                    if not fits(dev, first):
                        continue
                    for flip in (False, True):
                        link = Link(dev, flip)
                        trial = chain + [link] if side == "right" else [link] + chain
                        if (link.nets()[0] if side == "right" else link.nets()[-1]) == end and Chain(trial).length() <= ROW_MAX:
                            found = link
                            break
                    if found:
                        break
                if not found:
                    break
                pool.remove(found.dev)
                chain = chain + [found] if side == "right" else [found] + chain
        chains.append(Chain(chain))
    return chains


def interdigitated(members):
    """Chains of like devices split into fingers of one width, in common-centroid order (ABBA), or None."""
    widths = [dev.w for dev in members]
    common = math.gcd(*widths)
    options = [common // k for k in range(1, 65)
               if common % k == 0 and (common // k) % GRID == 0 and W_MIN <= common // k <= W_MAX]
    if not options:
        return None
    wf = next((w for w in options if min(widths) // w >= 2), options[0])
    counts = {dev.name: dev.w // wf for dev in members}
    halves = {name: count // 2 for name, count in counts.items()}
    used, half = dict.fromkeys(counts, 0), []
    for _ in range(sum(halves.values())):
        dev = min((d for d in members if used[d.name] < halves[d.name]),
                  key=lambda d: ((used[d.name] + 0.5) / halves[d.name], members.index(d)))
        used[dev.name] += 1
        half.append(dev)
    order = half + [dev for dev in members if counts[dev.name] % 2] + half[::-1]
    chains, links = [], []
    for k, dev in enumerate(order):
        finger = Device(f"{dev.name}.{k}", dev.model, dev.d, dev.g, dev.s, dev.b, wf, dev.l)
        left = links[-1].nets()[-1] if links else None
        if left in (dev.s, dev.d):
            links.append(Link(finger, dev.d == left and dev.s != left))
            continue
        if links:
            chains.append(Chain(links))
        after = order[k + 1] if k + 1 < len(order) else None
        links = [Link(finger, bool(after) and dev.d not in (after.s, after.d) and dev.s in (after.s, after.d))]
    chains.append(Chain(links))
    return chains


def matched_block(members, rails, body):
    """The chains of one matched group, side by side, with a dummy on each end whose net is a rail."""
    like = len({(dev.model, dev.l) for dev in members}) == 1 and members[0].l >= OVER_L and len(members) == 2
    chains = (interdigitated(members) if like else None) or chains_of(members)
    if chains[0].strips()[0] not in rails and chains[0].strips()[-1] in rails:
        chains[0] = chains[0].mirrored()
    if len(chains) > 1 and chains[-1].strips()[-1] not in rails and chains[-1].strips()[0] in rails:
        chains[-1] = chains[-1].mirrored()
    for at, side in ((0, 0), (-1, -1)):
        chain = chains[at]
        net, end = chain.strips()[side], chain.links[side].dev
        if end.l >= DUMMY_L:
            continue
        if net not in rails:
            print(f"  note: no dummy beside {end.name}: its end strip is on {net}, not a rail")
            continue
        dummy = Link(Device(f"{end.name}_dummy", end.model, net, net, net, body, chain.wf, end.l), False, True)
        chains[at] = Chain([dummy] + chain.links if side == 0 else chain.links + [dummy])
    return chains


# ---------------------------------------------------------------- drawing

class Canvas:
    """Boxes by layer, in nm, merged on output."""

    def __init__(self):
        self.boxes = {}
        self.texts = []

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.boxes.setdefault(layer, []).append(db.Box(x0, y0, x1, y1))

    def square(self, layer, cx, cy, size):
        self.box(layer, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)

    def label(self, metal, net, x, y, size):
        """A port: pin square and text on one metal."""
        self.square(f"{metal}_pin", x, y, size)
        self.texts.append((f"{metal}_label", net, snap(x), snap(y)))

    def mark(self):
        return {layer: len(boxes) for layer, boxes in self.boxes.items()}

    def bbox(self, *layers, since=None):
        found = db.Box()
        for layer in layers:
            for box in self.boxes.get(layer, [])[(since or {}).get(layer, 0):]:
                found += box
        return found

    def write(self, name, path):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(name)
        for layer, boxes in self.boxes.items():
            region = db.Region()
            for box in boxes:
                region.insert(box)
            keep = layer in CUTS or layer.endswith("_pin")
            cell.shapes(layout.layer(*LAYERS[layer])).insert(region if keep else region.merged())
        for layer, text, x, y in self.texts:
            cell.shapes(layout.layer(*LAYERS[layer])).insert(db.Text(text, x, y))
        path.parent.mkdir(parents=True, exist_ok=True)
        layout.write(str(path))
        return cell.bbox()


class Frame:
    """A row's own frame: y up from its tap strip; a row that faces down is drawn mirrored."""

    def __init__(self, canvas, y0, height, down):
        self.canvas, self.y0, self.height, self.down = canvas, y0, height, down

    def y(self, local):
        return self.y0 + (self.height - local if self.down else local)

    def box(self, layer, x0, y0, x1, y1):
        self.canvas.box(layer, x0, self.y(y0), x1, self.y(y1))

    def square(self, layer, cx, cy, size):
        self.canvas.square(layer, cx, self.y(cy), size)


def cut_row(lo, hi, size, space, margin):
    """Centres of as many cuts of size as fit in [lo, hi] with margin at both ends."""
    room = hi - lo - 2 * margin
    if room < size:
        return []
    count = int((room - size) // (size + space)) + 1
    first = (lo + hi) / 2 - ((count - 1) * (size + space)) / 2
    return [snap(first + at * (size + space)) for at in range(count)]


def contacted_strip(canvas, horizontal, lo, hi, across, mcon="all"):
    """licons on diffusion or tap, li over them, and mcons (all, the one at lo or at hi, or none)
    along [lo, hi] at across. Returns the centres of the mcons drawn."""
    licons = cut_row(lo, hi, CUT, 170, 60)
    mcons = cut_row(lo, hi, CUT, 190, 75)
    drawn = {"all": mcons, "lo": mcons[:1], "hi": mcons[-1:], None: []}[mcon]
    for at in licons:
        canvas.square("licon", *((at, across) if horizontal else (across, at)), CUT)
    for at in drawn:
        canvas.square("mcon", *((at, across) if horizontal else (across, at)), CUT)
    ext = (min(licons[0] - 85 - 80, mcons[0] - 85), max(licons[-1] + 85 + 80, mcons[-1] + 85))
    if horizontal:
        canvas.box("li", ext[0], across - 125, ext[1], across + 125)
    else:
        canvas.box("li", across - 115, ext[0], across + 115, ext[1])
    return drawn


@dataclass
class Column:
    net: str
    x: int
    side: str           # channel, rail or tap
    head: bool = False  # gate head, not S/D
    strip: int = 0      # S/D strip length
    y0: int = 0         # its contact, local y


@dataclass
class Unit:
    """Chains that move and mirror as one: a loose chain, or a matched group's chains."""
    chains: list
    loose: bool         # may join a neighbour

    def mirrored(self):
        if "_twin" not in self.__dict__:           # kept: its chains keep their templates
            self._twin = Unit([chain.mirrored() for chain in reversed(self.chains)], self.loose)
            self._twin._twin = self
        return self._twin

    def length(self):
        return sum(chain.length() + DEV_GAP for chain in self.chains)


@dataclass
class Row:
    units: list         # Units, left to right
    body: str
    kind: str
    down: bool = False  # channel below the devices
    rail: str = None    # supply on the metal2 rail
    y: int = 0          # lowest edge, global
    x1: int = 0
    feol: int = 0       # tap to gate bars' top
    height: int = 0     # tap to channel top
    columns: list = field(default_factory=list)
    spans: dict = field(default_factory=dict)     # net: track's x extent
    levels: dict = field(default_factory=dict)    # net: track level, 0 nearest
    track_y: dict = field(default_factory=dict)   # net: track's local y

    @property
    def chains(self):
        return [chain for unit in self.units for chain in unit.chains]

    @property
    def thick(self):
        return MODELS[self.chains[0].model][2]

    def diffusion(self):
        """Local y of the diffusions' top edge: chains are aligned there, beside the gate bars."""
        return TAP_H + TAP_GAP + max(chain.wf for chain in self.chains)

    def feol_span(self):
        """Global y extent of the tap strip, diffusions and gate bars."""
        lo = self.y + (self.height - self.feol if self.down else 0)
        return lo, lo + self.feol


def wrap(units, body, kind):
    """Rows of about ROW_MAX at most and near one length: longest unit first into the shortest row;
    within a row, units keep their order."""
    pieces = []
    for unit in units:                      # long groups in row-sized pieces
        pieces.append(Unit([], unit.loose))
        for chain in unit.chains:
            if pieces[-1].chains and pieces[-1].length() + chain.length() > ROW_MAX:
                pieces.append(Unit([], unit.loose))
            pieces[-1].chains.append(chain)
    rows = [[] for _ in range(max(1, math.ceil(sum(unit.length() for unit in pieces) / (ROW_MAX + DEV_GAP))))]
    for unit in sorted(pieces, key=lambda unit: -unit.length()):
        min(rows, key=lambda row: sum(unit.length() for unit in row)).append(unit)
    order = {id(unit): at for at, unit in enumerate(pieces)}
    return [Row(sorted(row, key=lambda unit: order[id(unit)]), body, kind) for row in rows if row]


def choose_rail(row, rails):
    """The supply with most S/D strips in the row, other than the body (which has the tap)."""
    count = {}
    for chain in row.chains:
        for _, net in chain.metal_strips():
            if net in rails and net != row.body:
                count[net] = count.get(net, 0) + 1
    row.rail = max(sorted(count), key=lambda net: count[net]) if count else None


def template(chain, places, body, rail):
    """A chain's strips, gates, heads and columns with its left end at x = 0, kept on the chain."""
    key = (places["#"], body, rail)
    if chain.__dict__.get("_key") == key:
        return chain._template
    heads = chain.heads()
    at = HEAD * ("left" in heads)
    strip_x, gate_x, head_x = [], [], []
    for link, head in zip(chain.links, heads):
        count = link.dev.split[0]
        first_gate = at + SD
        gates = []
        for k in range(count):
            strip_x.append(at)
            gate_x.append((at + SD, link.dev.l, link.dev, link.dummy))
            gates.append(at + SD + link.dev.l // 2)
            at += SD + link.dev.l
        last = head_x[-1] if head_x else None
        if head == "over" and last and last[1] == "over" and last[4].g == link.dev.g and last[3] + SD == first_gate:
            last[3] = at                   # one gate net: one bar, one head
            last[5] = last[5] + gates
            last[0] = last[5][len(last[5]) // 2]
        elif head == "over":
            head_x.append([gates[count // 2], head, first_gate, at, link.dev, gates])
        elif head != "tied":
            head_x.append([None, head, first_gate, at, link.dev, gates])
    strip_x.append(at)
    xe = at + SD
    for head in head_x:
        if head[1] == "left":
            head[0] = 185
        elif head[1] == "right":
            head[0] = xe + HEAD - 185
    columns = []                           # net, x, side, head, strip
    for j, net in chain.metal_strips():
        if places[net] > 1:
            side = "tap" if net == body else "rail" if net == rail else "channel"
            columns.append((net, strip_x[j] + SD // 2, side, False, chain.wf))
    for hx, head, *_, dev, _ in head_x:
        columns.append((dev.g, hx, "channel", True, 0))
    width = xe + HEAD * ("right" in heads)
    chain._key, chain._template = key, (strip_x, gate_x, head_x, xe, columns, width)
    return chain._template


def place_row(row, places, detail=True):
    """x of every chain and the columns that the row needs; with detail, every strip, gate and head too."""
    x = 0
    row.columns, row.fast = [], []
    for chain in row.chains:
        strip_x, gate_x, head_x, xe, columns, width = template(chain, places, row.body, row.rail)
        for net, cx, side, head, strip in columns:
            row.fast.append((net, x + cx, side, strip))
        if detail:
            chain.x = x
            chain.strip_x = [x + s for s in strip_x]
            chain.gate_x = [(x + g, l, dev, dummy) for g, l, dev, dummy in gate_x]
            chain.head_x = [[x + h[0], h[1], x + h[2], x + h[3], h[4], [x + g for g in h[5]]] for h in head_x]
            chain.xe = x + xe
            row.columns += [Column(net, x + cx, side, head, strip) for net, cx, side, head, strip in columns]
        x += width + DEV_GAP
    row.x1 = x - DEV_GAP


PLACES = itertools.count()


def strip_places(rows, ports):
    """How many places each net is met in: a net met in one place only is a shared diffusion itself."""
    places = {net: 2 for net in ports}
    for row in rows:
        for chain in row.chains:
            for _, net in chain.metal_strips():
                places[net] = places.get(net, 0) + 1
            for link in chain.links:
                if not link.dummy:
                    places[link.dev.g] = places.get(link.dev.g, 0) + 1
        places[row.body] = places.get(row.body, 0) + 2
    places["#"] = next(PLACES)             # the templates' key
    return places


def channel_columns(rows):
    """net -> {row index: [x of its channel columns]}"""
    found = {}
    for at, row in enumerate(rows):
        for column in row.columns:
            if column.side == "channel":
                found.setdefault(column.net, {}).setdefault(at, []).append(column.x)
    return found


def wiring(rows, spine_nets):
    """Estimated wiring, to be least: for each net, its track spans and the track that reaches its link,
    on top of what no placement changes (its columns, links and strips), squared so that the heaviest
    nets come first. Supplies weigh little and linearly: they are static."""
    edge = max(row.x1 for row in rows)
    total = 0
    spans, fixed = {}, {}
    for at, row in enumerate(rows):
        for net, x, side, strip in row.fast:
            if side != "channel":
                continue
            fixed[net] = fixed.get(net, 0) + 1000 + 0.4 * strip
            by_row = spans.setdefault(net, {})
            span = by_row.get(at)
            if span is None:
                by_row[at] = [x, x]
            elif x < span[0]:
                span[0] = x
            elif x > span[1]:
                span[1] = x
    for net, by_row in spans.items():
        if net in spine_nets:
            total += 0.05 * sum(edge - lo for lo, _ in by_row.values())
            continue
        wire = fixed[net] + sum(hi - lo for lo, hi in by_row.values())
        if len(by_row) > 1:
            ends = [x for span in by_row.values() for x in span]
            wire += 7000 * (len(by_row) - 1) + min(sum(max(0, lo - x, x - hi) for lo, hi in by_row.values()) for x in ends)
        total += wire * wire / 10000
    return total + 0.02 * sum(row.x1 for row in rows)


def merged(a, b):
    """One chain of a and b side by side on their common end strip, or None."""
    if a.model != b.model or a.wf != b.wf or a.strips()[-1] != b.strips()[0]:
        return None
    chain = Chain(a.links + b.links)
    try:
        chain.heads()
    except AssertionError:
        return None
    return chain if chain.length() <= ROW_MAX else None


def arrange(rows, ports, spine_nets):
    """Order and mirror the units of every row, and join loose neighbours that meet on one net, for the
    least estimated wiring: annealing from the netlist's order with fixed seeds, each run finished by
    single moves (a unit anywhere in its row, mirrored or not) while they shorten it; the best run wins."""
    places = strip_places(rows, ports)

    def evaluate():
        for row in rows:
            place_row(row, places, False)
        return wiring(rows, spine_nets)

    def search(best):
        for _ in range(40):
            improved = False
            for row in rows:
                for i in range(len(row.units)):
                    start, found = list(row.units), None
                    for j in range(len(start)):
                        for flip in (False, True):
                            if j == i and not flip:
                                continue
                            units = start[:i] + start[i + 1:]
                            units.insert(j, start[i].mirrored() if flip else start[i])
                            row.units = units
                            cost = evaluate()
                            if cost < best - 1:
                                best, found = cost, units
                    row.units = found or start
                    improved |= found is not None
            if not improved:
                break
        return best

    def anneal(seed):
        rng = random.Random(seed)
        movable = [row for row in rows if len(row.units) > 1]
        cost = evaluate()
        if not movable:
            return cost, [list(row.units) for row in rows]

        def move():
            row = rng.choice(movable)
            start = list(row.units)
            i, j = rng.randrange(len(start)), rng.randrange(len(start))
            units = start[:i] + start[i + 1:]
            units.insert(j, start[i].mirrored() if rng.random() < 0.5 else start[i])
            row.units = units
            return row, start

        deltas = []
        for _ in range(40):                # starting temperature: a typical move
            row, start = move()
            deltas.append(abs(evaluate() - cost))
            row.units = start
        temp = max(sum(deltas) / len(deltas), 100)
        steps = 300 * sum(len(row.units) for row in movable)
        best, kept = cost, [list(row.units) for row in rows]
        for step in range(steps):
            row, start = move()
            trial = evaluate()
            heat = temp * (1e-3 ** (step / steps))
            if trial <= cost or rng.random() < math.exp((cost - trial) / heat):
                cost = trial
                if cost < best:
                    best, kept = cost, [list(r.units) for r in rows]
            else:
                row.units = start
        return best, kept

    initial = [list(row.units) for row in rows]
    runs = []
    for seed in range(1, ANNEAL_RUNS + 1):
        for row, units in zip(rows, initial):
            row.units = list(units)
        _, kept = anneal(seed)
        for row, units in zip(rows, kept):
            row.units = units
        runs.append((search(evaluate()), [list(row.units) for row in rows]))
    for row, units in zip(rows, min(runs, key=lambda run: run[0])[1]):
        row.units = units
    best = search(evaluate())
    for row in rows:                      # neighbours on one net: one strip
        k = 0
        while k + 1 < len(row.units):
            a, b = row.units[k], row.units[k + 1]
            joined = None
            if a.loose and b.loose and len(a.chains) == len(b.chains) == 1:
                for ca in (a.chains[0], a.chains[0].mirrored()):
                    for cb in (b.chains[0], b.chains[0].mirrored()):
                        joined = joined or merged(ca, cb)
            if joined:
                start = list(row.units)
                row.units = start[:k] + [Unit([joined], True)] + start[k + 2:]
                places = strip_places(rows, ports)
                cost = evaluate()
                if cost <= best + 500:
                    best = cost
                    continue
                row.units = start
                places = strip_places(rows, ports)
            k += 1
    best = search(evaluate())
    for row in rows:
        place_row(row, places)
    return best


def route(rows, spine_nets, spine_x):
    """Links across rows, then each row's track spans and levels."""
    columns = channel_columns(rows)
    links, placed = {}, []
    multi = [net for net, by_row in columns.items() if len(by_row) > 1 and net not in spine_nets]
    for net in sorted(multi, key=lambda n: (-sum(map(len, columns[n].values())), n)):
        by_row = columns[net]
        spans = [(min(xs), max(xs)) for xs in by_row.values()]
        lo_row, hi_row = min(by_row), max(by_row)
        best = None
        for base in sorted({x for span in spans for x in span} | {x for xs in by_row.values() for x in xs}):
            for step in range(0, 12):
                for sign in ((1,) if step == 0 else (1, -1)):
                    x = base + sign * step * LINK_PITCH // 2
                    if any(abs(x - px) < LINK_PITCH and not (hi_row < plo or lo_row > phi) for px, plo, phi in placed):
                        continue
                    cost = sum(max(0, lo - x, x - hi) for lo, hi in spans)
                    if best is None or cost < best[0]:
                        best = (cost, x)
        if best is None:
            fail(f"no room for the link of {net}")
        links[net] = best[1]
        placed.append((best[1], lo_row, hi_row))
    for at, row in enumerate(rows):
        count, row.spans = {}, {}
        for column in row.columns:
            if column.side != "channel":
                continue
            lo, hi = row.spans.get(column.net, (column.x, column.x))
            row.spans[column.net] = (min(lo, column.x), max(hi, column.x))
            count[column.net] = count.get(column.net, 0) + 1
        for net, (lo, hi) in list(row.spans.items()):
            reach = links.get(net, spine_x.get(net))
            if reach is not None:
                row.spans[net] = (min(lo, reach), max(hi, reach))
            elif count[net] == 1:
                del row.spans[net]        # a port's lone column
        levels, row.levels = [], {}
        # most columns nearest the devices; on a tie, a net that leaves the row (a stage's output)
        for net in sorted(row.spans, key=lambda n: (n in spine_nets, -count[n] - 0.5 * (n in links), row.spans[n][0], n)):
            lo, hi = row.spans[net]
            for k, used in enumerate(levels):
                if all(lo >= h + TRACK_SPACE or hi <= l - TRACK_SPACE for l, h in used):
                    used.append((lo, hi))
                    row.levels[net] = k
                    break
            else:
                row.levels[net] = len(levels)
                levels.append([(lo, hi)])
        feol = row.diffusion() + BAR_GAP + BAR_H
        base = feol + CH_GAP + TRACK_W // 2
        row.track_y = {net: base + k * TRACK_PITCH for net, k in row.levels.items()}
        stubs = any(column.side == "channel" and column.net not in row.levels for column in row.columns)
        top = base + (len(levels) - 1) * TRACK_PITCH + TRACK_W // 2 if levels else base + 175 * stubs
        row.feol, row.height = feol, max(feol, top)
    return links


def draw_row(canvas, row, spine_x):
    """Tap strip, rail, chains, columns and tracks of a row whose place (row.y) is set."""
    f = Frame(canvas, row.y, row.height, row.down)
    kind = row.kind
    doping, tap_doping = ("nsdm", "psdm") if kind == "n" else ("psdm", "nsdm")
    yd, yt = TAP_H + TAP_GAP, row.diffusion()
    yb = yt + BAR_GAP
    yr = yd - RAIL_DROP
    by_x = {column.x: column for column in row.columns if not column.head}
    for chain in row.chains:
        wf = chain.wf
        cb = yt - wf
        f.box("diff", chain.strip_x[0], cb, chain.xe, yt)
        for at, (gx, gl, _, dummy) in enumerate(chain.gate_x):
            if not dummy:
                f.box("poly", gx, cb - ENDCAP, gx + gl, yb + BAR_H)
                continue
            # dummy: gate tied below the diffusion, by li, to the strips on both sides
            cx, cy = gx + gl // 2, cb - DUMMY_CUT - CUT // 2
            pad = max(gl, CUT + 100)
            f.box("poly", gx, cy, gx + gl, yt + ENDCAP)
            f.box("poly", cx - pad // 2, cy - 165, cx + pad // 2, cy + 165)
            f.square("licon", cx, cy, CUT)
            f.box("npc", cx - 185, cy - 185, cx + 185, cy + 185)
            sides = [chain.strip_x[at] + SD // 2, chain.strip_x[at + 1] + SD // 2]
            f.box("li", sides[0] - 115, cy - 125, sides[1] + 115, cy + 125)
            for side in sides:
                f.box("li", side - 115, cy, side + 115, cb + 200)
        for hx, head, first_gate, last_gate_end, dev, _ in chain.head_x:
            lo = min(first_gate, hx - 185) if head != "over" else first_gate
            hi = max(last_gate_end, hx + 185) if head != "over" else last_gate_end
            f.box("poly", lo, yb, hi, yb + BAR_H)
            hy = yb + BAR_H // 2
            f.square("licon", hx, hy, CUT)
            f.box("npc", hx - 185, yb, hx + 185, yb + BAR_H)
            f.box("li", hx - 165, hy - 125, hx + 165, hy + 125)
            f.square("mcon", hx, hy, CUT)
            for column in row.columns:
                if column.head and column.x == hx:
                    column.y0 = hy
        dummies = {at + side for at, gate in enumerate(chain.gate_x) if gate[3] for side in (0, 1)}
        for j, sx in enumerate(chain.strip_x):
            column = by_x.get(sx + SD // 2)
            if j in dummies:                   # dummy tie at the far end
                lo, hi = cb, yt
            elif column is None:               # shared diffusion only
                continue
            elif column.side == "channel":     # contacts at the metal's end
                lo, hi = max(cb, yt - CONTACT_LEN), yt
            else:
                lo, hi = cb, min(yt, cb + CONTACT_LEN)
            which = None if column is None else "hi" if column.side == "channel" else "lo"
            mcons = contacted_strip(f, False, lo, hi, sx + SD // 2, which)
            if column is not None:
                column.y0 = mcons[0]
    # implants: one doping box, threshold implants by runs
    first, last = row.chains[0].strip_x[0], row.chains[-1].xe
    f.box(doping, first - IMPLANT, yd - IMPLANT, last + IMPLANT, yt + IMPLANT)
    runs = []
    for chain in row.chains:
        thresh = MODELS[chain.model][1]
        if runs and runs[-1][0] == thresh:
            runs[-1][2] = chain.xe
        else:
            runs.append([thresh, chain.strip_x[0], chain.xe])
    for thresh, lo, hi in runs:
        if thresh:
            f.box(thresh, lo - THRESH, yd - THRESH, hi + THRESH, yt + THRESH)
    if row.thick:
        f.box("lvid", first - THRESH, yd - THRESH, last + THRESH, yt + THRESH)
        f.box("hvi", -HVI_MARGIN, -HVI_MARGIN, row.x1 + HVI_MARGIN, yb + BAR_H + HVI_MARGIN)
    # tap strip under the row
    f.box("tap", 0, 0, row.x1, TAP_H)
    f.box(tap_doping, -IMPLANT, -IMPLANT, row.x1 + IMPLANT, TAP_H + IMPLANT)
    contacted_strip(f, True, 0, row.x1, TAP_H // 2)
    # metal1 columns: to tracks, rail or tap
    for column in row.columns:
        x0, x1 = column.x - COL_W // 2, column.x + COL_W // 2
        if column.side == "channel":
            ty = row.track_y.get(column.net)
            top = ty + 175 if ty is not None else yb + BAR_H + CH_GAP + TRACK_W // 2 + 175
            f.box("m1", x0, column.y0 - 160, x1, top)
            if ty is not None:
                f.square("via", column.x, ty, 150)
        elif column.side == "rail":
            f.box("m1", x0, yr - 175, x1, column.y0 + 160)
            f.square("via", column.x, yr, 150)
        else:
            f.box("m1", x0, TAP_H // 2, x1, column.y0 + 160)
    for net, ty in row.track_y.items():
        lo, hi = row.spans[net]
        f.box("m2", lo - TRACK_END, ty - TRACK_W // 2, hi + TRACK_END, ty + TRACK_W // 2)
    if row.rail:
        xs = [column.x for column in row.columns if column.side == "rail"]
        f.box("m2", min(xs) - TRACK_END, yr - TRACK_W // 2, spine_x[row.rail] + 200, yr + TRACK_W // 2)
    row.rail_y = f.y(yr)
    row.tap_y = f.y(TAP_H // 2)
    return f


def via_stack(canvas, x, y):
    """via1 and via2 at (x, y) with their metal2 pad: metal1 to metal3."""
    canvas.square("via", x, y, 150)
    canvas.square("m2", x, y, PAD)
    canvas.square("via2", x, y, 200)


def ring(canvas, outer, width, implant):
    """A ring of tap (with its implant), li and licons, centred in a band width wide inside outer."""
    inset = (width - TAP_H) // 2
    tap = outer.enlarged(-inset, -inset)
    inner = tap.enlarged(-TAP_H, -TAP_H)
    for band, grow in (("tap", 0), (implant, IMPLANT), ("li", -80)):
        o, i = tap.enlarged(grow, grow), inner.enlarged(-grow, -grow)
        for side in (db.Box(o.left, o.bottom, o.right, i.bottom), db.Box(o.left, i.top, o.right, o.top),
                     db.Box(o.left, i.bottom, i.left, i.top), db.Box(i.right, i.bottom, o.right, i.top)):
            canvas.box(band, side.left, side.bottom, side.right, side.top)
    mid = TAP_H // 2
    for lo, hi, across, horizontal in [(tap.left + TAP_H, tap.right - TAP_H, tap.bottom + mid, True),
                                       (tap.left + TAP_H, tap.right - TAP_H, tap.top - mid, True),
                                       (tap.bottom + TAP_H, tap.top - TAP_H, tap.left + mid, False),
                                       (tap.bottom + TAP_H, tap.top - TAP_H, tap.right - mid, False)]:
        for at in cut_row(lo, hi, CUT, 330, 60):
            canvas.square("licon", *((at, across) if horizontal else (across, at)), CUT)
    return tap


def ring_to_spine(canvas, tap, side_y, spine_x):
    """mcons and metal1 along one side of a tap ring, run to a spine."""
    for at in cut_row(tap.left + TAP_H, tap.right - TAP_H, CUT, 190, 75):
        canvas.square("mcon", at, side_y, CUT)
    canvas.box("m1", tap.left + TAP_H, side_y - 160, max(tap.right - TAP_H, spine_x + 200), side_y + 160)
    via_stack(canvas, spine_x, side_y)


def draw_cell(name, cells_dir, out_dir):
    ports, devices = read_subckt(cells_dir / f"{name}.spice", name)
    drawn = len(devices)
    devices = [part for dev in devices for part in parts(dev)]
    if GROUND not in ports:
        fail(f"{name} has no {GROUND} port to tap the substrate")
    if any(dev.kind == "p" and dev.b == GROUND for dev in devices):
        fail(f"{name}: a PMOS with its body on {GROUND}")
    canvas = Canvas()

    # ---- regions, one for each (kind, body); rows of thin, then thick oxide
    groups = {}
    for dev in devices:
        groups.setdefault((dev.kind, dev.b), []).append(dev)
    def region_type(key):
        return "sub" if key == ("n", GROUND) else ("dnw" if key[0] == "n" else "nw")
    order = sorted(groups, key=lambda key: (["sub", "dnw", "nw"].index(region_type(key)), key[1]))
    if any(region_type(key) == "dnw" for key in order) and DNW_TIE not in ports:
        fail(f"{name} needs {DNW_TIE} to tie its deep n-well")
    by_name = {}
    for dev in devices:
        by_name.setdefault(dev.origin or dev.name, []).append(dev)
    rails = {GROUND} | {dev.b for dev in devices} | ({DNW_TIE} if DNW_TIE in ports else set())
    grouped = {}
    for names in MATCHED.get(name, []):
        missing = [n for n in names if n not in by_name]
        if missing:
            print(f"  warning: {name} has no {', '.join(missing)} of a matched group")
        members = [dev for n in names if n in by_name for dev in by_name[n] if dev.name not in grouped]
        for sub in dict.fromkeys((dev.kind, dev.b, dev.thick) for dev in members):
            part = [dev for dev in members if (dev.kind, dev.b, dev.thick) == sub]
            for dev in part:
                grouped[dev.name] = part
    regions = []
    for key in order:
        rows = []
        for thick in (False, True):
            members = [dev for dev in groups[key] if dev.thick == thick]
            if not members:
                continue
            units, done = [], set()
            for dev in members:             # the netlist's order
                if dev.name in grouped and dev.name not in done:
                    part = grouped[dev.name]
                    done.update(d.name for d in part)
                    units.append(Unit(matched_block(part, rails, key[1]), False))
                elif dev.name not in grouped and dev.name not in done:
                    rest = [d for d in members if d.name not in grouped and d.name not in done and d is not dev]
                    chain = chains_of([dev] + rest, rails)[0]
                    done.update(link.dev.name for link in chain.links)
                    units.append(Unit([chain], True))
            rows += wrap(units, key[1], key[0])
        for row in rows:
            row.down = bool(regions)      # first region up, the others down
        regions.append((region_type(key), rows))
    all_rows = [row for _, rows in regions for row in rows]
    for row in all_rows:
        choose_rail(row, rails)

    # ---- spines: supplies and bodies only; order and mirror the chains, then links and tracks
    bodies = [row.body for row in all_rows] + ([DNW_TIE] if any(kind == "dnw" for kind, _ in regions) else [])
    used = {net for row in all_rows for chain in row.chains for net in chain.strips() + [l.dev.g for l in chain.links]}
    spine_nets = [net for net in dict.fromkeys(list(ports) + bodies) if net in rails and (net in used or net in bodies or net == GROUND)]
    arrange(all_rows, ports, set(spine_nets))
    widest = max(row.x1 for row in all_rows)
    margin_x = max({"sub": HVI_MARGIN, "nw": WELL_MARGIN, "dnw": HOLE_MARGIN + DNW_IN + DNW_OUT}[kind] for kind, _ in regions)
    spine_x = {net: widest + margin_x + SPINE_GAP + k * SPINE_PITCH for k, net in enumerate(spine_nets)}
    links = route(all_rows, set(spine_nets), spine_x)
    reach = {net: [] for net in spine_nets}

    # ---- rows, region by region, bottom to top: wells clear of each other, facing channels apart
    y, previous = 0, None
    for kind, rows in regions:
        margin = {"sub": 0, "nw": WELL_MARGIN, "dnw": HOLE_MARGIN + DNW_IN + DNW_OUT}[kind]
        for at, row in enumerate(rows):
            under = row.height - row.feol if row.down else 0       # channel below
            if at == 0 and previous:
                gap = GAP_DNW_NW if {previous[0], kind} == {"dnw", "nw"} else GAP_DNW_DNW if previous[0] == kind == "dnw" else GAP_REGION
                row.y = max(previous[1] + gap + margin - under, previous[2] + TRACK_SPACE)
            elif at:
                before = rows[at - 1]
                row.y = before.y + before.height + ROW_GAP
                if row.thick and before.thick:
                    row.y = max(row.y, before.feol_span()[1] + 2 * HVI_MARGIN + HVI_SPACE - under)
            else:
                row.y = 0
        feol = [row.feol_span() for row in rows]
        previous = (kind, max(hi for _, hi in feol) + margin, rows[-1].y + rows[-1].height)
    rings, frames = [], []
    for index, (kind, rows) in enumerate(regions):
        mark = canvas.mark()
        for row in rows:
            frames.append(draw_row(canvas, row, spine_x))
        feol = canvas.bbox("tap", "diff", "poly", since=mark)
        if kind == "nw":
            outer = feol.enlarged(WELL_MARGIN, WELL_MARGIN)
            canvas.box("nwell", outer.left, outer.bottom, outer.right, outer.top)
        elif kind == "dnw":
            hole = feol.enlarged(HOLE_MARGIN, HOLE_MARGIN)
            dnw = hole.enlarged(DNW_IN, DNW_IN)
            outer = dnw.enlarged(DNW_OUT, DNW_OUT)
            canvas.box("dnwell", dnw.left, dnw.bottom, dnw.right, dnw.top)
            for side in (db.Box(outer.left, outer.bottom, outer.right, hole.bottom), db.Box(outer.left, hole.top, outer.right, outer.top),
                         db.Box(outer.left, hole.bottom, hole.left, hole.top), db.Box(hole.right, hole.bottom, outer.right, hole.top)):
                canvas.box("nwell", side.left, side.bottom, side.right, side.top)
            rings.append((ring(canvas, outer, DNW_IN + DNW_OUT, "nsdm"), index > 0))

    # ---- metal: track ends at spines, tap strips, rails, rings
    for row in all_rows:
        for net, ty in row.track_y.items():
            if net in spine_x:
                gy = row.y + (row.height - ty if row.down else ty)
                canvas.square("via2", spine_x[net], gy, 200)
                reach[net].append(gy)
        if row.rail:
            canvas.square("via2", spine_x[row.rail], row.rail_y, 200)
            reach[row.rail].append(row.rail_y)
        ty = row.tap_y
        canvas.box("m1", 0, ty - 160, spine_x[row.body] + 200, ty + 160)
        via_stack(canvas, spine_x[row.body], ty)
        reach[row.body].append(ty)
    for tap, top in rings:               # far side: no column crosses it
        side_y = tap.top - TAP_H // 2 if top else tap.bottom + TAP_H // 2
        ring_to_spine(canvas, tap, side_y, spine_x[DNW_TIE])
        reach[DNW_TIE].append(side_y)

    # ---- links across rows
    ends = {}
    for net, x in links.items():
        ys = []
        for row in all_rows:
            if net in row.track_y:
                ty = row.track_y[net]
                gy = row.y + (row.height - ty if row.down else ty)
                canvas.square("via2", x, gy, 200)
                ys.append(gy)
        canvas.box("m3", x - LINK_W // 2, min(ys) - 165, x + LINK_W // 2, max(ys) + 165)
        ends[net] = (x, snap((min(ys) + max(ys)) / 2))

    # ---- substrate guard ring on VSS, around everything
    inside = canvas.bbox("nwell", "dnwell", "tap", "diff", "poly", "m1", "m2", "m3", "hvi")
    inside += db.Point(spine_x[spine_nets[-1]] + SPINE_W, inside.bottom)
    tap = ring(canvas, inside.enlarged(GUARD_MARGIN + TAP_H, GUARD_MARGIN + TAP_H), TAP_H, "psdm")
    ring_to_spine(canvas, tap, tap.bottom + TAP_H // 2, spine_x[GROUND])
    reach[GROUND].append(tap.bottom + TAP_H // 2)

    # ---- spines and port labels: on the spine, else the link, the track or the column
    for net in spine_nets:
        ys = reach[net] or [inside.center().y]
        lo, hi = min(ys), max(ys)
        hi = max(hi, lo + 2000)
        sx = spine_x[net]
        canvas.box("m3", sx - SPINE_W // 2, lo - 250, sx + SPINE_W // 2, hi + 250)
        if net in ports:
            ly = snap((lo + hi) / 2) if net != GROUND else snap(lo + 1000)
            canvas.label("m3", net, sx, ly, SPINE_W)
    for net in ports:
        if net in spine_x:
            continue
        if net in ends:
            canvas.label("m3", net, *ends[net], LINK_W)
            continue
        row = next((row for row in all_rows if net in row.track_y), None)
        if row:
            lo, hi = row.spans[net]
            ty = row.track_y[net]
            canvas.label("m2", net, snap((lo + hi) / 2), row.y + (row.height - ty if row.down else ty), TRACK_W)
            continue
        found = [(row, frame, column) for row, frame in zip(all_rows, frames) for column in row.columns if column.net == net]
        if not found:
            fail(f"{name}: port {net} meets no device")
        row, frame, column = found[0]
        canvas.label("m1", net, column.x, frame.y(row.feol + CH_GAP + TRACK_W // 2), COL_W)

    box = canvas.write(name, out_dir / f"{name}.gds")
    shared = sum(len([link for link in chain.links if not link.dummy]) - 1 for row in all_rows for chain in row.chains)
    return box, drawn, shared, all_rows, links


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--cells", type=Path, default=ROOT / "cells", help="folder of CELL.spice")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "gds", help="folder for CELL.gds")
    parser.add_argument("--match", action="append", default=[], metavar="CELL:X1,X2",
                        help="one more matched group (for other netlists)")
    parser.add_argument("names", nargs="*", default=CELLS)
    args = parser.parse_args()
    for text in args.match:
        cell, _, names = text.partition(":")
        MATCHED.setdefault(cell, []).append(tuple(names.split(",")))
    for name in args.names:
        box, count, shared, _, _ = draw_cell(name, args.cells, args.out)
        print(f"{name}: {count} devices, {shared} shared diffusions, {box.width() / 1000:.2f} x "
              f"{box.height() / 1000:.2f} um, {box.width() * box.height() / 1e6:.0f} um2 -> {args.out / (name + '.gds')}")


if __name__ == "__main__":
    main()
