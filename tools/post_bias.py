#!/usr/bin/env python3
"""Bias start-up times from the bias bench, at VBN and at the comparator's tails, after power-down release
and after the supply ramp, once its device copies are found to match the schematic."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, figure, read_table, settle_time  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RELEASE = 2e-6
RAMP = 10e-6
TOLERANCE = 0.02
LEAST_CURRENT = 1e-6

# the bench's device copies and the schematic's devices that they stand for, inside instance x1
COPIES = {"xm1copy": "xm1", "xm2copy": "xm2a", "xmstcopy": "xmst", "xmsencopy": "xmsen"}
INSTANCE = "x1"


def elements(text):
    """Element lines as lower-case word lists, continuations joined, up to a .control block."""
    lines = []
    for raw in text.lower().splitlines():
        line = raw.split("$")[0].strip()
        if line.startswith(".control"):
            break
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    return [line.split() for line in lines]


def unity(word):
    try:
        return float(word) == 1
    except ValueError:
        return False


def check_copies(deck, schematic):
    """Each copy in the deck must have its original's model and sizes, and each of its terminals must
    be the original's node in x1, directly or through a unity voltage copy."""
    bench = {words[0]: words for words in elements(deck)}
    subcircuit = [words for words in elements(schematic) if words[0] == ".subckt" and words[1] == "bias"]
    if not subcircuit or INSTANCE not in bench:
        raise MeasureError("the deck has no bias instance x1 or the schematic no subcircuit bias")
    ports = dict(zip(subcircuit[0][2:], bench[INSTANCE][1:-1]))
    original = {words[0]: words for words in elements(schematic)}
    copied = {words[1]: words[3] for words in bench.values()
              if words[0].startswith("e") and len(words) == 6 and words[2] == words[4] == "0" and unity(words[5])}

    def in_bench(net):
        return ports.get(net, f"{INSTANCE}.{net}")

    for copy, name in COPIES.items():
        if copy not in bench or name not in original:
            raise MeasureError(f"{copy} or its original {name} is missing")
        mine, theirs = bench[copy], original[name]
        if mine[5:] != theirs[5:]:
            raise MeasureError(f"{copy} is {' '.join(mine[5:])}, but {name} is {' '.join(theirs[5:])}")
        for terminal, node, net in zip(("drain", "gate", "source", "body"), mine[1:5], theirs[1:5]):
            if copied.get(node, node) != in_bench(net):
                raise MeasureError(f"{copy}'s {terminal} follows {copied.get(node, node)}, not {in_bench(net)}")


def startup(folder):
    """Start-up of the bias current at VBN and of the comparator's tail current behind its filter."""
    columns = ["released", "ramped", "tail_released", "tail_ramped"]
    table = read_table(Path(folder) / "bias_startup.txt", ["time"] + columns)
    lines = []
    for name, start in (("released", RELEASE), ("ramped", RAMP)):
        for reading, prefix in ((name, ""), (f"tail_{name}", "tail_")):
            current = abs(table[reading])
            if current[-1] < LEAST_CURRENT:
                raise MeasureError(f"the {reading} current ends at {current[-1] * 1e6:.3f} uA, so it did not start")
            lines.append(figure(f"{prefix}startup_us", settle_time(table["time"], current, start, TOLERANCE) * 1e6))
        lines.append(figure(f"{name}_ua", abs(table[name][-1]) * 1e6))
    return lines


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        deck = folder / "run.sp"
        if not deck.exists():
            raise MeasureError(f"{deck} is missing")
        check_copies(deck.read_text(), (ROOT / "cells" / "bias.spice").read_text())
        print("\n".join(startup(folder)))
    except MeasureError as error:
        print(f"post_bias: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
