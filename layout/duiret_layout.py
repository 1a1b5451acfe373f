# ==============================================================================
# duiret_layout.py : draws the bit cells, the core and its critical path
# ==============================================================================
# Run from the project's root:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#       klayout -zz -r layout/duiret_layout.py
# Device sizes are read from spice/duiret_cell.spice and spice/plain_cell.spice.

import math
import os
import re

import pya

ROOT   = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "gds")

ROWS    = 16
COLUMNS = 16

# ------------------------------------------------------------------------------
# Row lines
# ------------------------------------------------------------------------------
# The row line that drives each gate. The tri-state enables must stay off
# while their row is written: the PMOS enable on WL, the NMOS enable on WLB.
GATE_LINES = {"pg": "wl", "tpe": "wl", "tne": "wlb"}

# ------------------------------------------------------------------------------
# Cell kinds
# ------------------------------------------------------------------------------
# Devices drawn in each kind of cell
ROLES = {"hardened": ["pg", "pd", "pu", "tne", "tni", "tpe", "tpi"],
         "plain":    ["pg", "pd", "pu"],
         "load":     ["pg"]}

# Gate column of each device, a Frame attribute
COLUMN_OF = {"pg": "x_pg", "tne": "x_en", "tpe": "x_en", "tni": "x_in", "tpi": "x_in",
             "pd": "x_inv", "pu": "x_inv"}

# Positions of the critical-path variant that hold a load cell
LOADS = frozenset((row, column) for row in range(ROWS - 1) for column in range(COLUMNS - 1))

# ------------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ------------------------------------------------------------------------------
LAYERS = {
    "activ":   (1, 0),
    "poly":    (5, 0),
    "cont":    (6, 0),
    "psd":     (14, 0),
    "nwell":   (31, 0),
    "metal1":  (8, 0),
    "via1":    (19, 0),
    "metal2":  (10, 0),
    "via2":    (29, 0),
    "metal3":  (30, 0),
    "m1pin":   (8, 2),
    "m2pin":   (10, 2),
    "m3pin":   (30, 2),
    "m1text":  (8, 25),
    "polypin": (5, 2),
}

# ------------------------------------------------------------------------------
# Rule values used in placement (um)
# ------------------------------------------------------------------------------
ACTIV_SPACE  = 0.21
CONT         = 0.16
VIA          = 0.19
PAD          = 0.30     # poly and Metal1 landing around one contact
STUB_PITCH   = 0.42     # Metal2 centre to centre, 0.20 wide
STRAP_PITCH  = 0.45     # Metal3 row lines, 0.24 apart for their long run
RAIL         = 0.34     # half rail inside the cell; the neighbour row adds the rest
ROW_MARGIN   = 1.00     # rail to device row, room for the gate landing pads
GAP_LINE     = 0.26     # device row to the cross-coupling line centre
LINE_STEP    = 0.40     # between the q and qb cross-coupling lines
EDGE         = 0.15     # cell edge to the outer diffusion
CENTRE_PAD   = 0.14     # inner storage-node bar to its gate contact
CENTRE_HALF  = 0.26     # gate contact to the cell's centre line


# ==============================================================================
# Netlist
# ==============================================================================
def spice_value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([0-9.eE+-]+)([fpnum]?)", text.strip().lower())
    if not match:
        raise ValueError("unreadable value " + text)
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def read_devices(path, subckt):
    """Instance name -> model, w and l in um, ng."""
    devices = {}
    inside = False
    with open(path) as handle:
        for line in handle:
            line = line.split("$")[0].strip()
            if not line or line.startswith("*"):
                continue
            words = line.split()
            if words[0].lower() == ".subckt":
                inside = words[1] == subckt
                continue
            if words[0].lower() == ".ends":
                inside = False
                continue
            if not inside or words[0][0].lower() != "x":
                continue
            params = dict(word.split("=", 1) for word in words if "=" in word)
            model = [word for word in words if "=" not in word][5]
            devices[words[0][1:].lower()] = {
                "model": model,
                "w": round(spice_value(params["w"]) * 1e6, 4),
                "l": round(spice_value(params["l"]) * 1e6, 4),
                "ng": int(params.get("ng", "1")),
            }
    if not devices:
        raise SystemExit("no devices in %s of %s" % (subckt, path))
    for name, device in devices.items():
        if device["ng"] != 1:
            raise SystemExit("%s: only ng=1 is drawn" % name)
    return devices


# ==============================================================================
# Drawing helpers
# ==============================================================================
class Pen:
    """Draws into a cell through a transformation (the half cell's mirror)."""

    def __init__(self, layout, cell, trans=pya.DCplxTrans()):
        self.layout = layout
        self.cell = cell
        self.trans = trans

    def layer(self, name):
        layer, datatype = LAYERS[name]
        return self.layout.layer(layer, datatype)

    def box(self, name, x1, y1, x2, y2):
        shape = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.layer(name)).insert(shape.transformed(self.trans))

    def square(self, name, x, y, size):
        self.box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, name, text, x, y, size=0.16):
        x, y = snap(x), snap(y)
        self.square(name, x, y, size)
        point = self.trans * pya.DPoint(x, y)
        self.cell.shapes(self.layer(name)).insert(pya.DText(text, point.x, point.y))

    def name(self, layer, text, x, y):
        """Net name without a pin, for an inner net that a bench sets."""
        point = self.trans * pya.DPoint(snap(x), snap(y))
        self.cell.shapes(self.layer(layer)).insert(pya.DText(text, point.x, point.y))

    def instance(self, child, x, y):
        self.cell.insert(pya.DCellInstArray(child.cell_index(), self.trans * pya.DCplxTrans(x, y)))


def snap(value):
    return round(value / 0.005) * 0.005


def ceil_grid(value):
    return math.ceil(value / 0.005 - 1e-6) * 0.005


# ==============================================================================
# Devices
# ==============================================================================
class Device:
    """One SG13_dev transistor PCell and the outline of its layers."""

    cache = {}

    def __init__(self, layout, kind, w, l):
        key = (kind, w, l)
        if key not in Device.cache:
            params = {"w": "%gu" % w, "l": "%gu" % l, "ng": "1"}
            Device.cache[key] = layout.create_cell(kind, "SG13_dev", params)
        self.cell = Device.cache[key]
        self.kind = kind
        self.l = l

        def boxes(name):
            layer = layout.layer(*LAYERS[name])
            return [shape.dbox for shape in self.cell.shapes(layer).each() if shape.is_box()]

        activ = boxes("activ")
        poly = boxes("poly")
        metal = sorted(boxes("metal1"), key=lambda box: box.left)
        if not activ or not poly or len(metal) < 2:
            raise SystemExit("PCell %s w=%g l=%g drew no device" % (kind, w, l))
        self.activ = activ[0]
        for box in activ[1:]:
            self.activ = self.activ + box
        self.poly = poly[0]
        self.bars = (metal[0], metal[-1])
        self.gate_x = self.poly.center().x
        self.height = self.activ.height()

    def left_reach(self):
        return self.gate_x - self.activ.left

    def right_reach(self):
        return self.activ.right - self.gate_x


class Placed:
    """A device placed in a half cell: gate centre at x, diffusion bottom at y."""

    def __init__(self, pen, device, x, y):
        self.device = device
        self.dx = x - device.gate_x
        self.dy = y - device.activ.bottom
        pen.instance(device.cell, self.dx, self.dy)

    def bar(self, side):
        box = self.device.bars[0 if side == "left" else 1]
        return box.moved(pya.DVector(self.dx, self.dy))

    def poly(self):
        return self.device.poly.moved(pya.DVector(self.dx, self.dy))


# ==============================================================================
# Bit cell geometry
# ==============================================================================
class Frame:
    """Column and row positions shared by both halves and by both cells."""

    def __init__(self, layout, sizes):
        self.devices = {}
        for name, size in sizes.items():
            kind = "pmos" if "pmos" in size["model"] else "nmos"
            self.devices[name] = Device(layout, kind, size["w"], size["l"])

        def side(role):
            return [self.devices[name] for name in (role + "_q", role + "_qb")
                    if name in self.devices]

        def pitch(left_roles, right_roles):
            reach = 0.0
            for left, right in zip(left_roles, right_roles):
                for a in side(left):
                    for b in side(right):
                        reach = max(reach, a.right_reach() + ACTIV_SPACE + b.left_reach())
            return ceil_grid(reach)

        # gate columns, from the bitline inwards
        self.x_pg = ceil_grid(EDGE + max(d.left_reach() for d in side("pg")))
        self.x_en = self.x_pg + pitch(["pg"], ["tne"])
        self.x_in = self.x_en + pitch(["tne", "tpe"], ["tni", "tpi"])
        self.x_inv = self.x_in + pitch(["tni", "tpi"], ["pd", "pu"])

        inner_bar = max(d.bars[1].center().x - d.gate_x for d in side("pd") + side("pu"))
        longest = max(d.l for d in side("pd") + side("pu"))
        self.x_node = self.x_inv + ceil_grid(max(inner_bar + CENTRE_PAD,
                                                 longest / 2 + 0.18 + PAD / 2))
        self.width = 2 * (self.x_node + CENTRE_HALF)
        self.x_bitline = EDGE + 0.15
        self.x_pg_stub = self.x_bitline + STUB_PITCH
        self.x_tne_stub = self.x_en
        self.x_tpe_stub = self.x_en + STUB_PITCH

        # rows, from the vss rail up
        nmos = [d for d in self.devices.values() if d.kind == "nmos"]
        pmos = [d for d in self.devices.values() if d.kind == "pmos"]
        self.y_pad_low = RAIL + 0.18 + PAD / 2
        self.y_wl = 0.26
        self.y_wlb = self.y_wl + STRAP_PITCH
        self.y_nmos = ROW_MARGIN
        self.y_nmos_top = self.y_nmos + max(d.height for d in nmos)
        self.y_line = {"q": self.y_nmos_top + GAP_LINE,
                       "qb": self.y_nmos_top + GAP_LINE + LINE_STEP}
        self.y_pmos = self.y_line["qb"] + GAP_LINE
        self.y_pmos_top = self.y_pmos + max(d.height for d in pmos)
        self.y_pad_high = self.y_pmos_top + 0.18 + PAD / 2
        self.height = ceil_grid(self.y_pmos_top + ROW_MARGIN)
        self.y_nwell = snap((self.y_nmos_top + self.y_pmos) / 2)

    def strap_y(self, line):
        return self.y_wl if line == "wl" else self.y_wlb

    def stub_x(self, role, half):
        x = {"pg": self.x_pg_stub, "tne": self.x_tne_stub, "tpe": self.x_tpe_stub}[role]
        return x if half == "q" else self.width - x


def strip(pen, bar, y):
    pen.box("metal1", bar.left, min(bar.bottom, y), bar.right, max(bar.top, y))


def join(pen, left, right):
    bottom = max(left.bottom, right.bottom)
    top = min(left.top, right.top)
    pen.box("metal1", left.left, bottom, right.right, top)


def draw_half(pen, frame, node, kind):
    """One storage node with its devices, drawn left of the centre line."""
    placed = {}
    for role in ROLES[kind]:
        device = frame.devices["%s_%s" % (role, node)]
        y = frame.y_nmos if device.kind == "nmos" else frame.y_pmos
        placed[role] = Placed(pen, device, getattr(frame, COLUMN_OF[role]), y)

    if kind == "load":
        tie_inner(pen, frame, node, placed)
    else:
        wire_node(pen, frame, node, placed, kind == "hardened")

    # bitline contact
    bitline_bar = placed["pg"].bar("left")
    x_bl, y_bl = bitline_bar.center().x, bitline_bar.center().y
    pen.square("metal1", x_bl, y_bl, PAD)
    pen.square("via1", x_bl, y_bl, VIA)

    # row-line gates: poly landing, Metal1 to the stub, Metal2 stub over both straps
    gates = [("pg", frame.y_pad_low)]
    if kind == "hardened":
        gates += [("tne", frame.y_pad_low), ("tpe", frame.y_pad_high)]
    for role, y_pad in gates:
        gate = placed[role].poly()
        x_gate = gate.center().x
        x_stub = frame.stub_x(role, "q")
        if y_pad < gate.bottom:
            pen.box("poly", gate.left, y_pad, gate.right, gate.bottom + 0.01)
        else:
            pen.box("poly", gate.left, gate.top - 0.01, gate.right, y_pad)
        pen.square("poly", x_gate, y_pad, PAD)
        pen.square("cont", x_gate, y_pad, CONT)
        pen.box("metal1", min(x_gate, x_stub) - PAD / 2, y_pad - PAD / 2,
                max(x_gate, x_stub) + PAD / 2, y_pad + PAD / 2)
        pen.square("via1", x_stub, y_pad, VIA)
        bottom = min(frame.y_wl, y_pad) - VIA / 2 - 0.05
        top = max(frame.y_wlb, y_pad, bottom + 0.72 - VIA / 2) + VIA / 2 + 0.05
        pen.box("metal2", x_stub - 0.1, bottom, x_stub + 0.1, top)

    return placed


def tie_inner(pen, frame, node, placed):
    """The load cell's pass device, its inner terminal run to the vss rail."""
    # The inner terminal goes to vss rather than floating, so that the bitline
    # keeps the off pass device's leakage and no node is left without a DC path.
    bar = placed["pg"].bar("right")
    y_line = frame.y_line[node]
    x_tie = frame.x_en
    strip(pen, bar, y_line)
    pen.box("metal1", bar.left, y_line - 0.08, x_tie + 0.08, y_line + 0.08)
    pen.box("metal1", x_tie - 0.08, RAIL / 2, x_tie + 0.08, y_line + 0.08)


def wire_node(pen, frame, node, placed, hardened):
    """Supplies, storage node and cross-coupling of a full cell's half."""
    other = "qb" if node == "q" else "q"

    # supplies
    strip(pen, placed["pd"].bar("left"), RAIL / 2)
    strip(pen, placed["pu"].bar("left"), frame.height - RAIL / 2)
    if hardened:
        strip(pen, placed["tni"].bar("right"), RAIL / 2)
        strip(pen, placed["tpi"].bar("right"), frame.height - RAIL / 2)
        join(pen, placed["tni"].bar("right"), placed["pd"].bar("left"))
        join(pen, placed["tpi"].bar("right"), placed["pu"].bar("left"))

    # tri-state internal nodes
    if hardened:
        join(pen, placed["tne"].bar("right"), placed["tni"].bar("left"))
        join(pen, placed["tpe"].bar("right"), placed["tpi"].bar("left"))

    # storage node
    y_line = frame.y_line[node]
    node_bars = [placed["pg"].bar("right"), placed["pd"].bar("right"), placed["pu"].bar("right")]
    if hardened:
        node_bars += [placed["tne"].bar("left"), placed["tpe"].bar("left")]
    for bar in node_bars:
        strip(pen, bar, y_line)
    x_pad = frame.x_node
    left = min(bar.left for bar in node_bars)
    pen.box("metal1", left, y_line - 0.08, x_pad, y_line + 0.08)
    pen.square("metal1", x_pad, y_line, PAD)
    pen.square("cont", x_pad, y_line, CONT)
    pen.square("poly", x_pad, y_line, PAD)

    # storage node onto the other half's inverter gates
    far_gate = frame.x_in if hardened else frame.x_inv
    far_length = max(frame.devices["%s_%s" % (role, other)].l
                     for role in (("tni", "tpi") if hardened else ("pd", "pu")))
    pen.box("poly", x_pad, y_line - 0.065, frame.width - far_gate + far_length / 2, y_line + 0.065)

    # inverter gates through the gap
    pairs = [("pd", "pu")] + ([("tni", "tpi")] if hardened else [])
    for low, high in pairs:
        low_poly, high_poly = placed[low].poly(), placed[high].poly()
        half = max(low_poly.width(), high_poly.width()) / 2
        x = getattr(frame, COLUMN_OF[low])
        pen.box("poly", x - half, low_poly.top - 0.01, x + half, high_poly.bottom + 0.01)


def draw_body(layout, name, frame, kind):
    """The bit cell without its row straps and strap vias."""
    cell = layout.create_cell(name)
    pen = Pen(layout, cell)
    mirror = pya.DCplxTrans(1.0, 180.0, True, frame.width, 0.0)
    placed = {"q": draw_half(pen, frame, "q", kind),
              "qb": draw_half(Pen(layout, cell, mirror), frame, "qb", kind)}
    width, height = frame.width, frame.height

    # rails and ties
    pen.box("metal1", 0, 0, width, RAIL)
    pen.box("metal1", 0, height - RAIL, width, height)
    pen.box("activ", 0, 0, width, RAIL - 0.02)
    pen.box("psd", -0.03, -0.03, width + 0.03, RAIL + 0.01)
    pen.box("activ", 0, height - RAIL + 0.02, width, height)
    x = 0.2
    while x + CONT <= width - 0.2:
        pen.box("cont", x, 0.09, x + CONT, 0.09 + CONT)
        pen.box("cont", x, height - 0.09 - CONT, x + CONT, height - 0.09)
        x += 0.5

    # wells and implant
    pen.box("nwell", -0.31, frame.y_nwell, width + 0.31, height + 0.31)
    psd = pya.DBox()
    for half, trans in (("q", pya.DCplxTrans()), ("qb", mirror)):
        for p in placed[half].values():
            if p.device.kind == "pmos":
                for shape in p.device.cell.shapes(layout.layer(*LAYERS["psd"])).each():
                    psd += shape.dbox.moved(pya.DVector(p.dx, p.dy)).transformed(trans)
    if not psd.empty():
        pen.box("psd", psd.left, psd.bottom, psd.right, psd.top)

    # The PCells mark their terminals as pins; only the top cells carry ports.
    cell.flatten(-1, False)
    for name in ("m1pin", "polypin"):
        cell.shapes(layout.layer(*LAYERS[name])).clear()
    return cell


# ==============================================================================
# Straps
# ==============================================================================
def strap_via(pen, frame, half, role):
    """Via2 from one row-line gate stub to the strap of its line."""
    pen.square("via2", frame.stub_x(role, half), frame.strap_y(GATE_LINES[role]), VIA)


def gate_roles(hardened):
    return ["pg", "tne", "tpe"] if hardened else ["pg"]


def straps(pen, frame, x1, x2, lines):
    for line in lines:
        y = frame.strap_y(line)
        pen.box("metal3", x1, y - 0.1, x2, y + 0.1)


def leaf_top(layout, name, body, frame, hardened):
    top = layout.create_cell(name)
    pen = Pen(layout, top)
    pen.instance(body, 0, 0)
    lines = ["wl", "wlb"] if hardened else ["wl"]
    straps(pen, frame, 0, frame.width, lines)
    for half in ("q", "qb"):
        for role in gate_roles(hardened):
            strap_via(pen, frame, half, role)
    pen.box("metal2", frame.x_bitline - 0.1, 0, frame.x_bitline + 0.1, frame.height)
    x_blb = frame.width - frame.x_bitline
    pen.box("metal2", x_blb - 0.1, 0, x_blb + 0.1, frame.height)

    # ports
    pen.label("m2pin", "bl", frame.x_bitline, frame.height / 2)
    pen.label("m2pin", "blb", x_blb, frame.height / 2)
    for line in lines:
        pen.label("m3pin", line, frame.width / 2, frame.strap_y(line))
    pen.label("m1pin", "q", frame.x_node, frame.y_line["q"])
    pen.label("m1pin", "qb", frame.width - frame.x_node, frame.y_line["qb"])
    pen.label("m1pin", "vss", frame.width / 2, RAIL / 2)
    pen.label("m1pin", "vdd", frame.width / 2, frame.height - RAIL / 2)
    return top


# ==============================================================================
# Core
# ==============================================================================
def core_top(layout, name, bodies, frame, loads=frozenset()):
    top = layout.create_cell(name)
    pen = Pen(layout, top)
    width, height = frame.width, frame.height
    right = (COLUMNS + 1) * width

    def place(row, column):
        """Transformation of the cell at (row, column); odd rows are flipped."""
        if row % 2:
            return pya.DCplxTrans(1.0, 0.0, True, column * width, (row + 1) * height)
        return pya.DCplxTrans(column * width, row * height)

    # cells
    for row in range(ROWS):
        for column in range(COLUMNS + 1):
            trans = place(row, column)
            if (row, column) in loads:
                top.insert(pya.DCellInstArray(bodies["load"].cell_index(), trans))
                for half in ("q", "qb"):
                    strap_via(Pen(layout, top, trans), frame, half, "pg")
                continue

            plain = column == COLUMNS and row == ROWS - 1
            top.insert(pya.DCellInstArray(bodies["plain" if plain else "hardened"].cell_index(), trans))
            cell_pen = Pen(layout, top, trans)
            for half in ("q", "qb"):
                for role in gate_roles(not plain):
                    strap_via(cell_pen, frame, half, role)

            # dummy column: WL held at vss, WLB at vdd
            # The tie pads reach the row boundary, where the flipped neighbour's
            # pads of the same supply join them.
            # The dummies are alike and interchangeable, so the extracted
            # netlist can name their storage nets only from these labels.
            if column == COLUMNS and not plain:
                cell_pen.name("m1text", "qd_r%d" % row, frame.x_node, frame.y_line["q"])
                cell_pen.name("m1text", "qbd_r%d" % row, frame.width - frame.x_node,
                              frame.y_line["qb"])
                x, y_tie = width / 2, 0.22
                cell_pen.square("via2", x, frame.y_wl, VIA)
                cell_pen.square("via1", x, y_tie, VIA)
                cell_pen.box("metal2", x - 0.19, 0, x + 0.19, frame.y_wl + 0.145)
                cell_pen.box("metal3", x - 0.1, frame.y_wlb, x + 0.1, height - y_tie)
                cell_pen.square("via2", x, height - y_tie, VIA)
                cell_pen.square("via1", x, height - y_tie, VIA)
                cell_pen.box("metal2", x - 0.19, height - 0.41, x + 0.19, height)
                cell_pen.box("metal3", x - 0.19, height - 0.41, x + 0.19, height)

    # row straps
    for row in range(ROWS):
        row_pen = Pen(layout, top, place(row, 0))
        full = COLUMNS * width - 0.15
        straps(row_pen, frame, -2.0, right if row == ROWS - 1 else full, ["wl", "wlb"])
        if row < ROWS - 1:
            straps(row_pen, frame, full + 0.3, right - 0.15, ["wl", "wlb"])
        row_pen.label("m3pin", "wl%d" % row, -1.8, frame.y_wl)
        row_pen.label("m3pin", "wlb%d" % row, -1.8, frame.y_wlb)

    # bitlines
    total = ROWS * height
    for column in range(COLUMNS + 1):
        for x, name in ((frame.x_bitline, "bl"), (width - frame.x_bitline, "blb")):
            x += column * width
            pen.box("metal2", x - 0.1, 0, x + 0.1, total)
            text = (name + "p") if column == COLUMNS else "%s%d" % (name, column)
            pen.label("m2pin", text, x, 0.2)

    # supplies: rails joined by Metal2 at the left edge
    x_vss, x_vdd = -1.4, -0.7
    pen.box("metal2", x_vss - 0.1, 0, x_vss + 0.1, total)
    pen.box("metal2", x_vdd - 0.1, 0, x_vdd + 0.1, total)
    for boundary in range(ROWS + 1):
        y = boundary * height
        supply = "vss" if boundary % 2 == 0 else "vdd"
        low = y - (RAIL if boundary > 0 else 0)
        high = y + (RAIL if boundary < ROWS else 0)
        pen.box("metal1", -1.7, low, 0, high)
        x = x_vss if supply == "vss" else x_vdd
        y_via = min(max(y, low + 0.15), high - 0.15)
        pen.box("metal1", x - 0.15, y_via - 0.15, x + 0.15, y_via + 0.15)
        pen.square("via1", x, y_via, VIA)
    pen.label("m2pin", "vss", x_vss, total / 2)
    pen.label("m2pin", "vdd", x_vdd, total / 2)

    # strike and comparison nodes
    for name, row, column in (("qh", ROWS - 1, COLUMNS - 1), ("qp", ROWS - 1, COLUMNS)):
        cell_pen = Pen(layout, top, place(row, column))
        cell_pen.label("m1pin", name, frame.x_node, frame.y_line["q"])
        cell_pen.label("m1pin", name[0] + "b" + name[1], frame.width - frame.x_node, frame.y_line["qb"])
    return top


# ==============================================================================
# Main
# ==============================================================================
def write(layout, top, name):
    os.makedirs(OUTPUT, exist_ok=True)
    path = os.path.join(OUTPUT, name + ".gds")
    options = pya.SaveLayoutOptions()
    options.select_cell(top.cell_index())
    layout.write(path, options)
    print("wrote", path)


def main():
    hard_sizes = read_devices(os.path.join(ROOT, "spice", "duiret_cell.spice"), "duiret_cell")
    plain_sizes = read_devices(os.path.join(ROOT, "spice", "plain_cell.spice"), "plain_cell")
    for name, size in plain_sizes.items():
        if size != hard_sizes.get(name):
            raise SystemExit("plain_cell %s differs from duiret_cell; the plain cell "
                             "reuses the hardened core" % name)

    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    frame = Frame(layout, hard_sizes)
    bodies = {"hardened": draw_body(layout, "duiret_bit", frame, "hardened"),
              "plain":    draw_body(layout, "plain_bit", frame, "plain"),
              "load":     draw_body(layout, "load_bit", frame, "load")}

    cells = {"duiret_cell": leaf_top(layout, "duiret_cell", bodies["hardened"], frame, True),
             "plain_cell":  leaf_top(layout, "plain_cell", bodies["plain"], frame, False),
             "duiret_core": core_top(layout, "duiret_core", bodies, frame),
             "duiret_path": core_top(layout, "duiret_path", bodies, frame, LOADS)}
    for name, top in cells.items():
        write(layout, top, name)
    print("cell %.3f x %.3f um" % (frame.width, frame.height))


main()
