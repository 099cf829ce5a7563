"""Layout of dvcccta_core on SKY130, written as GDS with gdstk."""

import argparse
from pathlib import Path

import gdstk

# devices of cells/dvcccta_core.sp: kind, w, l, nf, drain, gate, source, bulk
DEVICES = {
    "MP_ib": ("plvt", 64, 2, 8, "IB", "IB", "VDD", "VDD"),
    "MP_ib1": ("plvt", 56, 2, 7, "ngate", "IB", "VDD", "VDD"),
    "MP_ibref": ("plvt", 8, 2, 1, "ib_stack", "IB", "VDD", "VDD"),
    "MN_ibstack": ("nlvt", 8, 4, 1, "ib_stack", "ib_stack", "ib_ref", "VSS"),
    "MN_ibref": ("nlvt", 8, 4, 1, "ib_ref", "ib_ref", "VSS", "VSS"),
    "MN_ib1": ("nlvt", 56, 4, 7, "pgate", "ib_ref", "VSS", "VSS"),
    "MN_ib2": ("nlvt", 336, 4, 42, "ta_tail", "ib_ref", "VSS", "VSS"),
    "MN_fold": ("nlvt", 48, 4, 6, "vfold", "ib_ref", "VSS", "VSS"),
    "MP_id": ("plvt", 64, 2, 8, "ID", "ID", "VDD", "VDD"),
    "MP_idref": ("plvt", 32, 2, 4, "id_stack", "ID", "VDD", "VDD"),
    "MN_idstack": ("nlvt", 8, 2, 1, "id_stack", "id_stack", "id_ref", "VSS"),
    "MN_idref": ("nlvt", 8, 2, 1, "id_ref", "id_ref", "VSS", "VSS"),
    "MN_taila1": ("nlvt", 48, 2, 6, "tail_a1", "id_ref", "VSS", "VSS"),
    "MN_taila2": ("nlvt", 48, 2, 6, "tail_a2", "id_ref", "VSS", "VSS"),
    "MN_tailb1": ("nlvt", 48, 2, 6, "tail_b1", "id_ref", "VSS", "VSS"),
    "MN_tailb2": ("nlvt", 48, 2, 6, "tail_b2", "id_ref", "VSS", "VSS"),
    "MN_sink": ("nlvt", 88, 2, 11, "XF", "id_ref", "VSS", "VSS"),
    "M_y1": ("nlvt", 8, 2, 2, "dvcc_out", "Y1", "tail_a1", "VSS"),
    "M_xf": ("nlvt", 8, 2, 2, "dvcc_diode", "FB", "tail_a2", "VSS"),
    "M_y2": ("nlvt", 8, 2, 2, "dvcc_diode", "Y2", "tail_b1", "VSS"),
    "M_ref": ("nlvt", 8, 2, 2, "dvcc_out", "REF", "tail_b2", "VSS"),
    "MP_load1": ("plvt", 6.3, 0.5, 3, "dvcc_diode", "dvcc_diode", "VDD", "VDD"),
    "MP_load2": ("plvt", 6.3, 0.5, 3, "dvcc_out", "dvcc_diode", "VDD", "VDD"),
    "MP_out": ("plvt", 15, 0.75, 3, "XF", "dvcc_out", "VDD", "VDD"),
    "MN_diode": ("nnat", 4, 0.9, 1, "ngate", "ngate", "nd1", "VSS"),
    "MN_diodeb": ("nnat", 4, 0.9, 1, "nd1", "ngate", "nd2", "VSS"),
    "MN_diodec": ("nnat", 4, 0.9, 1, "nd2", "ngate", "XF", "VSS"),
    "MP_diode": ("plvt", 7.25, 1, 1, "pgate", "pgate", "XF", "XF"),
    "MN_follow": ("nnat", 4, 0.9, 1, "ndrain", "ngate", "nf1", "VSS"),
    "MN_followb": ("nnat", 4, 0.9, 1, "nf1", "ngate", "nf2", "VSS"),
    "MN_followc": ("nnat", 4, 0.9, 1, "nf2", "ngate", "X", "VSS"),
    "MP_follow": ("plvt", 7.25, 1, 1, "pdrain", "pgate", "X", "X"),
    "MP_fref": ("pfet", 32, 2, 2, "vfold", "vfold", "VDD", "VDD"),
    "MP_fold1": ("pfet", 128, 2, 8, "ndrain", "vfold", "VDD", "VDD"),
    "MP_fold2": ("pfet", 128, 2, 8, "zfold", "vfold", "VDD", "VDD"),
    "MP_cg": ("pfet", 64, 0.35, 8, "ncg", "vcas", "ndrain", "ndrain"),
    "MP_fc": ("pfet", 88, 0.35, 11, "Z", "vcas", "zfold", "zfold"),
    "MN_cgsf": ("nnat", 16, 0.9, 4, "VDD", "ngate", "vtop", "VSS"),
    "MP_cgr": ("pfet", 16, 0.35, 2, "vcas", "vcas", "vtop", "vtop"),
    "MN_cgs": ("nlvt", 8, 4, 1, "vcas", "ib_ref", "VSS", "VSS"),
    "MN_fd": ("nlvt", 5, 2, 1, "nfd", "ncg", "VSS", "VSS"),
    "MN_fz": ("nlvt", 5, 2, 1, "nfz", "ncg", "VSS", "VSS"),
    "MN_bot1": ("nlvt", 2, 2, 1, "pdrain", "pdrain", "VSS", "VSS"),
    "MN_bot2": ("nlvt", 2, 2, 1, "nb2", "pdrain", "VSS", "VSS"),
    "MN_fdc": ("nlvt", 8, 0.5, 1, "ncg", "REF", "nfd", "VSS"),
    "MN_fzc": ("nlvt", 8, 0.5, 1, "Z", "REF", "nfz", "VSS"),
    "MN_b2c": ("nnat", 8, 0.9, 2, "Z", "nbg", "nb2", "VSS"),
    "MP_bsi": ("plvt", 16, 2, 2, "nbg", "IB", "VDD", "VDD"),
    "MN_bcr": ("nnat", 4, 0.9, 1, "nbg", "nbg", "nbr", "VSS"),
    "MN_bdr": ("nlvt", 0.57, 2, 1, "nbr", "nbr", "VSS", "VSS"),
    "MP_zero": ("plvt", 3.4, 0.5, 1, "comp", "zgate", "XF", "XF"),
    "MP_zrep": ("plvt", 0.53, 0.5, 1, "zgate", "zgate", "XF", "XF"),
    "MN_zbias": ("nlvt", 8, 2, 1, "zgate", "id_ref", "VSS", "VSS"),
    "M_taz": ("nlvt", 3.2, 2, 2, "ta_sz", "Z", "ta_tail", "VSS"),
    "M_taref": ("nlvt", 3.2, 2, 2, "ta_sr", "REF", "ta_tail", "VSS"),
    "MP_ta1": ("plvt", 16, 1, 2, "ta_p1", "ta_diode", "VDD", "VDD"),
    "MP_ta2": ("plvt", 16, 1, 2, "ta_p2", "ta_diode", "VDD", "VDD"),
    "MN_tacz": ("nlvt", 16, 1, 2, "O", "vtop", "ta_sz", "VSS"),
    "MN_tacr": ("nlvt", 16, 1, 2, "ta_diode", "vtop", "ta_sr", "VSS"),
    "MP_tac1": ("pfet", 128, 0.5, 16, "ta_diode", "vcp", "ta_p1", "ta_p1"),
    "MP_tac2": ("pfet", 128, 0.5, 16, "O", "vcp", "ta_p2", "ta_p2"),
    "MP_tacb": ("pfet", 1, 4, 1, "vcp", "vcp", "VDD", "VDD"),
    "MP_ftrim": ("pfet", 0.46, 8, 1, "zfold", "vfold", "VDD", "VDD"),
    "MN_tacs": ("nlvt", 8, 4, 1, "vcp", "ib_ref", "VSS", "VSS"),
}
# MIM: top plate, bottom plate, w, l; poly resistor: ends, body, w, l
CAPS = {"C_comp": ("comp", "dvcc_out", 7.5, 7.5)}
RESISTORS = {
    "R_dega": ("tail_a1", "tail_a2", "VSS", 0.35, 10),
    "R_degb": ("tail_b1", "tail_b2", "VSS", 0.35, 10),
}
PORTS = ["Y1", "Y2", "X", "Z", "O", "REF", "IB", "ID", "VDD", "VSS", "XF", "FB"]
# O carries Z's whole swing in a lossy cell. Its riser beside ib_stack's put 4.5 fF onto the fold's and TA's
# bias (extracted netlist); a free slot on each side of O's risers takes that to 2.3 fF.
LOUD = {"O"}
RAILS = {"nlvt": "VSS", "nnat": "VSS", "plvt": "VDD", "pfet": "VDD"}
PMOS = ("plvt", "pfet")


def gap_between(net, other):
    """Least centre distance of two met3 risers whose rows overlap."""
    return 2 * RISER_PITCH if net in LOUD or other in LOUD else RISER_PITCH


def rep(*groups):
    """Finger pattern from (device, count) groups; a bare name is one finger."""
    out = []
    for group in groups:
        name, count = (group, 1) if isinstance(group, str) else group
        out += [name] * count
    return out


def fingers(name):
    return DEVICES[name][3]


def mix(*groups):
    """Fingers of several devices spread evenly along a strip, in pairs that share a drain."""
    units = []
    for order, (name, count) in enumerate(groups):
        sizes = [2] * (count // 2) + [1] * (count % 2)
        for index, size in enumerate(sizes):
            units.append(((index + 0.5) / len(sizes), order, name, size))
    return [name for *_, name, size in sorted(units) for _ in range(size)]


def centroid(first, second, count):
    """Two devices of count fingers each, in pairs mirrored about the strip's centre (ABBA)."""
    units = count // 2
    labels = [None] * (2 * units)
    for index in range(units):
        labels[index] = labels[-1 - index] = first if index % 2 == 0 else second
    if units % 2:
        labels[units] = second
    pattern = rep(*[(name, 2) for name in labels])
    if count % 2:
        pattern = [first] + pattern + [second]
    return pattern


def ends(pattern):
    return ["dummy"] + pattern + ["dummy"]


# sink and tails share two rows, so the tails' pairs sit under the DVCC pairs and the sink under the loop
SINK_SPLIT = (fingers("MN_sink") + 1) // 2
TAIL_SPLIT = fingers("MN_taila1") // 2

# DVCC tails, half of each in one row and the rest mirrored in the next, so the four share one centroid
TAILS = centroid("MN_taila1", "MN_tailb1", TAIL_SPLIT) + centroid("MN_tailb2", "MN_taila2", TAIL_SPLIT)

# DVCC loads, three fingers each about one centre; the output stage has its own length and strip
LOADS = rep("MP_load1", ("MP_load2", 2), ("MP_load1", 2), "MP_load2")

# placement, bottom row first; "dummy" is a finger tied to the strip's bulk, a bare name places a poly
# resistor in the row, and (name, x) lays the MIM over a row at x
ROWS = [
    [ends(mix(("MN_ib2", 14), ("MN_ib1", 3), ("MN_fold", 2), ("MN_ibref", 1)))],
    [ends(mix(("MN_ib2", 14), ("MN_ib1", 2), ("MN_fold", 2)) + ["MN_ibstack"])],
    [ends(mix(("MN_ib2", 14), ("MN_ib1", 2), ("MN_fold", 2), ("MN_cgs", 1), ("MN_tacs", 1)))],
    [ends(rep("MN_idref", "MN_zbias") + TAILS + rep(("MN_sink", SINK_SPLIT))),
     ends(rep("MN_fdc", "MN_fzc")),
     ends(rep("MN_tacz", "MN_tacr", "MN_tacr", "MN_tacz")),
     rep("MN_bdr")],
    [ends(rep("MN_idstack") + TAILS[::-1] + rep(("MN_sink", fingers("MN_sink") - SINK_SPLIT))),
     "R_dega",
     "R_degb",
     rep(("MN_cgsf", 4), ("MN_b2c", 2), "MN_bcr")],
    [ends(rep("M_y1", "M_xf", "M_y2", "M_ref", "M_ref", "M_y2", "M_xf", "M_y1")),
     ends(rep("M_taz", "M_taref", "M_taref", "M_taz")),
     ends(rep("MN_fd", "MN_fz")),
     ends(rep("MN_bot2", "MN_bot1")),
     rep("MN_diode", "MN_diodeb", "MN_diodec", "MN_followc", "MN_followb", "MN_follow")],
    [ends(LOADS),
     ends(rep(("MP_out", 3))),
     ends(rep("MP_ta1", ("MP_ta2", 2), "MP_ta1")),
     # the fold sources in two strips of nine 16 um fingers, mirrored, so that every finger lies within
     # 15 um of a strip's end tap (LU.3)
     ends(rep("MP_fold1", ("MP_fold2", 2), ("MP_fold1", 2), ("MP_fold2", 2), "MP_fold1", "MP_fref")),
     ends(rep("MP_fref", "MP_fold1", ("MP_fold2", 2), ("MP_fold1", 2), ("MP_fold2", 2), "MP_fold1")),
     rep("MP_zero"),
     rep("MP_zrep"),
     rep("MP_diode"),
     rep("MP_follow")],
    [ends(rep(("MP_tac1", fingers("MP_tac1")))),
     ends(rep(("MP_tac2", fingers("MP_tac2")))),
     rep(("MP_cg", fingers("MP_cg"))),
     rep(("MP_fc", fingers("MP_fc"))),
     rep(("MP_cgr", fingers("MP_cgr"))),
     rep("MP_tacb"),
     rep("MP_ftrim")],
    [ends(mix(("MP_ib", 8), ("MP_ib1", 7), ("MP_ibref", 1), ("MP_bsi", 2)) + mix(("MP_id", 8), ("MP_idref", 4))),
     ("C_comp", 84.0)]]

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "hvi": (75, 20),
    "lvid": (81, 60), "rpm": (86, 20), "polyres": (66, 13), "met2pin": (69, 16), "boundary": (235, 4),
}

# rules and pitches, um
SD = 0.31            # source/drain strip between gates, licon in its middle
BREAK = 0.45         # diffusion to diffusion
TAP_W = 0.41
TAP_GAP = 0.4
BUS_Y0 = 0.235       # first gate bus above the diffusion
BUS_PITCH = 0.44
CUT = 0.17
STRIPE_W = 0.26
GATE_OFFSET = 0.55   # first gate stripe from the outer stripe
GATE_PITCH = 0.5
STRIP_GAP = 1.2
WELL_GAP = 1.9       # between wells on different nets
LANE = 0.6
TRACK_W = 0.3
RISER_W = 0.4
RISER_PITCH = 0.8
ROW_GAP = 1.05
WELL_ROW_GAP = 0.4   # extra, beside a row of wells: n-well spacing between rows
LINE = (-0.85, -0.5)  # body tap line under each row, against latch-up
RING_W = 0.41
RING_GAP = 1.2
MIM_CLEAR = 1.3      # met3 next to the bottom plate


def snap(value):
    return round(value / 0.005) * 0.005


class Shapes:
    """Rectangles in strip or row coordinates, moved into place when drawn."""

    def __init__(self):
        self.rects = []

    def add(self, layer, x0, y0, x1, y1):
        self.rects.append((layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def cuts(self, layer, x, y0, y1, pitch):
        self.rects += column(layer, x, y0, y1, pitch)


def column(layer, x, y0, y1, pitch):
    """A column of square cuts centred on x, spread over y0..y1."""
    count = max(1, int((y1 - y0 - CUT) / pitch) + 1)
    start = (y0 + y1) / 2 - ((count - 1) * pitch + CUT) / 2
    return [(layer, x - CUT / 2, start + index * pitch, x + CUT / 2, start + index * pitch + CUT)
            for index in range(count)]


class Strip:
    """One row of fingers of equal W and L on one or more diffusions."""

    def __init__(self, pattern):
        names = [name for name in pattern if name != "dummy"]
        kinds = {DEVICES[name][0] for name in names}
        sizes = {(DEVICES[name][1] / DEVICES[name][3], DEVICES[name][2]) for name in names}
        bulks = {DEVICES[name][7] for name in names}
        assert len(kinds) == 1 and len(sizes) == 1 and len(bulks) == 1, pattern
        self.kind = kinds.pop()
        self.width, self.length = sizes.pop()
        self.bulk = bulks.pop()
        self.rail = RAILS[self.kind]
        self.taps = self.kind != "nnat"
        self.fingers = []
        for name in pattern:
            if name == "dummy":
                self.fingers.append(("dummy", self.bulk, self.bulk, self.bulk))
            else:
                _, _, _, _, drain, gate, source, _ = DEVICES[name]
                self.fingers.append((name, drain, gate, source))
        self.shapes = Shapes()
        self.stripes = []      # x, net, layer, cuts, the span it must cover
        self.build()

    def orient(self):
        """Left and right nets of each finger, with the fewest diffusion breaks."""
        options = []
        for name, drain, gate, source in self.fingers:
            options.append([(name, gate, source, drain), (name, gate, drain, source)])
        cost = [[0, 0]]
        back = []
        for index in range(1, len(options)):
            row, links = [], []
            for option in options[index]:
                best = min((cost[-1][k] + (options[index - 1][k][3] != option[2]), k) for k in (0, 1))
                row.append(best[0])
                links.append(best[1])
            cost.append(row)
            back.append(links)
        choice = 0 if cost[-1][0] <= cost[-1][1] else 1
        placed = [options[-1][choice]]
        for index in range(len(options) - 1, 0, -1):
            choice = back[index - 1][choice]
            placed.append(options[index - 1][choice])
        return placed[::-1]

    def build(self):
        s = self.shapes
        w, l = self.width, self.length
        placed = self.orient()
        gates = []
        for _, gate, _, _ in placed:
            if gate not in gates:
                gates.append(gate)
        bus_y = {gate: w + BUS_Y0 + index * BUS_PITCH for index, gate in enumerate(gates)}
        left_gates = gates[0::2]
        right_gates = gates[1::2]

        # gate stripes, body tap and fingers, left to right
        gate_x = {}
        for index, gate in enumerate(reversed(left_gates)):
            gate_x[gate] = index * GATE_PITCH
        x = (len(left_gates) - 1) * GATE_PITCH + GATE_OFFSET
        if self.taps:
            x = self.tap(x - TAP_W / 2, "left")
        else:
            x -= SD / 2
        diff_start = x
        diffusions = []
        poly_x = []
        sd_nets = []
        previous = None
        for name, gate, left, right in placed:
            if previous is not None and left != previous:
                diffusions.append((diff_start, x + SD))
                x += SD + BREAK
                diff_start = x
                sd_nets.append((x + SD / 2, left))
            elif previous is None:
                sd_nets.append((x + SD / 2, left))
            x += SD
            poly_x.append((x, gate))
            x += l
            sd_nets.append((x + SD / 2, right))
            previous = right
        diffusions.append((diff_start, x + SD))
        x += SD
        if self.taps:
            x = self.tap(x + TAP_GAP, "right")
        else:
            x -= SD / 2
        last_stripe = x
        for index, gate in enumerate(right_gates):
            gate_x[gate] = x + GATE_OFFSET + index * GATE_PITCH
            last_stripe = gate_x[gate]
        self.span = last_stripe + STRIPE_W / 2
        self.left_edge = -STRIPE_W / 2

        for x0, x1 in diffusions:
            s.add("diff", x0, 0, x1, w)
        for xs, net in sd_nets:
            s.cuts("licon", xs, 0.12, w - 0.12, 0.34)
            s.add("li", xs - CUT / 2, 0.04, xs + CUT / 2, w - 0.04)
            self.stripes.append((xs, net, "met1", column("mcon", xs, 0.06, w - 0.06, 0.36), (0.0, w)))
        top = {}
        for xp, gate in poly_x:
            y = bus_y[gate]
            s.add("poly", xp, -0.13, xp + l, y + CUT + 0.08)
            xc = xp + l / 2
            s.add("licon", xc - CUT / 2, y, xc + CUT / 2, y + CUT)
            lo, hi = top.get(gate, (xc, xc))
            top[gate] = (min(lo, xc), max(hi, xc))
        for gate in gates:
            y = bus_y[gate]
            lo, hi = top[gate]
            lo, hi = min(lo, gate_x[gate]), max(hi, gate_x[gate])
            s.add("li", lo - 0.2, y, hi + 0.2, y + CUT)
            cut = [("mcon", gate_x[gate] - CUT / 2, y, gate_x[gate] + CUT / 2, y + CUT)]
            self.stripes.append((gate_x[gate], gate, "met1", cut, (y - 0.07, y + CUT + 0.07)))
        first, last = poly_x[0][0], poly_x[-1][0] + l
        top_bus = w + BUS_Y0 + (len(gates) - 1) * BUS_PITCH + CUT
        s.add("npc", first - 0.1, w + 0.135, last + 0.1, top_bus + 0.1)
        if self.kind != "pfet":
            s.add("lvtn", first - 0.18, -0.18, last + 0.18, w + 0.18)
        implant = "psdm" if self.kind in PMOS else "nsdm"
        x0 = diffusions[0][0] - (TAP_GAP / 2 if self.taps else 0.125)
        x1 = diffusions[-1][1] + (TAP_GAP / 2 if self.taps else 0.125)
        s.add(implant, x0, -0.125, x1, w + 0.125)
        if self.kind == "nnat":
            s.add("lvid", first - 0.1, -0.1, last + 0.1, w + 0.1)
            s.add("hvi", diffusions[0][0] - 0.185, -0.185, diffusions[-1][1] + 0.185, w + 0.185)
        self.height = top_bus + 0.08

    def tap(self, x, side):
        """Body tap at x: on the left returns where the diffusion starts, on the right its stripe's x."""
        s = self.shapes
        w = self.width
        bottom = LINE[0] if self.bulk == self.rail else 0
        s.add("tap", x, bottom, x + TAP_W, w)
        xs = x + TAP_W / 2
        s.cuts("licon", xs, 0.12, w - 0.12, 0.34)
        s.add("li", xs - CUT / 2, 0.04, xs + CUT / 2, w - 0.04)
        self.stripes.append((xs, self.bulk, "met1", column("mcon", xs, 0.06, w - 0.06, 0.36), (0.0, w)))
        implant = "nsdm" if self.kind in PMOS else "psdm"
        if side == "left":
            s.add(implant, x - 0.125, bottom - 0.125, x + TAP_W + TAP_GAP / 2, w + 0.125)
            self.well = [x, None]
            return x + TAP_W + TAP_GAP
        s.add(implant, x - TAP_GAP / 2, bottom - 0.125, x + TAP_W + 0.125, w + 0.125)
        self.well[1] = x + TAP_W
        return xs


class Capacitor:
    """MIM on met3 with its top plate brought out on met4 to a met3 pad."""

    def __init__(self, name):
        top, bottom, w, l = CAPS[name]
        s = self.shapes = Shapes()
        pad = 0.0
        plate = pad + RISER_W + MIM_CLEAR
        s.add("met3", plate, 0, plate + w + 0.4, l + 0.4)
        s.add("capm", plate + 0.2, 0.2, plate + 0.2 + w, 0.2 + l)
        s.add("met4", plate + 0.4, 0.4, plate + w, l)
        for ix in range(int((w - 0.6) / 0.4)):
            for iy in range(int((l - 0.6) / 0.4)):
                vx, vy = plate + 0.6 + ix * 0.4, 0.6 + iy * 0.4
                if vx + 0.2 <= plate + w - 0.14 and vy + 0.2 <= l - 0.14:
                    s.add("via3", vx, vy, vx + 0.2, vy + 0.2)
        s.add("met4", pad, l / 2 - 0.4, plate + 0.4, l / 2 + 0.4)
        s.add("via3", pad + 0.1, l / 2 - 0.1, pad + 0.3, l / 2 + 0.1)
        self.stripes = [(pad + RISER_W / 2, top, "met3", [], (l / 2 - 0.4, l / 2 + 0.4)),
                        (plate + w + 0.4 + RISER_W / 2, bottom, "met3", [], (0, l + 0.4))]
        self.plate = (plate, plate + w + 0.4 + RISER_W)
        self.span = plate + w + 0.4 + RISER_W
        self.left_edge = 0.0
        self.height = l + 0.4
        self.kind = "mim"


class Resistor:
    """High-resistance poly resistor as two equal bars in series, joined by metal at their right heads."""

    def __init__(self, name):
        plus, minus, _, w, l = RESISTORS[name]
        s = self.shapes = Shapes()
        head = 2.08
        bar = l / 2
        total = 2 * head + bar
        shift = 2.5
        rows = ((0.7, 0.0, plus), (2.3, shift, minus))
        self.stripes = []
        for y0, x0, net in rows:
            s.add("poly", x0, y0, x0 + total, y0 + w)
            s.add("polyres", x0 + head, y0, x0 + head + bar, y0 + w)
            for lo, hi in ((x0 + 0.08, x0 + 2.08), (x0 + head + bar, x0 + head + bar + 2.0)):
                s.add("licon", lo, y0 + (w - 0.19) / 2, hi, y0 + (w + 0.19) / 2)
                s.add("li", lo - 0.08, y0, hi + 0.08, y0 + w)
                for index in range(4):
                    xm = lo + 0.165 + index * 0.5
                    s.add("mcon", xm, y0 + (w - CUT) / 2, xm + CUT, y0 + (w + CUT) / 2)
                s.add("met1", lo - 0.05, y0 + 0.05, hi + 0.05, y0 + w - 0.05)
            self.stripes.append((x0 + 1.08, net, "met1", [], (y0 + 0.05, y0 + w - 0.05)))
        (y_low, x_low, _), (y_high, x_high, _) = rows
        s.add("met1", x_low + head + bar + 1.5, y_low + 0.05, x_high + head + bar + 0.5, y_high + w - 0.05)
        s.add("rpm", -0.2, y_low - 0.46, shift + total + 0.2, y_high + w + 0.46)
        s.add("psdm", -0.11, y_low - 0.11, shift + total + 0.11, y_high + w + 0.11)
        s.add("npc", -0.095, y_low - 0.095, shift + total + 0.095, y_high + w + 0.095)
        self.span = shift + total
        self.left_edge = 0.0
        self.height = y_high + w + 0.6
        self.kind = "res"


def element(item):
    if isinstance(item, tuple):
        item = item[0]
    if isinstance(item, str):
        return Capacitor(item) if item in CAPS else Resistor(item)
    return Strip(item)


def check_devices():
    counts = {}
    for row in ROWS:
        for item in row:
            if isinstance(item, list):
                for name in item:
                    counts[name] = counts.get(name, 0) + 1
    for name, spec in DEVICES.items():
        assert counts.get(name) == spec[3], f"{name}: {counts.get(name)} fingers placed, nf={spec[3]}"
    placed = [entry[0] if isinstance(entry, tuple) else entry for row in ROWS for entry in row
              if not isinstance(entry, list)]
    for name in list(CAPS) + list(RESISTORS):
        assert placed.count(name) == 1, f"{name}: placed {placed.count(name)} times"


def build(path):
    check_devices()
    rows = []
    for row in ROWS:
        elements = [element(item) for item in row]
        x = 0.0
        placed = []
        previous = None
        for item, entry in zip(elements, row):
            if isinstance(entry, tuple):
                placed.append((entry[1], item))
                continue
            if previous is not None:
                gap = STRIP_GAP
                wells = {getattr(e, "bulk", None) for e in (previous, item) if e.kind in PMOS}
                if len(wells) == 2:
                    gap = WELL_GAP + 0.36
                if "mim" in (previous.kind, item.kind) or "res" in (previous.kind, item.kind):
                    gap = 2.0
                if "nnat" in (previous.kind, item.kind) and previous.kind != item.kind:
                    gap = 2.0
                x += gap
            x -= item.left_edge
            placed.append((x, item))
            x += item.span
            previous = item
        rows.append(placed)

    # nets that need metal: more than one stripe, or a port
    stripe_count = {}
    for placed in rows:
        for x, item in placed:
            for _, net, *_ in item.stripes:
                stripe_count[net] = stripe_count.get(net, 0) + 1
    routed = {net for net, count in stripe_count.items() if count > 1 or net in PORTS}
    left = min(x + item.left_edge for placed in rows for x, item in placed) - RING_GAP
    ring_x = left - RING_W / 2

    # risers: one met3 column per net that spans rows
    net_rows = {}
    net_xs = {}
    for index, placed in enumerate(rows):
        for x, item in placed:
            for xs, net, *_ in item.stripes:
                if net in routed:
                    net_rows.setdefault(net, set()).add(index)
                    net_xs.setdefault(net, []).append(x + xs)
    mim_rows = {}
    for index, placed in enumerate(rows):
        for x, item in placed:
            if item.kind == "mim":
                mim_rows[index] = (x + item.plate[0] - MIM_CLEAR, x + item.plate[1] + MIM_CLEAR)
    width = max(x + item.span for placed in rows for x, item in placed)
    slots = [snap(0.4 + index * RISER_PITCH) for index in range(int(width / RISER_PITCH))]
    taken = []
    risers = {}
    for net in sorted(net_rows, key=lambda n: -len(net_rows[n])):
        span = (min(net_rows[net]), max(net_rows[net]))
        if span[0] == span[1] or net == "VSS":
            continue
        want = sum(net_xs[net]) / len(net_xs[net])
        for slot in sorted(slots, key=lambda s: abs(s - want)):
            clash = any(abs(slot - x) < gap_between(net, other) - 0.01 and not (span[1] < lo or hi < span[0])
                        for x, lo, hi, other in taken)
            blocked = any(a - RISER_W - 0.8 <= slot <= b + RISER_W for r, (a, b) in mim_rows.items()
                          if span[0] <= r <= span[1])
            if not clash and not blocked:
                break
        taken.append((slot, span[0], span[1], net))
        risers[net] = (slot, span)

    # tracks: one lane interval per net and row, packed left edge first
    lanes_of_row = []
    track_of = []
    for index, placed in enumerate(rows):
        spans = {}
        for x, item in placed:
            for xs, net, *_ in item.stripes:
                if net in routed:
                    lo, hi = spans.get(net, (x + xs, x + xs))
                    spans[net] = (min(lo, x + xs), max(hi, x + xs))
        for net, (slot, span) in risers.items():
            if span[0] <= index <= span[1] and net in spans:
                lo, hi = spans[net]
                spans[net] = (min(lo, slot), max(hi, slot))
        if "VSS" in spans:
            spans["VSS"] = (ring_x, spans["VSS"][1])
        lane_end = []
        assign = {}
        for net, (lo, hi) in sorted(spans.items(), key=lambda item: item[1][0]):
            for lane, end in enumerate(lane_end):
                if end + 0.9 < lo:
                    lane_end[lane] = hi
                    assign[net] = lane
                    break
            else:
                assign[net] = len(lane_end)
                lane_end.append(hi)
        lanes_of_row.append(len(lane_end))
        track_of.append({net: (assign[net], spans[net]) for net in spans})

    # rows stacked up
    lib = gdstk.Library()
    cell = lib.new_cell("dvcccta_core")

    def rect(layer, x0, y0, x1, y1):
        number, datatype = LAYERS[layer]
        cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=number, datatype=datatype))

    y = 0.0
    bands = []
    for index, placed in enumerate(rows):
        body = max(item.height for _, item in placed)
        tracks = 0.3 + lanes_of_row[index] * LANE
        height = max(body, tracks)
        kinds = {item.kind for _, item in placed}
        if kinds & set(PMOS):
            # a well as tall as the band would sit under the n-well spacing from the next row's tap line
            height = max(height, body + 1.05)
        bands.append((y, y + height))
        y += height + ROW_GAP
        following = {item.kind for _, item in rows[index + 1]} if index + 1 < len(rows) else kinds
        if kinds != following or kinds & set(PMOS):
            y += WELL_ROW_GAP
    bottom = LINE[0] - RING_GAP
    top = y - ROW_GAP + RING_GAP

    labelled = set()
    for index, placed in enumerate(rows):
        yb, yt = bands[index]
        for x, item in placed:
            for layer, x0, y0, x1, y1 in item.shapes.rects:
                rect(layer, x + x0, yb + y0, x + x1, yb + y1)
            for xs, net, layer, cuts, (low, high) in item.stripes:
                if net not in routed:
                    continue
                half = (STRIPE_W if layer == "met1" else RISER_W) / 2
                lane, _ = track_of[index][net]
                yl = yb + 0.3 + lane * LANE

                # A diffusion stripe whose track crosses it gets one contact there and no met1 along the
                # finger, because a full-length stripe beside the gates couples its net to them.
                if isinstance(item, Strip) and (low, high) == (0.0, item.width) \
                        and 0.15 <= yl - yb <= item.width - 0.15:
                    rect("mcon", x + xs - CUT / 2, yl - CUT / 2, x + xs + CUT / 2, yl + CUT / 2)
                    rect(layer, x + xs - half, yl - 0.25, x + xs + half, yl + 0.25)
                else:
                    for cut, x0, y0, x1, y1 in cuts:
                        rect(cut, x + x0, yb + y0, x + x1, yb + y1)
                    rect(layer, x + xs - half, min(yb + low, yl - 0.25), x + xs + half, max(yb + high, yl + 0.25))
                if layer == "met1":
                    rect("via1", x + xs - 0.075, yl - 0.075, x + xs + 0.075, yl + 0.075)
                else:
                    rect("via2", x + xs - 0.1, yl - 0.1, x + xs + 0.1, yl + 0.1)
        wells = {}
        for x, item in placed:
            if item.kind in PMOS:
                lo, hi = wells.get(item.bulk, (x + item.well[0], x + item.well[1]))
                wells[item.bulk] = (min(lo, x + item.well[0]), max(hi, x + item.well[1]))
        for net, (lo, hi) in wells.items():
            height = max(item.width for _, item in placed if item.kind in PMOS and item.bulk == net)
            low = LINE[0] if net == "VDD" else 0
            rect("nwell", lo - 0.18, yb + low - 0.18, hi + 0.18, yb + min(height, yt - yb) + 0.18)
        if "VDD" in wells:
            line = (wells["VDD"][0], wells["VDD"][1], "nsdm", 0)
        elif wells:
            line = None
        else:
            line = (left - RING_W / 2, width + RING_GAP + RING_W / 2, "psdm", RING_W / 2)
        if line:
            lo, hi, implant, inset = line
            y0, y1 = yb + LINE[0], yb + LINE[1]
            rect("tap", lo, y0, hi, y1)
            rect("li", lo, y0, hi, y1)
            rect(implant, lo - 0.125, y0 - 0.125, hi + 0.125, y1 + 0.125)
            for step in range(int((hi - lo - 2 * inset - 0.4) / 0.34)):
                xc = lo + inset + 0.2 + step * 0.34
                rect("licon", xc, y0 + 0.09, xc + CUT, y1 - 0.09)
        for net, (lane, (lo, hi)) in track_of[index].items():
            yl = yb + 0.3 + lane * LANE
            rect("met2", lo - 0.25, yl - TRACK_W / 2, hi + 0.25, yl + TRACK_W / 2)
            if net in PORTS and net not in labelled:
                labelled.add(net)
                rect("met2pin", lo - 0.15, yl - 0.15, lo + 0.15, yl + 0.15)
                cell.add(gdstk.Label(net, (snap(lo), snap(yl)), layer=69, texttype=16))
            if net == "VSS":
                rect("via1", ring_x - 0.075, yl - 0.075, ring_x + 0.075, yl + 0.075)
    for net, (slot, (first, last)) in risers.items():
        y0 = bands[first][0] + 0.3 + track_of[first][net][0] * LANE
        y1 = bands[last][0] + 0.3 + track_of[last][net][0] * LANE
        rect("met3", slot - RISER_W / 2, y0 - 0.25, slot + RISER_W / 2, y1 + 0.25)
        for index in range(first, last + 1):
            if net in track_of[index]:
                yl = bands[index][0] + 0.3 + track_of[index][net][0] * LANE
                rect("via2", slot - 0.1, yl - 0.1, slot + 0.1, yl + 0.1)

    # substrate ring on VSS
    right = width + RING_GAP
    for x0, y0, x1, y1 in ((left - RING_W, bottom - RING_W, right + RING_W, bottom),
                           (left - RING_W, top, right + RING_W, top + RING_W),
                           (left - RING_W, bottom - RING_W, left, top + RING_W),
                           (right, bottom - RING_W, right + RING_W, top + RING_W)):
        rect("tap", x0, y0, x1, y1)
        rect("li", x0, y0, x1, y1)
        rect("psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    for x0, y0, x1, y1 in ((left - RING_W, bottom - RING_W, right + RING_W, bottom),
                           (left - RING_W, top, right + RING_W, top + RING_W)):
        count = int((x1 - x0 - 0.4) / 0.34)
        for index in range(count):
            xc = x0 + 0.2 + index * 0.34 + CUT / 2
            rect("licon", xc - CUT / 2, y0 + 0.12, xc + CUT / 2, y0 + 0.29)
    for x0, x1 in ((left - RING_W, left), (right, right + RING_W)):
        count = int((top - bottom - 0.4) / 0.34)
        for index in range(count):
            yc = bottom + 0.2 + index * 0.34 + CUT / 2
            rect("licon", x0 + 0.12, yc - CUT / 2, x0 + 0.29, yc + CUT / 2)
    xc = ring_x
    rect("met1", xc - 0.15, bottom - RING_W, xc + 0.15, top + RING_W)
    count = int((top - bottom) / 0.36)
    for index in range(count):
        yc = bottom + 0.1 + index * 0.36
        rect("mcon", xc - CUT / 2, yc, xc + CUT / 2, yc + CUT)
    rect("boundary", left - RING_W, bottom - RING_W, right + RING_W, top + RING_W)

    Path(path).parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(path)
    area = (right - left + 2 * RING_W) * (top - bottom + 2 * RING_W)
    print(f"dvcccta_core: {right - left + 2 * RING_W:.2f} x {top - bottom + 2 * RING_W:.2f} um, {area:.0f} um2")


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", nargs="?", default="build/layout/dvcccta_core.gds")
    build(parser.parse_args().gds)
