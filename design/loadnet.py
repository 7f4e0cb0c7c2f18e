#!/usr/bin/env python3
"""Sizing of pa_load's network at M2's drain: a linear model of the lumped network at the corners.

Topology (cells/pa_load.spice):
    D --LX-- P --CS-- RFOUT (CO to VSS, 50 ohm load)
    D --L3--C3-- VSS          3f0 trap
    P --LPT--CPT-- VSS        2f0 trap: shorts P at 2f0, so LX resonates Cd there (D open)
    VDDPA --LF-- P            DC feed, and the f0 match's shunt L
Every coil is pa_coil's model: L with series R = 2 pi F L / 15, F the frequency where the coil
works (L3 at 3f0, LX and LPT at 2f0, LF at f0). The drain side is the drawn pa_pcell's
admittance at f0, 2f0 and 3f0 (its extracted netlist, M2 at 2000 um, loadz's bias of VG1 0.63 V
and VG2 0.99 VDDPA, pa_load_wires' 12 fF on D included), taken from an .ac run of the loadz deck
with pa_load replaced by an ideal feed. The drawn cell is ~1.15 pF at D, and its conductance is
slightly negative (-0.1 to -0.6 mS at f0) through D-to-X coupling into M1's Cgd.
Every MIM moves with the corner's cap setting: the kit's area capacitance (+11.5% at ss, -11% at
ff) and its edge bias on w and l, which moves a small MIM more (C3's units +13%, CO's +15% at ss).

`--search` runs a seeded local search over the eight element values for the least network loss
at f0 under: Re Z(f0) near --ropt at ss (the slow corners set the output power), |angle Z(f0)|
within --angle at every corner, and --z2 and --z3 as the harmonic targets at tt (at the worst
corner with --worst). Without --search it prints the corner table of the values in
cells/pa_load.spice. A model, not a simulation: the loadz and pa benches judge.
"""
import argparse

import numpy as np

F0 = 2.4e9
W0 = 2 * np.pi * F0
QL = 15.0

# pa_pcell's drain admittance (S) at f0, 2f0, 3f0
YPC = {
    "tt": (-0.00059552 + 0.017336j, -0.00076827 + 0.035369j, -0.00078299 + 0.053306j),
    "ss_cold": (-9.6416e-05 + 0.017885j, -7.6004e-05 + 0.035882j, -4.0942e-05 + 0.053854j),
    "ss_hot": (-0.0005011 + 0.017718j, -0.00058093 + 0.035938j, -0.00056767 + 0.05407j),
    "ff_cold": (-0.00063621 + 0.016612j, -0.0012786 + 0.034403j, -0.0015054 + 0.052271j),
    "ff_hot": (-9.0491e-05 + 0.016461j, -0.00099754 + 0.033828j, -0.0016093 + 0.051646j),
}
# cap_mim_m3_1: C = ca (w + dw)^2 for a square unit; ca in F/um^2, dw in um
MIM = {"tt": (2.0e-15, 0.15), "ss_cold": (2.23e-15, 0.245), "ss_hot": (2.23e-15, 0.245),
       "ff_cold": (1.78e-15, 0.055), "ff_hot": (1.78e-15, 0.055)}
# units of each capacitor: C3 and CPT are two in series, CS four in parallel
UNITS = {"C3": 0.5, "CPT": 0.5, "CO": 1, "CS": 4}
NAMES = ("L3", "C3", "LX", "LPT", "CPT", "LF", "CS", "CO")
# cells/pa_load.spice (C3 and CPT are the series pairs' totals)
CELL = dict(L3=3.25e-9, C3=0.1349e-12, LX=0.926e-9, LPT=0.702e-9, CPT=1.404e-12, LF=1.214e-9,
            CS=6.34e-12, CO=0.0541e-12)


def coil(l, f_work, w):
    return 2 * np.pi * f_work * l / QL + 1j * w * l


def cap(c, w):
    return 1 / (1j * w * c)


def mim(p, name, corner):
    """A capacitor of p at the corner, its units square MIMs sized for p at tt."""
    side = np.sqrt(p[name] / UNITS[name] / MIM["tt"][0]) - MIM["tt"][1]
    area, bias = MIM[corner]
    return area * (side + bias) ** 2 * UNITS[name]


def network(p, corner, k):
    """Z at D for harmonic k, and for k = 1 the network efficiency at f0 (50 ohm over D)."""
    w = k * W0
    zt3 = coil(p["L3"], 3 * F0, w) + cap(mim(p, "C3", corner), w)
    zpt = coil(p["LPT"], 2 * F0, w) + cap(mim(p, "CPT", corner), w)
    zout = 1 / (1 / 50 + 1j * w * (mim(p, "CO", corner) + 12e-15))
    zcs = cap(mim(p, "CS", corner), w)
    zp = 1 / (1 / zpt + 1 / coil(p["LF"], F0, w) + 1j * w * 8e-15 + 1 / (zcs + zout))
    zx = coil(p["LX"], 2 * F0, w)
    zd = 1 / (YPC[corner][k - 1] + 1 / zt3 + 1 / (zx + zp))
    vo = zp / (zx + zp) * zout / (zcs + zout)
    eff = abs(vo) ** 2 / 100 / (np.real(1 / zt3 + 1 / (zx + zp)) / 2)
    return zd, eff


def table(p):
    rows = {}
    for c in MIM:
        z1, eff = network(p, c, 1)
        z2, _ = network(p, c, 2)
        z3, _ = network(p, c, 3)
        rows[c] = dict(ropt=z1.real, angle=np.degrees(np.angle(z1)), z2=abs(z2) / z1.real,
                       z3=abs(z3) / z1.real, eff=eff)
    return rows


def cost(p, a):
    s = 0.0
    rows = table(p)
    for c, r in rows.items():
        target = a.ropt if c.startswith("ss") else a.ropt * a.ff_ratio
        s -= 10 * r["eff"]
        s += max(0.0, abs(r["ropt"] - target) - a.rtol) ** 2
        s += 10 * max(0.0, abs(r["angle"]) - a.angle) ** 2
    if a.worst:
        # the harmonics' worst corner, at a third of tt's weight
        s += 100 * max(0.0, a.z2 - min(r["z2"] for r in rows.values())) ** 2
        s += 10000 * max(0.0, max(r["z3"] for r in rows.values()) - a.z3) ** 2
    else:
        s += 300 * max(0.0, a.z2 - rows["tt"]["z2"]) ** 2
        s += 30000 * max(0.0, rows["tt"]["z3"] - a.z3) ** 2
    return s


def search(a):
    rng = np.random.default_rng(a.seed)
    p = dict(CELL)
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
        print(f"{c:8s} Ropt {r['ropt']:6.1f}  angle {r['angle']:6.1f}  z2/Ropt {r['z2']:.2f}  "
              f"z3/Ropt {r['z3']:.3f}  efficiency {r['eff']:.3f}")


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--search", action="store_true")
    ap.add_argument("--ropt", type=float, default=58.0)
    ap.add_argument("--rtol", type=float, default=5.0)
    ap.add_argument("--angle", type=float, default=13.5)
    ap.add_argument("--z2", type=float, default=2.4)
    ap.add_argument("--z3", type=float, default=0.15)
    ap.add_argument("--ff-ratio", type=float, default=1.25, help="Ropt target at tt and ff over ss")
    ap.add_argument("--worst", action="store_true", help="harmonic targets at the worst corner")
    ap.add_argument("--tries", type=int, default=20000)
    ap.add_argument("--seed", type=int, default=3)
    a = ap.parse_args()
    show(search(a) if a.search else CELL)


if __name__ == "__main__":
    main()
