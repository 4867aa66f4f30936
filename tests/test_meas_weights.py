import numpy as np
import pytest

from oribrix_meas import MeasError
from oribrix_meas.dnl import SEQUENCE, START, STEP, build_codes, dnl, from_weights, sample_codes

LEG_A = 100e-6
UNIT = 0.1e-6
BOTTOM = 96.8e-6
BINARY = UNIT * 2.0 ** np.arange(6)


def samples_of(weights, extra=None, leg_a=LEG_A):
    current = build_codes(BOTTOM, weights)
    samples = {code: (float(current[code]), leg_a) for code in SEQUENCE}
    for code, offset in (extra or {}).items():
        samples[code] = (samples[code][0] + offset, leg_a)
    return samples


def test_build_codes_binary():
    current = build_codes(BOTTOM, BINARY)
    np.testing.assert_allclose(current, BOTTOM + UNIT * np.arange(64), rtol=0, atol=1e-18)


def test_build_codes_adds_each_bit():
    weights = np.array([1.0, 10.0, 100.0, 1e3, 1e4, 1e5])
    current = build_codes(0.0, weights)
    assert current[0] == 0.0
    assert current[0b101101] == 1e5 + 1e3 + 100.0 + 1.0
    assert current[63] == weights.sum()


def test_build_codes_needs_six_weights():
    with pytest.raises(MeasError, match="6 are needed"):
        build_codes(BOTTOM, BINARY[:5])


def test_ideal_weights():
    figures, current, leg_a = from_weights(samples_of(BINARY))
    assert figures["dnl_max_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["min_step_lsb"] == pytest.approx(1, abs=1e-9)
    assert figures["lsb_pct"] == pytest.approx(0.1, abs=1e-9)
    assert figures["reach_low_pct"] == pytest.approx(-3.2, abs=1e-9)
    assert figures["reach_high_pct"] == pytest.approx(3.1, abs=1e-9)
    assert figures["additivity_lsb"] == pytest.approx(0, abs=1e-9)
    assert leg_a == LEG_A
    assert current.size == 64


def test_short_msb_matches_the_code_loop():
    # the same dac as the 64-code loop of test_meas_dnl, built from its weights
    weights = BINARY.copy()
    weights[5] -= 1.5 * UNIT
    figures, _, _ = from_weights(samples_of(weights))
    codes = np.arange(64)
    loop = dnl(codes, BOTTOM + UNIT * (codes - 1.5 * (codes >= 32)), LEG_A)
    for name, value in loop.items():
        assert figures[name] == pytest.approx(value, abs=1e-9)


def test_weights_without_leg_a():
    weights = BINARY.copy()
    weights[5] -= 1.5 * UNIT
    figures, current, leg_a = from_weights(samples_of(weights, extra={31: UNIT}, leg_a=None))
    with_leg_a, _, _ = from_weights(samples_of(weights, extra={31: UNIT}))
    assert leg_a is None
    assert list(figures) == ["dnl_max_lsb", "min_step_lsb", "lsb_na", "additivity_lsb"]
    for name in ("dnl_max_lsb", "min_step_lsb", "additivity_lsb"):
        assert figures[name] == with_leg_a[name]
    assert figures["lsb_na"] == pytest.approx(1e9 * UNIT * 61.5 / 63, rel=1e-9)
    assert current.size == 64


def test_leg_a_missing_for_some_codes():
    samples = samples_of(BINARY)
    samples[56] = (samples[56][0], None)
    with pytest.raises(MeasError, match="some codes"):
        from_weights(samples)


def test_weights_that_do_not_add_up():
    figures, _, _ = from_weights(samples_of(BINARY, extra={31: 2 * UNIT}))
    assert figures["additivity_lsb"] == pytest.approx(2, rel=1e-6)
    figures, _, _ = from_weights(samples_of(BINARY, extra={15: -2 * UNIT}))
    assert figures["additivity_lsb"] == pytest.approx(2, rel=1e-6)


def test_weights_are_steps_of_the_bit_path():
    # a bit 0 that gives 2 units more while bit 4 is on: its step on the path holds them
    samples = samples_of(BINARY, extra={31: 2 * UNIT, 63: 2 * UNIT})
    figures, current, _ = from_weights(samples)
    assert current[1] - current[0] == pytest.approx(3 * UNIT, rel=1e-9)
    assert figures["additivity_lsb"] == pytest.approx(2 * 63 / 65, rel=1e-6)


def test_missing_bit():
    samples = samples_of(BINARY)
    del samples[56]
    with pytest.raises(MeasError, match=r"\[56\]"):
        from_weights(samples)


END = START + STEP * len(SEQUENCE)


def staircase(end, weights=BINARY):
    time = np.linspace(0, end, 37001)
    steps = np.floor((time - START) / STEP).astype(int)
    codes = np.array([SEQUENCE[step] if 0 <= step < len(SEQUENCE) else 0 for step in steps])
    current = build_codes(BOTTOM, weights)[codes]
    return time, current, np.full_like(time, LEG_A)


def test_sampling_reads_each_code():
    samples = sample_codes(*staircase(END))
    assert list(samples) == list(SEQUENCE)
    for code, (leg_b, leg_a) in samples.items():
        assert leg_b == pytest.approx(BOTTOM + UNIT * code, rel=1e-12)
        assert leg_a == LEG_A


def test_sampling_without_leg_a():
    time, current, _ = staircase(END)
    samples = sample_codes(time, current)
    assert list(samples) == list(SEQUENCE)
    for code, (leg_b, leg_a) in samples.items():
        assert leg_b == pytest.approx(BOTTOM + UNIT * code, rel=1e-12)
        assert leg_a is None


def test_sampling_refuses_a_stopped_transient():
    with pytest.raises(MeasError, match="ends at"):
        sample_codes(*staircase(END - 0.5e-6))
