# ----------------------------------------------------------------------------
# test_results.py  worst of each row over corners
# ----------------------------------------------------------------------------
import pytest

from benchfiles import CASES
from lna import results
from lna.data import MeasurementError

HEADER = "row,where,value,unit,netlist\n"
VALUES = HEADER + "\n".join([
    "s21,tt,12.49,dB,schematic",
    "s21,ss_hot,12.05,dB,extracted",
    "s21,ff_cold,13.10,dB,schematic",
    "nf,tt,2.04,dB,schematic",
    "nf,ss_hot,3.61,dB,extracted",
    "nf,ss_cold,1.70,dB,schematic",
    "ip1db,tt,-21.4,dBm,schematic",
    "ip1db,ss_cold,-22.6,dBm,schematic",
]) + "\n"
MIN_ROW = {"name": "s21", "min": 12}
MAX_ROW = {"name": "nf", "max": 4}


def write(path, text):
    path.write_text(text)
    return path


# min row, both orders
@pytest.mark.parametrize("entries", [
    [("tt", 12.49), ("ss_hot", 12.05)],
    [("ss_hot", 12.05), ("tt", 12.49)],
    [("ff_cold", 13.1), ("ss_hot", 12.05), ("tt", 12.49)],
])
def test_worst_of_min_row(entries):
    assert results.worst(entries, MIN_ROW) == ("ss_hot", 12.05)


# max row, both orders
@pytest.mark.parametrize("entries", [
    [("tt", 2.04), ("ss_hot", 3.61)],
    [("ss_hot", 3.61), ("tt", 2.04)],
    [("ss_cold", 1.7), ("ss_hot", 3.61), ("tt", 2.04)],
])
def test_worst_of_max_row(entries):
    assert results.worst(entries, MAX_ROW) == ("ss_hot", 3.61)


# negative values
def test_worst_of_negative_values():
    entries = [("tt", -21.4), ("ss_cold", -22.6)]
    assert results.worst(entries, {"name": "ip1db", "min": -22}) == ("ss_cold", -22.6)
    assert results.worst(entries[::-1], {"name": "ip1db", "min": -22}) == ("ss_cold", -22.6)
    assert results.worst(entries, {"name": "s12", "max": -30}) == ("tt", -21.4)
    assert results.worst(entries[::-1], {"name": "s12", "max": -30}) == ("tt", -21.4)


# no values
def test_worst_without_values_fails():
    with pytest.raises(MeasurementError):
        results.worst([], MIN_ROW)


# two bounds
def test_worst_of_two_bounds_fails():
    with pytest.raises(MeasurementError):
        results.worst([("tt", 1.0)], {"name": "both", "min": 0, "max": 2})


# meets at the bound
def test_meets():
    assert results.meets(12.0, MIN_ROW)
    assert not results.meets(11.999, MIN_ROW)
    assert results.meets(4.0, MAX_ROW)
    assert not results.meets(4.001, MAX_ROW)


# read values
def test_read_values(tmp_path):
    values = results.read_values(write(tmp_path / "values.csv", VALUES))
    assert sorted(values) == ["ip1db", "nf", "s21"]
    assert values["s21"] == [("tt", 12.49, "schematic"), ("ss_hot", 12.05, "extracted"),
                             ("ff_cold", 13.1, "schematic")]


def table_rows(text):
    lines = text.splitlines()
    assert lines[0] == "| Row | Limit | Worst | Where | Netlist | Status |"
    rows = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        rows[cells[0]] = cells
    return rows


# table of worst values
@pytest.mark.parametrize("reverse", [False, True])
def test_table(tmp_path, reverse):
    lines = VALUES.splitlines()
    text = "\n".join([lines[0]] + (lines[1:][::-1] if reverse else lines[1:])) + "\n"
    values = results.read_values(write(tmp_path / "values.csv", text))
    rows = table_rows(results.table(values, results.load_limits(CASES / "limits.toml")))
    assert rows["s21"] == ["s21", "at least 12 dB", "12.1 dB", "ss_hot", "extracted", "met"]
    assert rows["nf"] == ["nf", "at most 3.5 dB", "3.61 dB", "ss_hot", "extracted", "not met (stretch)"]
    assert rows["ip1db"] == ["ip1db", "at least -22 dBm", "-22.6 dBm", "ss_cold", "schematic", "not met"]
    assert rows["power"] == ["power", "at most 9.6 mW", "not run", "", "", "open"]


# main prints the table
def test_main(tmp_path, capsys):
    path = write(tmp_path / "values.csv", VALUES)
    assert results.main([str(path), "--limits", str(CASES / "limits.toml")]) == 0
    assert "| s21 | at least 12 dB | 12.1 dB | ss_hot | extracted | met |" in capsys.readouterr().out


# missing inputs
def test_main_missing_values_fails(tmp_path):
    assert results.main([str(tmp_path / "absent.csv"), "--limits", str(CASES / "limits.toml")]) != 0


def test_main_missing_limits_fails(tmp_path):
    path = write(tmp_path / "values.csv", VALUES)
    assert results.main([str(path), "--limits", str(tmp_path / "absent.toml")]) != 0


# limits without a bound
def test_limits_without_bound_fail(tmp_path):
    path = write(tmp_path / "limits.toml", '[[spec]]\nname = "s21"\nunit = "dB"\n')
    with pytest.raises(MeasurementError, match="no bound"):
        results.load_limits(path)


# limits without rows
def test_limits_without_rows_fail(tmp_path):
    with pytest.raises(MeasurementError, match="no rows"):
        results.load_limits(write(tmp_path / "limits.toml", 'kind = "models"\n'))


# non-numeric value
@pytest.mark.parametrize("field", ["abc", "", "12.0dB"])
def test_non_numeric_value_fails(tmp_path, field):
    path = write(tmp_path / "values.csv", HEADER + "s21,tt,12.49,dB,schematic\n" + f"s21,ss_hot,{field},dB,schematic\n")
    with pytest.raises(MeasurementError, match=":3:"):
        results.read_values(path)
    assert results.main([str(path), "--limits", str(CASES / "limits.toml")]) != 0


# missing header column
@pytest.mark.parametrize("header", ["row,where,unit,netlist", "row,value,unit,netlist", "row,where,value,unit"])
def test_missing_header_column_fails(tmp_path, header):
    path = write(tmp_path / "values.csv", header + "\ns21,tt,12.49,dB\n")
    with pytest.raises(MeasurementError, match="columns"):
        results.read_values(path)


# empty file
@pytest.mark.parametrize("text", ["", HEADER])
def test_empty_values_fail(tmp_path, text):
    with pytest.raises(MeasurementError):
        results.read_values(write(tmp_path / "values.csv", text))


# short row
def test_short_row_fails(tmp_path):
    path = write(tmp_path / "values.csv", HEADER + "s21,tt,12.49,dB,schematic\ns21,ss_hot,12.05,dB\n")
    with pytest.raises(MeasurementError):
        results.read_values(path)


# long row
def test_long_row_fails(tmp_path):
    path = write(tmp_path / "values.csv", HEADER + "s21,tt,12.49,dB,schematic\ns21,ss_hot,12,05,dB,schematic\n")
    with pytest.raises(MeasurementError):
        results.read_values(path)


# truncated inside a row
def test_truncated_row_fails(tmp_path):
    path = write(tmp_path / "values.csv", HEADER + "s21,tt,12.49,dB,schematic\ns21,ss_hot,12.0")
    with pytest.raises(MeasurementError):
        results.read_values(path)
