#!/usr/bin/env python3
"""Bias start-up times from the bias bench: after power-down release and after the supply ramp."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, figure, read_table, settle_time  # noqa: E402

RELEASE = 2e-6
RAMP = 10e-6
TOLERANCE = 0.02
LEAST_CURRENT = 1e-6


def startup(folder):
    table = read_table(Path(folder) / "bias_startup.txt", ["time", "released", "ramped"])
    lines = []
    for name, start in (("released", RELEASE), ("ramped", RAMP)):
        current = abs(table[name])
        if current[-1] < LEAST_CURRENT:
            raise MeasureError(f"the {name} bias ends at {current[-1] * 1e6:.3f} uA, so it did not start")
        lines.append(figure("startup_us", settle_time(table["time"], current, start, TOLERANCE) * 1e6))
        lines.append(figure(f"{name}_ua", current[-1] * 1e6))
    return lines


def main():
    try:
        print("\n".join(startup(os.environ.get("SIGNOFF_DIR", "."))))
    except MeasureError as error:
        print(f"post_bias: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
