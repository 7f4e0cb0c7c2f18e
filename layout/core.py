"""Layout of the drawn core blocks on sky130A, by hand: python3 layout/core.py build/gds."""
import sys
from pathlib import Path

import gdstk

NWELL, DIFF, TAP, POLY, LICON = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44)
LI, MCON, M1, VIA1, M2, VIA2 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44)
M3, VIA3, M4 = (70, 20), (70, 44), (71, 20)
NSDM, PSDM, LVTN, NPC, RPM, POLYRES, CAPM = (93, 44), (94, 20), (125, 44), (95, 20), (86, 20), (66, 13), (89, 44)
TEXT = {M1: (68, 5), M2: (69, 5), M3: (70, 5), M4: (71, 5)}
PIN = {M1: (68, 16), M2: (69, 16), M3: (70, 16), M4: (71, 16)}

GRID = 0.005
TRACK_PITCH = 0.8
SPINE_PITCH = 1.5
STRIPE, STRIPE_GAP = 7.0, 1.0


def snap(v):
    return round(round(v / GRID) * GRID, 3)


class Block:
    """Shapes of one flat cell, with the stubs that devices leave for the channels."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.stubs = []

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def square(self, layer, xc, yc, size):
        xc, yc = snap(xc), snap(yc)
        self.rect(layer, xc - size / 2, yc - size / 2, xc + size / 2, yc + size / 2)

    def stub(self, x, y, net, way):
        self.stubs.append((snap(x), snap(y), net, way))

    def label(self, layer, net, x0, y0, x1, y1):
        self.rect(PIN[layer], x0, y0, x1, y1)
        self.cell.add(gdstk.Label(net, ((x0 + x1) / 2, (y0 + y1) / 2), layer=TEXT[layer][0], texttype=TEXT[layer][1]))


def spread(lo, hi, size, pitch):
    """Centres of as many cuts of size at pitch as fit in [lo, hi], centred."""
    n = int((hi - lo - size) / pitch + 1e-9) + 1
    first = (lo + hi) / 2 - (n - 1) * pitch / 2
    return [first + k * pitch for k in range(n)]


# ---- devices ----

def mos(b, x0, y0, w, l, nf, nets):
    """Multi-finger MOS at diffusion corner (x0, y0), finger width w. Sources (even columns) meet on
    an m1 strap below, drains above the gate bar; the gate is contacted at the bar's left end.
    Returns the diffusion's right edge. Implants and wells are the row's."""
    source, drain, gate = nets
    pitch = l + 0.29
    x1 = x0 + nf * l + (nf + 1) * 0.29
    b.rect(DIFF, x0, y0, x1, y0 + w)
    bar = y0 + w + 0.3
    for i in range(nf):
        gx = x0 + 0.29 + i * pitch
        b.rect(POLY, gx, y0 - 0.15, gx + l, bar + 0.4)
    b.rect(POLY, x0 - 0.75, bar, x1 - 0.29, bar + 0.4)

    # gate contact
    cx, cy = x0 - 0.515, bar + 0.2
    b.square(LICON, cx, cy, 0.17)
    b.square(NPC, cx, cy, 0.37)
    b.rect(LI, cx - 0.165, cy - 0.125, cx + 0.165, cy + 0.125)
    b.square(MCON, cx, cy, 0.17)
    b.rect(M1, cx - 0.13, cy - 0.2, cx + 0.13, cy + 0.2)
    b.stub(cx, cy, gate, "up")

    # source and drain columns
    cuts = spread(y0 + 0.06, y0 + w - 0.06, 0.17, 0.34)
    li0, li1 = cuts[0] - 0.165, cuts[-1] + 0.165
    vias = spread(li0, li1, 0.17, 0.36)
    s_strap, d_strap = (y0 - 0.75, y0 - 0.45), (bar + 0.7, bar + 1.0)
    for j in range(nf + 1):
        xc = x0 + 0.145 + j * pitch
        for y in cuts:
            b.square(LICON, xc, y, 0.17)
        b.rect(LI, xc - 0.085, li0, xc + 0.085, li1)
        for y in vias:
            b.square(MCON, xc, y, 0.17)
        top, bottom = vias[-1] + 0.145, vias[0] - 0.145
        if j % 2 == 0:
            b.rect(M1, xc - 0.13, s_strap[0], xc + 0.13, top)
        else:
            b.rect(M1, xc - 0.13, bottom, xc + 0.13, d_strap[1])
    first, last = x0 + 0.145, x0 + 0.145 + nf * pitch
    s_last = first + (nf - nf % 2) * pitch
    b.rect(M1, first - 0.13, s_strap[0], s_last + 0.13, s_strap[1])
    b.stub((first + s_last) / 2, s_strap[0] + 0.15, source, "dn")
    d_first, d_last = first + pitch, last - pitch if nf > 1 else first + pitch
    b.rect(M1, d_first - 0.13, d_strap[0], d_last + 0.13, d_strap[1])
    b.stub((d_first + d_last) / 2 if nf > 1 else d_first, d_strap[0] + 0.15, drain, "up")
    return x1


def ring(b, x0, y0, x1, y1, net, well):
    """Tap ring of 0.41 um tap (inner corner at x0, y0), contacted to li all round; one m1 drop
    near its lower left corner. well 'n' makes it an n-tap ring inside an nwell."""
    t = 0.41
    sides = [(x0 - t, y0 - t, x1 + t, y0), (x0 - t, y1, x1 + t, y1 + t),
             (x0 - t, y0, x0, y1), (x1, y0, x1 + t, y1)]
    implant = NSDM if well == "n" else PSDM
    for sx0, sy0, sx1, sy1 in sides:
        b.rect(TAP, sx0, sy0, sx1, sy1)
        b.rect(LI, sx0, sy0, sx1, sy1)
        b.rect(implant, sx0 - 0.125, sy0 - 0.125, sx1 + 0.125, sy1 + 0.125)
    for x in spread(x0 - t + 0.12, x1 + t - 0.12, 0.17, 0.5):
        b.square(LICON, x, y0 - t / 2, 0.17)
        b.square(LICON, x, y1 + t / 2, 0.17)
    for y in spread(y0 + 0.12, y1 - 0.12, 0.17, 0.5):
        b.square(LICON, x0 - t / 2, y, 0.17)
        b.square(LICON, x1 + t / 2, y, 0.17)
    if well == "n":
        b.rect(NWELL, x0 - t - 0.18, y0 - t - 0.18, x1 + t + 0.18, y1 + t + 0.18)
    # the sides carry m1 (no stub crosses them); one drop from each lower corner
    for cx in (x0 - t / 2, x1 + t / 2):
        for y in spread(y0 + 0.2, y1 - 0.2, 0.17, 0.5):
            b.square(MCON, cx, y, 0.17)
        b.rect(M1, cx - 0.13, y0 + 0.05, cx + 0.13, y1 - 0.05)
        b.stub(cx, y0 + 0.3, net, "dn")


def resistor(b, x, y, w, l, top, bottom):
    """res_high_po bar from (x, y): 2.0 um contact slots in 2.08 um heads at both ends. rpm, psdm
    and npc are the row's."""
    head = 2.08
    b.rect(POLY, x, y, x + w, y + l + 2 * head)
    b.rect(POLYRES, x, y + head, x + w, y + head + l)
    slots = spread(x + 0.05, x + w - 0.05, 0.19, 0.36)
    for net, h0, way in ((bottom, y, "dn"), (top, y + head + l, "up")):
        slot0 = h0 + (0.08 if way == "dn" else 0.0)
        for sx in slots:
            b.rect(LICON, sx - 0.095, slot0, sx + 0.095, slot0 + 2.0)
        b.rect(LI, x, slot0 - 0.08, x + w, slot0 + 2.08)
        for vx in spread(x + 0.06, x + w - 0.06, 0.17, 0.36):
            for vy in spread(slot0, slot0 + 2.0, 0.17, 0.36):
                b.square(MCON, vx, vy, 0.17)
        b.rect(M1, x, slot0 - 0.05, x + w, slot0 + 2.05)
        if net is not None:
            b.stub(x + w / 2, h0 + head / 2, net, way)
    return x + w


def mim(b, x, y, w, l):
    """cap_mim_m3_1: capm w x l at (x, y) on its met3 plate, met4 top plate through via3."""
    b.rect(CAPM, x, y, x + w, y + l)
    b.rect(M3, x - 0.2, y - 0.2, x + w + 0.2, y + l + 0.2)
    b.rect(M4, x + 0.195, y + 0.195, x + w - 0.195, y + l - 0.195)
    for vx in spread(x + 0.3, x + w - 0.3, 0.2, 0.4):
        for vy in spread(y + 0.3, y + l - 0.3, 0.2, 0.4):
            b.square(VIA3, vx, vy, 0.2)


def finger_pairs(b, x0, y0, fingers, w, l, per_row, nets, tie=None, tap_x=None, tap_gap=0.3,
                 drain_strap=None):
    """Fingers of w x l in pairs of rows mirrored about a shared gate bar, contacted at every
    finger (li, m1, m2), a p-tap strip between pairs. Sources (even columns) and drains (odd)
    reach met2 straps over their rows through met1 columns; columns on the tie net run on into
    the tap strips. tap_x widens the tap strips to meet a ring; thick devices need a tap_gap of
    0.4. drain_strap (near, far) places the drain's strap at those distances from the bar.
    Returns the box, the taps and the met2 straps as (y0, y1, net, x0, x1)."""
    source, drain, gate = nets
    pitch = l + 0.29
    half = w + 0.55 + tap_gap + 0.205
    rows = [min(per_row, fingers - k) for k in range(0, fingers, per_row)]
    rows += [0] * (len(rows) % 2)
    pairs = [(rows[k], rows[k + 1]) for k in range(0, len(rows), 2)]
    x1 = x0 + max(rows) * pitch + 0.29
    centres = [y0 + half + k * 2 * half for k in range(len(pairs))]
    taps = [c - half for c in centres] + [centres[-1] + half]
    straps = []

    ta, tb = tap_x or (x0 - 0.3, x1 + 0.3)
    for t in taps:
        b.rect(TAP, ta, t - 0.205, tb, t + 0.205)
        b.rect(LI, ta, t - 0.205, tb, t + 0.205)
        b.rect(PSDM, ta - 0.125, t - 0.33, tb + 0.125, t + 0.33)
        for x in spread(x0 - 0.2, x1 + 0.2, 0.17, max(pitch / 2, 0.5)):
            b.square(LICON, x, t, 0.17)
        b.rect(M1, ta, t - 0.2, tb, t + 0.2)
        for x in spread(x0 - 0.2, x1 + 0.2, 0.17, 2 * max(pitch, 0.5)):
            b.square(MCON, x, t, 0.17)

    for c, (low, high) in zip(centres, pairs):
        n = max(low, high)
        b.rect(NSDM, x0 - 0.125, c - half + 0.33, x0 + n * pitch + 0.29 + 0.125, c + half - 0.33)
        for count, side in ((low, -1), (high, 1)):
            if not count:
                continue
            near, far = c + side * 0.55, c + side * (0.55 + w)
            b.rect(DIFF, x0, near, x0 + count * pitch + 0.29, far)
            cuts = spread(min(near, far) + 0.06, max(near, far) - 0.06, 0.17, 1.2)
            li_near = max(cuts) + 0.165 if side < 0 else min(cuts) - 0.165
            li_far = min(cuts) - 0.165 if side < 0 else max(cuts) + 0.165
            # met2: one strap a row, or the source's by the tap and the drain's by the bar, 1 um
            # clear of the gate's strap and 1.2 um apart: closer, they add ~50 fF to M2's drain
            edge, inner = c + side * (half - 0.15), c + side * 1.35
            if source == drain:
                row_straps = {source: [(edge, inner)]}
            else:
                middle = (edge + inner) / 2
                row_straps = {source: [(edge, middle + side * 0.6)], drain: [(middle - side * 0.6, inner)]}
                if drain_strap:
                    row_straps[drain] = [(c + side * drain_strap[1], c + side * drain_strap[0])]
            for net, spans in row_straps.items():
                for s0, s1 in spans:
                    b.rect(M2, x0 - 0.3, s0, x1 + 0.3, s1)
                    straps.append((min(s0, s1), max(s0, s1), net, x0 - 0.3, x1 + 0.3))
            for j in range(count + 1):
                xc = x0 + 0.145 + j * pitch
                net = source if j % 2 == 0 else drain
                end = c + side * half if net == tie else li_far
                for y in cuts:
                    b.square(LICON, xc, y, 0.17)
                b.rect(LI, xc - 0.085, li_near, xc + 0.085, end)
                # met1 only under the column's own strap, away from the other net's columns
                spans = [(min(li_near, end), max(li_near, end))] if net == tie else \
                    [(max(min(s0, s1), min(li_near, li_far)), min(max(s0, s1), max(li_near, li_far)))
                     for s0, s1 in row_straps[net]]
                for lo, hi in spans:
                    b.rect(M1, xc - 0.13, lo, xc + 0.13, hi)
                    lo, hi = max(lo, min(cuts) - 0.085) + 0.06, min(hi, max(cuts) + 0.085) - 0.06
                    for y in spread(lo, hi, 0.17, 1.5):
                        b.square(MCON, xc, y, 0.17)
                for s0, s1 in row_straps[net]:
                    lo, hi = max(min(s0, s1), min(li_near, li_far)), min(max(s0, s1), max(li_near, li_far))
                    for y in spread(lo + 0.1, hi - 0.1, 0.15, 1.2):
                        b.square(VIA1, xc, y, 0.15)

        # gate fingers across both rows, the bar between them
        top = 0.55 + w + 0.13
        for i in range(n):
            gx = x0 + 0.29 + i * pitch
            b.rect(POLY, gx, c - (top if low > i else 0.25), gx + l, c + (top if high > i else 0.25))
            b.square(LICON, gx + l / 2, c, 0.17)
            b.square(MCON, gx + l / 2, c, 0.17)
            b.square(VIA1, gx + l / 2, c, 0.15)
        bar0, bar1 = x0 + 0.19, x0 + n * pitch + 0.1
        b.rect(POLY, bar0, c - 0.25, bar1, c + 0.25)
        # npc 0.1 um past the end cuts (licon.15): past the bar at L 0.15
        first, last = x0 + 0.29 + l / 2, x0 + 0.29 + (n - 1) * pitch + l / 2
        b.rect(NPC, min(bar0, first - 0.185), c - 0.185, max(bar1, last + 0.185), c + 0.185)
        b.rect(LI, bar0, c - 0.165, bar1, c + 0.165)
        b.rect(M1, bar0, c - 0.2, bar1, c + 0.2)
        b.rect(M2, x0 - 0.3, c - 0.35, x1 + 0.3, c + 0.35)
        straps.append((c - 0.35, c + 0.35, gate, x0 - 0.3, x1 + 0.3))
    return (x0 - 0.425, taps[0] - 0.33, x1 + 0.425, taps[-1] + 0.33), taps, straps


def stripes(b, x0, x1, y0, y1, nets, straps):
    """met3 columns across [x0, x1], their nets in turn from nets, each joined by via2 to the met2
    straps of its net; their width fills the span. Returns [(x, net, width)] of the columns."""
    count = int((x1 - x0 + STRIPE_GAP) / (STRIPE + STRIPE_GAP))
    count -= (count - 1) % len(nets)
    width = snap((x1 - x0 + STRIPE_GAP) / count - STRIPE_GAP)
    placed = []
    for k in range(count):
        sx, net = x0 + k * (width + STRIPE_GAP), nets[k % len(nets)]
        placed.append((sx, net, width))
        b.rect(M3, sx, y0, sx + width, y1)
        for s0, s1, strap_net, xa, xb in straps:
            lo, hi = max(sx, xa) + 0.2, min(sx + width, xb) - 0.2
            bottom, top = max(s0, y0 + 0.1), min(s1, y1 - 0.1)
            if strap_net == net and top - bottom >= 0.4 and hi - lo >= 0.2:
                for y in spread(bottom + 0.1, top - 0.1, 0.2, 1.2):
                    for x in spread(lo, hi, 0.2, 0.8):
                        b.square(VIA2, x, y, 0.2)
    return placed


# ---- rows ----

def mos_row(b, y0, groups, kind):
    """Places groups of (name, w, l, nf, (S, D, G)) left to right from x = 0 with their implant,
    lvtn and ring. Returns the ring's outer box."""
    gap = 1.6
    x = 1.2
    tallest = max(d[1] for g in groups for d in g["devices"])
    for group in groups:
        gx0 = x
        for name, w, l, nf, nets in group["devices"]:
            x = mos(b, x, y0, w, l, nf, nets) + gap
        gx1 = x - gap
        implant = NSDM if kind == "n" else PSDM
        b.rect(implant, gx0 - 0.125, y0 - 0.125, gx1 + 0.125, y0 + tallest + 0.125)
        if group.get("lvt"):
            b.rect(LVTN, gx0 - 0.18, y0 - 0.18, gx1 + 0.18, y0 + tallest + 0.18)
        x += group.get("space", 0.0)
    ring_box = (0.0, y0 - 1.3, x - gap + 1.0, y0 + tallest + 1.7 + 0.6)
    ring(b, *ring_box, "VSS" if kind == "n" else "VDDB", "p" if kind == "n" else "n")
    t = 0.41 + (0.18 if kind == "p" else 0.0)
    return ring_box[0] - t, ring_box[1] - t, ring_box[2] + t, ring_box[3] + t


def res_row(b, y0, bars):
    """res_high_po bars left to right; equal neighbours that share an end net are joined on m1."""
    x, placed = 1.6, []
    for name, w, l, top, bottom in bars:
        right = resistor(b, x, y0, w, l, top if not top.startswith("_") else None,
                         bottom if not bottom.startswith("_") else None)
        placed.append((x, right, l, top, bottom))
        x = right + 1.0
    for (xa, ra, la, ta, ba), (xb, rb, lb, tb, bb) in zip(placed, placed[1:]):
        if ta == tb:
            yj = y0 + 2.08 + la + 0.5
            b.rect(M1, ra - 0.1, yj, xb + 0.1, yj + 1.0)
        if ba == bb:
            b.rect(M1, ra - 0.1, y0 + 0.5, xb + 0.1, y0 + 1.5)
    x1 = x - 1.0
    top = max(p[2] for p in placed) + 4.16
    b.rect(RPM, 1.2, y0 - 0.2, x1 + 0.4, y0 + top + 0.2)
    b.rect(PSDM, 1.3, y0 - 0.11, x1 + 0.3, y0 + top + 0.11)
    b.rect(NPC, 1.3, y0 - 0.1, x1 + 0.3, y0 + top + 0.1)
    ring_box = (0.0, y0 - 1.0, x1 + 1.6, y0 + top + 1.0)
    ring(b, *ring_box, "VSS", "p")
    return ring_box[0] - 0.41, ring_box[1] - 0.41, ring_box[2] + 0.41, ring_box[3] + 0.41


# ---- channels, spine and ports ----

SHIELD = "|"
RAILS = ("VSS", "VDDB", "VDDPA")


def needs_shield(a, b, guard):
    return (a in guard or b in guard) and a not in RAILS and b not in RAILS


def shielded(nets, order, guard):
    """nets in spine order, with SHIELD between two neighbours when either is guarded."""
    out = []
    for net in sorted(nets, key=order.index):
        if out and needs_shield(out[-1], net, guard):
            out.append(SHIELD)
        out.append(net)
    return out


def channel_tracks(below, above, order, guard):
    """The tracks of the channel between the stubs of the row below (going up) and of the row
    above (going down): two groups in spine order with their shields, and whether a shield
    parts the groups."""
    lower = shielded({s[2] for s in below if s[3] == "up"}, order, guard)
    upper = shielded({s[2] for s in above if s[3] == "dn"}, order, guard)
    parted = bool(lower and upper) and needs_shield(lower[-1], upper[0], guard)
    return lower, upper, parted


def channel_height(below, above, order, guard):
    lower, upper, parted = channel_tracks(below, above, order, guard)
    return TRACK_PITCH * (len(lower) + len(upper) + parted)


def wire(b, rows, spine_order, guard, caps, spine_x0, ports):
    """Joins every stub to its net's track in the channel beside its row (m1 down or up, via1 on
    m2), runs each track right to its net's m3 spine line (via2), and joins the caps' plates to
    the spine on m4 (via3). rows: boxes bottom to top; channel k lies under row k.
    Every track and spine line of a guarded net has a VSS shield on each side that is not a
    rail: shield tracks run from their neighbours' left end to the further of their spine lines
    and reach VSS's spine line, and shield spine lines take via2 from every shield track that
    crosses them."""
    boxes = [r["box"] for r in rows]
    stubs_by_row = [r["stubs"] for r in rows]
    slots = shielded(spine_order, spine_order, guard)
    spine, spine_shields = {}, []
    for k, net in enumerate(slots):
        x = spine_x0 + k * SPINE_PITCH
        if net == SHIELD:
            spine_shields.append((x, slots[k - 1], slots[k + 1]))
        else:
            spine[net] = x
    reach = {net: [] for net in spine}
    channels, shield_tracks = [], []

    for k in range(len(rows) + 1):
        below = stubs_by_row[k - 1] if k > 0 else []
        above = stubs_by_row[k] if k < len(rows) else []
        ups = [s for s in below if s[3] == "up"]
        downs = [s for s in above if s[3] == "dn"]
        lower, upper, parted = channel_tracks(below, above, spine_order, guard)
        count = len(lower) + len(upper) + parted
        floor = boxes[k - 1][3] if k > 0 else boxes[0][1] - 1.6 - TRACK_PITCH * count
        seq = [("up", net) for net in lower] + [("dn", SHIELD)] * parted + [("dn", net) for net in upper]
        ys, y = [], floor + 0.6 + TRACK_PITCH / 2
        for j, (way, net) in enumerate(seq):
            if j and way == "dn" and seq[j - 1][0] == "up":
                y += 0.4
            ys.append(y)
            y += TRACK_PITCH
        track = {}
        for (way, net), ty in zip(seq, ys):
            if net == SHIELD:
                continue
            track[(way, net)] = ty
            users = [s for s in (ups if way == "up" else downs) if s[2] == net]
            for sx, sy, _, _ in users:
                b.rect(M1, sx - 0.13, min(sy, ty - 0.16), sx + 0.13, max(sy, ty + 0.16))
                b.square(VIA1, sx, ty, 0.15)
            left = min(s[0] for s in users) - 0.2
            b.rect(M2, left, ty - 0.16, spine[net] + 0.2, ty + 0.16)
            b.square(VIA2, spine[net], ty, 0.2)
            reach[net].append(ty)
        for j, ((way, net), ty) in enumerate(zip(seq, ys)):
            if net != SHIELD:
                continue
            sides = [seq[j - 1], seq[j + 1]]
            left = min(s[0] for side_way, side_net in sides
                       for s in (ups if side_way == "up" else downs) if s[2] == side_net) - 0.2
            right = max(spine[n] for _, n in sides) + 0.2
            b.rect(M2, left, ty - 0.16, right, ty + 0.16)
            b.square(VIA2, spine["VSS"], ty, 0.2)
            reach["VSS"].append(ty)
            shield_tracks.append((left, right, ty))
        channels.append(track)
        if k < len(rows):
            assert y - TRACK_PITCH + 0.6 <= boxes[k][1] + 1e-6, f"channel {k} does not fit under row {k}"

    for (top_net, bottom_net), (x, y, w, l) in caps:
        mim(b, x, y, w, l)
        # bottom plate: met3 tab left of the plate, via3 up to a met4 line
        b.rect(M3, x - 3.2, y - 0.2, x, y + 1.4)
        for vx in spread(x - 3.0, x - 1.4, 0.2, 0.4):
            for vy in spread(y, y + 1.2, 0.2, 0.4):
                b.square(VIA3, vx, vy, 0.2)
        ty_bot = y + 0.6
        b.rect(M4, spine[bottom_net] - 0.3, y - 0.1, x - 1.3, y + 1.3)
        # top plate: met4 line into its left edge
        ty_top = y + l - 1.4
        b.rect(M4, spine[top_net] - 0.3, ty_top - 0.6, x + 1.0, ty_top + 0.6)
        for net, ty in ((bottom_net, ty_bot), (top_net, ty_top)):
            for vy in (ty - 0.2, ty + 0.2):
                b.square(VIA3, spine[net], vy, 0.2)
            reach[net].append(ty)

    # ports are labelled at the spine's foot, away from the PMOS rows' nwell
    foot = min(min(v) for v in reach.values() if v)
    ends = {}
    for net, ys in reach.items():
        assert ys, f"net {net} reaches nothing"
        x = spine[net]
        y_lo = foot - 1.0 if net in ports else min(ys) - 0.6
        ends[net] = (min(y_lo, min(ys) - 0.6), max(ys) + 0.6)
        b.rect(M3, x - 0.2, ends[net][0], x + 0.2, ends[net][1])
        if net in ports:
            b.label(M3, net, x - 0.2, foot - 1.0, x + 0.2, foot - 0.2)
    for x, left_net, right_net in spine_shields:
        taps = [ty for x0, x1, ty in shield_tracks if x0 < x - 0.2 and x1 > x + 0.2]
        assert taps, f"the shield at x {x} meets no shield track"
        y0 = min(ends[left_net][0], ends[right_net][0], min(taps) - 0.6)
        y1 = max(ends[left_net][1], ends[right_net][1], max(taps) + 0.6)
        b.rect(M3, x - 0.2, y0, x + 0.2, y1)
        for ty in taps:
            b.square(VIA2, x, ty, 0.2)
    return spine, channels, reach


def place(top, block, dy):
    top.cell.add(gdstk.Reference(block.cell, (0, dy)))


# ---- pa_ref ----

def pa_ref():
    cells = {}

    # row 0: res_high_po. Rs, the cascode bias legs' Rcn and Rcp, ROK (eight equal bars in
    # series), the VXT divider (twenty equal units, VXT below the thirteenth), RBEN nearest the
    # spine
    rok = [("ROK%d" % k, 0.69, 31.625, f"_K{k - 1}" if k % 2 else f"_K{k}",
            f"_K{k}" if k % 2 else f"_K{k - 1}") for k in range(1, 9)]
    rok[0] = ("ROK1", 0.69, 31.625, "VOK", "_K1")
    rok[-1] = ("ROK8", 0.69, 31.625, "VSS", "_K7")
    ends = ["VDDPA"] + ["_V%d" % k for k in range(1, 13)] + ["VXT"] + ["_V%d" % k for k in range(14, 20)] + ["NDIV"]
    divider = [("RD%d" % k, 1.41, 3.0, *((ends[k], ends[k - 1]) if k % 2 else (ends[k - 1], ends[k])))
               for k in range(1, 21)]
    res = Block("pa_ref_res")
    box = res_row(res, 0.0, [("RS", 2.0, 22.0, "NS", "VSS"),
                             ("RCN", 0.69, 41.3, "NCN", "VSS"),
                             ("RCN4", 0.69, 41.3, "NC4", "VSS"),
                             ("RCP", 0.69, 30.7, "VDDB", "NCP")] + rok + divider
                  + [("RBEN", 0.69, 20.7, "BIAS_EN", "BEN")])
    cells["res"] = (res, box)

    # row 1: the beta multiplier's 1:8 pair, MN1 at the centre of MN2A-H, a dummy at each end;
    # the switches on the cascodes' sources beside it
    unit = lambda name, nets: (name, 5.0, 1.0, 8, nets)
    dummy_n = ("DN", 5.0, 1.0, 2, ("VSS", "VSS", "VSS"))
    pair = [dummy_n] + [unit("MN2" + c, ("NS", "NB2", "VN")) for c in "ABCD"] \
        + [unit("MN1", ("VSS", "NA1", "VN"))] + [unit("MN2" + c, ("NS", "NB2", "VN")) for c in "EFGH"] + [dummy_n]
    n1 = Block("pa_ref_pair")
    cells["pair"] = (n1, mos_row(n1, 0.0, [{"devices": pair, "space": 1.0}, {"devices": [
        ("MDVA", 3.0, 0.15, 1, ("VSS", "NA1", "ENB")),
        ("MDVB", 0.42, 1.0, 1, ("VSS", "NB2", "ENB"))]}], "n"))

    # row 2: NMOS cascodes and bias legs (matched pairs between dummies), replica, logic and switches
    half_n = lambda name, nets: (name, 5.0, 1.0, 4, nets)
    n2 = Block("pa_ref_nmos")
    # the devices on VP (MNC2, MK) sit at the spine's end of the row, which keeps VP's wire short
    # BIAS_OK's inverters stand apart from the switches on BEN, so that their stubs do not couple
    cells["nmos"] = (n2, mos_row(n2, 0.0, [{"space": 3.0, "devices": [
        ("MREP", 5.0, 0.15, 2, ("VSS", "VG1", "VG1")),
        ("MEN", 1.0, 0.15, 1, ("VSS", "KS", "BEN")),
        ("MSNS", 2.0, 0.5, 1, ("VSS", "S", "VG1")),
        ("MENN", 0.65, 0.15, 1, ("VSS", "ENB", "BEN")),
        ("MDVN", 1.0, 0.15, 1, ("VSS", "VN", "ENB")),
        ("MDVCN", 0.42, 1.0, 1, ("VSS", "VCN", "ENB")),
        ("MDVG1", 3.0, 0.15, 1, ("VSS", "VG1", "ENB"))]},
        {"devices": [
        ("MI1N", 2.0, 0.5, 1, ("VSS", "OKB", "VOK")),
        ("MI2N", 2.0, 0.15, 1, ("VSS", "BIAS_OK", "OKB")),
        dummy_n, half_n("MND", ("NCN", "VCN", "VCN")), half_n("MN4", ("NC4", "VCP", "VCN")), dummy_n,
        half_n("MNC1", ("NA1", "VN", "VCN")), half_n("MNC2", ("NB2", "VP", "VCN")), dummy_n,
        ("MK", 2.0, 0.5, 1, ("KS", "VP", "S"))]}], "n"))

    # row 3: PMOS cascodes (lvt) between dummies, then the VCP diode
    dummy_p = ("DP", 5.0, 1.0, 2, ("VDDB", "VDDB", "VDDB"))
    casc = lambda name, nf, nets: (name, 5.0, 1.0, nf, nets)
    p1 = Block("pa_ref_cascodes")
    cells["cascodes"] = (p1, mos_row(p1, 0.0, [{"lvt": True, "devices": [
        dummy_p, casc("MPC1", 16, ("PA1", "VN", "VCP")), casc("MPCR", 16, ("PR", "VG1", "VCP")),
        casc("MPC2", 16, ("PB2", "VP", "VCP")), casc("MPCB", 16, ("PB", "DBIAS", "VCP")),
        casc("MPCK", 8, ("PK", "VOK", "VCP")), dummy_p,
        casc("MPD", 8, ("NCP", "VCP", "VCP")), dummy_p]}], "p"))

    # row 4: the PMOS mirror (lvt), MP2 the diode in the middle, dummies at the ends; then the
    # thin-oxide standard-Vt switches (gate lines and mirror drains) and inverters, kept out of lvtn
    p2 = Block("pa_ref_mirror")
    cells["mirror"] = (p2, mos_row(p2, 0.0, [
        {"lvt": True, "space": 2.0, "devices": [
            dummy_p, casc("MP3", 4, ("VDDB", "VCN", "VP")), casc("MP1", 8, ("VDDB", "PA1", "VP")),
            casc("MPR", 8, ("VDDB", "PR", "VP")), casc("MP2", 8, ("VDDB", "PB2", "VP")),
            casc("MPB", 8, ("VDDB", "PB", "VP")), casc("MPK", 4, ("VDDB", "PK", "VP")), dummy_p]},
        {"space": 3.0, "devices": [
            ("MPRE", 0.42, 0.15, 1, ("VDDB", "S", "BEN")),
            ("MENP", 1.0, 0.15, 1, ("VDDB", "ENB", "BEN")),
            ("MDVP", 1.0, 0.15, 1, ("VDDB", "VP", "BEN")),
            ("MDVPG", 1.0, 0.15, 1, ("VDDB", "VP", "BEN")),
            ("MDVCP", 1.0, 0.15, 1, ("VDDB", "VCP", "BEN")),
            ("MDPA1", 1.0, 0.15, 1, ("VDDB", "PA1", "BEN")),
            ("MDPB2", 1.0, 0.15, 1, ("VDDB", "PB2", "BEN")),
            ("MDPR", 1.0, 0.15, 1, ("VDDB", "PR", "BEN")),
            ("MDPB", 1.0, 0.15, 1, ("VDDB", "PB", "BEN")),
            ("MDPK", 1.0, 0.15, 1, ("VDDB", "PK", "BEN"))]},
        {"devices": [
            ("MI1P", 0.42, 2.0, 1, ("VDDB", "OKB", "VSS")),
            ("MI2P", 4.0, 0.15, 1, ("VDDB", "BIAS_OK", "OKB"))]}], "p"))

    # Spine order, which every channel's tracks keep too. The switching nets that are weakly held
    # (ENB, S, KS, OKB, BEN behind RBEN) and BIAS_OK with its fast edges are guarded: VSS shields
    # part them from every neighbour but a rail, since 16-20 fF from a line that moves at the
    # enable edges drives such a net 0.1-0.3 V past its rail. VG1 and VP keep neighbours that
    # they can live with: VG1 beside VSS, VP between VCP and VDDB, which VP follows above its pole.
    spine_order = ["VG1", "VSS", "ENB", "S", "KS", "OKB", "BEN", "VOK", "VN", "VCN", "BIAS_OK",
                   "NA1", "NB2", "NS", "NCN", "NC4", "NDIV", "VXT", "BIAS_EN", "VDDPA", "DBIAS",
                   "PK", "PB", "PR", "PB2", "PA1", "NCP", "VCP", "VP", "VDDB"]
    guard = {"ENB", "S", "KS", "OKB", "BIAS_OK", "BEN"}

    top = Block("pa_ref")
    order = ["res", "pair", "nmos", "cascodes", "mirror"]
    y, rows = 0.0, []
    for k, name in enumerate(order + [None]):
        below = cells[order[k - 1]][0].stubs if k else []
        above = cells[name][0].stubs if name else []
        y += 1.6 + channel_height(below, above, spine_order, guard)
        if name:
            block, (bx0, by0, bx1, by1) = cells[name]
            dy = y - by0
            place(top, block, dy)
            rows.append({"box": (bx0, by0 + dy, bx1, by1 + dy),
                         "stubs": [(x, snap(yy + dy), net, way) for x, yy, net, way in block.stubs]})
            y = by1 + dy
    right = max(r["box"][2] for r in rows)

    spine_x0 = right + 2.0
    cap_x = spine_x0 + (len(shielded(spine_order, spine_order, guard)) - 1) * SPINE_PITCH + 4.0
    # CVP at the top, beside the PMOS rows, keeps VP's spine line short
    cap_top = rows[4]["box"][3]
    caps = [(("VP", "VDDB"), (cap_x, cap_top - 30.0, 30.0, 30.0)),
            (("VCP", "VDDB"), (cap_x, cap_top - 64.0, 30.0, 30.0)),
            (("VCN", "VSS"), (cap_x, cap_top - 98.0, 30.0, 30.0)),
            (("VDDB", "S"), (cap_x, cap_top - 112.0, 10.0, 10.0)),
            (("VOK", "VSS"), (cap_x, cap_top - 138.0, 22.0, 22.0)),
            (("BEN", "VSS"), (cap_x, cap_top - 152.0, 10.0, 10.0)),
            (("BIAS_EN", "VSS"), (cap_x, cap_top - 160.5, 4.5, 4.5))]
    spine, channels, reach = wire(top, rows, spine_order, guard, caps, spine_x0,
                                  ["BIAS_EN", "VG1", "VXT", "BIAS_OK", "DBIAS", "VDDB", "VDDPA", "VSS", "NDIV"])

    # VP's wires face VDDB rather than the substrate: one nwell under the mirror row, the upper
    # part of the channel below it (from VP's and VCP's tracks up, so VG1's and VN's stay over
    # the substrate), the channel above it, and the spine lines of VCP, VP and VDDB from the
    # cascode row up. n-taps on VDDB's spine line tie the spine's part.
    cascodes, mirror = rows[3]["box"], rows[4]["box"]
    right_edge = spine["VDDB"] + 1.0
    lowest = min(y for (way, net), y in channels[4].items() if way == "up" and net in ("VCP", "VP")) - 0.5
    if lowest - cascodes[3] < 1.27:
        lowest = cascodes[3]
    upper = mirror[3] + 1.6 + channel_height(rows[4]["stubs"], [], spine_order, guard)
    top.rect(NWELL, cascodes[0], lowest, right_edge, upper)
    top.rect(NWELL, spine["VCP"] - 0.7, cascodes[1], right_edge, lowest)
    x = spine["VDDB"]
    y = cascodes[1] + 1.0
    while y < upper - 1.0:
        if all(abs(y - t) > 1.0 for t in reach["VDDB"]):
            top.square(TAP, x, y, 0.6)
            top.square(NSDM, x, y, 0.85)
            top.square(LICON, x, y, 0.17)
            top.square(LI, x, y, 0.6)
            top.square(MCON, x, y, 0.17)
            top.square(M1, x, y, 0.4)
            top.square(VIA1, x, y, 0.15)
            top.square(M2, x, y, 0.4)
            top.square(VIA2, x, y, 0.2)
        y += 8.0
    return top.cell


# ---- pa_decap ----

def schematic_size(path, name):
    """w, l, nf and m of one device line of a schematic, so that the drawn count follows it."""
    for line in Path(path).read_text().splitlines():
        if line.split()[:1] == [name]:
            size = dict(word.split("=") for word in line.split() if "=" in word)
            return float(size["w"]), float(size["l"]), int(size.get("nf", 1)), int(size.get("m", 1))
    raise SystemExit(f"{name} is not in {path}")


# VDR's MOS decap: XCVDR's fingers, in rows of at most VDR_ROW fingers
VDR_W, VDR_L, VDR_NF, VDR_M = schematic_size(Path(__file__).parent.parent / "cells/pa_decap.spice", "XCVDR")
VDR_ROW = 290


def mos_decap(b, x0, y0, fingers, w, l, per_row):
    """VDR's nfet fingers, gates on VDR and every diffusion and tap on VSS; met3 columns and met4
    rows, alternately VSS and VDR, mesh both nets over the whole array. From VDR's label to the
    farthest finger the mesh is ~0.55 ohm and the last met2 strap ~0.8 ohm (~0.25 ohm to the array
    as a whole). Returns the array's box and its met3 columns."""
    box, taps, straps = finger_pairs(b, x0, y0, fingers, w, l, per_row, ("VSS", "VSS", "VDR"), tie="VSS")
    ya, yb = taps[0] - 0.5, taps[-1] + 0.5
    columns = stripes(b, box[0], box[2], ya, yb, ["VSS", "VDR"], straps)
    x_first, x_last = columns[0][0], columns[-1][0] + columns[-1][2]
    centres = [(t0 + t1) / 2 for t0, t1 in zip(taps, taps[1:])]
    for yc, net in [(c, "VDR") for c in centres] + [(t, "VSS") for t in taps]:
        lo, hi = max(yc - 2.5, ya), min(yc + 2.5, yb)
        b.rect(M4, x_first, lo, x_last, hi)
        for sx, column_net, width in columns:
            if column_net == net:
                for x in spread(sx + 0.3, sx + width - 0.3, 0.2, 1.5):
                    for y in spread(lo + 0.3, hi - 0.3, 0.2, 1.5):
                        b.square(VIA3, x, y, 0.2)
    return (box[0], ya, box[2], yb), columns


def pa_decap():
    """30 x 30 um MIM units on one VSS met3 plate, in a snake of 7 columns: 14 on VG2, 10 on VG1,
    16 on VDDB. Neighbours on the same net share a met4 bridge. VDR's MOS decap to the right."""
    b = Block("pa_decap")
    unit, gap, columns = 30.0, 2.4, 7
    nets = ["VG2"] * 14 + ["VG1"] * 10 + ["VDDB"] * 16
    rows = (len(nets) + columns - 1) // columns
    b.rect(M3, -1.0, -1.0, columns * (unit + gap) - gap + 1.0, rows * (unit + gap) - gap + 1.0)
    slots = []
    for k, net in enumerate(nets):
        row, col = divmod(k, columns)
        col = col if row % 2 == 0 else columns - 1 - col
        x, y = col * (unit + gap), row * (unit + gap)
        b.rect(CAPM, x, y, x + unit, y + unit)
        b.rect(M4, x + 0.195, y + 0.195, x + unit - 0.195, y + unit - 0.195)
        for vx in spread(x + 0.3, x + unit - 0.3, 0.2, 0.4):
            for vy in spread(y + 0.3, y + unit - 0.3, 0.2, 0.4):
                b.square(VIA3, vx, vy, 0.2)
        slots.append((x, y, net))
    for (xa, ya, na), (xb, yb, nb) in zip(slots, slots[1:]):
        if na != nb:
            continue
        if ya == yb:
            left = min(xa, xb) + unit - 1.0
            b.rect(M4, left, ya + 5.0, left + gap + 2.0, ya + unit - 5.0)
        else:
            b.rect(M4, xa + 5.0, ya + unit - 1.0, xa + unit - 5.0, yb + 1.0)
    labelled = set()
    for x, y, net in slots:
        if net not in labelled:
            labelled.add(net)
            b.label(M4, net, x + 10.0, y + 10.0, x + 12.0, y + 12.0)
    b.label(M3, "VSS", -1.0, -1.0, -0.4, 1.0)

    # VDR's decap, its first met3 column (VSS) joined to the MIM plate
    plate_right = columns * (unit + gap) - gap + 1.0
    x0 = plate_right + 4.0
    box, columns = mos_decap(b, x0, 0.0, int(VDR_NF * VDR_M), VDR_W / VDR_NF, VDR_L, VDR_ROW)
    sx, vx = columns[0][0], columns[1][0]
    b.rect(M3, plate_right - 1.0, 0.0, sx + 1.0, rows * (unit + gap) - gap)
    b.label(M3, "VDR", vx + 1.0, box[1] + 1.0, vx + 3.0, box[1] + 2.0)
    return b.cell


# ---- pa_pcell ----

# sizes as in cells/pa_pcell.spice: finger width, fingers a device, devices (w = width x nf), l
M1_FINGER, M1_NF, M1_M, M1_L = 5.0, 2, 80, 0.15
M2_FINGER, M2_NF, M2_M, M2_L = 5.0, 2, 200, 0.5
CC_W, CC_L, CC_M = 31.6, 31.6, 3
RG_W, RG_L = 0.69, 1.9
PCELL_WIDTH = 54.0
HVI = (75, 20)
# D's wiring: a 0.6 um met2 strap a row, midway between VG2's and X's straps, then met3 pads
# and met4 columns clear of X's met3 (doc/notes/pa_pcell-layout-drain-cap.md)
D_STRAP = (2.0, 2.6)
D_PAD = 3.0
D_M4_WIDTH = 3.0


def balanced(fingers, width, l):
    """Fingers a row for rows of equal length no wider than width."""
    rows = -(-fingers // int((width - 0.29) / (l + 0.29)))
    return -(-fingers // rows)


def pa_pcell():
    """M1 in one pair of rows under M2's pairs, each in its own guard ring (M2's under hvi); met3
    columns alternately X and VSS over M1, and X's columns run on over M2, so X runs straight up
    from M1's drains to M2's sources. D rises between X's columns from narrow met2 straps to
    met4 columns. Cc's units stand left of M1's gate line, Rg under it."""
    b = Block("pa_pcell")
    m2_row = balanced(M2_NF * M2_M, PCELL_WIDTH, M2_L)
    m1_row = balanced(M1_NF * M1_M, PCELL_WIDTH, M1_L)
    ax0 = CC_W + 8.0
    ax1 = ax0 + m2_row * (M2_L + 0.29) + 0.29
    m1_x0 = ax0 + (ax1 - ax0 - m1_row * (M1_L + 0.29) - 0.29) / 2
    inner = (ax0 - 0.4, ax1 + 0.4)
    taps = (inner[0] - 0.3, inner[1] + 0.3)
    m1_box, m1_taps, m1_straps = finger_pairs(b, m1_x0, 0.0, M1_NF * M1_M, M1_FINGER, M1_L, m1_row,
                                              ("VSS", "X", "G1"), tie="VSS", tap_x=taps)
    m1_top = m1_taps[-1] + 0.205 + 0.41
    m2_y0 = m1_top + 0.8 + 0.41 + 0.205
    m2_box, m2_taps, m2_straps = finger_pairs(b, ax0, m2_y0, M2_NF * M2_M, M2_FINGER, M2_L, m2_row,
                                              ("X", "D", "VG2"), tap_x=taps, tap_gap=0.4,
                                              drain_strap=D_STRAP)

    # guard rings, joined to every tap strip and to each other on met1; M2's under hvi
    ring(b, inner[0], m1_taps[0] - 0.205, inner[1], m1_taps[-1] + 0.205, "VSS", "p")
    ring(b, inner[0], m2_taps[0] - 0.205, inner[1], m2_taps[-1] + 0.205, "VSS", "p")
    for x in (inner[0] - 0.205, inner[1] + 0.205):
        b.rect(M1, x - 0.13, m1_top - 0.5, x + 0.13, m2_y0 - 0.1)
    middle = m1_top + 0.4
    b.rect(HVI, inner[0] - 1.0, middle, inner[1] + 1.0, m2_taps[-1] + 1.0)

    # met3: VSS bus below, D bus above, the columns between
    bottom, top = m1_taps[0] - 0.205 - 0.41, m2_taps[-1] + 0.205 + 0.41
    vss_bus, d_bus = (bottom - 4.0, bottom - 1.0), (top + 1.0, top + 4.0)
    low = stripes(b, taps[0], taps[1], bottom, middle - 0.5, ["VSS", "X"], m1_straps)
    high = stripes(Block("columns"), taps[0], taps[1], middle + 0.5, top, ["D", "X"], m2_straps)
    for sx, net, width in low:
        if net == "X":
            b.rect(M3, sx, middle - 0.6, sx + width, middle + 0.6)
        else:
            b.rect(M3, sx, vss_bus[0], sx + width, bottom + 0.1)

    # D leaves its straps through met3 pads straight up to met4, so that no D metal lies over
    # or under X's met3 columns
    for sx, net, width in high:
        if net == "X":
            stripes(b, sx, sx + width, middle + 0.5, top, ["X"], m2_straps)
            continue
        xc = sx + width / 2
        lo, hi = xc - D_PAD / 2, xc + D_PAD / 2
        for s0, s1, strap_net, *_ in m2_straps:
            if strap_net != "D":
                continue
            b.rect(M3, lo, s0, hi, s1)
            vias = spread(lo + 0.1, hi - 0.1, 0.2, 0.8)
            for k, x in enumerate(vias):
                b.square(VIA2 if k % 2 == 0 else VIA3, x, (s0 + s1) / 2, 0.2)
        d_low = min(s0 for s0, s1, n, *_ in m2_straps if n == "D")
        b.rect(M4, xc - D_M4_WIDTH / 2, d_low, xc + D_M4_WIDTH / 2, d_bus[1])
        for x in spread(xc - D_M4_WIDTH / 2 + 0.2, xc + D_M4_WIDTH / 2 - 0.2, 0.2, 0.8):
            for y in spread(d_bus[0] + 0.3, d_bus[1] - 0.3, 0.2, 0.8):
                b.square(VIA3, x, y, 0.2)
    x_first, x_last = low[0][0], low[-1][0] + low[-1][2]
    b.rect(M3, x_first, vss_bus[0], x_last, vss_bus[1])
    b.rect(M3, x_first, d_bus[0], x_last, d_bus[1])
    b.label(M3, "VSS", x_first + 1.0, vss_bus[0] + 0.5, x_first + 3.0, vss_bus[1] - 0.5)
    b.label(M3, "D", x_first + 1.0, d_bus[0] + 0.5, x_first + 3.0, d_bus[1] - 0.5)

    # gates: G1's straps run left to Cc's plate, VG2's right to their met3 line
    g1_x = CC_W + 2.0
    for s0, s1, net, *_ in m1_straps:
        if net == "G1":
            b.rect(M2, g1_x - 0.5, s0, m1_x0, s1)
            for x in spread(g1_x - 0.4, g1_x + 2.4, 0.2, 0.4):
                b.square(VIA2, x, (s0 + s1) / 2, 0.2)
            b.rect(M3, CC_W, s0 - 1.0, g1_x + 2.5, s1 + 1.0)
            g1_y = (s0 + s1) / 2
    vg2_x = ax1 + 3.0
    vg2_ys = []
    for s0, s1, net, *_ in m2_straps:
        if net == "VG2":
            b.rect(M2, ax1, s0, vg2_x + 2.5, s1)
            for x in spread(vg2_x + 0.1, vg2_x + 2.4, 0.2, 0.4):
                b.square(VIA2, x, (s0 + s1) / 2, 0.2)
            vg2_ys += [s0, s1]
    b.rect(M3, vg2_x, min(vg2_ys) - 1.0, vg2_x + 2.5, max(vg2_ys) + 1.0)
    b.label(M3, "VG2", vg2_x + 0.5, min(vg2_ys) - 0.8, vg2_x + 2.0, min(vg2_ys) - 0.2)

    # Rg: its top head on M1's gate strap, its bottom head VG1
    rx, ry = g1_x + 0.8, g1_y - 1.04 - 2.08 - RG_L
    resistor(b, rx, ry, RG_W, RG_L, "G1", "VG1")
    b.rect(RPM, rx - 0.4, ry - 0.2, rx + RG_W + 0.4, ry + RG_L + 4.36)
    b.rect(PSDM, rx - 0.3, ry - 0.11, rx + RG_W + 0.3, ry + RG_L + 4.27)
    b.rect(NPC, rx - 0.3, ry - 0.1, rx + RG_W + 0.3, ry + RG_L + 4.26)
    head = ry + 2.08 + RG_L
    for y in spread(head + 0.3, head + 1.8, 0.2, 0.5):
        b.square(VIA1, rx + RG_W / 2, y, 0.15)
    b.rect(M2, rx, head + 0.1, rx + RG_W, head + 2.0)
    b.label(M1, "VG1", rx, ry + 0.3, rx + RG_W, ry + 1.8)

    # Cc: units up from M1's gate line on one met3 plate (G1), top plates (DRV) bridged on met4
    y = g1_y - 8.0
    for k in range(CC_M):
        mim(b, 0.0, y + k * (CC_L + 2.4), CC_W, CC_L)
        if k:
            b.rect(M4, 5.0, y + k * (CC_L + 2.4) - 3.4, CC_W - 5.0, y + k * (CC_L + 2.4) + 1.0)
    b.rect(M3, -0.2, y - 0.2, CC_W + 0.2, y + CC_M * (CC_L + 2.4) - 2.2)
    b.label(M4, "DRV", 10.0, y + 10.0, 12.0, y + 12.0)
    return b.cell


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
    out.mkdir(parents=True, exist_ok=True)
    for cell in (pa_ref(), pa_decap(), pa_pcell()):
        cell.flatten()
        lib = gdstk.Library(cell.name, unit=1e-6, precision=1e-9)
        lib.add(cell)
        lib.write_gds(out / f"{cell.name}.gds")


if __name__ == "__main__":
    main()
