import numpy as np
import pytest

from oribrix_meas import MeasError
from oribrix_meas.dnl import dnl

LEG_A = 100e-6
UNIT = 0.1e-6
BOTTOM = 96.8e-6
CODES = np.arange(64)


def dac(steps):
    return BOTTOM + UNIT * np.concatenate(([0.0], np.cumsum(steps)))


def test_ideal():
    figures = dnl(CODES, dac(np.ones(63)), LEG_A)
    assert figures["dnl_max_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["min_step_lsb"] == pytest.approx(1, abs=1e-9)
    assert figures["lsb_pct"] == pytest.approx(0.1, abs=1e-9)
    assert figures["reach_low_pct"] == pytest.approx(-3.2, abs=1e-9)
    assert figures["reach_high_pct"] == pytest.approx(3.1, abs=1e-9)


def test_missing_code():
    steps = np.ones(63)
    steps[19] = 0.0
    figures = dnl(CODES, dac(steps), LEG_A)
    # full scale is 62 units, so one LSB is 62/63 of a unit
    assert figures["dnl_max_lsb"] == pytest.approx(1.0, abs=1e-9)
    assert figures["min_step_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert figures["lsb_pct"] == pytest.approx(0.1 * 62 / 63, abs=1e-9)
    assert figures["reach_high_pct"] == pytest.approx(-3.2 + 6.2, abs=1e-9)


def test_non_monotonic_major_carry():
    current = BOTTOM + UNIT * (CODES - 1.5 * (CODES >= 32))
    figures = dnl(CODES, current, LEG_A)
    assert figures["min_step_lsb"] == pytest.approx(-0.5 * 63 / 61.5, abs=1e-9)
    assert figures["dnl_max_lsb"] == pytest.approx(1 + 0.5 * 63 / 61.5, abs=1e-9)
    assert figures["lsb_pct"] == pytest.approx(0.1 * 61.5 / 63, abs=1e-9)


@pytest.mark.parametrize("first, last", [(1.8, 1.3), (1.3, 1.8), (0.2, 0.6), (0.6, 0.2)])
def test_worst_at_either_end(first, last):
    steps = np.ones(63)
    steps[0], steps[-1] = first, last
    lsb = steps.sum() / 63
    figures = dnl(CODES, dac(steps), LEG_A)
    assert figures["dnl_max_lsb"] == pytest.approx(max(abs(first / lsb - 1), abs(last / lsb - 1)), abs=1e-9)
    assert figures["min_step_lsb"] == pytest.approx(min(first, last, 1.0) / lsb, abs=1e-9)


def test_code_order_does_not_matter():
    current = BOTTOM + UNIT * (CODES - 1.5 * (CODES >= 32))
    shuffled = np.random.default_rng(7).permutation(64)
    assert dnl(CODES[shuffled], current[shuffled], LEG_A) == dnl(CODES, current, LEG_A)


def test_leg_a_vector_uses_mean():
    leg_a = LEG_A * (1 + 0.01 * np.where(CODES % 2, 1.0, -1.0))
    figures = dnl(CODES, dac(np.ones(63)), leg_a)
    assert figures["lsb_pct"] == pytest.approx(0.1, abs=1e-9)
    assert figures["reach_low_pct"] == pytest.approx(-3.2, abs=1e-9)


def test_leg_a_sets_the_percentages():
    figures = dnl(CODES, dac(np.ones(63)), 2 * LEG_A)
    assert figures["lsb_pct"] == pytest.approx(0.05, abs=1e-9)
    assert figures["reach_low_pct"] == pytest.approx(100 * (BOTTOM / (2 * LEG_A) - 1), abs=1e-9)
    assert figures["dnl_max_lsb"] == pytest.approx(0, abs=1e-9)


def test_without_leg_a():
    current = BOTTOM + UNIT * (CODES - 1.5 * (CODES >= 32))
    figures = dnl(CODES, current)
    with_leg_a = dnl(CODES, current, LEG_A)
    assert list(figures) == ["dnl_max_lsb", "min_step_lsb", "lsb_na"]
    assert figures["dnl_max_lsb"] == with_leg_a["dnl_max_lsb"]
    assert figures["min_step_lsb"] == with_leg_a["min_step_lsb"]
    assert figures["lsb_na"] == pytest.approx(1e9 * UNIT * 61.5 / 63, rel=1e-9)


def test_without_leg_a_still_needs_a_rising_current():
    with pytest.raises(MeasError, match="LSB is"):
        dnl(CODES, dac(np.ones(63))[::-1])


def rejected(codes=CODES, current=None, leg_a=LEG_A):
    return dnl(codes, dac(np.ones(63)) if current is None else current, leg_a)


@pytest.mark.parametrize(
    "arguments, message",
    [
        (dict(codes=CODES[:63], current=dac(np.ones(63))[:63]), "missing codes: \\[63\\]"),
        (dict(codes=np.where(CODES == 5, 6, CODES)), "duplicate codes: \\[6\\]"),
        (dict(codes=CODES + 1), "outside 0..63: \\[64\\]"),
        (dict(codes=CODES - 1), "outside 0..63: \\[-1\\]"),
        (dict(codes=np.where(CODES == 5, 5.5, CODES)), "not an integer"),
        (dict(current=dac(np.ones(63))[::-1]), "LSB is"),
        (dict(current=np.full(64, LEG_A)), "LSB is"),
        (dict(current=np.where(CODES == 9, np.nan, dac(np.ones(63)))), "not finite"),
        (dict(current=dac(np.ones(63))[:60]), "64 codes but 60"),
        (dict(leg_a=np.full(3, LEG_A)), "leg A current has 3 points"),
        (dict(leg_a=-LEG_A), "positive"),
        (dict(leg_a=np.nan), "not finite"),
    ],
)
def test_rejects(arguments, message):
    with pytest.raises(MeasError, match=message):
        rejected(**arguments)
