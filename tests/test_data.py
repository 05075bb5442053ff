# ----------------------------------------------------------------------------
# test_data.py  wrdata reader against known and garbled files
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from benchfiles import write_wrdata
from lna.data import MeasurementError, read_wrdata

HEADER = " time              v(a)              v(b)              idd\n"


def write(path, text):
    path.write_text(text)
    return path


# columns in the asked order
def test_columns_in_asked_order(tmp_path):
    path = write(tmp_path / "good.txt", HEADER
                 + " 0.0e+00  1.0e+00  2.0e+00  3.0e+00\n"
                 + " 1.0e-09  4.0e+00  5.0e+00  6.0e+00\n")
    scale, columns = read_wrdata(path, ["idd", "v(a)"])
    assert scale.tolist() == [0.0, 1e-9]
    assert columns.shape == (2, 2)
    assert columns[:, 0].tolist() == [3.0, 6.0]
    assert columns[:, 1].tolist() == [1.0, 4.0]


# blank lines skipped
def test_blank_lines_skipped(tmp_path):
    path = write(tmp_path / "blank.txt", HEADER + "\n 0 1 2 3\n\n 1 4 5 6\n\n")
    scale, columns = read_wrdata(path, ["v(b)"])
    assert scale.tolist() == [0.0, 1.0]
    assert columns[:, 0].tolist() == [2.0, 5.0]


# writer round trip
def test_writer_round_trip(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    path = write_wrdata(tmp_path / "trip.txt", ["time", "v(x)", "v(y)"], time, [np.sin(time * 1e9), -time])
    scale, columns = read_wrdata(path, ["v(y)", "v(x)"])
    assert np.allclose(scale, time, rtol=1e-9)
    assert np.allclose(columns[:, 0], -time, rtol=1e-9)
    assert np.allclose(columns[:, 1], np.sin(time * 1e9), rtol=1e-9)


# missing column name
def test_missing_column_fails(tmp_path):
    path = write(tmp_path / "missing.txt", HEADER + " 0 1 2 3\n")
    with pytest.raises(MeasurementError, match="no column v\\(c\\)"):
        read_wrdata(path, ["v(a)", "v(c)"])


# scale is not a column
def test_scale_name_is_not_a_column(tmp_path):
    path = write(tmp_path / "scale.txt", HEADER + " 0 1 2 3\n")
    with pytest.raises(MeasurementError):
        read_wrdata(path, ["time"])


# short row
def test_short_row_fails(tmp_path):
    path = write(tmp_path / "short.txt", HEADER + " 0 1 2 3\n 1 4 5\n 2 7 8 9\n")
    with pytest.raises(MeasurementError, match=":3: 3 fields"):
        read_wrdata(path, ["v(a)"])


# long row
def test_long_row_fails(tmp_path):
    path = write(tmp_path / "long.txt", HEADER + " 0 1 2 3\n 1 4 5 6 7\n")
    with pytest.raises(MeasurementError, match="5 fields"):
        read_wrdata(path, ["v(a)"])


# truncated inside the last row
def test_truncated_row_fails(tmp_path):
    text = HEADER + " 0.0e+00  1.0e+00  2.0e+00  3.0e+00\n 1.0e-09  4.0e+00  5.0e"
    path = write(tmp_path / "cut.txt", text)
    with pytest.raises(MeasurementError):
        read_wrdata(path, ["v(a)"])


# non-numeric field
@pytest.mark.parametrize("field", ["abc", "1.0e+0x", "--1", "1,5"])
def test_non_numeric_field_fails(tmp_path, field):
    path = write(tmp_path / "garbled.txt", HEADER + f" 0 1 2 3\n 1 4 {field} 6\n")
    with pytest.raises(MeasurementError, match=":3:"):
        read_wrdata(path, ["v(a)"])


# not finite
@pytest.mark.parametrize("field", ["nan", "inf", "-inf"])
def test_non_finite_value_fails(tmp_path, field):
    path = write(tmp_path / "finite.txt", HEADER + f" 0 1 2 3\n 1 4 {field} 6\n")
    with pytest.raises(MeasurementError, match="not finite"):
        read_wrdata(path, ["v(a)"])


# empty file
def test_empty_file_fails(tmp_path):
    path = write(tmp_path / "empty.txt", "\n\n")
    with pytest.raises(MeasurementError, match="empty"):
        read_wrdata(path, ["v(a)"])


# header only
def test_header_only_fails(tmp_path):
    path = write(tmp_path / "head.txt", HEADER)
    with pytest.raises(MeasurementError, match="no data"):
        read_wrdata(path, ["v(a)"])


# no header
def test_missing_header_fails(tmp_path):
    path = write(tmp_path / "bare.txt", " 0 1 2 3\n 1 4 5 6\n")
    with pytest.raises(MeasurementError):
        read_wrdata(path, ["v(a)"])


# missing file
def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        read_wrdata(tmp_path / "absent.txt", ["v(a)"])
