import numpy as np
import pytest

from lace import agreement, model


def test_largest_difference_takes_either_sign_in_both_orders():
    predicted = model.NOMINAL_THRESHOLDS.copy()
    measured = predicted.copy()
    measured[2] += 0.05 * model.LSB
    measured[11] -= 0.12 * model.LSB
    largest, error = agreement.largest_difference(predicted, measured)
    assert largest == pytest.approx(0.12)
    assert error[11] == pytest.approx(0.12) and error[2] == pytest.approx(-0.05)

    largest, _ = agreement.largest_difference(predicted[::-1], measured[::-1])
    assert largest == pytest.approx(0.12)
    largest, _ = agreement.largest_difference(measured, predicted)
    assert largest == pytest.approx(0.12)


@pytest.mark.parametrize("measured", [model.NOMINAL_THRESHOLDS[:14], np.full(15, np.nan)])
def test_wrong_transistor_thresholds_fail(measured):
    with pytest.raises(ValueError):
        agreement.largest_difference(model.NOMINAL_THRESHOLDS, measured)


def test_gain_and_offset_of_a_known_line():
    measured = 0.98 * model.NOMINAL_THRESHOLDS + 0.1 * model.LSB
    gain_error, offset = agreement.gain_and_offset(measured)
    assert gain_error == pytest.approx(-2.0)
    assert offset == pytest.approx(0.1)

    gain_error, offset = agreement.gain_and_offset(1.01 * model.NOMINAL_THRESHOLDS - 0.05 * model.LSB)
    assert gain_error == pytest.approx(1.0)
    assert offset == pytest.approx(-0.05)


@pytest.mark.parametrize("measured", [model.NOMINAL_THRESHOLDS[:14], np.full(15, np.inf)])
def test_gain_and_offset_refuse_wrong_thresholds(measured):
    with pytest.raises(ValueError):
        agreement.gain_and_offset(measured)
