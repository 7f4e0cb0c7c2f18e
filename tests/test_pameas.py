"""Short tests of the project's measurements (meas/pameas.py): known answers tight enough to
catch a factor of 2 or a swapped sign or edge, both orders where a worst is picked, and missing or
garbled inputs, which must fail."""
import math
import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "meas"))
import pameas as pm  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
PAMEAS = os.path.join(os.path.dirname(__file__), "..", "meas", "pameas.py")
F0 = 2.4e9


def grid(t1, n=200000):
    return np.linspace(0.0, t1, n + 1)


# ---- power at f0

def test_power_of_known_sine():
    t = grid(10e-9)
    v = 2.0 * np.cos(2 * np.pi * F0 * t + 0.3)  # 2 V peak into 50 ohm = 40 mW = 16.02 dBm
    p = pm.power_dbm(t, v, F0, 5e-9, 10e-9)
    assert p == pytest.approx(10 * math.log10(40.0), abs=0.02)


def test_power_ignores_harmonics_and_dc():
    t = grid(10e-9)
    v = 1.0 + 1.0 * np.sin(2 * np.pi * F0 * t) + 0.7 * np.sin(2 * np.pi * 3 * F0 * t)
    assert pm.power_dbm(t, v, F0, 5e-9, 10e-9) == pytest.approx(10 * math.log10(10.0), abs=0.02)


def test_power_needs_whole_periods():
    t = grid(10e-9)
    v = np.sin(2 * np.pi * F0 * t)
    with pytest.raises(pm.MeasError):
        pm.power_dbm(t, v, F0, 5e-9, 9.9e-9)


def test_power_window_outside_data_fails():
    t = grid(10e-9)
    with pytest.raises(pm.MeasError):
        pm.power_dbm(t, np.sin(2 * np.pi * F0 * t), F0, 5e-9, 12.5e-9)


# ---- sidebands: both orders of unequal sidebands

@pytest.mark.parametrize("lo,hi", [(0.01, 0.003), (0.003, 0.01)])
def test_sideband_picks_worse_in_both_orders(lo, hi):
    fm = 20e6
    t = grid(100e-9, 400000)
    v = (np.cos(2 * np.pi * F0 * t) + lo * np.cos(2 * np.pi * (F0 - fm) * t)
         + hi * np.cos(2 * np.pi * (F0 + fm) * t))
    assert pm.sideband_dbc(t, v, F0, fm, 0.0, 100e-9) == pytest.approx(-40.0, abs=0.1)


def test_phase_modulation_sideband_matches_arithmetic():
    # a delay that moves by d = 10 ps peak at 20 MHz: sidebands pi f0 d = -22.4 dBc... each
    # sideband of a phase modulation of peak beta is beta / 2 (small beta)
    fm, d = 20e6, 1e-12
    t = grid(100e-9, 400000)
    beta = 2 * np.pi * F0 * d
    v = np.cos(2 * np.pi * F0 * t + beta * np.sin(2 * np.pi * fm * t))
    expect = 20 * math.log10(beta / 2)  # = 20 log10(pi f0 d)
    assert pm.sideband_dbc(t, v, F0, fm, 0.0, 100e-9) == pytest.approx(expect, abs=0.1)


# ---- S11: sign of the current matters

def test_s11_matched_and_open():
    t = grid(10e-9)
    vs = 2.0 * np.cos(2 * np.pi * F0 * t)  # source EMF behind 50 ohm
    # matched 50 ohm load: v = vs/2, current into the port i = v/50
    v = vs / 2
    i = v / 50
    assert pm.s11_db(t, v, i, F0, 5e-9, 10e-9) < -60
    # a 150 ohm load: gamma = 0.5 -> -6.02 dB
    v = vs * 150 / 200
    i = v / 150
    assert pm.s11_db(t, v, i, F0, 5e-9, 10e-9) == pytest.approx(-6.02, abs=0.02)
    # the same current with its sign swapped reads as gamma = 2 -> +6.02 dB: the sign is caught
    assert pm.s11_db(t, v, -i, F0, 5e-9, 10e-9) == pytest.approx(6.02, abs=0.02)


# ---- PAE and mean power

def test_mean_power_and_pae():
    t = grid(10e-9)
    v = 1.8 * np.ones_like(t)
    i = 0.05 * np.ones_like(t)  # 90 mW
    pdc = pm.mean_power(t, v, i, 5e-9, 10e-9)
    assert pdc == pytest.approx(0.09, rel=1e-6)
    assert pm.pae_pct(0.03, 0.001, pdc) == pytest.approx(100 * 0.029 / 0.09, rel=1e-6)
    with pytest.raises(pm.MeasError):
        pm.pae_pct(0.03, 0.001, -pdc)


# ---- settle

def _step(t, t_step, final, tau):
    return np.where(t < t_step, 0.0, final * (1 - np.exp(-(t - t_step) / tau)))


def test_settle_known_exponential():
    t = np.linspace(0, 5e-6, 50001)
    v = _step(t, 0.0, 1.0, 200e-9)
    # 1% of final: 200 ns * ln(100) = 921 ns
    assert pm.settle_time(t, v, 0.0, 5e-6, 0.01) == pytest.approx(921e-9, rel=0.01)


def test_settle_counts_from_window_start():
    t = np.linspace(0, 5e-6, 50001)
    v = _step(t, 1e-6, 1.0, 100e-9)
    assert pm.settle_time(t, v, 1e-6, 5e-6, 0.01) == pytest.approx(460.5e-9, rel=0.01)


def test_settle_wrong_state_gives_whole_window():
    t = np.linspace(0, 5e-6, 50001)
    v = _step(t, 0.0, 0.9, 50e-9)  # settles fast, but 10% away from the intended 1.0
    assert pm.settle_time(t, v, 0.0, 5e-6, 0.01, intended=1.0, off_tol=0.02) == pytest.approx(5e-6)
    # within 2% of intended: its own settling time
    assert pm.settle_time(t, v, 0.0, 5e-6, 0.01, intended=0.91, off_tol=0.02) < 300e-9


def test_settle_dead_reference_gives_whole_window():
    t = np.linspace(0, 5e-6, 501)
    assert pm.settle_time(t, np.zeros_like(t), 0.0, 5e-6, 0.01, 0.65, 0.02) == pytest.approx(5e-6)


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_worst_in_both_orders(order):
    vals = {1: 0.4e-6, 2: 1.3e-6}
    assert pm.worst([vals[k] for k in order]) == 1.3e-6
    assert pm.worst([-45.0, -52.0][:: 1 if order[0] == 1 else -1]) == -45.0
    assert pm.worst([3.0, 7.0][:: 1 if order[0] == 1 else -1], larger_is_worse=False) == 3.0


def test_worst_of_nothing_fails():
    with pytest.raises(pm.MeasError):
        pm.worst([])


# ---- files: good, missing, garbled

def test_settle_command_on_case_file(capsys):
    rc = pm.main(["settle", "--data", os.path.join(CASES, "settle_two_windows.dat"),
                  "--intended", os.path.join(CASES, "settle_intended.txt"),
                  "--windows", "0:1.9e-6,3e-6:5e-6"])
    assert rc == 0
    out = capsys.readouterr().out.strip()
    name, val = out.split("=")
    assert name.strip() == "settle_us"
    # windows settle in 0.5 us (vg1) and 0.8 us (vg2 after re-enable): the worse is 0.8
    assert float(val) == pytest.approx(0.8, abs=0.02)


@pytest.mark.parametrize("least, rc", [("0.3", 0), ("0.7", 2)])
def test_settle_requires_the_on_state(least, rc):
    args = ["settle", "--data", os.path.join(CASES, "settle_two_windows.dat"),
            "--intended", os.path.join(CASES, "settle_intended.txt"),
            "--windows", "0:1.9e-6,3e-6:5e-6", "--require", f"v(vg1)>={least}"]
    assert pm.main(args) == rc


def test_settle_require_of_a_missing_name_fails():
    args = ["settle", "--data", os.path.join(CASES, "settle_two_windows.dat"),
            "--intended", os.path.join(CASES, "settle_intended.txt"),
            "--windows", "0:1.9e-6", "--require", "v(nowhere)>=0.3"]
    assert pm.main(args) == 2


def test_missing_file_fails():
    rc = pm.main(["settle", "--data", os.path.join(CASES, "no_such_file.dat"),
                  "--intended", os.path.join(CASES, "settle_intended.txt"), "--windows", "0:1e-6"])
    assert rc == 2


def test_garbled_file_fails():
    rc = pm.main(["settle", "--data", os.path.join(CASES, "garbled.dat"),
                  "--intended", os.path.join(CASES, "settle_intended.txt"), "--windows", "0:1e-6"])
    assert rc == 2


def test_missing_column_fails():
    rc = pm.main(["peaks", "--data", os.path.join(CASES, "settle_two_windows.dat"), "x=v(nope)"])
    assert rc == 2


def test_garbled_intended_fails(tmp_path):
    bad = tmp_path / "bad.txt"
    bad.write_text("v(vg1) = zero\n")
    with pytest.raises(pm.MeasError):
        pm.read_values(str(bad))


def test_no_header_fails(tmp_path):
    f = tmp_path / "nohdr.dat"
    f.write_text("0 1\n1e-9 1\n2e-9 1\n")
    with pytest.raises(pm.MeasError):
        pm.read_wrdata(str(f))


def test_peaks_of_difference(capsys):
    rc = pm.main(["peaks", "--data", os.path.join(CASES, "settle_two_windows.dat"),
                  "d=v(vg2)~v(vg1)", "a=v(vg1)"])
    assert rc == 0
    out = dict(ln.split(" = ") for ln in capsys.readouterr().out.strip().splitlines())
    assert float(out["a"]) == pytest.approx(0.65, abs=0.01)
    # vg2 reaches 1.71 at 0.303 us while vg1 is at 0.39 V: 1.32 V
    assert float(out["d"]) == pytest.approx(1.71 - 0.65 * 0.303 / 0.505, abs=0.01)


def test_command_line_exit_code():
    here = os.path.dirname(__file__)
    r = subprocess.run([sys.executable, os.path.join(here, "..", "meas", "pameas.py"), "settle",
                        "--data", os.path.join(CASES, "garbled.dat"), "--intended",
                        os.path.join(CASES, "settle_intended.txt"), "--windows", "0:1e-6"],
                       capture_output=True, text=True)
    assert r.returncode == 2 and "pameas:" in r.stderr


# ---- on/off: the function row reads as failing unless EN low really turns the output off

def _burst(t, on, level_off):
    amp = np.where((t >= on[0]) & (t < on[1]), 1.5, level_off)
    return amp * np.cos(2 * np.pi * F0 * t)


@pytest.mark.parametrize("offs", [[(0.0, 50e-9), (250e-9, 300e-9)], [(250e-9, 300e-9), (0.0, 50e-9)]])
def test_onoff_isolated(offs):
    t = np.linspace(0, 300e-9, 600001)
    v = _burst(t, (100e-9, 200e-9), 0.01)  # 1.5 V on (13.5 dBm), 0.01 V off: 43.5 dB lower
    judged, p_on, least = pm.onoff_pout(t, v, F0, (120e-9, 170e-9), offs)
    assert p_on == pytest.approx(10 * math.log10(1.5 ** 2 / 100 / 1e-3), abs=0.02)
    assert least == pytest.approx(20 * math.log10(150), abs=0.05)
    assert judged == p_on


@pytest.mark.parametrize("offs", [[(0.0, 50e-9), (250e-9, 300e-9)], [(250e-9, 300e-9), (0.0, 50e-9)]])
def test_onoff_leaking_after_reads_failing(offs):
    t = np.linspace(0, 300e-9, 600001)
    v = _burst(t, (100e-9, 200e-9), 0.01)
    v = np.where(t >= 250e-9, 0.2 * np.cos(2 * np.pi * F0 * t), v)  # only 17.5 dB lower after
    judged, p_on, least = pm.onoff_pout(t, v, F0, (120e-9, 170e-9), offs)
    assert least == pytest.approx(20 * math.log10(7.5), abs=0.05)
    assert judged == -99.0


# ---- loop gain: phase margin over every unity crossing, peak-gain margin, loop-breaking algebra
# T is the loop gain with the closed loop 1 / (1 + T): PM = 180 - |phase(T)| at |T| = 1.

def _loop_file(name):
    return os.path.join(CASES, name)


def _loop_values(capsys):
    return {k.strip(): float(v) for k, v in
            (ln.split("=") for ln in capsys.readouterr().out.strip().splitlines())}


def _sweep(per_decade=40, f0=1.0, f1=1e9):
    n = int(round(math.log10(f1 / f0) * per_decade))
    return f0 * 10 ** (np.arange(n + 1) / per_decade)


def test_loop_two_pole_known_margin(capsys):
    # loop_two_pole.dat: |T| = 1 at 1.3 MHz between samples, PM = 180 - atan(1300) - atan(1.3)
    expect = 180 - math.degrees(math.atan(1300) + math.atan(1.3))  # 37.61 deg
    assert pm.main(["loop", "--data", _loop_file("loop_two_pole.dat"), "--pm"]) == 0
    out = _loop_values(capsys)
    assert out["pm_deg"] == pytest.approx(expect, abs=0.05)
    assert out["ncross"] == 1


def test_loop_sign_of_t_is_caught():
    # the same loop read with T's sign swapped (closed loop 1 / (1 - T)) has 180 - PM
    data = pm.read_wrdata(_loop_file("loop_two_pole.dat"))
    f, t = data["frequency"], data["t"]
    assert np.iscomplexobj(t)
    good, _ = pm.phase_margin(f, t)
    swapped, _ = pm.phase_margin(f, -t)
    assert swapped == pytest.approx(180 - good, abs=1e-9)
    assert abs(swapped - good) > 100


def test_loop_phase_is_unwrapped_at_a_crossing_near_180():
    # T = A / (1 + jf/p)^3 crossing unity where its phase is -179.5 deg: PM = 0.5 deg. The two
    # samples around the crossing lie either side of -180 (their wrapped phases differ in sign):
    # interpolating wrapped phases would read near 180 deg instead.
    x = math.tan(math.radians(179.5 / 3))
    p, f = 1e6, _sweep(40)
    t = (1 + x * x) ** 1.5 / (1 + 1j * f / p) ** 3
    k = np.nonzero(np.abs(t) < 1)[0][0]
    assert np.sign(np.angle(t[k - 1])) != np.sign(np.angle(t[k]))
    pm_deg, n = pm.phase_margin(f, t)
    assert n == 1
    assert pm_deg == pytest.approx(0.5, abs=0.1)


def _two_cross_answer():
    # T = 10 (jf/1k) / ((1 + jf/1k)(1 + jf/1M)) exp(-j 2 pi f 10 ns): |T| = 1 where
    # x = f^2 solves x^2 / (p1 p2)^2 + x (1/p1^2 + 1/p2^2 - A^2/fz^2) + 1 = 0
    a, fz, p1, p2, tau = 10.0, 1e3, 1e3, 1e6, 10e-9
    qa, qb = 1 / (p1 * p2) ** 2, 1 / p1 ** 2 + 1 / p2 ** 2 - a ** 2 / fz ** 2
    xs = [(-qb - s * math.sqrt(qb * qb - 4 * qa)) / (2 * qa) for s in (1, -1)]
    pms = []
    for fc in sorted(math.sqrt(x) for x in xs):
        ph = 90 - math.degrees(math.atan(fc / p1) + math.atan(fc / p2)) - 360 * fc * tau
        pms.append((fc, 180 - abs(ph)))
    return pms


@pytest.mark.parametrize("case", ["loop_two_cross.dat", "loop_two_cross_mirror.dat"])
def test_loop_two_crossings_least_in_both_orders(case, capsys):
    (f_lo, pm_lo), (f_hi, pm_hi) = _two_cross_answer()  # 95.75 deg near 100 Hz, 59.92 near 10 MHz
    assert pm_lo - pm_hi > 30
    assert pm.main(["loop", "--data", _loop_file(case), "--pm"]) == 0
    out = _loop_values(capsys)
    assert out["ncross"] == 2
    assert out["pm_deg"] == pytest.approx(pm_hi, abs=0.05)
    data = pm.read_wrdata(_loop_file(case))
    cross = pm.unity_crossings(data["frequency"], data["re_t"] + 1j * data["im_t"])
    if case == "loop_two_cross.dat":
        expect = [(f_lo, pm_lo), (f_hi, pm_hi)]  # the least margin second
    else:
        expect = [(1e9 / f_hi, pm_hi), (1e9 / f_lo, pm_lo)]  # mirrored axis: the least first
    for (fc, m), (fe, me) in zip(cross, expect):
        assert fc == pytest.approx(fe, rel=0.01)
        assert m == pytest.approx(me, abs=0.05)


def test_loop_never_reaching_unity_reads_180(capsys):
    assert pm.main(["loop", "--data", _loop_file("loop_below.dat"), "--pm"]) == 0
    out = _loop_values(capsys)
    assert out["pm_deg"] == 180 and out["ncross"] == 0


def test_loop_still_above_unity_at_the_top_fails():
    assert pm.main(["loop", "--data", _loop_file("loop_above.dat"), "--pm"]) == 2


def test_loop_peak_margin(capsys):
    # second-order peak: max |T| = K Q / sqrt(1 - 1/(4 Q^2)) = 0.41312 (the DC value 0.2 is lower)
    expect = -20 * math.log10(0.2 * 2 / math.sqrt(1 - 1 / 16))  # 7.679 dB
    assert pm.main(["loop", "--data", _loop_file("loop_peak.dat"), "--margin"]) == 0
    assert _loop_values(capsys)["margin_db"] == pytest.approx(expect, abs=0.01)


def test_loop_peak_margin_of_gain_above_unity_is_negative():
    assert pm.peak_margin_db(np.array([0.5, 2.0 + 0j, 1.0])) == pytest.approx(-6.0206, abs=1e-4)


def test_loop_both_figures(capsys):
    assert pm.main(["loop", "--data", _loop_file("loop_below.dat"), "--pm", "--margin"]) == 0
    out = _loop_values(capsys)
    assert set(out) == {"pm_deg", "ncross", "margin_db"}
    assert out["margin_db"] == pytest.approx(6.0206, abs=1e-3)  # peak 0.5 at the lowest frequency


@pytest.mark.parametrize("case,opts", [
    ("no_such_loop.dat", ["--pm"]),
    ("loop_garbled.dat", ["--pm"]),
    ("loop_real_t.dat", ["--pm"]),
    ("loop_no_singlescale.dat", ["--margin"]),
    ("loop_two_pole.dat", []),              # no figure chosen
    ("loop_two_pole.dat", ["--inject", "--pm"]),  # no injection columns
    ("settle_two_windows.dat", ["--pm"]),   # a transient file: no frequency scale
])
def test_loop_bad_input_fails(case, opts):
    assert pm.main(["loop", "--data", _loop_file(case)] + opts) == 2


def test_loop_reads_complex_columns_as_ngspice_writes_them():
    data = pm.read_wrdata(_loop_file("loop_below.dat"))
    assert set(data) == {"frequency", "t"}
    assert data["t"][0] == pytest.approx(0.5 / (1 + 1j / 1e3), rel=1e-12)


# the loop-breaking algebra, against a closed form: the rest of the circuit N at the ports
# (x, y) is Yx to ground at x with a Norton current -gm v(y) into x, and Yin at y (unilateral);
# the body g joins x and y. Broken at the body's y end with y's load Yin replicated:
# T = gm g / ((g + Yin) Yx + g Yin).

def _injection_case(gm):
    f = _sweep(40, 1.0, 1e10)
    w = 2j * np.pi * f
    g, yx, yin = 1 / 3e3, 1 / 5e3 + w * 0.5e-12, 1 / 100e3 + w * 1e-12
    t_true = gm * g / ((g + yin) * yx + g * yin)
    z = np.empty((len(f), 2, 2), dtype=complex)
    for k in range(len(f)):
        y = np.array([[yx[k] + g, gm - g], [-g, yin[k] + g]])
        z[k] = np.linalg.inv(y)
    return f, g, z, t_true


def test_injection_algebra_known_answer():
    f, g, z, t_true = _injection_case(50e-3)
    t = pm.loop_gain_injection(z[:, 0, 0], z[:, 1, 0], z[:, 0, 1], z[:, 1, 1], g)
    assert np.max(np.abs(t / t_true - 1)) < 1e-9
    # at DC: 50m (1/3k) / ((1/3k + 1/100k)(1/5k) + (1/3k)(1/100k)) = 231.48
    assert t[0].real == pytest.approx(231.48, rel=1e-4)
    # the opposite gm is the opposite loop gain: the sign is carried through
    _, _, z2, t_true2 = _injection_case(-50e-3)
    t2 = pm.loop_gain_injection(z2[:, 0, 0], z2[:, 1, 0], z2[:, 0, 1], z2[:, 1, 1], g)
    assert np.max(np.abs(t2 / t_true2 - 1)) < 1e-9
    assert t2[0].real < 0 < t[0].real


def test_injection_algebra_needs_a_body():
    f, g, z, _ = _injection_case(50e-3)
    with pytest.raises(pm.MeasError):
        pm.loop_gain_injection(z[:, 0, 0], z[:, 1, 0], z[:, 0, 1], z[:, 1, 1], 0.0)


def _ngspice(deck, where):
    """Run a deck of tests/cases in a folder of its own; no ngspice is a failure, not a skip."""
    r = subprocess.run(["ngspice", "-b", os.path.join(CASES, deck)], cwd=where,
                       capture_output=True, text=True, timeout=300)
    assert r.returncode == 0, r.stdout[-2000:] + r.stderr[-2000:]


def test_injection_matches_a_physical_break(tmp_path, capsys):
    # loopbreak_inject.sp breaks the made-up loop inside its body resistor as drvloop breaks RFC
    # (two AC current injections); loopbreak_open.sp cuts it at the body's IN end and loads the
    # cut with a copy of IN's load. The two loop gains must agree at every frequency.
    _ngspice("loopbreak_inject.sp", tmp_path)
    _ngspice("loopbreak_open.sp", tmp_path)
    inj = pm.read_wrdata(str(tmp_path / "loopbreak_inject.dat"))
    cut = pm.read_wrdata(str(tmp_path / "loopbreak_open.dat"))
    f = inj["frequency"]
    assert np.allclose(f, cut["frequency"], rtol=1e-12)
    g = 1 / inj["rbody"][0]
    assert inj["rbody"][0] == pytest.approx(3e3, rel=1e-9)
    t = pm.loop_gain_injection(inj["z11"], inj["z21"], inj["z12"], inj["z22"], g)
    t_cut = cut["t"]
    assert t_cut[0].real == pytest.approx(50 * 100 / 109, rel=1e-6)  # 45.87 at DC
    assert np.max(np.abs(t / t_cut - 1)) < 1e-6
    pm_inj, n_inj = pm.phase_margin(f, t)
    pm_cut, n_cut = pm.phase_margin(f, t_cut)
    assert n_inj == n_cut == 1 and pm_inj == pytest.approx(pm_cut, abs=1e-4)
    assert 10 < pm_cut < 60
    # the second run's injection with its sign swapped does not agree, nor does T's sign swapped
    t_bad = pm.loop_gain_injection(inj["z11"], inj["z21"], -inj["z12"], -inj["z22"], g)
    assert np.max(np.abs(t_bad / t_cut - 1)) > 0.5
    assert abs(pm.phase_margin(f, t_bad)[0] - pm_cut) > 10
    assert abs(pm.phase_margin(f, -t_cut)[0] - pm_cut) > 10
    # the command reads the same file to the same figure
    capsys.readouterr()
    rc = pm.main(["loop", "--data", str(tmp_path / "loopbreak_inject.dat"), "--inject", "--pm"])
    assert rc == 0
    out = _loop_values(capsys)
    assert out["pm_deg"] == pytest.approx(pm_inj, abs=1e-4) and out["ncross"] == 1


# ---- AM/PM split of a carrier under a rail tone

FM = 20e6


def _modulated(m, beta, a=0.02, lag=0.0, n=400000, t1=100e-9):
    """Carrier 1 V with amplitude index m and phase index beta against a rail tone of a volts;
    the modulation lags the rail by `lag` radians."""
    t = np.linspace(0.0, t1, n + 1)
    wm = 2 * np.pi * FM * t - lag
    v = (1 + m * np.cos(wm)) * np.cos(2 * np.pi * F0 * t + beta * np.cos(wm))
    rail = 1.8 + a * np.cos(2 * np.pi * FM * t)
    return t, v, rail


def test_ampm_known_phase_and_amplitude():
    t, v, rail = _modulated(m=0.01, beta=0.02)
    f = pm.am_pm(t, v, rail, F0, FM, 0.0, 100e-9)
    assert f["amp_db_per_v"] == pytest.approx(8.686 * 0.5, rel=0.01)
    assert f["phase_deg_per_v"] == pytest.approx(math.degrees(1.0), rel=0.01)
    assert f["dtau_ps_per_v"] == pytest.approx(-1e12 / (2 * math.pi * F0), rel=0.01)
    assert f["sens_per_v"] == pytest.approx(1.5, rel=0.01)
    assert f["sb_pm_dbc"] == pytest.approx(20 * math.log10(0.01), abs=0.1)
    assert f["sb_am_dbc"] == pytest.approx(20 * math.log10(0.005), abs=0.1)
    assert f["f0_v"] == pytest.approx(1.0, rel=0.001)


def test_ampm_signs_follow_the_rail():
    t, v, rail = _modulated(m=-0.01, beta=-0.02)
    f = pm.am_pm(t, v, rail, F0, FM, 0.0, 100e-9)
    assert f["amp_db_per_v"] == pytest.approx(-8.686 * 0.5, rel=0.01)
    assert f["dtau_ps_per_v"] == pytest.approx(1e12 / (2 * math.pi * F0), rel=0.01)


def test_ampm_lagging_modulation_keeps_its_size():
    t, v, rail = _modulated(m=0.0, beta=0.02, lag=math.radians(60))
    f = pm.am_pm(t, v, rail, F0, FM, 0.0, 100e-9)
    assert abs(f["phase_deg_per_v"]) == pytest.approx(math.degrees(1.0), rel=0.01)
    assert abs(f["amp_db_per_v"]) < 0.05


def test_ampm_sideband_bound_holds():
    t, v, rail = _modulated(m=0.01, beta=0.02)
    f = pm.am_pm(t, v, rail, F0, FM, 0.0, 100e-9)
    sb = pm.sideband_dbc(t, v, F0, FM, 0.0, 100e-9)
    assert sb <= 20 * math.log10(f["sens_per_v"] * 0.02 / 2) + 0.05


def test_ampm_no_tone_fails():
    t, v, _ = _modulated(m=0.01, beta=0.0)
    with pytest.raises(pm.MeasError):
        pm.am_pm(t, v, np.full_like(t, 1.8), F0, FM, 0.0, 100e-9)


def test_rejection_known_ratio():
    t = np.linspace(0.0, 100e-9, 100001)
    rail = 1.8 + 0.02 * np.sin(2 * np.pi * FM * t)
    node = 1.5 + 0.001 * np.sin(2 * np.pi * FM * t + 1.0)
    assert pm.rejection_db(t, rail, node, FM, 0.0, 100e-9) == pytest.approx(26.02, abs=0.02)
    # swapped, the node is louder than the rail: negative
    assert pm.rejection_db(t, node, rail, FM, 0.0, 100e-9) == pytest.approx(-26.02, abs=0.02)


# ---- drain figures

def test_drain_figures_known_load():
    t = np.linspace(0.0, 10e-9, 200001)
    w = 2 * np.pi * F0 * t
    vd = 1.8 + 2.0 * np.cos(w)           # 2 V at f0 into 50 ohm: 40 mW
    i_load = 0.04 * np.cos(w) - 0.05     # 50 mA of DC drawn from the load into D
    vx = 0.2 + 0.0 * t
    f = pm.drain_figures(t, vd, i_load, vx, pdc_w=0.09, pout_w=0.02, f0=F0, t0=0.0, t1=10e-9)
    assert f["p_d_f0_mw"] == pytest.approx(40.0, rel=0.001)
    assert f["drain_eff_pct"] == pytest.approx(100 * 0.04 / 0.09, rel=0.001)
    assert f["loss_network_db"] == pytest.approx(10 * math.log10(2.0), abs=0.01)
    # M1 and X: 0.2 V times 50 mA; M2: (1.8 - 0.2) V times 50 mA less the f0 power
    assert f["loss_m1x_mw"] == pytest.approx(10.0, rel=0.001)
    assert f["loss_m2_mw"] == pytest.approx(1.6 * 50 - 40.0, rel=0.001)


def test_drain_figures_reversed_current_fails():
    t = np.linspace(0.0, 10e-9, 200001)
    w = 2 * np.pi * F0 * t
    with pytest.raises(pm.MeasError):
        pm.drain_figures(t, np.cos(w), -0.04 * np.cos(w), 0 * t, 0.09, 0.02, F0, 0.0, 10e-9)


# ---- ring-down

def _second_order(zeta, t1=2e-6, n=200001, w=2 * np.pi * 5e6):
    t = np.linspace(0.0, t1, n)
    wd = w * math.sqrt(1 - zeta ** 2)
    env = np.exp(-zeta * w * t)
    d = -0.05 * env * (np.cos(wd * t) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(wd * t))
    return t, 1.4 + d


@pytest.mark.parametrize("zeta", [0.2, 0.5])
def test_ringdown_ratio_of_second_order(zeta):
    t, v = _second_order(zeta)
    ratio, settle, d1 = pm.ringdown(t, v, 0.0, 2e-6)
    assert ratio == pytest.approx(math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2)), rel=0.02)
    assert d1 == pytest.approx(-0.05, rel=0.01)
    assert 0 < settle < 2e-6


def test_ringdown_of_a_plain_exponential_is_zero():
    t = np.linspace(0.0, 2e-6, 20001)
    v = 1.4 + 0.03 * np.exp(-t / 100e-9)
    ratio, settle, d1 = pm.ringdown(t, v, 0.0, 2e-6)
    assert ratio == 0.0
    assert settle == pytest.approx(100e-9 * math.log(10), rel=0.01)
    assert d1 == pytest.approx(0.03, rel=0.01)


def test_ringdown_unsettled_fails():
    t = np.linspace(0.0, 2e-6, 20001)
    with pytest.raises(pm.MeasError):
        pm.ringdown(t, 1.4 + 0.03 * np.sin(2 * np.pi * 3e6 * t), 0.0, 2e-6)


def test_ringdown_smoothing_removes_the_carrier():
    t, v = _second_order(0.5)
    ripple = 0.01 * np.sin(2 * np.pi * F0 * t)
    ratio, _, _ = pm.ringdown(t, v + ripple, 0.0, 2e-6, smooth=1 / F0)
    assert ratio == pytest.approx(math.exp(-math.pi * 0.5 / math.sqrt(0.75)), rel=0.05)


# ---- device stress and levels

def _stress_data():
    t = np.linspace(0.0, 1e-9, 1001)
    return {"time": t, "v(d1)": 1.0 + 0.9 * np.sin(2 * np.pi * 2.4e9 * t),
            "v(g1)": 1.2 + 0 * t, "v(s1)": 0 * t, "v(g2)": -0.3 + 0 * t}


@pytest.mark.parametrize("order", [0, 1])
def test_stress_picks_the_worst_device_in_both_orders(order):
    devs = [("MA", ("d1", "g1", "0")), ("MB", ("d1", "g2", "s1"))]
    if order:
        devs.reverse()
    val, dev, pair = pm.device_stress(_stress_data(), dict(devs))
    # MA: vds up to 1.9; MB: vgd down to -0.3 - 1.9 = -2.2
    assert (dev, pair) == ("MB", "vgd")
    assert val == pytest.approx(2.2, abs=0.002)

def _write_columns(path, cols):
    """A wrdata-like file: a header of names, then one row a sample."""
    with open(path, "w") as fh:
        fh.write(" ".join(cols) + "\n")
        for row in zip(*cols.values()):
            fh.write(" ".join(f"{x:.9e}" for x in row) + "\n")


def test_stress_missing_node_fails():
    with pytest.raises(pm.MeasError):
        pm.device_stress(_stress_data(), {"MA": ("d1", "nowhere", "0")})


def test_stress_command_line(tmp_path):
    d = _stress_data()
    path = tmp_path / "s.dat"
    _write_columns(path, d)
    out = subprocess.run([sys.executable, PAMEAS, "stress", "--data", str(path), "--name", "pk",
                          "MA=d1,g1,0"], capture_output=True, text=True)
    assert out.returncode == 0
    assert "pk = 1.900" in out.stdout
    bad = subprocess.run([sys.executable, PAMEAS, "stress", "--data", str(path), "--name", "pk",
                          "MA=d1,g1"], capture_output=True, text=True)
    assert bad.returncode == 2


def test_peaks_same_name_reads_the_largest(tmp_path, capsys):
    d = _stress_data()
    path = tmp_path / "p.dat"
    _write_columns(path, d)
    for order in (["a=v(g1)", "a=v(d1)~v(s1)"], ["a=v(d1)~v(s1)", "a=v(g1)"]):
        assert pm.main(["peaks", "--data", str(path)] + order) == 0
        assert "a = 1.9000" in capsys.readouterr().out


# ---- Nyquist count

def test_encirclements_stable_and_unstable():
    f = np.logspace(0, 10, 2001)
    s = 2j * np.pi * f
    p = 2 * np.pi * 1e6
    stable = 10 / (1 + s / p) ** 2
    assert pm.encirclements(stable) == 0
    # three poles and a gain of 20 encircle -1 twice (two right-half-plane closed-loop poles)
    three = 20 / (1 + s / p) ** 3
    assert pm.encirclements(three) == -2


def test_encirclements_short_sweep_fails():
    f = np.logspace(0, 6, 601)
    s = 2j * np.pi * f
    with pytest.raises(pm.MeasError):
        pm.encirclements(10 / (1 + s / (2 * np.pi * 1e6)) ** 2)


@pytest.mark.parametrize("order", [0, 1])
def test_ac_rejection_least_over_band_and_nodes(order):
    f = np.logspace(0, 8, 161)
    rail = np.ones_like(f, dtype=complex)
    quiet = 0.001 * np.ones_like(rail)                      # 60 dB
    peaking = 0.001 * (1 + 9 * (f > 1e6)) + 0j             # 40 dB above 1 MHz
    nodes = [quiet, peaking] if order == 0 else [peaking, quiet]
    assert pm.ac_rejection_db(f, rail, nodes, 1, 20e6) == pytest.approx(40.0, abs=0.01)
    # the band stops under 1 MHz: only the 60 dB part counts
    assert pm.ac_rejection_db(f, rail, nodes, 1, 0.9e6) == pytest.approx(60.0, abs=0.01)


def test_ac_rejection_command_reads_complex_columns(tmp_path, capsys):
    path = tmp_path / "psrr.dat"
    f = np.logspace(0, 7, 8)
    with open(path, "w") as fh:
        fh.write("frequency v(vddb) v(vddb) v(vg1) v(vg1)\n")
        for fk in f:
            fh.write(f"{fk:.6e} 1 0 0 {-0.01:.6e}\n")
    assert pm.main(["acreject", "--data", str(path), "--rail", "v(vddb)", "--node", "v(vg1)",
                    "--name", "rejection_db"]) == 0
    assert capsys.readouterr().out.strip() == "rejection_db = 40.000"
    assert pm.main(["acreject", "--data", str(path), "--rail", "v(vddb)", "--node", "v(vg2)",
                    "--name", "rejection_db"]) == 2


# ---- the pump clock's spur beside the rail tone's sideband (a 250 ns window holds whole periods
# ---- of 2.4 GHz, 20 MHz and 32 MHz)

def _two_offsets(a20, a32, t):
    return (np.cos(2 * np.pi * F0 * t) + a20 * np.cos(2 * np.pi * (F0 + 20e6) * t)
            + a20 * np.cos(2 * np.pi * (F0 - 20e6) * t) + a32 * np.cos(2 * np.pi * (F0 - 32e6) * t))


@pytest.mark.parametrize("db20,db32", [(-48.0, -60.0), (-60.0, -48.0)])
def test_spur_reads_the_clock_offset_alone(db20, db32):
    t = grid(250e-9, 1000000)
    v = _two_offsets(10 ** (db20 / 20), 10 ** (db32 / 20), t)
    assert pm.sideband_dbc(t, v, F0, 32e6, 0.0, 250e-9) == pytest.approx(db32, abs=0.1)
    assert pm.sideband_dbc(t, v, F0, 20e6, 0.0, 250e-9) == pytest.approx(db20, abs=0.1)


def test_spur_needs_whole_clock_periods():
    t = grid(250e-9, 1000000)
    v = _two_offsets(0.004, 0.001, t)
    with pytest.raises(pm.MeasError):
        pm.sideband_dbc(t, v, F0, 32e6, 0.0, 100e-9)


def _pa_file(path, t, vout):
    cols = {"time": t, "v(rfout)": vout, "v(rfin)": 0.1 * np.cos(2 * np.pi * F0 * t),
            "iin": 0.002 * np.cos(2 * np.pi * F0 * t), "v(vddpa)": np.full_like(t, 1.8),
            "ipa": np.full_like(t, 0.03)}
    with open(path, "w") as fh:
        fh.write(" ".join(cols) + "\n")
        for row in zip(*cols.values()):
            fh.write(" ".join(f"{x:.12e}" for x in row) + "\n")


@pytest.mark.parametrize("order", [[20e6, 32e6], [32e6, 20e6]])
def test_pa_spur_is_the_worst_offset_in_either_order(tmp_path, capsys, order):
    t = grid(250e-9, 600000)
    v = 2.0 * _two_offsets(10 ** (-48 / 20), 10 ** (-60 / 20), t)
    path = tmp_path / "pa.dat"
    _pa_file(path, t, v)
    args = ["pa", "--data", str(path), "--t0", "0", "--t1", "250e-9", "--vout", "v(rfout)",
            "--vin", "v(rfin)", "--iin", "iin", "--supply", "v(vddpa):ipa"]
    for f in order:
        args += ["--fspur", str(f)]
    assert pm.main(args) == 0
    out = capsys.readouterr().out
    assert "spur_dbc = -48.0" in out


# ---- a coil's series-resistance loss

def test_coil_loss_known_answer():
    # 2 ohm with 10 mA DC and 30 mA peak at f0: 0.2 mW + 0.9 mW
    t = grid(10e-9)
    i = 0.01 + 0.03 * np.cos(2 * np.pi * F0 * t)
    v_b = 1.0 + 0.5 * np.sin(2 * np.pi * F0 * t)
    v_a = v_b + 2.0 * i
    assert pm.coil_loss_w(t, v_a, v_b, i, 0.0, 10e-9) == pytest.approx(1.1e-3, rel=0.01)


def test_coil_loss_swapped_current_fails():
    t = grid(10e-9)
    i = 0.01 + 0.03 * np.cos(2 * np.pi * F0 * t)
    with pytest.raises(pm.MeasError):
        pm.coil_loss_w(t, 2.0 * i, np.zeros_like(t), -i, 0.0, 10e-9)


def test_coils_command_sums_and_refuses_a_missing_column(tmp_path, capsys):
    t = grid(10e-9, 20000)
    i1 = 0.02 * np.cos(2 * np.pi * F0 * t)
    i2 = 0.01 * np.ones_like(t)
    cols = {"time": t, "v(a1)": 3.0 * i1, "v(b1)": np.zeros_like(t), "i1": i1,
            "v(a2)": 1.0 + 5.0 * i2, "v(b2)": np.ones_like(t), "i2": i2}
    path = tmp_path / "c.dat"
    with open(path, "w") as fh:
        fh.write(" ".join(cols) + "\n")
        for row in zip(*cols.values()):
            fh.write(" ".join(f"{x:.12e}" for x in row) + "\n")
    assert pm.main(["coils", "--data", str(path), "--t0", "0", "--t1", "10e-9",
                    "one=v(a1)~v(b1):i1", "two=v(a2)~v(b2):i2"]) == 0
    out = capsys.readouterr().out
    # 3 ohm at 20 mA peak: 0.6 mW; 5 ohm at 10 mA DC: 0.5 mW
    assert "loss_one_mw = 0.600" in out
    assert "loss_two_mw = 0.500" in out
    assert "loss_coils_mw = 1.100" in out
    assert pm.main(["coils", "--data", str(path), "--t0", "0", "--t1", "10e-9",
                    "one=v(a1)~v(nope):i1"]) == 2


# ---- a stopped clock: VG2 never over its on level, READY's fall

def test_rise_over_known_answer_and_sign():
    t = np.linspace(0.0, 4e-6, 4001)
    v = np.where(t < 2e-6, 2.05 + 0.002 * np.sin(2 * np.pi * 32e6 * t), 2.05 - 0.1 * (t - 2e-6) / 1e-6)
    # the drooping part never reaches the on window's ripple peak: negative, by the ripple
    assert pm.rise_over(t, v, (1e-6, 2e-6), (2e-6, 4e-6)) == pytest.approx(-0.002, abs=2e-4)
    up = np.where(t < 2e-6, 2.05, 2.05 + 0.03)
    assert pm.rise_over(t, up, (1e-6, 1.99e-6), (2e-6, 4e-6)) == pytest.approx(0.03, abs=1e-6)


def test_rise_over_empty_window_fails():
    t = np.linspace(0.0, 1e-6, 11)
    with pytest.raises(pm.MeasError):
        pm.rise_over(t, np.ones_like(t), (0.0, 0.05e-6), (0.5e-6, 1e-6))


def test_first_fall_known_time_edge_and_never():
    t = np.linspace(0.0, 2e-6, 2001)
    v = np.where(t < 1.25e-6, 1.8, 0.0)
    assert pm.first_fall(t, v, 0.9, 1e-6, 2e-6) == pytest.approx(0.25e-6, abs=2e-9)
    # a rising edge is not a fall: the window's length
    rising = np.where(t < 1.25e-6, 0.0, 1.8)
    with pytest.raises(pm.MeasError):
        pm.first_fall(t, rising, 0.9, 1e-6, 2e-6)
    assert pm.first_fall(t, np.full_like(t, 1.8), 0.9, 1e-6, 2e-6) == pytest.approx(1e-6)


def test_stress_reads_its_device_list_from_a_file(tmp_path):
    d = _stress_data()
    path = tmp_path / "s.dat"
    _write_columns(path, d)
    args = tmp_path / "devices.args"
    args.write_text("MA=d1,g1,0\n")
    out = subprocess.run([sys.executable, PAMEAS, "stress", "--data", str(path), "--name", "pk",
                          f"@{args}"], capture_output=True, text=True)
    assert out.returncode == 0 and "pk = 1.900" in out.stdout
    missing = subprocess.run([sys.executable, PAMEAS, "stress", "--data", str(path), "--name",
                              "pk", f"@{tmp_path / 'none.args'}"], capture_output=True, text=True)
    assert missing.returncode != 0
