#!/usr/bin/env python3
"""Block bench figures at the crossed corners, from the runs of `make crossed`, as doc/crossed_corners.rst."""

import argparse
import csv
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
JUDGED = ("met", "missed", "measured")
PENDING_PREFIX = "crossed_"


class CrossedError(Exception):
    """A run, its configuration or its report is missing or garbled."""


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    rescap: str
    reason: str


@dataclass
class Row:
    name: str
    bench: str
    about: str
    unit: str
    minimum: float | None
    maximum: float | None
    stretch: bool
    corners: list
    reason: str = ""

    @property
    def label(self):
        return self.about or self.name

    @property
    def binds(self):
        return not self.stretch and not self.corners and (self.minimum is not None or self.maximum is not None)


@dataclass
class Result:
    bench: str
    row: Row
    corner: str
    worst: float | None
    least: float | None
    greatest: float | None
    limit: str
    status: str
    netlist: str

    @property
    def outcome(self):
        word = self.status.split()[0] if self.status else ""
        if word not in JUDGED or self.worst is None:
            return "failed"
        return word


# configuration

def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise CrossedError(f"{path} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise CrossedError(f"{path}: {error}") from None


def load_rows(config, root):
    """Every [[spec]] row of a configuration and of the files it includes, with the bench its figure names."""
    data = read_toml(Path(root) / config)
    includes = data.get("include", [])
    rows = []
    for include in [includes] if isinstance(includes, str) else includes:
        rows += load_rows(include, root)
    for spec in data.get("spec", []):
        # a row with samples runs its mismatch at the locked corners only
        if spec.get("samples"):
            continue
        if "." not in spec.get("figure", ""):
            raise CrossedError(f"{config}: row {spec.get('name')} has no BENCH.NAME figure")
        rows.append(Row(spec["name"], spec["figure"].split(".")[0], spec.get("about", ""), spec.get("unit", ""),
                        spec.get("min"), spec.get("max"), spec.get("stretch", False), spec.get("corners", []),
                        spec.get("reason", "")))
    return rows


def crossed_corners(config, root):
    """Corners written in the crossed configuration itself, each with the comment line above it as its reason."""
    path = Path(root) / config
    lines = path.read_text().splitlines() if path.exists() else []
    corners = read_toml(path).get("corner", [])
    reasons = [lines[number - 1] if number else "" for number, line in enumerate(lines) if line.strip() == "[[corner]]"]
    result = []
    for corner, reason in zip(corners, reasons):
        if not reason.startswith("# "):
            raise CrossedError(f"{config}: corner {corner['name']} has no reason on the line above it")
        if corner.get("res", "typical") != corner.get("cap", "typical"):
            raise CrossedError(f"{config}: corner {corner['name']} sets res and cap apart")
        result.append(Corner(corner["name"], corner["process"], corner["vdd"], corner["temp"],
                             corner.get("res", "typical"), reason[2:].strip()))
    if not result:
        raise CrossedError(f"{config} holds no corner of its own")
    return result


# one run's report

def number(text, where):
    if text.strip() == "":
        return None
    try:
        value = float(text)
    except ValueError:
        raise CrossedError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise CrossedError(f"{where}: '{text}' is not a finite number")
    return value


def read_markdown_table(path):
    lines = [line.strip() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise CrossedError(f"{path} holds no table")
    cells = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines]
    if cells[0] != TABLE_HEADER or not all(set(cell) <= set("-: ") for cell in cells[1]):
        raise CrossedError(f"{path} does not begin with the table header {TABLE_HEADER}")
    for line in cells[2:]:
        if len(line) != len(TABLE_HEADER):
            raise CrossedError(f"{path}: a line has {len(line)} cells, not {len(TABLE_HEADER)}")
    return [dict(zip(TABLE_HEADER, line)) for line in cells[2:]]


def read_netlists(path):
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            records = list(reader)
    except FileNotFoundError:
        raise CrossedError(f"{path} is missing") from None
    if not {"row", "where", "value", "netlist"} <= set(reader.fieldnames or []):
        raise CrossedError(f"{path} has no row, where, value and netlist columns")
    netlists = {}
    for record in records:
        netlists.setdefault(record["row"], set()).add(record["netlist"])
    return netlists


def read_exit_code(folder):
    path = Path(folder) / "rc"
    try:
        return int(path.read_text().strip())
    except FileNotFoundError:
        raise CrossedError(f"{path} is missing, so the run never finished") from None
    except ValueError:
        raise CrossedError(f"{path} holds no exit code") from None


def read_run(folder, bench, corner, rows):
    """Results of one `signoff sim` of one bench at one corner, as its table.md judged them."""
    folder = Path(folder)
    code = read_exit_code(folder)
    report = folder / "signoff" / "spec"
    expected = [row for row in rows if row.bench == bench]
    if not expected:
        raise CrossedError(f"no row of the configuration has a figure of bench {bench}")

    if code not in (0, 1):
        status = f"failed, signoff exited {code}"
        return [Result(bench, row, corner, None, None, None, "", status, "") for row in expected]
    if not (report / "table.md").exists():
        raise CrossedError(f"{report / 'table.md'} is missing although signoff exited {code}")

    lines = {line["Row"]: line for line in read_markdown_table(report / "table.md")}
    netlists = read_netlists(report / "values.csv")
    results = []
    for row in expected:
        line = lines.get(row.label)
        if line is None:
            results.append(Result(bench, row, corner, None, None, None, "", "failed, no figure in the report", ""))
            continue
        if line["Where"] and line["Where"] != corner:
            raise CrossedError(f"{report}: row {row.name} was run at {line['Where']}, not {corner}")
        where = f"{report / 'table.md'} row {row.name}"
        results.append(Result(bench, row, corner, number(line["Worst"], where), number(line["Least"], where),
                              number(line["Greatest"], where), line["Limit"], line["Status"],
                              ", ".join(sorted(netlists.get(row.name, [])))))

    # exit 1 with every row met means a run or a figure failed outside the table
    outcomes = [result.outcome for result in results]
    if code == 0 and any(outcome in ("missed", "failed") for outcome in outcomes):
        raise CrossedError(f"{folder}: signoff exited 0 but the table holds a miss or a failure")
    if code == 1 and all(outcome in ("met", "measured") for outcome in outcomes):
        for result in results:
            result.status = "failed, signoff exited 1 with every row met"
    return results


# the worst over the crossed corners

def worst(results):
    """Corner and value of the worst figure of one row, by its limit; None for a row with no limit."""
    judged = [result for result in results if result.outcome != "failed"]
    if not judged:
        return None
    row = judged[0].row
    low = min(judged, key=lambda result: result.least)
    high = max(judged, key=lambda result: result.greatest)
    if row.maximum is not None and row.minimum is not None:
        if high.greatest - row.maximum >= row.minimum - low.least:
            return high.corner, high.greatest
        return low.corner, low.least
    if row.maximum is not None:
        return high.corner, high.greatest
    if row.minimum is not None:
        return low.corner, low.least
    return None


# document

def binding(row):
    if row.stretch:
        return "reported, stretch"
    if row.corners:
        return f"at {', '.join(row.corners)} alone ({row.reason})" if row.reason else f"at {', '.join(row.corners)} alone"
    return "every corner"


def result_words(result):
    if result.outcome == "failed":
        return result.status
    if result.outcome == "measured":
        return "reported"
    if not result.row.binds:
        return f"{result.outcome}, for information"
    return result.outcome


def figure_text(value):
    return "none" if value is None else f"{value:.4g}"


def simple_table(header, lines):
    """An RST simple table. The first column must never be empty, or the line would continue the one above."""
    lines = [[str(cell) for cell in line] for line in [header] + lines]
    widths = [max(len(line[column]) for line in lines) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    text = [rule]
    for index, line in enumerate(lines):
        if not line[0]:
            raise CrossedError(f"a table line begins with an empty cell: {line}")
        text.append("  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip())
        if index == 0:
            text.append(rule)
    return text + [rule, ""]


def failures(results):
    """(bench, corner) of every binding row missed or run that failed, with its results."""
    found = {}
    for result in results:
        if result.outcome == "failed" or (result.outcome == "missed" and result.row.binds):
            found.setdefault((result.bench, result.corner), []).append(result)
    return found


def miss_text(result):
    if result.outcome == "failed":
        return f"{result.row.name} {result.status}"
    return f"{result.row.name} {figure_text(result.worst)} {result.row.unit} ({result.limit})".replace("  ", " ")


def pending_key(bench, corner):
    return f"{PENDING_PREFIX}{bench}_{corner}"


def document(config, name, corners, benches, results, run):
    title = "Crossed corners"
    text = [title, "=" * len(title), "", ".. generated by tools/crossed_table.py, so edit the generator rather than this file", ""]
    text += [
        "guidetrimsar is signed off at three locked corners (tt, ss_cold and ff_hot), which pair slow transistors "
        "with 1.62 V and -20 C and fast transistors with 1.98 V and 105 C. The specification allows any supply "
        "from 1.62 to 1.98 V at any temperature from -20 to 105 C, so before the corners are closed each block "
        "bench also runs once at the crossings below. The whole-converter benches are left out because each "
        "takes tens of minutes of CPU a corner, and none of these runs is part of CI.", "",
        f"This file was generated by ``make crossed``, which runs configuration {name} ({config}) on the "
        f"drawn blocks' extracted netlists, and then calls tools/crossed_table.py. The ladder and comparator noise benches "
        f"include their schematics themselves, and each row's last column names what its run simulated. The figures are from the "
        f"run at commit {run['commit']}, which took {run['cpu_minutes']:.0f} minutes of CPU. Each run keeps its "
        f"report and log in build/crossed/BENCH/CORNER.", "",
        "Corners", "-------", "",
        "The reference stays at VREFP = 1.3 V, VREFN = 0.5 V and VCM = 0.9 V at every corner. Resistors and "
        "capacitors are set against the transistors wherever the process is slow or fast, and left typical "
        "where it is skewed.", ""]
    text += simple_table(["Corner", "Process", "Supply (V)", "Temperature (C)", "Resistors and capacitors", "Why"],
                         [[corner.name, corner.process, f"{corner.vdd:g}", f"{corner.temp:g}", corner.rescap,
                           corner.reason[0].upper() + corner.reason[1:]] for corner in corners])

    text += ["Rows", "----", "",
             "A row with no corner list of its own binds at every corner, so it is held to its limit at the "
             "crossed corners too. A row that the specification sets at fewer corners is reported here against "
             "the same limit for information, and a stretch row is reported.", ""]
    rows = [row for bench in benches for row in dict.fromkeys(result.row.name for result in results
                                                              if result.bench == bench)]
    by_name = {result.row.name: result.row for result in results}
    text += simple_table(["Row", "Bench", "Binds at"], [[row, by_name[row].bench, binding(by_name[row])] for row in rows])

    text += ["Results", "-------", "",
             "Each figure is the worst that signoff found in its run, and the result is its own verdict against "
             "the row's limit.", ""]
    lines = [[result.bench, result.row.name, result.corner, figure_text(result.worst), result.row.unit,
              result.limit, result_words(result), f"{name}, {result.corner}, {result.netlist or 'no netlist'}"]
             for result in results]
    text += simple_table(["Bench", "Row", "Corner", "Figure", "Unit", "Limit", "Result", "Run"], lines)

    text += ["Worst over the crossed corners", "-" * 30, ""]
    summary = []
    for row in rows:
        picked = worst([result for result in results if result.row.name == row])
        judged = [result for result in results if result.row.name == row and result.outcome != "failed"]
        spread = (f"{figure_text(min(result.least for result in judged))} to "
                  f"{figure_text(max(result.greatest for result in judged))}" if judged else "none")
        summary.append([row, by_name[row].unit, figure_text(picked[1]) if picked else "no limit",
                        picked[0] if picked else "", spread])
    text += simple_table(["Row", "Unit", "Worst", "Corner", "Range"], summary)

    found = failures(results)
    text += ["Misses", "------", ""]
    if not found:
        text += ["Every binding row was met at every crossed corner.", ""]
    else:
        text += ["Every binding row that was missed, and every run that failed, stands in signoff/pending under "
                 "the key below until the circuit meets it. No circuit was changed for these runs.", ""]
        text += simple_table(["Pending key", "Rows"],
                           [[pending_key(bench, corner),
                             ", ".join(miss_text(result) for result in missed)]
                            for (bench, corner), missed in found.items()])
    return "\n".join(text).rstrip() + "\n"


# run record

def read_run_record(runs):
    runs = Path(runs)
    try:
        commit = (runs / "commit").read_text().strip()
        times = (runs / "times").read_text()
    except FileNotFoundError as error:
        raise CrossedError(f"{error.filename} is missing") from None
    if not re.fullmatch(r"[0-9a-f]{7,40}(-dirty)?", commit):
        raise CrossedError(f"{runs / 'commit'} holds no commit")
    # the shell's `times`: its own user and system time, then its children's
    spans = re.findall(r"(\d+)m([\d.]+)s", times)
    if len(spans) != 4:
        raise CrossedError(f"{runs / 'times'} is not the output of the shell's times")
    seconds = sum(int(minutes) * 60 + float(rest) for minutes, rest in spans)
    return {"commit": commit, "cpu_minutes": seconds / 60}


def read_pending(path):
    if not Path(path).exists():
        raise CrossedError(f"{path} is missing")
    keys = set()
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.partition(" ")
            if key.startswith(PENDING_PREFIX):
                if len(reason.split()) < 3:
                    raise CrossedError(f"{path}: row {key} needs a reason of three words or more")
                keys.add(key)
    return keys


def collect(config, runs, root, benches):
    rows = load_rows(config, root)
    corners = crossed_corners(config, root)
    results = []
    for bench in benches:
        for corner in corners:
            results += read_run(Path(runs) / bench / corner.name, bench, corner.name, rows)
    return corners, results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config")
    parser.add_argument("runs", nargs="?")
    parser.add_argument("output", nargs="?")
    parser.add_argument("--benches", default="sampler bias pd comparator comparator_noise ladder")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--corners", action="store_true", help="print the crossed corners' names and stop")
    arguments = parser.parse_args(argv)
    root = Path.cwd()
    try:
        if arguments.corners:
            print(" ".join(corner.name for corner in crossed_corners(arguments.config, root)))
            return 0
        if not arguments.runs or not arguments.output:
            raise CrossedError("give the runs' folder and the output file")
        benches = arguments.benches.split()
        corners, results = collect(arguments.config, arguments.runs, root, benches)
        name = read_toml(root / arguments.config).get("name", Path(arguments.config).stem)
        run = read_run_record(arguments.runs)
        Path(arguments.output).write_text(document(arguments.config, name, corners, benches, results, run))
        found = failures(results)
        pending = read_pending(root / arguments.pending)
    except CrossedError as error:
        print(f"crossed_table: {error}", file=sys.stderr)
        return 1

    # misses must stand in the pending list, and a row there must still fail
    keys = {pending_key(*key) for key in found}
    unlisted = sorted(keys - pending)
    stale = sorted(pending - keys)
    counts = {outcome: sum(result.outcome == outcome for result in results) for outcome in ("met", "missed", "failed")}
    binding_misses = sum(result.outcome == "missed" and result.row.binds for result in results)
    print(f"crossed: {len(corners)} corners, {len(benches)} benches, {counts['met']} rows met, "
          f"{counts['missed']} missed ({binding_misses} binding), {counts['failed']} failed to run; "
          f"wrote {arguments.output}")
    for key in unlisted:
        print(f"crossed: {key} misses a row but is not in {arguments.pending}", file=sys.stderr)
    for key in stale:
        print(f"crossed: {key} stands in {arguments.pending} but nothing under it fails", file=sys.stderr)
    return 1 if unlisted or stale else 0


if __name__ == "__main__":
    sys.exit(main())
