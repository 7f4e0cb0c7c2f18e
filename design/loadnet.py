#!/usr/bin/env python3
"""Sizing of pa_load's network at M2's drain: a linear model of the lumped network.

Topology (cells/pa_load.spice):
    D --LX-- P --CS-- RFOUT (CO to VSS, 50 ohm load)
    D --L3--C3-- VSS          3f0 trap
    P --LPT--CPT-- VSS        2f0 trap: shorts P at 2f0, so LX resonates Cd there (D open)
    VDDPA --LF-- P            DC feed, and the f0 match's shunt L
Every coil is pa_coil's model: L with series R = 2 pi F L / 15, F the frequency where the coil
works (L3 at 3f0, LX and LPT at 2f0, LF at f0). Cd is M2's drain capacitance with wiring.

For a given Cd and Ropt range, a seeded random search over (C3, CPT, LF, CS, CO) (LX and the
traps' coils follow from resonance) keeps the designs with Z(f0) near real in range and
|Z(2f0)| >= 3 Ropt, and prints the most efficient ones (power into 50 ohm over power into D at
f0), also those with |Z(3f0)| under a bound. A model, not a simulation: the pa bench judges.
"""
import argparse

import numpy as np

F0 = 2.4e9
W0 = 2 * np.pi * F0
QL = 15.0


def coil(l, f_work):
    return lambda w: 1j * w * l + 2 * np.pi * f_work * l / QL


def cap(c):
    return lambda w: 1 / (1j * w * c)


def network(cd, c3, cpt, lf, cs, co):
    """Return (Z at D for k = 1, 2, 3 as a dict, f0 efficiency, element values)."""
    l3 = 1 / ((3 * W0) ** 2 * c3)
    lx = 1 / ((2 * W0) ** 2 * (cd + c3 / (1 - 4 / 9)))
    lpt = 1 / ((2 * W0) ** 2 * cpt)
    trap3 = lambda w: coil(l3, 3 * F0)(w) + cap(c3)(w)
    trap2 = lambda w: coil(lpt, 2 * F0)(w) + cap(cpt)(w)
    out_node = lambda w: 1 / (1 / 50 + 1j * w * co)
    zp = lambda w: 1 / (1 / trap2(w) + 1 / coil(lf, F0)(w) + 1 / (cap(cs)(w) + out_node(w)))
    zx = coil(lx, 2 * F0)
    z = {}
    for k in (1, 2, 3):
        w = k * W0
        z[k] = 1 / (1j * w * cd + 1 / trap3(w) + 1 / (zx(w) + zp(w)))
    # efficiency at f0 with 1 V at D
    ix = 1 / (zx(W0) + zp(W0))
    vp = ix * zp(W0)
    vo = vp / (cap(cs)(W0) + out_node(W0)) * out_node(W0)
    eff = (abs(vo) ** 2 / 100) / (np.real(1 / z[1]) / 2)
    rdc = 2 * np.pi * F0 * lf / QL + 2 * np.pi * 2 * F0 * lx / QL
    return z, eff, dict(C3=c3, L3=l3, LX=lx, LPT=lpt, CPT=cpt, LF=lf, CS=cs, CO=co, Rdc=rdc)


def search(cd, rlo, rhi, tries, seed):
    rng = np.random.default_rng(seed)
    keep = []
    for _ in range(tries):
        p = [10 ** rng.uniform(-13.3, -12.2), 10 ** rng.uniform(-13, -11.3),
             10 ** rng.uniform(-9.7, -8), 10 ** rng.uniform(-12.7, -11),
             10 ** rng.uniform(-13, -11.3)]
        z, eff, vals = network(cd, *p)
        z1 = z[1]
        if abs(z1.imag) < 0.2 * abs(z1) and rlo < z1.real < rhi and abs(z[2]) > 3 * z1.real:
            keep.append((eff, z, vals))
    keep.sort(key=lambda r: -r[0])
    return keep


def show(rows):
    for eff, z, v in rows:
        print(f"eff {eff:.3f}  Z(f0) {z[1]:.1f}  |Z(2f0)| {abs(z[2]):.0f}  |Z(3f0)| "
              f"{abs(z[3]):.1f}  " + " ".join(f"{k}={x:.3g}" for k, x in v.items()))


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cd", type=float, default=0.75e-12)
    ap.add_argument("--rlo", type=float, default=50)
    ap.add_argument("--rhi", type=float, default=62)
    ap.add_argument("--tries", type=int, default=120000)
    ap.add_argument("--seed", type=int, default=2)
    ap.add_argument("--z3max", type=float, default=8.0)
    a = ap.parse_args()
    rows = search(a.cd, a.rlo, a.rhi, a.tries, a.seed)
    print(f"{len(rows)} designs meet Z(f0) in {a.rlo}..{a.rhi} ohm and |Z(2f0)| >= 3 Ropt")
    show(rows[:3])
    print(f"with |Z(3f0)| < {a.z3max} ohm:")
    show([r for r in rows if abs(r[1][3]) < a.z3max][:3])


if __name__ == "__main__":
    main()
