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
DEVICE_GAP = 0.9         # activ to activ, leaves room for the next gate column
GATE_COLUMN = 0.65
ROW_WIDTH = 60.0
ROW_GAP = 1.2            # between two rows that share no channel
TRACK_PITCH = 0.5
CHANNEL_MARGIN = 0.7
LANDING = 1.0            # from the top track to the landing strip of a shared channel
UNIT = 2.6               # MDAC unit capacitor side
UNIT_PITCH = 4.2         # keeps neighbouring TopMetal1 strips 1.68 apart
EXIT_GAP = 2.0           # widens the gap after the first dummy column for the summing-node TopVia1
CAP_GAP = 2.0
RAILS = {"avss": -9.5, "avdd": -8.0}
RAIL_WIDTH = 1.0

PORTS = ("avdd avss inp inn outp outn vbp vbn vcm_in vcm_out smp smpb smpe amp ampb str sht shtb "
         "ini inib cm1 cm1b cm2 cm2b sd sdb dec").split()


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
            devices[inst + "." + name] = {"model": model, "nets": nets, "params": params}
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


# Each row is its own cell, drawn at y = 0 with its terminals below, and placed once the channel it faces is
# sized. A row under its channel is flipped. A terminal is an M2 landing (net, x, y) from which an M2 vertical
# runs to the net's M3 track in that channel.
class Row:
    def __init__(self, drawing, name):
        self.drawing = drawing
        self.cell = drawing.layout.create_cell(name)
        self.terminals = []
        self.bottom = 0.0
        self.top = 0.0
        self.y = 0.0
        self.shift = 0.0
        self.tap = None
        self.flipped = False

    def box(self, spec, *corners):
        self.drawing.box(self.cell, spec, *corners)

    def square(self, spec, x, y, half):
        self.drawing.square(self.cell, spec, x, y, half)

    def place(self, pcell, x, y, rotation=0):
        trans = db.DCplxTrans(1.0, rotation, False, x, y)
        self.cell.insert(db.DCellInstArray(pcell.cell_index(), trans))
        return trans

    def extend(self, bottom, top):
        self.bottom = min(self.bottom, bottom)
        self.top = max(self.top, top)


# TRANSISTOR ROWS
def draw_mos(row, device, x0, supply):
    """Places one PCell with its activ at (x0, 0). Gate column on the left (right when mirrored), source and drain
    pads below, and pads on the supply run straight down into the well tap."""
    p = device["params"]
    kind = "pmos" if "pmos" in device["model"] else "nmos"
    w, l, ng = microns(p["w"]), microns(p["l"]), int(p.get("ng", "1"))
    pcell = row.drawing.pcell(kind, w="%gu" % w, l="%gu" % l, ng=ng)
    row.place(pcell, x0, 0)
    drain, gate, source, _ = device["nets"]

    activ = row.drawing.shapes(pcell, ACTIV)[0]
    finger = activ.height()
    strips = [b for b in row.drawing.shapes(pcell, M1) if b.bottom >= -0.001 and b.top <= finger + 0.001]
    polys = row.drawing.shapes(pcell, POLY)
    if len(strips) != ng + 1 or len(polys) != ng:
        raise SystemExit("unexpected PCell geometry for %s" % device)

    # gate column
    mirrored = device.get("mirrored", False)
    right = x0 + activ.width()
    xg = right + 0.4 if mirrored else x0 - 0.4
    if mirrored:
        row.box(POLY, x0 + polys[0].left, finger + 0.10, right + 0.55, finger + 0.40)
    else:
        row.box(POLY, x0 - 0.55, finger + 0.10, x0 + polys[-1].right, finger + 0.40)
    row.square(CONT, xg, finger + 0.25, 0.08)
    row.box(M1, xg - 0.15, finger + 0.10, xg + 0.15, finger + 0.42)
    row.square(V1, xg, finger + 0.26, 0.095)
    row.box(M2, xg - 0.1, finger + 0.42, xg + 0.1, finger)
    row.terminals.append((gate, xg, finger + 0.42))

    # source and drain pads, alternating from the gate side
    if mirrored:
        strips = strips[::-1]
    for index, strip in enumerate(strips):
        xc = x0 + strip.center().x
        net = source if index % 2 == 0 else drain
        if net == supply:
            row.box(M1, xc - 0.105, -1.0, xc + 0.105, 0.05)
            continue
        row.box(M1, xc - 0.105, -0.45, xc + 0.105, 0.05)
        row.square(V1, xc, -0.30, 0.095)
        row.terminals.append((net, xc, -0.15))

    row.extend(-0.45, finger + 0.42)
    return right


def draw_transistor_row(drawing, name, devices, kind, supply):
    # Each device owns a 0.65 um gate column on its gate side, and footprints are 0.25 um apart, so a mirrored
    # half of a row is an exact image of the other half.
    row = Row(drawing, name)
    x = 0.55
    row.axis = None
    for device in devices:
        mirrored = device.get("mirrored", False)
        if mirrored and row.axis is None:
            row.axis = x - (DEVICE_GAP - GATE_COLUMN) / 2.0
        x = draw_mos(row, device, x if mirrored else x + GATE_COLUMN, supply) + (GATE_COLUMN if mirrored else 0.0)
        x += DEVICE_GAP - GATE_COLUMN
    right = x - DEVICE_GAP + GATE_COLUMN + 0.5
    height = row.top

    # well tap under the row
    row.box(ACTIV, 0.0, -1.25, right, -0.95)
    row.box(M1, 0.0, -1.25, right, -0.95)
    x = 0.15
    while x + 0.16 < right - 0.07:
        row.box(CONT, x, -1.18, x + 0.16, -1.02)
        x += 0.5
    row.box(M2, -0.3, -1.25, 0.4, -0.95)
    row.square(V1, 0.3, -1.10, 0.095)
    row.square(V2, 0.3, -1.10, 0.095)
    row.tap = (supply, 0.3, -1.10)
    if kind == "pmos":
        row.box(NWELL, -0.4, -1.6, right + 0.4, height + 0.2)
        row.box(PSD, 0.6, -0.3, right - 0.2, height - 0.12)
    else:
        row.box(PSD, -0.2, -1.43, right + 0.2, -0.77)
    row.extend(-1.7, height + 0.2)
    return row


# RESISTOR ROWS
def draw_resistor_row(drawing, name, device):
    row = Row(drawing, name)
    p = device["params"]
    w, l = microns(p["w"]), microns(p["l"])
    pcell = drawing.pcell("rppd", w="%gu" % w, l="%gu" % l, b=0)
    trans = row.place(pcell, l + 1.0, 0.0, 90)
    pads = [trans * b for b in drawing.shapes(pcell, M1)]
    for net, pad in zip(device["nets"][:2], sorted(pads, key=lambda b: b.left)):
        c = pad.center()
        row.square(V1, c.x, c.y, 0.095)
        row.square(M2, c.x, c.y, 0.2)
        row.terminals.append((net, c.x, c.y + 0.2))
    body = trans * pcell.dbbox()
    row.extend(body.bottom, body.top)
    return row


# CAPACITOR ROWS
def draw_cap(row, device, x0):
    """A MIM with its top plate led out below through TopVia1 and both plates stacked down to Metal2."""
    top_net, bottom_net = device["nets"]
    side = microns(device["params"]["w"])
    pcell = row.drawing.pcell("cmim", w="%gu" % side, l="%gu" % side)
    row.place(pcell, x0, 0.0)

    row.box(TM1, x0 + 0.04, -1.82, x0 + 1.68, 1.0)
    row.box(M5, x0 + 0.53, -1.52, x0 + 1.19, -0.86)
    row.square(TV1, x0 + 0.86, -1.19, 0.21)
    row.drawing.stack_m5_to_m2(row.cell, x0 + 0.86, -1.19)
    row.terminals.append((top_net, x0 + 0.86, -1.19))

    row.drawing.stack_m5_to_m2(row.cell, x0 + side + 0.3, -0.3)
    row.terminals.append((bottom_net, x0 + side + 0.3, -0.3))
    row.extend(-1.9, side + 0.6)
    return x0 + side + CAP_GAP


def draw_cap_row(drawing, name, devices):
    row = Row(drawing, name)
    x = 0.8
    for device in devices:
        x = draw_cap(row, device, x)
    return row


# MDAC ARRAY
# Rows from the bottom: one dummy row, four active rows (p, n, p, n) and one dummy row, with a dummy at each end
# of every active row. The second row of each side is its first turned through 180 degrees, with the seed unit
# in the centre, so each group of a side is centred on that side's two rows. Alternating p and n gives each
# summing-node strip one dummy strip and three strips of the other side as neighbours. The pattern must hold
# exactly the units of the schematic.
ACTIVE_PATTERN = ("FAFBFAFBFAFBF", "FBFAFBSAFBFAF")   # F Cf, A Cs1, B Cs2, S seed, - no unit
LINE_Y = {"avss": -0.35, "cf": 0.20, "sum": 0.75, "cs1": 1.30, "cs2": 1.85, "seed": 2.40}


def array_rows():
    first, turned = ACTIVE_PATTERN
    return [("p", first), ("n", first), ("p", turned), ("n", turned)]


def draw_array(drawing, devices):
    row = Row(drawing, "mdac_array")
    groups = {}
    for name in devices:
        match = re.fullmatch(r"xmdac\.XC(F|S1|S2|SEED)([PN])\d+", name)
        groups.setdefault((match.group(1), match.group(2).lower()), []).append(name)
    code = {"F": "F", "A": "S1", "B": "S2", "S": "SEED"}
    line_of = {"F": "cf", "S1": "cs1", "S2": "cs2", "SEED": "seed"}

    columns = 15
    exits = ["cfp", "cs1p", "cs2p", "seedp", "cfn", "cs1n", "cs2n", "seedn", "avss", "sump", None, None, "sumn"]
    exit_x = {net: -3.0 - TRACK_PITCH * index for index, net in enumerate(exits) if net}

    def column_x(col):
        return col * UNIT_PITCH + (EXIT_GAP if col > 0 else 0.0)

    unit = drawing.pcell("cmim", w="%gu" % UNIT, l="%gu" % UNIT)
    lines = {}  # (row, net) -> rightmost via

    def tie_line(r, net, x):
        lines[(r, net)] = max(lines.get((r, net), x), x)

    def dummy(r, col, tie_top):
        x = column_x(col)
        yb = r * UNIT_PITCH
        row.place(unit, x, yb)
        row.square(V4, x - 0.3, yb + LINE_Y["avss"], 0.095)
        tie_line(r, "avss", x - 0.3)
        if tie_top:
            # the outer dummies short their plates through an extension of their own bottom plate
            side = -1 if col == 0 else 1
            xe = x - 1.19 if col == 0 else x + UNIT + 1.19
            row.box(M5, x + UNIT / 2, yb - 0.6, xe + side * 0.33, yb + UNIT + 0.6)
            row.box(TM1, x + UNIT / 2, yb + 0.04, xe + side * 0.63, yb + UNIT - 0.04)
            row.square(TV1, xe, yb + LINE_Y["sum"], 0.21)

    for col in range(columns):
        dummy(0, col, col == 0)
        dummy(5, col, col == 0)
    for r in (0, 5):
        yb = r * UNIT_PITCH
        row.box(TM1, column_x(0), yb + 0.04, column_x(columns - 1) + UNIT - 0.04, yb + UNIT - 0.04)

    used = {key: 0 for key in groups}
    for index, (side, pattern) in enumerate(array_rows()):
        r = index + 1
        yb = r * UNIT_PITCH
        dummy(r, 0, True)
        dummy(r, columns - 1, True)
        for position, letter in enumerate(pattern):
            if letter == "-":
                continue
            group = code[letter]
            if used[(group, side)] >= len(groups[(group, side)]):
                raise SystemExit("the array pattern has more %s units on side %s than the schematic" % (group, side))
            name = groups[(group, side)][used[(group, side)]]
            used[(group, side)] += 1
            x = column_x(position + 1)
            row.place(unit, x, yb)
            net = line_of[group]
            row.square(V4, x - 0.3, yb + LINE_Y[net], 0.095)
            tie_line(r, net + side, x - 0.3)
            top_net, bottom_net = devices[name]["nets"]
            if bottom_net != "xmdac_" + net + side or top_net != "sum" + side:
                raise SystemExit("array unit %s is not on %s" % (name, net + side))

        # summing-node strip and its way down
        x1 = column_x(1)
        row.box(TM1, x1 - 1.82, yb + 0.04, column_x(13) + UNIT - 0.04, yb + UNIT - 0.04)
        xs = x1 - 1.19
        row.box(M5, xs - 0.33, yb + LINE_Y["sum"] - 0.33, xs + 0.33, yb + LINE_Y["sum"] + 0.33)
        row.square(TV1, xs, yb + LINE_Y["sum"], 0.21)
        row.square(V4, xs, yb + LINE_Y["sum"], 0.095)
        tie_line(r, "sum" + side, xs)

    if any(used[key] != len(groups[key]) for key in groups):
        raise SystemExit("array does not hold every MDAC unit: %s" % used)

    # Metal4 lines to the exit columns, then down to Metal2
    def line_y(r, net):
        return r * UNIT_PITCH + LINE_Y[net if net == "avss" else net[:-1]]

    for (r, net), right in lines.items():
        y = line_y(r, net)
        xe = exit_x[net]
        row.box(M4, xe - 0.15, y - 0.1, right + 0.15, y + 0.1)
        row.square(V3, xe, y, 0.095)
        row.box(M3, xe - 0.1, y - 0.38, xe + 0.1, y + 0.38)
        row.square(V2, xe, y, 0.095)
    for net, xe in exit_x.items():
        ys = [line_y(r, n) for (r, n) in lines if n == net]
        row.box(M2, xe - 0.1, max(ys) + 0.15, xe + 0.1, min(ys) - 0.15)
        full = net if net in ("avss", "sump", "sumn") else "xmdac_" + net
        row.terminals.append((full, xe, min(ys) - 0.15))
    row.extend(-0.7, 5 * UNIT_PITCH + UNIT + 0.6)
    row.shift = -min(exit_x.values()) + 0.5
    return row


# WIRING
# Layer plan: Metal1 inside the devices and taps, Metal2 vertical from each terminal to its track, Metal3
# horizontal tracks in the channels, Metal4 vertical trunks between channels and the two supply rails at the left.
# STACK lists the rows and channels from the bottom up. A row faces the channel below it, or the one above it
# when it has none below.
STACK = ["xcmp_nmos0", "comparator", "xcmp_pmos0",
         "xmdac_nmos0", "mdac", "xmdac_pmos0",
         "load", "xota_nmos0", "switch_n", "xota_nmos1", "resistor_p", "xota_XR1", "resistor_n", "xota_XR2",
         "capacitor", "ota_caps", "shorting", "xota_pmos2", "switch_p", "xota_pmos1", "pair", "xota_pmos0",
         "summing", "summing_switches", "array", "mdac_array"]

# Tracks of each channel from the bottom up, with the prefix of its block's nets. "-" leaves a track empty,
# "shield" is an avss track from the rail across the channel, and "a|b" puts two nets that do not overlap on one
# track.
CHANNELS = {
    # The CMFB's nets of the two sides are mirrored about ctl, so each sense and refresh capacitor sees the
    # same neighbours.
    # The comparator's pairs are mirror images about its input pair. A shield on the outer side of each pair of the
    # latch gives both nets of the pair the same neighbours, and o1 and o2 keep a track apart.
    "comparator": ("xcmp_", "str strb - dec decb shield dp dn shield o1b o2b shield o1 - o2 shield x1 x2 shield "
                            "tail inp inn dp_s|dn_s dec_s|decb_s"),
    "mdac": ("xmdac_", "dp dn - inp - inn - - up_pd down_s1 down_s2 seed_s1 seed_s2 smp amp sd sdb up upb down "
                       "downb seed_amp seed_ampb seed_smp seed_smpb seedp seedn - cfp cs1p cs2p - cfn cs1n cs2n - "
                       "outp - outn - ampb smpb up_pu"),
    "load": ("xota_", "outp outn - ctl - xp - xn - ldg"),
    "switch_n": ("xota_", "sht inib ini cm1 cm2 vbn vcm_out ap rp qp ctl qn rn an - outp - outn - xp - xn"),
    "resistor_p": ("xota_", "xp zp"),
    "resistor_n": ("xota_", "xn zn"),
    "capacitor": ("xota_", "avss ap rp qp ctl qn rn an - zp - zn - outn - outp"),
    "shorting": ("xota_", "shtb outp outn"),
    "switch_p": ("xota_", "vbp inib ini cm1b cm2b vbn vcm_out ap rp qp ctl qn rn an - outp - outn"),
    "pair": ("xota_", "vbp ldg - xp xn - tail - sump - sumn"),
    "summing": ("", "smpe vcm_in - sump - sumn"),
    "array": ("xmdac_", "avss seedn cs2n cs1n cfn seedp cs2p cs1p cfp - sump - sumn"),
}

# Trunks, x in um. The array's bottom plates and the summing nodes run at the left of the rows, with 1.5 um between
# the two groups, and the comparator's inputs leave on trunks mirrored about its input pair. The OTA's trunks that
# cross its capacitor row sit on capacitor terminals of their own net or clear of them.
TRUNKS = {
    "xmdac_cfp": -7.0, "xmdac_cs1p": -6.5, "xmdac_cs2p": -6.0, "xmdac_seedp": -5.5,
    "xmdac_cfn": -5.0, "xmdac_cs1n": -4.5, "xmdac_cs2n": -4.0, "xmdac_seedn": -3.5,
    "sump": -2.0, "sumn": 0.0,
    "dp": 28.4, "dn": 35.8,
    "xota_xp": 12.0, "xota_xn": 13.0, "vbp": 18.0, "outn": 19.1, "outp": 21.1,
    "ini": 28.0, "vbn": 29.0, "vcm_out": 30.0, "inib": 31.0,
    "xota_ap": 41.66, "xota_ldg": 42.6, "xota_ctl": 43.7, "xota_rp": 50.86, "xota_qp": 52.9, "xota_an": 55.46,
    "xota_zp": 60.5, "xota_zn": 61.28, "xota_rn": 64.66, "xota_qn": 66.7,
}
COMPARATOR_INPUTS = 1.0  # trunk offset of inp and inn from the comparator's axis


def assemble(drawing, rows):
    top = drawing.top
    nets = {t[0] for row in rows.values() for t in row.terminals} | set(RAILS)

    def full(prefix, net):
        return prefix + net if prefix + net in nets else net

    # stacking
    track_y, landing, shields = {}, {}, []
    y = 0.0
    for index, name in enumerate(STACK):
        if name in CHANNELS:
            prefix, tracks = CHANNELS[name]
            y += CHANNEL_MARGIN
            for k, names in enumerate(tracks.split()):
                for net in names.split("|"):
                    if net == "shield":
                        shields.append((name, "avss", y + k * TRACK_PITCH))
                    elif net != "-":
                        track_y[(name, full(prefix, net))] = y + k * TRACK_PITCH
            y += (len(tracks.split()) - 1) * TRACK_PITCH
            if rows[STACK[index - 1]].flipped:
                y += LANDING
                landing[name] = y
            y += CHANNEL_MARGIN
            continue
        row = rows[name]
        below = STACK[index - 1] if index else None
        row.flipped = below not in CHANNELS
        row.channel = STACK[index + 1] if row.flipped else below
        if row.flipped and index:
            y += ROW_GAP
        row.y = y + row.top if row.flipped else y - row.bottom
        trans = db.DCplxTrans(1.0, 0.0, row.flipped, row.shift, row.y)
        top.insert(db.DCellInstArray(row.cell.cell_index(), trans))
        y = row.y - row.bottom if row.flipped else row.y + row.top

    # drops
    # Where two rows face one channel, the upper row's drops land on a short Metal3 strip above the tracks and go
    # on down in Metal4, so they never meet the lower row's Metal2.
    spans = {}
    for name, row in rows.items():
        for net, x, yt in row.terminals:
            x, yt = row.shift + x, row.y - yt if row.flipped else row.y + yt
            if (row.channel, net) not in track_y:
                raise SystemExit("channel %s has no track for %s" % (row.channel, net))
            yk = track_y[(row.channel, net)]
            if row.flipped:
                drawing.box(top, M2, x - 0.1, yt, x + 0.1, yk + 0.145)
                drawing.square(top, V2, x, yk, 0.095)
            elif row.channel in landing:
                yl = landing[row.channel]
                drawing.box(top, M2, x - 0.1, yt, x + 0.1, yl + 0.055)
                drawing.square(top, V2, x, yl + 0.2, 0.095)
                drawing.box(top, M3, x - 0.1, yl - 0.4, x + 0.1, yl + 0.35)
                drawing.square(top, V3, x, yl - 0.25, 0.095)
                drawing.box(top, M4, x - 0.1, yl - 0.105, x + 0.1, yk - 0.145)
                drawing.square(top, V3, x, yk, 0.095)
            else:
                drawing.box(top, M2, x - 0.1, yt, x + 0.1, yk - 0.145)
                drawing.square(top, V2, x, yk, 0.095)
            lo, hi = spans.get((row.channel, net), (x, x))
            spans[(row.channel, net)] = (min(lo, x), max(hi, x))
        if row.tap:
            net, x, yt = row.tap
            track_y[(name, net)] = row.y + yt * (-1 if row.flipped else 1)
            spans[(name, net)] = (row.shift + x, row.shift + x)

    # tracks
    trunks = dict(TRUNKS, **RAILS)
    comparator = rows["xcmp_pmos0"]
    trunks["inp"] = comparator.shift + comparator.axis - COMPARATOR_INPUTS
    trunks["inn"] = comparator.shift + comparator.axis + COMPARATOR_INPUTS
    extent = {}
    for (channel, net), (lo, hi) in spans.items():
        extent[channel] = max(extent.get(channel, hi), hi)
    for channel, net, yk in shields:
        drawing.square(top, V3, trunks[net], yk, 0.095)
        drawing.box(top, M3, trunks[net] - 0.15, yk - 0.1, extent[channel] + 0.15, yk + 0.1)
    for (channel, net), yk in track_y.items():
        if net in trunks:
            drawing.square(top, V3, trunks[net], yk, 0.095)
            lo, hi = spans.get((channel, net), (trunks[net], trunks[net]))
            spans[(channel, net)] = (min(lo, trunks[net]), max(hi, trunks[net]))
        elif (channel, net) not in spans:
            raise SystemExit("track of %s in channel %s reaches nothing" % (net, channel))
        lo, hi = spans[(channel, net)]
        hi = max(hi, lo + 1.0)
        drawing.box(top, M3, lo - 0.15, yk - 0.1, hi + 0.15, yk + 0.1)

    # trunks and rails
    reach = {}
    for (channel, net), yk in list(track_y.items()) + [((c, n), yk) for c, n, yk in shields]:
        reach.setdefault(net, []).append(yk)
    for net, ys in reach.items():
        if net not in trunks:
            if len(ys) > 1:
                raise SystemExit("%s has tracks in several channels and no trunk" % net)
            continue
        half = RAIL_WIDTH / 2 if net in RAILS else 0.1
        drawing.box(top, M4, trunks[net] - half, min(ys) - 0.15, trunks[net] + half, max(ys) + 0.15)

    # port labels on each port's lowest track
    for net in PORTS:
        keys = sorted((yk, channel) for (channel, n), yk in track_y.items() if n == net)
        if not keys:
            raise SystemExit("port %s has no wire" % net)
        yk, channel = keys[0]
        x = trunks[net] if net in trunks else spans[(channel, net)][0]
        drawing.square(top, M3_PIN, x, yk, 0.1)
        top.shapes(drawing.layout.layer(*M3_TEXT)).insert(db.DText(net, db.DTrans(db.DVector(x, yk))))


# FLOORPLAN
# Groups drawn unit by unit: each letter is one finger-sized unit of the device it names, and the units after
# a bar are mirrored. The comparator pair is interdigitated so that its mirror image swaps inp and inn, like
# the rest of the comparator, and its tail is split in two to flank it.
INTERDIGITATED = {
    "xota.XM1": ({"A": "xota.XM1", "B": "xota.XM2"}, "ABBAABBA"),
    "xota.XM3": ({"A": "xota.XM3", "B": "xota.XM4"}, "ABBAABBA"),
    "xcmp.XMINP": ({"A": "xcmp.XMINP", "B": "xcmp.XMINN", "T": "xcmp.XMTAIL"}, "TAB|ABT"),
}
GROUPED = {name for members, _ in INTERDIGITATED.values() for name in members.values()}

# The comparator rows mirror about the middle of the input pair, so each latch node sees the same wiring as its
# twin. The strobe inverter sits at the left end, away from the latch.
COMPARATOR_ORDER = {
    "nmos": "XMSTN XMQ3 XMQ4 XMDP3 XMDP4 XMB1N XMRO1 XMRX1 XMLN1 | XMLN2 XMRX2 XMRO2 XMB2N XMDN4 XMDN3 XMQ8 XMQ7",
    "pmos": "XMSTP XMQ1 XMQ2 XMDP1 XMDP2 XMB1P XMLP1 XMINP | XMLP2 XMB2P XMDN2 XMDN1 XMQ6 XMQ5",
}


def unit_devices(devices, members, pattern):
    units = []
    mirrored = False
    for letter in pattern:
        if letter == "|":
            mirrored = True
            continue
        base = devices[members[letter]]
        p = dict(base["params"])
        p["w"] = "%gu" % (microns(p["w"]) / pattern.count(letter))
        p["ng"] = "1"
        units.append({"model": base["model"], "nets": base["nets"], "params": p, "mirrored": mirrored})
    return units


def transistor_lists(devices, block, kind, skip=()):
    names = [n for n in devices if n.startswith(block + ".") and kind in devices[n]["model"]]
    if block == "xcmp":
        order = ["xcmp." + n for n in COMPARATOR_ORDER[kind].split() if n != "|"]
        mirror_from = COMPARATOR_ORDER[kind].split().index("|")
        listed = set(order) | (GROUPED & set(names))
        if listed != set(names):
            raise SystemExit("comparator order does not list exactly its %s devices" % kind)
        names = order
    else:
        mirror_from = len(names)
    chosen = []
    for position, name in enumerate(names):
        if name in skip:
            continue
        if name in INTERDIGITATED:
            chosen.extend(unit_devices(devices, *INTERDIGITATED[name]))
        elif name not in GROUPED:
            chosen.append(dict(devices[name], mirrored=position >= mirror_from))
    return chosen


def split_rows(drawing, name, chosen, kind, supply):
    rows, current, width = [], [], 0.0
    for device in chosen:
        l, ng = microns(device["params"]["l"]), int(device["params"].get("ng", "1"))
        size = ng * (l + 0.44) + 0.3 + DEVICE_GAP
        if current and width + size > ROW_WIDTH:
            rows.append(current)
            current, width = [], 0.0
        current.append(device)
        width += size
    rows.append(current)
    return [draw_transistor_row(drawing, "%s_%s%d" % (name, kind, i), r, kind, supply) for i, r in enumerate(rows)]


def build(root):
    netlists = [os.path.join(root, "build", "netlist", c + ".spice") for c in ("ota", "mdac", "comparator")]
    cells = read_subcircuits(netlists + [os.path.join(root, "spice", "stage.spice")])
    devices = flatten(cells, "stage")
    drawing = Layout()

    summing_switches = ("xmdac.XMTOPP", "xmdac.XMTOPN")
    rows = []
    for block in ("xcmp", "xmdac"):
        rows += split_rows(drawing, block, transistor_lists(devices, block, "nmos", summing_switches), "nmos", "avss")
        rows += split_rows(drawing, block, transistor_lists(devices, block, "pmos"), "pmos", "avdd")
    comparator_nmos, comparator_pmos = rows[0], rows[1]
    comparator_nmos.shift = comparator_pmos.axis - comparator_nmos.axis
    rows += split_rows(drawing, "xota", transistor_lists(devices, "xota", "nmos"), "nmos", "avss")
    for name in ("xota.XR1", "xota.XR2"):
        rows.append(draw_resistor_row(drawing, name.replace(".", "_"), devices[name]))
    ota_caps = [d for n, d in devices.items() if n.startswith("xota.XC") and "cap_cmim" in d["model"]]
    rows.append(draw_cap_row(drawing, "ota_caps", ota_caps))
    # OTA PMOS in three rows: the pair with its tail and load reference, the output sources with the CMFB
    # switches, and the output short
    ota_pmos = transistor_lists(devices, "xota", "pmos")
    pair = [d for d in ota_pmos if d["nets"][1] in ("sump", "sumn")]
    pair += [d for d in ota_pmos if d["nets"][0] in ("xota_tail", "xota_ldg")]
    short = [d for d in ota_pmos if d["nets"][1] == "shtb" and "outp" in d["nets"] and "outn" in d["nets"]]
    outputs = [d for d in ota_pmos if d not in pair and d not in short]
    for index, devices_of_row in reversed(list(enumerate((pair, outputs, short)))):
        rows.append(draw_transistor_row(drawing, "xota_pmos%d" % index, devices_of_row, "pmos", "avdd"))
    rows.append(draw_transistor_row(drawing, "summing_switches", [devices[n] for n in summing_switches], "nmos", "avss"))
    rows.append(draw_array(drawing, {n: d for n, d in devices.items() if n.startswith("xmdac.XC")}))

    drawn = sum(1 for d in devices.values() if d["model"] in ("sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", "rppd"))
    if drawn != len(devices):
        raise SystemExit("devices of an unknown kind in the stage")
    rows = {row.cell.name: row for row in rows}
    if set(rows) != set(STACK) - set(CHANNELS):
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
