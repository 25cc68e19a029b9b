#!/usr/bin/env python3
"""CPU seconds of every bench run of a signoff output folder, from ngspice's transient analysis time,
as the README's bench table: the slowest run of each bench, its corner, and the bench's total."""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError  # noqa: E402

TIME = re.compile(r"Transient analysis time\s*=\s*(\S+)")


def run_seconds(log):
    found = TIME.findall(Path(log).read_text(errors="replace"))
    if not found:
        raise MeasureError(f"{log} gives no transient analysis time")
    try:
        return float(found[-1])
    except ValueError:
        raise MeasureError(f"{log}: unreadable time {found[-1]}") from None


def ngspice_log(log):
    """Whether a log is ngspice's own, by the circuit line that ngspice prints in batch mode."""
    with open(log, errors="replace") as handle:
        return any(line.startswith("Circuit:") for _, line in zip(range(40), handle))


def command_seconds(run):
    """A command bench's run: the sum over the ngspice logs that it wrote beside command.log, or None
    where it ran no ngspice (a logic simulation or the flow)."""
    logs = [log for log in sorted(Path(run).glob("*.log")) if log.name != "command.log" and ngspice_log(log)]
    if not logs:
        return None
    return sum(run_seconds(log) for log in logs)


def benches(folder):
    """{bench: [(run, seconds)]} for every run under folder/spec/BENCH/RUN/, from its run.log or, for a
    command bench, its own ngspice logs (seconds None where it ran no ngspice)."""
    found = {}
    for log in sorted(Path(folder).glob("spec/*/*/run.log")):
        found.setdefault(log.parent.parent.name, []).append((log.parent.name, run_seconds(log)))
    for log in sorted(Path(folder).glob("spec/*/*/command.log")):
        found.setdefault(log.parent.parent.name, []).append((log.parent.name, command_seconds(log.parent)))
    if not found:
        raise MeasureError(f"no bench runs under {folder}/spec")
    return found


def table(folder):
    rows = ["| Bench | Runs | Slowest run | CPU s, slowest | CPU s, all runs |", "|---|---|---|---|---|"]
    total = 0.0
    for bench, runs in sorted(benches(folder).items()):
        if all(seconds is None for _, seconds in runs):
            rows.append(f"| {bench} | {len(runs)} | | no ngspice run | no ngspice run |")
            continue
        if any(seconds is None for _, seconds in runs):
            raise MeasureError(f"bench {bench} ran ngspice in some runs and not in others")
        slowest = max(runs, key=lambda run: run[1])
        seconds = sum(value for _, value in runs)
        total += seconds
        rows.append(f"| {bench} | {len(runs)} | {slowest[0]} | {slowest[1]:.0f} | {seconds:.0f} |")
    rows.append(f"| all | | | | {total:.0f} |")
    return "\n".join(rows) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default="build/signoff/guidetrimsar")
    arguments = parser.parse_args()
    try:
        print(table(arguments.folder), end="")
    except MeasureError as error:
        print(f"bench_cpu: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
