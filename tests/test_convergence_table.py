import shutil
from pathlib import Path

import pytest

import convergence_table
from measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases"


def fill(folder, offsets=None, codes=None):
    """Logs of both benches at every corner from the converge case, with offsets and codes changed."""
    text = (CASES / "converge_ok.log").read_text()
    for corner in convergence_table.CORNERS:
        for bench in ("converge", "converge_reference"):
            log = convergence_table.log_path(folder, bench, corner)
            log.parent.mkdir(parents=True)
            body = text
            if offsets and (bench, corner) in offsets:
                body = body.replace("25 52", f"25 {offsets[bench, corner]}")
            if codes and (bench, corner) in codes:
                body = body.replace("REC code 6125.000 0 77", f"REC code 6125.000 0 {codes[bench, corner]}")
            log.write_text(body + "Transient analysis time = 512.5\n")


def test_agreeing_runs_give_a_table(tmp_path):
    fill(tmp_path)
    text, agreed = convergence_table.table(tmp_path)
    assert agreed
    assert text.count("agrees") == 3 and "78, 77, 78" in text and "512" in text


@pytest.mark.parametrize("setting,reference", [(52, 72), (72, 52)])
def test_an_offset_off_by_more_than_0p1_mv_differs_in_either_direction(tmp_path, setting, reference):
    # 20 level units are 0.125 mV
    fill(tmp_path, offsets={("converge", "ss_cold"): setting, ("converge_reference", "ss_cold"): reference})
    text, agreed = convergence_table.table(tmp_path)
    assert not agreed and text.count("differs") == 1 and "0.125" in text


def test_an_offset_within_0p1_mv_agrees(tmp_path):
    fill(tmp_path, offsets={("converge", "tt"): 60})
    assert convergence_table.table(tmp_path)[1]


def test_one_code_apart_differs(tmp_path):
    fill(tmp_path, codes={("converge_reference", "ff_hot"): 78})
    text, agreed = convergence_table.table(tmp_path)
    assert not agreed and "differs" in text


def test_a_missing_or_garbled_log_fails(tmp_path):
    fill(tmp_path)
    log = convergence_table.log_path(tmp_path, "converge", "tt")
    log.write_text(log.read_text().replace("Transient analysis time", "Transient time"))
    with pytest.raises(MeasureError):
        convergence_table.table(tmp_path)
    shutil.rmtree(tmp_path / "converge_reference_ff_hot")
    with pytest.raises(MeasureError):
        convergence_table.table(tmp_path, corners=("ff_hot",))
