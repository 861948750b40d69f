import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path[:0] = [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401, registers the SG13_dev PCells
from wells import write_wells

# DEVICE SIZES (um), as in the schematic
STAGE = {
    1: dict(units=7, wbot=5.4, wp=11.2, wn=3.2, wbotr=0.77, wpr=3.2, wnr=0.91, lp=1, ln=2, cin=36.47, cf=9.7, csw=0.3),
    2: dict(units=2, wbot=2, wp=4, wn=1, wbotr=1, wpr=4, wnr=1, lp=2, ln=2, cin=28, cf=7.8, csw=0.3),
}
L_TOP, L_BOT, L_MIN = 4, 0.5, 0.13
W_CLAMP = 0.15                          # T-switch clamps and power-down clamps
W_LOGIC_P, W_LOGIC_N = 0.3, 0.15        # control and code inverters
W_UNIT, L_UNIT = 2, 4                   # local PMOS diode unit, repeated for every top device
W_PULLUP = 0.3                          # diode pull-up pair
W_PLATE = 0.3                           # plate switches
UNIT = 2.2                              # trim unit cap
DECAP = 18.2
STEP_W, STEP_L, STEP_B = 0.5, 23.8, 3   # rppd step resistor, l per stripe

# LAYERS
ACTIV, POLY, CONT, NWELL = (1, 0), (5, 0), (6, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
LABEL = 25

# SPACINGS
PITCH = 0.5          # tracks and trunks
WIRE = 0.2
GAP = 0.8            # active to active in a row
WELL_GAP = 2.6       # active to active across wells on different nets
TM = 1.64            # TopMetal1 width and space
MIM_EDGE = 0.6       # Metal5 plate beyond the MIM

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("wur_fgamp")
variants = {}
drawn_wells = []


def nm(value):
    return int(round(value * 200)) * 5


def rect(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*layer)).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def square(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(metal, text, x, y):
    top.shapes(layout.layer(METAL[metal][0], LABEL)).insert(db.Text(text, nm(x), nm(y)))


def via(level, x, y):
    if level == 5:
        square(VIA[5], x, y, 0.42)
        square(METAL[5], x, y, 0.62)
        square(METAL[6], x, y, TM)
        return
    square(VIA[level], x, y, 0.19)
    square(METAL[level], x, y, 0.29)
    square(METAL[level + 1], x, y, 0.29)


def stack(x, y, low, high):
    for level in range(low, high):
        via(level, x, y)
        if low < level + 1 < high and level + 1 < 5:
            square(METAL[level + 1], x, y, 0.4)  # minimum area


def hwire(metal, y, x1, x2, width=WIRE):
    rect(METAL[metal], min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)


def vwire(metal, x, y1, y2, width=WIRE):
    rect(METAL[metal], x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)


def variant(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in variants:
        cell = layout.create_cell(name, "SG13_dev", {k: f"{v:g}" + "u" * (k != "b") for k, v in params.items()})
        if cell.bbox().empty():
            sys.exit(f"the kit's {name} PCell drew nothing for {params}")
        variants[key] = cell
    return variants[key]


def place(cell, x, y):
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Point(nm(x), nm(y)))))


def boxes(cell, layer):
    region = db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()
    return sorted((box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000) for box in (p.bbox() for p in region.each()))


# CHANNELS AND TRUNKS
# A channel holds Metal3 tracks beside a row. Nets whose spans never meet may share a slot.
class Channel:
    def __init__(self, y, step, slots):
        self.y, self.span = {}, {}
        for n, slot in enumerate(slots):
            for net in (slot if isinstance(slot, tuple) else (slot,)):
                self.y[net] = y + n * step
        self.edge = y + (len(slots) - 1) * step + (0.5 if step > 0 else -0.5)

    def reach(self, net, x):
        low, high = self.span.get(net, (x, x))
        self.span[net] = (min(low, x), max(high, x))

    def drop(self, net, x, y):
        vwire(2, x, y, self.y[net], WIRE)
        via(2, x, self.y[net])
        self.reach(net, x)

    def draw(self):
        for net, (low, high) in self.span.items():
            middle = (low + high) / 2
            hwire(3, self.y[net], min(low, middle - 0.3), max(high, middle + 0.3))  # minimum area


# A trunk joins a net's tracks on Metal4, in those channels where the net has pins.
def trunk(net, x, channels, ends=()):
    joined = [channel for channel in channels if net in channel.span]
    ys = [channel.y[net] for channel in joined]
    for channel in joined:
        channel.reach(net, x)
        via(3, x, channel.y[net])
    vwire(4, x, min(ys + list(ends)), max(ys + list(ends)))


def jog(points):
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        (hwire if y1 == y2 else vwire)(4, *((y1, x1, x2) if y1 == y2 else (x1, y1, y2)))


# TRANSISTORS AND TAPS
class Mos:
    def __init__(self, kind, w, l, left, gate, right, well="vdd"):
        self.kind, self.w, self.l = kind, w, l
        self.left, self.gate, self.right, self.well = left, gate, right, well
        self.cell = variant("nmos" if kind == "n" else "pmos", w=w, l=l)
        self.active = boxes(self.cell, ACTIV)
        self.width = max(b[2] for b in self.active) - min(b[0] for b in self.active)
        self.height = max(b[3] for b in self.active) - min(b[1] for b in self.active)
        poly = boxes(self.cell, POLY)[0]
        self.poly = poly
        self.gate_x = (poly[0] + poly[2]) / 2

    def mirrored(self, rename):
        return Mos(self.kind, self.w, self.l, rename(self.right), rename(self.gate), rename(self.left), rename(self.well))

    def draw(self, x, base, side, gates, drains):
        y = base if side < 0 else base - self.height
        place(self.cell, x, y)
        for (left, bottom, right, upper), net in zip(boxes(self.cell, METAL[1]), (self.left, self.right)):
            cx, cy = x + (left + right) / 2, y + (bottom + upper) / 2
            rect(METAL[1], cx - 0.13, cy - 0.2, cx + 0.13, cy + 0.2)
            via(1, cx, cy)
            drains.drop(net, cx, cy)
        gx, pad = x + self.gate_x, base + side * 0.55
        end = y + (self.poly[1] if side < 0 else self.poly[3])
        rect(POLY, x + self.poly[0], end, x + self.poly[2], base + side * 0.4)
        square(POLY, gx, pad, 0.3)
        square(CONT, gx, pad, 0.16)
        square(METAL[1], gx, pad, 0.31)
        via(1, gx, pad)
        gates.drop(self.gate, gx, pad)


# The well ties are drawn here, because the kit's ntap1 brings an nBuLay that leaves slivers
# against the buried layer that the DRC deck derives from a wide well.
class Tap:
    def __init__(self, kind, net):
        self.kind, self.net, self.well = kind, net, net
        self.cell = variant("ptap1", w=0.78, l=0.78) if kind == "n" else None
        self.width = self.height = 0.78 if kind == "n" else 0.6

    def draw(self, x, base, side, gates, drains):
        y = base if side < 0 else base - self.height
        cx, cy = x + self.width / 2, y + self.height / 2
        if self.cell:
            place(self.cell, x, y)
        else:
            rect(ACTIV, x, y, x + self.width, y + self.height)
            square(CONT, cx, cy, 0.16)
            square(METAL[1], cx, cy, 0.31)
        via(1, cx, cy)
        drains.drop(self.net, cx, cy)


def row(items, base, side, gates, drains):
    for x, item in items:
        item.draw(x, base, side, gates, drains)
    if items and items[0][1].kind == "p":
        # one well for each run of neighbours on the same well net
        height = max(item.height for _, item in items)
        groups = []
        for x, item in sorted(items, key=lambda placed: placed[0]):
            if groups and groups[-1][0] == item.well:
                groups[-1][2] = x + item.width
            else:
                groups.append([item.well, x, x + item.width])
        for net, low, high in groups:
            box = (low - 0.31, base + side * 0.31, high + 0.31, base - side * (height + 0.31))
            rect(NWELL, *box)
            drawn_wells.append((net, box))


def outward(start, direction, devices):
    placed, edge = [], start
    for item in devices:
        x = edge - item.width if direction < 0 else edge
        placed.append((x, item))
        edge = x - GAP if direction < 0 else x + item.width + GAP
    return placed


def channels_for(base, side, height, gate_slots, drain_slots):
    gates = Channel(base + side * 1.3, side * PITCH, gate_slots)
    drains = Channel(base - side * (height + 1.0), -side * PITCH, drain_slots)
    return gates, drains


# AMPLIFIER STAGES
# Both halves of a stage are mirror images about x = 0, so each rst line passes both floating gates alike.
class Stage:
    def __init__(self, k):
        size = STAGE[k]
        self.fgp, self.fgn = f"fg{k}p", f"fg{k}n"
        self.outp, self.outn = ("out1p", "out1n") if k == 1 else ("amp_p", "amp_n")
        self.midp, self.midn = f"mid{k}p", f"mid{k}n"
        self.sb, self.sbr, self.st, self.strep, self.vcl, self.rst, self.rstb = (
            f"{name}{k}" for name in ("sb", "sbr", "st", "str", "vcl", "r", "rb"))
        fgp, outp, midp, sb, sbr, st, strep, vcl = (self.fgp, self.outp, self.midp, self.sb, self.sbr, self.st, self.strep, self.vcl)
        twin = {fgp: self.fgn, outp: self.outn, midp: self.midn}

        def rename(net):
            return twin.get(net, net)

        # devices, the half-stage ones from the axis outward
        bottom = Mos("n", size["wbot"], L_BOT, "vss", "en", sb)
        # well ties among the top units and substrate ties beside the bottom device, because the
        # units spread the stage beyond the latch-up tie distance
        units = [Mos("p", W_UNIT, L_UNIT, "vdd", "ib_amp", st) for _ in range(size["units"])]
        units = [Tap("p", "vdd")] + units[:len(units) // 2] + [Tap("p", "vdd")] + units[len(units) // 2:] + [Tap("p", "vdd")]
        span = sum(unit.width for unit in units) + GAP * (len(units) - 1)
        half_n = [Mos("n", size["wn"], size["ln"], outp, fgp, sb),
                  Mos("n", size["csw"], L_MIN, midp, self.rst, fgp),
                  Mos("n", size["csw"], L_MIN, outp, self.rst, midp),
                  Mos("n", W_CLAMP, L_MIN, vcl, self.rstb, midp),
                  Mos("n", W_CLAMP, L_MIN, "vss", "enb", outp)]
        half_p = [Mos("p", size["wp"], size["lp"], outp, fgp, st, well=st)]
        alone_n_left = [Mos("n", size["wbotr"], L_BOT, "vss", "en", sbr), Mos("n", size["wnr"], size["ln"], vcl, vcl, sbr), Tap("n", "vss")]
        alone_n_right = [Mos("n", W_CLAMP, L_MIN, sb, "enb", "vss"), Mos("n", W_CLAMP, L_MIN, sbr, "enb", "vss"),
                         Mos("n", W_CLAMP, L_MIN, vcl, "enb", "vss"), Tap("n", "vss")]
        replica_p = [Mos("p", size["wpr"], size["lp"], vcl, vcl, strep, well=strep), Tap("p", strep)]
        replica_top = [Mos("p", W_UNIT, L_UNIT, "vdd", "ib_amp", strep), Tap("p", "vdd")]

        # x positions; each inverter's PMOS sits over its NMOS, gate on gate
        inner = -(max(bottom.width, span) / 2 + WELL_GAP)
        left_n = outward(inner, -1, half_n)
        left_p = [(left_n[0][0] + half_n[0].gate_x - half_p[0].gate_x, half_p[0])]
        self.n_items = outward(left_n[-1][0] - GAP, -1, alone_n_left) + left_n + [(-bottom.width / 2 - GAP - 0.78, Tap("n", "vss")), (-bottom.width / 2, bottom), (bottom.width / 2 + GAP, Tap("n", "vss"))]
        self.n_items += [(-x - item.width, item.mirrored(rename)) for x, item in reversed(left_n)]
        self.n_items += outward(-left_n[-1][0] + GAP, 1, alone_n_right)
        # the inverter PMOS sit in wells on st and the replica's in one on str, bulk on source,
        # which lowers their gate voltage and with it the tunnelling current of the floating gates
        left_tie = outward(left_p[-1][0] - GAP, -1, [Tap("p", st)])
        left_replica = outward(left_tie[-1][0] - WELL_GAP, -1, replica_p)
        left_top = outward(left_replica[-1][0] - WELL_GAP, -1, replica_top)
        self.p_items = left_top + left_replica + left_tie + left_p + outward(-span / 2, 1, units)
        self.p_items += [(-x - item.width, item.mirrored(rename)) for x, item in reversed(left_p)]
        self.p_items += outward(-left_p[-1][0] + GAP, 1, [Tap("p", st)])
        self.reach = max(max(abs(x), abs(x + item.width)) for x, item in self.n_items + self.p_items)
        self.x_inv = left_n[0][0] + half_n[0].gate_x

    def draw(self, y0, d, x_out):
        # from y0 in direction d: NMOS gate channel, NMOS row, PMOS row, PMOS drain channel
        fgp, fgn, outp, outn, vcl = self.fgp, self.fgn, self.outp, self.outn, self.vcl
        n_slots_gate = [(fgp, fgn), "en", vcl, "enb", self.rst, self.rstb]
        n_slots_drain = [(fgp, fgn), (self.midp, self.midn), (outp, outn), self.sb, self.sbr, vcl, "vss"]
        p_slots_gate = [(fgp, fgn), "ib_amp", vcl]
        p_slots_drain = [(outp, outn), self.st, self.strep, vcl, "vdd"]
        n_height = max(item.height for _, item in self.n_items)
        p_height = max(item.height for _, item in self.p_items)
        n_base = y0 + d * (0.3 + (len(n_slots_gate) - 1) * PITCH + 1.3)
        n_gate, n_drain = channels_for(n_base, -d, n_height, n_slots_gate, n_slots_drain)
        p_base = n_drain.edge + d * (0.5 + (len(p_slots_gate) - 1) * PITCH + 1.3)
        p_gate, p_drain = channels_for(p_base, -d, p_height, p_slots_gate, p_slots_drain)
        row(self.n_items, n_base, -d, n_gate, n_drain)
        row(self.p_items, p_base, -d, p_gate, p_drain)
        self.channels = [n_gate, n_drain, p_gate, p_drain]

        # local trunks; the floating gate runs straight along its inverter column toward the caps
        self.x_out, self.end, self.fg_end = x_out, p_drain.edge, p_drain.edge + d * 1.0
        self.out_track = p_drain.y[outp]
        for x, net in ((self.x_inv, fgp), (-self.x_inv, fgn)):
            trunk(net, x, [n_gate, n_drain, p_gate], ends=(self.fg_end,))
        for x, net in ((x_out, outp), (-x_out, outn)):
            trunk(net, x, [n_drain, p_drain])
        trunk(vcl, -(self.reach + 1.0), self.channels)


def cap(x, y, size):
    place(variant("cmim", w=size, l=size), x, y)


def tm1(x1, y1, x2, y2):
    rect(METAL[6], x1, y1, x2, y2)


# TRIM ARRAY
# Columns alternate S R R S S R R S, so signal (fg_sig) and replica (fg_ref) units share one centroid, and
# so does every code bit. Rows -1 and 4 and one spare slot a side are dummies with both plates on their
# column's floating gate. Columns -1 and 8 are dummies on vss.
COLUMN_PITCH, ROW_PITCH = 4.0, 4.6
STRAP = TM                              # column strap width
DUMMY_VIA = UNIT / 2 + 0.6             # TopVia1 of a shorted dummy, from its unit's centre
STRAP_END = DUMMY_VIA + TM / 2
BUS = STRAP_END + 1.5 * TM             # bus centre from the outer row's centre
SIGNAL_COLUMNS = (0, 3, 4, 7)
SIGNAL_BITS = {(c, r): 3 for c in SIGNAL_COLUMNS for r in (1, 2)} \
    | {(0, 0): 2, (0, 3): 2, (7, 0): 2, (7, 3): 2, (3, 0): 1, (4, 3): 1, (4, 0): 0}
REPLICA_OF = {0: 1, 3: 2, 4: 5, 7: 6}
REPLICA_BITS = {(REPLICA_OF[c], r): bit for (c, r), bit in SIGNAL_BITS.items()}


def trim_array(y_bottom, x_sig_strip, x_ref_strip):
    half = UNIT / 2
    y_first = y_bottom + TM / 2 + BUS

    def xc(c):
        return (c - 3.5) * COLUMN_PITCH

    def yr(r):
        return y_first + (r + 1) * ROW_PITCH

    lines, lowest = {}, {}
    for c in range(-1, 9):
        for r in range(-1, 5):
            cap(xc(c) - half, yr(r) - half, UNIT)
        if c in (-1, 8):
            rect(METAL[5], xc(c) - half - MIM_EDGE, yr(-1) - half - MIM_EDGE, xc(c) + half + MIM_EDGE, yr(4) + half + MIM_EDGE)
            tm1(xc(c) - STRAP / 2, yr(-1) - half, xc(c) + STRAP / 2, yr(4) + half)
            via(5, xc(c), (yr(1) + yr(2)) / 2)
            via(4, xc(c), yr(4) + half + 0.3)
            lines.setdefault("vss", []).append(xc(c))
            lowest[("vss", xc(c))] = yr(4) + half + 0.3
            continue
        signal = c in SIGNAL_COLUMNS
        bits = SIGNAL_BITS if signal else REPLICA_BITS
        prefix = "ps" if signal else "pr"
        nets = sorted({bits[c, r] for r in range(4) if (c, r) in bits})
        offsets = dict(zip(nets, (-0.6, 0, 0.6)))
        for r in range(-1, 5):
            if (c, r) in bits:
                x = xc(c) + offsets[bits[c, r]]
                via(4, x, yr(r) - half - 0.3)
                net = f"{prefix}{bits[c, r]}"
                lowest[(net, x)] = min(lowest.get((net, x), 1e9), yr(r) - half - 0.3)
                lines.setdefault(net, [])
                if x not in lines[net]:
                    lines[net].append(x)
            else:
                # shorted dummy: its plate reaches past the MIM for a TopVia1 to the strap
                reach_out = -1 if r == -1 else 1
                edge = yr(r) + reach_out * (half + MIM_EDGE)
                rect(METAL[5], xc(c) - half - MIM_EDGE, edge, xc(c) + half + MIM_EDGE, edge + reach_out * 0.55)
                via(5, xc(c), yr(r) + reach_out * DUMMY_VIA)

        # column strap and bus
        if signal:
            tm1(xc(c) - STRAP / 2, yr(-1) - STRAP_END, xc(c) + STRAP / 2, yr(4) + BUS + TM / 2)
        else:
            tm1(xc(c) - STRAP / 2, yr(-1) - BUS - TM / 2, xc(c) + STRAP / 2, yr(4) + STRAP_END)
    tm1(x_sig_strip - TM / 2, yr(4) + BUS - TM / 2, xc(7) + TM / 2, yr(4) + BUS + TM / 2)
    tm1(xc(0) - TM / 2, yr(-1) - BUS - TM / 2, x_ref_strip + TM / 2, yr(-1) - BUS + TM / 2)
    return lines, lowest, yr(4) + BUS + TM / 2


# FLOORPLAN
# From the bottom: stage-2 caps, stage 2, stage 1, stage-1 caps around the trim array, control and code logic.
S1, S2 = Stage(1), Stage(2)
S2.draw(-0.3, -1, x_out=-(S2.reach + 1.5))
S1.draw(0.3, 1, x_out=-(max(S1.reach, S2.reach) + 2.0))  # passes stage 2 on its way to Cin2


def mirror_pair(draw):
    for sign in (1, -1):
        draw(sign)


# STAGE-2 CAPS
size2 = STAGE[2]
y_cap2 = S2.end - 2.0
x_cf2 = S2.x_inv - 1.5          # right edge of Cf2p's MIM
x_cin2 = x_cf2 - size2["cf"] - 1.8  # right edge of Cin2p's MIM
assert x_cin2 - size2["cin"] < S1.x_out < x_cin2


def stage2_caps(sign):
    def x(value):
        return sign * value

    def span(a, b):
        return min(x(a), x(b)), max(x(a), x(b))

    cap(min(x(x_cf2 - size2["cf"]), x(x_cf2)), y_cap2 - size2["cf"], size2["cf"])
    cap(min(x(x_cin2 - size2["cin"]), x(x_cin2)), y_cap2 - size2["cin"], size2["cin"])
    y_fg = y_cap2 - size2["cf"] / 2
    low, high = span(x_cf2 - 1.0, S2.x_inv)
    tm1(low, y_fg - TM / 2, high, y_fg + TM / 2)
    low, high = span(x_cin2 - 1.0, x_cf2 - size2["cf"] + 1.0)
    tm1(low, y_cap2 - size2["cf"] + 0.5, high, y_cap2 - 0.5)
    jog([(x(S2.x_inv), S2.fg_end), (x(S2.x_inv), y_fg)])
    stack(x(S2.x_inv), y_fg, 4, 6)
    x_out, y_turn = x(S2.x_out), S2.end - 0.4
    y_track = S2.out_track
    jog([(x_out, y_track), (x_out, y_turn), (x(x_cf2 - size2["cf"] / 2), y_turn), (x(x_cf2 - size2["cf"] / 2), y_cap2 + 0.3)])
    via(4, x(x_cf2 - size2["cf"] / 2), y_cap2 + 0.3)
    label(4, "amp_p" if sign > 0 else "amp_n", x_out, y_turn)


mirror_pair(stage2_caps)

# STAGE-1 CAPS AND TRIM ARRAY
size1 = STAGE[1]
y_cap1 = S1.end + 5.0
x_strip = -(4.5 * COLUMN_PITCH + STRAP / 2 + 3.86)  # floating-gate strip between Cf1 and the array
x_cf1 = x_strip - 2.7               # right edge of Cf1p's MIM
x_cin1 = x_cf1 - size1["cf"] - 1.8
y_fg1 = y_cap1 - 2.5
plate_lines, plate_lowest, y_array_top = trim_array(y_cap1, x_strip, -x_strip)


def stage1_caps(sign):
    def x(value):
        return sign * value

    def span(a, b):
        return min(x(a), x(b)), max(x(a), x(b))

    cap(min(x(x_cf1 - size1["cf"]), x(x_cf1)), y_cap1, size1["cf"])
    cap(min(x(x_cin1 - size1["cin"]), x(x_cin1)), y_cap1, size1["cin"])
    low, high = span(x_strip - TM / 2, x_strip + TM / 2)
    tm1(low, y_fg1, high, y_array_top)
    low, high = span(x_cf1 - 1.0, x_strip)
    tm1(low, y_cap1 + 0.5, high, y_cap1 + size1["cf"] - 0.5)
    low, high = span(x_cin1 - 1.0, x_cf1 - size1["cf"] + 1.0)
    tm1(low, y_cap1 + 0.5, high, y_cap1 + size1["cf"] - 0.5)
    y_fg_turn, y_out_turn = S1.fg_end, S1.end + 0.4
    jog([(x(S1.x_inv), y_fg_turn), (x(x_strip), y_fg_turn), (x(x_strip), y_fg1)])
    stack(x(x_strip), y_fg1, 4, 6)
    x_out, x_plate = x(S1.x_out), x(x_cf1 - size1["cf"] / 2)
    y_track = S1.out_track
    jog([(x_out, y_track), (x_out, y_out_turn), (x_plate, y_out_turn), (x_plate, y_cap1 - 0.3)])
    via(4, x_plate, y_cap1 - 0.3)
    # the same line runs down to Cin2's plate
    jog([(x_out, y_track), (x_out, y_cap2 + 0.3)])
    via(4, x_out, y_cap2 + 0.3)
    label(5, "det_p" if sign > 0 else "det_n", x(x_cin1 - size1["cin"] / 2), y_cap1 - 0.3)


mirror_pair(stage1_caps)

# CONTROL AND CODE LOGIC
# Inverters sit at either side of the plate lines, with each NMOS under its PMOS; the plate switches sit
# between the plate lines, which come straight up from the array.
CONTROL = [("bias_en", "enb"), ("enb", "en"), ("rst1_n", "r1"), ("r1", "rb1"), ("rst2_n", "r2"), ("r2", "rb2")]
CODE = [(f"trim{bit}", f"t{bit}b") for bit in range(4)] + [(f"t{bit}b", f"t{bit}") for bit in range(4)]
SWITCHES = []
for bit in range(4):
    SWITCHES += [Mos("n", W_PLATE, L_MIN, f"ps{bit}", "vss", "ib_trim"), Mos("n", W_PLATE, L_MIN, "vss", "vdd", f"ps{bit}"),
                 Mos("n", W_PLATE, L_MIN, f"pr{bit}", f"t{bit}", "ib_trim"), Mos("n", W_PLATE, L_MIN, "vss", f"t{bit}b", f"pr{bit}")]
GLOBAL = ["vss", "vdd", "ib_amp", "en", "enb", "r1", "rb1", "r2", "rb2"]


def inverters(pairs, start, direction):
    n_items, p_items, gates = [], [], []
    edge = start
    for a, y in pairs:
        n = Mos("n", W_LOGIC_N, L_MIN, "vss", a, y)
        p = Mos("p", W_LOGIC_P, L_MIN, "vdd", a, y)
        x = edge - n.width if direction < 0 else edge
        n_items.append((x, n))
        p_items.append((x + n.gate_x - p.gate_x, p))
        gates.append(x + n.gate_x)
        edge = x - 1.2 if direction < 0 else x + n.width + 1.2
    return n_items, p_items, gates


y_logic = y_cap1 + size1["cin"] + MIM_EDGE + 6.0
x_logic = 4.5 * COLUMN_PITCH + 3.0      # clear of the plate lines
left_n, left_p, left_gates = inverters(CONTROL, -x_logic, -1)
right_n, right_p, right_gates = inverters(CODE, x_logic, 1)
middle_n = [Tap("n", "vss")] + SWITCHES[:8] + [Tap("n", "vss")] + SWITCHES[8:] + [Tap("n", "vss")]
switch_items = outward(-(sum(m.width for m in middle_n) + GAP * (len(middle_n) - 1)) / 2, 1, middle_n)
diodes = [Mos("p", W_UNIT, L_UNIT, "vdd", "ib_amp", "ib_amp") for _ in range(2)]
pullups = [Mos("p", W_PULLUP, L_MIN, "pbo", "en", "ib_amp"), Mos("p", W_PULLUP, L_MIN, "vdd", "en", "pbo")]
middle_p = diodes + pullups
middle_items = outward(-(sum(m.width for m in middle_p) + GAP * (len(middle_p) - 1)) / 2, 1, middle_p)
x_end = right_n[-1][0] + right_n[-1][1].width + GAP
n_items = [(left_n[-1][0] - GAP - 0.78, Tap("n", "vss"))] + left_n + switch_items + right_n + [(x_end, Tap("n", "vss"))]
p_items = [(left_p[-1][0] - GAP - 1, Tap("p", "vdd"))] + left_p + [(1.0 - x_logic, Tap("p", "vdd"))] + middle_items \
    + [(x_logic - 1.6, Tap("p", "vdd"))] + right_p + [(right_p[-1][0] + right_p[-1][1].width + GAP, Tap("p", "vdd"))]

# The supplies take the tracks nearest the array's signal bus, which has no twin on the replica side.
n_gate_slots = ["bias_en", "enb", "rst1_n", "r1", "rst2_n", "r2"] + [f"trim{bit}" for bit in range(4)] \
    + [f"t{bit}{polarity}" for bit in range(4) for polarity in ("", "b")] + ["ib_trim", "vdd", "vss"]
n_drain_slots = [f"pr{bit}" for bit in range(4)] + [f"ps{bit}" for bit in range(4)] + ["ib_trim", "vss"] \
    + [f"t{bit}b" for bit in range(4)] + [f"t{bit}" for bit in range(4)] + ["enb", "en", "r1", "rb1", "r2", "rb2"]
p_gate_slots = ["ib_amp", "en"] + [f"trim{bit}" for bit in range(4)] + [f"t{bit}b" for bit in range(4)] \
    + ["bias_en", "enb", "rst1_n", "r1", "rst2_n", "r2"]
p_drain_slots = ["vdd", "ib_amp", "pbo"] + [f"t{bit}b" for bit in range(4)] + [f"t{bit}" for bit in range(4)] \
    + ["enb", "en", "r1", "rb1", "r2", "rb2"]
n_base = y_logic + 0.3 + (len(n_gate_slots) - 1) * PITCH + 1.3
n_gate, n_drain = channels_for(n_base, -1, max(item.height for _, item in n_items), n_gate_slots, n_drain_slots)
p_base = n_drain.edge + 0.5 + (len(p_gate_slots) - 1) * PITCH + 1.3
p_gate, p_drain = channels_for(p_base, -1, max(item.height for _, item in p_items), p_gate_slots, p_drain_slots)
row(n_items, n_base, -1, n_gate, n_drain)
row(p_items, p_base, -1, p_gate, p_drain)
logic = [n_gate, n_drain, p_gate, p_drain]

# inverter inputs and outputs
for gates, pairs in ((left_gates, CONTROL), (right_gates, CODE)):
    for x, (a, y) in zip(gates, pairs):
        if a.startswith(("trim", "bias", "rst")):
            trunk(a, x, logic)
            label(4, a, x, p_gate.y[a])
        if y not in GLOBAL:
            trunk(y, x + 0.5, logic)

# plate lines
for net, xs in plate_lines.items():
    for x in xs:
        trunk(net, x, [n_gate, n_drain] if net == "vss" else [n_drain], ends=(plate_lowest[(net, x)],))

# step resistor and its decoupling cap
x_step = x_end + 0.78 + 2.0
resistor = variant("rppd", w=STEP_W, l=STEP_L, b=STEP_B, ps=0.18)
place(resistor, x_step, n_base + 0.6)
for (left, bottom, right, upper), net in zip(boxes(resistor, METAL[1]), ("ib_trim", "vss")):
    cx, cy = x_step + (left + right) / 2, n_base + 0.6 + (bottom + upper) / 2
    via(1, cx, cy)
    n_gate.drop(net, cx, cy)
x_decap, y_decap = x_step + 6.0, n_base + 2.0
cap(x_decap, y_decap, DECAP)
tm1(x_decap - 1.5 - TM / 2, y_decap + 0.5, x_decap + 1.0, y_decap + 0.5 + TM)
stack(x_decap - 1.5, y_decap + 0.5 + TM / 2, 4, 6)
trunk("ib_trim", x_decap - 1.5, [n_gate, n_drain], ends=(y_decap + 0.5 + TM / 2,))
label(4, "ib_trim", x_decap - 1.5, y_decap + 0.5 + TM / 2)
via(4, x_decap + DECAP + 0.3, y_decap + 1.0)
trunk("vss", x_decap + DECAP + 0.3, [n_drain], ends=(y_decap + 1.0,))

# GLOBAL LINES
# Every line that runs the height of the block comes down both sides, so the two halves stay mirror images.
every = S2.channels + S1.channels + logic
X_GLOBAL = round(max(size1["cin"] - x_cin1 + MIM_EDGE, x_decap + DECAP + MIM_EDGE) + 2.5, 1)
for n, net in enumerate(GLOBAL):
    for sign in (1, -1):
        trunk(net, sign * (X_GLOBAL + n * PITCH), every)
for n, net in enumerate(("vss", "vdd", "ib_amp")):
    label(4, net, X_GLOBAL + n * PITCH, 0.0)

for channel in every:
    channel.draw()

options = db.SaveLayoutOptions()
options.write_context_info = False
os.makedirs(os.path.dirname(sys.argv[1]), exist_ok=True)
layout.write(sys.argv[1], options)

# WELL JUNCTIONS
# the benches' estimate of each well's junction to vss, beside the GDS
write_wells(os.path.splitext(sys.argv[1])[0] + "_wells.inc", layout, top, NWELL, drawn_wells)
