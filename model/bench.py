"""The model's bench: block runs at signoff's corner, the fit, the whole PA, and the comparison.

Run by signoff as the command bench `model` (signoff/pa.toml), once for each corner, with the
corner's header and netlists in $SIGNOFF_HEADER and $SIGNOFF_NETLIST. It prints the model's
figures as `name = value` and writes its parameters, noise estimate, rail transfers and each
block run's time to model.json in $SIGNOFF_DIR. Exits non-zero when a run or a fit fails.

The noise figures and the sideband read VG2's noise and .ac transfer at the operating point,
where pa_boost's pump stands still: they are those of its unpumped leg, an estimate.

    python3 model/bench.py [--work DIR] [--temps -40,25,85]
"""
import argparse
import json
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
import pamodel  # noqa: E402

RAIL_LO, RAIL_HI = 1.62, 1.92
VG1_STEP = 0.02
VG2_STEP = 0.05
TONE_F, TONE_V = 20e6, 0.02


def levels_around(centre):
    """The corner's rail value and two more, spanning 1.62-1.92 V."""
    mid = centre if RAIL_LO < centre < RAIL_HI else 0.5 * (RAIL_LO + RAIL_HI)
    return [centre] + [v for v in (RAIL_LO, mid, RAIL_HI) if abs(v - centre) > 1e-6]


def whole_pa(runner):
    """benches/pa.sp as signoff runs it (rail tone included): Pout at f0 over 350-600 ns."""
    text = (blocks.ROOT / "benches" / "pa.sp").read_text()
    folder, _ = runner.run("whole_pa", text, {}, [])
    data = blocks.pameas.read_wrdata(folder / "pa.dat")
    t = blocks.pameas.column(data, "time")
    return blocks.pameas.power_dbm(t, blocks.pameas.column(data, "v(rfout)"), blocks.F0,
                                   350e-9, 600e-9)


def fit_corner(runner, corner, vdd, vddb, temp, ref_temps=()):
    """Block runs at one corner and the model fitted from them; returns (params, runs)."""
    vb_levels = levels_around(vddb)
    pa_levels = levels_around(vdd)
    ref_points = [blocks.ref_point(runner, f"b{v:.2f}", vdd, v, temp) for v in vb_levels]
    ref_c = ref_points[0]
    # the corner's own temperature is the centre point, run once
    ref_t = [ref_c if abs(t - temp) < 1e-6
             else blocks.ref_point(runner, f"t{t:+.0f}", vdd, vddb, t) for t in ref_temps]
    vdd_alt = vdd - 0.1 if vdd > 0.5 * (RAIL_LO + RAIL_HI) else vdd + 0.1
    ref_pa = blocks.ref_point(runner, f"pa{vdd_alt:.2f}", vdd_alt, vddb, temp)
    vg1, vg2 = ref_c["vg1"], ref_c["vg2"]
    r2 = (ref_pa["vg2"] - vg2) / (vdd_alt - vdd)
    stage_levels = [(v, vg1, vg2 + r2 * (v - vdd)) for v in pa_levels]
    stage_levels += [(vdd, vg1 + VG1_STEP, vg2), (vdd, vg1, vg2 + VG2_STEP)]
    stage = blocks.drive_run(runner, "stage", vddb, ref_c["i_dbias"], stage_levels)
    drive = [stage[0]]
    for point in ref_points[1:]:
        drive += blocks.drive_run(runner, f"vddb{point['vddb']:.2f}", point["vddb"],
                                  point["i_dbias"], [(vdd, vg1, vg2)])
    params = pamodel.fit(corner, temp, ref_points, ref_t, stage, drive, ref_pa)
    return params, {"ref": ref_points, "ref_temps": ref_t, "ref_pa": ref_pa, "stage": stage,
                    "drive": drive}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--work", default=os.environ.get("SIGNOFF_DIR"))
    ap.add_argument("--temps", default="-40,25,85",
                    help="temperatures of the reference's block runs (C)")
    args = ap.parse_args(argv)
    env = os.environ
    try:
        corner = env["SIGNOFF_CORNER"]
        vdd = float(env["SIGNOFF_VDD"])
        vddb = float(env["SIGNOFF_VDDB"])
        temp = float(env["SIGNOFF_TEMP"])
        header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    except (KeyError, ValueError) as exc:
        sys.exit(f"model: signoff's corner is not set ({exc})")
    if not args.work:
        sys.exit("model: no work folder (SIGNOFF_DIR or --work)")
    temps = [float(t) for t in args.temps.split(",") if t.strip()]
    try:
        runner = blocks.Runner(args.work, header, netlist)
        params, runs = fit_corner(runner, corner, vdd, vddb, temp, temps)
        noise = blocks.ref_noise(runner, vdd, vddb, temp)
        f_ac, h_b = blocks.ref_transfer(runner, vdd, vddb, temp, "vddb")
        _, h_pa = blocks.ref_transfer(runner, vdd, vddb, temp, "vddpa")
        p_tr = whole_pa(runner)
    except (blocks.BlockError, blocks.pameas.MeasError, pamodel.FitError) as exc:
        sys.exit(f"model: {exc}")

    p_model = pamodel.pout_dbm(params, vdd, vddb)
    pae = pamodel.pae_pct(params, vdd, vddb)
    # the rail tone of the pa bench through the model: VDDB's 20 mV at 20 MHz
    k = int(np.argmin(np.abs(f_ac - TONE_F)))
    if abs(f_ac[k] / TONE_F - 1) > 0.15:
        sys.exit(f"model: the .ac sweep has no point near {TONE_F:g} Hz")
    sb = pamodel.rail_sidebands(params, "vddb", TONE_F, TONE_V,
                                {n: h[k] for n, h in h_b.items()}, vdd, vddb)
    f_n, am, pm = pamodel.output_noise(params, vdd, vddb, noise)
    at_1m = int(np.argmin(np.abs(f_n - 1e6)))

    figures = {
        "pout_err_db": abs(p_model - p_tr),
        "pout_dbm": p_model,
        "pout_tr_dbm": p_tr,
        "pae_pct": pae,
        "load_line_slope": params.g,
        "knee_v": params.v_k,
        "drive_slope_db_per_db": params.s,
        "sideband_dbc": max(sb),
        "pm_noise_1mhz_dbc_hz": float(pm[at_1m]),
        "am_noise_1mhz_dbc_hz": float(am[at_1m]),
    }
    record = {"corner": corner, "vdd": vdd, "vddb": vddb, "temp": temp,
              "params": params.to_dict(), "runs": runs, "figures": figures,
              "run_seconds": runner.seconds,
              "noise": {"f": f_n.tolist(), "am_dbc_hz": am.tolist(), "pm_dbc_hz": pm.tolist(),
                        "densities": {n: s.tolist() for n, (_, s) in noise.items()}},
              "transfer": {"f": f_ac.tolist(),
                           "vddb": {n: [[z.real, z.imag] for z in h] for n, h in h_b.items()},
                           "vddpa": {n: [[z.real, z.imag] for z in h] for n, h in h_pa.items()}}}
    Path(args.work, "model.json").write_text(json.dumps(record, indent=1, default=float))
    for name, value in figures.items():
        if not math.isfinite(value):
            sys.exit(f"model: {name} is {value}")
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
