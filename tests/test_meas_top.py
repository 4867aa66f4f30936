import numpy as np
import pytest

from oribrix_meas import MeasError
from oribrix_meas.top import wakes

from test_meas_cli import fails

TIME = np.linspace(0, 60e-6, 60001)
TAU = 0.5e-6


def run(ready_delays, finals, wake_starts=(5e-6, 30e-6), length=20e-6):
    wake = np.zeros_like(TIME)
    ready = np.zeros_like(TIME)
    leg = np.zeros_like(TIME)
    for start, delay, final in zip(wake_starts, ready_delays, finals):
        on = (TIME >= start) & (TIME < start + length)
        wake[on] = 1.2
        ready[(TIME >= start + delay) & (TIME < start + length)] = 1.2
        leg[on] = final * (1 - np.exp(-(TIME[on] - start) / TAU))
    return wake, ready, leg


def test_margin_and_error_known():
    wake, ready, leg = run((6e-6, 6e-6), (25.5e-6, 100e-6))
    figures = wakes(TIME, wake, ready, [leg, leg], [25e-6, 100e-6])
    settle = TAU * np.log(1e3)
    assert figures["ready_margin_us"] == pytest.approx(1e6 * (6e-6 - settle), abs=0.02)
    assert figures["leg_error_pct"] == pytest.approx(2.0, abs=1e-3)


def test_worst_wake_in_both_orders():
    early_first = wakes(TIME, *run((2e-6, 6e-6), (25e-6, 25e-6))[:2], [run((2e-6, 6e-6), (25e-6, 25e-6))[2]] * 2, [25e-6, 25e-6])
    early_last = wakes(TIME, *run((6e-6, 2e-6), (25e-6, 25e-6))[:2], [run((6e-6, 2e-6), (25e-6, 25e-6))[2]] * 2, [25e-6, 25e-6])
    assert early_first["ready_margin_us"] == pytest.approx(early_last["ready_margin_us"], abs=1e-3)
    assert early_first["ready_margin_us"] < 0

    high_first = wakes(TIME, *run((6e-6, 6e-6), (26e-6, 25e-6))[:2], [run((6e-6, 6e-6), (26e-6, 25e-6))[2]] * 2, [25e-6, 25e-6])
    high_last = wakes(TIME, *run((6e-6, 6e-6), (25e-6, 26e-6))[:2], [run((6e-6, 6e-6), (25e-6, 26e-6))[2]] * 2, [25e-6, 25e-6])
    assert high_first["leg_error_pct"] == pytest.approx(4.0, abs=1e-3)
    assert high_last["leg_error_pct"] == pytest.approx(4.0, abs=1e-3)


def test_unjudged_wake_is_skipped_for_error():
    wake, ready, leg = run((6e-6, 6e-6), (30e-6, 25e-6))
    figures = wakes(TIME, wake, ready, [leg], [0, 25e-6])
    assert figures["leg_error_pct"] == pytest.approx(0.0, abs=1e-3)


def test_missing_ready_fails():
    wake, ready, leg = run((6e-6, 6e-6), (25e-6, 25e-6))
    ready[TIME > 20e-6] = 0
    with pytest.raises(MeasError):
        wakes(TIME, wake, ready, [leg], [25e-6, 25e-6])


def test_wrong_wake_count_fails():
    wake, ready, leg = run((6e-6, 6e-6), (25e-6, 25e-6))
    with pytest.raises(MeasError):
        wakes(TIME, wake, ready, [leg], [25e-6])


def test_cli_fails_on_missing_file_and_bad_list(tmp_path):
    fails("top", tmp_path / "missing.raw", "--nominal", "25e-6")
    fails("top", tmp_path / "missing.raw", "--nominal", "a,b")
