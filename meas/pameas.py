#!/usr/bin/env python3
"""Measurements of the PA's benches: the project's own, read from ngspice `wrdata` files.

Each function takes sampled waveforms and returns one figure. The command line runs as a bench's
`post` script in the run folder and prints figures as `name = number`; any missing file, missing
column, unparsed line or window that the data does not cover is an error (exit 2), never a zero.

Definitions (the bench table of the architecture, section 5):
  power at f0   P = |A1|^2 / (2 R), A1 the f0 phasor of v over a whole number of carrier periods
  sideband      worse of |A(f0 - fm)| and |A(f0 + fm)| against |A(f0)|, in dBc, over a window of
                whole periods of fm (and of f0)
  S11           incident a = (v + Z0 i) / 2 and reflected b = (v - Z0 i) / 2 at the port, i flowing
                into the port; S11 = b1 / a1 at f0
  settle        for each window, the last time the signal lies outside +-tol of the window's
                final value, counted from the window's start; a final value more than off_tol
                from the intended state gives the window's whole length; the worst over windows
                and signals
  peak          the largest |v| over the run
  PAE           (Pout - Pin) / Pdc, Pin the average power into RFIN (mean of v i at the port)
"""
import argparse
import math
import os
import sys

import numpy as np


class MeasError(Exception):
    """A measurement that cannot be made from its input."""


# ---------------------------------------------------------------- input

def _in_run(path):
    """A relative path names a file of the bench's run folder ($SIGNOFF_DIR) when one is set."""
    run = os.environ.get("SIGNOFF_DIR")
    if run and not os.path.isabs(path):
        return os.path.join(run, path)
    return path


def read_wrdata(path):
    """Read a `wrdata` file written with `set wr_singlescale` and `set wr_vecnames`.

    Returns a dict name -> numpy array, the scale under its own header name (usually 'time').
    """
    path = _in_run(path)
    try:
        with open(path) as fh:
            lines = [ln for ln in fh.read().splitlines() if ln.strip()]
    except OSError as exc:
        raise MeasError(f"cannot read {path}: {exc}") from exc
    if len(lines) < 3:
        raise MeasError(f"{path}: fewer than two data rows")
    names = lines[0].split()
    try:
        float(names[0])
        raise MeasError(f"{path}: no header line of vector names (set wr_vecnames)")
    except ValueError:
        pass
    rows = []
    for num, ln in enumerate(lines[1:], start=2):
        parts = ln.split()
        if len(parts) != len(names):
            raise MeasError(f"{path}:{num}: {len(parts)} columns, header has {len(names)}")
        try:
            rows.append([float(p) for p in parts])
        except ValueError as exc:
            raise MeasError(f"{path}:{num}: unparsed value: {exc}") from exc
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasError(f"{path}: a value is not finite")
    out = {name: data[:, k] for k, name in enumerate(names)}
    scale = out[names[0]]
    if np.any(np.diff(scale) < 0):
        raise MeasError(f"{path}: the scale {names[0]} is not ascending")
    return out


def column(data, name):
    if name not in data:
        raise MeasError(f"no column {name!r}; columns are {sorted(data)}")
    return data[name]


def read_values(path):
    """Read `NAME = value` lines (one per line)."""
    vals = {}
    path = _in_run(path)
    try:
        with open(path) as fh:
            text = fh.read()
    except OSError as exc:
        raise MeasError(f"cannot read {path}: {exc}") from exc
    for num, ln in enumerate(text.splitlines(), start=1):
        if not ln.strip() or ln.lstrip().startswith("#"):
            continue
        if "=" not in ln:
            raise MeasError(f"{path}:{num}: not NAME = value")
        name, val = (s.strip() for s in ln.split("=", 1))
        try:
            vals[name] = float(val)
        except ValueError as exc:
            raise MeasError(f"{path}:{num}: unparsed value {val!r}") from exc
        if not math.isfinite(vals[name]):
            raise MeasError(f"{path}:{num}: value is not finite")
    if not vals:
        raise MeasError(f"{path}: no values")
    return vals


# ---------------------------------------------------------------- spectra

def _window(t, v, t0, t1, step=None):
    """Resample v(t) on a uniform grid over [t0, t1) (half-open, so whole periods tile)."""
    if t0 < t[0] - 1e-15 or t1 > t[-1] + 1e-15 or t1 <= t0:
        raise MeasError(f"window {t0:g}..{t1:g} s not inside the data {t[0]:g}..{t[-1]:g} s")
    if step is None:
        step = max(np.min(np.diff(t)[np.diff(t) > 0]), (t1 - t0) / 2e6)
        step = min(step, (t1 - t0) / 4096)
    n = int(round((t1 - t0) / step))
    grid = t0 + (t1 - t0) * np.arange(n) / n
    return grid, np.interp(grid, t, v)


def phasor(t, v, f, t0, t1):
    """Complex amplitude A of v at frequency f, v ~ Re(A exp(j 2 pi f t)), over [t0, t1)."""
    periods = (t1 - t0) * f
    if abs(periods - round(periods)) > 1e-6 * max(1.0, periods) or round(periods) < 1:
        raise MeasError(f"window {t1 - t0:g} s is not a whole number of periods of {f:g} Hz")
    grid, vv = _window(t, v, t0, t1)
    return 2.0 * np.mean(vv * np.exp(-2j * np.pi * f * grid))


def power_dbm(t, v, f0, t0, t1, r_load=50.0):
    """Power at f0 into a resistor r_load, in dBm."""
    a1 = abs(phasor(t, v, f0, t0, t1))
    if a1 <= 0:
        raise MeasError("no signal at f0")
    return 10 * math.log10(a1 ** 2 / (2 * r_load) / 1e-3)


def sideband_dbc(t, v, f0, fm, t0, t1):
    """Worse of the two sidebands at f0 -+ fm against the carrier, in dBc."""
    c = abs(phasor(t, v, f0, t0, t1))
    lo = abs(phasor(t, v, f0 - fm, t0, t1))
    hi = abs(phasor(t, v, f0 + fm, t0, t1))
    if c <= 0:
        raise MeasError("no carrier")
    return 20 * math.log10(max(lo, hi, 1e-30) / c)


def s11_db(t, v, i, f0, t0, t1, z0=50.0):
    """Reflection at a port from its voltage and the current flowing into it."""
    a = phasor(t, (v + z0 * i) / 2, f0, t0, t1)
    b = phasor(t, (v - z0 * i) / 2, f0, t0, t1)
    if abs(a) <= 0:
        raise MeasError("no incident wave")
    return 20 * math.log10(max(abs(b), 1e-30) / abs(a))


def mean_power(t, v, i, t0, t1):
    """Average of v i over [t0, t1): power flowing into a port (i into it)."""
    grid, vv = _window(t, v, t0, t1)
    _, ii = _window(t, i, t0, t1)
    return float(np.mean(vv * ii))


def pae_pct(pout_w, pin_w, pdc_w):
    if pdc_w <= 0:
        raise MeasError(f"DC power {pdc_w:g} W is not positive")
    return 100.0 * (pout_w - pin_w) / pdc_w


# ---------------------------------------------------------------- time domain

def settle_time(t, v, t0, t1, tol, intended=None, off_tol=None):
    """Settling time of v within [t0, t1], counted from t0.

    The settled value is v at t1. The time is that of the last sample outside +-tol (relative)
    of it. If an intended value is given and the settled value lies more than off_tol (relative)
    from it, the result is the whole window, t1 - t0.
    """
    if t0 < t[0] - 1e-15 or t1 > t[-1] + 1e-15 or t1 <= t0:
        raise MeasError(f"window {t0:g}..{t1:g} s not inside the data {t[0]:g}..{t[-1]:g} s")
    sel = (t >= t0) & (t <= t1)
    if np.count_nonzero(sel) < 2:
        raise MeasError(f"fewer than two samples in {t0:g}..{t1:g} s")
    tt, vv = t[sel], v[sel]
    final = float(np.interp(t1, t, v))
    if intended is not None:
        if off_tol is None:
            raise MeasError("an intended value needs off_tol")
        if abs(final - intended) > off_tol * abs(intended):
            return t1 - t0
    band = tol * abs(final)
    if band <= 0:
        return t1 - t0
    outside = np.nonzero(np.abs(vv - final) > band)[0]
    if len(outside) == 0:
        return 0.0
    k = outside[-1]
    if k + 1 >= len(tt):
        return t1 - t0
    # crossing into the band between samples k and k+1
    d0, d1 = abs(vv[k] - final) - band, abs(vv[k + 1] - final) - band
    frac = d0 / (d0 - d1) if d0 != d1 else 1.0
    return float(tt[k] + frac * (tt[k + 1] - tt[k]) - t0)


def peak_abs(v):
    if len(v) == 0:
        raise MeasError("empty signal")
    return float(np.max(np.abs(v)))


def worst(values, larger_is_worse=True):
    """The worst of several figures."""
    vals = list(values)
    if not vals:
        raise MeasError("nothing to pick a worst from")
    return max(vals) if larger_is_worse else min(vals)


# ---------------------------------------------------------------- command line

def _windows(text):
    out = []
    for part in text.split(","):
        try:
            a, b = part.split(":")
            out.append((float(a), float(b)))
        except ValueError as exc:
            raise MeasError(f"window {part!r} is not T0:T1") from exc
    return out


def cmd_settle(args):
    data = read_wrdata(args.data)
    intended = read_values(args.intended)
    t = column(data, args.scale)
    results = []
    for name, target in intended.items():
        v = column(data, name)
        for t0, t1 in _windows(args.windows):
            results.append(settle_time(t, v, t0, t1, args.tol, target, args.off_tol))
    print(f"{args.name} = {worst(results) * 1e6:.4f}")


def cmd_pa(args):
    """Figures of the whole-PA bench from one window of the run."""
    data = read_wrdata(args.data)
    t = column(data, args.scale)
    t0, t1 = args.t0, args.t1
    vout = column(data, args.vout)
    pout_dbm = power_dbm(t, vout, args.f0, t0, t1, args.rload)
    pout_w = 1e-3 * 10 ** (pout_dbm / 10)
    vin, iin = column(data, args.vin), column(data, args.iin)
    pin_w = mean_power(t, vin, iin, t0, t1)
    pdc_w = 0.0
    for spec in args.supply:
        vname, iname = spec.split(":")
        pdc_w += mean_power(t, column(data, vname), column(data, iname), t0, t1)
    print(f"pout_dbm = {pout_dbm:.3f}")
    print(f"pin_dbm = {10 * math.log10(max(pin_w, 1e-30) / 1e-3):.3f}")
    print(f"pdc_mw = {pdc_w * 1e3:.3f}")
    print(f"pae_pct = {pae_pct(pout_w, pin_w, pdc_w):.3f}")
    print(f"s11_db = {s11_db(t, vin, iin, args.f0, t0, t1, args.z0):.3f}")
    if args.fm:
        print(f"sideband_dbc = {sideband_dbc(t, vout, args.f0, args.fm, t0, t1):.3f}")


def onoff_pout(t, v, f0, on, offs, r_load=50.0, isolation_db=30.0, failing=-99.0):
    """Pout in the on-window, or a failing value unless every off-window is isolation_db lower.

    Returns (pout_dbm as judged, on-window dBm, least isolation in dB)."""
    p_on = power_dbm(t, v, f0, on[0], on[1], r_load)
    iso = []
    for t0, t1 in offs:
        a = abs(phasor(t, v, f0, t0, t1))
        p_off = 10 * math.log10(max(a, 1e-15) ** 2 / (2 * r_load) / 1e-3)
        iso.append(p_on - p_off)
    least = worst(iso, larger_is_worse=False)
    return (p_on if least >= isolation_db else failing), p_on, least


def cmd_onoff(args):
    data = read_wrdata(args.data)
    t = column(data, args.scale)
    on = _windows(args.on)
    if len(on) != 1:
        raise MeasError("one on-window")
    judged, p_on, least = onoff_pout(t, column(data, args.vout), args.f0, on[0],
                                     _windows(args.off), args.rload, args.isolation)
    print(f"pout_on_window_dbm = {p_on:.3f}")
    print(f"off_isolation_db = {least:.2f}")
    print(f"pout_dbm = {judged:.3f}")


def cmd_peaks(args):
    """Peak |v(a) - v(b)| for named pairs: NAME=A-B or NAME=A (against ground)."""
    data = read_wrdata(args.data)
    t = column(data, args.scale)
    sel = (t >= args.t0) & (t <= (args.t1 if args.t1 is not None else t[-1]))
    if np.count_nonzero(sel) < 2:
        raise MeasError("fewer than two samples in the peak window")
    for spec in args.pair:
        name, expr = spec.split("=", 1)
        if "~" in expr:
            a, b = expr.split("~")
            v = column(data, a) - column(data, b)
        else:
            v = column(data, expr)
        print(f"{name} = {peak_abs(v[sel]):.4f}")


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = p.add_subparsers(dest="cmd", required=True)
    s = sub.add_parser("settle", help="settling time against the intended state")
    s.add_argument("--data", required=True)
    s.add_argument("--intended", required=True, help="file of NAME = value, one per signal")
    s.add_argument("--windows", required=True, help="T0:T1,T2:T3 in seconds")
    s.add_argument("--tol", type=float, default=0.01)
    s.add_argument("--off-tol", type=float, default=0.02)
    s.add_argument("--scale", default="time")
    s.add_argument("--name", default="settle_us")
    s.set_defaults(func=cmd_settle)
    a = sub.add_parser("pa", help="Pout, PAE, DC power, S11, sideband")
    a.add_argument("--data", required=True)
    a.add_argument("--scale", default="time")
    a.add_argument("--t0", type=float, required=True)
    a.add_argument("--t1", type=float, required=True)
    a.add_argument("--f0", type=float, default=2.4e9)
    a.add_argument("--fm", type=float, default=0.0, help="rail tone frequency, 0 for none")
    a.add_argument("--rload", type=float, default=50.0)
    a.add_argument("--z0", type=float, default=50.0)
    a.add_argument("--vout", required=True)
    a.add_argument("--vin", required=True)
    a.add_argument("--iin", required=True, help="current flowing into RFIN")
    a.add_argument("--supply", action="append", required=True,
                   help="V:I with I the current flowing out of the supply into the IP")
    a.set_defaults(func=cmd_pa)
    o = sub.add_parser("onoff", help="on-window Pout, failing unless EN low isolates 30 dB")
    o.add_argument("--data", required=True)
    o.add_argument("--scale", default="time")
    o.add_argument("--vout", required=True)
    o.add_argument("--on", required=True, help="T0:T1 of the on-window")
    o.add_argument("--off", required=True, help="T0:T1,T2:T3 of EN-low windows, before and after")
    o.add_argument("--f0", type=float, default=2.4e9)
    o.add_argument("--rload", type=float, default=50.0)
    o.add_argument("--isolation", type=float, default=30.0)
    o.set_defaults(func=cmd_onoff)
    k = sub.add_parser("peaks", help="peak |v| of named signals or differences")
    k.add_argument("--data", required=True)
    k.add_argument("--scale", default="time")
    k.add_argument("--t0", type=float, default=0.0)
    k.add_argument("--t1", type=float, default=None)
    k.add_argument("pair", nargs="+", help="NAME=A or NAME=A~B for |A - B|")
    k.set_defaults(func=cmd_peaks)
    args = p.parse_args(argv)
    try:
        args.func(args)
    except MeasError as exc:
        print(f"pameas: {exc}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
