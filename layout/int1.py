#!/usr/bin/env python3
# Draws int1 from its schematic: $PYTHON_EXE layout/int1.py build/gds/int1.gds
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent

# LAYERS
LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44),
    "m2": (69, 20), "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
}
LABEL = (71, 5)
PIN = (71, 16)

# RULES (nm)
STRIP = 360          # source or drain strip between gates, licon centred
ENDCAP = 130
BAR_GAP = 300        # diffusion edge to gate bar
BAR = 400            # gate bar height, holds one licon
TRACK = 500          # channel track pitch
SPINE = 800          # spine pitch
STUB = 290           # met1 stub width, 60 past each mcon
IMPLANT = 180        # implant and lvtn enclosure of diffusion
WELL = 400           # nwell enclosure of p diffusion and n tap
DIFF_GAP = 800       # diffusion break between units that share no strip, clears the implants
UNIT_CAP = 15660     # unit MIM cap, 0.5 pF
CAP_GAP_X = 3100     # column gap of the array, holds the exits
CAP_GAP_Y = 2200
PLATE = 700          # met3 plate beyond capm
BUS = 1000           # bus pitch above and below the array
BUS_SUM = 1500       # bus pitch beside a summing node


def snap(value):
    return int(round(value / 5.0)) * 5


# SCHEMATIC
TRANSPARENT = {"int1_network"}


def read_subckts(paths):
    subckts = {}
    for path in paths:
        lines = []
        for raw in Path(path).read_text().splitlines():
            line = raw.split(";")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line.strip() and not line.lstrip().startswith("*"):
                lines.append(line)
        name = None
        for line in lines:
            words = line.split()
            if words[0].lower() == ".subckt":
                name = words[1]
                subckts[name] = {"ports": [w for w in words[2:] if "=" not in w], "lines": []}
            elif words[0].lower().startswith(".ends"):
                name = None
            elif name:
                subckts[name]["lines"].append(words)
    return subckts


def flatten(subckts, name, prefix="", nets=None):
    """Kit devices of one subcircuit, with hierarchical names and nets."""
    body = subckts[name]
    nets = nets or {port: port for port in body["ports"]}
    local = lambda net: nets.get(net, prefix + net if prefix else net)
    devices = []
    for words in body["lines"]:
        if not words[0].upper().startswith("X"):
            raise SystemExit(f"int1.py: {name} holds {words[0]}, which has no layout (an ideal element)")
        pins = [w for w in words[1:] if "=" not in w]
        params = {k.lower(): v for k, v in (w.split("=", 1) for w in words[1:] if "=" in w)}
        cell = pins[-1]
        if cell.startswith("sky130_fd_pr__"):
            device = {"name": prefix + words[0], "model": cell[len("sky130_fd_pr__"):],
                      "nets": [local(n) for n in pins[:-1]],
                      "w": float(params["w"]), "l": float(params["l"]), "m": int(params.get("m", 1))}
            devices.append(device)
        else:
            inner = dict(zip(subckts[cell]["ports"], [local(n) for n in pins[:-1]]))
            # The network's devices and nets keep int1's own names, which the drawing looks up.
            below = prefix if cell in TRANSPARENT else prefix + words[0].lower() + "_"
            devices += flatten(subckts, cell, below, inner)
    return devices


# DRAWING
class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {key: layout.layer(*value) for key, value in LAYER.items()}

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.cell.shapes(self.index[layer]).insert(db.Box(x1, y1, x2, y2))

    def cut(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via1(self, x, y):
        self.cut("via1", x, y, 150)
        self.box("m1", x - 160, y - 160, x + 160, y + 160)
        self.box("m2", x - 160, y - 160, x + 160, y + 160)

    def via2(self, x, y):
        self.cut("via2", x, y, 200)
        self.box("m2", x - 185, y - 185, x + 185, y + 185)
        self.box("m3", x - 250, y - 250, x + 250, y + 250)

    def via3(self, x, y):
        self.cut("via3", x, y, 200)
        self.box("m3", x - 250, y - 250, x + 250, y + 250)
        self.box("m4", x - 250, y - 250, x + 250, y + 250)

    def label(self, net, x, y):
        layer = self.layout.layer(*LABEL)
        self.cell.shapes(layer).insert(db.Text(net, db.Trans(db.Point(snap(x), snap(y)))))
        self.cell.shapes(self.layout.layer(*PIN)).insert(db.Box(snap(x) - 150, snap(y) - 150, snap(x) + 150, snap(y) + 150))


def contacts(y1, y2, pitch, size):
    """Centres of a column of cuts between y1 and y2."""
    count = max(1, int((y2 - y1 - size) // pitch) + 1)
    span = (count - 1) * pitch
    return [snap((y1 + y2) / 2 - span / 2 + k * pitch) for k in range(count)]


# DEVICE ROWS
# A group is a run of fingers of one type in one diffusion row. Each finger is
# (device, left net, gate net, right net). Neighbouring fingers share a strip where the nets meet.
class Row:
    """Fingers drawn left to right with their gate bars below and strips reaching up."""

    def __init__(self, canvas, kind, x0, y0):
        self.canvas, self.kind = canvas, kind
        self.x = x0
        self.y0 = y0
        self.strips = []     # (x centre, net, top of diffusion)
        self.gates = []      # (x centre, net)
        self.taps = []       # (x centre, net)
        self.extent = [x0, y0, x0, y0]
        self.last = None     # right net and width of the last finger drawn

    def grow(self, x1, y1, x2, y2):
        self.extent = [min(self.extent[0], x1), min(self.extent[1], y1),
                       max(self.extent[2], x2), max(self.extent[3], y2)]

    def tap(self, net):
        c = self.canvas
        if self.strips:
            self.x += DIFF_GAP
        x1, x2 = self.x, self.x + 500
        top = self.y0 + 1000
        c.box("tap", x1, self.y0, x2, top)
        c.box("nsdm" if self.kind == "p" else "psdm", x1 - IMPLANT, self.y0 - IMPLANT, x2 + IMPLANT, top + IMPLANT)
        xc = (x1 + x2) / 2
        for y in contacts(self.y0 + 100, top - 100, 380, 170):
            c.cut("licon", xc, y, 170)
            c.cut("mcon", xc, y, 170)
        c.box("li", xc - 85, self.y0 + 20, xc + 85, top - 20)
        self.strips.append((xc, net, top))
        self.grow(x1, self.y0, x2, top)
        self.x = x2
        self.last = None
        return x1

    def unit(self, fingers, width, lvt=False):
        c = self.canvas
        device = fingers[0][0]
        w = snap(width * 1000)
        length = snap(device["l"] * 1000)
        first_net = fingers[0][1]
        # a lone short finger gets a bar wider than itself, so it shares no strip
        narrow = len(fingers) == 1 and length < 330
        shared = self.last is not None and self.last == (first_net, w, length, lvt) and not narrow
        if not shared:
            if self.strips:
                self.x += DIFF_GAP + (200 if narrow else 0)
            self.strip(first_net, w)
        x_start = self.x - STRIP
        gate_left = self.x
        for _, left, gate, right in fingers:
            c.box("poly", self.x, self.y0 - BAR_GAP - BAR, self.x + length, self.y0 + w + ENDCAP)
            self.x += length
            self.strip(right, w)
        gate_right = self.x - STRIP
        # gate bar with its contact, wide enough for the licon
        middle = (gate_left + gate_right) / 2
        half = max((gate_right - gate_left) / 2, 165)
        bar_y1, bar_y2 = self.y0 - BAR_GAP - BAR, self.y0 - BAR_GAP
        c.box("poly", middle - half, bar_y1, middle + half, bar_y2)
        c.cut("licon", middle, (bar_y1 + bar_y2) / 2, 170)
        c.box("npc", middle - 185, bar_y1 - 100, middle + 185, bar_y2 + 100)
        c.box("li", middle - 85, bar_y1 + 20, middle + 85, bar_y2 - 20)
        c.cut("mcon", middle, (bar_y1 + bar_y2) / 2, 170)
        self.gates.append((middle, fingers[0][2]))
        # diffusion, implant and threshold layers
        c.box("diff", x_start, self.y0, self.x, self.y0 + w)
        implant = "nsdm" if self.kind == "n" else "psdm"
        c.box(implant, x_start - IMPLANT, self.y0 - IMPLANT, self.x + IMPLANT, self.y0 + w + IMPLANT)
        if lvt:
            c.box("lvtn", x_start - IMPLANT, self.y0 - IMPLANT, self.x + IMPLANT, self.y0 + w + IMPLANT)
        self.grow(x_start, bar_y1 - 100, self.x, self.y0 + w + ENDCAP)
        self.last = None if narrow else (fingers[-1][3], w, length, lvt)
        if narrow:
            self.x += 200

    def strip(self, net, w):
        c = self.canvas
        xc = self.x + STRIP / 2
        if w >= 360:
            ys = contacts(self.y0 + 60, self.y0 + w - 60, 380, 170)
        else:
            ys = [self.y0 + w / 2]
        for y in ys:
            c.cut("licon", xc, y, 170)
            c.cut("mcon", xc, y, 170)
        c.box("li", xc - 85, min(ys) - 165, xc + 85, max(ys) + 165)
        self.strips.append((xc, net, self.y0 + w))
        self.x += STRIP


# CHANNELS AND SPINES
class Board:
    """Rows stacked upwards from y = 0, each with a gate channel below and a strip channel above.
    Every net that leaves a channel, or is a port or a capacitor plate, gets a met4 spine to the right,
    or a short one beside the rows of the bootstrapped switches if only those rows hold it."""

    def __init__(self, canvas):
        self.top = canvas
        self.y = 0
        self.channels = []   # (row index, stubs as (x, y, net), net -> track y)
        self.rows = []       # (cell, width)
        self.right = 0

    def add_row(self, kind, groups):
        """groups: list of (body net, list of (fingers, width, lvt) units). Each row is drawn in a
        cell of its own, so that center() can put every row on one axis."""
        layout = self.top.layout
        self.canvas = Canvas(layout, layout.create_cell(f"row{len(self.rows)}"))
        gate_nets = sorted({unit[0][0][2] for group in groups for unit in group[1]})
        gate_bottom = self.y
        gate_top = gate_bottom + TRACK * (len(gate_nets) + 1)
        y0 = gate_top + 1800
        self.rows_y0 = y0 + 1000          # top of the end taps
        row = Row(self.canvas, kind, 0, y0)
        wells = []
        for body, unit_list in groups:
            start = row.x if not row.strips else row.x + (2600 if kind == "p" else 0)
            row.x = start
            row.last = None
            left = row.tap(body)
            for fingers, width, lvt in unit_list:
                row.unit(fingers, width, lvt)
            right = row.tap(body)
            self.tap_strip(kind, left, right + 500, y0)
            wells.append((left, right + 500))
        top = max(t for _, _, t in row.strips)
        if top - y0 > 10000:
            # tall fingers get a second tap above, to stay within 15 um of one
            for start, end in wells:
                self.tap_strip(kind, start, end, top + ENDCAP + 1750, upper=True)
            row.grow(0, y0, 0, top + ENDCAP + 740)
        for start, end in wells:
            if kind == "p":
                self.canvas.box("nwell", start - WELL, y0 - 1450 - WELL, end + WELL, row.extent[3] + WELL)
        strip_bottom = row.extent[3] + 600
        strip_nets = sorted({net for _, net, _ in row.strips})
        gate_tracks = {net: gate_bottom + TRACK * (k + 1) for k, net in enumerate(gate_nets)}
        strip_tracks = {net: strip_bottom + TRACK * (k + 1) for k, net in enumerate(strip_nets)}
        c = self.canvas
        for x, net in row.gates:
            y = gate_tracks[net]
            bar_mid = y0 - BAR_GAP - BAR / 2
            c.box("m1", x - STUB / 2, y - 160, x + STUB / 2, bar_mid + 145)
            c.via1(x, y)
        for x, net, _ in row.strips:
            y = strip_tracks[net]
            c.box("m1", x - STUB / 2, y0 - 20, x + STUB / 2, y + 160)
            c.via1(x, y)
        index = len(self.rows)
        self.channels.append((index, [(x, gate_tracks[n], n) for x, n in row.gates], gate_tracks))
        self.channels.append((index, [(x, strip_tracks[n], n) for x, n, _ in row.strips], strip_tracks))
        self.y = strip_bottom + TRACK * (len(strip_nets) + 1)
        self.rows.append((self.canvas.cell, row.x))
        self.canvas = self.top
        return row

    def center(self):
        """Places every row on the axis of the widest, so the P and N halves mirror about it."""
        widest = max(width for _, width in self.rows)
        shifts = [snap((widest - width) / 2) for _, width in self.rows]
        self.ends = [shift + width for shift, (_, width) in zip(shifts, self.rows)]
        self.starts = shifts
        for (cell, _), dx in zip(self.rows, shifts):
            self.top.cell.insert(db.CellInstArray(cell.cell_index(), db.Trans(dx, 0)))
        self.channels = [(index, [(x + shifts[index], y, n) for x, y, n in stubs], tracks)
                         for index, stubs, tracks in self.channels]
        self.right = widest
        return widest / 2

    def tap_strip(self, kind, x1, x2, y0, upper=False):
        """Tap along the group below its gate bars (or above its fingers), joined to the end
        taps, so that every diffusion lies within a few um of a tap."""
        c = self.canvas
        y1, y2 = y0 - 1450, y0 - 1010
        joins = (y2, self.rows_y0) if upper else (y1, y0)
        c.box("tap", x1, y1, x2, y2)
        for x in (x1, x2 - 500):
            c.box("tap", x, min(joins), x + 500, max(joins))
        c.box("nsdm" if kind == "p" else "psdm", x1 - IMPLANT, y1 - IMPLANT, x2 + IMPLANT, y2 + IMPLANT)
        for x in (x1, x2 - 500):
            c.box("nsdm" if kind == "p" else "psdm", x - IMPLANT, min(joins) - IMPLANT, x + 500 + IMPLANT, max(joins) + IMPLANT)
        xs = contacts(x1 + 100, x2 - 100, 2000, 170)
        for x in xs:
            c.cut("licon", x, (y1 + y2) / 2, 170)
        c.box("li", min(xs) - 165, (y1 + y2) / 2 - 85, max(xs) + 165, (y1 + y2) / 2 + 85)

    def spines(self, spine_nets, deep, zones, local_rows, cap_nets):
        """x of every spine: the listed nets, then each net that more than one channel holds.
        Spines of the nets in deep reach down into the array's bus band, so they keep out of zones,
        where the array's exits rise. A net held only by the rows in local_rows gets a short spine
        just beside those rows instead, on the side where most of its stubs are."""
        count = {}
        rows_of = {}
        for index, stubs, tracks in self.channels:
            for net in tracks:
                count[net] = count.get(net, 0) + 1
                rows_of.setdefault(net, set()).add(index)
        spines = list(spine_nets)
        spines += sorted(n for n in count if count[n] > 1 and n not in spines)
        local = [n for n in spines if n in rows_of and rows_of[n] <= set(local_rows) and
                 (count[n] > 1 or n in cap_nets)]
        found = {}
        stubs_x = {}
        for _, stubs, _ in self.channels:
            for x, _, net in stubs:
                stubs_x.setdefault(net, []).append(x)
        left = [n for n in local if sum(stubs_x[n]) / len(stubs_x[n]) < self.right / 2]
        x = max(self.ends[k] for k in local_rows) + 2000
        for net in local:
            if net not in left:
                found[net] = x
                x += SPINE
        x = min(self.starts[k] for k in local_rows) - 2000
        for net in reversed(left):
            found[net] = x
            x -= SPINE
        self.left_spines = [found[net] for net in left]
        spines = [n for n in spines if n not in local]
        x = self.right + 3000
        for net in spines:
            while net in deep and any(x1 <= x <= x2 for x1, x2 in zones):
                x += 100
            found[net] = x
            x += SPINE
        return found

    def wire(self, spine_x, extra):
        """Tracks in met2, spines in met4, joined by stacked vias. extra: net -> list of y where a
        met3 feeder reaches the spine from the right."""
        c = self.canvas
        reach = {net: [] for net in spine_x}
        for _, stubs, tracks in self.channels:
            for net, y in tracks.items():
                xs = [x for x, _, n in stubs if n == net]
                low, high = min(xs) - 160, max(xs) + 160
                if net in spine_x:
                    x2 = spine_x[net]
                    c.via2(x2, y)
                    c.via3(x2, y)
                    reach[net].append(y)
                    low, high = min(low, x2 - 100), max(high, x2 + 100)
                c.box("m2", low, y - 100, high, y + 100)
        for net, ys in extra.items():
            reach[net] += ys
            for y in ys:
                c.via3(spine_x[net], y)
        for net, ys in reach.items():
            x = spine_x[net]
            if not ys:
                ys += [self.y - 2000, self.y]      # a port with nothing inside int1
            c.box("m4", x - 200, min(ys) - 500, x + 200, max(ys) + 500)
        return reach


# CAPACITORS
def capacitor(canvas, x, y, width, height):
    """One MIM plate pair: capm at (x, y), met3 plate around it, met4 over it with via3s.
    Returns the met4 and met3 boxes."""
    c = canvas
    c.box("capm", x, y, x + width, y + height)
    c.box("m3", x - PLATE, y - PLATE, x + width + PLATE, y + height + PLATE)
    c.box("m4", x, y, x + width, y + height)
    for vx in contacts(x + 500, x + width - 500, 1500, 200):
        for vy in contacts(y + 500, y + height - 500, 1500, 200):
            c.cut("via3", vx, vy, 200)


def cap_array(canvas, x0, y0, kinds):
    """Common-centroid array of unit caps with a ring of shorted dummies. kinds maps a letter to
    (top net, bottom net). Returns the exits as (half, net) -> list of x, and the y where they end."""
    c = canvas
    top_half = "ABABCDABAB"
    swap = {"A": "B", "B": "A", "C": "D", "D": "C"}
    bottom_half = "".join(swap[k] for k in top_half)
    columns = len(top_half)
    pitch_x = UNIT_CAP + CAP_GAP_X
    pitch_y = UNIT_CAP + CAP_GAP_Y
    ends = {}

    # ring of dummies, both plates joined by a via3 on the plate's outer side
    rows = 6
    for row in range(rows):
        for col in range(columns + 2):
            if 0 < row < rows - 1 and 0 < col < columns + 1:
                continue
            x = x0 + col * pitch_x
            y = y0 - row * pitch_y
            capacitor(c, x, y, UNIT_CAP, UNIT_CAP)
            outer_y = y + UNIT_CAP + PLATE / 2 if row == 0 else y - PLATE / 2
            c.via3(x + UNIT_CAP / 2, outer_y)
            c.box("m4", x + UNIT_CAP / 2 - 250, min(outer_y, y + UNIT_CAP / 2), x + UNIT_CAP / 2 + 250,
                  max(outer_y, y + UNIT_CAP / 2))

    # the ring is one VSS plate in met3, under the exits that leave in met4
    left, right = x0 - PLATE, x0 + (columns + 1) * pitch_x + UNIT_CAP + PLATE
    y_top, y_bottom = y0 + UNIT_CAP + PLATE, y0 - (rows - 1) * pitch_y - PLATE
    c.box("m3", left, y0 - PLATE, right, y_top)
    c.box("m3", left, y_bottom, right, y_bottom + UNIT_CAP + 2 * PLATE)
    c.box("m3", left, y_bottom, left + UNIT_CAP + 2 * PLATE, y_top)
    c.box("m3", right - UNIT_CAP - 2 * PLATE, y_bottom, right, y_top)

    # active columns, two units a half
    for half, pattern in (("top", top_half), ("bottom", bottom_half)):
        for col, kind in enumerate(pattern):
            top_net, bottom_net = kinds[kind]
            x = x0 + (col + 1) * pitch_x
            first = 1 if half == "top" else 3
            y_high = y0 - first * pitch_y + UNIT_CAP
            y_low = y0 - (first + 1) * pitch_y
            for k in range(2):
                capacitor(c, x, y_low + k * pitch_y, UNIT_CAP, UNIT_CAP)
            # one plate and one top strip for the pair
            c.box("m3", x - PLATE, y_low - PLATE, x + UNIT_CAP + PLATE, y_high + PLATE)
            c.box("m4", x, y_low, x + UNIT_CAP, y_high)
            x_top = x + UNIT_CAP + 600
            x_bottom = x + UNIT_CAP + 1400
            if half == "top":
                y_reach, y_join = y0 + UNIT_CAP + PLATE + 2000, y_high - 800
            else:
                y_reach, y_join = y0 - 5 * pitch_y - PLATE - 2000, y_low + 800
            c.box("m4", x, y_join - 300, x_top + 200, y_join + 300)
            c.box("m4", x_top - 200, min(y_join, y_reach), x_top + 200, max(y_join, y_reach))
            y_plate = y_join - 2000 if half == "top" else y_join + 2000
            c.box("m3", x + UNIT_CAP, y_plate - 400, x_bottom + 250, y_plate + 400)
            c.via3(x_bottom, y_plate)
            c.box("m4", x_bottom - 200, min(y_plate, y_reach), x_bottom + 200, max(y_plate, y_reach))
            ends.setdefault((half, top_net), []).append(x_top)
            ends.setdefault((half, bottom_net), []).append(x_bottom)
    return ends, y0 + UNIT_CAP + PLATE + 2000, y0 - 5 * pitch_y - PLATE - 2000


def bus_offsets(order):
    offsets, y = {}, 0
    for k, net in enumerate(order):
        if k:
            y += BUS_SUM if {net, order[k - 1]} & {"SUMP", "SUMN"} else BUS
        offsets[net] = y
    return offsets


def buses(canvas, ends, order, y_start, direction, reach_x):
    """m3 buses from the array's exits, one a net, each reaching from its exits to reach_x (a spine
    or a return line). Returns net -> bus y."""
    c = canvas
    found = {}
    for net, offset in bus_offsets(order).items():
        if net not in ends:
            continue
        y = y_start + direction * offset
        xs = ends[net]
        for x in xs:
            c.via3(x, y)
            c.box("m4", x - 200, min(y, y_start), x + 200, max(y, y_start))
        xs = xs + reach_x[net]
        c.box("m3", min(xs) - 250, y - 250, max(xs) + 250, y + 250)
        found[net] = y
    return found


# PLACEMENT
# Rows from the bottom up. Each group is one well or one stretch of substrate: its body net and
# a list of runs. A run is (devices by letter, pattern, finger counts where they differ from m,
# dummy net or None); each letter of the pattern places the next two fingers of its device, and
# a run with a dummy net gets a dummy finger at each end.


def plan(devices):
    named = {d["name"]: d for d in devices}
    rows = []

    def solo(name, count=None):
        return ({"A": name}, "A" * 64, {name: count} if count else {}, None)     # every finger of one device

    # top-plate and reference switches around the input chopper, next to the array
    chopper = {"A": "xota_XMXIP1", "B": "xota_XMXIN1", "C": "xota_XMXIP2", "D": "xota_XMXIN2"}
    rows.append(("p", [("VDD", [solo("XMRPP", 2), solo("XMTCP", 2), solo("XMTSP", 2),
                                (chopper, "ADDABCCBCBBCDAADADDABCCB", {n: 12 for n in chopper.values()}, "VDD"),
                                solo("XMTSN", 2), solo("XMTCN", 2), solo("XMRNP", 2)])]))

    # input pair, common-centroid
    pair = {"A": "xota_XMIP", "B": "xota_XMIN"}
    rows.append(("n", [("VSS", [(pair, "ABBA" * 8, {}, "VSS")])]))

    # NMOS cascodes between the halves of the sink chopper, plate and common-mode switches outside
    sink_chopper = {"A": "xota_XMXKP1", "B": "xota_XMXKN1", "C": "xota_XMXKP2", "D": "xota_XMXKN2"}
    counts = {n: 4 for n in sink_chopper.values()}
    rows.append(("n", [("VSS", [solo("XMRPN")] + [solo(f"xota_XMS{k}N") for k in (1, 2, 3, 4)]
                        + [(sink_chopper, "ADDA", counts, "VSS"),
                           ({"A": "xota_XMKP", "B": "xota_XMKN"}, "ABBA" * 64, {}, "VSS"),
                           (sink_chopper, "BCCB", counts, "VSS")]
                        + [solo(f"xota_XMS{k}N") for k in (8, 7, 6, 5)] + [solo("XMRNN")])]))

    # sinks and tail, one finger a schematic unit, because the mirrors rely on equal unit widths.
    # The tail rows go without dummies, so that they are no wider than the sink rows.
    sinks = {"A": "xota_XMFP", "B": "xota_XMFN", "C": "xota_XMDP", "D": "xota_XMDN"}
    for pattern in ("ACDCDB", "BDCDCA", "ABABAB"):
        rows.append(("n", [("VSS", [(sinks, pattern, {}, "VSS")])]))
    for _ in range(4):
        rows.append(("n", [("VSS", [({"A": "xota_XMT"}, "A" * 7, {}, None)])]))

    # folding sources, folding chopper and PMOS cascodes
    sources = {"A": "xota_XMSP", "B": "xota_XMSN"}
    for pattern in ("ABBAABBABAABBAAB", "ABBAABBABAABBAAB", "ABBAABBAABBAAB"):
        rows.append(("p", [("VDD", [(sources, pattern, {}, "VDD")])]))
    fold_chopper = {"A": "xota_XMXFP1", "B": "xota_XMXFN1", "C": "xota_XMXFP2", "D": "xota_XMXFN2"}
    counts = {n: 8 for n in fold_chopper.values()}
    rows.append(("p", [("VDD", [solo(f"xota_XMS{k}P") for k in (1, 2, 3, 4)]
                        + [(fold_chopper, "ADDABCCB", counts, "VDD"),
                           ({"A": "xota_XMCP", "B": "xota_XMCN"}, "ABBA" * 64, {}, "VDD"),
                           (fold_chopper, "ADDABCCB", counts, "VDD")]
                        + [solo(f"xota_XMS{k}P") for k in (8, 7, 6, 5)])]))

    # bootstrapped switches, VINP's on the left, VINN's mirrored on the right, the short between
    inner = ("XMS", "XMC", "XMK", "XMD", "XMB", "XMY", "XMZ", "XMI")
    rows.append(("n", [("VSS", [solo(f"xsip_{n}") for n in inner] + [solo(f"xshort_{n}") for n in inner]
                        + [solo(f"xsin_{n}") for n in reversed(inner)])]))
    rows.append(("p", [("xsip_CP", [solo("xsip_XMP"), solo("xsip_XMT")]),
                       ("VDD", [solo("xsip_XMU"), solo("xsip_XMJ"), solo("xshort_XMU"), solo("xshort_XMJ"),
                                solo("xsin_XMJ"), solo("xsin_XMU")]),
                       ("xshort_CP", [solo("xshort_XMP"), solo("xshort_XMT")]),
                       ("xsin_CP", [solo("xsin_XMT"), solo("xsin_XMP")])]))
    return named, rows


def fingers_of(device, count):
    """Finger count and finger width (um) of a device: one finger a schematic unit."""
    if count:
        return count, device["w"] * device["m"] / count
    return device["m"], device["w"]


def lay_rows(board, devices):
    named, rows = plan(devices)
    pools = {}      # device name -> fingers still to place
    used = set()
    for kind, groups in rows:
        drawn = []
        for body, runs in groups:
            units_out = []
            for letters, pattern, counts, dummy in runs:
                for name in letters.values():
                    if name not in pools:
                        device = named[name]
                        count, width = fingers_of(device, counts.get(name))
                        pools[name] = [count, width]
                run = []
                for letter in pattern:
                    name = letters[letter]
                    left = pools[name][0]
                    if left == 0:
                        continue
                    take = min(2, left)
                    pools[name][0] -= take
                    device = named[name]
                    drain, gate, source = device["nets"][:3]
                    fingers = [(device, source, gate, drain), (device, drain, gate, source)][:take]
                    run.append((fingers, pools[name][1], device["model"].endswith("lvt")))
                    used.add(name)
                if dummy and run:
                    model = run[0][0][0][0]
                    ghost = dict(model, name="dummy", nets=[dummy, dummy, dummy, dummy])
                    end = ([(ghost, dummy, dummy, dummy)], run[0][1], run[0][2])
                    run = [end] + run + [end]
                units_out += run
            drawn.append((body, units_out))
        board.add_row(kind, drawn)
    left = {name: count for name, (count, _) in pools.items() if count}
    missing = [d["name"] for d in devices if d["model"].startswith(("nfet", "pfet")) and d["name"] not in used]
    if left or missing:
        raise SystemExit(f"int1.py: devices not placed: {sorted(missing)}, fingers left over: {left}")


# SMALL CAPACITORS
class Feeders:
    """met3 feeders from the small caps to their spines, kept clear of every other net's met3."""

    def __init__(self, canvas):
        self.canvas = canvas
        self.taken = []      # (net, x1, y1, x2, y2)

    def hold(self, net, x1, y1, x2, y2):
        self.taken.append((net, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def clear(self, net, x1, x2, y):
        """No other net within spacing, and no piece of its own net close enough to leave a notch."""
        for n, *b in self.taken:
            apart = b[2] + 300 <= x1 - 250 or x2 + 250 <= b[0] - 300 or b[3] + 300 <= y - 250 or y + 250 <= b[1] - 300
            if n != net and not apart:
                return False
            covers = b[1] <= y - 250 and y + 250 <= b[3] and b[3] - b[1] > 1000
            if n == net and not apart and not covers and (b[1] + b[3]) / 2 != y:
                return False
        return True

    def find(self, net, x1, x2, y_low, y_high):
        """A free y between y_low and y_high for a feeder from x1 to x2, nearest the middle."""
        middle = (y_low + y_high) / 2
        for step in range(0, int((y_high - y_low) / 2) + 1, 50):
            for y in (middle + step, middle - step):
                if self.clear(net, x1, x2, snap(y)):
                    return snap(y)
        return None

    def draw(self, net, x1, x2, y):
        self.canvas.box("m3", x1 - 250, y - 250, x2 + 250, y + 250)
        self.hold(net, x1, y - 250, x2, y + 250)


def small_caps(canvas, caps, rows, spine_x, feeders, top):
    """Places each small cap in the free space left of the rows, from the top down, and feeds both
    plates to their spines. Returns net -> list of feeder y, for the spines' via3s."""
    c = canvas
    placed = []
    reach = {}
    first_spine = min(spine_x.values())
    for device in caps:
        top_net, bottom_net = device["nets"][:2]
        w = snap(device["w"] * 1000)
        h = snap(device["l"] * 1000)
        found = None
        y = top - h - PLATE - 1000
        while found is None and y > 0:
            x = PLATE + 500
            while x + w + PLATE + 2800 < first_spine:
                box = (x - PLATE - 1000, y - PLATE - 1000, x + w + PLATE + 2800, y + h + PLATE + 1000)
                beside = [b for b in rows if b[1] < box[3] and box[1] < b[3]]
                plate = (x - PLATE, y - PLATE, x + w + PLATE + 1700, y + h + PLATE)
                if all(box[2] <= b[0] for b in beside) and \
                        all(box[2] <= b[0] or b[2] <= box[0] or box[3] <= b[1] or b[3] <= box[1] for b in placed) and \
                        all(plate[2] + 1200 <= b[0] or b[2] + 1200 <= plate[0] or plate[3] + 1200 <= b[1] or
                            b[3] + 1200 <= plate[1] for _, *b in feeders.taken):
                    y_bottom = feeders.find(bottom_net, x + w + PLATE, spine_x[bottom_net], y + 400, y + h / 2 - 400)
                    y_top = feeders.find(top_net, x + w + PLATE + 1450, spine_x[top_net], y + h / 2 + 400, y + h - 400)
                    if y_bottom is not None and y_top is not None:
                        found = (x, y, y_bottom, y_top, box)
                        break
                x += 1000
            y -= 500
        if found is None:
            raise SystemExit(f"int1.py: no room left of the rows for {device['name']}")
        x, y, y_bottom, y_top, box = found
        placed.append(box)
        capacitor(c, x, y, w, h)
        x_via = x + w + PLATE + 1450
        c.box("m4", x + w - 500, y_top - 250, x_via + 250, y_top + 250)
        c.via3(x_via, y_top)
        feeders.draw(bottom_net, x + w, spine_x[bottom_net], y_bottom)
        feeders.draw(top_net, x_via, spine_x[top_net], y_top)
        # a bottom plate keeps 1.2 um from unrelated met3
        feeders.hold(bottom_net, x - PLATE - 900, y - PLATE - 900, x + w + PLATE + 900, y + h + PLATE + 900)
        reach.setdefault(bottom_net, []).append(y_bottom)
        reach.setdefault(top_net, []).append(y_top)
    return reach


# INT1
SCHEMATIC = [ROOT / "circuits" / name for name in ("int1.spice", "ota1.spice", "bootsw.spice")]
ARRAY = {"A": ("SUMP", "OUTP"), "B": ("SUMN", "OUTN"), "C": ("TRP", "BP"), "D": ("TRN", "BN")}


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: int1.py OUT.gds")
    subckts = read_subckts(SCHEMATIC)
    ports = subckts["int1"]["ports"]
    devices = flatten(subckts, "int1")
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("int1")
    canvas = Canvas(layout, top)
    board = Board(canvas)
    lay_rows(board, [d for d in devices if not d["model"].startswith("cap")])
    board.center()

    # capacitors: the array holds the unit caps of Cs1 and Ci1, the small ones sit beside the rows
    caps = [d for d in devices if d["model"].startswith("cap")]
    pairs = {v: k for k, v in ARRAY.items()}
    units = [d for d in caps if tuple(d["nets"][:2]) in pairs]
    small = [d for d in caps if tuple(d["nets"][:2]) not in pairs]
    counts = {k: sum(d["m"] for d in units if tuple(d["nets"][:2]) == v) for k, v in ARRAY.items()}
    if counts != {"A": 16, "B": 16, "C": 4, "D": 4} or any(abs(d["w"] * 1000 - UNIT_CAP) > 1 for d in units):
        raise SystemExit(f"int1.py: the array wants 16 units of Ci1 and 4 of Cs1 a side, {UNIT_CAP} nm square; found {counts}")

    # spines: each summing node beside its own output, the supplies and the common-mode feedback
    # between the halves, away from the plates that swing
    middle = ["OUTP", "SUMP", "VSS", "CMFB", "VDD", "SUMN", "OUTN"]
    rest = [n for n in ports if n not in middle]
    inner = sorted({n for d in caps for n in d["nets"][:2]} - set(ports) - set(middle))
    spine_nets = rest[:len(rest) // 2] + middle + rest[len(rest) // 2:] + inner
    top_order = ["SUMP", "OUTP", "TRP", "BP", "VSS", "BN", "TRN", "OUTN", "SUMN"]
    pitch = UNIT_CAP + CAP_GAP_X
    columns = 12        # ten active columns between the ring's two
    zones = [(PLATE + k * pitch + UNIT_CAP - 100, PLATE + k * pitch + UNIT_CAP + 2150) for k in range(columns)]
    booted = [len(board.rows) - 2, len(board.rows) - 1]     # bootstrapped switches, the top two rows
    spine_x = board.spines(spine_nets, top_order, zones, booted, set(inner))

    # array below the rows, its top buses just under the lowest row
    array_top = -(800 + max(bus_offsets(top_order).values()) + 2000 + PLATE + UNIT_CAP)
    ends, reach_top, reach_bottom = cap_array(canvas, PLATE, array_top, ARRAY)
    top_ends = {net: xs for (half, net), xs in ends.items() if half == "top"}
    bottom_ends = {net: xs for (half, net), xs in ends.items() if half == "bottom"}
    top_ends["VSS"] = [PLATE + UNIT_CAP // 2]     # the top-left dummy's plate, which is the ring's VSS
    array_right = PLATE + (columns - 1) * pitch + UNIT_CAP + PLATE
    bottom_order = [net for net in top_order if net != "VSS"]
    returns = {net: array_right + 1500 + k * BUS for k, net in enumerate(bottom_order)}
    reach_x = {net: [spine_x[net]] + ([returns[net]] if net in returns else []) for net in top_order}
    top_y = buses(canvas, top_ends, top_order, reach_top, 1, reach_x)
    bottom_y = buses(canvas, bottom_ends, bottom_order, reach_bottom, -1, {n: [returns[n]] for n in bottom_order})
    for net in bottom_y:
        canvas.box("m4", returns[net] - 200, bottom_y[net] - 250, returns[net] + 200, top_y[net] + 250)
        canvas.via3(returns[net], bottom_y[net])
        canvas.via3(returns[net], top_y[net])
    ground = top_ends["VSS"][0]
    canvas.box("m4", ground - 250, array_top + UNIT_CAP // 2, ground + 250, top_y["VSS"])
    extra = {net: [y] for net, y in top_y.items()}

    # small caps left of the rows, clear of the pads on the spines they cross
    feeders = Feeders(canvas)
    for _, stubs, tracks in board.channels:
        for net, y in tracks.items():
            if net in spine_x:
                feeders.hold(net, spine_x[net] - 250, y - 250, spine_x[net] + 250, y + 250)
    rows = []
    for instance in top.each_inst():
        box = instance.bbox()
        rows.append((box.left, box.bottom, box.right, box.top))
    if board.left_spines:
        rows.append((min(board.left_spines) - 600, 0, max(board.left_spines) + 600, board.y))
    for net, ys in small_caps(canvas, small, rows, spine_x, feeders, board.y).items():
        extra.setdefault(net, []).extend(ys)
    reach = board.wire(spine_x, extra)

    # ports labelled on their spines
    for net in ports:
        canvas.label(net, spine_x[net], max(reach[net]))

    top.flatten(True)
    out = Path(sys.argv[1])
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    box = top.dbbox()
    print(f"int1: {box.width():.1f} um x {box.height():.1f} um, {box.width() * box.height():.0f} um2, "
          f"{len(devices)} devices, wrote {out}")


if __name__ == "__main__":
    main()
