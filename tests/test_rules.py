from pathlib import Path

import klayout.db as kdb
import pytest

from meas import MeasureError
from meas import rules
from meas.rules import Layout, centroids, latchup, main, wide_spacing

CASES = Path(__file__).parent / "cases" / "rules"


def _gds(tmp_path, case):
    """Write the boxes of one case (layer/datatype x1 y1 x2 y2, in um) as a one-cell GDS."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for line in (CASES / f"{case}.txt").read_text().splitlines():
        layer, *corners = line.split()
        number, datatype = (int(part) for part in layer.split("/"))
        x1, y1, x2, y2 = (float(value) for value in corners)
        top.shapes(layout.layer(number, datatype)).insert(kdb.DBox(x1, y1, x2, y2))
    path = tmp_path / f"{case}.gds"
    layout.write(str(path))
    return path


@pytest.mark.parametrize("case, worst, areas", [
    ("lub_near", 15.033, 0),
    ("lub_far", 31.0, 1),
    ("lub_two_ab", 25.0, 1),
    ("lub_two_ba", 25.0, 1),
    ("lub_wells", 12.0, 0),
])
def test_latchup_distance(tmp_path, case, worst, areas):
    found, count = latchup(Layout(_gds(tmp_path, case)))
    assert found == pytest.approx(worst, abs=0.01)
    assert count == areas


def test_latchup_without_tie_fails(tmp_path):
    with pytest.raises(MeasureError):
        latchup(Layout(_gds(tmp_path, "lub_no_tie")))


@pytest.mark.parametrize("case, layer, count", [
    ("m1_wide_close", "metal1", 1),
    ("m1_wide_close_mirrored", "metal1", 1),
    ("m1_wide_apart", "metal1", 0),
    ("m1_narrow_close", "metal1", 0),
    ("m1_just_wide", "metal1", 1),
    ("m1_short_run", "metal1", 0),
    ("m1_long_run", "metal1", 1),
    ("m2_wide_close", "metal2", 1),
    ("m2_limit_close", "metal2", 0),
    ("m3_ten_close", "metal3", 1),
    ("m3_ten_apart", "metal3", 0),
    ("tm2_wide_close", "topmetal2", 1),
    ("tm2_short_run", "topmetal2", 0),
])
def test_wide_spacing(tmp_path, case, layer, count):
    counts = wide_spacing(Layout(_gds(tmp_path, case)))
    assert counts[layer] == count
    assert sum(counts.values()) == count


def test_command_prints_figures(tmp_path, capsys):
    assert main([str(_gds(tmp_path, "lub_far"))]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(out["lub_worst_um"]) == pytest.approx(31.0, abs=0.01)
    assert out["lub_violations"] == "1"
    assert out["wide_space_violations"] == "0"


def test_command_missing_or_garbled_layout_fails(tmp_path):
    assert main([str(tmp_path / "none.gds")]) == 1
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x00\x03not a layout")
    assert main([str(garbled)]) == 1


def test_command_unknown_cell_fails(tmp_path):
    assert main([str(_gds(tmp_path, "lub_near")), "--cell", "nokit_core"]) == 1


def _instances(tmp_path, placed, name="placed"):
    """Write instances of a 4 x 2 um outline cell, each (name, x, y) with its lower left corner in um."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    unit = layout.create_cell("unit")
    unit.shapes(layout.layer(189, 0)).insert(kdb.DBox(0, 0, 4, 2))
    for instance, x, y in placed:
        inserted = top.insert(kdb.DCellInstArray(unit.cell_index(), kdb.DTrans(kdb.DVector(x, y))))
        inserted.set_property(61, instance)
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


PAIR = {"pair": (r"XA", r"XB\d")}


@pytest.mark.parametrize("placed, distance", [
    ([("XB1", 0, 0), ("XA", 10, 0), ("XB2", 20, 0)], 0.0),
    ([("XB1", 0, 0), ("XB2", 0, 10), ("XA", 0, 5)], 0.0),
    ([("XA", 0, 0), ("XB1", 10, 0), ("XB2", 20, 0)], 15.0),
    ([("XB1", 0, 0), ("XB2", 10, 0), ("XA", 20, 0)], 15.0),
    ([("XA", 0, 0), ("XB1", 3, 4), ("XB2", 3, 4)], 5.0),
])
def test_centroid_distance(tmp_path, placed, distance):
    found = centroids(Layout(_instances(tmp_path, placed)), PAIR)
    assert found["pair"] == pytest.approx(distance, abs=0.001)


def test_centroid_missing_member_fails(tmp_path):
    path = _instances(tmp_path, [("XA", 0, 0), ("XC1", 10, 0)])
    with pytest.raises(MeasureError):
        centroids(Layout(path), PAIR)


@pytest.mark.parametrize("first, second", [(30, 0), (0, 30)])
def test_command_prints_worst_centroid(tmp_path, monkeypatch, capsys, first, second):
    monkeypatch.setattr(rules, "CORE_GROUPS", {"one": (r"XA", r"XB"), "two": (r"XC", r"XD")})
    placed = [("XA", 0, 0), ("XB", first, 0), ("XC", 0, 10), ("XD", second, 10), ("XE", 0, 20)]
    assert main([str(_instances(tmp_path, placed)), "--matched"]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(out["centroid_one_um"]) == pytest.approx(first)
    assert float(out["centroid_two_um"]) == pytest.approx(second)
    assert float(out["centroid_worst_um"]) == pytest.approx(30.0)


def test_command_missing_group_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(rules, "CORE_GROUPS", {"one": (r"XA", r"XB"), "two": (r"XC", r"XD")})
    path = _instances(tmp_path, [("XA", 0, 0), ("XB", 10, 0), ("XC", 0, 10)])
    assert main([str(path), "--matched"]) == 1
    assert main([str(path)]) == 0
