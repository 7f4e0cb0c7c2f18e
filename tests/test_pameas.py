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
