#!/usr/bin/env python3
"""Command bench model: the real-number model's parameters from block simulations, and the
transistor sweep, at the corner that signoff gives."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, figure, read_table, settle_time, sweep_inl  # noqa: E402
from post_converter import GAIN_BAND, LEVEL_VOLTS, STEP_MV, SWEEP_CODES, finished, records  # noqa: E402
from post_core import trim_step  # noqa: E402
from code_figures import max_error_lsb, parse_codes, sndr_db  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
SWEEP_VVP = ROOT / "build" / "cosim" / "model.vvp"

PARAMETER_FILE = "model_params.txt"
NOISELESS_FILE = "model_params_noiseless.txt"
LEVEL_FILE = "sweep_levels.txt"
CODE_FILE = "sweep_codes.txt"
MODEL_SOURCES = [ROOT / "rtl" / "sar_sequencer.sv", ROOT / "model" / "sar_analog_model.sv", ROOT / "model" / "model_run.sv"]
SINE_SAMPLES = 4096
MODEL_SEED = 1
LOGIC_SOURCES = [ROOT / "rtl" / "sar_sequencer.sv", ROOT / "model" / "sar_analog_model.sv", ROOT / "tb" / "logic_tb.sv"]

# Wake-ups of the model's calibration, each with a raw offset drawn from a Gaussian of the
# comparator's offset budget before trim (8 mV rms), once with the vote and once without.
CALIBRATION_WAKEUPS = 1000
RAW_OFFSET_SIGMA = 8e-3
# Compare-mode readings of one override step, each count of firings a level 100 times over, and
# the override row's window that the readings must hold with three sigma to spare.
COMPARE_REPEATS = 100
OVERRIDE_WINDOW = (0.5, 2.0)

CALIBRATION_FIGURES = ["vote_error_rate", "no_vote_error_rate", "vote_residual_max_mv", "no_vote_residual_max_mv",
                       "vote_over_1mv_rate", "no_vote_over_1mv_rate"]

PAIRS = 9
CODES = 64
FLIP_CODES = (0, 31, 63)
BOLTZMANN = 1.380649e-23
BIAS_RELEASE = 2e-6
BIAS_TOLERANCE = 0.02
LEAST_BIAS_CURRENT = 1e-6
FULL_SCALE_STEP = 0.8

# Release, 2 cycles of synchroniser, 25 of start-up wait and 15 to the first data-ready, then one
# conversion a microsecond; the search adds 36 cycles.
RELEASE = 0.33e-6
CYCLE = 62.5e-9
FIRST_CODE_CYCLES = 42
SEARCH_CYCLES = 36
STOP_MARGIN = 50e-9

# The progress lines that ngspice prints otherwise run into the tester's records.
NGSPICE_INIT = """set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
set norefvalue
set numdgt=10
"""


class BenchError(Exception):
    """A simulation failed, or a value it should have given is missing."""


def environment():
    names = ["DIR", "HEADER", "NETLIST", "CORNER", "VDD", "TEMP", "VREFP", "VREFN", "VCM"]
    found = {}
    for name in names:
        value = os.environ.get(f"SIGNOFF_{name}", "")
        if not value:
            raise BenchError(f"SIGNOFF_{name} is not set; signoff runs this bench")
        found[name.lower()] = value
    for name in ("vdd", "temp", "vrefp", "vrefn", "vcm"):
        try:
            found[name] = float(found[name])
        except ValueError:
            raise BenchError(f"SIGNOFF_{name.upper()} is not a number: {found[name]}") from None
    for name in ("dir", "header", "netlist"):
        found[name] = Path(found[name])
        if not found[name].exists():
            raise BenchError(f"{found[name]} is missing")
    return found


# decks

def subcircuits(path):
    return {match.lower() for match in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", Path(path).read_text())}


def instantiated(path):
    """Names of the subcircuits that a file's own X lines call (the last word that is no parameter)."""
    text = re.sub(r"\n\s*\+", " ", Path(path).read_text())
    names = set()
    for line in text.splitlines():
        words = [word for word in line.split("$")[0].split() if "=" not in word]
        if len(words) > 1 and words[0][0] in "xX":
            names.add(words[-1].lower())
    return names


def expand(path, provided, root=ROOT):
    """The lines of a deck with its .include files written in place, less the files whose outer
    subcircuits the signoff netlist already holds (the drawn core's schematic, for one). An extracted
    block comes flat, so its file's inner subcircuits (the capdac's slices) are dropped with it."""
    lines = []
    for line in Path(path).read_text().splitlines():
        match = re.match(r"(?i)^\s*\.include\s+(\S+)\s*$", line)
        if not match:
            if not re.match(r"(?i)^\s*\.end\s*$", line):
                lines.append(line.replace("$ROOT", str(root)))
            continue
        included = (Path(path).parent / match.group(1).strip("\"'")).resolve()
        if not included.exists():
            raise BenchError(f"{path} includes {included}, which is missing")
        defined = subcircuits(included)
        outer = defined - instantiated(included)
        if outer and outer <= provided:
            continue
        if defined & provided:
            raise BenchError(f"{included} defines {sorted(defined & provided)} beside cells the netlist lacks")
        lines.extend(expand(included, provided, root))
    return lines


def flat_probes(lines, netlist):
    """Probes of inner nets written as in the schematic (xcore1.xcomparator.bias), renamed where the
    netlist holds the block flat, as an extraction does (xcore1.xcomparator_bias)."""
    nets = {word.lower() for word in re.findall(r"[\w.]+", netlist)}

    def rename(match):
        inner = match.group(2).replace(".", "_")
        return f"{match.group(1)}.{inner}" if inner.lower() in nets else match.group(0)

    return [re.sub(r"\b([a-zA-Z]\w*)\.(\w+(?:\.\w+)+)\b", rename, line) for line in lines]


def write_deck(template, name, bench, extra=()):
    """A runnable copy of a deck in the run folder: its title, signoff's header and netlist, then the deck."""
    text = flat_probes(expand(template, bench["provided"]), Path(bench["netlist"]).read_text())
    title, body = text[0], text[1:]
    lines = [title, f".include {bench['header']}", f".include {bench['netlist']}", *extra, *body, ".end"]
    deck = bench["dir"] / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def run(deck, bench):
    """Runs ngspice on one deck in the run folder: (log text, transient CPU s, process CPU s)."""
    log_path = deck.with_suffix(".log")
    with open(log_path, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=bench["dir"], stdout=log,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    text = log_path.read_text(errors="replace")
    process_cpu = usage.ru_utime + usage.ru_stime
    code = os.waitstatus_to_exitcode(status)
    if code != 0:
        raise BenchError(f"ngspice ended with {code} on {deck.name}; see {log_path}")
    for pattern in (r"(?m)^\s*Error\b.*$", r"(?im)^.*simulation\(s\) aborted.*$", r"(?im)^.*timestep too small.*$"):
        trouble = re.search(pattern, text)
        if trouble:
            raise BenchError(f"{deck.name}: {trouble.group(0).strip()}")
    times = [float(value) for value in re.findall(r"(?m)^Transient analysis time\s*=\s*(\S+)", text)]
    if not times:
        raise BenchError(f"{deck.name} printed no transient analysis time")
    return text, times[-1], process_cpu


def values(text, names, deck):
    """Each named value that the deck echoed, exactly once and finite."""
    found = {}
    for name in names:
        matches = re.findall(rf"(?m)^{re.escape(name)} = (\S+)\s*$", text)
        if len(matches) != 1:
            raise BenchError(f"{deck} printed {name} {len(matches)} times, not once")
        try:
            found[name] = float(matches[0])
        except ValueError:
            raise BenchError(f"{deck} printed {name} = {matches[0]}, not a number") from None
        if not math.isfinite(found[name]):
            raise BenchError(f"{deck} printed {name} = {matches[0]}")
    return found


# blocks

def array_parameters(found, span, band=GAIN_BAND):
    """Attenuation, input-referred bit weights and half step from the array deck's top-plate readings.

    A bit pair that moves outside band of its nominal weight fails the run."""
    attenuation = (found["top_zero"] - found["top_full"]) / FULL_SCALE_STEP
    if not 0.5 < attenuation <= 1:
        raise BenchError(f"the array attenuates the input {attenuation:.3f} times, not a top-plate parasitic's")
    parameters = {"tau_track": found["tau_track"], "c_sample": found["c_sample"], "attenuation": attenuation}
    for bit in range(PAIRS):
        weight = (found[f"top_up{bit}"] - found[f"top_dn{bit}"]) / 2 / attenuation
        share = weight / (span / 512 * 2 ** bit)
        if not band[0] <= share <= band[1]:
            raise BenchError(f"bit pair {bit} moves {weight * 1e3:.4f} mV, {share:.3f} of nominal")
        parameters[f"weight{bit}"] = weight
    if not 0 < found["tau_track"] < 100e-9:
        raise BenchError(f"the bus tracked with a time constant of {found['tau_track'] * 1e9:.3f} ns")
    if found["c_sample"] <= 0:
        raise BenchError("the input gave no charge to the array")
    parameters["half_step"] = (found["top_calibrated"] - found["top_zero"]) / attenuation
    return parameters


def array(bench, band=GAIN_BAND):
    """Tracking, sampling capacitance, bit weights, attenuation and half step from the sampler and
    capdac, each bit moved alone from a sample of 0 V (the array bench's deck)."""
    deck = write_deck(BENCHES / "array.sp", "array", bench)
    text, tran, cpu = run(deck, bench)
    names = ["tau_track", "c_sample", "top_zero", "top_full", "top_calibrated"]
    names += [f"top_{way}{bit}" for bit in range(PAIRS) for way in ("up", "dn")]
    found = values(text, names, "array")
    return array_parameters(found, bench["vrefp"] - bench["vrefn"], band), tran, cpu


SMALL_STEP = 0.02


def balance_parameters(found, span):
    """Attenuation at VCM, input-referred bit weights and half step from the balance deck's readings.

    Each pair was moved against a sample of its nominal weight, so the top plates lie near VCM when
    read and the weight is the sample plus the residue over the attenuation there."""
    attenuation = (found["top_zero"] - found["top_small"]) / SMALL_STEP
    if not 0.5 < attenuation <= 1:
        raise BenchError(f"the array attenuates the input {attenuation:.3f} times, not a top-plate parasitic's")
    parameters = {"tau_track": found["tau_track"], "c_sample": found["c_sample"], "attenuation": attenuation}
    for bit in range(PAIRS):
        nominal = span / 512 * 2 ** bit
        weight = nominal + (found[f"top_balance{bit}"] - found["top_zero"]) / attenuation
        if not GAIN_BAND[0] <= weight / nominal <= GAIN_BAND[1]:
            raise BenchError(f"bit pair {bit} moves {weight * 1e3:.4f} mV, {weight / nominal:.3f} of nominal")
        parameters[f"weight{bit}"] = weight
    if not 0 < found["tau_track"] < 100e-9:
        raise BenchError(f"the bus tracked with a time constant of {found['tau_track'] * 1e9:.3f} ns")
    if found["c_sample"] <= 0:
        raise BenchError("the input gave no charge to the array")
    parameters["half_step"] = (found["top_calibrated"] - found["top_zero"]) / attenuation
    return parameters


def balance(bench):
    """The model's array parameters from sar_analog with the comparator idle: (parameters, the
    attenuation of a 0.8 V sample, transient CPU s, process CPU s)."""
    deck = write_deck(BENCHES / "model_array.sp", "array", bench)
    text, tran, cpu = run(deck, bench)
    names = ["tau_track", "c_sample", "top_zero", "top_small", "top_full", "top_calibrated"]
    names += [f"top_balance{bit}" for bit in range(PAIRS)]
    found = values(text, names, "array")
    large = (found["top_zero"] - found["top_full"]) / FULL_SCALE_STEP
    return balance_parameters(found, bench["vrefp"] - bench["vrefn"]), large, tran, cpu


def offsets(codes, taps, flips):
    """offset_k of every code from the taps, scaled and placed by the flip points (volts, by code)
    piecewise between the bisected codes, with the gain of each piece."""
    ends = sorted(flips)
    if ends[0] != 0 or ends[-1] != CODES - 1:
        raise BenchError(f"flip points at codes {ends}, which leave the ends out")
    try:
        trim_step(codes, taps, flips[ends[0]], flips[ends[-1]])
    except MeasureError as error:
        raise BenchError(f"core: {error}") from None
    taps = numpy.asarray(taps, dtype=float)
    found, gains = {}, []
    for low, high in zip(ends, ends[1:]):
        gain = (flips[high] - flips[low]) / (taps[high] - taps[low])
        if not GAIN_BAND[0] <= gain <= GAIN_BAND[1]:
            raise BenchError(f"from code {low} to {high} the flip point moves {gain:.3f} times the taps")
        gains.append(gain)
        for code in range(low, high + 1):
            found[f"offset{code}"] = float(flips[low] + gain * (taps[code] - taps[low]))
    return found, gains


def core(bench):
    """Taps of every code from a DC sweep of the extracted core, and its flip points at codes 0, 31 and 63."""
    deck = write_deck(BENCHES / "model_core.sp", "core", bench)
    text, tran, cpu = run(deck, bench)
    try:
        table = read_table(bench["dir"] / "taps.txt", ["v-sweep", "taps"])
    except MeasureError as error:
        raise BenchError(f"core: {error}") from None
    bisected = values(text, [f"flip_mv_code{code}" for code in FLIP_CODES], "core")
    flips = {code: bisected[f"flip_mv_code{code}"] * 1e-3 for code in FLIP_CODES}
    found, gains = offsets(table["v-sweep"], table["taps"], flips)
    return found, gains, tran, cpu


def noise_split(total, comparator):
    """The aux gates' own noise, from the total and the comparator's alone (any unit)."""
    if not 0 < comparator <= total:
        raise BenchError(f"the comparator alone gives {comparator:.3f} against {total:.3f} with the taps")
    return math.sqrt(total ** 2 - comparator ** 2)


def noise(bench):
    """Comparator noise and the aux gates' own, input-referred, an estimate from .noise."""
    deck = write_deck(BENCHES / "model_noise.sp", "noise", bench)
    text, tran, cpu = run(deck, bench)
    found = values(text, ["noise_total_uv", "noise_comparator_uv", "integration_ns"], "noise")
    aux = noise_split(found["noise_total_uv"], found["noise_comparator_uv"])
    return {"noise_comparator": found["noise_comparator_uv"] * 1e-6, "noise_aux": aux * 1e-6}, tran, cpu


def bias_start(bench):
    """Time for the comparator's tail current to settle within 2% after power-down is released."""
    deck = write_deck(BENCHES / "bias.sp", "bias", bench)
    _, tran, cpu = run(deck, bench)
    try:
        table = read_table(bench["dir"] / "bias_startup.txt", ["time", "tail_released"])
        current = abs(table["tail_released"])
        if current[-1] < LEAST_BIAS_CURRENT:
            raise MeasureError(f"the bias ends at {current[-1] * 1e6:.3f} uA, so it did not start")
        start = settle_time(table["time"], current, BIAS_RELEASE, BIAS_TOLERANCE)
    except MeasureError as error:
        raise BenchError(f"bias: {error}") from None
    return {"t_bias": start}, tran, cpu


# transistor sweep

def sweep_levels():
    """The tester's eight levels in volts, at the centres of the sweep codes in 6.25 uV steps."""
    return [((code - 512) * 250 + 125) * LEVEL_VOLTS for code in SWEEP_CODES]


def sweep(bench, override):
    """Wakes sar_analog once and converts the eight levels: (codes, trim code, transient CPU s, process CPU s)."""
    if not SWEEP_VVP.exists():
        raise BenchError(f"{SWEEP_VVP} is missing; make cosim compiles it")
    arguments = f'"{SWEEP_VVP}"' + (f' "+override_code={override}"' if override is not None else "")
    stop = RELEASE + (FIRST_CODE_CYCLES + (0 if override is not None else SEARCH_CYCLES)) * CYCLE
    stop += (len(SWEEP_CODES) - 1) * 16 * CYCLE + STOP_MARGIN
    extra = [f".model bench d_cosim simulation=\"ivlng\" sim_args=[{arguments}] delay=4.5n",
             f".csparam stop_time={stop:.4g}"]
    deck = write_deck(BENCHES / "model_sweep.sp", "sweep", bench, extra)
    text, tran, cpu = run(deck, bench)
    codes, trim = sweep_codes(text, override is not None)
    return codes, trim, tran, cpu


def sweep_codes(text, overridden):
    """The eight codes in level order and the trim code, from the tester's records."""
    try:
        finished(text)
        codes = {}
        for _, index, code in records(text, "code"):
            if index in codes:
                raise MeasureError(f"level {index} was converted twice")
            codes[index] = code
        if sorted(codes) != list(range(len(SWEEP_CODES))):
            raise MeasureError(f"codes for levels {sorted(codes)} only")
        ordered = [codes[index] for index in range(len(SWEEP_CODES))]
        sweep_inl(sweep_levels(), ordered, GAIN_BAND)
        tag = "override" if overridden else "searched"
        trims = records(text, tag)
        if len(trims) != 1:
            raise MeasureError(f"the tester noted {len(trims)} {tag} codes, not one")
    except MeasureError as error:
        raise BenchError(f"sweep: {error}") from None
    return ordered, trims[0][1]


# the model

def run_model(folder, arguments, log):
    """One run of the compiled model in folder: its output, which must name the trim code it held."""
    result = subprocess.run(["vvp", "-n", "model_run.vvp", *arguments], cwd=folder, capture_output=True, text=True)
    (folder / log).write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise BenchError(f"the model's run failed; see {folder / log}")
    return result.stdout


def model(bench, trim, override):
    """The model round the sequencer with this corner's parameters: the eight levels with the
    transistors' trim code and no noise, as the transistors convert them, then a coherent sine near
    Nyquist with every noise source. (level codes, sine codes, sine cycles)"""
    folder = bench["dir"]
    build = subprocess.run(["iverilog", "-g2012", "-o", "model_run.vvp", *map(str, MODEL_SOURCES)], cwd=folder,
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"the model does not compile: {build.stderr.strip()}")
    held = [f"+model_override={trim}"] if override is not None else []
    levels = run_model(folder, [f"+model_params={NOISELESS_FILE}", f"+model_levels={LEVEL_FILE}", *held],
                       "model_levels.log")
    sine = run_model(folder, [f"+model_params={PARAMETER_FILE}", f"+model_seed={MODEL_SEED}",
                              f"+model_sine={SINE_SAMPLES}", *held], "model_sine.log")
    try:
        for text in (levels, sine):
            trims = [line.split() for line in text.splitlines() if line.startswith("trim ")]
            if len(trims) != 1 or trims[0][1:] != [str(trim)]:
                raise MeasureError(f"the model ran at trim code {trims}, not {trim}")
        cycles = [line.split() for line in sine.splitlines() if line.startswith("sine_cycles ")]
        if len(cycles) != 1:
            raise MeasureError("the model's run gave no sine_cycles line")
        return parse_codes(levels, "code"), parse_codes(sine, "sine"), int(cycles[0][1])
    except (MeasureError, ValueError) as error:
        raise BenchError(f"model: {error}") from None


def calibration(bench):
    """The wake-up's search on the model with this corner's parameters over many raw offsets, with
    the vote and with one decision a step: its figures by name."""
    folder = bench["dir"]
    build = subprocess.run(["iverilog", "-g2012", "-o", "logic_tb.vvp", *map(str, LOGIC_SOURCES)], cwd=folder,
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"the logic testbench does not compile: {build.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", "logic_tb.vvp", f"+model_params={PARAMETER_FILE}",
                             f"+statistics={CALIBRATION_WAKEUPS}", f"+raw_sigma={RAW_OFFSET_SIGMA}"],
                            cwd=folder, capture_output=True, text=True)
    (folder / "calibration.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise BenchError(f"the model's calibration run failed; see {folder / 'calibration.log'}")
    found = values(result.stdout, ["failures", "statistics_wakeups", *CALIBRATION_FIGURES], "calibration")
    if found["failures"] != 0 or found["statistics_wakeups"] != CALIBRATION_WAKEUPS:
        raise BenchError(f"the calibration run failed {found['failures']:g} checks over "
                         f"{found['statistics_wakeups']:g} wake-ups; see {folder / 'calibration.log'}")
    return {name: found[name] for name in CALIBRATION_FIGURES}


def parse_flips(text):
    """Flip levels in volts from lines 'flip FIRINGS REPEAT CODE VOLTS', by firings, repeat and code."""
    flips = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "flip":
            continue
        try:
            firings, repeat, code, volts = int(words[1]), int(words[2]), int(words[3]), float(words[4])
        except (IndexError, ValueError):
            raise BenchError(f"garbled flip line: {line.strip()!r}") from None
        if len(words) != 5 or not math.isfinite(volts):
            raise BenchError(f"garbled flip line: {line.strip()!r}")
        reading = flips.setdefault(firings, {}).setdefault(repeat, {})
        if code in reading:
            raise BenchError(f"code {code} read twice with {firings} firings in repeat {repeat}")
        reading[code] = volts
    if not flips:
        raise BenchError("no flip lines")
    return flips


def override_spread(flips, held, step=STEP_MV * 1e-3, window=OVERRIDE_WINDOW):
    """For each count of firings: (mean, sigma) of the override shift in nominal steps, one code up
    and one down from the held code, and the least count whose mean holds the window with three
    sigma to spare (None if none does). The offset is the negated flip level."""
    spread = {}
    for firings, repeats in sorted(flips.items()):
        shifts = []
        for repeat, reading in sorted(repeats.items()):
            if sorted(reading) != [held - 1, held, held + 1]:
                raise BenchError(f"{firings} firings, repeat {repeat}: codes {sorted(reading)}, not {held} and either side")
            for side in (-1, 1):
                shifts.append((reading[held] - reading[held + side]) / (side * step))
        if len(shifts) < 4:
            raise BenchError(f"{firings} firings: too few readings for a spread")
        spread[firings] = (float(numpy.mean(shifts)), float(numpy.std(shifts, ddof=1)))
    needed = next((firings for firings, (mean, sigma) in spread.items()
                   if mean - 3 * sigma >= window[0] and mean + 3 * sigma <= window[1]), None)
    return spread, needed


def compare_readings(bench, held):
    """The override read in compare mode on the model at this corner, for each count of firings."""
    folder = bench["dir"]
    result = subprocess.run(["vvp", "-n", "model_run.vvp", f"+model_params={PARAMETER_FILE}", f"+model_seed={MODEL_SEED}",
                             f"+model_override={held}", f"+model_compare_repeats={COMPARE_REPEATS}"],
                            cwd=folder, capture_output=True, text=True)
    (folder / "compare.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise BenchError(f"the model's compare-mode run failed; see {folder / 'compare.log'}")
    return override_spread(parse_flips(result.stdout), held)


# outputs

PARAMETER_ORDER = (["vrefp", "vrefn", "temperature_k", "tau_track", "c_sample", "attenuation"]
                   + [f"weight{bit}" for bit in range(PAIRS)] + [f"offset{code}" for code in range(CODES)]
                   + ["half_step", "noise_comparator", "noise_aux", "t_bias"])


def write_parameters(path, bench, parameters, notes=None, source="tools/model_bench.py"):
    """The model's parameter file, every name once, with a heading and notes as comments."""
    missing = [name for name in PARAMETER_ORDER if name not in parameters or not math.isfinite(parameters[name])]
    if missing:
        raise BenchError(f"parameters missing: {missing}")
    if notes is None:
        notes = ["weights and half_step: volts at the input, positive in the sense that UP moves the comparator",
                 "offsets: comparator input difference (top P - top N) at which the decision flips",
                 "noise: an estimate from .noise, because ngspice's devices make no noise in a transient"]
    lines = [f"# sar_analog at {bench['corner']} ({bench['vdd']:g} V, {bench['temp']:g} C), from {source}"]
    lines += [f"# {note}" for note in notes]
    lines += [f"{name} {parameters[name]:.6g}" for name in PARAMETER_ORDER]
    path.write_text("\n".join(lines) + "\n")


def write_sweep(folder, codes, trim, override):
    """The levels one a line, and the transistor codes as the model's run prints its own."""
    levels = sweep_levels()
    (folder / LEVEL_FILE).write_text("".join(f"{level:.9g}\n" for level in levels))
    lines = [f"# eight sweep levels of {LEVEL_FILE} on transistors", f"trim {trim} {'held' if override is not None else 'searched'}"]
    lines += [f"code {index} {code}" for index, code in enumerate(codes)]
    (folder / CODE_FILE).write_text("\n".join(lines) + "\n")


def nearest_zero(parameters):
    return min(range(CODES), key=lambda code: abs(parameters[f"offset{code}"]))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--search", action="store_true", help="let the wake-up search the trim code")
    arguments = parser.parse_args()
    figures = []
    try:
        bench = environment()
        bench["provided"] = subcircuits(bench["netlist"])
        (bench["dir"] / ".spiceinit").write_text(NGSPICE_INIT)

        cpu = {}
        parameters = {"vrefp": bench["vrefp"], "vrefn": bench["vrefn"], "temperature_k": bench["temp"] + 273.15}
        found, large_attenuation, cpu["tran_array_s"], cpu["cpu_array_s"] = balance(bench)
        parameters.update(found)
        found, gains, cpu["tran_core_s"], cpu["cpu_core_s"] = core(bench)
        parameters.update(found)
        found, cpu["tran_noise_s"], cpu["cpu_noise_s"] = noise(bench)
        parameters.update(found)
        found, cpu["tran_bias_s"], cpu["cpu_bias_s"] = bias_start(bench)
        parameters.update(found)
        write_parameters(bench["dir"] / PARAMETER_FILE, bench, parameters)
        # The transistors make no noise in a transient, so the model converts their levels without it.
        noiseless = dict(parameters, noise_comparator=0.0, noise_aux=0.0, temperature_k=0.0)
        write_parameters(bench["dir"] / NOISELESS_FILE, bench, noiseless,
                         ["the parameters of model_params.txt with every noise source at zero (no kT/C either),",
                          "for the levels that the transistors convert"])

        override = None if arguments.search else nearest_zero(parameters)
        codes, trim, cpu["tran_sweep_s"], cpu["cpu_sweep_s"] = sweep(bench, override)
        write_sweep(bench["dir"], codes, trim, override)
        model_codes, sine_codes, sine_cycles = model(bench, trim, override)
        if len(model_codes) != len(codes):
            raise BenchError(f"the model converted {len(model_codes)} levels, the transistors {len(codes)}")

        lsb = (bench["vrefp"] - bench["vrefn"]) / 512
        figures += [figure("attenuation", parameters["attenuation"]),
                    figure("attenuation_full_scale", large_attenuation),
                    figure("weight8_lsb", parameters["weight8"] / lsb),
                    figure("weight0_lsb", parameters["weight0"] / lsb),
                    figure("tau_track_ns", parameters["tau_track"] * 1e9),
                    figure("c_sample_pf", parameters["c_sample"] * 1e12),
                    figure("ktc_uv", math.sqrt(2 * BOLTZMANN * parameters["temperature_k"] / parameters["c_sample"]) * 1e6),
                    figure("half_step_mv", parameters["half_step"] * 1e3),
                    figure("offset_before_mv", (parameters["offset31"] + parameters["offset32"]) / 2 * 1e3),
                    figure("aux_gain_low", gains[0]),
                    figure("aux_gain_high", gains[1]),
                    figure("noise_uv", math.hypot(parameters["noise_comparator"], parameters["noise_aux"]) * 1e6),
                    figure("noise_comparator_uv", parameters["noise_comparator"] * 1e6),
                    figure("noise_aux_uv", parameters["noise_aux"] * 1e6),
                    figure("t_bias_us", parameters["t_bias"] * 1e6),
                    figure("trim_code", trim)]
        figures += [figure("max_error_lsb", max_error_lsb(codes, model_codes)),
                    figure("sndr_db", sndr_db(sine_codes, sine_cycles))]
        figures += [figure(f"calibration_{name}", value) for name, value in calibration(bench).items()]
        spread, needed = compare_readings(bench, trim)
        for firings, (mean, sigma) in spread.items():
            figures += [figure(f"compare_shift_mean_{firings}", mean), figure(f"compare_shift_sigma_{firings}", sigma)]
        if needed is not None:
            figures.append(figure("compare_firings", needed))
        figures += [figure(f"code{index}", code) for index, code in enumerate(codes)]
        figures += [figure(f"model_code{index}", code) for index, code in enumerate(model_codes)]
        figures += [figure(name, value) for name, value in cpu.items()]
        figures.append(figure("cpu_total_s", sum(value for name, value in cpu.items() if name.startswith("cpu_"))))
    except (BenchError, MeasureError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    print("\n".join(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
