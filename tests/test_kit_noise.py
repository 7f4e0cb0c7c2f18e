"""The kit's res_high_po makes thermal noise in .noise, which the model's noise estimate of the
bias and rail nodes relies on (its dividers and filters are res_high_po)."""
import math
import os
import re
import subprocess

import pytest

from test_mult_mismatch import kit_head

K_B = 1.380649e-23


def test_res_high_po_makes_thermal_noise(tmp_path):
    head = kit_head()
    combined = os.path.join(os.environ["PDK_ROOT"], os.environ.get("PDK", "sky130A"),
                            "libs.tech", "combined")
    extra = ["continuous/models_diodes.spice", "continuous/models_resistors.spice",
             "continuous/models_capacitors.spice", "rescap/res_typical__cap_typical.spice"]
    for f in extra:
        if not os.path.isfile(os.path.join(combined, f)):
            pytest.fail(f"no kit file {f} under {combined}")
    lines = ["* res_high_po noise (tests/test_kit_noise.py)"] + head
    lines += [f".include {os.path.join(combined, f)}" for f in extra]
    lines += [
              "IS 0 a dc 10u ac 1",
              "XR a 0 0 sky130_fd_pr__res_high_po w=1 l=20",
              ".control", "op", "let r = v(a) / 10u", 'echo "r_ohm = $&r"',
              "noise v(a) IS lin 3 1e5 1e6",
              "setplot noise2", 'echo "onoise_total = $&onoise_total"',
              ".endc", ".end"]
    # the resistor alone on a node fed by a (noiseless) current source: its open-circuit
    # voltage noise is 4 k T R
    (tmp_path / "rn.sp").write_text("\n".join(lines) + "\n")
    run = subprocess.run(["ngspice", "-b", "rn.sp"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=300)
    log = run.stdout + run.stderr
    r = re.search(r"r_ohm = ([-+0-9.eE]+)", log)
    total = re.search(r"onoise_total = ([-+0-9.eE]+)", log)
    if run.returncode != 0 or not r or not total:
        pytest.fail(f"ngspice did not report: {log[-600:]}")
    r_ohm = float(r.group(1))
    assert 4e3 < r_ohm < 12e3, f"res_high_po w=1 l=20 is {r_ohm:.0f} ohm"
    expect = math.sqrt(4 * K_B * 300.15 * r_ohm * (1e6 - 1e5))
    assert float(total.group(1)) == pytest.approx(expect, rel=0.1)
