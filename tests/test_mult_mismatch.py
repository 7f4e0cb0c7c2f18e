"""The kit's mismatch of m= copies, which layout/compact.py and the schematics rely on: one
instance with m=N mult=N draws the mismatch of N separate units (sigma / sqrt(N)), while m=N alone
shares one unit's draw among all N. Every copy in cells/ carries its mult."""
import glob
import os
import re
import shutil
import subprocess
import tempfile

import numpy as np
import pytest

COPIES = 50
N = 16
UNIT = "sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58"


def kit_head():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set: the test cannot run")
    base = os.path.join(root, os.environ.get("PDK", "sky130A"), "libs.tech", "combined")
    files = [f"continuous/parameters_{k}.spice" for k in ("fet_tt", "res_nom", "cap_nom")]
    files += [f"continuous/models_{k}.spice" for k in ("global", "fet")]
    files += ["corners/tt.spice"]
    for f in files:
        if not os.path.isfile(os.path.join(base, f)):
            pytest.fail(f"no kit file {f} under {base}")
    return ([".param MC_MM_SWITCH=1 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1",
             ".param mismatch_factor=1", ".option seed=1", ".temp 25"]
            + [f".include {os.path.join(base, f)}" for f in files])


def deck():
    lines = ["* m= and mult= against separate units (tests/test_mult_mismatch.py)"] + kit_head()
    lines += [".subckt units d g"] + [f"XU{i} d g 0 0 {UNIT}" for i in range(N)] + [".ends units"]
    lines += ["VG g 0 0.55"]
    for k in range(COPIES):
        lines += [f"VA{k} da{k} 0 0.5", f"XA{k} da{k} g units",
                  f"VB{k} db{k} 0 0.5", f"XB{k} db{k} g 0 0 {UNIT} m={N} mult={N}",
                  f"VC{k} dc{k} 0 0.5", f"XC{k} dc{k} g 0 0 {UNIT} m={N}"]
    currents = " ".join(f"i(VA{k}) i(VB{k}) i(VC{k})" for k in range(COPIES))
    lines += [".control", "op", "set wr_vecnames", "set numdgt=8", f"wrdata mm.dat {currents}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def drain_currents(work):
    with open(os.path.join(work, "mm.sp"), "w") as fh:
        fh.write(deck())
    run = subprocess.run(["ngspice", "-b", "mm.sp"], cwd=work, capture_output=True, text=True,
                         timeout=300)
    if run.returncode != 0 or not os.path.isfile(os.path.join(work, "mm.dat")):
        pytest.fail(f"ngspice failed: {(run.stdout + run.stderr)[-600:]}")
    with open(os.path.join(work, "mm.dat")) as fh:
        names = fh.readline().split()
        values = [float(x) for x in fh.readline().split()]
    # wrdata writes the sweep's value before each vector: keep the vectors by name
    table = {n.lower(): v for n, v in zip(names, values)}
    return {s: np.array([-table[f"i(v{s}{k})"] for k in range(COPIES)]) for s in "abc"}


def test_mult_gives_the_mismatch_of_the_units():
    """50 copies of each at tt, one op: N units, one instance m=N mult=N, one with m=N alone."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed: the test cannot run")
    with tempfile.TemporaryDirectory() as work:
        i = drain_currents(work)
    spread = {s: i[s].std() / i[s].mean() for s in i}
    # the same device on average
    assert i["b"].mean() == pytest.approx(i["a"].mean(), rel=0.01)
    assert i["c"].mean() == pytest.approx(i["a"].mean(), rel=0.05)
    # sixteen units and m=16 mult=16: one spread (50 draws each, within a factor of 1.5)
    assert 1 / 1.5 < spread["b"] / spread["a"] < 1.5
    # m=16 alone: one unit's draw for all sixteen, sqrt(16) = 4 times the spread
    assert 2.5 < spread["c"] / spread["a"] < 7


def test_every_schematic_copy_carries_its_mult():
    """Each instance of cells/*.spice with m=N also gives mult=N, so its draw is that of N."""
    cells = glob.glob(os.path.join(os.path.dirname(__file__), "..", "cells", "*.spice"))
    if not cells:
        pytest.fail("no cells/*.spice found")
    wrong = []
    for path in cells:
        for line in open(path):
            if line[:1] not in "xX":
                continue
            m = re.search(r"\sm=(\S+)", line)
            mult = re.search(r"\smult=(\S+)", line)
            if m and (mult is None or mult.group(1) != m.group(1)):
                wrong.append(f"{os.path.basename(path)}: {line.split()[0]}")
    assert not wrong, wrong
