from pathlib import Path

import klayout.db as kdb
import pytest

from meas import MeasureError
from meas.rules import Layout
from meas.straps import main, path, strap, use

CASE = Path(__file__).parent / "cases" / "straps" / "two_stripes.txt"
MACRO = Path(__file__).parent / "cases" / "straps" / "macro_pin.txt"

# two TopMetal1 stripes of 40 x 4 um over the array, fed by 3 and 1 TopVia1 cuts, a pin of 15 um beyond it
# (360 um2), two contacts and one or two cuts on each via level
EXPECTED = {
    "contact": 17.0 / 2,
    "via1": 9.0,
    "via2": 9.0,
    "via3": 9.0,
    "via4": 9.0 / 2,
    "topvia1": 2.2 / 4,
    "stripes": 0.018 * 40 / 4 / 3 * (0.75 ** 2 + 0.25 ** 2),
    "pin": 0.018 * 15 * 15 / 360,
}


def _draw(layout, cell, case, sign, keep=lambda line: True):
    """Draw a case's boxes (layer/datatype x1 y1 x2 y2, in um) and texts into a cell, mirrored if sign is -1."""
    top = cell
    for line in filter(keep, case.read_text().splitlines()):
        fields = line.split()
        if fields[0] == "text":
            number, datatype = (int(part) for part in fields[1].split("/"))
            text = kdb.DText(fields[2], sign * float(fields[3]), float(fields[4]))
            top.shapes(layout.layer(number, datatype)).insert(text)
            continue
        number, datatype = (int(part) for part in fields[0].split("/"))
        x1, y1, x2, y2 = (float(value) for value in fields[1:])
        top.shapes(layout.layer(number, datatype)).insert(kdb.DBox(sign * x1, y1, sign * x2, y2))


def _gds(tmp_path, mirror=False, keep=lambda line: True):
    """Write the straps case as a one-cell GDS."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    _draw(layout, layout.create_cell("top"), CASE, -1 if mirror else 1, keep)
    path = tmp_path / "case.gds"
    layout.write(str(path))
    return path


def _macro(tmp_path, mirror=False, shift=0.0, tab=False):
    """Write the straps case as a block placed in a top cell with a TopMetal1 pin of its own beside the block's
    (15 um beyond it, 32 um wide), moved away from the block by shift, with a tab beyond the block's top if asked."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    sign = -1 if mirror else 1
    block = layout.create_cell("block")
    _draw(layout, block, CASE, sign)
    top = layout.create_cell("macro")
    top.insert(kdb.DCellInstArray(block.cell_index(), kdb.DTrans(sign * shift, 0)))
    _draw(layout, top, MACRO, sign)
    if tab:
        top.shapes(layout.layer(126, 0)).insert(kdb.DBox(sign * 67, 22, sign * 70, 40))
    path = tmp_path / "macro.gds"
    layout.write(str(path))
    return path


@pytest.mark.parametrize("mirror, side", [(False, "right"), (True, "left")])
def test_known_straps(tmp_path, mirror, side):
    pin, found, parts = strap(Layout(_gds(tmp_path, mirror)), "vin")
    assert (pin, found) == ("topmetal1", side)
    typical = {name: low for name, low, _, _ in parts}
    assert typical.keys() == EXPECTED.keys()
    for name, value in EXPECTED.items():
        assert typical[name] == pytest.approx(value, rel=1e-3), name
    maximum = {name: high for name, _, high, _ in parts}
    assert maximum["via1"] == pytest.approx(20.0)
    assert maximum["stripes"] == pytest.approx(EXPECTED["stripes"] * 0.021 / 0.018, rel=1e-3)


def test_limit_use(tmp_path):
    _, _, parts = strap(Layout(_gds(tmp_path)), "vin")
    # worst is the single Via1 cut: 150 mA against 0.4 mA
    assert use(parts, 0.15) == pytest.approx(150 / 0.4)
    stripes = [part for part in parts if part[0] == "stripes"]
    # the stripe with 3 of the 4 cuts: 112.5 mA on 4 um against 15 mA/um
    assert use(stripes, 0.15) == pytest.approx(0.75 * 150 / 4 / 15)


def test_command_prints_drop(tmp_path, capsys):
    assert main([str(_gds(tmp_path)), "--net", "vin", "--current", "0.05"]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    total = sum(EXPECTED.values())
    assert float(out["vin_strap_mohm"]) == pytest.approx(total * 1e3, rel=1e-3)
    assert float(out["strap_drop_50ma_typ_mv"]) == pytest.approx(total * 50, rel=1e-3)
    assert float(out["limit_use_pct"]) == pytest.approx(50 / 0.4 * 100, rel=1e-3)


def test_missing_label_or_contacts_fail(tmp_path):
    with pytest.raises(MeasureError):
        strap(Layout(_gds(tmp_path)), "vout")
    with pytest.raises(MeasureError):
        strap(Layout(_gds(tmp_path, keep=lambda line: not line.startswith("6/0"))), "vin")


def test_pin_over_the_array_fails(tmp_path):
    inside = _gds(tmp_path, keep=lambda line: not line.startswith("text"))
    layout = kdb.Layout()
    layout.read(str(inside))
    layout.top_cells()[0].shapes(layout.layer(126, 25)).insert(kdb.DText("vin", 20, 2))
    layout.write(str(inside))
    with pytest.raises(MeasureError):
        strap(Layout(inside), "vin")


def test_command_missing_or_garbled_layout_fails(tmp_path):
    assert main([str(tmp_path / "none.gds")]) == 1
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x00\x03not a layout")
    assert main([str(garbled)]) == 1


# the macro's own pin: 15 um across 32 um of TopMetal1, 150 mA on 32 um against 15 mA/um
PATH = 0.018 * 15 / 32


@pytest.mark.parametrize("mirror, tab", [(False, False), (True, False), (False, True)])
def test_known_path(tmp_path, mirror, tab):
    # a tab beyond the block's side carries none of its current
    pin, parts = path(Layout(_macro(tmp_path, mirror, tab=tab)), "vin", "block")
    assert pin == "topmetal1"
    [(name, low, high, paths)] = parts
    assert name == "path"
    assert low == pytest.approx(PATH, rel=1e-3)
    assert high == pytest.approx(PATH * 0.021 / 0.018, rel=1e-3)
    assert use(parts, 0.15) == pytest.approx(150 / 32 / 15, rel=1e-3)


def test_command_prints_pin_drop(tmp_path, capsys):
    assert main([str(_macro(tmp_path)), "--block", "block", "--net", "vin", "--current", "0.05", "0.15"]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    block = sum(EXPECTED.values())
    assert float(out["vin_strap_mohm"]) == pytest.approx(block * 1e3, rel=1e-3)
    assert float(out["vin_path_mohm"]) == pytest.approx(PATH * 1e3, rel=1e-3)
    assert float(out["strap_drop_50ma_typ_mv"]) == pytest.approx(block * 50, rel=1e-3)
    assert float(out["pin_drop_50ma_typ_mv"]) == pytest.approx((block + PATH) * 50, rel=1e-3)
    assert float(out["pin_drop_150ma_typ_mv"]) == pytest.approx((block + PATH) * 150, rel=1e-3)


def test_path_apart_or_missing_block_fails(tmp_path):
    with pytest.raises(MeasureError):
        path(Layout(_macro(tmp_path, shift=-3.0)), "vin", "block")
    with pytest.raises(MeasureError):
        path(Layout(_macro(tmp_path)), "vin", "pass_array")
    with pytest.raises(MeasureError):
        path(Layout(_macro(tmp_path)), "vout", "block")
    assert main([str(_macro(tmp_path)), "--block", "pass_array", "--net", "vin"]) == 1
