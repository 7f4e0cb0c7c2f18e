#!/usr/bin/env python3
"""Command bench `logic` of pa_ctrl: the random bench in Icarus and in Verilator, and the
reset test in Icarus.

Prints two figures on stdout, `failures = N` (both simulators' random benches, their directed
cases and the reset test's own checks) and `reset_unknown = N`, and nothing else there. A
missing tool, a failed build, a crash, a time-out or a summary that is missing or does not
read exactly gives no figure and a non-zero exit. Builds and logs go to $SIGNOFF_DIR, or to
build/rtl/logic when it is not set.
"""

import os
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
RTL = "rtl/pa_ctrl.sv"
RAND_TB = "tests/rtl/tb_pa_ctrl_rand.sv"
RESET_TB = "tests/rtl/tb_pa_ctrl_reset.sv"

# Each step's limit. The random bench takes ~12 s in Icarus; Verilator's build ~45 s on two
# cores.
TIMEOUT_S = 900

# Verilator's -Wall, less the warnings of bench style (blocking assignments in the bench's
# monitors, initialised variables, delays it cannot size, bits of the model's state a
# function leaves unread). Warnings that the design's code could raise stay fatal.
VERILATOR_WARN = ["-Wall", "-Wno-BLKSEQ", "-Wno-PROCASSINIT", "-Wno-INITIALDLY",
                  "-Wno-ZERODLY", "-Wno-UNUSEDSIGNAL"]

MODEL_SHOWN = 100  # model failures a random bench prints at most
UNKNOWN_SHOWN = 100  # unknown samples the reset test prints at most


class BenchError(Exception):
    """A bench that cannot give its figures."""


RAND_SUMMARY = re.compile(
    r"SUMMARY pa_ctrl_rand sim=(?P<sim>\S+) seeds=(?P<seeds>\d+) cycles=(?P<cycles>\d+) "
    r"edges=(?P<edges>\d+) compares=(?P<compares>\d+) checks=(?P<checks>\d+) "
    r"failures=(?P<failures>\d+) shown=(?P<shown>\d+)")
RAND_COVER = re.compile(
    r"COVER sim=(?P<sim>\S+) window_edges=(?P<window_edges>\d+) edge_changes=(?P<edge_changes>\d+) "
    r"ambiguous=(?P<ambiguous>\d+) drv_rises=(?P<drv_rises>\d+) rewaits=(?P<rewaits>\d+) "
    r"turnoffs=(?P<turnoffs>\d+) resets=(?P<resets>\d+)")
FAIL_LINE = re.compile(r"FAIL (?P<check>\S+) t_ps=\d+ cycle=\d+ .*")
RESET_SUMMARY = re.compile(
    r"SUMMARY pa_ctrl_reset sim=(?P<sim>\S+) copies=(?P<copies>\d+) samples=(?P<samples>\d+) "
    r"unknown=(?P<unknown>\d+) failures=(?P<failures>\d+)")
UNKNOWN_LINE = re.compile(r"UNKNOWN copy=\d+ t_ps=\d+ at=\S+ BIAS_EN=. DRV_EN=. READY=.")
RESET_FAIL_LINE = re.compile(r"FAIL \S+ .*")


def _one(lines, prefix, pattern, what):
    """The single line that starts with prefix, matched whole by pattern."""
    found = [line for line in lines if line.startswith(prefix)]
    if not found:
        raise BenchError(f"{what}: no '{prefix.strip()}' line")
    if len(found) > 1:
        raise BenchError(f"{what}: {len(found)} '{prefix.strip()}' lines")
    match = pattern.fullmatch(found[0])
    if match is None:
        raise BenchError(f"{what}: unreadable line: {found[0]!r}")
    return {k: (v if k == "sim" else int(v)) for k, v in match.groupdict().items()}


def parse_rand(text, sim):
    """Summary of a random bench's log from simulator sim ('icarus' or 'verilator')."""
    what = f"random bench, {sim}"
    lines = [line.rstrip("\r") for line in text.splitlines()]
    summary = _one(lines, "SUMMARY ", RAND_SUMMARY, what)
    cover = _one(lines, "COVER ", RAND_COVER, what)
    for found in (summary, cover):
        if found["sim"] != sim:
            raise BenchError(f"{what}: the log is from {found['sim']}")
    for key in ("seeds", "cycles", "compares", "checks"):
        if summary[key] == 0:
            raise BenchError(f"{what}: {key} is 0")
    if summary["edges"] < summary["seeds"] * summary["cycles"]:
        raise BenchError(f"{what}: {summary['edges']} edges, fewer than the streams' "
                         f"{summary['seeds'] * summary['cycles']}")
    fails = [line for line in lines if line.startswith("FAIL")]
    for line in fails:
        if FAIL_LINE.fullmatch(line) is None:
            raise BenchError(f"{what}: unreadable line: {line!r}")
    model = sum(1 for line in fails if line.startswith("FAIL model "))
    if len(fails) != summary["shown"]:
        raise BenchError(f"{what}: {len(fails)} FAIL lines, the summary says {summary['shown']}")
    if summary["shown"] > summary["failures"] or model > MODEL_SHOWN:
        raise BenchError(f"{what}: {summary['shown']} shown of {summary['failures']} failures")
    if summary["failures"] > 0 and summary["shown"] == 0:
        raise BenchError(f"{what}: {summary['failures']} failures and none shown")
    summary_at = next(i for i, line in enumerate(lines) if line.startswith("SUMMARY "))
    if any(line.startswith("FAIL") for line in lines[summary_at:]):
        raise BenchError(f"{what}: FAIL lines after the summary")
    summary["cover"] = cover
    return summary


def parse_reset(text):
    """Summary of the reset test's log (Icarus)."""
    what = "reset test"
    lines = [line.rstrip("\r") for line in text.splitlines()]
    summary = _one(lines, "SUMMARY ", RESET_SUMMARY, what)
    if summary["sim"] != "icarus":
        raise BenchError(f"{what}: the log is from {summary['sim']}")
    if summary["copies"] == 0 or summary["samples"] == 0:
        raise BenchError(f"{what}: nothing sampled")
    unknown_lines = [line for line in lines if line.startswith("UNKNOWN")]
    for line in unknown_lines:
        if UNKNOWN_LINE.fullmatch(line) is None:
            raise BenchError(f"{what}: unreadable line: {line!r}")
    if len(unknown_lines) != min(summary["unknown"], UNKNOWN_SHOWN):
        raise BenchError(f"{what}: {len(unknown_lines)} UNKNOWN lines, the summary says "
                         f"{summary['unknown']}")
    fail_lines = [line for line in lines if line.startswith("FAIL")]
    for line in fail_lines:
        if RESET_FAIL_LINE.fullmatch(line) is None:
            raise BenchError(f"{what}: unreadable line: {line!r}")
    if len(fail_lines) != summary["failures"]:
        raise BenchError(f"{what}: {len(fail_lines)} FAIL lines, the summary says "
                         f"{summary['failures']}")
    return summary


def figures(icarus, verilator, reset):
    """The bench's two figures from the three parsed summaries."""
    return {
        "failures": icarus["failures"] + verilator["failures"] + reset["failures"],
        "reset_unknown": reset["unknown"],
    }


def _run(cmd, log, cwd):
    """Runs cmd with its output in log; a non-zero exit or a time-out is an error."""
    start = time.monotonic()
    with open(log, "w") as out:
        try:
            done = subprocess.run(cmd, cwd=cwd, stdout=out, stderr=subprocess.STDOUT,
                                  timeout=TIMEOUT_S, check=False)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{cmd[0]}: no end after {TIMEOUT_S} s (log {log})") from None
    if done.returncode != 0:
        raise BenchError(f"{cmd[0]} exited with {done.returncode} (log {log})")
    return time.monotonic() - start


def _read(log):
    with open(log, errors="replace") as text:
        return text.read()


def run(out_dir):
    for tool in ("iverilog", "vvp", "verilator"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    os.makedirs(out_dir, exist_ok=True)
    rtl = os.path.join(ROOT, RTL)
    rand_tb = os.path.join(ROOT, RAND_TB)
    reset_tb = os.path.join(ROOT, RESET_TB)
    times = {}

    # Icarus: random bench and reset test
    rand_vvp = os.path.join(out_dir, "rand.vvp")
    reset_vvp = os.path.join(out_dir, "reset.vvp")
    times["icarus build"] = _run(
        ["iverilog", "-g2012", "-Wall", "-s", "tb_pa_ctrl_rand", "-o", rand_vvp, rtl, rand_tb],
        os.path.join(out_dir, "icarus_rand_build.log"), out_dir)
    times["icarus build"] += _run(
        ["iverilog", "-g2012", "-Wall", "-s", "tb_pa_ctrl_reset", "-o", reset_vvp, rtl, reset_tb],
        os.path.join(out_dir, "icarus_reset_build.log"), out_dir)
    log = os.path.join(out_dir, "icarus_rand.log")
    times["icarus random"] = _run(["vvp", "-n", rand_vvp], log, out_dir)
    icarus = parse_rand(_read(log), "icarus")
    log = os.path.join(out_dir, "icarus_reset.log")
    times["icarus reset"] = _run(["vvp", "-n", reset_vvp], log, out_dir)
    reset = parse_reset(_read(log))

    # Verilator: random bench, two build jobs
    mdir = os.path.join(out_dir, "verilator")
    times["verilator build"] = _run(
        ["verilator", "--binary", "--timing", "-j", "2", *VERILATOR_WARN,
         "--top-module", "tb_pa_ctrl_rand", "--Mdir", mdir, "-o", "Vtb_pa_ctrl_rand",
         rtl, rand_tb],
        os.path.join(out_dir, "verilator_build.log"), out_dir)
    log = os.path.join(out_dir, "verilator_rand.log")
    times["verilator random"] = _run([os.path.join(mdir, "Vtb_pa_ctrl_rand")], log, out_dir)
    verilator = parse_rand(_read(log), "verilator")

    for sim, found in (("icarus", icarus), ("verilator", verilator)):
        cover = found["cover"]
        print(f"logic: {sim} random bench, {found['failures']} failures in {found['compares']} "
              f"samples and {found['checks']} checks; {cover['drv_rises']} DRV_EN rises, "
              f"{cover['rewaits']} after a BIAS_OK loss, {cover['ambiguous']} samples with more "
              f"than one outcome allowed", file=sys.stderr)
    print(f"logic: reset test, {reset['unknown']} unknown in {reset['samples']} samples, "
          f"{reset['failures']} failures", file=sys.stderr)
    print("logic: seconds " + ", ".join(f"{k} {v:.1f}" for k, v in times.items()),
          file=sys.stderr)
    return figures(icarus, verilator, reset)


def main():
    out_dir = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "rtl", "logic")
    try:
        found = run(os.path.abspath(out_dir))
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    print(f"failures = {found['failures']}")
    print(f"reset_unknown = {found['reset_unknown']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
