import numpy as np
import pytest

from measure import MeasurementError
from measure.waves import read_waves

COLUMNS = ["time", "v(tone)", "v(rfout)"]


def write(path, text):
    path.write_text(text)
    return path


def test_columns_by_name(tmp_path):
    path = write(tmp_path / "w.txt", "time v(tone) v(rfout)\n0 1 2\n1e-12 3 4\n2e-12 5 6\n")
    waves = read_waves(path, COLUMNS)
    assert list(waves) == COLUMNS
    assert np.allclose(waves["v(rfout)"], [2, 4, 6])
    assert np.allclose(waves["v(tone)"], [1, 3, 5])


def test_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        read_waves(tmp_path / "absent.txt", COLUMNS)


def test_wrong_columns(tmp_path):
    path = write(tmp_path / "w.txt", "time v(rfout) v(tone)\n0 1 2\n1e-12 3 4\n")
    with pytest.raises(MeasurementError, match="columns"):
        read_waves(path, COLUMNS)


def test_garbled_line(tmp_path):
    path = write(tmp_path / "w.txt", "time v(tone) v(rfout)\n0 1 2\n1e-12 oops 4\n")
    with pytest.raises(MeasurementError, match="not numbers"):
        read_waves(path, COLUMNS)


def test_cut_file(tmp_path):
    path = write(tmp_path / "w.txt", "time v(tone) v(rfout)\n0 1 2\n")
    with pytest.raises(MeasurementError, match="too few rows"):
        read_waves(path, COLUMNS)


def test_time_running_back(tmp_path):
    path = write(tmp_path / "w.txt", "time v(tone) v(rfout)\n0 1 2\n2e-12 3 4\n1e-12 5 6\n")
    with pytest.raises(MeasurementError, match="does not rise"):
        read_waves(path, COLUMNS)
