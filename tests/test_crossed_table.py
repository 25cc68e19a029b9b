from pathlib import Path

import pytest

import crossed_table
from crossed_table import CrossedError, Result, Row

ROOT = Path(__file__).resolve().parent.parent

LIMITS = """kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "bias_startup"
figure = "bias.startup_us"
max = 1.0
unit = "us"
about = "bias start-up"

[[spec]]
name = "power_down"
figure = "pd.current_ua"
max = 5
unit = "uA"
corners = ["tt"]
reason = "set at typical"
about = "power-down current"
"""

PROJECT = """include = "limits.toml"

[[spec]]
name = "ladder_current"
figure = "bias.reference_ua"
min = 10
max = 20
unit = "uA"
about = "string current"

# runs its mismatch at the locked corners only, so no crossed run reports it
[[spec]]
name = "ladder_current_mismatch"
figure = "bias.reference_ua"
min = 10
samples = 8
unit = "uA"
about = "string current on the mismatch samples"
"""

CROSSED = """include = "project.toml"

# slow NMOS cold
[[corner]]
name = "sf_cold"
process = "sf"
vdd = 1.62
temp = -20

# fast and hot at the low supply
[[corner]]
name = "ff_hot_1v62"
process = "ff"
vdd = 1.62
temp = 105
res = "high"
cap = "high"
"""

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


def write_project(root):
    (root / "limits.toml").write_text(LIMITS)
    (root / "project.toml").write_text(PROJECT)
    (root / "crossed.toml").write_text(CROSSED)


def write_run(runs, bench, corner, code, lines):
    folder = runs / bench / corner
    (folder / "signoff" / "spec").mkdir(parents=True)
    (folder / "rc").write_text(f"{code}\n")
    table = HEADER + "".join(f"| {about} | {limit} | {worst} | {unit} | {corner} | {worst} | {worst} | {status} |\n"
                             for _, about, limit, worst, unit, status in lines)
    (folder / "signoff" / "spec" / "table.md").write_text(table)
    values = "row,where,value,unit,netlist\n" + "".join(f"{row},{corner},{worst},{unit},schematic\n"
                                                        for row, _, _, worst, unit, _ in lines)
    (folder / "signoff" / "spec" / "values.csv").write_text(values)
    return folder


def write_runs(root, cold_startup="0.4", cold_status="met on the schematic", cold_code=0):
    runs = root / "runs"
    write_run(runs, "bias", "sf_cold", cold_code,
              [("bias_startup", "bias start-up", "at most 1", cold_startup, "us", cold_status),
               ("ladder_current", "string current", "10 to 20", "14.5", "uA", "met on the schematic")])
    write_run(runs, "bias", "ff_hot_1v62", 1,
              [("bias_startup", "bias start-up", "at most 1", "1.3", "us", "missed on the schematic"),
               ("ladder_current", "string current", "10 to 20", "19.5", "uA", "met on the schematic")])
    write_run(runs, "pd", "sf_cold", 0, [("power_down", "power-down current", "at most 5", "0.02", "uA",
                                          "met on the schematic")])
    write_run(runs, "pd", "ff_hot_1v62", 1, [("power_down", "power-down current", "at most 5", "6.5", "uA",
                                              "missed on the schematic")])
    (runs / "commit").write_text("1234abc")
    (runs / "times").write_text("0m0.01s 0m0.00s\n61m30.50s 2m29.50s\n")
    return runs


def run_main(root, monkeypatch, pending=""):
    (root / "pending").write_text(pending)
    monkeypatch.chdir(root)
    return crossed_table.main(["crossed.toml", "runs", "out.rst", "--benches", "bias pd", "--pending", "pending"])


# known answer

def test_known_table(tmp_path, monkeypatch, capsys):
    write_project(tmp_path)
    write_runs(tmp_path)
    assert run_main(tmp_path, monkeypatch, "crossed_bias_ff_hot_1v62 bias start-up 1.3 us\n") == 0
    text = (tmp_path / "out.rst").read_text()

    assert "at commit 1234abc, which took 64 minutes of CPU" in text
    assert "sf_cold      sf       1.62        -20              typical                   Slow NMOS cold" in text
    lines = [line.split() for line in text.splitlines()]
    assert ["bias", "bias_startup", "sf_cold", "0.4", "us", "at", "most", "1", "met",
            "crossed,", "sf_cold,", "schematic"] in lines
    assert ["bias", "bias_startup", "ff_hot_1v62", "1.3", "us", "at", "most", "1", "missed",
            "crossed,", "ff_hot_1v62,", "schematic"] in lines
    assert ["pd", "power_down", "ff_hot_1v62", "6.5", "uA", "at", "most", "5", "missed,", "for", "information",
            "crossed,", "ff_hot_1v62,", "schematic"] in lines

    # the worst over the corners
    assert ["bias_startup", "us", "1.3", "ff_hot_1v62", "0.4", "to", "1.3"] in lines
    assert ["ladder_current", "uA", "19.5", "ff_hot_1v62", "14.5", "to", "19.5"] in lines

    # power_down binds at tt alone, so its miss needs no pending row
    assert ["crossed_bias_ff_hot_1v62", "bias_startup", "1.3", "us", "(at", "most", "1)"] in lines
    assert "crossed_pd" not in text
    assert "4 rows met, 2 missed (1 binding), 0 failed to run" in capsys.readouterr().out


def test_the_real_configuration_keeps_its_corners_apart_and_the_reference_fixed():
    locked = crossed_table.read_toml(ROOT / "signoff/guidetrimsar.limits.toml")["corner"]
    corners = crossed_table.crossed_corners("crossed/guidetrimsar_crossed.toml", ROOT)
    assert 8 <= len(corners) <= 12
    assert not {corner.name for corner in corners} & {corner["name"] for corner in locked}
    for corner in crossed_table.read_toml(ROOT / "crossed/guidetrimsar_crossed.toml")["corner"]:
        assert corner["params"] == {"vrefp": 1.3, "vrefn": 0.5, "vcm": 0.9}
        assert 1.62 <= corner["vdd"] <= 1.98 and -20 <= corner["temp"] <= 105
        # passives against the transistors, but for the trim string's own worst case
        if corner["process"] in ("ss", "ff") and corner["name"] != "ss_hot_rhigh":
            assert corner["res"] == {"ss": "low", "ff": "high"}[corner["process"]]


def test_the_crossed_benches_and_rows_are_the_projects():
    project = crossed_table.read_toml(ROOT / "signoff/guidetrimsar.toml")
    crossed = crossed_table.read_toml(ROOT / "crossed/guidetrimsar_crossed.toml")
    assert crossed["include"] == project["include"] and crossed["library"] == project["library"]
    assert crossed["cell"] == project["cell"]
    benches = {bench["name"]: bench for bench in project["bench"]}
    names = [bench["name"] for bench in crossed["bench"]]
    assert names == ["sampler", "bias", "pd", "comparator", "comparator_noise", "ladder"]
    for bench in crossed["bench"]:
        assert bench == benches[bench["name"]]
    assert crossed["spec"] == [row for row in project["spec"] if row["figure"].split(".")[0] in names]


def test_the_committed_table_says_it_is_generated():
    text = (ROOT / "doc/crossed_corners.rst").read_text()
    assert text.splitlines()[3] == ".. generated by tools/crossed_table.py, so edit the generator rather than this file"
    assert "generated by ``make crossed``" in text


# pending list

def test_a_miss_off_the_pending_list_fails(tmp_path, monkeypatch, capsys):
    write_project(tmp_path)
    write_runs(tmp_path)
    assert run_main(tmp_path, monkeypatch) == 1
    assert "crossed_bias_ff_hot_1v62 misses a row" in capsys.readouterr().err


def test_a_pending_row_with_nothing_failing_fails(tmp_path, monkeypatch, capsys):
    write_project(tmp_path)
    write_runs(tmp_path)
    pending = "crossed_bias_ff_hot_1v62 bias start-up 1.3 us\ncrossed_bias_sf_cold bias start-up 1.2 us\n"
    assert run_main(tmp_path, monkeypatch, pending) == 1
    assert "crossed_bias_sf_cold stands in pending" in capsys.readouterr().err


# missing and garbled input

@pytest.mark.parametrize("damage", ["no rc", "no table", "garbled table", "not a number", "wrong corner",
                                    "no reason", "no times", "garbled times", "exit 0 with a miss",
                                    "no pending list"])
def test_missing_or_garbled_input_fails(tmp_path, monkeypatch, capsys, damage):
    write_project(tmp_path)
    runs = write_runs(tmp_path, cold_code=1 if damage == "exit 0 with a miss" else 0)
    folder = runs / "bias" / "sf_cold"
    table = folder / "signoff" / "spec" / "table.md"
    if damage == "no rc":
        (folder / "rc").unlink()
    elif damage == "no table":
        table.unlink()
    elif damage == "garbled table":
        table.write_text(table.read_text().replace("| Least ", "| Lowest "))
    elif damage == "not a number":
        table.write_text(table.read_text().replace("| 0.4 |", "| 0.4x |", 1))
    elif damage == "wrong corner":
        table.write_text(table.read_text().replace("sf_cold", "tt"))
    elif damage == "no reason":
        (tmp_path / "crossed.toml").write_text(CROSSED.replace("# slow NMOS cold\n", ""))
    elif damage == "no times":
        (runs / "times").unlink()
    elif damage == "garbled times":
        (runs / "times").write_text("real 61m\n")
    elif damage == "exit 0 with a miss":
        (runs / "bias" / "ff_hot_1v62" / "rc").write_text("0\n")
    if damage == "no pending list":
        monkeypatch.chdir(tmp_path)
        assert crossed_table.main(["crossed.toml", "runs", "out.rst", "--benches", "bias pd"]) == 1
    else:
        assert run_main(tmp_path, monkeypatch, "crossed_bias_ff_hot_1v62 bias start-up 1.3 us\n") == 1
        assert not (tmp_path / "out.rst").exists()
    assert "crossed_table:" in capsys.readouterr().err


def test_a_run_that_crashed_is_a_failure_not_a_pass(tmp_path, monkeypatch):
    write_project(tmp_path)
    runs = write_runs(tmp_path)
    (runs / "bias" / "sf_cold" / "rc").write_text("2\n")
    rows = crossed_table.load_rows("crossed.toml", tmp_path)
    results = crossed_table.read_run(runs / "bias" / "sf_cold", "bias", "sf_cold", rows)
    assert [result.outcome for result in results] == ["failed", "failed"]
    assert run_main(tmp_path, monkeypatch, "crossed_bias_ff_hot_1v62 bias start-up 1.3 us\n") == 1
    assert "failed, signoff exited 2" in (tmp_path / "out.rst").read_text()


def test_exit_1_with_every_row_met_is_a_failure(tmp_path):
    write_project(tmp_path)
    runs = write_runs(tmp_path, cold_code=1)
    rows = crossed_table.load_rows("crossed.toml", tmp_path)
    results = crossed_table.read_run(runs / "bias" / "sf_cold", "bias", "sf_cold", rows)
    assert {result.outcome for result in results} == {"failed"}


def test_a_row_missing_from_the_report_is_a_failure(tmp_path):
    write_project(tmp_path)
    runs = write_runs(tmp_path, cold_code=1)
    table = runs / "bias" / "sf_cold" / "signoff" / "spec" / "table.md"
    table.write_text("".join(line + "\n" for line in table.read_text().splitlines() if "string current" not in line))
    rows = crossed_table.load_rows("crossed.toml", tmp_path)
    results = crossed_table.read_run(runs / "bias" / "sf_cold", "bias", "sf_cold", rows)
    assert [result.outcome for result in results] == ["met", "failed"]


def test_a_row_that_signoff_did_not_measure_is_a_failure(tmp_path):
    write_project(tmp_path)
    runs = write_runs(tmp_path)
    folder = runs / "pd" / "sf_cold"
    (folder / "rc").write_text("1\n")
    (folder / "signoff" / "spec" / "table.md").write_text(HEADER + "| power-down current | at most 5 |  | uA |  |  |  | not measured |\n")
    (folder / "signoff" / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    rows = crossed_table.load_rows("crossed.toml", tmp_path)
    [result] = crossed_table.read_run(folder, "pd", "sf_cold", rows)
    assert result.outcome == "failed" and result.status == "not measured"


# the worst, in both orders

def result(row, corner, value):
    return Result("bench", row, corner, value, value, value, "", "met on the schematic", "schematic")


@pytest.mark.parametrize("minimum, maximum, expected", [(None, 1.0, ("b", 0.7)), (0.1, None, ("a", 0.3)),
                                                        (0.25, 0.9, ("a", 0.3)), (0.1, 0.75, ("b", 0.7))])
def test_worst_in_both_orders(minimum, maximum, expected):
    row = Row("row", "bench", "", "", minimum, maximum, False, [])
    pair = [result(row, "a", 0.3), result(row, "b", 0.7)]
    assert crossed_table.worst(pair) == expected
    assert crossed_table.worst(pair[::-1]) == expected


def test_no_worst_without_a_limit_or_a_figure():
    row = Row("row", "bench", "", "", None, None, True, [])
    assert crossed_table.worst([result(row, "a", 0.3), result(row, "b", 0.7)]) is None
    bounded = Row("row", "bench", "", "", None, 1.0, False, [])
    assert crossed_table.worst([Result("bench", bounded, "a", None, None, None, "", "failed", "")]) is None


def test_a_table_line_may_not_begin_empty():
    with pytest.raises(CrossedError):
        crossed_table.simple_table(["a", "b"], [["", "1"]])
