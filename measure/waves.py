from pathlib import Path

import numpy as np

from measure import MeasurementError


def read_waves(path, columns):
    """Columns of a file that ngspice writes with 'set wr_singlescale' and 'set wr_vecnames', by name."""
    path = Path(path)
    try:
        with open(path) as stream:
            names = stream.readline().split()
            if names != list(columns):
                raise MeasurementError(f"{path} has the columns {names}, not {list(columns)}")
            table = np.loadtxt(stream, ndmin=2)
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None
    except ValueError as error:
        raise MeasurementError(f"{path} holds a line that is not numbers: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != len(columns) or not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path} holds too few rows or a value that is not finite")
    if np.any(np.diff(table[:, 0]) < 0):
        raise MeasurementError(f"{path}: the first column does not rise")
    return dict(zip(columns, table.T))
