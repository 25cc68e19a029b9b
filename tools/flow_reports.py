"""Figures of the sequencer's routed design from OpenSTA, the detailed router and the antenna checker."""

import math
import re
from pathlib import Path

from measure import MeasureError, figure

CORNERS = ("slow", "fast")


def read(path):
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path} is missing")
    return path.read_text(errors="replace")


def worst_slack(text, check):
    """Slack in ns of the one 'worst slack max' (setup) or 'worst slack min' (hold) line."""
    found = re.findall(rf"^worst slack {check}\s+(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"expected one 'worst slack {check}' line, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasureError(f"worst slack {check} reads {found[0]!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"worst slack {check} is {found[0]}, so no path was timed")
    return value


def slacks(reports):
    """Setup and hold slack of each corner's report, and the worst of each over the corners."""
    if not reports:
        raise MeasureError("no corner was timed")
    setup = {corner: worst_slack(text, "max") for corner, text in reports.items()}
    hold = {corner: worst_slack(text, "min") for corner, text in reports.items()}
    return setup, hold, min(setup.values()), min(hold.values())


def router_violations(log):
    """DRC violations left by the last pass of the detailed router, from its log."""
    counts = list(re.finditer(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log))
    if not counts:
        raise MeasureError("the detailed router's log has no violation count")
    if "[INFO DRT-0198] Complete detail routing." not in log[counts[-1].end():]:
        raise MeasureError("the detailed router did not complete after its last count")
    return int(counts[-1].group(1))


def antenna_violations(text):
    """Nets that break the antenna rule, from the one check_antennas in the text."""
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", text)
    pins = re.findall(r"\[INFO ANT-0001\] Found (\d+) pin violations\.", text)
    if len(nets) != 1 or len(pins) != 1:
        raise MeasureError(f"expected one antenna check, found {len(nets)} net and {len(pins)} pin counts")
    if (int(nets[0]) == 0) != (int(pins[0]) == 0):
        raise MeasureError(f"{nets[0]} nets but {pins[0]} pins break the antenna rule")
    return int(nets[0])


def power(text):
    """Total and leakage power in watts from the Total row of OpenSTA's report_power."""
    if not re.search(r"^Group\s+Internal\s+Switching\s+Leakage\s+Total\s*$", text, re.MULTILINE):
        raise MeasureError("no report_power table")
    rows = re.findall(r"^Total((?:\s+\S+){4})\s+\S+%\s*$", text, re.MULTILINE)
    if len(rows) != 1:
        raise MeasureError(f"expected one Total row in report_power, found {len(rows)}")
    try:
        internal, switching, leakage, total = (float(word) for word in rows[0].split())
    except ValueError:
        raise MeasureError(f"unreadable Total row: {rows[0].strip()}") from None
    parts = (internal, switching, leakage, total)
    if not all(math.isfinite(part) and part >= 0 for part in parts) or total <= 0 or leakage <= 0:
        raise MeasureError(f"implausible Total row: {rows[0].strip()}")
    if not math.isclose(internal + switching + leakage, total, rel_tol=1e-3):
        raise MeasureError(f"the Total row does not add up: {rows[0].strip()}")
    return total, leakage


def figures(folder, route_log):
    """Figure lines from the reports that the flow script leaves in folder."""
    folder = Path(folder)
    reports = {corner: read(folder / f"timing_{corner}.rpt") for corner in CORNERS}
    setup, hold, worst_setup, worst_hold = slacks(reports)
    drc = router_violations(read(route_log))
    antennas = antenna_violations(read(folder / "antennas.rpt"))
    total, leakage = power(read(folder / "power_typical.rpt"))
    lines = [figure(f"setup_slack_{corner}_ns", setup[corner]) for corner in CORNERS]
    lines += [figure(f"hold_slack_{corner}_ns", hold[corner]) for corner in CORNERS]
    lines += [
        figure("setup_slack_ns", worst_setup),
        figure("hold_slack_ns", worst_hold),
        figure("drc_violations", drc),
        figure("antenna_violations", antennas),
        figure("route_violations", drc + antennas),
        figure("power_uw", total * 1e6),
        figure("leakage_nw", leakage * 1e9),
    ]
    return lines
