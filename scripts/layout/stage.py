import argparse
import os
import re
import sys

import klayout.db as db

KLAYOUT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path.append(os.path.join(KLAYOUT, "python"))
sys.path.append(os.path.join(KLAYOUT, "python", "pycell4klayout-api", "source", "python"))
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev PCell library

# LAYERS
ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
M1 = (8, 0)
PSD = (14, 0)
V1 = (19, 0)
M2 = (10, 0)
V2 = (29, 0)
M3 = (30, 0)
V3 = (49, 0)
M4 = (50, 0)
V4 = (66, 0)
M5 = (67, 0)
TV1 = (125, 0)
TM1 = (126, 0)
NWELL = (31, 0)
M3_PIN = (30, 2)
M3_TEXT = (30, 25)

# PITCHES (um)
GATE_COLUMN = 0.65
FOOTPRINT_GAP = 0.25     # between the footprints of two devices of one row
AXIS_GAP = 7.0           # keeps drops clear of the twists and leaves lanes for trunks on the axis
ROW_GAP = 1.2            # between two rows that share no channel
TRACK_PITCH = 0.5
CHANNEL_MARGIN = 0.7
LANDING = 1.0            # from the top track to the landing strip of a shared channel
TWIST = 0.3              # half length of the crossing of a twisted pair
UNIT = 2.6               # MDAC unit capacitor side
UNIT_PITCH = 4.2         # keeps neighbouring TopMetal1 strips 1.68 apart
EXIT_GAP = 2.0           # widens the gap after the inner dummy column for the summing-node TopVia1
CAP_GAP = 2.0
RAIL_WIDTH = 1.0
RAIL_MARGIN = 1.5        # from the widest row to the inner rail

PORTS = ("avdd avss inp inn outp outn vbp vbn vcm_in vcm_out smp smpb smpe amp ampb str sht shtb "
         "ini inib cm1 cm1b cm2 cm2b sd sdb dec").split()

# MIRROR
# Nets of the p half and their partners in the n half; every other net is its own image. The MDAC's up and down
# logic and its seed logic differ in topology, so their internal nets pair by position, each with the node that
# lies beside the same decision input.
PAIRS = ("sump/sumn outn/outp inp/inn dp/dn dec/xcmp_decb "
         "xota_xp/xota_xn xota_zp/xota_zn xota_ap/xota_an xota_rp/xota_rn xota_qp/xota_qn "
         "xcmp_o1/xcmp_o2 xcmp_x1/xcmp_x2 xcmp_o1b/xcmp_o2b xcmp_dp_s/xcmp_dn_s xcmp_dec_s/xcmp_decb_s "
         "xmdac_cfp/xmdac_cfn xmdac_cs1p/xmdac_cs1n xmdac_cs2p/xmdac_cs2n xmdac_seedp/xmdac_seedn "
         "xmdac_up/xmdac_down xmdac_upb/xmdac_downb xmdac_seed_smp/xmdac_seed_amp "
         "xmdac_seed_smpb/xmdac_seed_ampb xmdac_seed_s1/xmdac_seed_s2 xmdac_up_pu/xmdac_down_s1 "
         "xmdac_up_pd/xmdac_down_s2").split()
MIRROR = {}
for pair in PAIRS:
    left, right = pair.split("/")
    MIRROR[left], MIRROR[right] = right, left


def mirror(net):
    return MIRROR.get(net, net)


# NETLISTS
def microns(value):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.e]+)([fpnum]?)", value.lower())
    return round(float(match.group(1)) * scale.get(match.group(2), 1.0) * 1e6, 4)


def read_subcircuits(paths):
    cells = {}
    for path in paths:
        lines = []
        for line in open(path):
            line = line.rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        name = None
        for line in lines:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                name = words[1]
                cells[name] = {"ports": words[2:], "devices": []}
            elif words[0].lower() == ".ends":
                name = None
            elif name:
                nodes = [w for w in words[1:] if "=" not in w]
                params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
                cells[name]["devices"].append((words[0], nodes[:-1], nodes[-1], params))
    return cells


def flatten(cells, top):
    devices = {}
    for inst, nodes, cell, _ in cells[top]["devices"]:
        if cell not in cells:
            continue
        mapping = dict(zip(cells[cell]["ports"], nodes))
        for name, pins, model, params in cells[cell]["devices"]:
            nets = [mapping.get(p, inst + "_" + p) for p in pins]
            devices[inst + "." + name] = {"name": inst + "." + name, "model": model, "nets": nets,
                                          "params": params}
    return devices


# DRAWING
class Layout:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("stage")
        self.pcells = {}

    def box(self, cell, spec, x1, y1, x2, y2):
        box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        cell.shapes(self.layout.layer(*spec)).insert(box)

    def square(self, cell, spec, x, y, half):
        self.box(cell, spec, x - half, y - half, x + half, y + half)

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise SystemExit("PCell %s %s was not made" % (name, params))
            self.pcells[key] = cell
        return self.pcells[key]

    def shapes(self, cell, spec):
        region = db.Region(cell.begin_shapes_rec(self.layout.layer(*spec))).merged()
        return sorted((p.bbox().to_dtype(self.layout.dbu) for p in region.each()),
                      key=lambda b: (b.left, b.bottom))

    def stack_m5_to_m2(self, cell, x, y):
        for spec, half in ((V4, 0.095), (M4, 0.2), (V3, 0.095), (M3, 0.2), (V2, 0.095), (M2, 0.2)):
            self.square(cell, spec, x, y, half)


# Each row is its own cell, drawn about the axis at x = 0 with its terminals below, and placed once the channel
# it faces is sized. A row under its channel is flipped. A terminal is an M2 landing (net, x, y) from which an M2
# vertical runs to the net's M3 track in that channel.
class Row:
    def __init__(self, drawing, name):
        self.drawing = drawing
        self.cell = drawing.layout.create_cell(name)
        self.terminals = []
        self.blocks = []         # Metal4 inside the row: (x1, y1, x2, y2)
        self.taps = []           # (net, x, y) of the tap vias, one each side
        self.bottom = 0.0
        self.top = 0.0
        self.y = 0.0
        self.flipped = False
        self.channel = None

    def box(self, spec, *corners):
        self.drawing.box(self.cell, spec, *corners)

    def square(self, spec, x, y, half):
        self.drawing.square(self.cell, spec, x, y, half)

    def place(self, pcell, x, y, rotation=0, mirrored=False):
        if mirrored:
            trans = db.DCplxTrans(1.0, 180.0 + rotation, True, x, y)
        else:
            trans = db.DCplxTrans(1.0, rotation, False, x, y)
        self.cell.insert(db.DCellInstArray(pcell.cell_index(), trans))
        return trans

    def extend(self, bottom, top):
        self.bottom = min(self.bottom, bottom)
        self.top = max(self.top, top)


class Frame:
    """Local drawing frame of one device: x' = origin + sign * x."""

    def __init__(self, row, origin, sign):
        self.row, self.origin, self.sign = row, origin, sign

    def x(self, x):
        return self.origin + self.sign * x

    def box(self, spec, x1, y1, x2, y2):
        self.row.box(spec, self.x(x1), y1, self.x(x2), y2)

    def square(self, spec, x, y, half):
        self.row.square(spec, self.x(x), y, half)

    def terminal(self, net, x, y):
        self.row.terminals.append((net, self.x(x), y))


def frame_trans(origin, sign):
    if sign > 0:
        return db.DCplxTrans(1.0, 0.0, False, origin, 0.0)
    return db.DCplxTrans(1.0, 180.0, True, origin, 0.0)


# TRANSISTORS
def mos_pcell(drawing, device):
    p = device["params"]
    kind = "pmos" if "pmos" in device["model"] else "nmos"
    w, l, ng = microns(p["w"]), microns(p["l"]), int(p.get("ng", "1"))
    pcell = drawing.pcell(kind, w="%gu" % w, l="%gu" % l, ng=ng)
    activ = drawing.shapes(pcell, ACTIV)[0]
    finger = activ.height()
    strips = [b for b in drawing.shapes(pcell, M1) if b.bottom >= -0.001 and b.top <= finger + 0.001]
    polys = drawing.shapes(pcell, POLY)
    if len(strips) != ng + 1 or len(polys) != ng:
        raise SystemExit("unexpected PCell geometry for %s" % device["name"])
    return pcell, activ, finger, strips, polys


def draw_mos(row, device, origin, sign, supply):
    """One PCell with its activ from origin to origin + sign * width, its gate column on the outer side and its
    source and drain pads below; pads on the supply run straight down into the well tap."""
    drawing = row.drawing
    pcell, activ, finger, strips, polys = mos_pcell(drawing, device)
    frame = Frame(row, origin, sign)
    local = db.DCplxTrans(1.0, 0.0, False, -activ.left, 0.0)
    row.cell.insert(db.DCellInstArray(pcell.cell_index(), frame_trans(origin, sign) * local))
    drain, gate, source = device["nets"][:3]

    # gate column
    frame.box(POLY, -0.55, finger + 0.10, polys[-1].right - activ.left, finger + 0.40)
    frame.square(CONT, -0.4, finger + 0.25, 0.08)
    frame.box(M1, -0.55, finger + 0.10, -0.25, finger + 0.42)
    frame.square(V1, -0.4, finger + 0.26, 0.095)
    frame.box(M2, -0.5, finger + 0.42, -0.3, finger)
    frame.terminal(gate, -0.4, finger + 0.42)

    # source and drain pads, alternating from the gate side
    for index, strip in enumerate(strips):
        xc = strip.center().x - activ.left
        net = source if index % 2 == 0 else drain
        if net == supply:
            frame.box(M1, xc - 0.105, -1.0, xc + 0.105, 0.05)
            continue
        frame.box(M1, xc - 0.105, -0.45, xc + 0.105, 0.05)
        frame.square(V1, xc, -0.30, 0.095)
        frame.terminal(net, xc, -0.15)
    row.extend(-0.45, finger + 0.42)
    return activ.width()


def draw_centred_mos(row, device, supply):
    """A single-finger device across the axis: its gate contact sits on the axis above the channel, and its
    source and drain pads step out to 0.75 um either side, clear of the gate's drop."""
    drawing = row.drawing
    pcell, activ, finger, strips, polys = mos_pcell(drawing, device)
    if len(polys) != 1:
        raise SystemExit("a centred device must have one finger: %s" % device["name"])
    centre = polys[0].center().x
    row.place(pcell, -centre, 0.0)
    drain, gate, source = device["nets"][:3]
    l = polys[0].width()

    half = max(l / 2, 0.15)
    row.box(POLY, -half, finger, half, finger + 0.6)
    row.square(CONT, 0.0, finger + 0.42, 0.08)
    row.box(M1, -0.15, finger + 0.27, 0.15, finger + 0.57)
    row.square(V1, 0.0, finger + 0.42, 0.095)
    row.box(M2, -0.1, finger + 0.57, 0.1, finger + 0.2)
    row.terminals.append((gate, 0.0, finger + 0.57))

    nets = (drain, source) if drain in LEFT_NETS or source == supply else (source, drain)
    for net, strip in zip(nets, strips):
        xc = strip.center().x - centre
        if net == supply:
            row.box(M1, xc - 0.105, -1.0, xc + 0.105, 0.05)
            continue
        side = -1 if xc < 0 else 1
        row.box(M1, xc - 0.105, -0.5, xc + 0.105, 0.05)
        row.box(M1, xc, -0.5, side * 0.9, -0.2)
        row.square(V1, side * 0.75, -0.35, 0.095)
        row.terminals.append((net, side * 0.75, -0.2))
    row.extend(-0.5, finger + 0.6)
    return max(1.0, activ.width() / 2 + 0.1)


LEFT_NETS = {pair.split("/")[0] for pair in PAIRS}


# ROWS
def halves(device):
    p = dict(device["params"])
    ng = int(p.get("ng", "1"))
    if ng % 2 == 0:
        p["ng"] = str(ng // 2)
    elif ng != 1:
        raise SystemExit("%s has an odd number of fingers and cannot be split" % device["name"])
    p["w"] = "%gu" % (microns(p["w"]) / 2)
    left = dict(device, params=p)
    right = dict(left, nets=[mirror(n) for n in device["nets"]])
    return left, right


def same_geometry(a, b):
    keys = ("w", "l", "ng")
    return a["model"] == b["model"] and all(a["params"].get(k) == b["params"].get(k) for k in keys)


def partners(devices, block, token):
    """Parses one entry of a row: A/B exact mirror images, A~B images by position only, =A split in two."""
    if token.startswith("="):
        return halves(devices[block + "." + token[1:]])
    swap = token.endswith("!")
    token = token.rstrip("!")
    exact = "/" in token
    names = token.split("/" if exact else "~")
    left, right = (devices[block + "." + n] for n in names)
    if not same_geometry(left, right):
        raise SystemExit("%s and %s are not drawn alike" % tuple(names))
    if exact:
        image = [mirror(n) for n in left["nets"][:3]]
        swapped = [image[2], image[1], image[0]]
        if right["nets"][:3] not in (image, swapped):
            raise SystemExit("%s is not the mirror image of %s" % tuple(names[::-1]))
        right = dict(right, nets=image + right["nets"][3:])
    if swap:
        left, right = (dict(d, nets=[d["nets"][2], d["nets"][1], d["nets"][0]] + d["nets"][3:]) for d in (left, right))
    return left, right


def draw_transistor_row(drawing, name, block, entries, kind, supply, devices):
    row = Row(drawing, name)
    tokens = entries.split()
    centred = [t[1:] for t in tokens if t.startswith("^")]
    if len(centred) > 1:
        raise SystemExit("row %s has more than one device on the axis" % name)
    edge = -AXIS_GAP / 2
    if centred:
        edge = min(edge, -draw_centred_mos(row, devices[block + "." + centred[0]], supply) - FOOTPRINT_GAP)
    for token in reversed([t for t in tokens if not t.startswith("^")]):
        left, right = partners(devices, block, token)
        width = mos_pcell(drawing, left)[1].width()
        origin = edge - width
        draw_mos(row, left, origin, 1, supply)
        draw_mos(row, right, -origin, -1, supply)
        edge = origin - GATE_COLUMN - FOOTPRINT_GAP
    outer = -edge + 0.55
    height = row.top

    # well tap under the row, led out at both ends
    row.box(ACTIV, -outer, -1.25, outer, -0.95)
    row.box(M1, -outer, -1.25, outer, -0.95)
    count = int((2 * outer - 0.3 - 0.16) / 0.5) + 1
    for k in range(count):
        x = (k - (count - 1) / 2.0) * 0.5
        row.box(CONT, x - 0.08, -1.18, x + 0.08, -1.02)
    for side in (-1, 1):
        x = side * (outer - 0.3)
        row.box(M2, x - 0.35, -1.25, x + 0.35, -0.95)
        row.square(V1, x, -1.10, 0.095)
        row.square(V2, x, -1.10, 0.095)
        row.taps.append((supply, x, -1.10))
    if kind == "pmos":
        row.box(NWELL, -outer - 0.4, -1.6, outer + 0.4, height + 0.2)
        row.box(PSD, -outer + 0.6, -0.3, outer - 0.6, height - 0.12)
    else:
        row.box(PSD, -outer - 0.2, -1.43, outer + 0.2, -0.77)
    row.extend(-1.7, height + 0.2)
    row.width = outer + 0.4
    return row


# RESISTORS AND CAPACITORS
def draw_resistor(row, device, edge, sign):
    """An rppd laid along the row, its first terminal at the inner end."""
    drawing = row.drawing
    p = device["params"]
    w, l = microns(p["w"]), microns(p["l"])
    pcell = drawing.pcell("rppd", w="%gu" % w, l="%gu" % l, b=0)
    local = db.DCplxTrans(1.0, 90.0, False, 0.0, 0.0)
    body = local * pcell.dbbox()
    local = db.DCplxTrans(1.0, 90.0, False, -body.right, 0.0)
    trans = frame_trans(edge, sign) * local
    row.cell.insert(db.DCellInstArray(pcell.cell_index(), trans))
    pads = sorted((trans * b for b in drawing.shapes(pcell, M1)), key=lambda b: abs(b.center().x))
    for net, pad in zip(device["nets"][:2], pads):
        c = pad.center()
        row.square(V1, c.x, c.y, 0.095)
        row.square(M2, c.x, c.y, 0.2)
        row.terminals.append((net, c.x, c.y + 0.2))
    world = trans * pcell.dbbox()
    row.extend(world.bottom, world.top)
    return body.width()


def draw_cap(row, device, edge, sign):
    """A MIM with its top plate led out below through TopVia1 and both plates stacked down to Metal2."""
    top_net, bottom_net = device["nets"][:2]
    side = microns(device["params"]["w"])
    width = side + 0.5
    frame = Frame(row, edge - sign * width, sign)
    pcell = row.drawing.pcell("cmim", w="%gu" % side, l="%gu" % side)
    row.cell.insert(db.DCellInstArray(pcell.cell_index(), frame_trans(frame.origin, sign)))
    # a mirrored PCell spans [origin - side, origin], so its leads follow in the same frame
    frame.box(TM1, 0.04, -1.82, 1.68, 1.0)
    frame.box(M5, 0.53, -1.52, 1.19, -0.86)
    frame.square(TV1, 0.86, -1.19, 0.21)
    for net, x, y in ((top_net, 0.86, -1.19), (bottom_net, side + 0.3, -0.3)):
        row.drawing.stack_m5_to_m2(row.cell, frame.x(x), y)
        frame.terminal(net, x, y)
        row.blocks.append((frame.x(x) - 0.2, y - 0.2, frame.x(x) + 0.2, y + 0.2))
    row.extend(-1.9, side + 0.6)
    return width


def draw_passive_row(drawing, name, block, entries, devices, draw, gap):
    row = Row(drawing, name)
    edge = -AXIS_GAP / 2
    for token in reversed(entries.split()):
        names = token.split("/")
        left, right = (devices[block + "." + n] for n in names)
        if [mirror(n) for n in left["nets"][:2]] != right["nets"][:2] or not same_geometry(left, right):
            raise SystemExit("%s is not the mirror image of %s" % tuple(names[::-1]))
        width = draw(row, left, edge, 1)
        draw(row, right, -edge, -1)
        edge -= width + gap
    row.width = -edge
    return row


# MDAC ARRAY
# Each side's 26 units fill two rows of 13 between a dummy row above and below, with a dummy at each end of every
# row, and the p side is the mirror image of the n side. The second row is the first turned through 180 degrees,
# with the seed unit in the centre, so Cf, Cs1 and Cs2 of a side share one centroid. The half is drawn for the
# n side with its exits on the axis side, then placed again mirrored for the p side. The pattern must hold
# exactly the units of the schematic.
ACTIVE_PATTERN = ("FAFBFAFBFAFBF", "FBFAFBSAFBFAF")   # F Cf, A Cs1, B Cs2, S seed, - no unit
LINE_Y = {"avss": -0.35, "cf": 0.20, "sum": 0.75, "cs1": 1.30, "cs2": 1.85, "seed": 2.40}
EXITS = ["cf", "cs1", "cs2", "seed", None, "sum", None, "avss"]   # from the units towards the axis


def draw_array_half(drawing, devices, row):
    half = drawing.layout.create_cell("mdac_array_half")
    groups = {}
    for name in devices:
        match = re.fullmatch(r"xmdac\.XC(F|S1|S2|SEED)([PN])\d+", name)
        groups.setdefault((match.group(1), match.group(2).lower()), []).append(name)
    code = {"F": "F", "A": "S1", "B": "S2", "S": "SEED"}
    line_of = {"F": "cf", "S1": "cs1", "S2": "cs2", "SEED": "seed"}

    def box(spec, *corners):
        drawing.box(half, spec, *corners)

    def square(spec, x, y, size):
        drawing.square(half, spec, x, y, size)

    def place(x, y):
        half.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(db.DVector(x, y))))

    columns = 15
    exit_x = {net: -3.0 - TRACK_PITCH * index for index, net in enumerate(EXITS) if net}

    def column_x(col):
        return col * UNIT_PITCH + (EXIT_GAP if col > 0 else 0.0)

    unit = drawing.pcell("cmim", w="%gu" % UNIT, l="%gu" % UNIT)
    lines = {}  # (row, net) -> rightmost via

    def tie_line(r, net, x):
        lines[(r, net)] = max(lines.get((r, net), x), x)

    def dummy(r, col, tie_top):
        x = column_x(col)
        yb = r * UNIT_PITCH
        place(x, yb)
        square(V4, x - 0.3, yb + LINE_Y["avss"], 0.095)
        tie_line(r, "avss", x - 0.3)
        if tie_top:
            # the end dummies short their plates through an extension of their own bottom plate
            side = -1 if col == 0 else 1
            xe = x - 1.19 if col == 0 else x + UNIT + 1.19
            box(M5, x + UNIT / 2, yb - 0.6, xe + side * 0.33, yb + UNIT + 0.6)
            box(TM1, x + UNIT / 2, yb + 0.04, xe + side * 0.63, yb + UNIT - 0.04)
            square(TV1, xe, yb + LINE_Y["sum"], 0.21)

    for col in range(columns):
        dummy(0, col, col == 0)
        dummy(3, col, col == 0)
    for r in (0, 3):
        yb = r * UNIT_PITCH
        box(TM1, column_x(0), yb + 0.04, column_x(columns - 1) + UNIT - 0.04, yb + UNIT - 0.04)

    used = {key: 0 for key in groups}
    for index, pattern in enumerate(ACTIVE_PATTERN):
        r = index + 1
        yb = r * UNIT_PITCH
        dummy(r, 0, True)
        dummy(r, columns - 1, True)
        for position, letter in enumerate(pattern):
            if letter == "-":
                continue
            x = column_x(position + 1)
            place(x, yb)
            net = line_of[code[letter]]
            square(V4, x - 0.3, yb + LINE_Y[net], 0.095)
            tie_line(r, net, x - 0.3)
            for side in "pn":
                group = (code[letter], side)
                if used[group] >= len(groups[group]):
                    raise SystemExit("the array pattern has more %s units on side %s than the schematic" % group)
                name = groups[group][used[group]]
                used[group] += 1
                top_net, bottom_net = devices[name]["nets"][:2]
                if bottom_net != "xmdac_" + net + side or top_net != "sum" + side:
                    raise SystemExit("array unit %s is not on %s" % (name, net + side))

        # summing-node strip and its way down
        x1 = column_x(1)
        box(TM1, x1 - 1.82, yb + 0.04, column_x(13) + UNIT - 0.04, yb + UNIT - 0.04)
        xs = x1 - 1.19
        box(M5, xs - 0.33, yb + LINE_Y["sum"] - 0.33, xs + 0.33, yb + LINE_Y["sum"] + 0.33)
        square(TV1, xs, yb + LINE_Y["sum"], 0.21)
        square(V4, xs, yb + LINE_Y["sum"], 0.095)
        tie_line(r, "sum", xs)

    if any(used[key] != len(groups[key]) for key in groups):
        raise SystemExit("array does not hold every MDAC unit: %s" % used)

    # Metal4 lines to the exit columns, then down to Metal2
    def line_y(r, net):
        return r * UNIT_PITCH + LINE_Y[net]

    for (r, net), right in lines.items():
        y = line_y(r, net)
        xe = exit_x[net]
        box(M4, xe - 0.15, y - 0.1, right + 0.15, y + 0.1)
        square(V3, xe, y, 0.095)
        box(M3, xe - 0.1, y - 0.38, xe + 0.1, y + 0.38)
        square(V2, xe, y, 0.095)
    terminals = []
    for net, xe in exit_x.items():
        ys = [line_y(r, n) for (r, n) in lines if n == net]
        box(M2, xe - 0.1, max(ys) + 0.15, xe + 0.1, min(ys) - 0.15)
        terminals.append((net, xe, min(ys) - 0.15))

    # the n half on the right of the axis, the p half its mirror image
    shift = -min(exit_x.values()) + 0.5
    row.cell.insert(db.DCellInstArray(half.cell_index(), db.DCplxTrans(1.0, 0.0, False, shift, 0.0)))
    row.cell.insert(db.DCellInstArray(half.cell_index(), db.DCplxTrans(1.0, 180.0, True, -shift, 0.0)))
    for net, x, y in terminals:
        for side, sign in (("n", 1), ("p", -1)):
            full = "avss" if net == "avss" else ("sum" + side if net == "sum" else "xmdac_" + net + side)
            row.terminals.append((full, sign * (shift + x), y))
    row.extend(-0.7, 3 * UNIT_PITCH + UNIT + 0.6)
    row.width = shift + column_x(columns - 1) + UNIT + 2.0
    return row


# FLOORPLAN
# Rows from the bottom up. Each row lists the devices of its left half from the outer end to the axis, each with
# its partner on the right: A/B mirror images, A~B images by position only (the MDAC's up and down logic and its
# seed logic), =A one device split in two halves, ^A one single-finger device across the axis. A trailing !
# turns source and drain round, so that the comparator's decision faces an output rather than an internal node.
ROWS = {
    "cmp_n": ("xcmp", "nmos", "XMQ3/XMQ7 XMQ4/XMQ8 XMRX1/XMRX2 XMLN1/XMLN2 XMRO1/XMRO2 XMB1N/XMB2N "
                      "XMDP4/XMDN4 XMDP3/XMDN3 =XMSTN"),
    "cmp_p": ("xcmp", "pmos", "XMQ1/XMQ5 XMQ2/XMQ6 XMINP/XMINN XMLP1/XMLP2 XMB1P/XMB2P XMDP2/XMDN2 "
                      "XMDP1/XMDN1 =XMTAIL =XMSTP"),
    "mdac_n0": ("xmdac", "nmos", "XMLU8/XMLD8 XMLU6~XMLD6 XMLU5~XMLD5 XMLU4~XMLD4! XMDDP/XMDUN XMLS6/XMLA6 "
                                 "XMLS4~XMLA4 XMLS3/XMLA3 XMSAP/XMSSN =XMNSHS"),
    "mdac_p0": ("xmdac", "pmos", "XMLU7/XMLD7 XMLU3~XMLD3 XMLU2~XMLD2 XMLU1/XMLD1 XMDUP/XMDDN XMLS5/XMLA5 "
                                 "XMLS2/XMLA2 XMLS1~XMLA1 XMSSP/XMSAN =XMPSHS"),
    "mdac_n1": ("xmdac", "nmos", "XMNFBP/XMNFBN XMNSBP/XMNSBN XMNSAP/XMNSAN XMNSFP/XMNSFN ^XMNCS2"),
    "mdac_p1": ("xmdac", "pmos", "XMPFBP/XMPFBN XMPSBP/XMPSBN XMPSAP/XMPSAN XMPSFP/XMPSFN ^XMPCS2"),
    "ota_n0": ("xota", "nmos", "=XM10 =XM9 XM3/XM4 XM5/XM6 ^XS9"),
    "ota_n1": ("xota", "nmos", "XSp6n/XSn6n XSp5n/XSn5n XSp4n/XSn4n XSp3n/XSn3n XSp2n/XSn2n =XS7n "
                               "XSp1n/XSn1n ^XS8n"),
    "resistors": ("xota", "rppd", "XR1/XR2"),
    "caps": ("xota", "cap", "XCT1/XCT2 XCRP/XCRN XCM2/XCN2 XCM1/XCN1 XC1/XC2"),
    "ota_p1": ("xota", "pmos", "XSp6p/XSn6p XSp5p/XSn5p XSp4p/XSn4p XSp3p/XSn3p XSp2p/XSn2p =XS7p "
                               "XSp1p/XSn1p XM7/XM8 ^XS8p"),
    "ota_p0": ("xota", "pmos", "XM1/XM2 =XM0 =XM11"),
    "switches": ("xmdac", "nmos", "XMTOPP/XMTOPN"),
}

# WIRING
# Layer plan: Metal1 inside the devices and taps, Metal2 vertical from each terminal to its track, Metal3
# horizontal tracks in the channels, Metal4 vertical trunks between channels and the supply rails at both edges.
# A row faces the channel below it, or the one above it when it has none below; "+d" is a gap of d um.
STACK = ["cmp_n", "comparator", "cmp_p", "+2.0",
         "mdac_n0", "mdac_a", "mdac_p0", "mdac_n1", "mdac_b", "mdac_p1",
         "ota_n0", "ota_n", "ota_n1", "resistors", "ota_mid", "caps", "ota_p1", "ota_p", "ota_p0",
         "switches", "array", "mdac_array"]

# Tracks of each channel from the bottom up, with the prefix of its block's nets. A net of the p half takes the
# left half of its track and its partner the mirrored right half; a shared net spans the track symmetrically.
# "a/b" puts two unrelated nets on the two halves, "-" leaves a track empty, and "shield" is an avss track
# between the rails. A pair listed on two tracks is twisted on the axis, each net taking the lower track on
# one side and the upper on the other: the latch, decision and logic nets that cross the axis. A twist puts one
# net on Metal4 and its partner on Metal2, so the latch nodes run on two twisted track pairs in parallel, each
# node climbing in one of them. A track marked * reaches only the innermost terminal of its net.
CHANNELS = {
    "comparator": ("xcmp_", "str strb dec decb shield dp dn shield o1b o2b shield o1 o2 o2* o1* shield "
                            "x1 tail inp dp_s dec_s"),
    "mdac_a": ("xmdac_", "sd sdb smp amp up_pd up_pu upb up down shield dp shield cs1p shield "
                         "seed_s1 seed_smpb seed_smp seed_amp shield seedp seedn"),
    "mdac_b": ("xmdac_", "smp amp outp cfp inp cs2p cs1p smpb ampb"),
    "ota_n": ("xota_", "xp outn ldg ctl sht ap rp qp vbn vcm_out ini inib cm1 cm2"),
    "ota_mid": ("xota_", "avss xp zp outn outp ap rp qp ctl"),
    "ota_p": ("xota_", "vbp outn ap rp qp ctl vcm_out vbn ini inib cm1b cm2b shtb ldg xp tail sump"),
    "array": ("xmdac_", "vcm_in smpe sump shield seedp cs2p cs1p cfp"),
}

# Trunks, with the x of the left one in um; the partner's trunk, or a shared net's second trunk, is its mirror
# image. Each trunk moves to the nearest place that clears every Metal4 drop, twist and capacitor
# terminal of its span. outn's trunk serves the OTA and outp's the MDAC, so the two meet in the middle channel.
TRUNKS = {
    "inp": -2.9, "dp": -2.2,
    "smp": -20.0, "amp": -21.0,
    "xmdac_cs1p": -3.0, "xmdac_seedp": -4.0, "xmdac_cs2p": -5.0, "xmdac_cfp": -6.0,
    "outp": -6.0, "outn": -8.0,
    "xota_xp": -2.0, "xota_ldg": -16.0, "xota_ctl": -24.0, "xota_ap": -25.0, "xota_rp": -26.0,
    "xota_qp": -27.0, "vbn": -28.0, "vcm_out": -29.0, "ini": -30.0, "inib": -31.0,
    "sump": -1.5,
}


def clear(x, half, span, blocks):
    """True when a Metal4 line of the given half width at x keeps 0.21 um from every block overlapping span."""
    low, high = span
    for x1, y1, x2, y2 in blocks:
        if y2 + 0.21 > low and y1 - 0.21 < high and x + half + 0.21 > x1 and x - half - 0.21 < x2:
            return False
    return True


def assemble(drawing, rows):
    top = drawing.top
    nets = {t[0] for row in rows.values() for t in row.terminals} | {"avss", "avdd"}

    def full(prefix, net):
        return prefix + net if prefix + net in nets else net

    def box(spec, *corners):
        drawing.box(top, spec, *corners)

    def square(spec, x, y, half):
        drawing.square(top, spec, x, y, half)

    # stacking
    tracks, landing, shorts = {}, {}, set()
    y = 0.0
    for index, name in enumerate(STACK):
        if name in CHANNELS:
            prefix, spec = CHANNELS[name]
            y += CHANNEL_MARGIN
            entries = spec.split()
            tracks[name] = []
            for k, entry in enumerate(entries):
                if entry == "-":
                    continue
                short = entry.endswith("*")
                entry = entry.rstrip("*")
                if entry == "shield":
                    left = right = "avss"
                elif "/" in entry:
                    left, right = (full(prefix, e) for e in entry.split("/"))
                else:
                    left = full(prefix, entry)
                    right = mirror(left)
                for net in (left, right):
                    if net not in nets:
                        raise SystemExit("channel %s lists %s, which no terminal has" % (name, net))
                tracks[name].append((y + k * TRACK_PITCH, left, right))
                if short:
                    shorts.add((name, len(tracks[name]) - 1))
            y += (len(entries) - 1) * TRACK_PITCH
            if rows[STACK[index - 1]].flipped:
                y += LANDING
                landing[name] = y
            y += CHANNEL_MARGIN
            continue
        if name.startswith("+"):
            y += float(name)
            continue
        row = rows[name]
        below = STACK[index - 1] if index else None
        row.flipped = below not in CHANNELS
        row.channel = STACK[index + 1] if row.flipped else below
        if row.flipped and index:
            y += ROW_GAP
        row.y = y + row.top if row.flipped else y - row.bottom
        trans = db.DCplxTrans(1.0, 0.0, row.flipped, 0.0, row.y)
        top.insert(db.DCellInstArray(row.cell.cell_index(), trans))
        y = row.y - row.bottom if row.flipped else row.y + row.top

    def world(row, y):
        return row.y - y if row.flipped else row.y + y

    def find(channel, net, side):
        for k, (yk, left, right) in enumerate(tracks[channel]):
            if (left if side == "L" else right) == net:
                return k
        return None

    # drops
    # Where two rows face one channel, the upper row's drops land on a short Metal3 strip above the tracks and go
    # on down in Metal4, so they never meet the lower row's Metal2.
    items = {}
    drops2, blocks = [], []
    taps = []
    inner = {}
    for row in rows.values():
        for net, x, yt in row.terminals:
            key = (row.channel, net, x <= 0)
            inner[key] = min(inner.get(key, abs(x)), abs(x))
    for name, row in rows.items():
        for net, x, yt in row.terminals:
            side = "L" if x <= 0 else "R"
            ks = [k for k, t in enumerate(tracks[row.channel]) if t[1 if side == "L" else 2] == net
                  and ((row.channel, k) not in shorts or abs(x) == inner[(row.channel, net, x <= 0)])]
            if not ks:
                raise SystemExit("channel %s has no track for %s on the %s" % (row.channel, net, side))
            yt = world(row, yt)
            ys = [tracks[row.channel][k][0] for k in ks]
            if row.flipped:
                yk = max(ys)
                box(M2, x - 0.1, yt, x + 0.1, yk + 0.145)
                for y in ys:
                    square(V2, x, y, 0.095)
                drops2.append((x - 0.1, min(yt, yk), x + 0.1, max(yt, yk)))
            elif row.channel in landing:
                yk = min(ys)
                yl = landing[row.channel]
                box(M2, x - 0.1, yt, x + 0.1, yl + 0.055)
                square(V2, x, yl + 0.2, 0.095)
                box(M3, x - 0.1, yl - 0.4, x + 0.1, yl + 0.35)
                square(V3, x, yl - 0.25, 0.095)
                box(M4, x - 0.1, yl - 0.105, x + 0.1, yk - 0.145)
                for y in ys:
                    square(V3, x, y, 0.095)
                drops2.append((x - 0.1, yl, x + 0.1, yt))
                blocks.append((x - 0.1, yk - 0.145, x + 0.1, yl - 0.105))
            else:
                yk = min(ys)
                box(M2, x - 0.1, yt, x + 0.1, yk - 0.145)
                for y in ys:
                    square(V2, x, y, 0.095)
                drops2.append((x - 0.1, min(yt, yk), x + 0.1, max(yt, yk)))
            for k in ks:
                items.setdefault((row.channel, k, side), []).append(x)
        for x1, y1, x2, y2 in row.blocks:
            y1, y2 = world(row, y1), world(row, y2)
            blocks.append((x1, min(y1, y2), x2, max(y1, y2)))
        for net, x, yt in row.taps:
            taps.append((net, x, world(row, yt)))

    # trunks of each side
    trunks = []   # [net, side, x]
    for net, x in TRUNKS.items():
        trunks.append([net, "L", x])
        trunks.append([mirror(net), "R", -x])
    reach = {}
    for net, side, _ in trunks:
        keys = [(c, k) for c in tracks for k in range(len(tracks[c])) if tracks[c][k][1 if side == "L" else 2] == net]
        if len(keys) < 2:
            raise SystemExit("trunk of %s on the %s reaches %d tracks" % (net, side, len(keys)))
        reach[(net, side)] = keys
        for key in keys:
            items.setdefault(key + (side,), [])
    for (channel, net) in {(c, n) for c in tracks for _, l, r in tracks[c] for n in (l, r)}:
        count = sum(1 for c in tracks for _, l, r in tracks[c] if net in (l, r))
        if count and not any(net == t[0] for t in trunks) and net not in ("avss", "avdd"):
            if len({c for c in tracks for _, l, r in tracks[c] if net in (l, r)}) > 1:
                raise SystemExit("%s has tracks in several channels and no trunk" % net)
    trunk_sides = {(t[0], t[1]) for t in trunks}

    def used(channel, k, side):
        net = tracks[channel][k][1 if side == "L" else 2]
        return bool(items.get((channel, k, side))) or (net, side) in trunk_sides

    # twists on the axis
    for channel, entries in tracks.items():
        paired = set()
        for k, (yk, left, right) in enumerate(entries):
            if left == right or k in paired:
                continue
            later = [j for j in range(k + 1, len(entries)) if entries[j][1:] == (right, left) and j not in paired]
            if not later:
                continue
            j = later[0]
            paired |= {k, j}
            if not (used(channel, k, "L") and used(channel, j, "R")):
                continue
            yj = entries[j][0]
            for x1, y1, x2, y2 in drops2:
                if y2 > min(yk, yj) - 0.4 and y1 < max(yk, yj) + 0.4 and x2 > -TWIST - 0.41 and x1 < TWIST + 0.41:
                    raise SystemExit("a drop at x = %.2f crosses the twist of %s in %s" % (x1 + 0.1, left, channel))
            # the lower-listed net climbs on Metal4, its partner passes under on Metal2
            out = 0.145 if yj > yk else -0.145
            square(V3, -TWIST, yk, 0.095)
            box(M4, -TWIST - 0.1, yk - out, -TWIST + 0.1, yj + 0.1 * (1 if yj > yk else -1))
            box(M4, -TWIST - 0.1, yj - 0.1, TWIST + 0.145, yj + 0.1)
            square(V3, TWIST, yj, 0.095)
            square(V2, -TWIST, yj, 0.095)
            box(M2, -TWIST - 0.1, yj + out, -TWIST + 0.1, yk - 0.1 * (1 if yj > yk else -1))
            box(M2, -TWIST - 0.1, yk - 0.1, TWIST + 0.145, yk + 0.1)
            square(V2, TWIST, yk, 0.095)
            blocks.append((-TWIST - 0.1, min(yk, yj) - 0.15, TWIST + 0.15, max(yk, yj) + 0.15))
            for key, x in (((k, "L"), -TWIST), ((j, "R"), TWIST), ((j, "L"), -TWIST), ((k, "R"), TWIST)):
                items.setdefault((channel,) + key, []).append(x)

    # trunk places
    placed = []
    for trunk in trunks:
        net, side, x = trunk
        if side == "R":
            continue
        ys = [tracks[c][k][0] for c, k in reach[(net, side)]]
        image = mirror(net)
        ys += [tracks[c][k][0] for c, k in reach[(image, "R")]]
        span = (min(ys) - 0.15, max(ys) + 0.15)
        for step in range(800):
            candidate = x + 0.05 * ((step + 1) // 2) * (1 if step % 2 else -1)
            if candidate > -0.8:
                continue
            if clear(candidate, 0.1, span, blocks + placed) and clear(-candidate, 0.1, span, blocks + placed):
                break
        else:
            raise SystemExit("no room for the trunk of %s" % net)
        placed.append((candidate - 0.1, span[0], candidate + 0.1, span[1]))
        placed.append((-candidate - 0.1, span[0], -candidate + 0.1, span[1]))
        trunk[2] = candidate
        for other in trunks:
            if other[0] == image and other[1] == "R":
                other[2] = -candidate
    for net, side, x in trunks:
        for c, k in reach[(net, side)]:
            items[(c, k, side)].append(x)

    # rails at both edges
    width = max(row.width for row in rows.values())
    rails = {"avss": width + RAIL_MARGIN, "avdd": width + RAIL_MARGIN + 1.5}
    for c in tracks:
        for k, (yk, left, right) in enumerate(tracks[c]):
            if left == right and left in rails:
                items.setdefault((c, k, "L"), []).append(-rails[left])
                items.setdefault((c, k, "R"), []).append(rails[left])

    # tracks
    drawn = {}
    for channel, entries in tracks.items():
        for k, (yk, left, right) in enumerate(entries):
            lefts = items.get((channel, k, "L"), [])
            rights = items.get((channel, k, "R"), [])
            if not lefts and not rights:
                raise SystemExit("track of %s in channel %s reaches nothing" % (left, channel))
            if left == right:
                reach_x = max([abs(x) for x in lefts + rights] + [0.5])
                box(M3, -reach_x - 0.15, yk - 0.1, reach_x + 0.15, yk + 0.1)
                drawn[(channel, k, "L")] = drawn[(channel, k, "R")] = -reach_x
                continue
            xs = lefts + [-x for x in rights]
            lo, hi = min(xs), max(xs)
            if hi > -TWIST + 0.001:
                raise SystemExit("%s reaches across the axis in channel %s" % (left, channel))
            lo = min(lo, hi - 1.0)
            if lefts:
                box(M3, lo - 0.15, yk - 0.1, hi + 0.15, yk + 0.1)
                drawn[(channel, k, "L")] = lo
            if rights:
                box(M3, -hi - 0.15, yk - 0.1, -lo + 0.15, yk + 0.1)
                drawn[(channel, k, "R")] = -hi
            if not lefts or not rights:
                print("note: only one half of the track of %s/%s in %s is drawn" % (left, right, channel))

    # trunks and rails
    for net, side, x in trunks:
        ys = [tracks[c][k][0] for c, k in reach[(net, side)]]
        for y in ys:
            square(V3, x, y, 0.095)
        box(M4, x - 0.1, min(ys) - 0.15, x + 0.1, max(ys) + 0.15)
    stubs = {}
    for net, x, yt in taps:
        rail = rails[net] * (1 if x > 0 else -1)
        box(M3, min(x, rail) - 0.15, yt - 0.15, max(x, rail) + 0.15, yt + 0.15)
        stubs.setdefault(net, []).append((yt, min(x, rail)))
    for net, xr in rails.items():
        ys = [yt for yt, _ in stubs.get(net, [])]
        ys += [tracks[c][k][0] for c in tracks for k in range(len(tracks[c])) if tracks[c][k][1] == net]
        for sign in (-1, 1):
            for y in ys:
                square(V3, sign * xr, y, 0.095)
            box(M4, sign * xr - RAIL_WIDTH / 2, min(ys) - 0.5, sign * xr + RAIL_WIDTH / 2, max(ys) + 0.5)

    # port labels on each port's lowest track
    for net in PORTS:
        keys = sorted((tracks[c][k][0], c, k, side) for (c, k, side) in drawn
                      if tracks[c][k][1 if side == "L" else 2] == net)
        if keys:
            yk, c, k, side = keys[0]
            x = drawn[(c, k, side)] + 0.15
        elif net in stubs:
            yk, x = sorted(stubs[net])[0]
            x += 0.2
        else:
            raise SystemExit("port %s has no wire" % net)
        square(M3_PIN, x, yk, 0.1)
        top.shapes(drawing.layout.layer(*M3_TEXT)).insert(db.DText(net, db.DTrans(db.DVector(x, yk))))


def build(root):
    netlists = [os.path.join(root, "build", "netlist", c + ".spice") for c in ("ota", "mdac", "comparator")]
    cells = read_subcircuits(netlists + [os.path.join(root, "spice", "stage.spice")])
    devices = flatten(cells, "stage")
    drawing = Layout()

    known = ("sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", "rppd")
    if any(d["model"] not in known for d in devices.values()):
        raise SystemExit("devices of an unknown kind in the stage")
    listed = set()
    rows = {}
    for name, (block, kind, entries) in ROWS.items():
        for token in entries.split():
            for part in re.split("[/~]", token.lstrip("=^").rstrip("!")):
                full = block + "." + part
                if full not in devices or full in listed:
                    raise SystemExit("row %s lists %s, which is not in the schematic or listed twice" % (name, full))
                listed.add(full)
        if kind == "rppd":
            rows[name] = draw_passive_row(drawing, name, block, entries, devices, draw_resistor, 2.0)
        elif kind == "cap":
            rows[name] = draw_passive_row(drawing, name, block, entries, devices, draw_cap, CAP_GAP - 0.5)
        else:
            supply = "avdd" if kind == "pmos" else "avss"
            rows[name] = draw_transistor_row(drawing, name, block, entries, kind, supply, devices)
    units = {n: d for n, d in devices.items() if n.startswith("xmdac.XC")}
    listed |= set(units)
    rows["mdac_array"] = draw_array_half(drawing, units, Row(drawing, "mdac_array"))
    if listed != set(devices):
        raise SystemExit("the floorplan leaves out %s" % sorted(set(devices) - listed))
    if set(rows) != {n for n in STACK if n not in CHANNELS and not n.startswith("+")}:
        raise SystemExit("the stack does not list exactly the rows drawn: %s" % sorted(rows))
    assemble(drawing, rows)
    return drawing


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("--png")
    args = parser.parse_args()
    root = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
    drawing = build(root)
    os.makedirs(os.path.dirname(os.path.abspath(args.gds)), exist_ok=True)
    drawing.layout.write(args.gds)
    box = drawing.top.dbbox()
    print("stage: %.1f um x %.1f um" % (box.width(), box.height()))
    if args.png:
        render(args.gds, args.png, box)


def render(gds, png, box):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(KLAYOUT, "tech", "sg13g2.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    height = 1400
    width = int(height * box.width() / box.height()) + 1
    view.save_image_with_options(png, width, height, 0, 0, 0, box.enlarged(2.0, 2.0), False)


if __name__ == "__main__":
    main()
