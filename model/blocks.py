"""Block runs that the model is fitted from, at the corner signoff sets.

Each run is a deck under model/decks/ (its circuit) with the corner's header and configured
netlists included ahead of it ($SIGNOFF_HEADER, $SIGNOFF_NETLIST), the levels that the cells
need (cells/pa_core.spice, cells/pa_top.spice), .param lines for its operating point and its
analyses. It runs in a folder of its own under the work folder, one ngspice thread. A run that
stops with an error, writes no data or leaves a measure unread raises BlockError: the model is
never fitted from a part of its runs.
"""
import json
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "meas"))
import pameas  # noqa: E402

F0 = 2.4e9
DECKS = ROOT / "model" / "decks"
SPICEINIT = """set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
set num_threads=1
"""
# a run's own report of a failure; "error" alone also appears in harmless kit messages
FATAL = re.compile(r"(^|\s)(error|fatal)[ :]|timestep too small|singular matrix|"
                   r"no such vector|could not find", re.IGNORECASE)


class BlockError(RuntimeError):
    pass


class Runner:
    """Writes and runs decks in work/<name>/, with the corner's header and netlist."""

    def __init__(self, work, header, netlist, ngspice="ngspice", timeout_s=1800):
        self.work = Path(work)
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.ngspice = ngspice
        self.timeout_s = timeout_s
        self.seconds = {}
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BlockError(f"missing {path}")

    def run(self, name, text, params, control):
        """Runs a deck's text (its first line the title) with params and analyses added."""
        folder = self.work / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(SPICEINIT)
        title, _, body = text.replace("$ROOT", str(ROOT)).partition("\n")
        lines = [title,
                 f".include {self.header}",
                 f".include {self.netlist}",
                 f".include {ROOT / 'cells' / 'pa_core.spice'}",
                 f".include {ROOT / 'cells' / 'pa_top.spice'}"]
        lines += [f".param {k}={v}" for k, v in params.items()]
        lines.append(body)
        if control:
            lines += [".control", "set num_threads=1", *control, ".endc", ".end", ""]
        deck = folder / f"{name}.sp"
        deck.write_text("\n".join(lines))
        start = time.monotonic()
        try:
            done = subprocess.run([self.ngspice, "-b", deck.name], cwd=folder, text=True,
                                  capture_output=True, timeout=self.timeout_s)
        except subprocess.TimeoutExpired as exc:
            raise BlockError(f"{name}: ngspice ran past {self.timeout_s} s") from exc
        self.seconds[name] = round(time.monotonic() - start, 2)
        log = done.stdout + done.stderr
        (folder / f"{name}.log").write_text(log)
        bad = [line for line in log.splitlines() if FATAL.search(line)]
        if done.returncode != 0 or bad:
            raise BlockError(f"{name}: ngspice exit {done.returncode}: "
                             + "; ".join(bad[:3]))
        return folder, log


def read_echo(log, name):
    """A value that a deck printed as 'name = number'."""
    m = re.search(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", log, re.MULTILINE)
    if not m:
        raise BlockError(f"the run printed no {name}")
    value = float(m.group(1))
    if not math.isfinite(value):
        raise BlockError(f"{name} is {value}")
    return value


# ---------------------------------------------------------------- the reference

# The window holds 8 periods of the pump's clock. From the deck's .ic, VG2 is within 0.25 mV of
# its level by 0.75 us at ss_cold with VDDPA 0.1 V off the corner's (64 mV away at the start).
REF_STOP_US, REF_FROM_US = 1.0, 0.75
CLOCK_PERIOD_NS = 31.25


def ref_point(runner, tag, vdd, vddb, temp):
    """pa_ref's and pa_boost's outputs at one point: VG1, VG2, DBIAS's current and their own
    supply currents, means over a window of the pump running (a pump has no operating point:
    the run starts from .ic near its pumped level)."""
    window = f"from={REF_FROM_US}u to={REF_STOP_US}u"
    control = [f"option temp={temp}", f"tran 0.5n {REF_STOP_US}u",
               f"meas tran vg1 avg v(xcore.vg1) {window}",
               f"meas tran vg2 avg v(xcore.vg2) {window}",
               f"meas tran bias_ok avg v(bias_ok) {window}",
               f"meas tran i_dbias avg i(VAM) {window}",
               f"meas tran i_core_b avg i(VBC) {window}",
               f"meas tran i_core_pa avg i(VPAC) {window}",
               "let i_ref_b = -i_core_b - i_dbias",
               "let i_ref_pa = -i_core_pa",
               'echo "vg1 = $&vg1"', 'echo "vg2 = $&vg2"',
               'echo "bias_ok = $&bias_ok"',
               'echo "i_dbias = $&i_dbias"', 'echo "i_ref_b = $&i_ref_b"',
               'echo "i_ref_pa = $&i_ref_pa"']
    _, log = runner.run(f"ref_{tag}", (DECKS / "ref.cir").read_text(),
                        {"vdd": vdd, "vddb": vddb, "ac_b": 0, "ac_pa": 0}, control)
    point = {k: read_echo(log, k) for k in ("vg1", "vg2", "bias_ok", "i_dbias", "i_ref_b",
                                            "i_ref_pa")}
    if point["vg1"] < 0.3 or point["bias_ok"] < vddb / 2 or point["i_dbias"] <= 0:
        raise BlockError(f"ref_{tag}: the reference is not in its on state "
                         f"(VG1 {point['vg1']:.3f} V, BIAS_OK {point['bias_ok']:.2f} V)")
    point.update(vdd=vdd, vddb=vddb, temp=temp)
    return point


# ---------------------------------------------------------------- the drive and the stage

SETTLE_NS = 300.0
WINDOW_NS = 20.0     # 48 carrier periods
STEP_NS = 2.0
WAIT_NS = 40.0       # after a step: feed L/R and G1's bias (~10 ns) settle


def schedule(levels):
    """PWL text and windows for a list of (vddpa, vg1, vg2) levels held in turn.

    The first level is held for SETTLE_NS before its window, each later one for WAIT_NS after a
    STEP_NS ramp. Returns (pa_pwl, vg1_pwl, vg2_pwl, windows in s, stop time in s)."""
    t = 0.0
    pts = {0: [], 1: [], 2: []}
    windows = []
    for n, level in enumerate(levels):
        hold = SETTLE_NS if n == 0 else WAIT_NS
        if n > 0:
            t += STEP_NS
        for i in range(3):
            pts[i].append((t, level[i]))
        t += hold
        windows.append((t * 1e-9, (t + WINDOW_NS) * 1e-9))
        t += WINDOW_NS
        for i in range(3):
            pts[i].append((t, level[i]))
    text = [" ".join(f"{a:g}n {v:.6g}" for a, v in pts[i]) for i in range(3)]
    return text[0], text[1], text[2], windows, t * 1e-9


def drive_run(runner, tag, vddb, idbias, levels):
    """The drive and stage run through the levels; figures in each window."""
    pa_pwl, vg1_pwl, vg2_pwl, windows, stop = schedule(levels)
    text = (DECKS / "drive.cir").read_text()
    text = (text.replace("{pa_pwl}", pa_pwl).replace("{vg1_pwl}", vg1_pwl)
            .replace("{vg2_pwl}", vg2_pwl))
    control = [f"tran 1p {stop:.6g} 0 8p",
               "let ipa = -i(VPA)", "let ib = -i(VB)", "let iin = i(VIN)",
               "set wr_singlescale", "set wr_vecnames",
               "wrdata drive.dat v(rfout) v(rf_src) v(rfin) iin v(vddpa) ipa v(vddb) ib "
               "v(xpc.g1) v(drv) v(vdr) v(vg1) v(vg2)"]
    folder, _ = runner.run(f"drive_{tag}", text, {"vddb": vddb, "idbias": f"{idbias:.6g}"},
                           control)
    return measure_drive(folder / "drive.dat", windows, levels, vddb)


def measure_drive(path, windows, levels, vddb):
    """Per window: RFOUT's and G1's fundamental (phase against the source's EMF), Pout, the
    drive's input power, both rails' DC power and VDR."""
    if not Path(path).is_file():
        raise BlockError(f"no data {path}")
    data = pameas.read_wrdata(path)
    t = pameas.column(data, "time")
    col = {name: pameas.column(data, name) for name in
           ("v(rfout)", "v(rf_src)", "v(rfin)", "iin", "v(vddpa)", "ipa", "v(vddb)", "ib",
            "v(xpc.g1)", "v(drv)", "v(vdr)")}
    points = []
    for (t0, t1), level in zip(windows, levels):
        ref = pameas.phasor(t, col["v(rf_src)"], F0, t0, t1)
        out = pameas.phasor(t, col["v(rfout)"], F0, t0, t1) / ref * abs(ref)
        g1 = pameas.phasor(t, col["v(xpc.g1)"], F0, t0, t1) / ref * abs(ref)
        p_pa = pameas.mean_power(t, col["v(vddpa)"], col["ipa"], t0, t1)
        p_b = pameas.mean_power(t, col["v(vddb)"], col["ib"], t0, t1)
        p_in = pameas.mean_power(t, col["v(rfin)"], col["iin"], t0, t1)
        grid, vdr = pameas._window(t, col["v(vdr)"], t0, t1)
        grid, vpa = pameas._window(t, col["v(vddpa)"], t0, t1)
        points.append({
            "vddpa": float(np.mean(vpa)), "vddpa_set": level[0], "vg1": level[1],
            "vg2": level[2], "vddb": vddb,
            "out_v": abs(out), "out_deg": math.degrees(np.angle(out)),
            "g1_v": abs(g1), "g1_deg": math.degrees(np.angle(g1)),
            "pout_dbm": 10 * math.log10(abs(out) ** 2 / 100 / 1e-3),
            "p_vddpa_w": p_pa, "p_vddb_w": p_b, "p_in_w": p_in,
            "vdr": float(np.mean(vdr)),
        })
    return points


def dump(path, obj):
    Path(path).write_text(json.dumps(obj, indent=1))


# ---------------------------------------------------------------- noise and rail transfer

NOISE_NODES = {"vg1": "v(xcore.vg1)", "vg2": "v(xcore.vg2)", "vdr": "v(vdr)"}


def ref_noise(runner, vdd, vddb, temp, f_lo=1e3, f_hi=10e6):
    """.noise densities (V^2/Hz) of VG1, VG2 and VDR at the bias point, default solver.

    The operating point holds the pump still, so VG2's density is that of its unpumped leg
    (VG2 ~1.3 V and no current in the replica at tt, against ~2.2 V pumped): an estimate.
    Returns {node: (f, S)}. Refuses a density that is negative or not finite (the kit's fully-on
    nfet_g5v0d10v5 gives negative thermal noise)."""
    out = {}
    for node, probe in NOISE_NODES.items():
        control = [f"option temp={temp}", "op",
                   f"noise {probe} VB dec 10 {f_lo:g} {f_hi:g}",
                   "setplot noise1",
                   "let s_out = onoise_spectrum * onoise_spectrum",
                   "set wr_singlescale", "set wr_vecnames",
                   f"wrdata noise_{node}.dat s_out"]
        folder, _ = runner.run(f"noise_{node}", (DECKS / "ref.cir").read_text(),
                               {"vdd": vdd, "vddb": vddb, "ac_b": 0, "ac_pa": 0}, control)
        data = pameas.read_wrdata(folder / f"noise_{node}.dat")
        f = pameas.column(data, "frequency")
        s = pameas.column(data, "s_out")
        if np.any(~np.isfinite(s)) or np.any(s <= 0):
            raise BlockError(f"noise of {node}: a density is not positive and finite")
        out[node] = (f, s)
    return out


def ref_transfer(runner, vdd, vddb, temp, rail, f_lo=1e4, f_hi=1e8):
    """Complex gain from a rail (vddb or vddpa) to VDR, VG1 and VG2 over frequency (.ac).

    Like the noise, VG2's transfer is read at the unpumped operating point: an estimate."""
    ac = {"vddb": (1, 0), "vddpa": (0, 1)}[rail]
    control = [f"option temp={temp}", "op", f"ac dec 10 {f_lo:g} {f_hi:g}",
               "set wr_singlescale", "set wr_vecnames",
               f"wrdata ac_{rail}.dat v(vdr) v(xcore.vg1) v(xcore.vg2)"]
    folder, _ = runner.run(f"ac_{rail}", (DECKS / "ref.cir").read_text(),
                           {"vdd": vdd, "vddb": vddb, "ac_b": ac[0], "ac_pa": ac[1]}, control)
    data = pameas.read_wrdata(folder / f"ac_{rail}.dat")
    f = pameas.column(data, "frequency")
    return f, {"vdr": pameas._complex_column(data, "v(vdr)"),
               "vg1": pameas._complex_column(data, "v(xcore.vg1)"),
               "vg2": pameas._complex_column(data, "v(xcore.vg2)")}
