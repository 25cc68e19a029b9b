import shutil
import subprocess
from pathlib import Path

import numpy

from measure import read_table
from post_converter import LEVEL_VOLTS, records

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
LOGIC = [ROOT / "rtl/sar_sequencer.sv", ROOT / "benches/cosim/bench_top.sv", ROOT / "benches/cosim/tester.sv"]
HALF_SUPPLY = 0.9


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not installed"
    return path


def level_problems(level, track, words, calibrating=None):
    """Moves of the input while the array tracks it (not while CAL isolates the input), moves that
    pass outside the span between the word before and the word after, and held values that are no
    word."""
    if calibrating is None:
        calibrating = numpy.zeros_like(track)
    problems = []
    moving = numpy.flatnonzero(numpy.abs(numpy.diff(level)) > 1e-9)
    groups = numpy.split(moving, numpy.flatnonzero(numpy.diff(moving) > 1) + 1) if len(moving) else []
    for group in groups:
        first, last = group[0], group[-1] + 1
        before, after = level[first], level[last]
        low, high = min(before, after) - 1e-9, max(before, after) + 1e-9
        path = level[first:last + 1]
        if path.min() < low or path.max() > high:
            problems.append(f"intermediate value on the way from {before:.6g} to {after:.6g} V")
        tracking = (track[first:last + 1] > HALF_SUPPLY) & (calibrating[first:last + 1] < HALF_SUPPLY)
        if tracking.any():
            problems.append(f"move from {before:.6g} to {after:.6g} V while tracking")
        for value in (before, after):
            units = value / LEVEL_VOLTS
            if abs(units - round(units)) > 1e-3 or round(units) not in words:
                problems.append(f"held value {value:.6g} V is not a word the tester loaded")
    return problems


def run_levels(folder):
    compiled = folder / "levels.vvp"
    subprocess.run([tool("iverilog"), "-g2012", '-DSCENARIO="levels"', "-o", compiled, *LOGIC], check=True)
    deck = (CASES / "level_register.sp").read_text()
    deck = deck.replace("@VVP@", str(compiled)).replace("@LEVEL@", str(ROOT / "benches/level.inc"))
    (folder / "run.sp").write_text(deck)
    done = subprocess.run([tool("ngspice"), "-b", "run.sp"], capture_output=True, text=True, cwd=folder)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    table = read_table(folder / "levels.txt", ["time", "v(vdiff)", "v(track)", "v(cal)"])
    words = {0, *[value for _, value, _ in records(done.stdout, "level")]}
    return done.stdout, table["v(vdiff)"], table["v(track)"], table["v(cal)"], words


def test_level_moves_in_one_step_outside_track(tmp_path):
    log, level, track, calibrating, words = run_levels(tmp_path)
    assert records(log, "done") and not records(log, "disagree")
    assert len(words) >= 10
    assert numpy.ptp(level) > 0.5
    assert level_problems(level, track, words, calibrating) == []


def test_level_check_sees_a_glitch_and_a_move_in_track(tmp_path):
    _, level, track, calibrating, words = run_levels(tmp_path)
    moves = numpy.flatnonzero(numpy.abs(numpy.diff(level)) > 1e-9)
    moves = moves[calibrating[moves] < HALF_SUPPLY]

    glitch = level.copy()
    glitch[moves[0] - 3] = glitch[moves[0] - 3] + 0.25
    assert any("intermediate" in problem for problem in level_problems(glitch, track, words, calibrating))

    tracking = track.copy()
    tracking[moves[0]] = 1.8
    assert any("while tracking" in problem for problem in level_problems(level, tracking, words, calibrating))
    assert level_problems(level, tracking, words, numpy.full_like(track, 1.8)) == []

    stranger = level.copy()
    stranger[moves[-1] + 1:] += 3 * LEVEL_VOLTS
    assert any("not a word" in problem for problem in level_problems(stranger, track, words, calibrating))
