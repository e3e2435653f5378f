# ------------------------------------------------------------------------------
# figures.py  Routing and slack figures from the flow's reports
# ------------------------------------------------------------------------------
"""Print route_violations, slack_slow_ns and slack_fast_ns of a flow run.

Each corner's slack is the worse of its setup and hold slack. The run also
fails when an analog control is driven through logic instead of straight
from a register or the clock gate.
"""

import argparse
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
CONTROLS = (["sample", "comp_clk", "vcm_pd", "wake"]
            + [f"plate_up[{bit}]" for bit in range(7)]
            + [f"plate_down[{bit}]" for bit in range(7)])
CLEAN_SOURCES = ("register", "clock_gate")

ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."
ROUTE_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$", re.MULTILINE)
SLACK_LINE = re.compile(r"^(\S+)\s+(\S+)\s+(\S+)$")
SOURCE_LINE = re.compile(r"^(\S+)\s+(\S+)\s+(\S+)$")


class ReportError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no such report")
    return path.read_text()


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------
def route_violations(log, drc_report):
    """Violations left after the last pass of the detailed router."""
    text = read(log)
    if ROUTE_DONE not in text:
        raise ReportError(f"{log}: detailed routing did not complete")
    counts = ROUTE_COUNT.findall(text)
    if not counts:
        raise ReportError(f"{log}: no violation count")
    violations = int(counts[-1])

    # The router writes its report empty when nothing is left.
    listed = read(drc_report).strip()
    if (violations == 0) != (listed == ""):
        raise ReportError(f"{drc_report}: disagrees with {violations} violations in the log")
    return violations


def corner_slack(report):
    """{corner: worse of setup and hold slack} in ns."""
    slack = {}
    for number, line in enumerate(read(report).splitlines(), 1):
        if not line.strip():
            continue
        match = SLACK_LINE.match(line.strip())
        if not match or match[1] not in CORNERS or match[2] not in CHECKS:
            raise ReportError(f"{report}:{number}: unreadable line '{line}'")
        try:
            value = float(match[3])
        except ValueError:
            raise ReportError(f"{report}:{number}: slack '{match[3]}' is not a number") from None
        if value != value or abs(value) > 1e6:
            raise ReportError(f"{report}:{number}: slack {match[3]} out of range")
        key = (match[1], match[2])
        if key in slack:
            raise ReportError(f"{report}:{number}: {match[1]} {match[2]} given twice")
        slack[key] = value

    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS
               if (corner, check) not in slack]
    if missing:
        raise ReportError(f"{report}: no slack for {', '.join(missing)}")
    return {corner: min(slack[corner, check] for check in CHECKS) for corner in CORNERS}


def decoded_controls(report):
    """Analog controls whose driver, past buffers, is not a register or clock gate."""
    kinds = {}
    for number, line in enumerate(read(report).splitlines(), 1):
        if not line.strip():
            continue
        match = SOURCE_LINE.match(line.strip())
        if not match:
            raise ReportError(f"{report}:{number}: unreadable line '{line}'")
        kinds[match[1]] = match[2]
    missing = [name for name in CONTROLS if name not in kinds]
    if missing:
        raise ReportError(f"{report}: no source for {', '.join(missing)}")
    return sorted(name for name in CONTROLS if kinds[name] not in CLEAN_SOURCES)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("reports", type=Path, help="the flow's reports folder")
    parser.add_argument("logs", type=Path, help="the flow's logs folder")
    args = parser.parse_args(argv)

    try:
        violations = route_violations(args.logs / "5_2_route.log", args.reports / "5_route_drc.rpt")
        slack = corner_slack(args.reports / "6_corner_slack.rpt")
        decoded = decoded_controls(args.reports / "6_control_sources.rpt")
    except ReportError as error:
        print(f"ERROR: {error}")
        return 1

    print(f"route_violations = {violations}")
    for corner in CORNERS:
        print(f"slack_{corner}_ns = {slack[corner]:.4f}")
    if decoded:
        print(f"ERROR: analog controls driven through logic: {' '.join(decoded)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
