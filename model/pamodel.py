"""Model of the PA's output at f0 against VDDPA, VDDB and temperature.

The output's complex amplitude is built from the three blocks that set it:

    drain:      V_out = g (VDDPA - V_k) (a_g1 / a_g1c)^s exp(b1 dVG1 + b2 dVG2)
                phase = phi_g1 + theta_0 + theta_pa dVDDPA + theta_a ln(a_g1 / a_g1c)
                        + theta_1 dVG1 + theta_2 dVG2
    drive:      a_g1, phi_g1 and VDR against VDDB (the chain runs from VDR = f(VDDB))
    bias:       VG1 = vg1_c + k1b dVDDB + k1t dT,  VG2 = vg2_0 + r2 VDDPA + dVG2

where g and V_k are the drain's load line (its slope and knee, the output's fundamental
against the drain supply), a_g1 the fundamental at M1's gate, s the output's log-slope against
it (dB per dB of drive), and b1, b2, theta_1, theta_2 the stage's response to its two bias
gates. Pout = V_out^2 / (2 R_L). The DC power is fitted alike: I_pa = (j0 + j1 dVDDPA)
(a_g1 / a_g1c)^si exp(c1 dVG1), the pre-driver's VDDB power linear in VDDB, and the
reference's own currents from its block run. Every parameter is fitted from block runs at one
corner (model/blocks.py); a model at other temperatures interpolates between fits.
"""
import math
from dataclasses import dataclass, field, asdict

import numpy as np

R_LOAD = 50.0
DB_PER_NEPER = 20 / math.log(10)


class FitError(ValueError):
    pass


def _finite(*values):
    for v in values:
        if not np.all(np.isfinite(v)):
            raise FitError(f"non-finite value in a block run: {v}")


def fit_line(x, y):
    """Least-squares y = a + b x; returns (a, b, largest residual)."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    _finite(x, y)
    if len(x) < 2 or len(x) != len(y):
        raise FitError(f"a line needs two or more points of x and y ({len(x)}, {len(y)})")
    if np.ptp(x) <= 0:
        raise FitError("the points do not spread in x")
    b, a = np.polyfit(x, y, 1)
    return float(a), float(b), float(np.max(np.abs(a + b * x - y)))


def fit_load_line(vddpa, v_out):
    """V_out = g (VDDPA - V_k): slope g and knee V_k, and the largest residual in volts."""
    a, g, resid = fit_line(vddpa, v_out)
    if g <= 0:
        raise FitError(f"the output falls as VDDPA rises (slope {g:.3g})")
    return g, -a / g, resid


def unwrap_deg(deg, centre):
    """Phases in degrees brought within +-180 of centre."""
    return [centre + ((d - centre + 180.0) % 360.0) - 180.0 for d in deg]


@dataclass
class Params:
    """One corner's fitted parameters (volts, amperes, watts, radians; temperatures in C)."""
    corner: str
    temp: float
    vddpa_c: float
    vddb_c: float
    # drain
    g: float
    v_k: float
    s: float
    b1: float
    b2: float
    theta_0: float
    theta_pa: float
    theta_a: float
    theta_1: float
    theta_2: float
    j0: float
    j1: float
    si: float
    c1: float
    # drive
    a_g1c: float
    a_g1_b: float          # d a_g1 / d VDDB
    phi_g1c: float
    phi_g1_b: float        # d phi_g1 / d VDDB
    vdr_c: float
    vdr_b: float           # d VDR / d VDDB
    p_drv_c: float
    p_drv_b: float
    p_in: float
    # bias
    vg1_c: float
    k1b: float
    k1t: float
    vg2_0: float           # VG2's law against VDDPA: the pump's leg stands on VXT, 0.35 VDDPA
    r2: float
    p_ref_b: float         # reference's and pump's own VDDB current (A)
    p_ref_pa: float        # their VDDPA current: the VXT divider and the pump (A)
    residuals: dict = field(default_factory=dict)

    def to_dict(self):
        return asdict(self)


def fit(corner, temp, ref_points, ref_temps, stage, drive, ref_pa=None):
    """Parameters from block runs.

    ref_points: pa_ref at several VDDB, the corner's temperature; ref_temps: at the corner's
    VDDB and several temperatures (may be empty: k1t = 0); ref_pa: one more at another VDDPA,
    which gives VG2's slope against VDDPA. stage: the drive run's windows at the
    corner's VDDB, in order: centre, two more VDDPA levels, VG1 stepped, VG2 stepped. drive: the
    windows at the corner's VDDPA and the other VDDB levels, the centre included."""
    if len(stage) != 5:
        raise FitError(f"the stage run needs 5 windows, has {len(stage)}")
    if len(drive) < 3:
        raise FitError(f"the drive needs 3 or more VDDB levels, has {len(drive)}")
    centre, lo, hi, v1, v2 = stage
    for p in stage + drive:
        _finite(*[p[k] for k in ("out_v", "out_deg", "g1_v", "g1_deg", "vddpa", "vddb")])
        if p["out_v"] <= 0 or p["g1_v"] <= 0:
            raise FitError("a block run shows no carrier")
    res = {}

    # load line at the corner's VDDB (VG2 follows VDDPA as the pump's leg does)
    trio = [centre, lo, hi]
    g, v_k, res["load_line_v"] = fit_load_line([p["vddpa"] for p in trio],
                                               [p["out_v"] for p in trio])
    vddpa_c = centre["vddpa"]
    ph = unwrap_deg([p["out_deg"] - p["g1_deg"] for p in trio], centre["out_deg"] - centre["g1_deg"])
    theta_0, theta_pa, res["stage_phase_deg"] = fit_line([p["vddpa"] - vddpa_c for p in trio], ph)
    j0, j1, _ = fit_line([p["vddpa"] - vddpa_c for p in trio],
                         [p["p_vddpa_w"] / p["vddpa"] for p in trio])

    # bias gates, one step each
    d1 = v1["vg1"] - centre["vg1"]
    d2 = v2["vg2"] - centre["vg2"]
    if abs(d1) < 1e-4 or abs(d2) < 1e-4:
        raise FitError("the bias steps are missing from the stage run")
    b1 = math.log(v1["out_v"] / centre["out_v"]) / d1
    b2 = math.log(v2["out_v"] / centre["out_v"]) / d2
    t1 = unwrap_deg([v1["out_deg"] - v1["g1_deg"]], centre["out_deg"] - centre["g1_deg"])[0]
    t2 = unwrap_deg([v2["out_deg"] - v2["g1_deg"]], centre["out_deg"] - centre["g1_deg"])[0]
    theta_1 = math.radians(t1 - (centre["out_deg"] - centre["g1_deg"])) / d1
    theta_2 = math.radians(t2 - (centre["out_deg"] - centre["g1_deg"])) / d2
    c1 = math.log((v1["p_vddpa_w"] / v1["vddpa"]) / (centre["p_vddpa_w"] / centre["vddpa"])) / d1

    # drive against VDDB, at the corner's VDDPA
    vddb_c = centre["vddb"]
    xb = [p["vddb"] - vddb_c for p in drive]
    a0, a_g1_b, res["drive_amp_v"] = fit_line(xb, [p["g1_v"] for p in drive])
    phis = unwrap_deg([p["g1_deg"] for p in drive], centre["g1_deg"])
    phi0, phi_b, res["drive_phase_deg"] = fit_line(xb, phis)
    vdr0, vdr_b, _ = fit_line(xb, [p["vdr"] for p in drive])
    pd0, pd_b, _ = fit_line(xb, [p["p_vddb_w"] for p in drive])
    a_g1c = centre["g1_v"]
    # the output's log-slope against the drive, from the same runs: only DRV reaches the stage
    ln_a = [math.log(p["g1_v"] / a_g1c) for p in drive]
    if np.ptp(ln_a) < 1e-4:
        raise FitError("VDDB moves G1's amplitude too little to fit the drive's slope")
    _, s, res["drive_slope_db"] = fit_line(ln_a, [math.log(p["out_v"] / centre["out_v"])
                                                   for p in drive])
    _, si, _ = fit_line(ln_a, [math.log(p["p_vddpa_w"] / centre["p_vddpa_w"]) for p in drive])
    st = unwrap_deg([p["out_deg"] - p["g1_deg"] for p in drive], theta_0)
    _, theta_a_deg, _ = fit_line(ln_a, st)
    theta_a = math.radians(theta_a_deg)

    # bias from the reference
    vb = [p["vddb"] for p in ref_points]
    vg1_0, k1b, _ = fit_line([v - vddb_c for v in vb], [p["vg1"] for p in ref_points])
    if ref_temps:
        _, k1t, _ = fit_line([p["temp"] - temp for p in ref_temps], [p["vg1"] for p in ref_temps])
    else:
        k1t = 0.0
    ref_c = min(ref_points, key=lambda p: abs(p["vddb"] - vddb_c))
    if ref_pa is None or abs(ref_pa["vdd"] - ref_c["vdd"]) < 1e-3:
        raise FitError("VG2's slope needs a reference run at a second VDDPA")
    _finite(ref_pa["vg2"], ref_c["vg2"])
    r2 = (ref_pa["vg2"] - ref_c["vg2"]) / (ref_pa["vdd"] - ref_c["vdd"])
    vg2_0 = ref_c["vg2"] - r2 * ref_c["vdd"]

    return Params(
        corner=corner, temp=temp, vddpa_c=vddpa_c, vddb_c=vddb_c,
        g=g, v_k=v_k, s=s, b1=b1, b2=b2, theta_0=math.radians(theta_0),
        theta_pa=math.radians(theta_pa), theta_a=theta_a, theta_1=theta_1, theta_2=theta_2,
        j0=j0, j1=j1, si=si, c1=c1,
        a_g1c=a_g1c, a_g1_b=a_g1_b, phi_g1c=math.radians(phi0), phi_g1_b=math.radians(phi_b),
        vdr_c=vdr0, vdr_b=vdr_b, p_drv_c=pd0, p_drv_b=pd_b, p_in=centre["p_in_w"],
        vg1_c=centre["vg1"], k1b=k1b, k1t=k1t, vg2_0=vg2_0, r2=r2,
        p_ref_b=ref_c["i_ref_b"], p_ref_pa=ref_c["i_ref_pa"], residuals=res)


# ---------------------------------------------------------------- evaluation

def bias(p, vddpa, vddb, temp, d_vg1=0.0, d_vg2=0.0):
    """VG1 and VG2 that the reference gives."""
    vg1 = p.vg1_c + p.k1b * (vddb - p.vddb_c) + p.k1t * (temp - p.temp) + d_vg1
    vg2 = p.vg2_0 + p.r2 * vddpa + d_vg2
    return vg1, vg2


def drive(p, vddb=None, vdr=None):
    """G1's fundamental (amplitude V, phase rad) from VDDB, or from VDR directly."""
    if vdr is not None:
        db = (vdr - p.vdr_c) / p.vdr_b
    else:
        db = vddb - p.vddb_c
    return p.a_g1c + p.a_g1_b * db, p.phi_g1c + p.phi_g1_b * db


def output(p, vddpa, vddb, temp=None, d_vg1=0.0, d_vg2=0.0, vdr=None):
    """The output's fundamental at RFOUT as a complex amplitude (V), phase against the source."""
    temp = p.temp if temp is None else temp
    vg1, vg2 = bias(p, vddpa, vddb, temp, d_vg1, d_vg2)
    a_g1, phi_g1 = drive(p, vddb, vdr)
    if a_g1 <= 0 or vddpa <= p.v_k:
        return 0j
    dv1 = vg1 - p.vg1_c
    dv2 = vg2 - (p.vg2_0 + p.r2 * vddpa)
    ln_a = math.log(a_g1 / p.a_g1c)
    amp = p.g * (vddpa - p.v_k) * math.exp(p.s * ln_a + p.b1 * dv1 + p.b2 * dv2)
    phase = (phi_g1 + p.theta_0 + p.theta_pa * (vddpa - p.vddpa_c) + p.theta_a * ln_a
             + p.theta_1 * dv1 + p.theta_2 * dv2)
    return amp * complex(math.cos(phase), math.sin(phase))


def pout_dbm(p, vddpa, vddb, temp=None, **kw):
    v = abs(output(p, vddpa, vddb, temp, **kw))
    if v <= 0:
        return -math.inf
    return 10 * math.log10(v ** 2 / (2 * R_LOAD) / 1e-3)


def pdc_w(p, vddpa, vddb, temp=None):
    """DC power of both rails: the stage, the pre-driver, and the reference."""
    temp = p.temp if temp is None else temp
    vg1, _ = bias(p, vddpa, vddb, temp)
    a_g1, _ = drive(p, vddb)
    i_pa = ((p.j0 + p.j1 * (vddpa - p.vddpa_c)) * (a_g1 / p.a_g1c) ** p.si
            * math.exp(p.c1 * (vg1 - p.vg1_c)))
    p_drv = p.p_drv_c + p.p_drv_b * (vddb - p.vddb_c)
    return vddpa * i_pa + p_drv + vddb * p.p_ref_b + vddpa * p.p_ref_pa


def pae_pct(p, vddpa, vddb, temp=None):
    pout = 10 ** (pout_dbm(p, vddpa, vddb, temp) / 10) * 1e-3
    return 100 * (pout - p.p_in) / pdc_w(p, vddpa, vddb, temp)


def sensitivities(p, vddpa, vddb):
    """d ln|V_out| and d phase (rad) per volt of VG1, VG2, VDR and VDDPA, by small steps."""
    base = output(p, vddpa, vddb)
    h = 1e-3
    moved = {
        "vg1": output(p, vddpa, vddb, d_vg1=h),
        "vg2": output(p, vddpa, vddb, d_vg2=h),
        "vdr": output(p, vddpa, vddb, vdr=drive_vdr(p, vddb) + h),
        "vddpa": output(p, vddpa + h, vddb),
    }
    return {k: (math.log(abs(v) / abs(base)) / h, np.angle(v / base) / h)
            for k, v in moved.items()}


def drive_vdr(p, vddb):
    return p.vdr_c + p.vdr_b * (vddb - p.vddb_c)


# ---------------------------------------------------------------- noise (an estimate)

def output_noise(p, vddpa, vddb, densities):
    """AM and PM noise of the output from the bias and rail noise densities.

    densities: {node: (f, S in V^2/Hz)} for vg1, vg2 and vdr, from .noise. Each node moves the
    output's log-amplitude and phase by its sensitivity; the nodes' noises are independent.
    Returns f, AM noise and PM noise in dBc/Hz (single sideband, S/2). This is an estimate:
    ngspice has no periodic noise analysis and its devices are silent in transient, so the
    densities come from .noise at the operating point and the sensitivities are quasi-static.
    VG2's density there is its unpumped leg's, as the operating point holds the pump still."""
    sens = sensitivities(p, vddpa, vddb)
    f = None
    s_am = s_pm = 0.0
    for node, (fn, sn) in densities.items():
        fn = np.asarray(fn, dtype=float)
        sn = np.asarray(sn, dtype=float)
        if np.any(~np.isfinite(sn)) or np.any(sn < 0):
            raise FitError(f"the noise density of {node} is negative or not finite")
        if f is None:
            f = fn
        elif len(fn) != len(f) or np.any(np.abs(fn - f) > 1e-6 * f):
            raise FitError("the noise runs are on different frequencies")
        k, ph = sens[node]
        s_am = s_am + k ** 2 * sn
        s_pm = s_pm + ph ** 2 * sn
    if f is None:
        raise FitError("no noise density given")
    return f, 10 * np.log10(np.maximum(s_am / 2, 1e-300)), 10 * np.log10(np.maximum(s_pm / 2, 1e-300))


# ---------------------------------------------------------------- rail sidebands

def rail_sidebands(p, rail, fm, amp, transfer, vddpa, vddb, samples=64):
    """Sidebands at f0 -+ fm from a tone of amplitude amp (V) on a rail, quasi-static.

    transfer: {node: complex gain from the rail to the node at fm} for the nodes that the rail
    reaches (vdr, vg1, vg2, and the rail itself as "vddpa" where it feeds the drain). Over one
    period of the tone the nodes move as amp |H| cos(w t + arg H); the model's output follows
    them and the spectrum of its complex envelope gives the two sidebands. Returns (lower, upper)
    in dBc."""
    if rail not in ("vddb", "vddpa"):
        raise FitError(f"unknown rail {rail}")
    wt = 2 * math.pi * np.arange(samples) / samples
    env = np.empty(samples, dtype=complex)
    vdr0 = drive_vdr(p, vddb)
    for n, x in enumerate(wt):
        move = {k: (amp * h * np.exp(1j * x)).real for k, h in transfer.items()}
        vpa = vddpa + move.get("vddpa", 0.0)
        env[n] = output(p, vpa, vddb, d_vg1=move.get("vg1", 0.0),
                        d_vg2=move.get("vg2", 0.0) - p.r2 * move.get("vddpa", 0.0),
                        vdr=vdr0 + move.get("vdr", 0.0))
    spec = np.fft.fft(env) / samples
    carrier = abs(spec[0])
    if carrier <= 0:
        raise FitError("no carrier")
    return (20 * math.log10(max(abs(spec[-1]), 1e-30) / carrier),
            20 * math.log10(max(abs(spec[1]), 1e-30) / carrier))
