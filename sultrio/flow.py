"""Figures of the sequencer's flow: routing violations and derated slack at each corner."""

import re
import sys
from pathlib import Path

DESIGN = "sky130hd/sultrio_seq/base"
CORNERS = ("slow", "fast")


def _read(path):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise ValueError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: cannot be read ({error})") from None


def route_violations(report, log):
    """Violations listed in the detailed router's DRC report.

    The router's log must show that detailed routing completed, and its last
    count of violations must equal the report's, so that an empty report
    from a router that stopped early is not read as clean.
    """
    listed = sum(1 for line in report.splitlines()
                 if line.strip().lower().startswith("violation type:"))
    if "Complete detail routing" not in log:
        raise ValueError("the detailed router's log does not show it completed")
    counts = re.findall(r"Number of violations = (\d+)\.", log)
    if not counts:
        raise ValueError("the detailed router's log gives no count of violations")
    if int(counts[-1]) != listed:
        raise ValueError(f"the DRC report lists {listed} violations, "
                         f"the router's log {counts[-1]}")
    return listed


def worst_slack_ns(text, kind):
    """Worst slack in ns from OpenSTA's report_worst_slack, kind 'max' (setup) or 'min' (hold)."""
    if kind not in ("max", "min"):
        raise ValueError(f"kind must be 'max' or 'min', got {kind!r}")
    values = re.findall(rf"^worst slack {kind} (\S+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise ValueError(f"{len(values)} lines of worst {kind} slack, one expected")
    try:
        value = float(values[0])
    except ValueError:
        raise ValueError(f"worst {kind} slack {values[0]!r} is not a number") from None
    if value != value or abs(value) == float("inf"):
        raise ValueError(f"worst {kind} slack is {values[0]}, so no path was timed")
    return value


def unannotated_nets(text):
    """Driven nets left without parasitics, as flow/timing.tcl counts them after read_spef."""
    values = re.findall(r"^unannotated nets (\d+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise ValueError(f"{len(values)} lines of unannotated nets, one expected")
    return int(values[0])


def figures(work):
    """route_violations, and setup and hold slack at each corner and the worst of them."""
    work = Path(work)
    report = _read(work / "reports" / DESIGN / "5_route_drc.rpt")
    log = _read(work / "logs" / DESIGN / "5_2_route.log")
    result = {"route_violations": route_violations(report, log)}
    for corner in CORNERS:
        text = _read(work / f"timing_{corner}.log")
        missing = unannotated_nets(text)
        if missing:
            raise ValueError(f"timing_{corner}.log: {missing} nets have no parasitics")
        result[f"setup_slack_{corner}_ns"] = worst_slack_ns(text, "max")
        result[f"hold_slack_{corner}_ns"] = worst_slack_ns(text, "min")
    result["setup_slack_ns"] = min(result[f"setup_slack_{c}_ns"] for c in CORNERS)
    result["hold_slack_ns"] = min(result[f"hold_slack_{c}_ns"] for c in CORNERS)
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m sultrio.flow WORK_FOLDER", file=sys.stderr)
        return 2
    try:
        result = figures(argv[0])
    except ValueError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:g}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
