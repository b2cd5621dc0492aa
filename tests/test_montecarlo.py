import pytest

from meas import MeasureError
from meas.montecarlo import main, read, summary

HEADER = "row,where,value,unit,netlist\n"


def _table(path, high, low, netlist="extracted"):
    """high and low map temperature to the VOUT of each sample, in order."""
    lines = [HEADER, "vout_low,tt temp=-40.0 vdd=1.62,1.2,V,extracted\n"]
    for row, table in (("vout_high_mismatch", high), ("vout_low_mismatch", low)):
        for temp, values in table.items():
            for sample, value in enumerate(values, start=1):
                lines.append(f"{row},tt temp={temp} vdd=1.62 sample {sample},{value},V,{netlist}\n")
    path.write_text("".join(lines))
    return path


@pytest.mark.parametrize("bad_temp", [-40.0, 105.0])
def test_yield_counts_a_die_that_fails_at_one_temperature(tmp_path, bad_temp):
    high = {-40.0: [1.25, 1.26, 1.27], 105.0: [1.25, 1.26, 1.27]}
    low = {-40.0: [1.20, 1.21, 1.22], 105.0: [1.20, 1.21, 1.22]}
    high[bad_temp][1] = 1.33
    values, netlists = read(_table(tmp_path / "values.csv", high, low))
    count, good, rows = summary(values, 1.08, 1.32)
    assert (count, good) == (3, 2)
    assert netlists == {"extracted"}


def test_statistics_known_answer(tmp_path):
    high = {27.0: [1.24, 1.26, 1.25]}
    low = {27.0: [1.10, 1.07, 1.13]}
    values, _ = read(_table(tmp_path / "values.csv", high, low))
    count, good, rows = summary(values, 1.08, 1.32)
    assert good == 2
    by_side = {side: row for _, side, *row in rows}
    assert by_side["low"][0] == pytest.approx(1.10)
    assert by_side["low"][1] == pytest.approx(0.03)
    assert by_side["low"][2:] == pytest.approx([1.07, 1.13])
    assert by_side["high"][1] == pytest.approx(0.01)


def test_command_prints_yield(tmp_path, capsys):
    path = _table(tmp_path / "values.csv", {27.0: [1.24, 1.35]}, {27.0: [1.20, 1.21]})
    assert main([str(path)]) == 0
    assert "Samples: 2. Dies within 1.08 to 1.32 V at every temperature: 1 (50.0%)." in capsys.readouterr().out


def test_netlist_label(tmp_path, capsys):
    path = _table(tmp_path / "values.csv", {27.0: [1.24]}, {27.0: [1.20]}, netlist="schematic")
    assert main([str(path)]) == 0
    assert "Netlist: schematic. Samples: 1." in capsys.readouterr().out
    assert main([str(path), "--netlist", "ldo_core extracted"]) == 0
    assert "Netlist: ldo_core extracted. Samples: 1." in capsys.readouterr().out


def test_missing_garbled_or_uneven_tables_fail(tmp_path):
    assert main([str(tmp_path / "none.csv")]) == 1
    garbled = tmp_path / "garbled.csv"
    garbled.write_text(HEADER + "vout_low_mismatch,tt somewhere,1.2,V,extracted\n")
    assert main([str(garbled)]) == 1
    with pytest.raises(MeasureError):
        read(_table(tmp_path / "uneven.csv", {27.0: [1.24, 1.25], 105.0: [1.24]}, {27.0: [1.2, 1.2], 105.0: [1.2]}))
    only_high = tmp_path / "only_high.csv"
    only_high.write_text(HEADER + "vout_high_mismatch,tt temp=27.0 vdd=1.62 sample 1,1.2,V,extracted\n")
    assert main([str(only_high)]) == 1
