#!/usr/bin/env python3
"""Sizing tables of the PA's devices, swept out of ngspice on the kit under $PDK_ROOT.

For each device (the thin nfet_01v8 and pfet_01v8 at L 0.15, the thick nfet_g5v0d10v5 at L 0.5)
and each corner (tt 25 C, ss -40 C, ff 85 C) one DC sweep of the gate at a fixed drain voltage
gives, per um of width:

    gm/ID [1/V],  ID/W [A/um],  fT = gm / (2 pi Cgg) [Hz],  Cgg/W and Cdd/W [F/um]

and one triode point gives Ron x W [ohm um] at the gate drive that the device gets in the PA
(M1: Vgs = 1.4 V, M2: Vgs = 1.6 V, the pre-driver's pfet: Vsg = 1.8 V). An inverter chain gives
the delay of a loaded inverter against VDDB from 1.62 to 1.92 V, and its slope in ps/V (R2).

`make tables` writes build/tables/*.csv and build/tables/summary.md (generated files). The
device comments in cells/ cite these tables.
"""
import argparse
import concurrent.futures as cf
import math
import os
import subprocess
import sys
import tempfile

import numpy as np

KB_Q = 8.617333e-5  # Boltzmann constant over the electron charge, V/K

CORNERS = {"tt": ("tt", 25.0), "ss_cold": ("ss", -40.0), "ff_hot": ("ff", 85.0)}

# name: (kit device, L um, W um per instance, nf, polarity, VDS of the sweep, Vgs for Ron, Vgs max)
DEVICES = {
    "nfet_01v8": ("sky130_fd_pr__nfet_01v8", 0.15, 10.0, 2, +1, 0.9, 1.4, 1.8),
    "pfet_01v8": ("sky130_fd_pr__pfet_01v8", 0.15, 10.0, 2, -1, 0.9, 1.8, 1.8),
    "nfet_g5v0d10v5": ("sky130_fd_pr__nfet_g5v0d10v5", 0.5, 10.0, 2, +1, 1.8, 1.6, 1.8),
}


class TableError(Exception):
    """A sweep that did not give a usable table."""


def lib_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TableError("PDK_ROOT is not set")
    pdk = os.environ.get("PDK", "sky130A")
    path = os.path.join(root, pdk, "libs.tech", "combined", "sky130.lib.spice")
    if not os.path.isfile(path):
        raise TableError(f"no kit library at {path}")
    return path


def junctions(w, nf):
    """ad, as, pd, ps of a device of total width w in nf fingers (xschem's formulas, um)."""
    wf = w / nf
    ad = int((nf + 1) / 2) * wf * 0.29
    as_ = int((nf + 2) / 2) * wf * 0.29
    pd = 2 * int((nf + 1) / 2) * (wf + 0.29)
    ps = 2 * int((nf + 2) / 2) * (wf + 0.29)
    return ad, as_, pd, ps


def run_ngspice(deck, workdir):
    """Run one batch deck in workdir; return its log. A non-zero exit or an error line fails."""
    path = os.path.join(workdir, "deck.sp")
    with open(path, "w") as fh:
        fh.write(deck)
    res = subprocess.run(["ngspice", "-b", path], cwd=workdir, capture_output=True, text=True,
                         timeout=600)
    log = res.stdout + res.stderr
    if res.returncode != 0:
        raise TableError(f"ngspice exited {res.returncode}: {log[-800:]}")
    for ln in log.splitlines():
        if ln.lower().startswith("error"):
            raise TableError(f"ngspice: {ln}")
    return log


def read_table(path, ncols):
    """Read a wrdata file with a header (wr_vecnames, wr_singlescale): every row ncols numbers."""
    try:
        with open(path) as fh:
            lines = [ln.split() for ln in fh if ln.strip()]
    except OSError as exc:
        raise TableError(f"cannot read {path}: {exc}") from exc
    if len(lines) < 3:
        raise TableError(f"{path}: fewer than two rows")
    header, rows = lines[0], lines[1:]
    if len(header) != ncols:
        raise TableError(f"{path}: header has {len(header)} names, expected {ncols}")
    try:
        data = np.array([[float(x) for x in r] for r in rows])
    except ValueError as exc:
        raise TableError(f"{path}: unparsed value: {exc}") from exc
    if data.ndim != 2 or data.shape[1] != ncols:
        raise TableError(f"{path}: rows of unequal length")
    if not np.all(np.isfinite(data)):
        raise TableError(f"{path}: a value is not finite")
    return header, data


def header_lines(corner):
    proc, temp = CORNERS[corner]
    return [f".lib {lib_path()} {proc}", f".temp {temp}", ".option scale=1e-6"]


def deck_head(name, corner, what, bulk):
    """Title, kit and corner, and the device X1 between nodes d g s and its bulk."""
    kit, l, w, nf = DEVICES[name][:4]
    ad, as_, pd, ps = junctions(w, nf)
    return ([f"* {what} of {name} at {corner} (written by design/gmid.py)"] + header_lines(corner)
            + [f"X1 d g s {bulk} {kit} w={w} l={l} nf={nf} ad={ad:.4f} as={as_:.4f} pd={pd:.4f} "
               f"ps={ps:.4f}"])


def device_deck(name, corner):
    kit, l, w, nf, pol, vds, _, vmax = DEVICES[name]
    inst = f"m.x1.m{kit}"
    bulk = "0" if pol > 0 else "vdd"
    # nfet: source and bulk at 0, drain at +vds, gate swept up
    # pfet: source and bulk at vdd (1.8), drain at vdd - vds, gate swept down from vdd
    if pol > 0:
        src = "Vd d 0 {vds}\nVg g 0 0\nVs s 0 0\nVdd vdd 0 1.8".format(vds=vds)
        sweep = f"dc Vg 0 {vmax} 0.01"
        vgs = "v(g)"
    else:
        src = "Vdd vdd 0 1.8\nVs s vdd 0\nVd d 0 {d}\nVg g 0 1.8".format(d=1.8 - vds)
        sweep = "dc Vg 1.8 0 -0.01"
        vgs = "(1.8 - v(g))"
    lines = deck_head(name, corner, "gm/ID sweep", bulk)
    lines += [
        src,
        ".control",
        "set num_threads=1",
        f"save @{inst}[gm] @{inst}[id] @{inst}[cgg] @{inst}[cdd] @{inst}[capbd] all",
        sweep,
        f"let vgs = {vgs}",
        f"let id = abs(@{inst}[id]) / {w}",
        f"let gm = @{inst}[gm]",
        f"let cgg = @{inst}[cgg] / {w}",
        # the drain's capacitance: intrinsic cdd plus the drain junction (ad, pd above)
        f"let cdd = (@{inst}[cdd] + @{inst}[capbd]) / {w}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata sweep.dat vgs id gm cgg cdd",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def ron_deck(name, corner):
    kit, l, w, nf, pol, _, vgs_on, _ = DEVICES[name]
    inst = f"m.x1.m{kit}"
    if pol > 0:
        src = f"Vd d 0 0.05\nVg g 0 {vgs_on}\nVs s 0 0"
        bulk = "0"
    else:
        src = f"Vdd vdd 0 {vgs_on}\nVs s vdd 0\nVd d 0 {vgs_on - 0.05}\nVg g 0 0"
        bulk = "vdd"
    lines = deck_head(name, corner, "Ron", bulk)
    lines += [
        src,
        ".control",
        "set num_threads=1",
        "op",
        f"let ronw = 0.05 / abs(@{inst}[id]) * {w}",
        "print ronw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def inverter_deck(corner):
    """A chain of three inverters (n 2/0.15, p 4/0.15), each loaded by the next (fan-out 4 on
    the middle one); the delay of the middle stage at VDDB = 1.62 ... 1.92 V."""
    def inv(k, a, y, m):
        n = junctions(2.0 * m, 2)
        p = junctions(4.0 * m, 2)
        return (f"XN{k} {y} {a} 0 0 sky130_fd_pr__nfet_01v8 w={2.0 * m} l=0.15 nf=2 "
                f"ad={n[0]:.3f} as={n[1]:.3f} pd={n[2]:.3f} ps={n[3]:.3f}\n"
                f"XP{k} {y} {a} vddb vddb sky130_fd_pr__pfet_01v8 w={4.0 * m} l=0.15 nf=2 "
                f"ad={p[0]:.3f} as={p[1]:.3f} pd={p[2]:.3f} ps={p[3]:.3f}")
    lines = [f"* inverter delay against VDDB at {corner} (written by design/gmid.py)"]
    lines += header_lines(corner)
    lines += [
        ".param vb=1.8",
        "Vb vddb 0 {vb}",
        "Vin src 0 pulse(0 {vb} 100p 40p 40p 400p 1n)",
        "Rin src a 50",
        inv(1, "a", "b", 1), inv(2, "b", "c", 1), inv(3, "c", "d", 4),
        ".control",
        "set num_threads=1",
        "let vlist = vector(7) * 0.05 + 1.62",
        "let tdr = vector(7)",
        "let tdf = vector(7)",
        "let k = 0",
        "foreach vv 1.62 1.67 1.72 1.77 1.82 1.87 1.92",
        "  alterparam vb = $vv",
        "  reset",
        "  tran 1p 1.2n",
        "  let half = $vv / 2",
        "  meas tran d1 trig v(b) val=$&half fall=1 targ v(c) val=$&half rise=1",
        "  meas tran d2 trig v(b) val=$&half rise=1 targ v(c) val=$&half fall=1",
        "  let tdr[k] = d1",
        "  let tdf[k] = d2",
        "  let k = k + 1",
        "end",
        "let tpd = (tdr + tdf) / 2",
        "setscale vlist",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata inv.dat tpd",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def sweep_device(name, corner, outdir):
    with tempfile.TemporaryDirectory() as work:
        run_ngspice(device_deck(name, corner), work)
        _, data = read_table(os.path.join(work, "sweep.dat"), 6)
        log = run_ngspice(ron_deck(name, corner), work)
    ronw = parse_print(log, "ronw")
    vgs, idw, gm, cgg, cdd = data[:, 1], data[:, 2], data[:, 3], data[:, 4], data[:, 5]
    w = DEVICES[name][2]
    gm_id = np.where(idw > 0, gm / (idw * w), 0.0)
    ft = gm / (2 * math.pi * np.maximum(cgg * w, 1e-30))
    path = os.path.join(outdir, f"{name}_{corner}.csv")
    with open(path, "w") as fh:
        fh.write(f"# {name} {corner}: per um of width, generated by design/gmid.py\n")
        fh.write("vgs_v,id_per_w_a_um,gm_id_per_v,ft_hz,cgg_f_um,cdd_f_um\n")
        for row in zip(vgs, idw, gm_id, ft, cgg, cdd):
            fh.write(",".join(f"{x:.6g}" for x in row) + "\n")
    return {"device": name, "corner": corner, "gm_id_max": float(np.max(gm_id)),
            "ft_max_ghz": float(np.max(ft)) / 1e9, "ron_w_ohm_um": ronw,
            "cgg_f_um": float(cgg[-1]), "cdd_f_um": float(cdd[-1]),
            "idw_ua_um_at_max": float(idw[-1]) * 1e6, "temp": CORNERS[corner][1]}


def sweep_inverter(corner, outdir):
    with tempfile.TemporaryDirectory() as work:
        run_ngspice(inverter_deck(corner), work)
        _, data = read_table(os.path.join(work, "inv.dat"), 2)
    vb, tpd = data[:, 0], data[:, 1]
    slope = float(np.polyfit(vb, tpd, 1)[0])
    path = os.path.join(outdir, f"inverter_{corner}.csv")
    with open(path, "w") as fh:
        fh.write(f"# inverter delay against VDDB at {corner}, generated by design/gmid.py\n")
        fh.write("vddb_v,tpd_s\n")
        for row in zip(vb, tpd):
            fh.write(",".join(f"{x:.6g}" for x in row) + "\n")
    return {"corner": corner, "tpd_ps_at_1v8": float(np.interp(1.8, vb, tpd)) * 1e12,
            "slope_ps_per_v": slope * 1e12}


def parse_print(log, name):
    for ln in log.splitlines():
        parts = ln.split("=")
        if len(parts) == 2 and parts[0].strip() == name:
            try:
                return float(parts[1])
            except ValueError as exc:
                raise TableError(f"unparsed {name}: {ln}") from exc
    raise TableError(f"{name} not printed")


def weak_inversion_bound(temp_c, n=1.0):
    """The largest gm/ID a MOSFET can have: 1 / (n UT), n >= 1."""
    return 1.0 / (n * KB_Q * (temp_c + 273.15))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default="build/tables")
    ap.add_argument("--jobs", type=int, default=4)
    args = ap.parse_args(argv)
    os.makedirs(args.out, exist_ok=True)
    try:
        with cf.ThreadPoolExecutor(max_workers=args.jobs) as pool:
            devs = [pool.submit(sweep_device, d, c, args.out) for d in DEVICES for c in CORNERS]
            invs = [pool.submit(sweep_inverter, c, args.out) for c in CORNERS]
            drows = [f.result() for f in devs]
            irows = [f.result() for f in invs]
    except TableError as exc:
        print(f"gmid: {exc}", file=sys.stderr)
        return 2
    bad = [r for r in drows if r["gm_id_max"] > weak_inversion_bound(r["temp"])]
    with open(os.path.join(args.out, "summary.md"), "w") as fh:
        fh.write("# Device tables (generated by design/gmid.py; schematic-level ngspice sweeps)\n\n")
        fh.write("| device | corner | max gm/ID 1/V | max fT GHz | Ron x W ohm um | Cgg fF/um | "
                 "Cdd fF/um | ID/W at Vgs 1.8 uA/um |\n|---|---|---|---|---|---|---|---|\n")
        for r in drows:
            fh.write(f"| {r['device']} | {r['corner']} | {r['gm_id_max']:.1f} | "
                     f"{r['ft_max_ghz']:.1f} | {r['ron_w_ohm_um']:.0f} | {r['cgg_f_um'] * 1e15:.2f} | "
                     f"{r['cdd_f_um'] * 1e15:.2f} | {r['idw_ua_um_at_max']:.0f} |\n")
        fh.write("\n| inverter | tpd at 1.8 V ps | slope ps/V |\n|---|---|---|\n")
        for r in irows:
            fh.write(f"| {r['corner']} | {r['tpd_ps_at_1v8']:.1f} | {r['slope_ps_per_v']:.1f} |\n")
    print(open(os.path.join(args.out, "summary.md")).read())
    if bad:
        print(f"gmid: gm/ID above 1/UT in {[(r['device'], r['corner']) for r in bad]}",
              file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
