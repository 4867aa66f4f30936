import numpy as np
import pytest

from oribrix_meas import MeasError
from oribrix_meas.span import span_error

K1 = 900e-6
K2 = -1440e-6
TEMPERATURE = np.arange(-40.0, 126.0, 1.0)


def bridge(temperature, leg_tc, offset=0.02, offset_tc=3000e-6):
    # leg current x gauge resistance x gauge factor, plus an offset with a TC of its own
    delta = temperature - 27
    span = 0.09 * (1 + leg_tc * delta) * (1 + K1 * delta) * (1 + K2 * delta)
    zero = offset * (1 + offset_tc * delta)
    return zero, zero + span


def analytic(temperature, leg_tc):
    delta = temperature - 27
    return (1 + leg_tc * delta) * (1 + K1 * delta) * (1 + K2 * delta) - 1


def test_first_order_cancelled_leaves_curvature():
    zero, full = bridge(TEMPERATURE, 540e-6)
    figures = span_error(TEMPERATURE, zero, full)
    error = analytic(TEMPERATURE, 540e-6)
    assert figures["span_error_hot_pct"] == pytest.approx(100 * error[-1], abs=1e-9)
    assert figures["span_error_cold_pct"] == pytest.approx(100 * error[0], abs=1e-9)
    assert figures["span_error_max_pct"] == pytest.approx(100 * np.max(np.abs(error)), abs=1e-9)

    # the three factors at 125 C and -40 C
    assert figures["span_error_hot_pct"] == pytest.approx(-1.5906, abs=1e-3)
    assert figures["span_error_cold_pct"] == pytest.approx(-0.6916, abs=1e-3)
    assert figures["span_error_max_pct"] == pytest.approx(1.5906, abs=1e-3)


def test_worst_at_cold_end():
    zero, full = bridge(TEMPERATURE, 800e-6)
    figures = span_error(TEMPERATURE, zero, full)
    error = analytic(TEMPERATURE, 800e-6)
    assert figures["span_error_cold_pct"] == pytest.approx(-2.4865, abs=1e-3)
    assert figures["span_error_hot_pct"] == pytest.approx(100 * error[-1], abs=1e-9)
    assert figures["span_error_hot_pct"] > 0
    assert figures["span_error_max_pct"] == pytest.approx(-figures["span_error_cold_pct"], abs=1e-12)


def test_worst_in_the_middle():
    temperature = np.array([-40.0, 0.0, 27.0, 60.0, 125.0])
    zero = np.zeros(5)
    full = np.array([1.01, 1.03, 1.0, 0.98, 0.995])
    figures = span_error(temperature, zero, full)
    assert figures["span_error_max_pct"] == pytest.approx(3.0)
    assert figures["span_error_cold_pct"] == pytest.approx(1.0)
    assert figures["span_error_hot_pct"] == pytest.approx(-0.5)


def test_descending_sweep_keeps_cold_and_hot():
    zero, full = bridge(TEMPERATURE, 540e-6)
    ascending = span_error(TEMPERATURE, zero, full)
    descending = span_error(TEMPERATURE[::-1], zero[::-1], full[::-1])
    assert descending == pytest.approx(ascending, abs=1e-12)


def test_reference_interpolated_between_grid_points():
    # a span linear in T is interpolated exactly, a nearest-point pick would be off by 0.2 %
    temperature = np.arange(-40.0, 126.0, 5.0)
    full = 1 + 1e-3 * (temperature - 27)
    figures = span_error(temperature, np.zeros_like(full), full)
    assert figures["span_error_hot_pct"] == pytest.approx(9.8, abs=1e-9)
    assert figures["span_error_cold_pct"] == pytest.approx(-6.7, abs=1e-9)
    assert figures["span_error_max_pct"] == pytest.approx(9.8, abs=1e-9)


def test_offset_is_subtracted():
    zero, full = bridge(TEMPERATURE, 540e-6)
    right = span_error(TEMPERATURE, zero, full)
    added = span_error(TEMPERATURE, -zero, full)
    full_alone = span_error(TEMPERATURE, np.zeros_like(full), full)
    for wrong in (added, full_alone):
        assert abs(wrong["span_error_hot_pct"] - right["span_error_hot_pct"]) > 0.3


def test_sign_of_output_cancels():
    zero, full = bridge(TEMPERATURE, 540e-6)
    right = span_error(TEMPERATURE, zero, full)
    assert span_error(TEMPERATURE, -zero, -full) == pytest.approx(right, abs=1e-12)
    assert span_error(TEMPERATURE, full, zero) == pytest.approx(right, abs=1e-12)


@pytest.mark.parametrize(
    "temperature, zero, full, message",
    [
        ([30.0, 60.0, 125.0], [0, 0, 0], [1, 1, 1], "outside the sweep"),
        ([-40.0, 0.0, 20.0], [0, 0, 0], [1, 1, 1], "outside the sweep"),
        ([27.0], [0], [1], "at least 2"),
        ([-40.0, 27.0, 125.0], [0, 0], [1, 1, 1], "lengths differ"),
        ([-40.0, 27.0, 27.0], [0, 0, 0], [1, 1, 1], "repeats"),
        ([-40.0, 27.0, 125.0], [0, np.nan, 0], [1, 1, 1], "not finite"),
        ([-40.0, 27.0, 125.0], [0, 0, 0], [1, 1, np.inf], "not finite"),
        ([-40.0, 27.0, 125.0], [0, 1, 0], [1, 1, 1], "span is zero"),
    ],
)
def test_rejects(temperature, zero, full, message):
    with pytest.raises(MeasError, match=message):
        span_error(np.array(temperature), np.array(zero, dtype=float), np.array(full, dtype=float))
