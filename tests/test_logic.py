import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not installed"
    return path


@pytest.fixture
def copy(tmp_path):
    """The files the logic bench reads, in a scratch tree that a test may damage."""
    tree = tmp_path / "tree"
    for folder in ("rtl", "model", "tb", "tests/cases"):
        shutil.copytree(ROOT / folder, tree / folder)
    return tree


def bench(tree, tmp_path):
    environment = {"PATH": f"{Path(tool('iverilog')).parent}:/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path / "out"),
                   "LOGIC_WAKEUPS": "20"}
    return subprocess.run(["sh", "tb/logic.sh"], cwd=tree, env=environment, capture_output=True, text=True)


def figures(done):
    return dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)


def test_bench_passes(copy, tmp_path):
    done = bench(copy, tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    assert figures(done)["failures"] == "0" and figures(done)["unknown_outputs"] == "0"
    assert figures(done)["statistics_wakeups"] == "20"


def test_reset_test_sees_an_unreset_output(copy, tmp_path):
    source = copy / "rtl/sar_sequencer.sv"
    text = source.read_text()
    assert "      comp_out <= 1'b0;\n" in text
    source.write_text(text.replace("      comp_out <= 1'b0;\n", "      comp_out <= comp_out;\n"))
    done = bench(copy, tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    assert figures(done)["unknown_outputs"] == "2"
    assert "unknown comp_out with pd low" in done.stdout and "unknown comp_out with pd high" in done.stdout


def test_compile_error_fails(copy, tmp_path):
    (copy / "model/sar_analog_model.sv").write_text("module sar_analog_model (\n")
    done = bench(copy, tmp_path)
    assert done.returncode != 0
    assert "failures = " not in done.stdout


def test_missing_figure_fails(copy, tmp_path):
    reset = copy / "tb/logic_reset_tb.sv"
    reset.write_text(reset.read_text().replace('"unknown_outputs = %0d"', '"unknown = %0d"'))
    done = bench(copy, tmp_path)
    assert done.returncode != 0
    assert "no unknown_outputs line" in done.stderr


def test_stopped_simulation_fails(copy, tmp_path):
    parameters = copy / "tests/cases/model_quiet.params"
    parameters.write_text(parameters.read_text().replace("half_step", "halfstep"))
    done = bench(copy, tmp_path)
    assert done.returncode != 0
    assert "unknown parameter halfstep" in done.stdout
