import pytest

import bench_cpu
from measure import MeasureError


def fill(folder, runs):
    for (bench, run), seconds in runs.items():
        log = folder / "spec" / bench / run / "run.log"
        log.parent.mkdir(parents=True)
        log.write_text(f"REC done 1.0 0 0\nTransient analysis time = {seconds}\n")


@pytest.mark.parametrize("first,second", [(120.5, 980.0), (980.0, 120.5)])
def test_slowest_run_and_totals_in_either_order(tmp_path, first, second):
    fill(tmp_path, {("trim", "tt_sample_1"): first, ("trim", "ss_cold_sample_1"): second, ("bias", "tt"): 4.0})
    text = bench_cpu.table(tmp_path)
    slowest = "ss_cold_sample_1" if second > first else "tt_sample_1"
    assert f"| trim | 2 | {slowest} | 980 | 1100 |" in text
    assert "| bias | 1 | tt | 4 | 4 |" in text
    assert "| all | | | | 1104 |" in text


def test_a_log_without_a_time_or_no_runs_fails(tmp_path):
    with pytest.raises(MeasureError):
        bench_cpu.table(tmp_path)
    fill(tmp_path, {("adc", "tt"): 10.0})
    (tmp_path / "spec/adc/tt/run.log").write_text("Transient analysis time = lots\n")
    with pytest.raises(MeasureError):
        bench_cpu.table(tmp_path)
    (tmp_path / "spec/adc/tt/run.log").write_text("no time here\n")
    with pytest.raises(MeasureError):
        bench_cpu.table(tmp_path)


def test_a_command_bench_sums_its_own_ngspice_logs(tmp_path):
    fill(tmp_path, {("adc", "tt"): 10.0})
    run = tmp_path / "spec" / "model" / "ff_hot"
    run.mkdir(parents=True)
    (run / "command.log").write_text("attenuation = 0.97\n")
    (run / "array.log").write_text("Circuit: * array\nTransient analysis time = 20.5\n")
    (run / "sweep.log").write_text("Circuit: * sweep\nTransient analysis time = 600\n")
    (run / "model_run.log").write_text("trim 31\ncode 0 78\n")
    text = bench_cpu.table(tmp_path)
    assert "| model | 1 | ff_hot | 620 | 620 |" in text
    assert "| all | | | | 630 |" in text
    (run / "noise.log").write_text("Circuit: * noise\nno time here\n")
    with pytest.raises(MeasureError):
        bench_cpu.table(tmp_path)


def test_a_command_bench_without_ngspice_is_named_and_not_summed(tmp_path):
    fill(tmp_path, {("adc", "tt"): 10.0})
    run = tmp_path / "spec" / "logic" / "tt"
    run.mkdir(parents=True)
    (run / "command.log").write_text("failures = 0\n")
    (run / "checks.log").write_text("checks = 100\n")
    text = bench_cpu.table(tmp_path)
    assert "| logic | 1 | | no ngspice run | no ngspice run |" in text
    assert "| all | | | | 10 |" in text
