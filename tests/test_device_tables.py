import pytest

import device_tables


def test_gm_id_rows_known_values():
    table = [[0, 0.5, 4e-6, 80e-6, 1e-6, 8e-15], [1, 0.6, 0.0, 0.0, 0.0, 0.0]]
    rows = device_tables.gm_id_rows("nfet_01v8", "tt", 0.5, table)
    assert len(rows) == 1
    row = rows[0]
    assert row["gm_id"] == pytest.approx(20.0)
    assert row["id_per_w_ua_um"] == pytest.approx(1.0)
    assert row["gm_gds"] == pytest.approx(80.0)
    assert row["delay_ps"] == pytest.approx(100.0)


def test_read_wrdata_refuses_garbled_and_empty():
    assert device_tables.read_wrdata("1 2 3\n4 5 6\n").shape == (2, 3)
    with pytest.raises(ValueError):
        device_tables.read_wrdata("")
    with pytest.raises(ValueError):
        device_tables.read_wrdata("1 2 x\n")


def test_junction_areas():
    assert device_tables.junctions(4.0) == "ad=1.16 as=1.16 pd=8.58 ps=8.58"
