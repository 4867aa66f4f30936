import numpy as np
import pytest

from oribrix_meas import MeasError
from oribrix_meas.top import applied, wakes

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


# applied range and code

def legs_of(finals_a, codes, step=1e-3):
    wake, ready, leg_a = run((6e-6, 6e-6), finals_a)
    ratio = np.ones_like(TIME)
    for start, code in zip((5e-6, 30e-6), codes):
        ratio[(TIME >= start) & (TIME < start + 20e-6)] = 1 + (code - 32) * step
    return wake, leg_a, leg_a * ratio


def test_applied_settings_read_back():
    wake, leg_a, leg_b = legs_of((25e-6, 100e-6), (57, 32))
    figures = applied(TIME, wake, leg_a, leg_b, [(0, 57), (1, 32)])
    assert figures["capture_errors"] == 0
    assert figures["applied_code_error"] == pytest.approx(0.0, abs=1e-3)


def test_gain_error_within_tolerance():
    # a DAC 10% short of its step reads code 57 as 54.5
    wake, leg_a, leg_b = legs_of((25e-6, 25e-6), (57, 9), step=0.9e-3)
    figures = applied(TIME, wake, leg_a, leg_b, [(0, 57), (0, 9)])
    assert figures["capture_errors"] == 0
    assert figures["applied_code_error"] == pytest.approx(2.5, abs=1e-3)


def test_code_from_the_window_is_caught_in_either_wake():
    wake, leg_a, leg_b = legs_of((25e-6, 100e-6), (9, 32))
    assert applied(TIME, wake, leg_a, leg_b, [(0, 57), (1, 32)])["capture_errors"] == 1
    wake, leg_a, leg_b = legs_of((25e-6, 100e-6), (57, 57))
    assert applied(TIME, wake, leg_a, leg_b, [(0, 57), (1, 32)])["capture_errors"] == 1


def test_range_from_the_window_is_caught():
    wake, leg_a, leg_b = legs_of((100e-6, 100e-6), (57, 32))
    figures = applied(TIME, wake, leg_a, leg_b, [(0, 57), (1, 32)])
    assert figures["capture_errors"] == 1
    assert figures["applied_code_error"] == pytest.approx(0.0, abs=1e-3)


def test_applied_needs_a_setting_for_every_wake():
    wake, leg_a, leg_b = legs_of((25e-6, 100e-6), (57, 32))
    with pytest.raises(MeasError):
        applied(TIME, wake, leg_a, leg_b, [(0, 57)])


def test_cli_refuses_a_garbled_setting_list(tmp_path):
    assert "range:code" in fails("top", tmp_path / "missing.raw", "--nominal", "25e-6", "--applied", "0-57")
    assert "0 to 63" in fails("top", tmp_path / "missing.raw", "--nominal", "25e-6", "--applied", "0:64")
