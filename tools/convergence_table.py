#!/usr/bin/env python3
"""Convergence table: the converge deck with the benches' integration setting against the same deck
with the tighter reference, at each corner, from the folders that `make convergence` fills."""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError  # noqa: E402
from post_converter import converge  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
OFFSET_TOLERANCE_MV = 0.1


def cpu_seconds(text):
    found = re.findall(r"Transient analysis time\s*=\s*(\S+)", text)
    if not found:
        raise MeasureError("the log gives no transient analysis time")
    return float(found[-1])


def result(log):
    """Codes, searched code, offset in mV and CPU seconds of one run's log."""
    log = Path(log)
    if not log.exists():
        raise MeasureError(f"{log} is missing")
    text = log.read_text(errors="replace")
    figures = dict(line.split(" = ") for line in converge(text, log.parent))
    return {"codes": tuple(int(float(figures[name])) for name in ("first_code", "second_code", "third_code")),
            "searched": int(float(figures["searched_code"])), "offset_mv": float(figures["offset_mv"]),
            "cpu_s": cpu_seconds(text)}


def compare(setting, reference):
    """Whether the setting gives the reference's codes exactly and its offset within the tolerance."""
    same_codes = setting["codes"] == reference["codes"] and setting["searched"] == reference["searched"]
    difference = abs(setting["offset_mv"] - reference["offset_mv"])
    return same_codes and difference <= OFFSET_TOLERANCE_MV, difference


def log_path(folder, bench, corner):
    return Path(folder) / f"{bench}_{corner}" / "spec" / bench / corner / "run.log"


def table(folder, corners=CORNERS):
    rows, agreed = [], True
    for corner in corners:
        setting = result(log_path(folder, "converge", corner))
        reference = result(log_path(folder, "converge_reference", corner))
        good, difference = compare(setting, reference)
        agreed &= good
        rows.append((corner, setting, reference, difference, "agrees" if good else "differs"))
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Corner", "     - Codes, setting", "     - Codes, reference", "     - Searched code",
             "     - Offset, setting (mV)", "     - Offset, reference (mV)", "     - Difference (mV)",
             "     - Analysis s, setting", "     - Analysis s, reference", "     - Verdict"]
    for corner, setting, reference, difference, verdict in rows:
        lines += [f"   * - {corner}",
                  f"     - {', '.join(map(str, setting['codes']))}",
                  f"     - {', '.join(map(str, reference['codes']))}",
                  f"     - {setting['searched']} and {reference['searched']}",
                  f"     - {setting['offset_mv']:.3f}", f"     - {reference['offset_mv']:.3f}",
                  f"     - {difference:.3f}", f"     - {setting['cpu_s']:.0f}", f"     - {reference['cpu_s']:.0f}",
                  f"     - {verdict}"]
    return "\n".join(lines) + "\n", agreed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default="build/convergence")
    arguments = parser.parse_args()
    try:
        text, agreed = table(arguments.folder)
    except (MeasureError, KeyError, ValueError) as error:
        print(f"convergence_table: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    if not agreed:
        print("convergence_table: the setting differs from the reference", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
