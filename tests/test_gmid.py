"""Short tests of the sizing tables' script (design/gmid.py): known answers and bad input."""
import os
import shutil
import sys
import tempfile

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "design"))
import gmid  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_weak_inversion_bound_known_answer():
    # kT/q at 300 K is 25.85 mV: 1/UT = 38.68 per volt
    assert gmid.weak_inversion_bound(26.85) == pytest.approx(38.68, abs=0.05)
    assert gmid.weak_inversion_bound(26.85, n=1.5) == pytest.approx(25.79, abs=0.05)


def test_junctions_of_two_fingers():
    # 10 um in 2 fingers: one shared drain strip, two source strips
    ad, as_, pd, ps = gmid.junctions(10.0, 2)
    assert (ad, as_) == (pytest.approx(1.45), pytest.approx(2.9))
    assert (pd, ps) == (pytest.approx(10.58), pytest.approx(21.16))


def test_resistor_sweep_known_answer():
    """The sweep plumbing (deck, ngspice, wrdata, reader) on a 2 kohm resistor: I = V / R."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed: the test cannot run")
    deck = "\n".join([
        "* resistor sweep", "V1 a 0 0", "R1 a 0 2k", ".control", "dc V1 0 1 0.1",
        "let ir = -i(V1)", "set wr_singlescale", "set wr_vecnames", "wrdata sweep.dat v(a) ir",
        ".endc", ".end"]) + "\n"
    with tempfile.TemporaryDirectory() as work:
        gmid.run_ngspice(deck, work)
        header, data = gmid.read_table(os.path.join(work, "sweep.dat"), 3)
    assert data[:, 2] == pytest.approx(data[:, 1] / 2000.0, rel=1e-6, abs=1e-12)
    assert data[-1, 2] == pytest.approx(0.5e-3, rel=1e-6)


def test_nfet_gm_id_below_weak_inversion_bound():
    if shutil.which("ngspice") is None or not os.environ.get("PDK_ROOT"):
        pytest.fail("ngspice or the kit is missing: the test cannot run")
    with tempfile.TemporaryDirectory() as out:
        row = gmid.sweep_device("nfet_01v8", "tt", out)
    bound = gmid.weak_inversion_bound(25.0)
    # a real MOSFET has n > 1: below 1/UT, but well above half of it in weak inversion
    assert 0.5 * bound < row["gm_id_max"] < bound
    # fT of a 0.15 um device is tens of GHz, far above 2.4 GHz
    assert 20 < row["ft_max_ghz"] < 300


def test_garbled_table_fails():
    with pytest.raises(gmid.TableError):
        gmid.read_table(os.path.join(CASES, "garbled.dat"), 3)


def test_missing_table_fails():
    with pytest.raises(gmid.TableError):
        gmid.read_table(os.path.join(CASES, "no_such_table.dat"), 3)


def test_wrong_kit_root_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nonexistent")
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(gmid.TableError):
        gmid.lib_path()


def test_unprinted_value_fails():
    with pytest.raises(gmid.TableError):
        gmid.parse_print("ronw = notanumber\n", "ronw")
    with pytest.raises(gmid.TableError):
        gmid.parse_print("nothing here\n", "ronw")
    assert gmid.parse_print("ronw = 1.5e3\n", "ronw") == 1.5e3
