import numpy as np
import pytest

from oribrix_meas import MeasError
from oribrix_meas.settle import arrival_time, overshoot, settle_time

ENABLE = 1e-6
TAU = 0.5e-6
LEG = 100e-6
TIME = np.linspace(0, 25e-6, 25001)


def rising(time=TIME, tau=TAU):
    return np.where(time < ENABLE, 0.0, LEG * (1 - np.exp(-(time - ENABLE) / tau)))


def test_exponential_rise():
    assert settle_time(TIME, rising(), ENABLE) == pytest.approx(TAU * np.log(1e3), rel=1e-6)


def test_exponential_fall_from_above():
    current = LEG * (1 + 3 * np.exp(-np.clip(TIME - ENABLE, 0, None) / TAU))
    assert settle_time(TIME, current, ENABLE) == pytest.approx(TAU * np.log(3e3), rel=1e-6)


def test_band_sets_the_level():
    assert settle_time(TIME, rising(), ENABLE, band=1e-2) == pytest.approx(TAU * np.log(1e2), rel=1e-6)


def test_negative_current():
    assert settle_time(TIME, -rising(), ENABLE) == pytest.approx(TAU * np.log(1e3), rel=1e-6)


def test_measured_from_enable():
    late = 4e-6
    current = np.where(TIME < late, 0.0, LEG * (1 - np.exp(-(TIME - late) / TAU)))
    assert settle_time(TIME, current, late) == pytest.approx(TAU * np.log(1e3), rel=1e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_last_exit_counts(sign):
    # a 0.5 % triangle from 10.0 to 10.4 us after the band was first entered near 4.45 us
    glitch = 0.005 * np.interp(TIME, [10.0e-6, 10.2e-6, 10.4e-6], [0.0, 1.0, 0.0])
    current = rising() * (1 + sign * glitch)
    assert settle_time(TIME, current, ENABLE) == pytest.approx(10.36e-6 - ENABLE, abs=1e-12)


def test_never_leaves_band():
    assert settle_time(TIME, np.full(TIME.size, LEG), ENABLE) == 0.0


def test_transient_before_enable_ignored():
    current = np.where(TIME < 0.8e-6, 2 * LEG, LEG)
    assert settle_time(TIME, current, ENABLE) == 0.0


def test_final_time():
    # a 1 % step at 23 us lies after the default final time of 21 us
    step = 1 + 0.01 * np.interp(TIME, [23.0e-6, 23.1e-6], [0.0, 1.0])
    current = rising() * step
    assert settle_time(TIME, current, ENABLE) == pytest.approx(TAU * np.log(1e3), rel=1e-6)
    assert settle_time(TIME, current, ENABLE, final_time=25e-6) == pytest.approx(
        23.0899e-6 - ENABLE, abs=1e-12
    )


def test_default_final_at_last_sample():
    time = np.linspace(0, 21e-6, 2101)
    assert settle_time(time, rising(time), ENABLE) == pytest.approx(TAU * np.log(1e3), rel=1e-4)


@pytest.mark.parametrize(
    "arguments, message",
    [
        (dict(final_time=26e-6), "beyond the data"),
        (dict(time=TIME[:20001], current=rising()[:20001]), "beyond the data"),
        (dict(enable=-1e-6), "outside the data"),
        (dict(enable=30e-6, final_time=25e-6), "outside the data"),
        (dict(final_time=0.5e-6), "not after the enable"),
        (dict(current=np.where(TIME > 20e-6, 0.0, rising())), "zero at the final time"),
        (dict(current=np.where(TIME == TIME[7000], np.nan, rising())), "not finite"),
        (dict(band=0.0), "positive"),
        (dict(band=-1e-3), "positive"),
        (dict(time=TIME[:1], current=rising()[:1]), "at least 2"),
        (dict(time=TIME[::-1]), "not monotonic"),
        (dict(current=rising()[:-1]), "time points but"),
    ],
)
def test_rejects(arguments, message):
    values = dict(time=TIME, current=rising(), enable=ENABLE)
    values.update(arguments)
    with pytest.raises(MeasError, match=message):
        settle_time(values.pop("time"), values.pop("current"), values.pop("enable"), **values)


# overshoot

def test_no_overshoot_on_a_plain_rise():
    assert overshoot(TIME, rising(), ENABLE) == 0.0


def test_overshoot_of_a_ringing_rise():
    after = np.clip(TIME - ENABLE, 0, None)
    current = np.where(TIME < ENABLE, 0.0, LEG * (1 - np.exp(-after / TAU) * np.cos(after * 2e6)))
    expected = np.max(current[TIME <= ENABLE + 20e-6]) / current[TIME <= ENABLE + 20e-6][-1] - 1
    assert overshoot(TIME, current, ENABLE) == pytest.approx(expected, rel=1e-9)
    assert 0.05 < expected < 0.5


def test_overshoot_ignores_the_time_before_enable():
    current = rising()
    current[TIME < ENABLE] = 3 * LEG
    assert overshoot(TIME, current, ENABLE) == 0.0


def test_overshoot_of_a_fall_from_above():
    current = LEG * (1 + 3 * np.exp(-np.clip(TIME - ENABLE, 0, None) / TAU))
    assert overshoot(TIME, current, ENABLE) == pytest.approx(3, rel=1e-9)


def test_arrival_of_exponential_rise():
    assert arrival_time(TIME, rising(), ENABLE) == pytest.approx(TAU * np.log(2), rel=1e-5)


@pytest.mark.parametrize("sign", [1, -1])
def test_arrival_of_late_rise(sign):
    late = 3e-6
    current = sign * np.where(TIME < late, 0.0, LEG * (1 - np.exp(-(TIME - late) / TAU)))
    assert arrival_time(TIME, current, ENABLE) == pytest.approx(late - ENABLE + TAU * np.log(2), rel=1e-5)


def test_arrival_level():
    assert arrival_time(TIME, rising(), ENABLE, fraction=0.9) == pytest.approx(TAU * np.log(10), rel=1e-5)


@pytest.mark.parametrize(
    "current, message",
    [
        (np.full(TIME.size, LEG), "already at"),
        (np.where(TIME < 20e-6, LEG, 0.0), "zero at the final time"),
    ],
)
def test_arrival_fails(current, message):
    with pytest.raises(MeasError, match=message):
        arrival_time(TIME, current, ENABLE)
