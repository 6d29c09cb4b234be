"""Addquen preamplifier and regenerative core, drawn from SKY130 layers with klayout.db."""

import sys
from pathlib import Path

import klayout.db as db

# Device sizes in um, w for one finger
SIZES = {
    "preamp_tail": dict(w=9.9, l=2.0, fingers=4),
    "preamp_input": dict(w=8.0, l=0.5, fingers=8),
    "preamp_sink": dict(w=9.6, l=4.0, fingers=2),
    "preamp_cascode": dict(w=4.0, l=0.15),
    "preamp_load": dict(w=0.69, l=37.0, segments=9),
    "preamp_switch": dict(w=8.0, l=0.15),
    "core_load": dict(w=0.69, l=20.0),
    "core_input": dict(w=1.0, l=0.5),
    "core_input_tail": dict(w=4.8, l=4.0, fingers=2),
    "core_tail_switch": dict(w=1.0, l=0.15, fingers=2),
    "core_cross": dict(w=1.5, l=0.4),
    "core_cross_tail": dict(w=2.0, l=0.5, fingers=2),
}
# The core's pairs are cross-quads, one finger of each device in each of two rows,
# so core_input and core_cross give half the schematic's width, as do the two tails
# and the tail switch. The preamplifier's segments are extra units of its load.

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "lvtn": (125, 44), "rpm": (86, 20), "boundary": (235, 4),
}
TEXT = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}
PIN = {"met1": (68, 16), "met2": (69, 16), "met3": (70, 16)}

# Rules and pitches, nm
CUT = 170
LICON_SPACE = 170
MCON_SPACE = 190
LI_SPACE = 170
STRIP = 290            # source or drain with one contact column
ENDCAP = 130
CONTACT_ROW = 355      # gate contact centre beyond the diffusion
ROW_PITCH = 660
LEVEL_FIRST = 600      # first strap level beyond the diffusion
LEVEL_PITCH = 600
RES_SPACE = 480        # high-resistance poly to poly and to taps
RES_HEAD = 2080        # contact head beyond the resistor body
BAND = 290             # tap ring width
RING_GAP = 340         # devices to a ring
BARE = 500             # mcon and met1 on a bare strip, from its strap end
TRUNK = 500            # met3 trunk width
STUB_SPACE = 700       # between met2 stubs of neighbouring rows
CROSS_PITCH = 1200     # between the two lines of a crossover
PO_CROSS_PITCH = 1000  # wider for PO and PON, whose coupling loads the preamplifier
CROSS_GAP = 585        # crossover's via1 off the axis, half the core's load pitch
MIRROR = {"PO": "PON", "PON": "PO", "CO": "CON", "CON": "CO"}


def nm(value):
    return int(round(value * 1000))


def grid(value):
    return value - value % 5


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*pair) for key, pair in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        if any(value % 5 for value in (x1, y1, x2, y2)):
            raise ValueError(f"{layer} box {x1} {y1} {x2} {y2} is off the 5 nm grid")
        self.cell.shapes(self.index[layer]).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def hline(self, layer, x1, x2, y, width):
        self.box(layer, min(x1, x2), y - width // 2, max(x1, x2), y + width // 2)

    def vline(self, layer, x, y1, y2, width):
        self.box(layer, x - width // 2, min(y1, y2), x + width // 2, max(y1, y2))

    def cuts(self, layer, x1, y1, x2, y2, size=CUT, space=None):
        """As many cuts as fit in the rectangle, centred."""
        space = space or (LICON_SPACE if layer == "licon" else MCON_SPACE)
        across = max(1, (x2 - x1 + space) // (size + space))
        up = max(1, (y2 - y1 + space) // (size + space))
        left = x1 + grid((x2 - x1 - across * size - (across - 1) * space) // 2)
        bottom = y1 + grid((y2 - y1 - up * size - (up - 1) * space) // 2)
        for i in range(across):
            for j in range(up):
                x, y = left + i * (size + space), bottom + j * (size + space)
                self.box(layer, x, y, x + size, y + size)

    def via1(self, x, y):
        self.box("via1", x - 75, y - 75, x + 75, y + 75)
        self.box("met1", x - 160, y - 160, x + 160, y + 160)
        self.box("met2", x - 160, y - 160, x + 160, y + 160)

    def via2(self, x, y):
        self.box("via2", x - 100, y - 100, x + 100, y + 100)
        self.box("met2", x - 185, y - 185, x + 185, y + 185)
        self.box("met3", x - 250, y - 250, x + 250, y + 250)

    def via3(self, x, y):
        self.box("via3", x - 100, y - 100, x + 100, y + 100)
        self.box("met3", x - 250, y - 250, x + 250, y + 250)
        self.box("met4", x - 165, y - 165, x + 165, y + 165)

    def tie(self, x, ring_y, bus_y):
        """A ring's li up to a met2 bus: mcon, met1 and via1."""
        self.box("mcon", x - 85, ring_y - 85, x + 85, ring_y + 85)
        self.box("met1", x - 160, min(ring_y, bus_y) - 160, x + 160, max(ring_y, bus_y) + 160)
        self.via1(x, bus_y)

    def port(self, metal, name, x, y):
        self.cell.shapes(self.layout.layer(*TEXT[metal])).insert(db.Text(name, x, y))
        self.cell.shapes(self.layout.layer(*PIN[metal])).insert(db.Box(x - 70, y - 70, x + 70, y + 70))

    def write(self, folder):
        box = self.cell.bbox()
        self.box("boundary", grid(box.left) - 500, grid(box.bottom) - 500, grid(box.right) + 505, grid(box.top) + 505)
        self.layout.write(str(Path(folder) / f"{self.cell.name}.gds"))


class Frame:
    """A block's own coordinates, placed at (x, y) and mirrored where sx or sy is -1."""

    def __init__(self, drawing, x, y, sx=1, sy=1):
        self.d, self.x, self.y, self.sx, self.sy = drawing, x, y, sx, sy

    def at(self, x, y):
        return self.x + self.sx * x, self.y + self.sy * y

    def box(self, layer, x1, y1, x2, y2):
        self.d.box(layer, *self.at(x1, y1), *self.at(x2, y2))

    def cuts(self, layer, x1, y1, x2, y2):
        (a, b), (c, e) = self.at(x1, y1), self.at(x2, y2)
        self.d.cuts(layer, min(a, c), min(b, e), max(a, c), max(b, e))


class Row:
    """Fingers in one diffusion, drawn in its frame: diffusion from (0, 0) to (length, w).

    Strip i lies left of gate i. A gate whose net is that of both strips beside it is
    a dummy, tied to them by li beyond the diffusion's top. Every other gate gets a
    contact in the row given for it below the diffusion, and same-net gates in one
    row share a met1 line. Strips listed in levels get a met1 strap up to that level
    above the diffusion, with a via1 on it. A strip whose net is in bare keeps only
    li along the finger and meets its strap near the top, which spares the wide
    fingers' drains most of their coupling to the neighbouring strips.
    """

    def __init__(self, frame, flavour, size, strips, gates, rows, levels, bare=()):
        w, l = nm(size["w"]), nm(size["l"])
        self.frame, self.w, self.l, self.rows = frame, w, l, rows
        self.strip_nets, self.gate_nets = strips, gates
        pitch = l + STRIP
        self.length = len(gates) * pitch + STRIP
        f = frame
        f.box("diff", 0, 0, self.length, w)
        f.box("nsdm" if flavour == "n" else "psdm", -125, -125, self.length + 125, w + 125)
        if flavour == "p_lvt":
            f.box("lvtn", -180, -180, self.length + 180, w + 180)
        self.strip_x = [i * pitch + STRIP // 2 for i in range(len(strips))]
        self.gate_x = [i * pitch + STRIP + l // 2 for i in range(len(gates))]
        low, high = 60, w - 60
        for i, x in enumerate(self.strip_x):
            f.cuts("licon", x - 85, low, x + 85, high)
            f.box("li", x - 85, low - 80, x + 85, high + 80)
            if strips[i] not in bare:
                f.cuts("mcon", x - 85, low, x + 85, high)
                f.box("met1", x - 130, 0, x + 130, w)
            elif i in levels:
                f.cuts("mcon", x - 85, w - BARE, x + 85, high)
                f.box("met1", x - 130, w - BARE - 60, x + 130, w)

        self.dummies = [i for i, net in enumerate(gates) if net == strips[i] == strips[i + 1]]
        head = max(l, 330)
        for i, x in enumerate(self.gate_x):
            if i in self.dummies:
                y = w + CONTACT_ROW
                f.box("poly", x - l // 2, -ENDCAP, x + l // 2, y + 165)
                f.box("poly", x - head // 2, w + ENDCAP, x + head // 2, y + 165)
                f.box("licon", x - 85, y - 85, x + 85, y + 85)
                f.box("npc", x - 185, y - 185, x + 185, y + 185)
                left, right = self.strip_x[i], self.strip_x[i + 1]
                f.box("li", left - 85, y - 85, right + 85, y + 85)
                for side in (left, right):
                    f.box("li", side - 85, high, side + 85, y + 85)
                continue
            y = -CONTACT_ROW - rows[i] * ROW_PITCH
            f.box("poly", x - l // 2, y - 165, x + l // 2, w + ENDCAP)
            f.box("poly", x - head // 2, y - 165, x + head // 2, y + 165)
            f.box("licon", x - 85, y - 85, x + 85, y + 85)
            f.box("li", x - 200, y - 85, x + 200, y + 85)
            f.box("mcon", x - 85, y - 85, x + 85, y + 85)

        # gate rows
        self.lines = {}
        for row in sorted(set(rows.values())):
            members = sorted(i for i in rows if rows[i] == row)
            y = -CONTACT_ROW - row * ROW_PITCH
            f.box("npc", self.gate_x[members[0]] - 185, y - 185, self.gate_x[members[-1]] + 185, y + 185)
            for i, j in zip(members, members[1:]):
                if j == i + 1 and gates[i] == gates[j]:
                    f.box("poly", self.gate_x[i], y - 165, self.gate_x[j], y + 165)
                    if pitch < 400 + LI_SPACE:
                        f.box("li", self.gate_x[i], y - 85, self.gate_x[j], y + 85)
            for net in sorted({gates[i] for i in members}):
                xs = [self.gate_x[i] for i in members if gates[i] == net]
                f.box("met1", xs[0] - 145, y - 145, xs[-1] + 145, y + 145)
                ends = sorted(f.at(x, y)[0] for x in (xs[0], xs[-1]))
                self.lines[net] = (ends[0], ends[1], f.at(0, y)[1])

        # straps
        self.taps = {}
        for i, level in levels.items():
            x, y = self.strip_x[i], self.level(level)
            f.box("met1", x - 130, w, x + 130, y + 160)
            f.d.via1(*f.at(x, y))
            self.taps.setdefault(level, []).append(f.at(x, y)[0])

    def level(self, level):
        return self.w + LEVEL_FIRST + level * LEVEL_PITCH

    def level_y(self, level):
        return self.frame.at(0, self.level(level))[1]

    def x(self, i):
        return self.frame.at(self.strip_x[i], 0)[0]

    def gx(self, i):
        return self.frame.at(self.gate_x[i], 0)[0]

    def y(self, local):
        return self.frame.at(0, local)[1]

    def gate_y(self, i):
        return self.y(-CONTACT_ROW - self.rows[i] * ROW_PITCH)

    def span(self, level):
        return min(self.taps[level]), max(self.taps[level])

    def feol(self):
        """Global box of diffusion, poly and li."""
        low = -CONTACT_ROW - max(self.rows.values(), default=0) * ROW_PITCH - 165 if self.rows else -ENDCAP
        high = self.w + CONTACT_ROW + 165 if self.dummies else self.w + ENDCAP
        (a, b), (c, e) = self.frame.at(0, low), self.frame.at(self.length, high)
        return min(a, c), min(b, e), max(a, c), max(b, e)


def ring(d, kind, x1, y1, x2, y2, shared_floor=False):
    """Tap ring whose inner edge is the box given, with li all round. Returns the outer box.

    With shared_floor the bottom side lies on another ring's top side and gets no contacts of its own.
    """
    implant = "psdm" if kind == "p" else "nsdm"
    outer = (x1 - BAND, y1 - BAND, x2 + BAND, y2 + BAND)
    sides = [(outer[0], outer[1], outer[2], y1), (outer[0], y2, outer[2], outer[3]),
             (outer[0], y1, x1, y2), (x2, y1, outer[2], y2)]
    for a, b, c, e in sides:
        d.box("tap", a, b, c, e)
        d.box(implant, a - 125, b - 125, c + 125, e + 125)
    half = BAND // 2
    bottom, top, left, right = y1 - half, y2 + half, x1 - half, x2 + half
    for y in (bottom, top):
        d.box("li", outer[0] + 60, y - 85, outer[2] - 60, y + 85)
        if y == top or not shared_floor:
            d.cuts("licon", outer[0] + 200, y - 85, outer[2] - 200, y + 85)
    for x in (left, right):
        d.box("li", x - 85, bottom - 85, x + 85, top + 85)
        d.cuts("licon", x - 85, y1 + 110, x + 85, y2 - 110)
    if kind == "n":
        d.box("nwell", outer[0] - 180, outer[1] - 180, outer[2] + 180, outer[3] + 180)
    return outer


def around(boxes, gap=RING_GAP):
    return (min(b[0] for b in boxes) - gap, min(b[1] for b in boxes) - gap,
            max(b[2] for b in boxes) + gap, max(b[3] for b in boxes) + gap)


class Resistors:
    """Vertical res_high_po strips side by side, bodies from y to y + l, in a p-tap ring.

    The outermost two are dummies whose heads are tied to the ring by li. floor, when
    given, is the ring's lower inner edge, so that its bottom side can lie on another ring.
    """

    def __init__(self, d, centre, y, size, count=4, floor=None):
        w, l = nm(size["w"]), nm(size["l"])
        pitch = w + RES_SPACE
        self.d, self.low, self.high, self.half = d, y, y + l, w // 2
        self.x = [centre + (2 * i - count + 1) * pitch // 2 for i in range(count)]
        half = self.half
        for x in self.x:
            d.box("poly", x - half, y - RES_HEAD, x + half, y + l + RES_HEAD)
            d.box("polyres", x - half, y, x + half, y + l)
            d.box("npc", x - half - 95, y - RES_HEAD - 95, x + half + 95, y + l + RES_HEAD + 95)
            d.box("licon", x - 95, y - 2000, x + 95, y)
            d.box("licon", x - 95, y + l, x + 95, y + l + 2000)
            d.box("li", x - half, y - RES_HEAD, x + half, y + 80)
            d.box("li", x - half, y + l - 80, x + half, y + l + RES_HEAD)
        left, right = self.x[0] - half, self.x[-1] + half
        bottom, top = y - RES_HEAD, y + l + RES_HEAD
        d.box("rpm", left - 290, bottom - 200, right + 290, top + 200)
        inner = [left - RES_SPACE, bottom - RES_SPACE, right + RES_SPACE, top + RES_SPACE]
        if floor is not None:
            if floor > inner[1]:
                raise ValueError("the resistor ring's floor is above its lowest allowed edge")
            inner[1] = floor
        self.ring = ring(d, "p", *inner, shared_floor=floor is not None)
        d.box("psdm", self.ring[0] - 125, self.ring[1] - 125, self.ring[2] + 125, self.ring[3] + 125)
        for x, edge in ((self.x[0], inner[0] - BAND // 2), (self.x[-1], inner[2] + BAND // 2)):
            for yc in (y - 1000, y + l + 1000):
                d.box("li", min(x, edge) - 85, yc - 300, max(x, edge) + 85, yc + 300)

    def head(self, i, end):
        """mcon and met1 over one head (end 'low' or 'high'); returns the met1 box."""
        x = self.x[i]
        if end == "low":
            self.d.cuts("mcon", x - 265, self.low - 1990, x + 265, self.low - 10)
            box = (x - 295, self.low - 2050, x + 295, self.low + 50)
        else:
            self.d.cuts("mcon", x - 265, self.high + 10, x + 265, self.high + 1990)
            box = (x - 295, self.high - 50, x + 295, self.high + 2050)
        self.d.box("met1", *box)
        return box


# ---------------------------------------------------------------- preamplifier

def preamp():
    d = Drawing("addquen_preamp")
    tail, pair, sink, cascode = (SIZES[k] for k in ("preamp_tail", "preamp_input", "preamp_sink", "preamp_cascode"))

    # sinks, VSS A FN A VSS B FP B VSS between dummies
    if sink["fingers"] != 2:
        raise ValueError("the sink row is drawn for two fingers per device")
    sink_strips = ["VSS", "VSS", "FN", "VSS", "FP", "VSS", "VSS"]
    sink_gates = ["VSS", "NB", "NB", "NB", "NB", "VSS"]
    bus = {"FN": 0, "VSS": 1, "FP": 2}
    s = Row(Frame(d, 0, 0), "n", sink, sink_strips, sink_gates, {i: 0 for i in range(1, 5)},
            {i: bus[n] for i, n in enumerate(sink_strips) if 0 < i < 6}, bare=("FN", "FP"))
    sink_top = nm(sink["w"])

    # cascodes mirrored about the loads' axis, FN | XNC1 | PON  PO | XNC2 | FP
    cw, cl = nm(cascode["w"]), nm(cascode["l"])
    load_pitch = nm(SIZES["preamp_load"]["w"]) + RES_SPACE
    axis = s.x(6) + STRIP // 2 + 1500 + cl + STRIP + STRIP // 2 + load_pitch // 2
    pon_x, po_x = axis - load_pitch // 2, axis + load_pitch // 2
    c1 = Row(Frame(d, pon_x + STRIP // 2, sink_top - cw, sx=-1), "n", cascode, ["PON", "FN"], ["NCAS"], {0: 0}, {1: bus["FN"]})
    c2 = Row(Frame(d, po_x - STRIP // 2, sink_top - cw), "n", cascode, ["PO", "FP"], ["NCAS"], {0: 0}, {1: bus["FP"]})
    vss_y = s.level_y(bus["VSS"])
    d.hline("met2", s.span(bus["VSS"])[0] - 160, s.span(bus["VSS"])[1] + 160, vss_y, 320)
    ncas_y = c1.lines["NCAS"][2]
    d.hline("met1", c1.gx(0) - 145, c2.gx(0) + 145, ncas_y, 290)
    nmos_ring = ring(d, "p", *around([s.feol(), c1.feol(), c2.feol()]))

    # loads, low heads PON and PO straight above the cascode drains
    res_y = s.level_y(2) + 160 + 600 + 2050
    loads = Resistors(d, axis, res_y, SIZES["preamp_load"], floor=nmos_ring[3])
    for i, row, x in ((1, c1, pon_x), (2, c2, po_x)):
        head = loads.head(i, "low")
        d.box("met1", x - 130, row.y(cw), x + 130, head[1] + 100)
    tops = [loads.head(i, "high") for i in (1, 2)]

    # PMOS block above, mirrored so that its buses face the sinks' buses
    if pair["fingers"] % 4:
        raise ValueError("the input pair needs a multiple of 4 fingers per device")
    pair_strips, pair_gates = ["TAIL", "TAIL"], ["TAIL"]
    for unit in "ABBA" * (pair["fingers"] // 4):
        pair_gates += ["INP" if unit == "A" else "INN"] * 2
        pair_strips += ["FN" if unit == "A" else "FP", "TAIL"]
    pair_gates.append("TAIL")
    pair_strips.append("TAIL")
    pair_rows = {i: 0 if g == "INP" else 1 for i, g in enumerate(pair_gates) if g in ("INP", "INN")}
    pair_bus = {"FN": 0, "TAIL": 1, "FP": 2}
    pair_levels = {i: pair_bus[n] for i, n in enumerate(pair_strips) if 0 < i < len(pair_strips) - 1}
    tail_strips = ["VDD" if i % 2 == 0 else "TAIL" for i in range(tail["fingers"] + 1)]
    tail_gates = ["PB"] * tail["fingers"]
    tail_levels = {i: pair_bus["TAIL"] if n == "TAIL" else 0 for i, n in enumerate(tail_strips)}

    face = s.level_y(2) + 160 + 500 + 2 * LEVEL_PITCH + LEVEL_FIRST + 160
    pw, tw = nm(pair["w"]), nm(tail["w"])
    tail_length = tail["fingers"] * (nm(tail["l"]) + STRIP) + STRIP
    pair_length = len(pair_gates) * (nm(pair["l"]) + STRIP) + STRIP
    nwell_right = loads.ring[0] - 1500
    pair_x = nwell_right - 180 - BAND - RING_GAP - pair_length
    tail_x = pair_x - 2000 - tail_length
    t = Row(Frame(d, tail_x, face + tw, sy=-1), "p", tail, tail_strips, tail_gates,
            {i: 0 for i in range(len(tail_gates))}, tail_levels)
    p = Row(Frame(d, pair_x, face + pw, sy=-1), "p_lvt", pair, pair_strips, pair_gates, pair_rows, pair_levels,
            bare=("FN", "FP"))
    nwell_ring = ring(d, "n", *around([t.feol(), p.feol()]))

    tail_level = pair_bus["TAIL"]
    d.hline("met2", t.span(tail_level)[0] - 160, p.span(tail_level)[1] + 160, p.level_y(tail_level), 320)
    for level in (pair_bus["FN"], pair_bus["FP"]):
        d.hline("met2", p.span(level)[0] - 160, p.span(level)[1] + 160, p.level_y(level), 320)

    # FN and FP between the pair and the sinks, on met3
    middle = len(pair_strips) // 2
    for net, strip in (("FN", middle - 2), ("FP", middle)):
        x = grid((p.x(strip) + p.x(strip + 1)) // 2)
        d.via2(x, p.level_y(pair_bus[net]))
        d.via2(x, s.level_y(bus[net]))
        d.vline("met3", x, s.level_y(bus[net]), p.level_y(pair_bus[net]), TRUNK)
        end = c1.x(1) if net == "FN" else c2.x(1)
        d.hline("met2", min(s.span(bus[net])[0], x - 185) - 160, end + 160, s.level_y(bus[net]), 320)

    # light-load segments above the PMOS block, in one array with a dummy at each end.
    # The N chain lies left of the array's axis and the P chain is its mirror image,
    # unit k of each k strips out from the axis, folding at alternate ends.
    segment, switch = SIZES["preamp_load"], SIZES["preamp_switch"]
    segments, switch_w = segment["segments"], nm(switch["w"])
    count = 2 * segments + 2
    array_width = (count - 1) * load_pitch + nm(segment["w"]) + 2 * (RES_SPACE + BAND)
    array_axis = loads.ring[0] - 1500 - array_width // 2
    low = nwell_ring[3] + 180 + 600 + BAND + RES_SPACE + RES_HEAD
    switch_bottom = loads.ring[3] + 600 + 180 + BAND + RING_GAP + CONTACT_ROW + 165
    low = max(low, switch_bottom + switch_w + 100 - nm(segment["l"]))
    chain = Resistors(d, array_axis, low, segment, count=count)
    chains = {"TOPN": [segments + 1 - k for k in range(1, segments + 1)],
              "TOPP": [segments + k for k in range(1, segments + 1)]}
    for strips in chains.values():
        heads = [{end: chain.head(i, end) for end in ("low", "high")} for i in strips]
        for k in range(segments - 1):
            end = "low" if k % 2 == 0 else "high"
            a, b = heads[k][end], heads[k + 1][end]
            d.box("met1", min(a[0], b[0]), a[1], max(a[2], b[2]), a[3])
    far_end = "low" if segments % 2 else "high"

    # switches over the loads, TOPN | XSN | VDD | XSP | TOPP, buses up into the segments' top heads
    switch_x = axis - STRIP // 2 - nm(switch["l"]) - STRIP
    sw = Row(Frame(d, switch_x, chain.high - 100 - switch_w), "p", switch, ["TOPN", "VDD", "TOPP"], ["LL", "LL"],
             {0: 0, 1: 0}, {0: 0, 1: 1, 2: 2})
    switch_ring = ring(d, "n", *around([sw.feol()]))
    switch_ring_top = switch_ring[3] - BAND // 2
    d.box("mcon", axis - 85, switch_ring_top - 85, axis + 85, switch_ring_top + 85)
    vdd_y = sw.level_y(1)
    for net, level, load in (("TOPN", 0, 0), ("TOPP", 2, 1)):
        y, first, load_x = sw.level_y(level), chain.x[chains[net][0]], loads.x[load + 1]
        d.via1(first, y)
        d.hline("met2", first - 160, max(load_x, sw.x(level)) + 160, y, 320)
        joint = grid((tops[load][1] + tops[load][3]) // 2)
        d.vline("met2", load_x, joint - 160, y + 160, 320)
        d.via1(load_x, joint)

    # tap bridge from the segments' ring to the loads' ring
    bridge_y = grid((max(chain.ring[1], loads.ring[1]) + min(chain.ring[3], loads.ring[3])) // 2)
    bridge = (chain.ring[2] - BAND, bridge_y - BAND // 2, loads.ring[0] + BAND, bridge_y + BAND // 2)
    d.box("tap", *bridge)
    d.box("psdm", bridge[0] - 125, bridge[1] - 125, bridge[2] + 125, bridge[3] + 125)
    d.box("li", bridge[0] + 60, bridge_y - 85, bridge[2] - 60, bridge_y + 85)
    d.cuts("licon", chain.ring[2] + 200, bridge_y - 85, loads.ring[0] - 200, bridge_y + 85)

    # VDD: tail bus to the n-well ring, up a met3 trunk over the ring's left side
    # to a rail into the switches, with the segments' far ends on the way
    ring_left = nwell_ring[0] + BAND // 2
    ring_low = nwell_ring[1] + BAND // 2
    vdd_bus_y = t.level_y(0)
    vdd_x = ring_left
    d.hline("met2", vdd_x - 185, t.span(0)[1] + 160, vdd_bus_y, 320)
    d.tie(ring_left, ring_low, vdd_bus_y)
    d.via2(vdd_x, vdd_bus_y)
    d.vline("met3", vdd_x, vdd_bus_y, vdd_y, TRUNK)
    d.hline("met3", vdd_x - 250, axis + 250, vdd_y, 800)
    d.via2(axis, vdd_y)
    nwell_top = nwell_ring[3] - BAND // 2
    d.box("mcon", ring_left - 85, nwell_top - 85, ring_left + 85, nwell_top + 85)
    d.box("met1", ring_left - 160, nwell_top - 160, ring_left + 160, nwell_top + 160)
    d.via1(ring_left, nwell_top)
    d.via2(ring_left, nwell_top)
    ends = [strips[-1] for strips in chains.values()]
    if far_end == "low":
        end_y = chain.low - RES_HEAD // 2
        d.hline("met2", vdd_x - 185, max(chain.x[i] for i in ends) + 160, end_y, 320)
        d.via2(vdd_x, end_y)
        for i in ends:
            d.via1(chain.x[i], end_y)
    else:
        for i in ends:
            d.via1(chain.x[i], vdd_y)
            d.via2(chain.x[i], vdd_y)

    # VSS: sink bus onto the NMOS ring
    vss_x = nmos_ring[0] + BAND // 2
    d.hline("met2", vss_x - 160, s.span(bus["VSS"])[0], vss_y, 320)
    d.tie(vss_x, nmos_ring[3] - BAND // 2, vss_y)

    # ports
    d.port("met3", "VDD", axis, vdd_y)
    d.port("met1", "LL", sw.lines["LL"][0], sw.lines["LL"][2])
    d.port("met2", "VSS", vss_x, vss_y)
    d.port("met1", "INP", p.lines["INP"][0], p.lines["INP"][2])
    d.port("met1", "INN", p.lines["INN"][0], p.lines["INN"][2])
    d.port("met1", "PB", t.lines["PB"][0], t.lines["PB"][2])
    d.port("met1", "NB", s.lines["NB"][0], s.lines["NB"][2])
    d.port("met1", "NCAS", c1.gx(0), ncas_y)
    d.port("met1", "PON", pon_x, c1.y(cw) + 300)
    d.port("met1", "PO", po_x, c2.y(cw) + 300)
    return d


# ---------------------------------------------------------------- core

def core():
    d = Drawing("addquen_core")
    cross, inputs = SIZES["core_cross"], SIZES["core_input"]
    cross_tail, input_tail = SIZES["core_cross_tail"], SIZES["core_input_tail"]
    switch = SIZES["core_tail_switch"]

    # The core is mirror-symmetric about x = 0, with CO and CON, and PO and PON,
    # trading places, so that ct, cs, TAILG and NB couple equally into both sides.
    # ct and cs run up the axis. Every other net has a trunk on each side, and each
    # pair of trunks is joined across the axis by a crossover.
    # CO and CON set the regeneration time constant, so their inner trunks hug the
    # quads and stop at their last tap, and the outer ones keep over 1 um from them.
    # PO and PON reach no higher than I2.
    left = {"CO": -1800, "PO": -1700, "PON": -2500, "CON": -3300}
    right = {MIRROR[net]: -x for net, x in left.items()}
    outer = right["CO"]

    # input tail at the bottom, VSS | NB | TD | NB | VSS
    xnit = centred(d, "n", input_tail, ["VSS", "TD", "VSS"], ["NB", "NB"], 0, {0: 0, 2: 0})
    tail_w = nm(input_tail["w"])

    # tail switch on the axis above it, CS | TEN | TD | TEN | CS, mirrored so that
    # its strips face the tail and its gate row faces the quads
    if switch["fingers"] != 2:
        raise ValueError("the tail switch is drawn for two fingers")
    switch_length = switch["fingers"] * (nm(switch["l"]) + STRIP) + STRIP
    switch_bottom = tail_w + LEVEL_FIRST
    switch_top = switch_bottom + nm(switch["w"])
    xnen = Row(Frame(d, -(switch_length // 2), switch_top, sy=-1), "n", switch, ["CS", "TD", "CS"], ["TEN", "TEN"],
               {0: 0, 1: 0}, {0: 0, 2: 0})
    d.vline("met1", 0, tail_w, switch_bottom, 260)
    # One nsdm over both rows, since their own edges would lie 0.35 um apart (nsdm.1).
    d.box("nsdm", -(switch_length // 2) - 125, tail_w, switch_length // 2 + 125, switch_bottom)
    cs_low = xnen.level_y(0)
    d.hline("met2", xnen.x(0) - 160, xnen.x(2) + 160, cs_low, 320)
    d.via2(0, cs_low)

    tail_inner = around([xnit.feol(), xnen.feol()])
    half = max(outer + 160 + 500, tail_inner[2])
    tail_ring = ring(d, "p", -half, tail_inner[1], half, tail_inner[3])
    tail_top = tail_ring[3] - BAND // 2
    for strip in (0, 2):
        d.box("met1", xnit.x(strip) - 130, xnit.level_y(0), xnit.x(strip) + 130, tail_top + 145)
        d.box("mcon", xnit.x(strip) - 85, tail_top - 85, xnit.x(strip) + 85, tail_top + 85)

    # PO and PON crossover under the quads
    po_low = tail_ring[3] + 500 + 160
    po_high = po_low + PO_CROSS_PITCH

    # quads, bottom to top I1 I2 X1 X2; each row is
    # drain | dummy | A | source | B | dummy | drain, and the next row swaps A and B.
    # Stubs that face each other carry the same net, so the CO and CON crossover is
    # drawn on I2's drain stubs and X1's gate stubs, and X2's gate row on X1's drain stubs.
    quads = [("I1", inputs, ["CON", "CON", "CS", "CO", "CO"], ["CON", "PO", "PON", "CO"]),
             ("I2", inputs, ["CO", "CO", "CS", "CON", "CON"], ["CO", "PON", "PO", "CON"]),
             ("X1", cross, ["CO", "CO", "CT", "CON", "CON"], ["CO", "CON", "CO", "CON"]),
             ("X2", cross, ["CON", "CON", "CT", "CO", "CO"], ["CON", "CO", "CON", "CO"])]
    rows = {}
    y = po_high + 160 + STUB_SPACE + 160 + CONTACT_ROW
    for name, size, strips, gates in quads:
        if name == "X1":
            co_low = rows["I2"].level_y(0)
            co_high = co_low + CROSS_PITCH
            y = co_high + CONTACT_ROW
        elif name == "X2":
            y = rows["X1"].level_y(0) + CONTACT_ROW
        rows[name] = centred(d, "n", size, strips, gates, y, {1: 0, 3: 0}, {1: 0, 2: 0}, bare=("CO", "CON"))
        y = rows[name].level_y(0) + 160 + STUB_SPACE + 160 + CONTACT_ROW

    # X2's gates onto X1's drains
    x1, x2 = rows["X1"], rows["X2"]
    for strip, gate in ((1, 1), (3, 2)):
        xs, xg, joint = x1.x(strip), x2.gx(gate), x2.gate_y(gate)
        d.hline("met1", xs, xg, joint, 320)
        d.box("li", min(xs - 85, xg - 200), x1.y(x1.w + CONTACT_ROW) - 85, max(xs + 85, xg + 200), joint + 85)

    # cross-coupled tail at the top, VSS | TAILG | CT | TAILG | VSS, then its VSS bus
    xnt = centred(d, "n", cross_tail, ["VSS", "CT", "VSS"], ["TAILG", "TAILG"], y, {0: 0, 2: 0})
    vss_y = xnt.level_y(0)
    route_y = vss_y + 160 + STUB_SPACE + 160
    quad_top = max(around([xnt.feol()])[3], route_y + 160 + 500)
    quad_ring = ring(d, "p", -half, tail_ring[3], half, quad_top, shared_floor=True)
    d.hline("met2", -half - BAND // 2 - 160, half + BAND // 2 + 160, vss_y, 320)
    for x in (-half - BAND // 2, half + BAND // 2):
        d.tie(x, vss_y, vss_y)

    # ct and cs on the axis
    for r in rows.values():
        stack(d, 0, r.y(r.w // 2))
    stack(d, 0, xnt.y(xnt.w // 2))
    cs_high = rows["I2"].y(rows["I2"].w // 2)
    ct_low, ct_high = rows["X1"].y(rows["X1"].w // 2), xnt.y(xnt.w // 2)

    # cs climbs to met4 over the PO and PON crossover, because on met3 it took
    # 13% more of PON than of PO and the pair must match within 5%.
    hop = (po_low - 1200, po_high + 1200)
    d.vline("met3", 0, cs_low - 250, hop[0] + 250, TRUNK)
    for joint in hop:
        d.via3(0, joint)
    d.vline("met4", 0, hop[0] - 165, hop[1] + 165, 300)
    d.vline("met3", 0, hop[1] - 250, cs_high + 250, TRUNK)
    d.vline("met3", 0, ct_low - 250, ct_high + 250, TRUNK)

    # drains and gates out to the trunks of their own side
    reach = {}
    for r in rows.values():
        for strip, side in ((1, left), (3, right)):
            net = r.strip_nets[strip]
            _stub(d, r.x(strip), r.level_y(0), side[net], net, reach)
        for gate, side in ((1, left), (2, right)):
            net = r.gate_nets[gate]
            d.via1(r.gx(gate), r.gate_y(gate))
            _stub(d, r.gx(gate), r.gate_y(gate), side[net], net, reach)

    # crossovers, PO and PON on thin lines since they load the preamplifier
    crossover(d, po_low, po_high, (left["PON"], right["PON"]), (left["PO"], right["PO"]), width=140, gap=800,
              side=200)
    crossover(d, co_low, co_high, (left["CO"], right["CO"]), (left["CON"], right["CON"]),
              gap=rows["I2"].x(3), side=220)

    # trunks, narrow on met3 for PO and PON
    ends = {"PON": (po_low, po_high), "PO": (po_high, po_low), "CO": (co_low, co_high), "CON": (co_high, co_low)}
    for net in ("PO", "PON"):
        for x, joint in ((left[net], ends[net][0]), (right[net], ends[net][1])):
            d.via2(x, joint)
            span = reach[x] + [joint]
            d.vline("met3", x, min(span) - 250, max(span) + 250, 300)
    for net in ("CO", "CON"):
        for x, joint in ((left[net], ends[net][0]), (right[net], ends[net][1])):
            d.via1(x, joint)
            span = reach[x] + [joint] + ([route_y] if abs(x) == outer else [])
            d.vline("met1", x, min(span) - 160, max(span) + 160, 320)

    # loads above, their ring on the quads' ring; the outer trunks turn in to the heads
    res_y = quad_ring[3] + RES_HEAD + RES_SPACE
    loads = Resistors(d, 0, res_y, SIZES["core_load"], floor=quad_ring[3])
    heads = {"CON": loads.head(1, "low"), "CO": loads.head(2, "low")}
    for i in (1, 2):
        loads.head(i, "high")
    vdd_y = loads.high + 1200
    d.hline("met1", loads.x[1] - 295, loads.x[2] + 295, vdd_y, 600)
    for net, i, side in (("CON", 1, left), ("CO", 2, right)):
        d.hline("met1", side[net], loads.x[i], route_y, 320)
        d.vline("met1", loads.x[i], route_y - 160, heads[net][1] + 100, 320)

    d.port("met1", "VDD", 0, vdd_y)
    d.port("met2", "VSS", -half - BAND // 2, vss_y)
    d.port("met3", "PO", left["PO"], po_high)
    d.port("met3", "PON", right["PON"], po_high)
    d.port("met1", "CO", loads.x[2], heads["CO"][1] - 300)
    d.port("met1", "CON", loads.x[1], heads["CON"][1] - 300)
    d.port("met1", "TAILG", 0, xnt.gate_y(0))
    d.port("met1", "NB", 0, xnit.gate_y(0))
    d.port("met1", "TEN", 0, xnen.gate_y(0))
    return d


def centred(d, flavour, size, strips, gates, y, levels, rows=None, bare=()):
    """A row whose middle strip lies on x = 0, gate contacts in one row below."""
    length = len(gates) * (nm(size["l"]) + STRIP) + STRIP
    rows = rows if rows is not None else {i: 0 for i in range(len(gates))}
    return Row(Frame(d, -(length // 2), y), flavour, size, strips, gates, rows, levels, bare)


def stack(d, x, y):
    """Strip met1 up to met3."""
    d.via1(x, y)
    d.via2(x, y)


def crossover(d, low, high, rising, falling, width=320, gap=CROSS_GAP, side=70):
    """Two met2 lines that change places on the axis.

    rising runs from its left end at low to its right end at high and passes
    over; falling is its mirror image and dips to met1 to pass under. Both lines
    go down to met1 for the same stretch next to the axis on their upper side,
    so that the two nets see nearly the same met1 and the same neighbours.
    """
    jog = 200
    d.hline("met2", falling[0], -gap, high, width)
    d.via1(-gap, high)
    d.hline("met1", -gap, -side, high, width)
    d.box("met1", -side - jog, low - width // 2, -side, high + width // 2)
    d.hline("met1", -side - jog, gap, low, width)
    d.via1(gap, low)
    d.hline("met2", gap, falling[1], low, width)

    d.hline("met2", rising[0], side + jog, low, width)
    d.box("met2", side, low - width // 2, side + jog, high + width // 2)
    d.hline("met2", side, rising[1], high, width)
    d.via1(-gap, low)
    d.hline("met1", -gap, -(side + jog + 140), low, width)
    d.hline("met1", side, gap, high, width)
    d.via1(gap, high)


def _stub(d, x, y, target, net, reach):
    """met2 from a via1 at (x, y) to a trunk: via1 onto met1 for CO and CON, via2 onto met3 otherwise."""
    d.hline("met2", x, target, y, 320)
    if net in ("CO", "CON"):
        d.via1(target, y)
    else:
        d.via2(target, y)
    reach.setdefault(target, []).append(y)


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
    folder.mkdir(parents=True, exist_ok=True)
    preamp().write(folder)
    core().write(folder)


if __name__ == "__main__":
    main()
