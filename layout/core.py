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

def wire(b, rows, spine_order, caps, spine_x0, ports):
    """Joins every stub to its net's track in the channel beside its row (m1 down or up, via1 on
    m2), runs each track right to its net's m3 spine line (via2), and joins the caps' plates to
    the spine on m4 (via3). rows: boxes bottom to top; channel k lies under row k."""
    boxes = [r["box"] for r in rows]
    stubs_by_row = [r["stubs"] for r in rows]
    spine = {net: spine_x0 + k * SPINE_PITCH for k, net in enumerate(spine_order)}
    reach = {net: [] for net in spine}
    channels = []

    for k in range(len(rows) + 1):
        below = stubs_by_row[k - 1] if k > 0 else []
        above = stubs_by_row[k] if k < len(rows) else []
        ups = [s for s in below if s[3] == "up"]
        downs = [s for s in above if s[3] == "dn"]
        lower_nets = sorted({s[2] for s in ups}, key=spine_order.index)
        upper_nets = sorted({s[2] for s in downs}, key=spine_order.index)
        floor = boxes[k - 1][3] if k > 0 else boxes[0][1] - 1.6 - TRACK_PITCH * (len(lower_nets) + len(upper_nets))
        track = {}
        y = floor + 0.6 + TRACK_PITCH / 2
        for net in lower_nets:
            track[("up", net)] = y
            y += TRACK_PITCH
        y += 0.4
        for net in upper_nets:
            track[("dn", net)] = y
            y += TRACK_PITCH
        for (way, net), ty in track.items():
            users = [s for s in (ups if way == "up" else downs) if s[2] == net]
            for sx, sy, _, _ in users:
                b.rect(M1, sx - 0.13, min(sy, ty - 0.16), sx + 0.13, max(sy, ty + 0.16))
                b.square(VIA1, sx, ty, 0.15)
            left = min(s[0] for s in users) - 0.2
            b.rect(M2, left, ty - 0.16, spine[net] + 0.2, ty + 0.16)
            b.square(VIA2, spine[net], ty, 0.2)
            reach[net].append(ty)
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
    for net, ys in reach.items():
        assert ys, f"net {net} reaches nothing"
        x = spine[net]
        y_lo = foot - 1.0 if net in ports else min(ys) - 0.6
        b.rect(M3, x - 0.2, min(y_lo, min(ys) - 0.6), x + 0.2, max(ys) + 0.6)
        if net in ports:
            b.label(M3, net, x - 0.2, foot - 1.0, x + 0.2, foot - 0.2)
    return spine, channels, reach


def place(top, block, dy):
    top.cell.add(gdstk.Reference(block.cell, (0, dy)))


# ---- pa_ref ----

def pa_ref():
    cells = {}

    # row 0: res_high_po. Rs, the cascode bias legs' Rcn and Rcp, ROK (eight equal bars in
    # series), the VG2 divider (twenty equal units, VG2 between RT and RB1)
    rok = [("ROK%d" % k, 0.69, 31.625, f"_K{k - 1}" if k % 2 else f"_K{k}",
            f"_K{k}" if k % 2 else f"_K{k - 1}") for k in range(1, 9)]
    rok[0] = ("ROK1", 0.69, 31.625, "VOK", "_K1")
    rok[-1] = ("ROK8", 0.69, 31.625, "VSS", "_K7")
    divider = [("RT", 1.41, 10.93, "VDDPA", "VG2")]
    for k in range(1, 20):
        ends = ("_D%d" % k, "_D%d" % (k - 1)) if k % 2 else ("_D%d" % (k - 1), "_D%d" % k)
        divider.append(("RB%d" % k, 1.41, 10.93, *ends))
    divider[1] = ("RB1", 1.41, 10.93, "_D1", "VG2")
    divider[-1] = ("RB19", 1.41, 10.93, "NDIV", "_D18")
    res = Block("pa_ref_res")
    box = res_row(res, 0.0, [("RS", 2.0, 22.0, "NS", "VSS"),
                             ("RCN", 0.69, 41.3, "NCN", "VSS"),
                             ("RCN4", 0.69, 41.3, "NC4", "VSS"),
                             ("RCP", 0.69, 30.7, "VDDB", "NCP")] + rok + divider)
    cells["res"] = (res, box)

    # row 1: the beta multiplier's 1:8 pair, MN1 at the centre of MN2A-H, a dummy at each end
    unit = lambda name, nets: (name, 5.0, 1.0, 8, nets)
    dummy_n = ("DN", 5.0, 1.0, 2, ("VSS", "VSS", "VSS"))
    pair = [dummy_n] + [unit("MN2" + c, ("NS", "NB2", "VN")) for c in "ABCD"] \
        + [unit("MN1", ("VSS", "NA1", "VN"))] + [unit("MN2" + c, ("NS", "NB2", "VN")) for c in "EFGH"] + [dummy_n]
    n1 = Block("pa_ref_pair")
    cells["pair"] = (n1, mos_row(n1, 0.0, [{"devices": pair}], "n"))

    # row 2: NMOS cascodes and bias legs (matched pairs between dummies), replica, logic and switches
    half_n = lambda name, nets: (name, 5.0, 1.0, 4, nets)
    n2 = Block("pa_ref_nmos")
    # the devices on VP (MNC2, MK) sit at the spine's end of the row, which keeps VP's wire short
    cells["nmos"] = (n2, mos_row(n2, 0.0, [{"devices": [
        ("MREP", 5.0, 0.15, 2, ("VSS", "VG1", "VG1")),
        ("MI1N", 2.0, 0.5, 1, ("VSS", "OKB", "VOK")),
        ("MI2N", 0.65, 0.15, 1, ("VSS", "BIAS_OK", "OKB")),
        ("MEN", 1.0, 0.15, 1, ("VSS", "KS", "BIAS_EN")),
        ("MSNS", 2.0, 0.5, 1, ("VSS", "S", "VG1")),
        ("MENN", 0.65, 0.15, 1, ("VSS", "ENB", "BIAS_EN")),
        ("MDVN", 1.0, 0.15, 1, ("VSS", "VN", "ENB")),
        ("MDVCN", 1.0, 0.15, 1, ("VSS", "VCN", "ENB")),
        ("MDVG1", 3.0, 0.15, 1, ("VSS", "VG1", "ENB")),
        ("MDIV", 5.0, 0.15, 1, ("VSS", "NDIV", "BIAS_EN")),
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
    # thin-oxide standard-Vt switches and inverters, kept out of lvtn
    p2 = Block("pa_ref_mirror")
    cells["mirror"] = (p2, mos_row(p2, 0.0, [
        {"lvt": True, "space": 2.0, "devices": [
            dummy_p, casc("MP3", 4, ("VDDB", "VCN", "VP")), casc("MP1", 8, ("VDDB", "PA1", "VP")),
            casc("MPR", 8, ("VDDB", "PR", "VP")), casc("MP2", 8, ("VDDB", "PB2", "VP")),
            casc("MPB", 8, ("VDDB", "PB", "VP")), casc("MPK", 4, ("VDDB", "PK", "VP")), dummy_p]},
        {"devices": [
            ("MI1P", 0.42, 2.0, 1, ("VDDB", "OKB", "VOK")),
            ("MI2P", 1.0, 0.15, 1, ("VDDB", "BIAS_OK", "OKB")),
            ("MPRE", 0.42, 0.15, 1, ("VDDB", "S", "BIAS_EN")),
            ("MENP", 1.0, 0.15, 1, ("VDDB", "ENB", "BIAS_EN")),
            ("MDVP", 1.0, 0.15, 1, ("VDDB", "VP", "BIAS_EN")),
            ("MDVPG", 1.0, 0.15, 1, ("VDDB", "VP", "BIAS_EN")),
            ("MDVCP", 1.0, 0.15, 1, ("VDDB", "VCP", "BIAS_EN"))]}], "p"))

    top = Block("pa_ref")
    order = ["res", "pair", "nmos", "cascodes", "mirror"]
    y, rows = 0.0, []
    for k, name in enumerate(order + [None]):
        below = cells[order[k - 1]][0].stubs if k else []
        above = cells[name][0].stubs if name else []
        nets = len({s[2] for s in below if s[3] == "up"}) + len({s[2] for s in above if s[3] == "dn"})
        y += 1.6 + nets * TRACK_PITCH
        if name:
            block, (bx0, by0, bx1, by1) = cells[name]
            dy = y - by0
            place(top, block, dy)
            rows.append({"box": (bx0, by0 + dy, bx1, by1 + dy),
                         "stubs": [(x, snap(yy + dy), net, way) for x, yy, net, way in block.stubs]})
            y = by1 + dy
    right = max(r["box"][2] for r in rows)

    # VG1 and VP take the edges and the neighbours that they can live with: VG1 beside VSS,
    # VP between VCP and VDDB, which VP follows above its pole
    spine_order = ["VG1", "VSS", "VCN", "VN", "NA1", "NB2", "NS", "NCN", "NC4", "NDIV", "VG2",
                   "VDDPA", "BIAS_EN", "ENB", "KS", "S", "BIAS_OK", "OKB", "VOK", "DBIAS", "PK",
                   "PB", "PR", "PB2", "PA1", "NCP", "VCP", "VP", "VDDB"]
    spine_x0 = right + 2.0
    cap_x = spine_x0 + (len(spine_order) - 1) * SPINE_PITCH + 4.0
    # CVP at the top, beside the PMOS rows, keeps VP's spine line short
    cap_top = rows[4]["box"][3]
    caps = [(("VP", "VDDB"), (cap_x, cap_top - 30.0, 30.0, 30.0)),
            (("VCP", "VDDB"), (cap_x, cap_top - 64.0, 30.0, 30.0)),
            (("VCN", "VSS"), (cap_x, cap_top - 98.0, 30.0, 30.0)),
            (("VDDB", "S"), (cap_x, cap_top - 107.0, 5.0, 5.0))]
    spine, channels, reach = wire(top, rows, spine_order, caps, spine_x0,
                                  ["BIAS_EN", "VG1", "VG2", "BIAS_OK", "DBIAS", "VDDB", "VDDPA", "VSS"])

    # VP's wires face VDDB rather than the substrate: one nwell under the mirror row, the upper
    # part of the channel below it (from VP's and VCP's tracks up, so VG1's and VN's stay over
    # the substrate), the channel above it, and the spine lines of VCP, VP and VDDB from the
    # cascode row up. n-taps on VDDB's spine line tie the spine's part.
    cascodes, mirror = rows[3]["box"], rows[4]["box"]
    right_edge = spine["VDDB"] + 1.0
    lowest = min(y for (way, net), y in channels[4].items() if way == "up" and net in ("VCP", "VP")) - 0.5
    if lowest - cascodes[3] < 1.27:
        lowest = cascodes[3]
    upper = mirror[3] + 1.6 + TRACK_PITCH * len({s[2] for s in rows[4]["stubs"] if s[3] == "up"})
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

def pa_decap():
    """30 x 30 um MIM units on one VSS met3 plate, in a snake of 7 columns: 14 on VG2, 10 on VG1,
    16 on VDDB. Neighbours on the same net share a met4 bridge."""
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
    return b.cell


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
    out.mkdir(parents=True, exist_ok=True)
    for cell in (pa_ref(), pa_decap()):
        cell.flatten()
        lib = gdstk.Library(cell.name, unit=1e-6, precision=1e-9)
        lib.add(cell)
        lib.write_gds(out / f"{cell.name}.gds")


if __name__ == "__main__":
    main()
