import numpy as np
import pytest

from ringfilter.sweep_file import SweepFileError, read_columns

HEADER = ["frequency", "s21", "s21"]


def write(tmp_path, rows):
    path = tmp_path / "sweep.txt"
    path.write_text("frequency s21 s21\n" + "".join(f"{row}\n" for row in rows))
    return path


def test_columns_are_complex(tmp_path):
    frequency, columns = read_columns(write(tmp_path, ["1 0.5 -0.5", "2 0.25 0"]), HEADER)
    assert frequency == pytest.approx([1, 2])
    assert columns[:, 0] == pytest.approx(np.array([0.5 - 0.5j, 0.25]))


def test_nan_and_falling_frequency_fail_only_when_asked(tmp_path):
    path = write(tmp_path, ["2 nan 0", "1 0 0"])
    read_columns(path, HEADER)
    with pytest.raises(SweepFileError, match="line 2 holds NaN"):
        read_columns(path, HEADER, finite=True)
    with pytest.raises(SweepFileError, match="line 3: the frequency .* does not rise"):
        read_columns(path, HEADER, rising=True)


@pytest.mark.parametrize("rows, least, message", [
    (["1 2"], 1, "line 2 is not three numbers"),
    ([], 1, "no data rows after the header"),
    (["1 0 0", "2 0 0"], 3, "fewer than three data rows"),
])
def test_short_files_fail(tmp_path, rows, least, message):
    with pytest.raises(SweepFileError, match=message):
        read_columns(write(tmp_path, rows), HEADER, least_rows=least)


def test_missing_file_and_wrong_header_fail(tmp_path):
    with pytest.raises(SweepFileError, match="cannot read"):
        read_columns(tmp_path / "none.txt", HEADER)
    (tmp_path / "bad.txt").write_text("frequency s11 s11\n1 0 0\n")
    with pytest.raises(SweepFileError, match="first line must be the header"):
        read_columns(tmp_path / "bad.txt", HEADER)
