"""Figures of the test logic's flow run: worst setup and hold slack over the slow and fast corners,
and the violations left after detailed routing.

    python3 -m ophrel.flowreport REPORTS_DIR LOGS_DIR

reads REPORTS_DIR/6_corner_slack.rpt (written by logic/flow/corner_slack.tcl after extraction),
REPORTS_DIR/5_route_drc.rpt and LOGS_DIR/5_2_route.log, and prints setup_ws_ns, hold_ws_ns and
drc_violations. Any missing or unreadable input is an error (exit 1).
"""

import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

_HEADER = re.compile(r"^corner (\S+) (\S+)$")
_ROW = re.compile(r"^(\S+)\s+(-?\d+(?:\.\d+)?)$")
_VIOLATIONS = re.compile(r"Number of violations = (\d+)\.")


def corner_slacks(text):
    """{(corner, check): worst slack in ns} from the per-corner slack report."""
    slacks = {}
    key = None
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("Group") or set(line) == {"-"}:
            continue
        header = _HEADER.match(line)
        if header:
            key = (header.group(1), header.group(2))
            if key in slacks:
                raise ValueError(f"section {key} given twice")
            slacks[key] = None
            continue
        row = _ROW.match(line)
        if not row or key is None:
            raise ValueError(f"unreadable slack line: {raw!r}")
        value = float(row.group(2))
        slacks[key] = value if slacks[key] is None else min(slacks[key], value)
    for corner in CORNERS:
        for check in CHECKS:
            if slacks.get((corner, check)) is None:
                raise ValueError(f"no {check} slack for corner {corner}")
    return slacks


def worst(slacks, check):
    """Worst (least) slack of one check over the corners."""
    return min(slacks[(corner, check)] for corner in CORNERS)


def drc_count(report):
    """Violations listed in the detailed router's final report."""
    count = 0
    for raw in report.splitlines():
        if not raw.strip():
            continue
        if raw.startswith("violation type:"):
            count += 1
        elif not raw[0].isspace():
            raise ValueError(f"unreadable drc line: {raw!r}")
    return count


def route_log_count(log):
    """The detailed router's last count of violations."""
    counts = _VIOLATIONS.findall(log)
    if not counts:
        raise ValueError("the route log gives no count of violations")
    return int(counts[-1])


def figures(reports, logs):
    reports, logs = Path(reports), Path(logs)
    slacks = corner_slacks((reports / "6_corner_slack.rpt").read_text())
    listed = drc_count((reports / "5_route_drc.rpt").read_text())
    logged = route_log_count((logs / "5_2_route.log").read_text())
    if listed != logged:
        raise ValueError(f"drc report lists {listed} violations, the route log {logged}")
    return {
        "setup_ws_ns": worst(slacks, "setup"),
        "hold_ws_ns": worst(slacks, "hold"),
        "drc_violations": listed,
    }


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m ophrel.flowreport REPORTS_DIR LOGS_DIR", file=sys.stderr)
        return 2
    try:
        result = figures(*argv)
    except (OSError, ValueError) as err:
        print(f"flowreport: {err}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
