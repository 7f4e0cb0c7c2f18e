"""Short tests of the logic bench's reading of its simulators' summaries (tests/rtl/logic_bench.py):
known answers, and missing or garbled logs that must fail."""
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "rtl"))
import logic_bench  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
SCRIPT = os.path.join(os.path.dirname(__file__), "rtl", "logic_bench.py")


def case(name):
    with open(os.path.join(CASES, name)) as text:
        return text.read()


def test_random_bench_known_answers():
    passed = logic_bench.parse_rand(case("logic_rand_icarus_pass.log"), "icarus")
    assert passed["failures"] == 0
    assert passed["compares"] == 204394
    assert passed["cover"]["rewaits"] == 446
    failed = logic_bench.parse_rand(case("logic_rand_verilator_fail.log"), "verilator")
    assert failed["failures"] == 3
    # more failures than shown: the count is the summary's, not the lines'
    many = logic_bench.parse_rand(case("logic_rand_icarus_many.log"), "icarus")
    assert many["failures"] == 23556


def test_reset_known_answers():
    assert logic_bench.parse_reset(case("logic_reset_pass.log"))["unknown"] == 0
    found = logic_bench.parse_reset(case("logic_reset_unknown.log"))
    assert (found["unknown"], found["failures"]) == (2, 1)


def test_figures_sum_both_simulators_and_the_reset_test():
    icarus = logic_bench.parse_rand(case("logic_rand_icarus_many.log"), "icarus")
    verilator = logic_bench.parse_rand(case("logic_rand_verilator_fail.log"), "verilator")
    reset = logic_bench.parse_reset(case("logic_reset_unknown.log"))
    assert logic_bench.figures(icarus, verilator, reset) == {
        "failures": 23556 + 3 + 1, "reset_unknown": 2}
    passed = logic_bench.parse_rand(case("logic_rand_icarus_pass.log"), "icarus")
    reset_passed = logic_bench.parse_reset(case("logic_reset_pass.log"))
    assert logic_bench.figures(passed, verilator, reset_passed) == {
        "failures": 3, "reset_unknown": 0}


@pytest.mark.parametrize("name", [
    "logic_rand_missing.log",         # crashed before its summary
    "logic_rand_garbled.log",         # a field without its number
    "logic_rand_shown_mismatch.log",  # a FAIL line under a summary of no failure
])
def test_bad_random_logs_fail(name):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_rand(case(name), "icarus")


def test_random_log_of_the_other_simulator_fails():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_rand(case("logic_rand_icarus_pass.log"), "verilator")


def test_two_summaries_fail():
    text = case("logic_rand_icarus_pass.log")
    summary = [line for line in text.splitlines() if line.startswith("SUMMARY")][0]
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_rand(text + summary + "\n", "icarus")


def test_empty_log_fails():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_rand("", "icarus")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_reset("")


@pytest.mark.parametrize("text", [
    case("logic_reset_garbled.log"),
    # two unknown samples counted, one shown
    case("logic_reset_unknown.log").replace("unknown=2", "unknown=3"),
    # a failure counted and not shown
    case("logic_reset_pass.log").replace("failures=0", "failures=1"),
])
def test_bad_reset_logs_fail(text):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_reset(text)


# ---- the whole command, with stand-ins for the simulators that play the cases' logs

STUB_IVERILOG = """#!/bin/sh
out=""; top=""
while [ $# -gt 0 ]; do
  case "$1" in -o) out="$2"; shift;; -s) top="$2"; shift;; esac
  shift
done
echo "$top" > "$out"
"""

STUB_VVP = """#!/bin/sh
read top < "$2"
if [ "$top" = tb_pa_ctrl_rand ]; then /bin/cat "$LOGIC_RAND_ICARUS"; else /bin/cat "$LOGIC_RESET"; fi
exit "${LOGIC_VVP_RC:-0}"
"""

STUB_VERILATOR = """#!/bin/sh
mdir=""; name=""
while [ $# -gt 0 ]; do
  case "$1" in --Mdir) mdir="$2"; shift;; -o) name="$2"; shift;; esac
  shift
done
/bin/mkdir -p "$mdir"
printf '#!/bin/sh\\n/bin/cat "$LOGIC_RAND_VERILATOR"\\n' > "$mdir/$name"
/bin/chmod +x "$mdir/$name"
"""


def run_with_stubs(tmp_path, tools, **logs):
    stubs = tmp_path / "bin"
    stubs.mkdir()
    for name, text in tools.items():
        path = stubs / name
        path.write_text(text)
        path.chmod(0o755)
    env = {"PATH": str(stubs), "SIGNOFF_DIR": str(tmp_path / "out"),
           "LOGIC_RAND_ICARUS": os.path.join(CASES, logs.get("icarus", "logic_rand_icarus_pass.log")),
           "LOGIC_RAND_VERILATOR": os.path.join(CASES, logs.get("verilator", "logic_rand_verilator_fail.log")),
           "LOGIC_RESET": os.path.join(CASES, logs.get("reset", "logic_reset_unknown.log"))}
    if "vvp_rc" in logs:
        env["LOGIC_VVP_RC"] = logs["vvp_rc"]
    return subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True,
                          timeout=60, check=False)


ALL_TOOLS = {"iverilog": STUB_IVERILOG, "vvp": STUB_VVP, "verilator": STUB_VERILATOR}


def test_command_prints_two_figures(tmp_path):
    done = run_with_stubs(tmp_path, ALL_TOOLS)
    assert done.returncode == 0, done.stderr
    assert done.stdout == "failures = 4\nreset_unknown = 2\n"


@pytest.mark.parametrize("tools,logs", [
    ({"iverilog": STUB_IVERILOG, "vvp": STUB_VVP}, {}),              # no Verilator
    (ALL_TOOLS, {"icarus": "logic_rand_missing.log"}),               # no summary
    (ALL_TOOLS, {"verilator": "logic_rand_garbled.log"}),            # garbled summary
    (ALL_TOOLS, {"reset": "logic_reset_garbled.log"}),               # garbled reset summary
    (ALL_TOOLS, {"icarus": "logic_rand_icarus_pass.log", "vvp_rc": "139"}),  # crash
    ({**ALL_TOOLS, "iverilog": "#!/bin/sh\nexit 1\n"}, {}),          # build fails
])
def test_command_gives_no_figure_when_it_cannot_run(tmp_path, tools, logs):
    done = run_with_stubs(tmp_path, tools, **logs)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "logic:" in done.stderr
