import numpy as np
import pytest

from oribrix_meas import MeasError
from oribrix_meas.imbalance import imbalance_drift

from test_meas_cli import CASES, fails, figures

TEMPERATURE = np.arange(-40.0, 126.0, 5.0)


def legs(tc_a, tc_b, ratio=1.0):
    delta = TEMPERATURE - 27
    return 1.0 * (1 + tc_a * delta), ratio * (1 + tc_b * delta)


def test_known_drift_and_residual():
    # leg b 0.05% high at 27 C and 10 ppm/C steeper
    voltage_a, voltage_b = legs(600e-6, 610e-6, ratio=1.0005)
    figures_ = imbalance_drift(TEMPERATURE, voltage_a, voltage_b)
    imbalance = (voltage_b - voltage_a) / ((voltage_a + voltage_b) / 2)
    expected = 100 * np.max(np.abs(imbalance - np.interp(27, TEMPERATURE, imbalance)))
    assert figures_["imbalance_drift_pct"] == pytest.approx(expected, rel=1e-9)
    assert 0.09 < figures_["imbalance_drift_pct"] < 0.11
    assert figures_["trim_residual_pct"] == pytest.approx(0.05, rel=2e-3)


def test_double_drift_doubles():
    single = imbalance_drift(TEMPERATURE, *legs(600e-6, 610e-6))["imbalance_drift_pct"]
    double = imbalance_drift(TEMPERATURE, *legs(600e-6, 620e-6))["imbalance_drift_pct"]
    assert double == pytest.approx(2 * single, rel=0.02)


def test_sign_of_residual_is_dropped_not_drift():
    high = imbalance_drift(TEMPERATURE, *legs(600e-6, 600e-6, ratio=1.001))
    low = imbalance_drift(TEMPERATURE, *legs(600e-6, 600e-6, ratio=0.999))
    assert high["trim_residual_pct"] == pytest.approx(low["trim_residual_pct"], rel=2e-3)
    assert high["imbalance_drift_pct"] < 1e-9


def test_worst_end_in_both_orders():
    cold = legs(600e-6, 600e-6)
    voltage_a, voltage_b = cold[0].copy(), cold[1].copy()
    voltage_b[0] *= 1.003
    voltage_b[-1] *= 1.001
    first = imbalance_drift(TEMPERATURE, voltage_a, voltage_b)["imbalance_drift_pct"]
    reversed_ = imbalance_drift(TEMPERATURE[::-1], voltage_a[::-1], voltage_b[::-1])["imbalance_drift_pct"]
    assert first == pytest.approx(reversed_, rel=1e-9)
    assert first == pytest.approx(0.3, rel=0.01)


def test_reference_outside_sweep_fails():
    with pytest.raises(MeasError):
        imbalance_drift(TEMPERATURE[TEMPERATURE > 30], *[v[TEMPERATURE > 30] for v in legs(0, 0)])


def test_cli_reads_sweep():
    values = figures("imbalance", CASES / "meas_span_zero.raw")
    assert set(values) == {"imbalance_drift_pct", "trim_residual_pct"}
    assert values["imbalance_drift_pct"] >= 0


def test_cli_fails_on_missing_and_truncated(tmp_path):
    fails("imbalance", tmp_path / "missing.raw")
    data = (CASES / "meas_span_zero.raw").read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[: len(data) - 100])
    fails("imbalance", cut)
