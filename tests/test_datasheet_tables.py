"""The datasheet's results table: least, typical and largest value, the worst side, refusals."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "design"))
import datasheet_tables as dt  # noqa: E402


def run_dir(tmp_path, rows):
    (tmp_path / "spec").mkdir()
    text = "row,where,value,unit,netlist\n" + "".join(f"{r},{w},{v},dBm,schematic\n"
                                                     for r, w, v in rows)
    (tmp_path / "spec" / "values.csv").write_text(text)
    return tmp_path


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_min_typ_max_and_worst_in_either_order(tmp_path, order):
    pts = [("tt vddb=1.62", "12.96"), ("ss_hot vddb=1.62", "10.55"), ("ff_cold vddb=1.92", "14.38")]
    rows = [("pout", *pts[i]) for i in order]
    rows += [("m2_vdg", "tt vddb=1.62", "3.59"), ("m2_vdg", "ff_cold vddb=1.62", "4.10")]
    lines = dt.table([(run_dir(tmp_path, rows), "a test run")], pending={"pout"})
    pout = next(line for line in lines if line.startswith("| pout |"))
    assert "| 10.55 | 12.96 | 14.38 | ss_hot vddb=1.62 | **missed** (pending) |" in pout
    assert pout.endswith("; a test run |")
    m2 = next(line for line in lines if line.startswith("| m2_vdg |"))
    assert "| 3.59 | 3.59 | 4.1 | ff_cold vddb=1.62 | met |" in m2


def test_refuses_missing_or_garbled_runs(tmp_path):
    with pytest.raises(SystemExit):
        dt.table([(tmp_path, "none")], pending=set())
    bad = run_dir(tmp_path, [("pout", "tt vddb=1.62", "twelve")])
    with pytest.raises(SystemExit):
        dt.table([(bad, "garbled")], pending=set())


def test_refuses_a_sheet_without_markers(tmp_path):
    run = run_dir(tmp_path / "r" if (tmp_path / "r").mkdir() is None else tmp_path,
                  [("pout", "tt vddb=1.62", "12.96")])
    sheet = tmp_path / "sheet.md"
    sheet.write_text("# no markers\n")
    with pytest.raises(SystemExit):
        dt.main([str(sheet), f"{run}=x"])


def test_first_run_gives_a_row_and_a_later_one_fills_the_rest(tmp_path):
    a = run_dir(tmp_path / "a" if (tmp_path / "a").mkdir() is None else tmp_path,
                [("pout", "tt vddb=1.62", "13.5")])
    b = run_dir(tmp_path / "b" if (tmp_path / "b").mkdir() is None else tmp_path,
                [("pout", "tt vddb=1.62", "9.0"), ("m2_vdg", "tt vddb=1.62", "5.2")])
    lines = dt.table([(a, "first"), (b, "second")], pending=set())
    pout = next(line for line in lines if line.startswith("| pout |"))
    m2 = next(line for line in lines if line.startswith("| m2_vdg |"))
    assert "| 13.5 |" in pout and "| met |" in pout and pout.endswith("; first |")
    assert "| **missed** |" in m2 and m2.endswith("; second |")


def test_pending_rows_are_read_from_the_list(tmp_path):
    listing = tmp_path / "pending"
    listing.write_text("# a comment\npa:spec:pout  short at ss\nmodel-gap  a find\n")
    assert dt.pending_rows(listing) == {"pout"}
