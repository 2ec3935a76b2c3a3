# ---------------------------------------------------------------------------
# layout/level_detector.py   level detector layout from the kit's PCells
# ---------------------------------------------------------------------------
# Run as: klayout -zz -r layout/level_detector.py  (KLAYOUT_PATH set to the kit's klayout folder)
import os
import pya

OUT = os.environ.get("LAYOUT_OUT", "build/layout/level_detector.gds")
PNG = os.environ.get("LAYOUT_PNG", "")

# ----------------------------------------------------------------- sizes
PAIR_PIECE  = dict(w="2u", l="0.54u", ng=1)     # own device, two pieces a half
PAIR_OTHER  = dict(w="4u", l="0.54u", ng=2)     # other side's device, one piece a half
DUMMY       = dict(w="2u", l="0.54u", ng=1)
TAIL_HALF   = dict(w="2u", l="0.13u", ng=1)
CROSS_P     = dict(w="4u", l="0.25u", ng=2)
CROSS_N     = dict(w="3u", l="0.4u", ng=2)
RESET       = dict(w="0.5u", l="0.13u", ng=1)
LOAD_WIDTH  = 1.14
LOAD_BASE   = 1.145      # MIM.f wants 1.30 um2, just above the 1.14 um square
LOAD_SKEW   = 1.32
LOAD_COUNTER = 1.28

# ----------------------------------------------------------------- layers
L = dict(activ=(1, 0), poly=(5, 0), cont=(6, 0), m1=(8, 0), via1=(19, 0), m2=(10, 0), via2=(29, 0),
         m3=(30, 0), via3=(49, 0), m4=(50, 0), via4=(66, 0), m5=(67, 0), topvia1=(125, 0),
         tm1=(126, 0), nwell=(31, 0), psd=(14, 0), m3_pin=(30, 2), m3_text=(30, 25))

# ----------------------------------------------------------------- grid
DEVICE_GAP   = 0.8
TRACK_PITCH  = 0.6
TRACK_WIDTH  = 0.38
LATCH_PITCH  = 1.0         # wider than the logic's, to cut coupling between the latch nodes
COLUMN_PITCH = 0.6
CHANNEL_GAP  = 1.0         # row edge to the first track
AXIS_GAP     = 3.6         # between the halves of a latch, for the crossovers
LANDING_O    = 2.1         # landing columns of the load nodes, from the axis
LANDING_P    = 5.7         # TopMetal1 strips of the two landings keep their 1.64 um space
LANDING_VSS  = 3.9
LATCH_GAP    = 1.0         # between a latch's outer channel and its logic
STRAP_PITCH  = 2.0
TRACK_GAP    = 1.0         # between the facing outer gate tracks of the two latches


def nm(value):
    return int(round(value * 200)) * 5


layout = top = target = None
layers, variants, pins = {}, {}, []
pads = {"m1": 0.155, "m3": 0.19}


def start():
    global layout, top, target
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = target = layout.create_cell("level_detector")
    layers.clear()
    layers.update({name: layout.layer(*spec) for name, spec in L.items()})
    layers.update({"m5_pin": layout.layer(67, 2), "m5_text": layout.layer(67, 25)})
    variants.clear()
    pins.clear()


def box(layer, x1, y1, x2, y2):
    target.shapes(layers[layer]).insert(pya.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in variants:
        variants[key] = layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    return variants[key]


def place(cell, x, y):
    target.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(pya.Point(nm(x), nm(y)))))


def shapes_of(cell, layer):
    found = []
    for shape in cell.shapes(layers[layer]).each():
        if shape.is_box() or shape.is_polygon():
            b = shape.bbox()
            found.append((b.left * 0.001, b.bottom * 0.001, b.right * 0.001, b.top * 0.001))
    return sorted(set(found))


# ----------------------------------------------------------------- vias
def via(kind, x, y):
    """One via centred at (x, y) with landing pads on the metals below and above."""
    half = 0.095
    box(kind, x - half, y - half, x + half, y + half)
    below, above = {"via1": ("m1", "m2"), "via2": ("m2", "m3"), "via3": ("m3", "m4"),
                    "via4": ("m4", "m5")}[kind]
    for metal in (below, above):
        pad = pads.get(metal, 0.145)
        box(metal, x - pad, y - pad, x + pad, y + pad)


# ----------------------------------------------------------------- netlist as drawn
class Pin:
    def __init__(self, net, x, y, channel):
        self.net, self.x, self.y, self.channel = net, x, y, channel


def mos(kind, x, row_y, size, drain, gate, source, inner_gate=False, outer=()):
    """One PCell in its row; returns the x after it. Terminals become pins on the channels.

    Pins of the nets in outer go to the channel on the far side of the row, the others to
    the middle channel; the gate head sits on the middle side when inner_gate is set.
    """
    ng = int(size["ng"])
    w = float(size["w"][:-1])
    length = float(size["l"][:-1])
    finger = w / ng
    cell = pcell("pmos" if kind == "p" else "nmos", w=size["w"], l=size["l"], ng=ng)
    strips = [s for s in shapes_of(cell, "m1") if s[3] - s[1] > finger * 0.9]
    strips = sorted({(round(s[0], 3), round(s[2], 3)) for s in strips})
    gates = sorted({(round(s[0], 3), round(s[2], 3)) for s in shapes_of(cell, "poly")})
    left = min(s[0] for s in shapes_of(cell, "activ"))
    right = max(s[2] for s in shapes_of(cell, "activ"))
    origin_x = x - left
    origin_y = row_y if kind == "p" else row_y - finger
    place(cell, origin_x, origin_y)
    bottom, top_edge = origin_y, origin_y + finger
    inner_channel, outer_channel = ("mid_p", "gate_p") if kind == "p" else ("mid_n", "gate_n")
    inner_edge_up = kind == "n"

    # source and drain strips alternate, source first
    sides = set()
    for index, (a, b) in enumerate(strips):
        cx = origin_x + (a + b) / 2
        net = source if index % 2 == 0 else drain
        is_outer = net in outer
        up = inner_edge_up != is_outer
        sides.add(up)
        cy = top_edge - 0.155 if up else bottom + 0.155
        via("via1", cx, cy)
        pins.append(Pin(net, cx, cy, outer_channel if is_outer else inner_channel))

    # gate heads beyond the active, fingers joined on Metal1
    head_up = inner_edge_up == inner_gate
    sign = 1 if head_up else -1
    edge = top_edge if head_up else bottom
    centres = [origin_x + (a + b) / 2 for a, b in gates]
    head = edge + sign * 0.38
    for cx in centres:
        box("poly", cx - length / 2, edge, cx + length / 2, edge + sign * 0.2)
        box("poly", cx - 0.15, edge + sign * 0.195, cx + 0.15, edge + sign * 0.555)
        box("cont", cx - 0.08, head - 0.08, cx + 0.08, head + 0.08)
        box("m1", cx - 0.13, head - 0.175, cx + 0.13, head + 0.175)
    # Strip pins on the head side run their Metal2 past the head, so its via goes
    # beyond the active, clear of them.
    if head_up in sides:
        tap_x = origin_x + right + 0.45
        box("m1", centres[0] - 0.13, head - 0.175, tap_x + 0.155, head + 0.175)
    else:
        tap_x = centres[len(centres) // 2]
        box("m1", centres[0] - 0.13, head - 0.175, centres[-1] + 0.13, head + 0.175)
    via("via1", tap_x, head)
    gate_channel = inner_channel if inner_gate else outer_channel
    pins.append(Pin(gate, tap_x, head, gate_channel))
    return x + (right - left) + DEVICE_GAP


def tap(row_kind, x, row_y, net, channel=None):
    """A well tie in the PMOS row, a substrate tie in the NMOS row."""
    if row_kind == "p":
        cell = pcell("ntap1", w="1u", l="1u")
        place(cell, x, row_y)
        cx, cy = x + 0.5, row_y + 0.5
        width = 1.0
    else:
        cell = pcell("ptap1", w="0.5u", l="0.5u")
        place(cell, x, row_y - 0.5)
        cx, cy = x + 0.25, row_y - 0.25
        width = 0.5
    via("via1", cx, cy)
    pins.append(Pin(net, cx, cy, channel or ("mid_p" if row_kind == "p" else "mid_n")))
    return x + width + DEVICE_GAP + 0.4


# ----------------------------------------------------------------- rows
class Row:
    """Devices of one kind placed left to right, with a tap every few devices."""

    def __init__(self, kind, y, x=0.0, every=5):
        self.kind, self.y, self.x, self.every, self.count = kind, y, x, every, 0
        self.tap_net = "vdd" if kind == "p" else "vss"
        self.x = tap(kind, self.x, y, self.tap_net)

    def add(self, size, drain, gate, source):
        self.x = mos(self.kind, self.x, self.y, size, drain, gate, source)
        self.count += 1
        if self.count % self.every == 0:
            self.x = tap(self.kind, self.x, self.y, self.tap_net)

    def close(self):
        if self.count % self.every:
            self.x = tap(self.kind, self.x, self.y, self.tap_net)


def logic_size(w, length="0.13u"):
    return dict(w=w, l=length, ng=1)


def inverter(prow, nrow, out, inp, wn, wp, length="0.13u"):
    nrow.add(logic_size(wn, length), out, inp, "vss")
    prow.add(logic_size(wp, length), out, inp, "vdd")


def nand2(prow, nrow, out, a, b, wn, wp):
    nrow.add(logic_size(wn), out, a, f"{out}_s")
    nrow.add(logic_size(wn), f"{out}_s", b, "vss")
    prow.add(logic_size(wp), out, a, "vdd")
    prow.add(logic_size(wp), out, b, "vdd")


# ----------------------------------------------------------------- blocks
def half_latch(yp):
    """Right half of a latch, from the axis outward. Its mirror image is the left half.

    p and o are this side's nodes, px and ox the other side's, in and inx the two inputs.
    The own input device is split around the other side's piece, so that with the mirror
    image both devices share one centroid on the axis.
    """
    x = AXIS_GAP / 2
    for size, d, g, s, inner_gate, outer in [
            (logic_size("1u"), "sb", "o", "vdd", True, {"vdd"}),
            (CROSS_P, "o", "ox", "p", True, ()),
            (PAIR_PIECE, "p", "in", "tail", False, {"tail"}),
            (PAIR_OTHER, "px", "inx", "tail", False, {"tail"}),
            (PAIR_PIECE, "p", "in", "tail", False, {"tail"}),
            (DUMMY, "vdd", "vdd", "vdd", False, {"vdd"}),
            (TAIL_HALF, "tail", "clkb", "vdd", False, {"tail", "vdd"})]:
        x = mos("p", x, yp, size, d, g, s, inner_gate, outer)
    x_p = tap("p", x, yp, "vdd", "gate_p")
    x = AXIS_GAP / 2
    for size, d, g, s in [(logic_size("0.6u"), "sb", "o", "vss"), (CROSS_N, "o", "ox", "vss"),
                          (RESET, "o", "clkb", "vss"), (RESET, "p", "clkb", "vss")]:
        x = mos("n", x, 0.0, size, d, g, s, True, {"vss"})
    x_n = tap("n", x, 0.0, "vss", "gate_n")
    return max(x_p, x_n)


class Reversed:
    """Collects one row's devices so that they can be placed in the opposite order."""

    def __init__(self, row):
        self.row, self.devices = row, []

    def add(self, *device):
        self.devices.append(device)

    def place(self):
        for device in reversed(self.devices):
            self.row.add(*device)


def set_reset(prow, nrow, flag, set_bar, outward=False):
    """Set-reset latch with its set input first, or last when outward is set."""
    if outward:
        prow, nrow = Reversed(prow), Reversed(nrow)
    nand2(prow, nrow, f"q_{flag}", set_bar, f"qb_{flag}", "1u", "1u")
    nand2(prow, nrow, f"qb_{flag}", "clrb", f"q_{flag}", "1u", "1u")
    inverter(prow, nrow, flag, f"qb_{flag}", "1u", "2u")
    if outward:
        prow.place()
        nrow.place()


def logic_b_block(yp):
    """Under latch B: its set-reset latches at the ends, clock, clear and agreement gates between."""
    prow, nrow = Row("p", yp), Row("n", 0.0)
    set_reset(prow, nrow, "db", "sb_below_b")
    nand2(prow, nrow, "dnn", "q_da", "q_db", "1u", "1u")
    inverter(prow, nrow, "dn", "dnn", "2u", "4u")
    nand2(prow, nrow, "gn", "clk", "cmp_en", "1u", "1u")
    inverter(prow, nrow, "gclk", "gn", "1u", "2u")
    inverter(prow, nrow, "clkb", "gclk", "3u", "6u")
    inverter(prow, nrow, "d1", "gclk", "0.3u", "0.5u", "0.5u")
    inverter(prow, nrow, "d2", "d1", "0.3u", "0.5u", "0.5u")
    inverter(prow, nrow, "d3", "d2", "0.3u", "0.5u", "0.5u")
    nand2(prow, nrow, "clrb", "gn", "d3", "1u", "1u")
    inverter(prow, nrow, "up", "upn", "2u", "4u")
    nand2(prow, nrow, "upn", "q_ua", "q_ub", "1u", "1u")
    set_reset(prow, nrow, "ub", "sb_above_b", outward=True)
    prow.close()
    nrow.close()
    return max(prow.x, nrow.x)


def logic_a_block(yp, spread=0.0):
    """Over latch A: its two set-reset latches, spread apart so that each set input is short."""
    prow, nrow = Row("p", yp), Row("n", 0.0)
    set_reset(prow, nrow, "da", "sb_below_a")
    prow.close()
    nrow.close()
    prow.x = nrow.x = max(prow.x, nrow.x) + spread
    set_reset(prow, nrow, "ua", "sb_above_a", outward=True)
    prow.close()
    nrow.close()
    return max(prow.x, nrow.x)


# ----------------------------------------------------------------- channels
CHANNELS = ("gate_p", "mid_p", "mid_n", "gate_n")


def columns_for(nets_x, taken, lowest):
    """One Metal4 column per net, near the middle of its pins, on a free slot."""
    found = {}
    for net, xs in sorted(nets_x.items(), key=lambda item: sorted(item[1])[len(item[1]) // 2]):
        slot = max(round(sorted(xs)[len(xs) // 2] / COLUMN_PITCH), round(lowest / COLUMN_PITCH))
        while slot in taken:
            slot += 1
        taken.add(slot)
        found[net] = slot * COLUMN_PITCH
    return found


def pack(spans):
    """Left-edge packing of net spans onto tracks; returns ({net: track index}, count)."""
    tracks, assigned = [], {}
    for net, (left, right) in sorted(spans.items(), key=lambda item: item[1][0]):
        for index, end in enumerate(tracks):
            if end + 1.0 < left:
                tracks[index] = right
                assigned[net] = index
                break
        else:
            tracks.append(right)
            assigned[net] = len(tracks) - 1
    return assigned, len(tracks)


class Block:
    """One row pair with its own channels: placed twice, first to size the channels."""

    def __init__(self, name, placer, fixed=None, axis=(), cross=(), exits=(), exit_side=1, lowest=-1e9,
                 tallest=(6.0, 3.0), pitch=TRACK_PITCH, reserved=(), overhead=()):
        global target
        self.name = name
        self.tallest_p, self.tallest_n = tallest
        self.pitch = pitch
        self.reserved = list(reserved)
        self.cell = layout.create_cell(name)
        self.fixed = dict(fixed or {})
        self.axis, self.cross, self.exits = set(axis), dict(cross), list(exits)

        scratch = layout.create_cell(name + "_trial")
        target = scratch
        pins.clear()
        self.width = placer(20.0)
        pins[:] = [pin for pin in pins if pin.net not in overhead]
        left_edge = min(p.x for p in pins)
        self.exit_x = {}
        for k, net in enumerate(self.exits):
            if net is None:
                continue
            self.exit_x[net] = (self.width + 1.0 + COLUMN_PITCH * k) if exit_side > 0 else \
                (left_edge - 1.5 - COLUMN_PITCH * k)
        plan = self.plan(lowest)
        layout.delete_cell(scratch.cell_index())

        counts = {name: plan[name][2] for name in CHANNELS}
        self.bases = {"mid_n": CHANNEL_GAP + 0.5}
        self.bases["mid_p"] = self.bases["mid_n"] + counts["mid_n"] * pitch + 1.0
        self.yp = self.bases["mid_p"] + counts["mid_p"] * pitch + CHANNEL_GAP
        self.bases["gate_p"] = self.yp + self.tallest_p + 0.5 + CHANNEL_GAP
        self.bases["gate_n"] = -self.tallest_n - 0.5 - CHANNEL_GAP
        self.top = self.bases["gate_p"] + counts["gate_p"] * pitch
        self.bottom = self.bases["gate_n"] - counts["gate_n"] * pitch

        target = self.cell
        pins.clear()
        placer(self.yp)
        self.overhead = [pin for pin in pins if pin.net in overhead]
        pins[:] = [pin for pin in pins if pin.net not in overhead]
        self.plan_ = self.plan(lowest)
        self.tracks = self.draw()
        box("nwell", 0.0 if self.axis else left_edge - 1.0, self.yp - 0.8, self.width + 0.2,
            self.yp + self.tallest_p + 0.8)

    def plan(self, lowest):
        nets = {}
        for pin in pins:
            nets.setdefault(pin.net, set()).add(pin.channel)
        columns = {net: x for net, x in self.fixed.items()}
        wanted = {net: [p.x for p in pins if p.net == net] for net, used in nets.items()
                  if (len(used) > 1 or net in self.fixed) and net not in columns}
        taken = {round(x / COLUMN_PITCH) for x in columns.values()}
        taken |= {round(x / COLUMN_PITCH) + d for x in list(columns.values()) + self.reserved for d in (-1, 0, 1)}
        columns.update(columns_for(wanted, taken, lowest))
        self.columns = columns
        plan = {}
        for name in CHANNELS:
            spans = {}
            for pin in pins:
                if pin.channel != name:
                    continue
                xs = [pin.x]
                if pin.net in columns:
                    xs.append(columns[pin.net])
                if pin.net in self.axis:
                    xs.append(0.0)
                if self.cross.get(pin.net) == name:
                    xs.append(0.5)
                if pin.net in self.exit_x and self.exit_channel(nets[pin.net]) == name:
                    xs.append(self.exit_x[pin.net])
                left, right = spans.get(pin.net, (min(xs), max(xs)))
                spans[pin.net] = (min(left, *xs), max(right, *xs))
            plan[name] = (spans,) + pack(spans)
        self.channels_of = nets
        return plan

    @staticmethod
    def exit_channel(used):
        return next(name for name in CHANNELS if name in used)

    def y(self, channel, net):
        spans, assigned, count = self.plan_[channel]
        step = -self.pitch if channel == "gate_n" else self.pitch
        return self.bases[channel] + step * assigned[net]

    def draw(self):
        tracks = {}
        for name in CHANNELS:
            spans, assigned, count = self.plan_[name]
            for net, (left, right) in spans.items():
                y = self.y(name, net)
                middle, half = (left + right) / 2, max((right - left) / 2 + 0.2, 0.4)
                if net in self.axis:
                    middle, half = (left - 0.2 + right + 0.2) / 2, (right - left) / 2 + 0.2
                box("m3", middle - half, y - TRACK_WIDTH / 2, middle + half, y + TRACK_WIDTH / 2)
                tracks.setdefault(net, {})[name] = y
        for pin in pins:
            y = self.y(pin.channel, pin.net)
            box("m2", pin.x - 0.1, min(pin.y, y) - 0.145, pin.x + 0.1, max(pin.y, y) + 0.145)
            via("via2", pin.x, y)
        for net, x in self.columns.items():
            ys = list(tracks[net].values())
            if len(ys) > 1 or net in self.fixed:
                for y in ys:
                    via("via3", x, y)
                box("m4", x - 0.1, min(ys) - 0.145, x + 0.1, max(ys) + 0.145)
        return tracks

    def terminal(self, net):
        return self.exit_x[net], self.tracks[net][self.exit_channel(self.channels_of[net])]


# ----------------------------------------------------------------- latches
HALF_EXITS = ["sb", None, None, "vdd", "vss", "clkb"]   # two free slots beside the set input
CAP_LENGTH = {"p1_a": LOAD_BASE, "p2_a": LOAD_SKEW, "o1_a": LOAD_COUNTER, "o2_a": LOAD_BASE,
              "p1_b": LOAD_SKEW, "p2_b": LOAD_BASE, "o1_b": LOAD_BASE, "o2_b": LOAD_COUNTER}
PORTS = ["inp", "inn", "clk", "cmp_en", "up", "dn", "ua", "da", "ub", "db", "vdd", "vss"]


def crossover(y_self, y_other, sign=1):
    """Join each half's own node to the other half's copy, Metal4 one way and Metal2 the other.

    Each node then gets a stub of the other metal as long as its crossing, so that both
    carry the same wiring capacitance. The stubs run up for sign 1 and down for -1.
    """
    run = 1.2 + abs(y_other - y_self)
    for metal, side in (("m4", 1), ("m2", -1)):
        x = 0.5 * side
        box(metal, -0.6, y_self - 0.1, 0.6, y_self + 0.1)
        box(metal, -x - 0.1, min(y_self, y_other) - 0.1, -x + 0.1, max(y_self, y_other) + 0.1)
    via("via3", 0.5, y_self)
    via("via3", -0.5, y_other)
    via("via2", -0.5, y_self)
    via("via2", 0.5, y_other)
    via("via2", 1.3, y_self)
    box("m2", 1.2, y_self, 1.4, y_self + sign * run)
    via("via3", -1.3, y_self)
    box("m4", -1.4, y_self, -1.2, y_self + sign * run)
    return max(y_self, y_self + sign * run, y_other)


def landing_level(half):
    """Bottom of both node landings, clear of the via on the higher of the two nodes' tracks."""
    return max(half.tracks["p"]["mid_n"], half.tracks["o"]["mid_n"]) + 0.5


def half_landings(half):
    """Metal5 landings with their TopMetal1 vias on the load nodes' columns, and the vss tie."""
    global target
    target = half.cell
    y_landing = landing_level(half)
    for x in (LANDING_P, LANDING_O):
        box("m4", x - 0.2, y_landing + 0.1, x + 0.2, y_landing + 0.5)
        box("via4", x - 0.095, y_landing + 0.205, x + 0.095, y_landing + 0.395)
        box("m5", x - 0.5, y_landing, x + 0.5, y_landing + 1.6)
        box("topvia1", x - 0.21, y_landing + 0.89, x + 0.21, y_landing + 1.31)
    y_vss = half.tracks["vss"]["gate_n"]
    box("m4", LANDING_VSS - 0.1, y_vss - 0.145, LANDING_VSS + 0.1, y_vss + 0.8)
    via("via4", LANDING_VSS, y_vss + 0.5)


def strap_levels(half):
    """Input strap heights: on the gate taps, and one pitch above them over the gate channel."""
    head = max(pin.y for pin in half.overhead)
    return head, head + STRAP_PITCH


def input_straps(half):
    """Metal5 straps joining each input's gate taps in both halves; returns the link ends.

    In each half the own input runs on the lower strap, stacked straight onto its taps, and
    the other side's input on the upper strap, reached from its tap on Metal4. The two swap
    levels at the axis, where inn drops to Metal4 under inp. Each lower strap runs 0.6 um
    past its outermost tap, where the link to the other latch lands.
    """
    lower, upper = strap_levels(half)
    ends = {}
    for net, sign in (("inn", 1), ("inp", -1)):
        own = [(sign * pin.x, pin.y) for pin in half.overhead if pin.net == "in"]
        for x, y in own:
            via("via2", x, y)
            via("via3", x, y)
            box("m2", x - 0.145, y - 0.145, x + 0.145, y + 0.36)      # 0.5 um tall for M2.d
            box("m4", x - 0.145, y - 0.145, x + 0.145, y + 0.36)      # and M4.d
            via("via4", x, y)
        outer = sign * (max(sign * x for x, _ in own) + 0.6)
        inner = sign * 0.5
        box("m5", min(outer, inner) - 0.15, lower - 0.15, max(outer, inner) + 0.15, lower + 0.15)
        ends[net] = (outer, lower)

        # other side's tap in this half, on the upper strap
        for x, y in [(sign * pin.x, pin.y) for pin in half.overhead if pin.net == "inx"]:
            via("via2", x, y)
            via("via3", x, y)
            box("m2", x - 0.145, y - 0.145, x + 0.145, y + 0.36)
            box("m4", x - 0.145, y - 0.145, x + 0.145, upper + 0.145)
            via("via4", x, upper)
            start = -0.5 if sign > 0 else -1.1
            box("m5", min(x, start) - 0.15, upper - 0.15, max(x, start) + 0.15, upper + 0.15)

    # swap at the axis: inp stays on Metal5, inn crosses under it on Metal4
    box("m5", -0.65, lower - 0.15, -0.35, upper + 0.15)
    via("via4", 0.5, lower)
    box("m4", 0.355, lower - 0.145, 0.645, upper + 0.145)
    box("m4", -1.245, upper - 0.145, 0.645, upper + 0.145)
    via("via4", -1.1, upper)
    return ends


def latch_cell(name, half, nets):
    """Two mirrored halves, their crossovers, input straps and the four load capacitors below the rows.

    nets maps (side, node) to the net name, side -1 for the left half.
    """
    global target
    cell = layout.create_cell(name)
    cell.insert(pya.CellInstArray(half.cell.cell_index(), pya.Trans()))
    cell.insert(pya.CellInstArray(half.cell.cell_index(), pya.Trans(pya.Trans.M90, 0, 0)))
    target = cell
    ends = input_straps(half)
    crossover(half.tracks["p"]["mid_p"], half.tracks["px"]["mid_p"])
    crossover(half.tracks["o"]["mid_n"], half.tracks["ox"]["mid_n"], -1)

    # capacitors under the landings, tops on a line, bottom plates on one vss sheet
    y_landing = landing_level(half)
    cap_top = y_landing - 1.4
    longest = max(CAP_LENGTH[net] for net in nets.values())
    for (side, node), net in nets.items():
        x = side * (LANDING_P if node == "p" else LANDING_O)
        length = CAP_LENGTH[net]
        place(pcell("cmim", w=f"{LOAD_WIDTH}u", l=f"{length}u"), x - LOAD_WIDTH / 2, cap_top - length)
        box("tm1", x - 0.82, cap_top - length - 0.06, x + 0.82, y_landing + 1.9)
    edge = max(LANDING_O, LANDING_P, LANDING_VSS) + LOAD_WIDTH / 2 + 0.6
    sheet_bottom = min(cap_top - longest - 0.6, half.tracks["vss"]["gate_n"] - 0.3)
    box("m5", -edge, sheet_bottom, edge, cap_top + 0.6)
    return cell, ends


def pin_label(metal, net, x, y):
    box(metal + "_pin", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    top.shapes(layers[metal + "_text"]).insert(pya.Text(net, pya.Trans(pya.Point(nm(x), nm(y)))))


# ----------------------------------------------------------------- top
def logic_cell(name, placer, fixed):
    """A logic block centred on the axis, its columns given in top-cell x."""
    global target
    target = scratch = layout.create_cell(name + "_sizing")
    width = placer(20.0)
    layout.delete_cell(scratch.cell_index())
    pins.clear()
    logic_x = -width / 2
    block = Block(name, placer, fixed={net: x - logic_x for net, x in fixed.items()})
    return block, logic_x


def build():
    """Logic B, latch B, latch A mirrored over it and logic A, the input pairs meeting at the axis."""
    global target
    start()
    half = Block("latch_half", half_latch, fixed={"p": LANDING_P, "o": LANDING_O, "vss": LANDING_VSS},
                 axis=("tail", "clkb", "vdd", "vss"),
                 cross={"p": "mid_p", "px": "mid_p", "o": "mid_n", "ox": "mid_n"},
                 exits=HALF_EXITS, exit_side=1, lowest=2.4, tallest=(2.0, 1.5), pitch=LATCH_PITCH,
                 overhead=("in", "inx"))
    half_landings(half)
    sides = {"a": {(-1, "p"): "p1_a", (-1, "o"): "o1_a", (1, "p"): "p2_a", (1, "o"): "o2_a"},
             "b": {(-1, "p"): "p1_b", (-1, "o"): "o1_b", (1, "p"): "p2_b", (1, "o"): "o2_b"}}
    latch_a, ends = latch_cell("latch_a", half, sides["a"])
    latch_b, _ = latch_cell("latch_b", half, sides["b"])
    exit_x = half.exit_x

    # Shared columns beyond the exits. The supplies lie between the set inputs and the
    # latch clock, which passes latch B's set-input drop on its way to latch A.
    outer = max(exit_x.values()) + COLUMN_PITCH
    shared = {"clkb": exit_x["clkb"], "vdd": exit_x["vdd"], "vss": exit_x["vss"],
              "clrb": outer, "q_ua": outer + COLUMN_PITCH, "q_da": -outer}
    columns_b = dict(shared, sb_below_b=-exit_x["sb"], sb_above_b=exit_x["sb"])
    columns_a = {net: x for net, x in shared.items() if net != "clkb"}
    columns_a.update(sb_below_a=-exit_x["sb"], sb_above_a=exit_x["sb"])

    # logic A spread to put its set inputs under the exits
    target = scratch = layout.create_cell("logic_a_sizing")
    narrow = logic_a_block(20.0)
    layout.delete_cell(scratch.cell_index())
    spread = max(0.0, 2 * exit_x["sb"] - narrow)
    logic_b, logic_b_x = logic_cell("logic_b", logic_b_block, columns_b)
    logic_a, logic_a_x = logic_cell("logic_a", lambda yp: logic_a_block(yp, spread), columns_a)

    # logic B, latch B, latch A and logic A from the bottom up
    y_a = 2 * max(half.tracks[net]["gate_p"] for net in half.tracks if "gate_p" in half.tracks[net]) + TRACK_GAP
    logic_b_y = half.bottom - LATCH_GAP - logic_b.top
    logic_a_y = y_a - half.bottom + LATCH_GAP - logic_a.bottom
    target = top
    top.insert(pya.CellInstArray(logic_b.cell.cell_index(), pya.Trans(pya.Point(nm(logic_b_x), nm(logic_b_y)))))
    top.insert(pya.CellInstArray(latch_b.cell_index(), pya.Trans()))
    top.insert(pya.CellInstArray(latch_a.cell_index(), pya.Trans(pya.Trans.M0, 0, nm(y_a))))
    top.insert(pya.CellInstArray(logic_a.cell.cell_index(), pya.Trans(pya.Point(nm(logic_a_x), nm(logic_a_y)))))

    def terminal(latch, net, x):
        """y of a latch half's exit track, with a via onto it at x."""
        _, y = half.terminal(net)
        y = (y_a - y) if latch == "a" else y
        via("via3", x, y)
        return y

    def track_ys(block, block_y, net):
        return [block_y + y for y in block.tracks[net].values()]

    # inputs linked across the facing gate channels
    for net in ("inp", "inn"):
        x, y = ends[net]
        box("m5", x - 0.15, y - 0.15, x + 0.15, y_a - y + 0.15)
        pin_label("m5", net, x, y_a / 2)

    # set inputs, latch clock and supplies from the exits into the logic
    for net, latches, side, exit_net in (("sb_below_b", "b", -1, "sb"), ("sb_above_b", "b", 1, "sb"),
                                         ("sb_below_a", "a", -1, "sb"), ("sb_above_a", "a", 1, "sb"),
                                         ("clkb", "ab", 1, "clkb"), ("vdd", "ab", 1, "vdd"),
                                         ("vss", "ab", 1, "vss")):
        x = side * exit_x[exit_net]
        ys = [terminal(latch, exit_net, x) for latch in latches]
        if "b" in latches:
            ys.append(max(track_ys(logic_b, logic_b_y, net)))
        if "a" in latches and net in logic_a.tracks:
            ys.append(min(track_ys(logic_a, logic_a_y, net)))
        box("m4", x - 0.1, min(ys) - 0.145, x + 0.1, max(ys) + 0.145)

    # flags and clear between the two logic blocks
    for net in ("clrb", "q_ua", "q_da"):
        x = shared[net]
        low, high = max(track_ys(logic_b, logic_b_y, net)), min(track_ys(logic_a, logic_a_y, net))
        box("m4", x - 0.1, low - 0.145, x + 0.1, high + 0.145)

    # logic ports on their tracks
    labelled = set()
    for block, block_x, block_y in ((logic_b, logic_b_x, logic_b_y), (logic_a, logic_a_x, logic_a_y)):
        for net in PORTS:
            if net in block.channels_of and net not in labelled:
                labelled.add(net)
                channel = Block.exit_channel(block.channels_of[net])
                left, right = block.plan_[channel][0][net]
                pin_label("m3", net, block_x + (left + right) / 2, block_y + block.y(channel, net))
    return logic_b.width


width = build()
os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
layout.write(OUT)
print(f"level_detector: {width:.1f} um wide, written to {OUT}")

# ----------------------------------------------------------------- picture
if PNG:
    view = pya.LayoutView()
    view.load_layout(OUT, False)
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(PNG, 900, 900)
    print(f"picture written to {PNG}")
