"""Short tests of the extraction compactor (layout/compact.py): a known merge, devices on other
nets kept apart, and a garbled line, which must fail."""
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import compact  # noqa: E402

COMPACT = os.path.join(os.path.dirname(__file__), "..", "layout", "compact.py")

FINGERS = """* cell, extracted by Magic
.subckt cell D G S B
X0 D G S B sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.15
X1 S G D B sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.15
X2 D G S B sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.15
Cw0 D G 1e-15
Cw1 G D 0.5f
Cw2 D B 2e-15
.ends cell
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_parallel_fingers_merge():
    out = compact.compact(FINGERS)
    (x,) = devices(out)
    params = dict(w.split("=") for w in x if "=" in w)
    assert params["m"] == "3"
    # the kit's mismatch of three devices, not one draw shared by three
    assert params["mult"] == "3"
    assert float(params["w"]) == 5 and float(params["l"]) == 0.15
    # X1 is X0 with source and drain exchanged: its areas follow its terminals
    assert float(params["ad"]) * 3 == pytest.approx(0.725 * 3)
    assert float(params["as"]) * 3 == pytest.approx(1.45 + 0.725 + 0.725)
    caps = {tuple(line.split()[1:3]): float(line.split()[3]) for line in out.splitlines() if line.startswith("C")}
    assert caps == {("D", "G"): pytest.approx(1.5e-15), ("B", "D"): pytest.approx(2e-15)}
    assert out.splitlines()[1] == ".subckt cell D G S B" and out.rstrip().endswith(".ends cell")


def test_other_nets_or_sizes_stay_apart():
    text = FINGERS.replace("X2 D G S B", "X2 D G2 S B") \
        .replace("ps=5.29 w=5 l=0.15\nX2", "ps=5.29 w=5 l=0.5\nX2")
    out = compact.compact(text)
    assert len(devices(out)) == 3
    assert all(dict(w.split("=") for w in x if "=" in w)["m"] == "1" for x in devices(out))


def test_mult_follows_the_merged_count():
    # a device that already carries m=2 mult=2 merges with two single ones into m=4 mult=4
    text = FINGERS.replace("X2 D G S B sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.15",
                           "X2 D G S B sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.15 m=2 mult=2")
    (x,) = devices(compact.compact(text))
    params = dict(w.split("=") for w in x if "=" in w)
    assert (params["m"], params["mult"]) == ("4", "4")


def test_garbled_line_fails(tmp_path):
    source = tmp_path / "in.spice"
    source.write_text(FINGERS.replace("Cw2 D B 2e-15", "Cw2 D B two_femto"))
    run = subprocess.run([sys.executable, COMPACT, str(source), str(tmp_path / "out.spice")],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "line 8" in run.stderr
    assert not (tmp_path / "out.spice").exists()
