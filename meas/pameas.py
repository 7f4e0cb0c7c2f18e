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
  AM/PM         of a carrier v at f0 under a rail tone r at fm: with C, U, L the phasors of v at
                f0, f0 + fm, f0 - fm and R that of r at fm, the amplitude's modulation
                M = U/C + conj(L/C) and the phase's B = -j (U/C - conj(L/C)); per volt of the
                rail, k = 8.686 |M/R| dB/V and p = |B/R| rad/V, each signed by its part in phase
                with the rail; the delay's sensitivity is -p / (2 pi f0); a sideband is at most
                (p + k/8.686) |R| / 2 of the carrier
  rejection     20 log10 of the rail's over the node's amplitude at fm; over an .ac band, the
                least such figure at any frequency and node
  ring-down     after a step: d = v - final (final the mean of the window's last tenth); the
                first peak d1 is the largest |d|; the ring ratio is the largest deviation of the
                opposite sign after it over |d1| (0 if under 1%); settling is to 10% of |d1|
  device stress the largest |Vgs|, |Vgd|, |Vds| over the listed devices and the window
  loop gain     T such that the closed loop is 1 / (1 + T) (negative feedback: T > 0 at DC);
                phase margin PM = 180 - |phase(T)| at |T| = 1, phase wrapped to -180..180, the
                least over every unity crossing (180 if |T| never crosses 1); peak margin
                -20 log10 max|T| over the sweep; encirclements of -1, twice the turns of
                1 + T over the sweep (T real at both ends), 0 for a stable loop whose open
                loop is stable
  drain         P(f0) into the load at D is Re(V1 conj(I1)) / 2 with I the current from D into
                the load; drain efficiency is that over VDDPA's DC power; M2's loss is the mean
                of (v_D - v_X) i_D and M1's with node X's that of v_X i_D, i_D = -I (the wire
                capacitance's current at D is left out)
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
            header = fh.readline()
            while header and not header.strip():
                header = fh.readline()
            names = header.split()
            if not names:
                raise MeasError(f"{path}: empty file")
            try:
                float(names[0])
                raise MeasError(f"{path}: no header line of vector names (set wr_vecnames)")
            except ValueError:
                pass
            try:
                data = np.loadtxt(fh, ndmin=2)
            except ValueError as exc:
                raise MeasError(f"{path}: unparsed data: {exc}") from exc
    except OSError as exc:
        raise MeasError(f"cannot read {path}: {exc}") from exc
    if data.shape[0] < 2:
        raise MeasError(f"{path}: fewer than two data rows")
    if data.shape[1] != len(names):
        raise MeasError(f"{path}: {data.shape[1]} columns, header has {len(names)}")
    if not np.all(np.isfinite(data)):
        raise MeasError(f"{path}: a value is not finite")
    # ngspice writes a complex vector (an .ac plot) as two columns under the same name, its real
    # then its imaginary part; the scale (frequency) is written once, real. Any other repeated
    # name (e.g. a scale written again for each vector without wr_singlescale) is an error.
    out = {}
    k = 0
    while k < len(names):
        name = names[k]
        if name in out:
            raise MeasError(f"{path}: column {name!r} appears again at column {k + 1}")
        if k + 1 < len(names) and names[k + 1] == name:
            if k == 0:
                raise MeasError(f"{path}: the scale {name} is complex")
            out[name] = data[:, k] + 1j * data[:, k + 1]
            k += 2
        else:
            out[name] = data[:, k]
            k += 1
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


def am_pm(t, v, rail, f0, fm, t0, t1):
    """Amplitude and phase modulation of the carrier v by a rail tone at fm, per volt of the rail.

    Returns a dict: f0_v (carrier amplitude), amp_db_per_v, phase_deg_per_v, dtau_ps_per_v,
    sens_per_v (p + k/8.686 in 1/V), sb_pm_dbc and sb_am_dbc (the sideband that the phase or
    the amplitude part alone gives)."""
    c = phasor(t, v, f0, t0, t1)
    if abs(c) <= 0:
        raise MeasError("no carrier")
    r = phasor(t, rail, fm, t0, t1)
    if abs(r) < 1e-6:
        raise MeasError(f"no tone on the rail ({abs(r):.3g} V at {fm:g} Hz)")
    u = phasor(t, v, f0 + fm, t0, t1) / c
    lo = phasor(t, v, f0 - fm, t0, t1) / c
    m = u + np.conj(lo)
    b = -1j * (u - np.conj(lo))
    k_rel = m / r
    p_rel = b / r
    k = abs(k_rel) * (1.0 if k_rel.real >= 0 else -1.0)
    p = abs(p_rel) * (1.0 if p_rel.real >= 0 else -1.0)
    return {
        "f0_v": abs(c),
        "amp_db_per_v": 20 * math.log10(math.e) * k,
        "phase_deg_per_v": math.degrees(p),
        "dtau_ps_per_v": -p / (2 * math.pi * f0) * 1e12,
        "sens_per_v": abs(k_rel) + abs(p_rel),
        "sb_pm_dbc": 20 * math.log10(max(abs(b) / 2, 1e-30)),
        "sb_am_dbc": 20 * math.log10(max(abs(m) / 2, 1e-30)),
    }


def rejection_db(t, rail, node, fm, t0, t1):
    """How far a node lies under the rail's tone at fm, in dB."""
    a_rail = abs(phasor(t, rail, fm, t0, t1))
    a_node = abs(phasor(t, node, fm, t0, t1))
    if a_rail < 1e-6:
        raise MeasError(f"no tone on the rail ({a_rail:.3g} V at {fm:g} Hz)")
    return 20 * math.log10(a_rail / max(a_node, 1e-30))


def ac_rejection_db(f, rail, nodes, f_lo, f_hi):
    """Least rejection of a rail over [f_lo, f_hi] at any of the nodes (an .ac sweep):
    -20 log10 max |node / rail|."""
    f = np.asarray(f, dtype=float)
    sel = (f >= f_lo) & (f <= f_hi)
    if np.count_nonzero(sel) < 2:
        raise MeasError(f"fewer than two frequencies in {f_lo:g}..{f_hi:g} Hz")
    rail = np.asarray(rail, dtype=complex)[sel]
    if np.any(np.abs(rail) <= 0):
        raise MeasError("the rail carries no signal at some frequency")
    gains = [worst(np.abs(np.asarray(n, dtype=complex)[sel] / rail)) for n in nodes]
    return -20 * math.log10(max(worst(gains), 1e-30))


def drain_figures(t, vd, i_load, vx, pdc_w, pout_w, f0, t0, t1):
    """Drain-side figures at D: P(f0) into the load, drain efficiency, the loss split (W)."""
    p_d = 0.5 * (phasor(t, vd, f0, t0, t1) * np.conj(phasor(t, i_load, f0, t0, t1))).real
    if p_d <= 0:
        raise MeasError(f"no power at f0 flows from D into the load ({p_d:g} W)")
    if pdc_w <= 0 or pout_w <= 0:
        raise MeasError("DC power and output power must be positive")
    i_d = -np.asarray(i_load)
    return {
        "p_d_f0_mw": 1e3 * p_d,
        "drain_eff_pct": 100.0 * p_d / pdc_w,
        "loss_network_db": 10 * math.log10(p_d / pout_w),
        "loss_m2_mw": 1e3 * mean_power(t, np.asarray(vd) - np.asarray(vx), i_d, t0, t1),
        "loss_m1x_mw": 1e3 * mean_power(t, vx, i_d, t0, t1),
    }


def coil_loss_w(t, v_a, v_b, i, t0, t1):
    """Power that a coil's series resistance takes: the mean of (v_a - v_b) i over the window,
    v_a and v_b the resistor's ends and i the current from a to b."""
    p = mean_power(t, np.asarray(v_a) - np.asarray(v_b), i, t0, t1)
    scale = mean_power(t, np.abs(np.asarray(v_a) - np.asarray(v_b)), np.abs(i), t0, t1)
    if p < -1e-3 * max(scale, 1e-30):
        raise MeasError(f"a resistor gives power ({p:g} W): current against its voltage")
    return max(p, 0.0)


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


def _smooth(t, v, t0, t1, span):
    """v on a uniform grid over [t0, t1), averaged over a running window of span seconds."""
    grid, vv = _window(t, v, t0, t1)
    if span and span > 0:
        n = max(1, int(round(span / (grid[1] - grid[0]))))
        if n >= len(vv):
            raise MeasError(f"the smoothing span {span:g} s is not shorter than the window")
        kern = np.ones(n) / n
        vv = np.convolve(vv, kern, mode="same")
        # the ends see a part of the kernel only: keep the part where it is whole
        half = n // 2
        grid, vv = grid[half:len(grid) - half], vv[half:len(vv) - half]
    return grid, vv


def ringdown(t, v, t0, t1, smooth=0.0):
    """Ring-down after a step at t0: (ring ratio, settling time in s to 10% of the first peak,
    first peak's deviation in V)."""
    grid, vv = _smooth(t, v, t0, t1, smooth)
    tail = vv[int(0.9 * len(vv)):]
    final = float(np.mean(tail))
    d = vv - final
    k1 = int(np.argmax(np.abs(d)))
    d1 = float(d[k1])
    if d1 == 0:
        raise MeasError("the signal does not move after the step")
    if np.ptp(tail) > 0.2 * abs(d1):
        raise MeasError("the signal has not settled in the window's last tenth")
    after = -np.sign(d1) * d[k1:]
    ratio = max(0.0, float(np.max(after))) / abs(d1)
    if ratio < 0.01:
        ratio = 0.0
    out = np.nonzero(np.abs(d) > 0.1 * abs(d1))[0]
    settle = float(grid[out[-1]] - t0)
    return ratio, settle, d1


def device_stress(data, devices, t0=None, t1=None, scale="time"):
    """Largest |Vgs|, |Vgd|, |Vds| over devices NAME -> (drain, gate, source) columns.

    Returns (value, device name, pair). A node named 0 is ground; a node without a column of
    its own name is looked up as v(NODE)."""
    t = column(data, scale)
    lo = t[0] if t0 is None else t0
    hi = t[-1] if t1 is None else t1
    sel = (t >= lo) & (t <= hi)
    if np.count_nonzero(sel) < 2:
        raise MeasError("fewer than two samples in the stress window")

    def node(name):
        if name == "0":
            return np.zeros(np.count_nonzero(sel))
        if name in data:
            return data[name][sel]
        return column(data, f"v({name})")[sel]

    if not devices:
        raise MeasError("no devices to read")
    best = None
    for dev, (dn, gn, sn) in devices.items():
        vd, vg, vs = node(dn), node(gn), node(sn)
        for pair, v in (("vgs", vg - vs), ("vgd", vg - vd), ("vds", vd - vs)):
            pk = peak_abs(v)
            if best is None or pk > best[0]:
                best = (pk, dev, pair)
    return best


def worst(values, larger_is_worse=True):
    """The worst of several figures."""
    vals = list(values)
    if not vals:
        raise MeasError("nothing to pick a worst from")
    return max(vals) if larger_is_worse else min(vals)


# ---------------------------------------------------------------- loop gain

def loop_gain_injection(z11, z21, z12, z22, g):
    """Loop gain T of a loop broken inside a resistor body of conductance g, nothing cut.

    Port 1 is the body's inner node (x, e.g. rb of a kit res_high_po), port 2 the body's loop end
    (y, e.g. IN). zij is the voltage at port i with 1 A AC injected at port j (two .ac runs); the
    2x2 impedance matrix of the whole circuit. Its inverse less the body's admittance
    g [[1, -1], [-1, 1]] is the rest N of the circuit, and Middlebrook's ratios at the body's y end
    follow from N and g:
      voltage injection, 1 V in series, y at v_b + 1 with v_b the body's end:
        (N11 + g) v_x + (N12 - g) v_b = -N12
        (N21 - g) v_x + (N22 + g) v_b = -N22,       Tv = -v_b / (v_b + 1)
      current injection, 1 A into y (y at 1 V after scaling), i_x into N at y, i_b into the body:
        v_x = (g - N12) / (N11 + g),  i_x = N21 v_x + N22,  i_b = g (1 - v_x),  Ti = i_b / i_x
      T = (Tv Ti - 1) / (Tv + Ti + 2)   (exact for a linear circuit)
    T is the loop gain with the closed loop 1 / (1 + T) (negative feedback: T > 0 at DC).
    """
    z11, z21, z12, z22 = (np.asarray(z, dtype=complex) for z in (z11, z21, z12, z22))
    g = np.asarray(g, dtype=float)
    if np.any(g <= 0):
        raise MeasError("the body conductance is not positive")
    det = z11 * z22 - z12 * z21
    if np.any(det == 0):
        raise MeasError("the injection runs give a singular impedance matrix")
    n11 = z22 / det - g
    n12 = -z12 / det + g
    n21 = -z21 / det + g
    n22 = z11 / det - g
    den = (n11 + g) * (n22 + g) - (n12 - g) * (n21 - g)
    vb = (-n22 * (n11 + g) + (n21 - g) * n12) / den
    tv = -vb / (vb + 1)
    vx = (g - n12) / (n11 + g)
    ix = n21 * vx + n22
    ib = g * (1 - vx)
    ti = ib / ix
    t = (tv * ti - 1) / (tv + ti + 2)
    if not np.all(np.isfinite(t)):
        raise MeasError("the injection algebra gives a loop gain that is not finite")
    return t


def unity_crossings(f, t):
    """Every crossing of |T| through 1: a list of (frequency, phase margin in degrees).

    Between two samples the crossing lies where |T| (linear between them) is 1; the phase,
    unwrapped along the sweep, is interpolated at the same fraction and then wrapped to
    -180..180; PM = 180 - |phase|. A sample exactly at 1 counts once, as the end of its step.
    """
    f = np.asarray(f, dtype=float)
    t = np.asarray(t, dtype=complex)
    if len(f) != len(t) or len(f) < 2:
        raise MeasError("a loop gain needs at least two frequencies")
    if np.any(np.diff(f) <= 0):
        raise MeasError("the frequencies are not strictly ascending")
    m = np.abs(t)
    ph = np.degrees(np.unwrap(np.angle(t)))
    above = m > 1.0
    out = []
    for k in np.nonzero(above[1:] != above[:-1])[0]:
        m0, m1 = m[k], m[k + 1]
        frac = (1.0 - m0) / (m1 - m0)
        pc = ph[k] + frac * (ph[k + 1] - ph[k])
        pw = pc - 360.0 * math.floor(pc / 360.0 + 0.5)
        fc = f[k] + frac * (f[k + 1] - f[k])
        out.append((float(fc), 180.0 - abs(pw)))
    return out


def phase_margin(f, t):
    """(least phase margin over every unity crossing of |T|, number of crossings).

    180 when |T| never crosses 1 in the sweep. A sweep that ends with |T| >= 1 has not seen the
    loop's last crossing and is an error."""
    cross = unity_crossings(f, t)
    if abs(t[-1]) >= 1.0:
        raise MeasError(f"|T| = {abs(t[-1]):.4g} at the top of the sweep ({f[-1]:g} Hz): "
                        "the last unity crossing lies beyond it")
    if not cross:
        return 180.0, 0
    return worst([pm for _, pm in cross], larger_is_worse=False), len(cross)


def peak_margin_db(t):
    """-20 log10 of the peak |T| over the samples given."""
    m = np.abs(np.asarray(t, dtype=complex))
    if len(m) == 0:
        raise MeasError("empty loop gain")
    peak = worst(m)
    if peak <= 0:
        raise MeasError("the loop gain is zero everywhere")
    return -20.0 * math.log10(peak)


def encirclements(t):
    """Net encirclements of -1 by T over the whole Nyquist contour (both signs of frequency),
    counter-clockwise positive: twice the turns of 1 + T along the sweep. T must be real at the
    sweep's ends (the count is then a whole number), or the sweep is too short."""
    t = np.asarray(t, dtype=complex)
    if len(t) < 2:
        raise MeasError("a loop gain needs at least two frequencies")
    ang = np.unwrap(np.angle(1.0 + t))
    turns = 2.0 * (ang[-1] - ang[0]) / (2 * math.pi)
    if abs(turns - round(turns)) > 0.1:
        raise MeasError(f"1 + T is not real at the sweep's ends ({turns:.3f} turns counted "
                        "with the mirror): widen the sweep")
    return int(round(turns))


def _complex_column(data, name):
    """A complex vector: written by ngspice as NAME NAME (real, imaginary), or as re_NAME im_NAME."""
    if name in data:
        v = data[name]
        if not np.iscomplexobj(v):
            raise MeasError(f"column {name!r} is real: write the complex vector itself "
                            "(ngspice writes its real and imaginary parts under its name)")
        return v
    if f"re_{name}" in data and f"im_{name}" in data:
        re, im = data[f"re_{name}"], data[f"im_{name}"]
        if np.iscomplexobj(re) or np.iscomplexobj(im):
            raise MeasError(f"re_{name} and im_{name} must be real columns")
        return re + 1j * im
    raise MeasError(f"no complex column {name!r} (nor re_{name}, im_{name}); "
                    f"columns are {sorted(data)}")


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
    for spec in args.require or []:
        name, least = spec.split(">=", 1) if ">=" in spec else (spec, None)
        if least is None or name not in intended:
            raise MeasError(f"--require {spec!r}: not NAME>=VALUE of the intended file")
        if intended[name] < float(least):
            raise MeasError(f"the intended state is not the on state ({name} < {least})")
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
    if args.fspur:
        spurs = [sideband_dbc(t, vout, args.f0, f, t0, t1) for f in args.fspur]
        print(f"spur_dbc = {worst(spurs):.3f}")
    if args.rail:
        if not args.fm:
            raise MeasError("--rail needs --fm")
        split = am_pm(t, vout, column(data, args.rail), args.f0, args.fm, t0, t1)
        print(f"sideband_pm_dbc = {split['sb_pm_dbc']:.3f}")
        print(f"sideband_am_dbc = {split['sb_am_dbc']:.3f}")
        print(f"out_phase_deg_per_v = {split['phase_deg_per_v']:.4f}")
        print(f"out_amp_db_per_v = {split['amp_db_per_v']:.4f}")
        print(f"out_sens_per_v = {split['sens_per_v']:.4f}")
    if args.drain:
        if not (args.iload and args.vx and args.drain_supply):
            raise MeasError("--drain needs --iload, --vx and --drain-supply")
        i_load = sum(column(data, name) for name in args.iload)
        vname, iname = args.drain_supply.split(":")
        pdc_pa = mean_power(t, column(data, vname), column(data, iname), t0, t1)
        vd = column(data, args.drain)
        figs = drain_figures(t, vd, i_load, column(data, args.vx), pdc_pa, pout_w,
                             args.f0, t0, t1)
        for name, val in figs.items():
            print(f"{name} = {val:.3f}")
        print(f"vd_f0_v = {abs(phasor(t, vd, args.f0, t0, t1)):.4f}")
        if args.gate:
            a_d = phasor(t, vd, args.f0, t0, t1)
            a_g = phasor(t, column(data, args.gate), args.f0, t0, t1)
            print(f"d_g1_angle_deg = {abs(math.degrees(np.angle(a_d / a_g))):.2f}")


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


def cmd_coils(args):
    """Each coil's series-resistance loss and their sum, in mW."""
    data = read_wrdata(args.data)
    t = column(data, args.scale)
    total = 0.0
    for spec in args.coil:
        name, rest = spec.split("=", 1)
        ends, current = rest.rsplit(":", 1)
        va, vb = ends.split("~")
        p = coil_loss_w(t, column(data, va), column(data, vb), column(data, current), args.t0, args.t1)
        total += p
        print(f"loss_{name}_mw = {p * 1e3:.3f}")
    print(f"loss_coils_mw = {total * 1e3:.3f}")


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
    for spec in args.idle or []:
        name, col = spec.split("=", 1)
        i = column(data, col)
        means = []
        for t0, t1 in _windows(args.off):
            grid, ii = _window(t, i, t0, t1)
            means.append(float(np.mean(ii)))
        print(f"{name} = {worst(means) * 1e6:.3f}")


def cmd_peaks(args):
    """Peak |v(a) - v(b)| for named pairs: NAME=A-B or NAME=A (against ground)."""
    data = read_wrdata(args.data)
    t = column(data, args.scale)
    sel = (t >= args.t0) & (t <= (args.t1 if args.t1 is not None else t[-1]))
    if np.count_nonzero(sel) < 2:
        raise MeasError("fewer than two samples in the peak window")
    peaks = {}
    for spec in args.pair:
        if "=" not in spec:
            raise MeasError(f"{spec!r} is not NAME=A or NAME=A~B")
        name, expr = spec.split("=", 1)
        if "~" in expr:
            a, b = expr.split("~")
            v = column(data, a) - column(data, b)
        else:
            v = column(data, expr)
        peaks.setdefault(name, []).append(peak_abs(v[sel]))
    for name, vals in peaks.items():
        print(f"{name} = {worst(vals):.4f}")


def cmd_loop(args):
    """Loop figures from an .ac wrdata file: T itself, or the two injection runs (--inject)."""
    if not (args.pm or args.margin or args.nyquist):
        raise MeasError("choose --pm, --margin or --nyquist")
    data = read_wrdata(args.data)
    f = column(data, args.scale)
    if np.iscomplexobj(f) or np.any(f <= 0):
        raise MeasError(f"the scale {args.scale} is not positive real frequencies")
    if args.inject:
        z = [_complex_column(data, n) for n in ("z11", "z21", "z12", "z22")]
        rbody = column(data, "rbody")
        if np.iscomplexobj(rbody) or np.any(rbody <= 0) or np.ptp(rbody) > 1e-12 * abs(rbody[0]):
            raise MeasError("column rbody is not one positive resistance")
        t = loop_gain_injection(*z, 1.0 / float(rbody[0]))
    else:
        t = _complex_column(data, args.t)
    if args.pm:
        pm_deg, ncross = phase_margin(f, t)
        print(f"pm_deg = {pm_deg:.4f}")
        print(f"ncross = {ncross}")
    if args.margin:
        print(f"margin_db = {peak_margin_db(t):.4f}")
    if args.nyquist:
        print(f"encirclements = {encirclements(t)}")


def cmd_ampm(args):
    data = read_wrdata(args.data)
    t = column(data, args.scale)
    figs = am_pm(t, column(data, args.sig), column(data, args.rail), args.f0, args.fm,
                 args.t0, args.t1)
    for name in ("f0_v", "amp_db_per_v", "phase_deg_per_v", "dtau_ps_per_v", "sens_per_v"):
        print(f"{args.prefix}_{name} = {figs[name]:.4f}")


def cmd_reject(args):
    data = read_wrdata(args.data)
    t = column(data, args.scale)
    val = rejection_db(t, column(data, args.rail), column(data, args.node), args.fm,
                       args.t0, args.t1)
    print(f"{args.name} = {val:.3f}")


def cmd_ringdown(args):
    data = read_wrdata(args.data)
    t = column(data, args.scale)
    ratio, settle, d1 = ringdown(t, column(data, args.sig), args.t0, args.t1, args.smooth)
    print(f"{args.prefix}_ring_ratio = {ratio:.4f}")
    print(f"{args.prefix}_settle_ns = {settle * 1e9:.3f}")
    print(f"{args.prefix}_dev_mv = {d1 * 1e3:.3f}")


def cmd_stress(args):
    data = read_wrdata(args.data)
    devices = {}
    for spec in args.device:
        try:
            name, nodes = spec.split("=", 1)
            dn, gn, sn = nodes.split(",")
        except ValueError as exc:
            raise MeasError(f"{spec!r} is not NAME=D,G,S") from exc
        if name in devices:
            raise MeasError(f"device {name} is listed twice")
        devices[name] = (dn, gn, sn)
    val, dev, pair = device_stress(data, devices, args.t0, args.t1, args.scale)
    print(f"{args.name} = {val:.4f}")
    print(f"{args.name} is {pair} of {dev}")


def cmd_level(args):
    data = read_wrdata(args.data)
    t = column(data, args.scale)
    for spec in args.pair:
        if "=" not in spec:
            raise MeasError(f"{spec!r} is not NAME=COLUMN")
        name, col = spec.split("=", 1)
        grid, vv = _window(t, column(data, col), args.t0, args.t1)
        print(f"{name} = {float(np.mean(vv)):.6g}")


def rise_over(t, v, ref, after):
    """How far v rises in the window after (t0, t1) over its peak in the window ref: a
    negative figure means it stayed under."""
    sel_ref = (t >= ref[0]) & (t <= ref[1])
    sel_after = (t >= after[0]) & (t <= after[1])
    if np.count_nonzero(sel_ref) < 2 or np.count_nonzero(sel_after) < 2:
        raise MeasError(f"fewer than two samples in {ref} or {after}")
    return float(np.max(v[sel_after]) - np.max(v[sel_ref]))


def first_fall(t, v, level, t0, t1):
    """Time from t0 until v first falls through level inside [t0, t1] (interpolated); the
    whole window, t1 - t0, if it never does. v must start above level."""
    sel = (t >= t0) & (t <= t1)
    if np.count_nonzero(sel) < 2:
        raise MeasError(f"fewer than two samples in {t0:g}..{t1:g} s")
    tt, vv = t[sel], v[sel]
    if vv[0] <= level:
        raise MeasError(f"the signal is already at or under {level:g} at {t0:g} s")
    below = np.nonzero(vv <= level)[0]
    if below.size == 0:
        return t1 - t0
    k = below[0]
    ta = tt[k - 1] + (level - vv[k - 1]) * (tt[k] - tt[k - 1]) / (vv[k] - vv[k - 1])
    return float(ta - t0)


def cmd_rise(args):
    data = read_wrdata(args.data)
    t = column(data, args.scale)
    ref = [float(x) for x in args.ref.split(":")]
    after = [float(x) for x in args.after.split(":")]
    val = rise_over(t, column(data, args.sig), ref, after)
    print(f"{args.name} = {val * 1e3:.3f}")


def cmd_fall(args):
    data = read_wrdata(args.data)
    t = column(data, args.scale)
    val = first_fall(t, column(data, args.sig), args.level, args.t0, args.t1)
    print(f"{args.name} = {val * 1e6:.4f}")


def cmd_acreject(args):
    data = read_wrdata(args.data)
    f = column(data, args.scale)
    if np.iscomplexobj(f):
        raise MeasError(f"the scale {args.scale} is complex")
    nodes = [_complex_column(data, n) for n in args.node]
    val = ac_rejection_db(f, _complex_column(data, args.rail), nodes, args.f_lo, args.f_hi)
    print(f"{args.name} = {val:.3f}")


def main(argv=None):
    # @FILE reads arguments from FILE, one a line (long device lists of a stress figure)
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0], fromfile_prefix_chars="@")
    sub = p.add_subparsers(dest="cmd", required=True)
    s = sub.add_parser("settle", help="settling time against the intended state")
    s.add_argument("--data", required=True)
    s.add_argument("--intended", required=True, help="file of NAME = value, one per signal")
    s.add_argument("--windows", required=True, help="T0:T1,T2:T3 in seconds")
    s.add_argument("--tol", type=float, default=0.01)
    s.add_argument("--off-tol", type=float, default=0.02)
    s.add_argument("--scale", default="time")
    s.add_argument("--name", default="settle_us")
    s.add_argument("--require", action="append", default=None,
                   help="NAME>=VALUE: a value of the intended file that shows the on state")
    s.set_defaults(func=cmd_settle)
    a = sub.add_parser("pa", help="Pout, PAE, DC power, S11, sideband")
    a.add_argument("--data", required=True)
    a.add_argument("--scale", default="time")
    a.add_argument("--t0", type=float, required=True)
    a.add_argument("--t1", type=float, required=True)
    a.add_argument("--f0", type=float, default=2.4e9)
    a.add_argument("--fm", type=float, default=0.0, help="rail tone frequency, 0 for none")
    a.add_argument("--fspur", type=float, action="append", default=None,
                   help="offset of a spur from the carrier, such as a clock's (given again for more)")
    a.add_argument("--rload", type=float, default=50.0)
    a.add_argument("--z0", type=float, default=50.0)
    a.add_argument("--vout", required=True)
    a.add_argument("--vin", required=True)
    a.add_argument("--iin", required=True, help="current flowing into RFIN")
    a.add_argument("--supply", action="append", required=True,
                   help="V:I with I the current flowing out of the supply into the IP")
    a.add_argument("--rail", default=None, help="the toned rail: the sideband's AM/PM split")
    a.add_argument("--drain", default=None, help="v(D): drain efficiency and loss split")
    a.add_argument("--iload", action="append", default=None,
                   help="a current from D into the load (given again to add branches)")
    a.add_argument("--vx", default=None, help="v(X), the cascode node")
    a.add_argument("--gate", default=None, help="v(G1): D's fundamental against G1's")
    a.add_argument("--drain-supply", default=None, help="V:I of VDDPA")
    a.set_defaults(func=cmd_pa)
    c = sub.add_parser("coils", help="loss in each coil's series resistance")
    c.add_argument("--data", required=True)
    c.add_argument("--scale", default="time")
    c.add_argument("--t0", type=float, required=True)
    c.add_argument("--t1", type=float, required=True)
    c.add_argument("coil", nargs="+", help="NAME=V(A)~V(B):I, I the current from A to B")
    c.set_defaults(func=cmd_coils)
    o = sub.add_parser("onoff", help="on-window Pout, failing unless EN low isolates 30 dB")
    o.add_argument("--data", required=True)
    o.add_argument("--scale", default="time")
    o.add_argument("--vout", required=True)
    o.add_argument("--on", required=True, help="T0:T1 of the on-window")
    o.add_argument("--off", required=True, help="T0:T1,T2:T3 of EN-low windows, before and after")
    o.add_argument("--f0", type=float, default=2.4e9)
    o.add_argument("--rload", type=float, default=50.0)
    o.add_argument("--isolation", type=float, default=30.0)
    o.add_argument("--idle", action="append", default=None,
                   help="NAME=COLUMN: a supply current's mean over the EN-low windows (uA)")
    o.set_defaults(func=cmd_onoff)
    k = sub.add_parser("peaks", help="peak |v| of named signals or differences")
    k.add_argument("--data", required=True)
    k.add_argument("--scale", default="time")
    k.add_argument("--t0", type=float, default=0.0)
    k.add_argument("--t1", type=float, default=None)
    k.add_argument("pair", nargs="+", help="NAME=A or NAME=A~B for |A - B|")
    k.set_defaults(func=cmd_peaks)
    lp = sub.add_parser("loop", help="phase margin and peak-gain margin of a loop gain T (.ac)")
    lp.add_argument("--data", required=True)
    lp.add_argument("--scale", default="frequency")
    lp.add_argument("--t", default="t", help="complex column of T (or re_T and im_T)")
    lp.add_argument("--inject", action="store_true",
                    help="T from injection runs: complex z11 z21 z12 z22 and column rbody")
    lp.add_argument("--pm", action="store_true", help="pm_deg and ncross")
    lp.add_argument("--margin", action="store_true", help="margin_db = -20 log10 max|T|")
    lp.add_argument("--nyquist", action="store_true", help="encirclements of -1 by T")
    lp.set_defaults(func=cmd_loop)
    m = sub.add_parser("ampm", help="amplitude and phase of a carrier against a rail tone")
    m.add_argument("--data", required=True)
    m.add_argument("--scale", default="time")
    m.add_argument("--t0", type=float, required=True)
    m.add_argument("--t1", type=float, required=True)
    m.add_argument("--f0", type=float, default=2.4e9)
    m.add_argument("--fm", type=float, required=True)
    m.add_argument("--sig", required=True)
    m.add_argument("--rail", required=True)
    m.add_argument("--prefix", required=True)
    m.set_defaults(func=cmd_ampm)
    r = sub.add_parser("reject", help="a node's rejection of a rail tone")
    r.add_argument("--data", required=True)
    r.add_argument("--scale", default="time")
    r.add_argument("--t0", type=float, required=True)
    r.add_argument("--t1", type=float, required=True)
    r.add_argument("--fm", type=float, required=True)
    r.add_argument("--rail", required=True)
    r.add_argument("--node", required=True)
    r.add_argument("--name", required=True)
    r.set_defaults(func=cmd_reject)
    g = sub.add_parser("ringdown", help="ring ratio and settling after a step")
    g.add_argument("--data", required=True)
    g.add_argument("--scale", default="time")
    g.add_argument("--t0", type=float, required=True, help="the step's time")
    g.add_argument("--t1", type=float, required=True)
    g.add_argument("--sig", required=True)
    g.add_argument("--prefix", required=True)
    g.add_argument("--smooth", type=float, default=0.0, help="running mean over this span (s)")
    g.set_defaults(func=cmd_ringdown)
    st = sub.add_parser("stress", help="largest terminal voltage over a list of devices")
    st.add_argument("--data", required=True)
    st.add_argument("--scale", default="time")
    st.add_argument("--t0", type=float, default=None)
    st.add_argument("--t1", type=float, default=None)
    st.add_argument("--name", required=True)
    st.add_argument("device", nargs="+", help="NAME=D,G,S (columns, or v(NODE); 0 is ground)")
    st.set_defaults(func=cmd_stress)
    ar = sub.add_parser("acreject", help="least rejection of a rail at nodes over an .ac band")
    ar.add_argument("--data", required=True)
    ar.add_argument("--scale", default="frequency")
    ar.add_argument("--rail", required=True)
    ar.add_argument("--node", action="append", required=True)
    ar.add_argument("--f-lo", type=float, default=0.0)
    ar.add_argument("--f-hi", type=float, default=float("inf"))
    ar.add_argument("--name", required=True)
    ar.set_defaults(func=cmd_acreject)
    lv = sub.add_parser("level", help="mean of columns over a window")
    lv.add_argument("--data", required=True)
    lv.add_argument("--scale", default="time")
    lv.add_argument("--t0", type=float, required=True)
    lv.add_argument("--t1", type=float, required=True)
    lv.add_argument("pair", nargs="+", help="NAME=COLUMN")
    lv.set_defaults(func=cmd_level)
    ri = sub.add_parser("rise", help="a signal's peak after an event over its peak before, mV")
    ri.add_argument("--data", required=True)
    ri.add_argument("--scale", default="time")
    ri.add_argument("--sig", required=True)
    ri.add_argument("--ref", required=True, help="T0:T1 of the window before")
    ri.add_argument("--after", required=True, help="T0:T1 of the window after")
    ri.add_argument("--name", required=True)
    ri.set_defaults(func=cmd_rise)
    fa = sub.add_parser("fall", help="time until a signal first falls through a level, us")
    fa.add_argument("--data", required=True)
    fa.add_argument("--scale", default="time")
    fa.add_argument("--sig", required=True)
    fa.add_argument("--level", type=float, required=True)
    fa.add_argument("--t0", type=float, required=True)
    fa.add_argument("--t1", type=float, required=True)
    fa.add_argument("--name", required=True)
    fa.set_defaults(func=cmd_fall)
    args = p.parse_args(argv)
    try:
        args.func(args)
    except MeasError as exc:
        print(f"pameas: {exc}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
