"""Figures of the pa_ctrl flow: python3 flow/figures.py --sta CORNER=RPT ... --drc RPT --antenna LOG"""
import argparse
import re
import sys

SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
PATH_TYPE = re.compile(r"^Path Type: (\S+)\s*$")
SECTIONS = ("check_setup", "setup", "hold", "end")

VIOLATION = re.compile(r"^violation type: \S.*$")
SOURCES = re.compile(r"^\tsrcs:.*$")
BOX = re.compile(r"^\tbbox = \(\s*-?[\d.]+,\s*-?[\d.]+\s*\) - \(\s*-?[\d.]+,\s*-?[\d.]+\s*\) on Layer \S+\s*$")

ANTENNA = {
    "nets": re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$"),
    "pins": re.compile(r"^\[INFO ANT-0001\] Found (\d+) pin violations\.\s*$"),
}


class ReportError(Exception):
    pass


def read_lines(path):
    try:
        with open(path) as handle:
            return handle.read().splitlines()
    except OSError as error:
        raise ReportError(f"{path}: cannot read ({error.strerror})") from None


def path_slacks(path, lines, kind):
    """Slacks of the paths in one section; every path must be of this kind (max or min)."""
    slacks = []
    open_paths = 0
    for line in lines:
        if "No paths found" in line:
            raise ReportError(f"{path}: no {kind} path found")
        match = PATH_TYPE.match(line)
        if match:
            if match.group(1) != kind:
                raise ReportError(f"{path}: a {match.group(1)} path among the {kind} paths")
            open_paths += 1
            continue
        if re.search(r"\bslack\b", line):
            match = SLACK.match(line)
            if not match:
                raise ReportError(f"{path}: cannot read slack line {line.strip()!r}")
            value, status = float(match.group(1)), match.group(2)
            if (status == "MET" and value < 0) or (status == "VIOLATED" and value > 0):
                raise ReportError(f"{path}: slack {value} marked {status}")
            if open_paths != 1:
                raise ReportError(f"{path}: slack line {line.strip()!r} without its path's type")
            open_paths = 0
            slacks.append(value)
    if open_paths:
        raise ReportError(f"{path}: a {kind} path without its slack")
    if not slacks:
        raise ReportError(f"{path}: no {kind} slack")
    return slacks


def read_sta(path):
    """Worst setup and hold slack (ns) of one corner's report from flow/sta.tcl."""
    lines = read_lines(path)
    where = {}
    for name in SECTIONS:
        found = [index for index, line in enumerate(lines) if line.strip() == name]
        if len(found) != 1:
            raise ReportError(f"{path}: {len(found)} lines {name!r}, one expected")
        where[name] = found[0]
    order = [where[name] for name in SECTIONS]
    if order != sorted(order):
        raise ReportError(f"{path}: sections out of order")
    if any(line.strip() for line in lines[where["end"] + 1:]):
        raise ReportError(f"{path}: text after 'end'")

    unchecked = [line.strip() for line in lines[where["check_setup"] + 1:where["setup"]] if line.strip()]
    if unchecked:
        raise ReportError(f"{path}: check_setup: {unchecked[0]}")

    setup = path_slacks(path, lines[where["setup"] + 1:where["hold"]], "max")
    hold = path_slacks(path, lines[where["hold"] + 1:where["end"]], "min")
    return min(setup), min(hold)


def read_drc(path):
    """Count of violations in the detailed router's DRC report (empty when clean)."""
    count = 0
    boxes = 0
    for line in read_lines(path):
        if VIOLATION.match(line):
            if count != boxes:
                raise ReportError(f"{path}: violation {count} has no bbox line")
            count += 1
        elif SOURCES.match(line) and count:
            continue
        elif BOX.match(line) and count:
            boxes += 1
            if boxes != count:
                raise ReportError(f"{path}: two bbox lines for violation {count}")
        elif line.strip():
            raise ReportError(f"{path}: cannot read line {line!r}")
    if count != boxes:
        raise ReportError(f"{path}: violation {count} has no bbox line")
    return count


def read_antenna(path):
    """Violating nets from the log of check_antennas (its ANT-0002 line; ANT-0001 must stand too)."""
    counts = {}
    for line in read_lines(path):
        if re.search(r"\[(ERROR|CRITICAL)", line):
            raise ReportError(f"{path}: {line.strip()}")
        if "ANT-0001" not in line and "ANT-0002" not in line:
            continue
        for name, pattern in ANTENNA.items():
            match = pattern.match(line.strip())
            if match:
                if name in counts:
                    raise ReportError(f"{path}: two antenna counts of {name}")
                counts[name] = int(match.group(1))
                break
        else:
            raise ReportError(f"{path}: cannot read line {line.strip()!r}")
    for name in ANTENNA:
        if name not in counts:
            raise ReportError(f"{path}: no antenna count of {name}")
    if (counts["nets"] == 0) != (counts["pins"] == 0):
        raise ReportError(f"{path}: {counts['nets']} nets but {counts['pins']} pins in violation")
    return counts["nets"]


def figures(sta, drc, antenna):
    """sta: {corner: report}. Returns the three figures and each corner's slacks."""
    if not sta:
        raise ReportError("no timing report")
    corners = {corner: read_sta(path) for corner, path in sta.items()}
    setup = min(value[0] for value in corners.values())
    hold = min(value[1] for value in corners.values())
    violations = read_drc(drc) + read_antenna(antenna)
    return {"setup_slack_ns": setup, "hold_slack_ns": hold, "violations": violations}, corners


def corner_report(text):
    corner, sep, path = text.partition("=")
    if not sep or not corner or not path:
        raise argparse.ArgumentTypeError(f"expected CORNER=REPORT, got {text!r}")
    return corner, path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--sta", type=corner_report, action="append", default=[], required=True,
                        help="CORNER=REPORT from flow/sta.tcl, once for each corner")
    parser.add_argument("--drc", required=True, help="the detailed router's DRC report")
    parser.add_argument("--antenna", required=True, help="the log of check_antennas")
    args = parser.parse_args(argv)
    sta = dict(args.sta)
    if len(sta) != len(args.sta):
        parser.error("a corner given twice")
    # every report is read before the first figure is printed, so a failure prints none
    try:
        values, corners = figures(sta, args.drc, args.antenna)
    except ReportError as error:
        print(f"figures.py: {error}", file=sys.stderr)
        return 1
    for corner, (setup, hold) in corners.items():
        print(f"{corner}: setup slack {setup:.4f} ns, hold slack {hold:.4f} ns", file=sys.stderr)
    print(f"setup_slack_ns = {values['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.4f}")
    print(f"violations = {values['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
