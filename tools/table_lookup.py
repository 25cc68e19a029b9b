#!/usr/bin/env python3
"""Look up the device tables: the row nearest a current density, for sizing by hand."""

import argparse
import csv
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def rows(device):
    with open(ROOT / "tables" / f"gmid_{device}.csv") as handle:
        return list(csv.DictReader(line for line in handle if not line.startswith("#")))


def nearest(device, corner, length, density):
    """The table row of this device, corner and length whose current density is nearest, in uA/um."""
    found = [row for row in rows(device) if row["corner"] == corner and float(row["l_um"]) == length]
    if not found:
        raise ValueError(f"no rows for {device} at {corner}, L = {length} um")
    return min(found, key=lambda row: abs(float(row["id_per_w_ua_um"]) - density))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("device")
    parser.add_argument("length", type=float)
    parser.add_argument("density", type=float, help="uA/um")
    arguments = parser.parse_args()
    for corner in ("tt", "ss_cold", "ff_hot"):
        row = nearest(arguments.device, corner, arguments.length, arguments.density)
        print(corner, " ".join(f"{key}={row[key]}" for key in ("vgs", "id_per_w_ua_um", "gm_id", "gm_gds", "ft_ghz")))
    return 0


if __name__ == "__main__":
    sys.exit(main())
