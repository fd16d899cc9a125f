import numpy as np
import pytest

from measure import MeasurementError
from measure.worst import worst


@pytest.mark.parametrize("values", [[12.5, 11.0, 14.0], [14.0, 11.0, 12.5], [11.0, 14.0], [14.0, 11.0]])
def test_worst_in_either_order(values):
    assert worst(values, "least") == 11.0
    assert worst(values, "largest") == 14.0


def test_worst_of_negative_values():
    assert worst([-9.0, -15.0], "largest") == -9.0
    assert worst([-15.0, -9.0], "largest") == -9.0
    assert worst([-9.0, -15.0], "least") == -15.0
    assert worst([-15.0, -9.0], "least") == -15.0


def test_worst_refuses_bad_input():
    with pytest.raises(MeasurementError, match="unknown sense"):
        worst([1.0, 2.0], "max")
    with pytest.raises(MeasurementError, match="no values"):
        worst([], "least")
    with pytest.raises(MeasurementError, match="not a number"):
        worst([1.0, np.nan], "largest")
