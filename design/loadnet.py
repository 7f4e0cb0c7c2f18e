#!/usr/bin/env python3
"""Sizing of pa_load's network at M2's drain: a linear model of the lumped network at the corners.

Topology (cells/pa_load.spice):
    D --LX-- P --CS-- RFOUT (CO to VSS, 50 ohm load)
    D --L3--C3-- VSS              3f0 trap
    P --L1-- N --(L2 || C2)-- VDDPA
The branch from P to VDDPA is the DC feed, the f0 match's shunt L, and the 2f0 trap: L2 || C2
is capacitive at 2f0 and cancels L1 there, so P is shorted and LX resonates the drain
capacitance (D open). Every coil is pa_coil's model: L with series R = 2 pi F L / 15, F the
frequency where the coil works (L3 at 3f0, LX and L1 at 2f0, L2 at f0, where it carries the
feed and the match's shunt current). The drain side is the drawn pa_pcell's admittance at f0,
2f0 and 3f0 (its extracted netlist, loadz's bias of VG1 0.63 V and VG2 0.99 VDDPA,
pa_load_wires' 12 fF on D included), taken from an .ac run of the loadz deck with pa_load
replaced by an ideal feed. The drawn cell is ~1.05 pF at D, and its conductance is slightly
negative at most corners (D-to-X coupling into M1's Cgd).
Every MIM moves with the corner's cap setting: the kit's area capacitance (+11.5% at ss, -11% at
ff) and its edge bias on w and l, which moves a small MIM more (C3's units +13%, CO's +15% at ss).

`--search` runs a seeded local search over the eight element values for the least network loss
at f0 under: Re Z(f0) near --ropt at ss (the slow corners set the output power), |angle Z(f0)|
within --angle and the loss within --loss at every corner, and --z2 and --z3 as the harmonic
targets at tt (at the worst corner with --worst). Without --search it prints the corner table of the values in
cells/pa_load.spice. A model, not a simulation: the loadz and pa benches judge.
"""
import argparse

import numpy as np

F0 = 2.4e9
W0 = 2 * np.pi * F0
QL = 15.0

# pa_pcell's drain admittance (S) at f0, 2f0, 3f0
YPC = {
    "tt": (-0.00020065 + 0.015999j, -0.00027229 + 0.032268j, -0.00026311 + 0.048505j),
    "ss_cold": (-3.9135e-05 + 0.016314j, -1.9144e-05 + 0.032635j, 1.4782e-05 + 0.048954j),
    "ss_hot": (-0.00015876 + 0.016309j, -0.00018392 + 0.032792j, -0.00015949 + 0.049247j),
    "ff_cold": (-0.00019577 + 0.01554j, -0.00050358 + 0.03159j, -0.00060341 + 0.047697j),
    "ff_hot": (0.00024448 + 0.015607j, -0.00012045 + 0.031512j, -0.00036256 + 0.047624j),
}
# cap_mim_m3_1: C = ca (w + dw)^2 for a square unit; ca in F/um^2, dw in um
MIM = {"tt": (2.0e-15, 0.15), "ss_cold": (2.23e-15, 0.245), "ss_hot": (2.23e-15, 0.245),
       "ff_cold": (1.78e-15, 0.055), "ff_hot": (1.78e-15, 0.055)}
# units of each capacitor: C3 two in series, CS four in parallel
UNITS = {"C3": 0.5, "C2": 1, "CO": 1, "CS": 4}
NAMES = ("L3", "C3", "LX", "L1", "L2", "C2", "CS", "CO")
# where each coil works, for its series R
COIL_F = {"L3": 3 * F0, "LX": 2 * F0, "L1": 2 * F0, "L2": F0}
# cells/pa_load.spice (C3 is the series pair's total)
CELL = dict(L3=2.18e-9, C3=0.2117e-12, LX=0.519e-9, L1=0.853e-9, L2=0.805e-9, C2=3.318e-12,
            CS=14.43e-12, CO=0.0794e-12)


def coil(p, name, w):
    l = p[name]
    return 2 * np.pi * COIL_F[name] * l / QL + 1j * w * l


def cap(c, w):
    return 1 / (1j * w * c)


def mim(p, name, corner):
    """A capacitor of p at the corner, its units square MIMs sized for p at tt."""
    side = np.sqrt(p[name] / UNITS[name] / MIM["tt"][0]) - MIM["tt"][1]
    area, bias = MIM[corner]
    return area * (side + bias) ** 2 * UNITS[name]


def network(p, corner, k):
    """Z at D for harmonic k; for k = 1 also the network efficiency at f0 (50 ohm over D) and
    each coil's share of the power into the network."""
    w = k * W0
    zt3 = coil(p, "L3", w) + cap(mim(p, "C3", corner), w)
    ztank = 1 / (1 / coil(p, "L2", w) + 1j * w * (mim(p, "C2", corner) + 6e-15))
    zfeed = coil(p, "L1", w) + ztank
    zout = 1 / (1 / 50 + 1j * w * (mim(p, "CO", corner) + 12e-15))
    zcs = cap(mim(p, "CS", corner), w)
    zp = 1 / (1 / zfeed + 1j * w * 8e-15 + 1 / (zcs + zout))
    zx = coil(p, "LX", w)
    zd = 1 / (YPC[corner][k - 1] + 1 / zt3 + 1 / (zx + zp))
    # currents for 1 V at D
    i3, ix = 1 / zt3, 1 / (zx + zp)
    vp = ix * zp
    i1 = vp / zfeed
    i2 = i1 * ztank / coil(p, "L2", w)
    vo = vp * zout / (zcs + zout)
    p_in = np.real(i3 + ix) / 2
    eff = abs(vo) ** 2 / 100 / p_in
    shares = {name: abs(i) ** 2 * coil(p, name, w).real / 2 / p_in
              for name, i in (("L3", i3), ("LX", ix), ("L1", i1), ("L2", i2))}
    return zd, eff, shares


def table(p):
    rows = {}
    for c in MIM:
        z1, eff, shares = network(p, c, 1)
        z2 = network(p, c, 2)[0]
        z3 = network(p, c, 3)[0]
        rows[c] = dict(ropt=z1.real, angle=np.degrees(np.angle(z1)), z2=abs(z2) / z1.real,
                       z3=abs(z3) / z1.real, eff=eff, shares=shares)
    return rows


def cost(p, a):
    s = 0.0
    rows = table(p)
    for c, r in rows.items():
        target = a.ropt if c.startswith("ss") else a.ropt * a.ff_ratio
        s -= 10 * r["eff"]
        s += max(0.0, abs(r["ropt"] - target) - a.rtol) ** 2
        s += 10 * max(0.0, abs(r["angle"]) - a.angle) ** 2
        if a.loss:
            s += 1e5 * max(0.0, -10 * np.log10(r["eff"]) - a.loss) ** 2
    if a.worst:
        s += 100 * max(0.0, a.z2 - min(r["z2"] for r in rows.values())) ** 2
        s += 10000 * max(0.0, max(r["z3"] for r in rows.values()) - a.z3) ** 2
    else:
        s += 300 * max(0.0, a.z2 - rows["tt"]["z2"]) ** 2
        s += 30000 * max(0.0, rows["tt"]["z3"] - a.z3) ** 2
    return s


def search(a, start):
    rng = np.random.default_rng(a.seed)
    p = dict(start)
    best = cost(p, a)
    scale = 0.3
    for i in range(a.tries):
        q = {n: p[n] * (np.exp(scale * rng.normal()) if rng.random() < 0.4 else 1.0) for n in NAMES}
        q["CS"] = min(q["CS"], 20e-12)
        cq = cost(q, a)
        if cq < best:
            p, best = q, cq
        if i % 4000 == 3999:
            scale *= 0.6
    return p


def show(p):
    print(" ".join(f"{n}={p[n]:.4g}" for n in NAMES))
    for c, r in table(p).items():
        loss = -10 * np.log10(r["eff"])
        split = " ".join(f"{n} {100 * v:.1f}%" for n, v in r["shares"].items())
        print(f"{c:8s} Ropt {r['ropt']:6.1f}  angle {r['angle']:6.1f}  z2/Ropt {r['z2']:.2f}  "
              f"z3/Ropt {r['z3']:.3f}  loss {loss:.2f} dB  ({split})")


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--search", action="store_true")
    ap.add_argument("--ropt", type=float, default=58.0)
    ap.add_argument("--rtol", type=float, default=5.0)
    ap.add_argument("--angle", type=float, default=13.5)
    ap.add_argument("--z2", type=float, default=2.4)
    ap.add_argument("--z3", type=float, default=0.15)
    ap.add_argument("--loss", type=float, default=None, help="network loss at f0 (dB), at most")
    ap.add_argument("--ff-ratio", type=float, default=1.25, help="Ropt target at tt and ff over ss")
    ap.add_argument("--worst", action="store_true", help="harmonic targets at the worst corner")
    ap.add_argument("--tries", type=int, default=20000)
    ap.add_argument("--seed", type=int, default=3)
    ap.add_argument("--start", nargs="*", default=[], metavar="NAME=VALUE",
                    help="start the search (or the table) from these values instead of the cell's")
    a = ap.parse_args()
    start = dict(CELL)
    for item in a.start:
        name, value = item.split("=")
        start[name] = float(value)
    show(search(a, start) if a.search else start)


if __name__ == "__main__":
    main()
