"""The model's fit and evaluation against synthetic block runs with known answers."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import bench  # noqa: E402
import blocks  # noqa: E402
import pamodel  # noqa: E402

# a stage with a known load line, drive slope and bias response
G, VK, S = 0.98, 0.31, 1.6
B1, B2 = 4.0, 0.5
TH0, THPA, TH1 = math.radians(-40), math.radians(-8), math.radians(30)   # per volt
A_C, A_B = 0.72, 0.25          # G1 amplitude and its slope against VDDB (V/V)
PHI_C, PHI_B = math.radians(175), math.radians(-12)                       # rad, rad/V
VDR_B = 0.875


# VG2's law against VDDPA: the pump's leg, a replica's Vgs over VXT (0.35 VDDPA) and RL's drop
VG2_0, R2 = 0.95, 0.65


def law(vddpa):
    return VG2_0 + R2 * vddpa


def point(vddpa, vddb, vg1=0.67, vg2=None, vddb_c=1.8, vddpa_c=1.8):
    vg2 = law(vddpa) if vg2 is None else vg2
    a = A_C + A_B * (vddb - vddb_c)
    out = (G * (vddpa - VK) * (a / A_C) ** S * math.exp(B1 * (vg1 - 0.67)
                                                        + B2 * (vg2 - law(vddpa))))
    phi_g1 = PHI_C + PHI_B * (vddb - vddb_c)
    out_ph = phi_g1 + TH0 + THPA * (vddpa - vddpa_c) + TH1 * (vg1 - 0.67)
    return {"vddpa": vddpa, "vddb": vddb, "vg1": vg1, "vg2": vg2,
            "out_v": out, "out_deg": math.degrees(out_ph),
            "g1_v": a, "g1_deg": math.degrees(phi_g1),
            "p_vddpa_w": vddpa * 0.025 * (a / A_C), "p_vddb_w": 0.015 + 0.01 * (vddb - vddb_c),
            "p_in_w": 1e-3, "vdr": VDR_B * vddb}


def ref_point(vddb, temp=25.0, vdd=1.8):
    return {"vddb": vddb, "vdd": vdd, "temp": temp, "vg1": 0.67 + 0.002 * (vddb - 1.8)
            - 4e-4 * (temp - 25), "vg2": law(vdd), "i_ref_b": 1e-4, "i_ref_pa": 1.9e-3,
            "i_dbias": 2e-5, "bias_ok": vddb}


def runs(order=(0, 1, 2)):
    trio = [point(1.8, 1.8), point(1.62, 1.8), point(1.92, 1.8)]
    stage = [trio[i] for i in order] + [point(1.8, 1.8, vg1=0.69), point(1.8, 1.8, vg2=law(1.8) + 0.05)]
    drive = [point(1.8, 1.8), point(1.62, 1.8 - 0.18 + 0.0), point(1.8, 1.92)]
    drive[1] = point(1.8, 1.62)
    refs = [ref_point(v) for v in (1.8, 1.62, 1.92)]
    temps = [ref_point(1.8, t) for t in (-40, 25, 85)]
    return refs, temps, stage, drive, ref_point(1.8, vdd=1.7)


def test_load_line_known_answer_either_order():
    v = [1.62, 1.8, 1.92]
    out = [G * (x - VK) for x in v]
    for order in ([0, 1, 2], [2, 0, 1]):
        g, vk, resid = pamodel.fit_load_line([v[i] for i in order], [out[i] for i in order])
        assert g == pytest.approx(G, rel=1e-9)
        assert vk == pytest.approx(VK, abs=1e-9)
        assert resid < 1e-12


def test_load_line_refuses_falling_or_flat():
    with pytest.raises(pamodel.FitError):
        pamodel.fit_load_line([1.62, 1.8, 1.92], [1.5, 1.4, 1.3])
    with pytest.raises(pamodel.FitError):
        pamodel.fit_load_line([1.8, 1.8, 1.8], [1.4, 1.4, 1.4])


def test_fit_recovers_known_stage_drive_and_bias():
    refs, temps, stage, drive, ref_pa = runs()
    p = pamodel.fit("tt", 25.0, refs, temps, stage, drive, ref_pa)
    assert p.g == pytest.approx(G * (1 - 0.0), rel=1e-6)
    assert p.v_k == pytest.approx(VK, abs=1e-6)
    assert p.s == pytest.approx(S, rel=1e-3)
    assert p.b1 == pytest.approx(B1, rel=1e-6)
    assert p.b2 == pytest.approx(B2, rel=1e-6)
    # the known phase slopes, signs included
    assert p.phi_g1_b == pytest.approx(PHI_B, rel=1e-6)
    assert p.theta_pa == pytest.approx(THPA, rel=1e-6)
    assert p.theta_1 == pytest.approx(TH1, rel=1e-3)
    assert p.k1t == pytest.approx(-4e-4, rel=1e-6)
    assert p.r2 == pytest.approx(R2, rel=1e-6) and p.vg2_0 == pytest.approx(VG2_0, rel=1e-6)
    assert p.vdr_b == pytest.approx(VDR_B, rel=1e-9)
    # the model gives back a point that was not the centre, with the reference's VG1 at that
    # VDDB (0.002 V/V higher), which the drive run held at the centre's
    q = point(1.62, 1.92, vg1=0.67 + 0.002 * 0.12)
    assert pamodel.pout_dbm(p, 1.62, 1.92) == pytest.approx(
        10 * math.log10(q["out_v"] ** 2 / 100 / 1e-3), abs=1e-3)
    z = pamodel.output(p, 1.62, 1.92)
    assert math.degrees(np.angle(z)) == pytest.approx(
        (q["out_deg"] + 180) % 360 - 180, abs=1e-3)


def test_fit_does_not_depend_on_the_order_of_the_vddpa_levels():
    a = pamodel.fit("tt", 25.0, *runs((0, 1, 2)))
    b = pamodel.fit("tt", 25.0, *runs((0, 2, 1)))
    assert a.g == pytest.approx(b.g) and a.v_k == pytest.approx(b.v_k)


def test_fit_refuses_garbled_or_missing_runs():
    refs, temps, stage, drive, ref_pa = runs()
    with pytest.raises(pamodel.FitError):
        pamodel.fit("tt", 25.0, refs, temps, stage, drive)
    with pytest.raises(pamodel.FitError):
        pamodel.fit("tt", 25.0, refs, temps, stage, drive, ref_point(1.8))
    bad = [dict(p) for p in stage]
    bad[1]["out_v"] = float("nan")
    with pytest.raises(pamodel.FitError):
        pamodel.fit("tt", 25.0, refs, temps, bad, drive, ref_pa)
    with pytest.raises(pamodel.FitError):
        pamodel.fit("tt", 25.0, refs, temps, stage[:4], drive, ref_pa)
    missing = [dict(p) for p in drive]
    del missing[2]["g1_deg"]
    with pytest.raises(KeyError):
        pamodel.fit("tt", 25.0, refs, temps, stage, missing, ref_pa)
    flat = [dict(p) for p in drive]
    for p in flat:
        p["g1_v"] = A_C
    with pytest.raises(pamodel.FitError):
        pamodel.fit("tt", 25.0, refs, temps, stage, flat, ref_pa)
    dead = [dict(p) for p in drive]
    dead[1]["out_v"] = 0.0
    with pytest.raises(pamodel.FitError):
        pamodel.fit("tt", 25.0, refs, temps, stage, dead, ref_pa)


def test_rail_sideband_of_a_known_phase_and_amplitude_slope():
    p = pamodel.fit("tt", 25.0, *runs())
    # VDR moves by 10 mV peak: the phase moves PHI_B / VDR_B rad per volt of VDR, the amplitude
    # S * A_B / A_C / VDR_B per volt (relative). Driven by one node, the two are in phase, so
    # each sideband is sqrt(m^2 + p^2) / 2 (they add in one sideband only in quadrature).
    a = 0.01
    lo, hi = pamodel.rail_sidebands(p, "vddb", 20e6, a, {"vdr": 1.0 + 0j}, 1.8, 1.8,
                                    samples=256)
    ph = abs(PHI_B / VDR_B) * a
    am = S * A_B / A_C / VDR_B * a
    expect = 20 * math.log10(math.hypot(am, ph) / 2)
    assert lo == pytest.approx(expect, abs=0.1)
    assert hi == pytest.approx(expect, abs=0.1)
    # the phase part alone would be 8.5 dB lower: a swapped or lost term is caught
    assert 20 * math.log10(ph / 2) < expect - 8
    # twice the tone, 6 dB more
    lo2, hi2 = pamodel.rail_sidebands(p, "vddb", 20e6, 2 * a, {"vdr": 1.0 + 0j}, 1.8, 1.8,
                                      samples=256)
    assert max(lo2, hi2) - max(lo, hi) == pytest.approx(6.02, abs=0.1)
    with pytest.raises(pamodel.FitError):
        pamodel.rail_sidebands(p, "vss", 20e6, a, {}, 1.8, 1.8)


def test_noise_known_answer_and_refusals():
    p = pamodel.fit("tt", 25.0, *runs())
    f = np.array([1e3, 1e6])
    s = np.array([1e-14, 1e-16])           # V^2/Hz on VG1 alone
    fn, am, pm = pamodel.output_noise(p, 1.8, 1.8, {"vg1": (f, s)})
    assert am[0] == pytest.approx(10 * math.log10(B1 ** 2 * 1e-14 / 2), abs=0.05)
    assert pm[1] == pytest.approx(10 * math.log10(TH1 ** 2 * 1e-16 / 2), abs=0.1)
    with pytest.raises(pamodel.FitError):
        pamodel.output_noise(p, 1.8, 1.8, {"vg1": (f, -s)})
    with pytest.raises(pamodel.FitError):
        pamodel.output_noise(p, 1.8, 1.8, {"vg1": (f, s), "vdr": (f * 2, s)})
    with pytest.raises(pamodel.FitError):
        pamodel.output_noise(p, 1.8, 1.8, {})


def test_levels_span_the_range_around_the_corner():
    assert bench.levels_around(1.8) == [1.8, 1.62, 1.92]
    assert bench.levels_around(1.62) == [1.62, 1.77, 1.92]
    assert bench.levels_around(1.92) == [1.92, 1.62, 1.77]


def test_schedule_windows_follow_the_levels():
    pa, vg1, vg2, windows, stop = blocks.schedule([(1.8, 0.67, 1.78), (1.62, 0.67, 1.6)])
    assert windows[0] == pytest.approx((300e-9, 320e-9))
    assert windows[1] == pytest.approx((362e-9, 382e-9))
    assert stop == pytest.approx(382e-9)
    assert pa.split()[:4] == ["0n", "1.8", "320n", "1.8"]
    assert pa.split()[4:6] == ["322n", "1.62"]


def test_measure_drive_refuses_a_garbled_run(tmp_path):
    bad = tmp_path / "drive.dat"
    bad.write_text("time v(rfout)\n0 0\n1e-9 oops\n")
    with pytest.raises(blocks.pameas.MeasError):
        blocks.measure_drive(bad, [(0, 1e-9)], [(1.8, 0.67, 1.78)], 1.8)
    with pytest.raises(blocks.BlockError):
        blocks.measure_drive(tmp_path / "none.dat", [(0, 1e-9)], [(1.8, 0.67, 1.78)], 1.8)


def test_read_echo_needs_the_line():
    assert blocks.read_echo("vg1 = 0.671\nvg2 = 1.78\n", "vg1") == pytest.approx(0.671)
    with pytest.raises(blocks.BlockError):
        blocks.read_echo("vg2 = 1.78\n", "vg1")
    with pytest.raises(blocks.BlockError):
        blocks.read_echo("vg1 = nan\n", "vg1")


def test_fit_corner_runs_the_corners_own_temperature_once(monkeypatch):
    calls = []

    def fake_ref(runner, tag, vdd, vddb, temp):
        calls.append(tag)
        return ref_point(vddb, temp, vdd)

    def fake_drive(runner, tag, vddb, idbias, levels):
        return [point(vpa, vddb, vg1=vg1, vg2=vg2) for vpa, vg1, vg2 in levels]

    monkeypatch.setattr(blocks, "ref_point", fake_ref)
    monkeypatch.setattr(blocks, "drive_run", fake_drive)
    p, runs_done = bench.fit_corner(None, "tt", 1.8, 1.8, 25.0, (-40.0, 25.0, 85.0))
    assert sorted(calls) == sorted(["b1.80", "b1.62", "b1.92", "t-40", "t+85", "pa1.70"])
    assert runs_done["ref_temps"][1] is runs_done["ref"][0]
    assert p.k1t == pytest.approx(-4e-4, rel=1e-6)
    assert p.r2 == pytest.approx(R2, rel=1e-6)


def test_reference_window_holds_whole_clock_periods():
    periods = (blocks.REF_STOP_US - blocks.REF_FROM_US) * 1e3 / blocks.CLOCK_PERIOD_NS
    assert periods >= 8 and periods == pytest.approx(round(periods), abs=1e-9)


def test_spectra_reads_the_model_record(tmp_path):
    import json
    import spectra
    p = pamodel.fit("tt", 25.0, *runs())
    f = [1e4, 2e7]
    h = {n: [[0.01, 0.0], [0.01, -0.001]] for n in ("vdr", "vg1", "vg2")}
    rec = {"corner": "tt", "vdd": 1.8, "vddb": 1.8, "temp": 25.0, "params": p.to_dict(),
           "figures": {}, "noise": {}, "transfer": {"f": f, "vddb": h, "vddpa": h}}
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "model.json").write_text(json.dumps(rec))
    rec = spectra.load(tmp_path)["tt"]
    assert rec["p"].r2 == pytest.approx(R2) and rec["p"].vg2_0 == pytest.approx(VG2_0)
    assert len(spectra.sidebands(rec, "vddpa", 0.02)) == 2
