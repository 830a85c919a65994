# ----------------------------------------------------------------------------
# csa.py  CSA layout drawn from circuits/csa.spice
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import struct
import subprocess
import sys
import zlib

import klayout.db as db

ROOT     = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLIST  = os.path.join(ROOT, "circuits", "csa.spice")
GDS_OUT  = os.path.join(ROOT, "build", "layout", "csa.gds")
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MAGICRC  = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "magic", "sky130A.magicrc")

# Track order in every channel. `in` and `out` sit at opposite ends, `in`
# beside a supply, so the tracks add little to Cf. A spine of `in` keeps
# away from those of the nets that carry the signal.
FIRST_TRACKS = ["in", "vss", "gate", "plate"]
LAST_TRACKS  = ["vdd", "out"]
QUIET        = ("in", ("out", "x", "vgf"), 2.5)

# Devices of the MOS rows in the order they are packed, each group kept in
# one row. Devices that no group names follow on their own.
GROUPS = [
    ["xmin", "xmcp", "xmsrc", "xmcn", "xmsnk"],
    ["xmref", "xmpn", "xmcpn", "xmpref", "xmcnp", "xmcnd", "xmcpd"],
    ["xmxa", "xmxb"],
    ["xmxla", "xmxlb"],
    ["xmxs", "xmxt", "xmxf", "xmrep", "xmfb", "xmrsnk", "xmkeep"],
]

# ---------------------------------------------------------------- layers
LI     = (67, 20)
M1     = (68, 20)
VIA1   = (68, 44)
M2     = (69, 20)
VIA2   = (69, 44)
M3     = (70, 20)
VIA3   = (70, 44)
M4     = (71, 20)
DIFF   = (65, 20)
M2TEXT = (69, 5)
M2PIN  = (69, 16)

# ---------------------------------------------------------------- pitches (um)
COLUMN_NEAR  = 0.2
COLUMN_FAR   = 1.1
COLUMN_PITCH = 0.9
SPINE_PITCH  = 1.0    # a via3 landing is wider than a column
COLUMN_W     = 0.4
TRACK_W      = 0.4
TRACK_PITCH  = 0.7    # a column may end one track short of another
TRACK_EDGE   = 1.2    # row edge to the nearest track's centre
MIM_EDGE     = 2.0    # the same beside a MIM row
GAP          = 0.6    # between neighbours in a row
MIM_GAP      = 1.2
MIM_CLEAR    = 1.0    # extra between a MIM and other metal3 (capm.11)
DECK_GAP     = 1.5    # between the rows of two stacked decks
SPINE_ROOM   = 8.5    # beside the MIM array, for the array's spines
SPINE_MORE   = 2.0    # added to it while spines find no room
SPINE_TRIES  = 8
FOLD_WIDTH   = 66.0   # a wider MOS is drawn as parallel pieces
VIA1_PAD     = (0.29, 0.32)
VIA2_PAD     = 0.4
SHORT_FINGER = 0.96   # too short for a source and a drain strap side by side


# ---------------------------------------------------------------- netlist

class Device:
    def __init__(self, name, nets, model, params):
        self.name   = name
        self.nets   = nets
        self.model  = model
        self.params = params
        if "fet" in model:
            self.kind = "mos"
        elif "cap_mim" in model:
            self.kind = "mim"
        elif "res_" in model:
            self.kind = "res"
        else:
            sys.exit("csa.py: no drawing for %s (%s)" % (name, model))


def read_netlist(path):
    lines = []
    ports = None
    inside = False
    for raw in open(path):
        text = raw.split("$")[0].rstrip()
        if text.lower().startswith(".subckt csa"):
            inside = True
            ports = text.split()[2:]
            continue
        if text.lower().startswith(".ends"):
            inside = False
        if not inside or not text or text.startswith("*"):
            continue
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        else:
            lines.append(text)

    devices = {}
    for line in lines:
        words = line.split()
        if not words[0].lower().startswith("x"):
            sys.exit("csa.py: %s is not a kit device" % words[0])
        model_at = next(i for i, w in enumerate(words) if w.startswith("sky130_fd_pr__"))
        params = {}
        for word in words[model_at + 1:]:
            key, value = word.split("=")
            params[key.lower()] = float(value)
        devices[words[0].lower()] = Device(words[0].lower(), words[1:model_at], words[model_at], params)
    return ports, devices


def pz_copies(devices):
    """the MOS that repeat M_f's size, gate and source, in netlist order"""
    mf = devices["xmf"]
    same = lambda d: (d.model, d.nets[1], d.nets[2], d.nets[3], d.params["w"], d.params["l"],
                      d.params.get("nf", 1))
    return [d.name for d in devices.values() if d.kind == "mos" and d.name != "xmf" and same(d) == same(mf)]


def units(devices, prefix):
    pattern = re.compile(prefix + r"\d*$")
    return [d.name for d in devices.values() if d.kind == "mim" and pattern.match(d.name)]


def array_slots(feedback, injection, pole_zero):
    """rows of the MIM array, dummies around it, C_inj in the centre and Cf
    beside it, so each capacitor's centroid is the array's"""
    total = len(feedback) + len(injection) + len(pole_zero)
    rows = 3 if total >= 9 else 1
    columns = math.ceil(total / rows)
    centre = ((rows - 1) / 2, (columns - 1) / 2)
    slots = sorted(((r, c) for r in range(rows) for c in range(columns)),
                   key=lambda s: (abs(s[0] - centre[0]) + abs(s[1] - centre[1]),
                                  abs(s[0] - centre[0]), s[1]))
    units = injection + feedback + pole_zero
    grid = [["dummy"] * (columns + 2) for _ in range(rows + 2)]
    for (r, c), name in zip(slots, units):
        grid[r + 1][c + 1] = name
    return grid


# ---------------------------------------------------------------- device cells

def fold(device):
    """pieces that a wide MOS is drawn in, all in parallel"""
    p = device.params
    fingers = int(p.get("nf", 1))
    pitch = p["l"] + 0.4
    for pieces in range(1, fingers + 1):
        if fingers % pieces == 0 and fingers // pieces * pitch <= FOLD_WIDTH:
            return pieces
    return fingers


def mos_parameters(device, pieces=1):
    p = device.params
    fingers = int(p.get("nf", 1)) // pieces
    finger_w = p["w"] / int(p.get("nf", 1))
    options = "w %g l %g nf %d viagt 100" % (finger_w, p["l"], fingers)
    if fingers > 1 and finger_w < SHORT_FINGER:
        options += " botc 0"
    return device.model, options


def mim_parameters(device):
    # A narrow metal4 strip on the top plate. Magic counts metal4 over the
    # bottom plate as extra plate-to-plate capacitance, which the MIM model
    # already holds, so full cover reads 5% high on Cf.
    p = device.params
    return device.model, "w %g l %g ccov 20" % (p["w"], p["l"])


def res_parameters(device, segments):
    # Magic's generator only offers the fixed widths; the 0.69 um one accepts any w.
    p = device.params
    return "sky130_fd_pr__res_high_po_0p69", "w %g l %g nx %d" % (p["w"], p["l"], segments)


def generate_cells(cells, build):
    folder = os.path.join(build, "devices")
    os.makedirs(folder, exist_ok=True)
    script = ["proc draw {name type params} {",
              "    load $name",
              "    box 0 0 0 0",
              "    sky130::${type}_draw [dict merge [sky130::${type}_defaults] $params]",
              "    gds write $name.gds",
              "}"]
    for cell, (model, params) in cells.items():
        script.append("draw %s %s {%s}" % (cell, model, params))
    script.append("quit -noprompt")
    with open(os.path.join(folder, "devices.tcl"), "w") as f:
        f.write("\n".join(script) + "\n")

    for cell in cells:
        if os.path.exists(os.path.join(folder, cell + ".gds")):
            os.remove(os.path.join(folder, cell + ".gds"))
    log = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, "devices.tcl"],
                         cwd=folder, capture_output=True, text=True)
    for cell in cells:
        if not os.path.exists(os.path.join(folder, cell + ".gds")):
            sys.exit("csa.py: Magic drew no %s\n%s" % (cell, log.stdout + log.stderr))
    return folder


# ---------------------------------------------------------------- drawing

def snap(value):
    return round(value / 0.005) * 0.005


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = None
        self.terminals = []          # (net, column x, start y, layer of the column)

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, size):
        x, y = snap(x), snap(y)
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via1(self, x, y):
        x, y = snap(x), snap(y)
        self.box(M1, x - VIA1_PAD[0] / 2, y - VIA1_PAD[1] / 2, x + VIA1_PAD[0] / 2, y + VIA1_PAD[1] / 2)
        self.square(VIA1, x, y, 0.15)
        self.box(M2, x - 0.13, y - 0.16, x + 0.13, y + 0.16)

    def via2(self, x, y):
        self.square(M2, x, y, VIA2_PAD)
        self.square(VIA2, x, y, 0.2)
        self.square(M3, x, y, VIA2_PAD)

    def via3(self, x, y):
        x, y = snap(x), snap(y)
        self.box(M3, x - 0.31, y - VIA2_PAD / 2, x + 0.31, y + VIA2_PAD / 2)
        self.square(VIA3, x, y, 0.2)
        self.square(M4, x, y, VIA2_PAD)

    def jog(self, net, x1, x2, y):
        """metal2 from a via1 at x1 to a via2 at x2, then up to the channel"""
        x1, x2, y = snap(x1), snap(x2), snap(y)
        self.box(M2, x1, y - 0.16, x2, y + 0.16)
        self.via2(x2, y)
        self.terminals.append((net, x2, y, M3))


def shapes_of(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    return [s.dbbox() for s in cell.shapes(index).each() if s.is_box() or s.is_polygon()]


def mos_terminals(drawing, nets, cell):
    layout = drawing.layout
    diff = shapes_of(layout, cell, DIFF)[0]
    metal1 = shapes_of(layout, cell, M1)
    guard = max(metal1, key=lambda b: b.top)
    strips = sorted((b for b in metal1 if b.bottom < diff.center().y < b.top and b.height() > 0.3),
                    key=lambda b: b.left)
    bound = cell.dbbox()
    drain, gate, source, bulk = nets[:4]

    # source and drain straps. Short fingers have no lower gate contacts, and
    # their source strips reach below the diffusion for the source strap.
    if len(strips) <= 2:
        y_source = y_drain = diff.center().y
    elif diff.height() >= SHORT_FINGER:
        y_source = diff.bottom + 0.25
        y_drain  = diff.top - 0.25
    else:
        if any(b.top < diff.bottom for b in metal1):
            sys.exit("csa.py: fingers too short and too narrow to strap")
        y_source = diff.bottom - 0.3
        y_drain  = diff.center().y
        for strip in strips[::2]:
            drawing.box(M1, strip.left, y_source, strip.right, strip.bottom)
    for i, strip in enumerate(strips):
        drawing.via1(strip.center().x, y_source if i % 2 == 0 else y_drain)
    sources = strips[0::2]
    drains  = strips[1::2]
    if len(strips) > 2:
        drawing.box(M2, sources[0].center().x, y_source - 0.16, sources[-1].center().x, y_source + 0.16)
        drawing.box(M2, drains[0].center().x, y_drain - 0.16, drains[-1].center().x, y_drain + 0.16)
    drawing.jog(source, sources[0].center().x, bound.left - COLUMN_NEAR, y_source)
    drawing.jog(drain, drains[-1].center().x, bound.right + COLUMN_NEAR, y_drain)

    # gate bars over the contacts, widened for their vias. Short fingers get
    # their contacts alternately above and below, so both rows are barred.
    x_column = bound.right + COLUMN_FAR
    top_pads = sorted((b for b in metal1 if diff.top < b.bottom < guard.bottom), key=lambda b: b.left)
    low_pads = sorted((b for b in metal1 if b.top < diff.bottom and b.height() < 0.3),
                      key=lambda b: b.left)
    bars = [db.DBox(top_pads[0].left, top_pads[0].bottom, top_pads[-1].right, top_pads[0].bottom + 0.32)]
    if low_pads:
        bars.append(db.DBox(low_pads[0].left, low_pads[0].top - 0.32, low_pads[-1].right, low_pads[0].top))
    for bar in bars:
        if bar.width() < 0.3:
            bar = bar.enlarged(db.DVector((0.3 - bar.width()) / 2, 0))
        drawing.box(M1, bar.left, bar.bottom, bar.right, bar.top)
        x_gate = bar.right - 0.145
        drawing.via1(x_gate, bar.center().y)
        drawing.jog(gate, x_gate, x_column, bar.center().y)

    # guard ring
    y_bulk = guard.bottom + 0.16
    x_bulk = guard.left + 0.2
    drawing.via1(x_bulk, y_bulk)
    drawing.jog(bulk, x_bulk, bound.left - COLUMN_FAR, y_bulk)


def mim_terminals(drawing, nets, cell):
    metal4 = sorted(shapes_of(drawing.layout, cell, M4), key=lambda b: b.left)
    top_plate, bottom_contact = metal4[0], metal4[-1]
    for net, plate in ((nets[0], top_plate), (nets[1], bottom_contact)):
        drawing.terminals.append((net, snap(plate.center().x), snap(plate.top - 0.2), M4))


def res_terminals(drawing, chains, cell):
    """bridges along each chain, and its two ends to the channel. Upper ends
    rise straight from their pads; lower ends step out to the cell's sides"""
    pads = shapes_of(drawing.layout, cell, M1)
    bound = cell.dbbox()
    tops = sorted((b for b in pads if b.center().y > bound.center().y), key=lambda b: b.left)
    lows = sorted((b for b in pads if b.center().y < bound.center().y), key=lambda b: b.left)

    ends = []
    first = 0
    for chain in chains:
        last = first + len(chain) - 1
        for k in range(len(chain) - 1):
            upper = chain[k][1][1] == chain[k + 1][1][1]
            left, right = (tops if upper else lows)[first + k:first + k + 2]
            y1, y2 = (left.top - 0.6, left.top) if upper else (left.bottom, left.bottom + 0.6)
            drawing.box(M1, left.left, y1, right.right, y2)
        if len(chain) == 1:
            ends += [(chain[0][1][0], lows[first]), (chain[0][1][1], tops[first])]
        for k, inner in ((0, 1), (last - first, last - first - 1)) if len(chain) > 1 else ():
            low, high = chain[k][1]
            if high in chain[inner][1]:
                ends.append((low, lows[first + k]))
            else:
                ends.append((high, tops[first + k]))
        first = last + 1

    lower = 0
    sides = {-1: 0, 1: 0}
    for net, pad in ends:
        x = pad.center().x
        if pad in tops:
            y = pad.top - 0.3
            drawing.via1(x, y)
            drawing.via2(x, y)
            drawing.terminals.append((net, snap(x), snap(y), M3))
            continue
        side = -1 if x < bound.center().x else 1
        y = pad.bottom + 0.3 + 0.6 * lower
        column = (bound.left - COLUMN_NEAR if side < 0 else bound.right + COLUMN_NEAR) \
            + side * COLUMN_PITCH * sides[side]
        lower += 1
        sides[side] += 1
        drawing.via1(x, y)
        drawing.jog(net, x, column, y)


def resistor_chains(devices, ports):
    """series resistor pieces, each chain ordered and turned so that its inner
    nets alternate between the top and the bottom ends"""
    uses = {}
    for device in devices.values():
        for net in (device.nets[:2] if device.kind == "res" else device.nets):
            uses[net] = uses.get(net, 0) + 1
    pieces = [d for d in devices.values() if d.kind == "res"]
    neighbours = {d.name: {} for d in pieces}
    for net in {n for d in pieces for n in d.nets[:2]}:
        sharing = [d for d in pieces if net in d.nets[:2]]
        if net in ports or uses[net] != 2 or len(sharing) != 2:
            continue
        first, second = sharing
        if first.params["l"] == second.params["l"] and first.params["w"] == second.params["w"]:
            neighbours[first.name][net] = second.name
            neighbours[second.name][net] = first.name

    chains = []
    placed = set()
    starts = [d.name for d in pieces if len(neighbours[d.name]) < 2]
    for start in starts + [d.name for d in pieces]:
        if start in placed:
            continue
        chain = []
        name, inner = start, None
        while name and name not in placed:
            placed.add(name)
            nets = devices[name].nets[:2]
            onward = next((n for n in neighbours[name] if n != inner and neighbours[name][n] not in placed),
                          None)
            far = onward if onward else [n for n in nets if n != inner][0]
            near = inner if inner else [n for n in nets if n != far][0]
            # even pieces keep their near end low
            low, high = (near, far) if len(chain) % 2 == 0 else (far, near)
            chain.append((name, (low, high)))
            name, inner = (neighbours[name][onward], onward) if onward else (None, None)
        # an even chain is turned over, so both its ends are on top
        if len(chain) % 2 == 0:
            chain = [(name, (high, low)) for name, (low, high) in chain]
        chains.append(chain)
    return chains


# ---------------------------------------------------------------- placement

class Element:
    """a device cell with its straps and the starts of its columns"""
    def __init__(self, drawing, name, device_cell, terminals, *args, mim=False):
        self.name = name
        self.mim = mim
        self.cell = drawing.layout.create_cell(name)
        drawing.cell = self.cell
        drawing.terminals = []
        self.cell.insert(db.DCellInstArray(device_cell.cell_index(), db.DTrans()))
        terminals(drawing, *args, device_cell)
        self.terminals = drawing.terminals
        self.bound = self.cell.dbbox()
        self.nets = {t[0] for t in self.terminals}


def gap(a, b):
    if a.mim and b.mim:
        return MIM_GAP
    if a.mim or b.mim:
        return GAP + MIM_CLEAR
    return GAP


class Row:
    """elements side by side, their edges toward the channel in line at y"""
    def __init__(self, elements, x=0.0):
        self.elements = elements
        self.x = x
        self.y = 0.0
        self.up = True
        self.width = sum(e.bound.width() for e in elements) + \
            sum(gap(a, b) for a, b in zip(elements, elements[1:]))
        self.height = max(e.bound.height() for e in elements)
        self.nets = set().union(*(e.nets for e in elements))
        self.mim = any(e.mim for e in elements)


class Channel:
    """one metal2 track a net, between a row below and a row above"""
    def __init__(self, below, above):
        self.rows = [r for r in (below, above) if r]
        nets = set().union(*(r.nets for r in self.rows))
        middle = sorted(nets - set(FIRST_TRACKS) - set(LAST_TRACKS))
        self.nets = [n for n in FIRST_TRACKS if n in nets] + middle + [n for n in LAST_TRACKS if n in nets]
        self.low_edge = MIM_EDGE if below and below.mim else TRACK_EDGE
        self.high_edge = MIM_EDGE if above and above.mim else TRACK_EDGE
        self.height = self.low_edge + (len(self.nets) - 1) * TRACK_PITCH + self.high_edge
        self.y = 0.0
        self.left = min(r.x for r in self.rows)
        self.right = max(r.x + r.width for r in self.rows)

    def track(self, net):
        return snap(self.y + self.low_edge + self.nets.index(net) * TRACK_PITCH)


def stack(rows, y, channels):
    """rows in pairs about their channels, from y up; returns the top"""
    for i in range(0, len(rows), 2):
        below, above = rows[i], rows[i + 1] if i + 1 < len(rows) else None
        channel = Channel(below, above)
        channels.append(channel)
        below.y = channel.y = y + below.height
        y = channel.y + channel.height
        if above:
            above.up = False
            above.y = y
            y += above.height
        y += DECK_GAP
    return y - DECK_GAP


def placements(row, shift):
    """each element of a row with its transformation; MIMs above their
    channel are turned by 180 degrees, so their columns miss those below"""
    x = row.x + (0.0 if row.up else shift)
    for i, e in enumerate(row.elements):
        if i > 0:
            x += gap(row.elements[i - 1], e)
        b = e.bound
        if row.up:
            yield e, db.DTrans(snap(x - b.left), snap(row.y - b.top))
        elif e.mim:
            yield e, db.DTrans(db.DTrans.R180, db.DVector(snap(x + b.right), snap(row.y + b.top)))
        else:
            yield e, db.DTrans(db.DTrans.M0, db.DVector(snap(x - b.left), snap(row.y + b.top)))
        x += b.width()


def order_tracks(channel, columns):
    """an order of the tracks in which a column from below never crosses one
    from above: where two meet, the lower one's net takes the lower track"""
    middle = (channel.y + channel.height / 2)
    before = {n: set() for n in channel.nets}
    for net, x, y, _ in columns:
        for other, x2, y2, _ in columns:
            if y < middle < y2 and net != other and abs(x - x2) < COLUMN_PITCH:
                before[other].add(net)
    rank = lambda n: (FIRST_TRACKS.index(n) if n in FIRST_TRACKS else len(FIRST_TRACKS),
                      LAST_TRACKS.index(n) if n in LAST_TRACKS else -1, n)
    order = []
    while len(order) < len(channel.nets):
        ready = [n for n in channel.nets if n not in order and before[n] <= set(order)]
        if not ready:
            return None
        order.append(min(ready, key=rank))
    channel.nets = order
    return order


def pack(groups, limit):
    """groups into rows no wider than limit, each into the first row with room"""
    rows = []
    for group in groups:
        for row in rows:
            if Row(row + group).width <= limit:
                row.extend(group)
                break
        else:
            rows.append(list(group))
    return rows


def floorplan(res_row, array_rows, groups, pz_row, room):
    """the resistors at the lower left and the MIM array beside them, with
    as many rows over the array as fit under the resistors' height; a
    channel the full width over the resistors; the other rows the full width
    above. The groups are offered to the lower part in a few orders, and the
    smallest area is kept."""
    array_x = snap(res_row.width + room)
    array_width = Row(array_rows[0]).width
    full_width = array_x + array_width
    orders = [groups,
              sorted(groups, key=lambda g: -Row(g).height),
              sorted(groups, key=lambda g: -Row(g).width * Row(g).height)]
    best = None
    for order in orders:
        for reach in range(len(order) + 1):
            low = [pz_row] if Row(pz_row).width <= array_width else []
            for group in order[:reach]:
                channels = []
                trial = low + [group]
                if Row(group).width <= array_width and \
                   stack([Row(r) for r in array_rows + pack(trial, array_width)], 0.0, channels) \
                   <= res_row.height:
                    low = trial
            high = [g for g in groups if g not in low]
            channels = []
            lower = [Row(r, array_x) for r in array_rows + pack(low, array_width)]
            lower_top = stack(lower, 0.0, channels)
            for channel in channels:
                channel.left = array_x - room + 0.5

            if pz_row not in low:
                high.append(pz_row)
            upper = [Row(r) for r in pack(sorted(high, key=lambda g: -Row(g).height), full_width)]
            first = Channel(res_row, upper[0])
            first.left, first.right = 0.0, full_width
            first.y = max(res_row.height, lower_top + DECK_GAP)
            upper[0].up = False
            upper[0].y = first.y + first.height
            channels.append(first)
            top = stack(upper[1:], upper[0].y + upper[0].height + DECK_GAP, channels) \
                if len(upper) > 1 else upper[0].y + upper[0].height
            area = full_width * top
            if best is None or area < best[0]:
                best = (area, channels, first.y)
    res_row.y = best[2]
    return best[1]


# ---------------------------------------------------------------- routing

class Crowded(Exception):
    pass


def route(drawing, top, channels, ports):
    """places the rows, draws the columns, spines and tracks, and labels the
    ports; returns the ports labelled"""
    # place. A row above its channel is turned over, and moved along until
    # no two columns from either side cross.
    columns = {}
    keep_out = []
    for channel in channels:
        for shift in range(60):
            placed = [(e, t) for row in channel.rows for e, t in placements(row, 0.1 * shift)]
            columns[id(channel)] = [(net, snap(p.x), snap(p.y), layer)
                                    for e, t in placed for net, x, y, layer in e.terminals
                                    for p in [t * db.DPoint(x, y)]]
            if order_tracks(channel, columns[id(channel)]) or len(channel.rows) < 2:
                break
        else:
            raise Crowded("crossing columns in the channel at y = %.1f" % channel.y)
        for e, t in placed:
            top.insert(db.DCellInstArray(e.cell.cell_index(), t))
            if e.mim:
                b = t * e.bound
                keep_out.append((b.left - 0.6, b.right + 0.6, b.bottom - 0.6, b.top + 0.6))

    # columns from the devices to their tracks
    spans = {}
    for channel in channels:
        for net, x, y, layer in columns[id(channel)]:
            track = channel.track(net)
            drawing.box(layer, x - COLUMN_W / 2, min(y, track) - COLUMN_W / 2,
                        x + COLUMN_W / 2, max(y, track) + COLUMN_W / 2)
            if layer == M4:
                drawing.via3(x, track)
            # two columns of a net that nearly meet share one via2
            if all(abs(x - other) > 0.5 for other in spans.get((id(channel), net), [])):
                drawing.via2(x, track)
            spans.setdefault((id(channel), net), []).append(x)
        # close columns of one net, from both sides, are joined at their
        # track, on metal4 too where both are metal4
        for net in channel.nets:
            ends = sorted(set((x, layer) for n, x, _, layer in columns[id(channel)] if n == net))
            for (x1, layer1), (x2, layer2) in zip(ends, ends[1:]):
                if 0 < x2 - x1 < COLUMN_PITCH + 0.4:
                    y = channel.track(net)
                    drawing.box(M3, x1, y - COLUMN_W / 2, x2, y + COLUMN_W / 2)
                    if layer1 == layer2 == M4:
                        drawing.box(M4, x1, y - COLUMN_W / 2, x2, y + COLUMN_W / 2)

    # spines in metal4 join a net's tracks in different channels. They keep
    # clear of the MIMs and of their metal4 columns.
    for channel in channels:
        for net, x, y, layer in columns[id(channel)]:
            if layer == M4:
                keep_out.append((x - COLUMN_PITCH, x + COLUMN_PITCH, min(y, channel.track(net)) - 0.5,
                                 max(y, channel.track(net)) + 0.5))
    # One spine joins each two tracks of a net that follow each other up the
    # cell. The spines that pass the array are the most confined, so they
    # are placed first.
    segments = []
    for net in sorted({n for c in channels for n in c.nets}):
        landing = sorted((c for c in channels if net in c.nets), key=lambda c: c.track(net))
        for a, b in zip(landing, landing[1:]):
            segments.append((min(a.right, b.right) - max(a.left, b.left), net, a, b))
    def apart(net, other):
        quiet, noisy, distance = QUIET
        return distance if {net, other} & {quiet} and {net, other} & set(noisy) else SPINE_PITCH

    spines = []
    for _, net, a, b in sorted(segments, key=lambda s: (s[0], s[1], s[2].y)):
        low, high = a.track(net), b.track(net)
        left = max(a.left, b.left) + 0.5
        right = min(a.right, b.right) - 0.5
        # columns that pass either via
        taken = [x for c in (a, b) for n, x, y, _ in columns[id(c)]
                 if min(y, c.track(n)) - 0.8 < c.track(net) < max(y, c.track(n)) + 0.8]
        xs = spans.get((id(a), net), []) + spans.get((id(b), net), [])
        middle = min(max(sum(xs) / len(xs), left), right)
        for step in range(40000):
            x = snap(middle + (step // 2) * 0.1 * (1 if step % 2 == 0 else -1))
            if not left <= x <= right:
                continue
            if all(abs(x - t) >= SPINE_PITCH for t in taken) and \
               all(abs(x - s) >= apart(net, other) or h1 + 1.0 < low or h0 - 1.0 > high
                   for s, h0, h1, other in spines) and \
               all(not (x0 < x < x1) or y1 < low or y0 > high for x0, x1, y0, y1 in keep_out):
                break
        else:
            raise Crowded("no room for a spine of %s from %.1f to %.1f" % (net, low, high))
        spines.append((x, low, high, net))
        drawing.box(M4, x - COLUMN_W / 2, low - COLUMN_W / 2, x + COLUMN_W / 2, high + COLUMN_W / 2)
        for c in (a, b):
            drawing.via3(x, c.track(net))
            drawing.via2(x, c.track(net))
            spans.setdefault((id(c), net), []).append(x)

    # tracks, and the port labels on each port's lowest track
    labelled = set()
    for channel in sorted(channels, key=lambda c: c.y):
        for net in channel.nets:
            xs = spans.get((id(channel), net))
            if not xs:
                sys.exit("csa.py: %s has a track and nothing on it" % net)
            y = channel.track(net)
            left, right = min(xs) - TRACK_W / 2, max(xs) + TRACK_W / 2
            drawing.box(M2, left, y - TRACK_W / 2, right, y + TRACK_W / 2)
            if net in ports and net not in labelled:
                labelled.add(net)
                drawing.box(M2PIN, left, y - TRACK_W / 2, left + TRACK_W, y + TRACK_W / 2)
                text = db.DText(net, db.DTrans(left + TRACK_W / 2, y))
                top.shapes(drawing.layout.layer(*M2TEXT)).insert(text)
                top.shapes(drawing.layout.layer(*M2PIN)).insert(text)
    return labelled


# ---------------------------------------------------------------- picture

def write_png(gds, path):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(os.path.join(PDK_ROOT, "sky130A", "libs.tech", "klayout", "tech",
                                       "sky130A.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    bound = view.active_cellview().cell.dbbox()
    width = 800
    height = max(200, int(width * bound.height() / bound.width()))
    view.save_image(path, width, height)

    # generator note as a PNG text chunk, ahead of IEND
    text = b"Comment\0Generated by layout/csa.py --png (make layout-png) from build/layout/csa.gds"
    chunk = struct.pack(">I", len(text)) + b"tEXt" + text + \
        struct.pack(">I", zlib.crc32(b"tEXt" + text) & 0xffffffff)
    data = open(path, "rb").read()
    end = data.rindex(b"IEND") - 4
    with open(path, "wb") as f:
        f.write(data[:end] + chunk + data[end:])


# ---------------------------------------------------------------- main

def main(netlist, gds):
    ports, devices = read_netlist(netlist)
    feedback  = units(devices, "xcf")
    injection = units(devices, "xcinj")
    pole_zero = units(devices, "xcpz")
    copies    = pz_copies(devices)
    if not feedback or not injection or not pole_zero or "xmf" not in devices:
        sys.exit("csa.py: the netlist has no M_f, Cf, C_inj or C_pz")

    # cells
    chains = resistor_chains(devices, ports)
    res_groups = {}
    for chain in chains:
        p = devices[chain[0][0]].params
        res_groups.setdefault((p["w"], p["l"]), []).append(chain)
    cells = {"csa_dummy_mim": mim_parameters(devices[feedback[0]]),
             "csa_dummy_mos": mos_parameters(devices["xmf"])}
    pieces = {}
    for device in devices.values():
        if device.kind == "mos":
            pieces[device.name] = fold(device)
            cells["csa_" + device.name] = mos_parameters(device, pieces[device.name])
        elif device.kind == "mim":
            cells["csa_" + device.name] = mim_parameters(device)
    for i, group in enumerate(res_groups.values()):
        cells["csa_res%d" % i] = res_parameters(devices[group[0][0][0]], sum(len(c) for c in group))
    folder = generate_cells(cells, os.path.dirname(gds))

    drawing = Drawing()
    for cell in cells:
        drawing.layout.read(os.path.join(folder, cell + ".gds"))
    cell = drawing.layout.cell

    elements = {}
    for device in devices.values():
        if device.kind == "mos":
            for k in range(pieces[device.name]):
                name = device.name if pieces[device.name] == 1 else "%s_%d" % (device.name, k + 1)
                elements[name] = Element(drawing, "e_" + name, cell("csa_" + device.name),
                                         mos_terminals, device.nets)
        elif device.kind == "mim":
            elements[device.name] = Element(drawing, "e_" + device.name, cell("csa_" + device.name),
                                            mim_terminals, device.nets, mim=True)
    resistors = [Element(drawing, "e_res%d" % i, cell("csa_res%d" % i), res_terminals, group)
                 for i, group in enumerate(res_groups.values())]

    # PZ row, M_f in the centre with a dummy at each end
    out = devices["xmf"].nets[2]
    half = len(copies) // 2
    pz_row = [Element(drawing, "e_pz_dummy1", cell("csa_dummy_mos"), mos_terminals, [out] * 4)]
    pz_row += [elements.pop(n) for n in copies[:half] + ["xmf"] + copies[half:]]
    pz_row += [Element(drawing, "e_pz_dummy2", cell("csa_dummy_mos"), mos_terminals, [out] * 4)]

    # MIM array
    array_rows = []
    for r, line in enumerate(array_slots(feedback, injection, pole_zero)):
        row = []
        for c, name in enumerate(line):
            if name == "dummy":
                row.append(Element(drawing, "e_mim_dummy_%d_%d" % (r, c), cell("csa_dummy_mim"),
                                   mim_terminals, ["vss", "vss"], mim=True))
            else:
                row.append(elements.pop(name))
        array_rows.append(row)

    # the other MOS rows, each group whole, then the rest widest first
    groups = []
    for group in GROUPS:
        names = [n for g in group for n in list(elements) if n == g or n.startswith(g + "_")]
        if names:
            groups.append([elements.pop(n) for n in names])
    groups += [[e] for e in sorted(elements.values(), key=lambda e: -e.bound.width())]
    # Some array sizes leave a spine no room beside the array. The strip
    # there is then widened and the cell routed again.
    for attempt in range(SPINE_TRIES):
        room = SPINE_ROOM + attempt * SPINE_MORE
        channels = floorplan(Row(resistors), array_rows, groups, pz_row, room)
        top = drawing.layout.create_cell("csa")
        drawing.cell = top
        try:
            labelled = route(drawing, top, channels, ports)
            break
        except Crowded as reason:
            print("csa.py: %s with %.1f um beside the array, retrying" % (reason, room))
            drawing.layout.delete_cell(top.cell_index())
    else:
        sys.exit("csa.py: no routing found")

    missing = [p for p in ports if p not in labelled]
    if missing:
        sys.exit("csa.py: no device on port %s" % " ".join(missing))

    drawing.layout.write(gds)
    bound = top.dbbox()
    print("csa.py: %d devices, %.1f x %.1f um, %.0f um2, %s" % (
        len(devices), bound.width(), bound.height(), bound.width() * bound.height(),
        os.path.relpath(gds, ROOT)))


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", default=NETLIST)
    parser.add_argument("--gds", default=GDS_OUT)
    parser.add_argument("--png", help="draw the GDS to this picture instead")
    options = parser.parse_args()
    if options.png:
        write_png(options.gds, options.png)
    else:
        main(os.path.abspath(options.netlist), os.path.abspath(options.gds))
