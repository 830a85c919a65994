# ----------------------------------------------------------------------------
# csa.py  CSA layout drawn from circuits/csa.spice
# ----------------------------------------------------------------------------

import os
import subprocess
import sys

import klayout.db as db

ROOT     = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLIST  = os.path.join(ROOT, "circuits", "csa.spice")
BUILD    = os.path.join(ROOT, "build", "layout")
GDS_OUT  = os.path.join(BUILD, "csa.gds")
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MAGICRC  = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "magic", "sky130A.magicrc")

PORTS = ["vdd", "vss", "in", "gate", "out", "vgf", "vref", "ib_csa", "ib_fb", "plate"]

# Channel tracks from the upper row up. The input nets take the lowest tracks, and a
# supply track separates `out` from `in` and from `vgf`.
TRACK_ORDER = ["in", "gate", "plate", "vss", "out", "vdd", "vgf", "vref", "ib_csa", "ib_fb"]

# Feedback array, left to right. The dummies keep the edge units' surroundings
# equal to the inner ones, and both their plates go to vss.
CAP_ROW = ["dummy", "xcf1", "xcinj", "xcf2", "dummy"]

# M_f and its replica side by side, then the keeper, the input device and the
# folded cascode. The rest of the upper row follows in netlist order.
NEAR_ARRAY = ["xmf", "xmrep", "xmkeep", "xmin", "xmsrc", "xmcp", "xmcn", "xmsnk"]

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
SIDE_MOS     = 2.1    # two terminal columns
SIDE_COLUMN  = 1.2    # one terminal column
SIDE_BARE    = 0.6
MIM_CLEAR    = 1.0    # extra between a MIM and other metal3 (capm.11)
COLUMN_NEAR  = 0.8
COLUMN_FAR   = 1.7
COLUMN_W     = 0.4
TRACK_W      = 0.4
TRACK_PITCH  = 0.8
CHANNEL_GAP  = 2.0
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
    inside = False
    for raw in open(path):
        text = raw.split("$")[0].rstrip()
        if text.lower().startswith(".subckt csa"):
            inside = True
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
        devices[words[0]] = Device(words[0], words[1:model_at], words[model_at], params)
    return devices


# ---------------------------------------------------------------- device cells

def magic_parameters(device):
    p = device.params
    if device.kind == "mos":
        fingers = int(p.get("nf", 1))
        options = "w %g l %g nf %d viagt 100" % (p["w"] / fingers, p["l"], fingers)
        if fingers > 1 and p["w"] / fingers < SHORT_FINGER:
            options += " botc 0"
        return device.model, options
    if device.kind == "mim":
        # A narrow metal4 strip on the top plate. Magic counts metal4 over the
        # bottom plate as extra plate-to-plate capacitance, which the MIM model
        # already holds, so full cover reads 5% high on Cf.
        return device.model, "w %g l %g ccov 20" % (p["w"], p["l"])
    # Magic's generator only offers the fixed widths; the 0.69 um one accepts any w.
    return "sky130_fd_pr__res_high_po_0p69", "w %g l %g" % (p["w"], p["l"])


def generate_cells(cells):
    folder = os.path.join(BUILD, "devices")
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
        self.top = None
        self.terminals = []          # (net, column x, start y, layer of the column)

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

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
        self.box(M3, x - VIA2_PAD / 2, y - 0.42, x + VIA2_PAD / 2, y + VIA2_PAD / 2)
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


def mos_terminals(drawing, device, cell, x0, y0):
    layout = drawing.layout
    diff = shapes_of(layout, cell, DIFF)[0]
    metal1 = shapes_of(layout, cell, M1)
    guard = max(metal1, key=lambda b: b.top)
    strips = sorted((b for b in metal1 if b.bottom < diff.center().y < b.top and b.height() > 0.3),
                    key=lambda b: b.left)
    bound = cell.dbbox()
    drain, gate, source, bulk = device.nets[:4]

    # source and drain straps. Short fingers have no lower gate contacts, and
    # their source strips reach below the diffusion for the source strap.
    if len(strips) <= 2:
        y_source = y_drain = diff.center().y
    elif diff.height() >= SHORT_FINGER:
        y_source = diff.bottom + 0.25
        y_drain  = diff.top - 0.25
    else:
        if any(b.top < diff.bottom for b in metal1):
            sys.exit("csa.py: %s has fingers too short and too narrow to strap" % device.name)
        y_source = diff.bottom - 0.3
        y_drain  = diff.center().y
        for strip in strips[::2]:
            drawing.box(M1, x0 + strip.left, y0 + y_source, x0 + strip.right, y0 + strip.bottom)
    for i, strip in enumerate(strips):
        drawing.via1(x0 + strip.center().x, y0 + (y_source if i % 2 == 0 else y_drain))
    sources = [s for i, s in enumerate(strips) if i % 2 == 0]
    drains  = [s for i, s in enumerate(strips) if i % 2 == 1]
    if len(strips) > 2:
        drawing.box(M2, x0 + sources[0].center().x, y0 + y_source - 0.16,
                    x0 + sources[-1].center().x, y0 + y_source + 0.16)
        drawing.box(M2, x0 + drains[0].center().x, y0 + y_drain - 0.16,
                    x0 + drains[-1].center().x, y0 + y_drain + 0.16)
    drawing.jog(source, x0 + sources[0].center().x, x0 + bound.left - COLUMN_NEAR, y0 + y_source)
    drawing.jog(drain, x0 + drains[-1].center().x, x0 + bound.right + COLUMN_NEAR, y0 + y_drain)

    # gate bars over the contacts, widened for their vias. Short fingers get
    # their contacts alternately above and below, so both rows are barred.
    x_column = x0 + bound.right + COLUMN_FAR
    top_pads = sorted((b for b in metal1 if diff.top < b.bottom < guard.bottom), key=lambda b: b.left)
    low_pads = sorted((b for b in metal1 if b.top < diff.bottom and b.height() < 0.3),
                      key=lambda b: b.left)
    bars = [db.DBox(top_pads[0].left, top_pads[0].bottom, top_pads[-1].right, top_pads[0].bottom + 0.32)]
    if low_pads:
        bars.append(db.DBox(low_pads[0].left, low_pads[0].top - 0.32, low_pads[-1].right, low_pads[0].top))
    for bar in bars:
        if bar.width() < 0.3:
            bar = bar.enlarged(db.DVector((0.3 - bar.width()) / 2, 0))
        drawing.box(M1, x0 + bar.left, y0 + bar.bottom, x0 + bar.right, y0 + bar.top)
        x_gate = x0 + bar.right - 0.145
        drawing.via1(x_gate, y0 + bar.center().y)
        drawing.jog(gate, x_gate, x_column, y0 + bar.center().y)

    # guard ring
    y_bulk = y0 + guard.bottom + 0.16
    x_bulk = x0 + guard.left + 0.2
    drawing.via1(x_bulk, y_bulk)
    drawing.jog(bulk, x_bulk, x0 + bound.left - COLUMN_FAR, y_bulk)


def mim_terminals(drawing, nets, cell, x0, y0):
    metal4 = sorted(shapes_of(drawing.layout, cell, M4), key=lambda b: b.left)
    top_plate, bottom_contact = metal4[0], metal4[-1]
    for net, plate in ((nets[0], top_plate), (nets[1], bottom_contact)):
        x = x0 + plate.center().x
        drawing.terminals.append((net, snap(x), snap(y0 + plate.top - 0.2), M4))


def res_terminals(drawing, nets, cell, x0, y0, bridged):
    """nets and bridged give the low end first; a bridged end joins its neighbour in metal1"""
    ends = sorted(shapes_of(drawing.layout, cell, M1), key=lambda b: b.bottom)
    bound = cell.dbbox()
    x = x0 + ends[0].center().x
    pads = []
    for net, end, side, joined in zip(nets, (ends[0], ends[-1]), (-1, 1), bridged):
        y = y0 + end.center().y
        pads.append((x, y))
        if joined:
            continue
        column = x0 + (bound.left - COLUMN_NEAR if side < 0 else bound.right + COLUMN_NEAR)
        drawing.via1(x, y)
        drawing.jog(net, x, column, y)
    return pads


def resistor_chains(devices):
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
        if net in PORTS or uses[net] != 2 or len(sharing) != 2:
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
            bridged = (low in (inner, onward), high in (inner, onward))
            chain.append((name, (low, high), bridged))
            name, inner = (neighbours[name][onward], onward) if onward else (None, None)
        chains.append(chain)
    return chains


# ---------------------------------------------------------------- picture

def write_png(path):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(GDS_OUT)
    view.load_layer_props(os.path.join(PDK_ROOT, "sky130A", "libs.tech", "klayout", "tech",
                                       "sky130A.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    bound = view.active_cellview().cell.dbbox()
    width = 1600
    height = max(200, int(width * bound.height() / bound.width()))
    view.save_image(path, width, height)


# ---------------------------------------------------------------- main

def main():
    devices = read_netlist(NETLIST)
    for name in CAP_ROW:
        if name != "dummy" and name not in devices:
            sys.exit("csa.py: the feedback array needs %s" % name)

    # cells
    cells = {}
    unit = CAP_ROW[1]
    cells["csa_dummy"] = magic_parameters(devices[unit])
    for device in devices.values():
        cells["csa_" + device.name.lower()] = magic_parameters(device)
    folder = generate_cells(cells)

    drawing = Drawing()
    for cell in cells:
        drawing.layout.read(os.path.join(folder, cell + ".gds"))
    drawing.top = drawing.layout.create_cell("csa")

    # rows. The MOS capacitors and the resistors hang in a lower row, whose
    # nets rise over the upper row in metal4.
    chains = resistor_chains(devices)
    orientation = {}
    for chain in chains:
        for name, nets, bridged in chain:
            orientation[name] = (nets, bridged)
    lower = [d.name for d in devices.values() if d.kind == "mos" and d.nets[0] == d.nets[2]]
    lower += [name for chain in chains for name, _, _ in chain]
    upper = list(CAP_ROW) + [name for name in NEAR_ARRAY if name in devices]
    for kind in ("mos", "mim"):
        upper += [d.name for d in devices.values() if d.kind == kind and d.name not in upper + lower]
    resistor_ends = {}

    def is_mim(name):
        return name == "dummy" or devices[name].kind == "mim"

    def side_room(name, side):
        if is_mim(name):
            return SIDE_BARE
        if devices[name].kind == "mos":
            return SIDE_MOS
        return SIDE_BARE if orientation[name][1][side] else SIDE_COLUMN

    def place(row, y_top):
        x = 0.0
        for i, name in enumerate(row):
            cell = drawing.layout.cell("csa_" + name.lower())
            bound = cell.dbbox()
            if i > 0:
                x += side_room(row[i - 1], 1) + side_room(name, 0)
                if is_mim(row[i - 1]) != is_mim(name):
                    x += MIM_CLEAR
            x0 = snap(x - bound.left)
            y0 = snap(y_top - bound.top)
            drawing.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x0, y0)))
            if name == "dummy":
                mim_terminals(drawing, ("vss", "vss"), cell, x0, y0)
            else:
                device = devices[name]
                if device.kind == "mos":
                    mos_terminals(drawing, device, cell, x0, y0)
                elif device.kind == "mim":
                    mim_terminals(drawing, device.nets, cell, x0, y0)
                else:
                    nets, bridged = orientation[name]
                    resistor_ends[name] = res_terminals(drawing, nets, cell, x0, y0, bridged)
            x += bound.width()

    place(upper, 0.0)
    upper_terminals = list(drawing.terminals)
    upper_bottom = drawing.top.dbbox().bottom
    metal4_blocks = [(i.dbbox().left, i.dbbox().right) for i in drawing.top.each_inst()
                     if i.cell.name in ["csa_" + n.lower() for n in upper if is_mim(n)]]

    drawing.terminals = []
    lower_nets = set()
    for name in lower:
        if devices[name].kind == "mos":
            lower_nets |= set(devices[name].nets)
        else:
            nets, bridged = orientation[name]
            lower_nets |= {net for net, joined in zip(nets, bridged) if not joined}
    lane_y = {}
    for i, net in enumerate(sorted(lower_nets)):
        lane_y[net] = snap(upper_bottom - CHANNEL_GAP - i * TRACK_PITCH)
    place(lower, min(lane_y.values()) - CHANNEL_GAP)
    lower_terminals = drawing.terminals

    # metal1 bridges along each resistor chain
    for chain in chains:
        for k in range(len(chain) - 1):
            end = 1 if k % 2 == 0 else 0
            (x1, y1), (x2, y2) = resistor_ends[chain[k][0]][end], resistor_ends[chain[k + 1][0]][end]
            drawing.box(M1, snap(x1), snap(y1 - 0.25), snap(x2), snap(y2 + 0.25))

    # lanes of the lower row and their metal4 risers. A riser keeps clear of
    # the upper row's MIMs and of every metal3 column that it could meet.
    taken = [t[1] for t in upper_terminals + lower_terminals]
    drawing.terminals = list(upper_terminals)
    for net, y in lane_y.items():
        columns = [t for t in lower_terminals if t[0] == net]
        for _, column, start, layer in columns:
            drawing.box(layer, column - COLUMN_W / 2, start - COLUMN_W / 2,
                        column + COLUMN_W / 2, y + COLUMN_W / 2)
            drawing.via2(column, y)
        middle = sum(t[1] for t in columns) / len(columns)
        for step in range(100000):
            riser = snap(middle + (step // 2) * 0.1 * (1 if step % 2 == 0 else -1))
            if all(abs(riser - x) >= 0.9 for x in taken) and \
               all(not (left - 0.8 < riser < right + 0.8) for left, right in metal4_blocks):
                break
        taken.append(riser)
        xs = [t[1] for t in columns] + [riser]
        drawing.box(M2, min(xs) - TRACK_W / 2, y - TRACK_W / 2, max(xs) + TRACK_W / 2, y + TRACK_W / 2)
        drawing.via2(riser, y)
        drawing.via3(riser, y)
        drawing.terminals.append((net, riser, y, M4))

    # channel, one metal2 track a net, each terminal on its own column
    row_top = max(t[2] for t in drawing.terminals)
    nets = list(TRACK_ORDER)
    nets += sorted({t[0] for t in drawing.terminals} - set(PORTS))
    track_y = {}
    for i, net in enumerate(nets):
        track_y[net] = row_top + CHANNEL_GAP + i * TRACK_PITCH

    for net, column, start, layer in drawing.terminals:
        y = track_y[net]
        drawing.box(layer, column - COLUMN_W / 2, start - COLUMN_W / 2,
                    column + COLUMN_W / 2, y + COLUMN_W / 2)
        if layer == M4:
            drawing.via3(column, y)
        drawing.via2(column, y)

    for net in nets:
        columns = [t[1] for t in drawing.terminals if t[0] == net]
        if not columns:
            sys.exit("csa.py: port %s has no device" % net)
        y = track_y[net]
        left, right = min(columns) - TRACK_W / 2, max(columns) + TRACK_W / 2
        drawing.box(M2, left, y - TRACK_W / 2, right, y + TRACK_W / 2)
        if net in PORTS:
            drawing.box(M2PIN, left, y - TRACK_W / 2, left + TRACK_W, y + TRACK_W / 2)
            text = db.DText(net, db.DTrans(left + TRACK_W / 2, y))
            drawing.top.shapes(drawing.layout.layer(*M2TEXT)).insert(text)
            drawing.top.shapes(drawing.layout.layer(*M2PIN)).insert(text)

    os.makedirs(BUILD, exist_ok=True)
    drawing.layout.write(GDS_OUT)
    bound = drawing.top.dbbox()
    print("csa.py: %d devices, %.1f x %.1f um, %s" % (len(devices), bound.width(), bound.height(),
                                                     os.path.relpath(GDS_OUT, ROOT)))


if __name__ == "__main__":
    if sys.argv[1:2] == ["--png"]:
        write_png(sys.argv[2])
    else:
        main()
