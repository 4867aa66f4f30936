import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from oribrix_meas import MeasError, model_fit, raw
from oribrix_meas.settle import settle_time

ROOT = Path(__file__).resolve().parents[1]
FIT_TEMPERATURES = np.concatenate((np.arange(27.0, 126.0, 14.0), 27 - 16.75 * np.arange(1, 5)))
CODES = (0, 1, 2, 4, 8, 16, 32)

# a circuit unlike the defaults: hot end switched on near 40 C, signs of every tc set
KNOWN = dict(model_fit.DEFAULTS)
KNOWN.update({
    "rp": 25.0e3, "rp_tc1": 60e-6, "rp_tc2": 0.3e-6,
    "vgap": 1.12, "vbe0": 0.70, "eta": 3.5, "rc": 250e3, "rc_tc1": 150e-6, "rc_tc2": 0.5e-6,
    "hot_p": 0.62, "hot_c": 0.45, "hot_knee": 12e-9,
    "sum_p": 1.05, "sum_c": 0.97, "sum_hot": 0.35,
    "gain_low": 5.5, "gain_tc1_low": -20e-6, "gain_tc2_low": 4e-8,
    "gain_high": 22.0, "gain_tc1_high": 30e-6, "gain_tc2_high": -2e-8,
    "ratio_low": 0.97, "ratio_tc1_low": -5e-6, "ratio_high": 0.965, "ratio_tc1_high": 8e-6,
    "gout_low": 1.3e-4, "gout_high": 1.1e-4,
})
for index in range(model_fit.BITS):
    KNOWN[f"bit{index}_low"] = 1.02e-3 * 2**index
    KNOWN[f"bit{index}_high"] = 1.04e-3 * 2**index
    KNOWN[f"bit{index}_tc_low"] = 60e-6 if index % 2 else -40e-6
    KNOWN[f"bit{index}_tc_high"] = -70e-6 if index % 2 else 50e-6


def synthetic(params=KNOWN, temperature=FIT_TEMPERATURES):
    core = model_fit.core_currents(params, temperature)
    core["temperature"] = temperature
    ranges = {}
    for value_range in (0, 1):
        sweeps = []
        for code in CODES:
            # legs into 10 kOhm, solved for the voltage that their own current sets
            voltage_a = voltage_b = np.zeros_like(temperature)
            for _ in range(20):
                leg_a, leg_b = model_fit.leg_currents(params, temperature, value_range, code, voltage_a, voltage_b)
                voltage_a, voltage_b = 10e3 * leg_a, 10e3 * leg_b
            sweeps.append({"code": code, "range": value_range, "temperature": temperature,
                           "leg_a": leg_a, "leg_b": leg_b, "voltage_a": voltage_a, "voltage_b": voltage_b})
        ranges[value_range] = (sweeps, params["gout_low" if value_range == 0 else "gout_high"])
    return core, ranges


def test_static_fit_recovers_the_parameters():
    core, ranges = synthetic()
    params = model_fit.fit_static(core, ranges)
    for key in ("rp", "rc", "vbe0", "hot_p", "hot_c", "sum_p", "sum_c", "sum_hot", "gain_low", "gain_high",
                "ratio_low", "ratio_high", "gout_low", "gout_high"):
        assert params[key] == pytest.approx(KNOWN[key], rel=2e-3), key
    for key in ("rp_tc1", "rc_tc1", "gain_tc1_low", "gain_tc1_high", "ratio_tc1_low", "ratio_tc1_high"):
        assert params[key] == pytest.approx(KNOWN[key], rel=0.02, abs=2e-7), key
    assert params["hot_knee"] == pytest.approx(KNOWN["hot_knee"], rel=0.1)
    for index in range(model_fit.BITS):
        for name in model_fit.RANGES:
            assert params[f"bit{index}_{name}"] == pytest.approx(KNOWN[f"bit{index}_{name}"], rel=1e-4)
            assert params[f"bit{index}_tc_{name}"] == pytest.approx(KNOWN[f"bit{index}_tc_{name}"], rel=0.01)


def test_fitted_model_reproduces_points_it_did_not_use():
    core, ranges = synthetic()
    params = model_fit.fit_static(core, ranges)
    temperature = np.arange(-40.0, 126.0, 5.0)
    for value_range in (0, 1):
        for code in (9, 57, 63):
            known = model_fit.leg_currents(KNOWN, temperature, value_range, code, 0.5, 0.5)
            fitted = model_fit.leg_currents(params, temperature, value_range, code, 0.5, 0.5)
            for leg in (0, 1):
                assert model_fit.worst_error_pct(fitted[leg], known[leg]) < 0.01


def test_doubled_current_halves_the_resistor_and_keeps_its_tc():
    temperature = FIT_TEMPERATURES
    current = model_fit.core_currents(KNOWN, temperature)["ptat"]
    single = model_fit.fit_ptat(temperature, current)
    double = model_fit.fit_ptat(temperature, 2 * current)
    assert double["rp"] == pytest.approx(single["rp"] / 2, rel=1e-9)
    assert double["rp_tc1"] == pytest.approx(single["rp_tc1"], rel=1e-6)


def test_bit_tc_keeps_its_sign():
    flipped = dict(KNOWN)
    flipped["bit3_tc_low"] = -KNOWN["bit3_tc_low"]
    core, ranges = synthetic(flipped)
    params = model_fit.fit_static(core, ranges)
    assert params["bit3_tc_low"] == pytest.approx(-KNOWN["bit3_tc_low"], rel=0.01)
    assert np.sign(params["bit3_tc_low"]) != np.sign(KNOWN["bit3_tc_low"])


def test_wake_fit_recovers_dead_time_and_poles():
    params = dict(model_fit.DEFAULTS)
    params.update({"leg_delay_high": 0.9e-6, "leg_tau_high": 0.15e-6,
                   "leg_c1_high": 0.6, "leg_c2_high": 0.9, "leg_c3_high": -0.3, "leg_c4_high": -0.2})
    time = np.linspace(0, 21e-6, 4201)
    enable = 1e-6
    response = 25e-6 * model_fit.wake_response(params, "leg", 1, time - enable)
    assert np.max(response) > 25e-6 * 1.02
    fit = model_fit.fit_wake(time, response, enable, 21e-6)
    assert fit["delay"] == pytest.approx(0.9e-6, rel=0.01)
    assert fit["tau"] == pytest.approx(0.15e-6, rel=0.02)
    assert fit["rms"] < 1e-3
    assert np.sum(fit["weights"]) == pytest.approx(1.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_error_in_both_orders(order):
    reference = np.array([10.0, 20.0, 30.0])[::order]
    model = np.array([10.05, 19.8, 30.03])[::order]
    assert model_fit.worst_error_pct(model, reference) == pytest.approx(1.0)


@pytest.mark.parametrize("order", [1, -1])
def test_leg_error_takes_the_worse_pair(order):
    temperature = np.array([-40.0, 27.0, 125.0])
    leg_a, leg_b = model_fit.leg_currents(KNOWN, temperature, 0, 57, 0.25, 0.25)
    pairs = [(leg_a * 1.003, leg_a), (leg_b, leg_b * 0.995)]
    assert model_fit.leg_error_pct(pairs[::order]) == pytest.approx(100 * (1 / 0.995 - 1), rel=1e-9)


def test_leg_error_needs_currents():
    with pytest.raises(MeasError, match="no currents"):
        model_fit.leg_error_pct([])
    with pytest.raises(MeasError, match="positive"):
        model_fit.leg_error_pct([(np.ones(3), np.array([1.0, 0.0, 1.0]))])


def test_missing_code_fails():
    core, ranges = synthetic()
    sweeps, conductance = ranges[0]
    with pytest.raises(MeasError, match="code 8"):
        model_fit.fit_range(KNOWN, 0, [sweep for sweep in sweeps if sweep["code"] != 8], conductance)


def test_missing_vector_fails():
    core, ranges = synthetic()
    sweeps, conductance = ranges[1]
    broken = [dict(sweep) for sweep in sweeps]
    del broken[2]["leg_b"]
    with pytest.raises(MeasError, match="leg_b"):
        model_fit.fit_range(KNOWN, 1, broken, conductance)


def test_garbled_inputs_fail():
    core, _ = synthetic()
    with pytest.raises(MeasError, match="not finite"):
        model_fit.fit_ptat(core["temperature"], np.where(core["temperature"] > 100, np.nan, core["ptat"]))
    with pytest.raises(MeasError, match="lengths differ"):
        model_fit.fit_vbe(core["temperature"], core["vbe"][:-1])
    with pytest.raises(MeasError, match="positive"):
        model_fit.fit_ctat(core["temperature"], core["vbe"], -core["ctat"])
    with pytest.raises(MeasError, match="hot current"):
        model_fit.fit_hot(core["ptat"], core["ctat"], np.zeros_like(core["hot"]))
    with pytest.raises(MeasError, match="unknown model parameters"):
        model_fit.model_card({"rp": 1e3, "rq": 2.0})
    with pytest.raises(MeasError, match="monotonic"):
        model_fit.fit_wake(np.array([0, 2, 1, 3, 4, 5, 6, 7, 8, 9.0]) * 1e-6, np.ones(10), 1e-6, 9e-6)


def test_shifted_temperatures_fail():
    core, ranges = synthetic()
    sweeps, conductance = ranges[0]
    shifted = [dict(sweep) for sweep in sweeps]
    shifted[3]["temperature"] = shifted[3]["temperature"] + 0.5
    with pytest.raises(MeasError, match="no point at"):
        model_fit.fit_range(KNOWN, 0, shifted, conductance)


def test_card_holds_every_parameter():
    card = model_fit.model_card(KNOWN)
    lines = card.splitlines()
    assert lines[0] == ".model oribrix_model oribrix_va"
    values = dict(line[2:].split("=") for line in lines[1:])
    assert set(values) == set(model_fit.DEFAULTS)
    assert float(values["rp"]) == pytest.approx(KNOWN["rp"], rel=1e-9)
    assert float(values["bit3_tc_high"]) == pytest.approx(KNOWN["bit3_tc_high"], rel=1e-9)


def test_compiled_model_matches_its_twin(tmp_path):
    # the verilog-a model is compiled here, because the bench fits with the numpy equations
    openvaf = shutil.which("openvaf")
    assert openvaf, "openvaf is not on PATH, and the model is compiled with it"
    subprocess.run([openvaf, str(ROOT / "model" / "oribrix.va"), "-o", str(tmp_path / "oribrix.osdi")],
                   check=True, capture_output=True)
    shutil.copy(ROOT / "tests" / "cases" / "model_twin.cir", tmp_path)
    result = subprocess.run(["ngspice", "-b", "model_twin.cir"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr

    # code 41 at 0.3 V on leg A and 0.6 V on leg B, both ranges
    for value_range, name in ((0, "low"), (1, "high")):
        plot = raw.read(tmp_path / f"model_twin_{name}.raw")[0]
        temperature = np.real(raw.vector(plot, "temp-sweep"))
        twin_a, twin_b = model_fit.leg_currents(model_fit.DEFAULTS, temperature, value_range, 41, 0.3, 0.6)
        assert model_fit.worst_error_pct(np.real(raw.vector(plot, "i(vma)")), twin_a) < 1e-4
        assert model_fit.worst_error_pct(np.real(raw.vector(plot, "i(vmb)")), twin_b) < 1e-4

    # the first wake holds code 41 although bit 3 falls at 5 us; the second runs at code 33
    plot = raw.read(tmp_path / "model_twin_wake.raw")[0]
    time = np.real(raw.vector(plot, "time"))
    leg_a = np.real(raw.vector(plot, "i(vma)"))
    leg_b = np.real(raw.vector(plot, "i(vmb)"))
    held_a, held_b = model_fit.leg_currents(model_fit.DEFAULTS, 27.0, 1, 41, 0.3, 0.6)
    _, next_b = model_fit.leg_currents(model_fit.DEFAULTS, 27.0, 1, 33, 0.3, 0.6)
    assert np.interp(10.5e-6, time, leg_b) == pytest.approx(held_b, rel=1e-5)
    assert np.interp(24.9e-6, time, leg_b) == pytest.approx(next_b, rel=1e-3)
    assert np.interp(15e-6, time, leg_a) < 1e-3 * held_a

    # the wake follows the dead time and poles of the twin. The model's gate is smoothed over
    # 5 ns, so the first 10 ns after the dead time are left out of the comparison.
    since = np.linspace(0, 9e-6, 9001)
    expected = held_a * model_fit.wake_response(model_fit.DEFAULTS, "leg", 1, since)
    compiled = np.interp(1e-6 + 2.5e-9 + since, time, leg_a)
    after = since > model_fit.DEFAULTS["leg_delay_high"] + 10e-9
    assert np.max(np.abs(compiled - expected)[after]) < 0.02 * held_a
    assert settle_time(since, compiled, 0.0, since[-1]) == pytest.approx(settle_time(since, expected, 0.0, since[-1]),
                                                                         abs=10e-9)


def test_points_at_picks_each_temperature():
    data = {"temperature": np.array([27.0, 34.5, 42.0, 19.5]), "leg_a": np.array([1.0, 2.0, 3.0, 4.0]),
            "code": 9}
    picked = model_fit.points_at(data, [42.0, 19.5 + 1e-9], "sweep")
    assert list(picked["leg_a"]) == [3.0, 4.0]
    assert list(picked["temperature"]) == [42.0, 19.5]
    assert picked["code"] == 9


def test_points_at_fails_on_missing_or_repeated_points():
    data = {"temperature": np.array([27.0, 34.5, 34.5, 42.0]), "leg_a": np.ones(4)}
    with pytest.raises(MeasError, match="0 points at 40 C"):
        model_fit.points_at(data, [40.0], "sweep")
    with pytest.raises(MeasError, match="2 points at 34.5 C"):
        model_fit.points_at(data, [34.5], "sweep")
    with pytest.raises(MeasError, match="no temperature"):
        model_fit.points_at({"leg_a": np.ones(4)}, [27.0], "sweep")
    with pytest.raises(MeasError, match="not finite"):
        model_fit.points_at({"temperature": np.array([27.0, np.nan])}, [27.0], "sweep")


def test_fit_gap():
    assert model_fit.fit_gap([27.0, 41.0, 125.0], [34.0, 120.0, -40.0]) == pytest.approx(5.0)
    with pytest.raises(MeasError, match="check temperature 41 C is a fit temperature"):
        model_fit.fit_gap([27.0, 41.0], [34.0, 41.0 + 1e-8])
    with pytest.raises(MeasError, match="check temperatures has 0 points"):
        model_fit.fit_gap([27.0], [])


def test_bench_checks_no_fit_temperature():
    import sys
    sys.path.insert(0, str(ROOT / "bench"))
    try:
        import model
    finally:
        sys.path.remove(str(ROOT / "bench"))
    assert model_fit.fit_gap(model.FIT_TEMPERATURES, model.CHECK_TEMPERATURES) > 7
    assert min(model.CHECK_TEMPERATURES) == pytest.approx(-40.0)
    assert max(model.CHECK_TEMPERATURES) == pytest.approx(125.0)


def wake(tau_a, tau_b, end=21e-6):
    time = np.linspace(0, end, 21001)
    enable = 1e-6
    since = np.clip(time - enable, 0, None)
    return time, 25e-6 * (1 - np.exp(-since / tau_a)), 25.7e-6 * (1 - np.exp(-since / tau_b))


def test_settle_error_known_answer():
    tau = 0.4e-6
    result = model_fit.settle_error(wake(tau, tau), wake(tau, 2 * tau), 1e-6, 21e-6)
    assert result["transistors"] == pytest.approx(tau * np.log(1e3), rel=1e-3)
    assert result["model"] == pytest.approx(2 * tau * np.log(1e3), rel=1e-3)
    assert result["error"] == pytest.approx(tau * np.log(1e3), rel=1e-3)


def test_settle_error_is_the_same_either_way():
    tau = 0.4e-6
    slow, fast = wake(tau, 1.5 * tau), wake(tau, tau)
    ahead = model_fit.settle_error(slow, fast, 1e-6, 21e-6)
    behind = model_fit.settle_error(fast, slow, 1e-6, 21e-6)
    assert ahead["error"] == pytest.approx(0.5 * tau * np.log(1e3), rel=1e-3)
    assert behind["error"] == pytest.approx(ahead["error"], rel=1e-9)
    assert ahead["model"] < ahead["transistors"]


def test_settle_error_fails_on_bad_wakes():
    good = wake(0.4e-6, 0.4e-6)
    with pytest.raises(MeasError, match="not 2 vectors"):
        model_fit.settle_error(good, good[:2], 1e-6, 21e-6)
    with pytest.raises(MeasError, match="beyond the data"):
        model_fit.settle_error(good, wake(0.4e-6, 0.4e-6, end=12e-6), 1e-6, 21e-6)
    time, leg_a, leg_b = good
    with pytest.raises(MeasError, match="not finite"):
        model_fit.settle_error((time, np.where(time > 5e-6, np.nan, leg_a), leg_b), good, 1e-6, 21e-6)


def test_wake_fit_holds_the_settling_time():
    # a fast start, a slewed ramp and an overshoot, which four equal poles cannot follow closely
    time = np.linspace(0, 11e-6, 2201)
    since = np.clip(time - 1e-6 - 0.77e-6, 0, None)
    ramp = np.clip(since / 0.9e-6, 0, 1)
    decay = np.exp(-np.clip(since - 0.9e-6, 0, None) / 0.12e-6)
    response = 25e-6 * ((1 - np.exp(-since / 30e-9)) * (0.67 + 0.41 * ramp) - 0.08 * (1 - decay))
    fit = model_fit.fit_wake(time, response, 1e-6, 11e-6)
    target = settle_time(time, response, 1e-6, 11e-6)
    assert 1.5e-6 < target < 2.5e-6
    assert fit["rms"] > 2e-3
    assert abs(fit["settle_miss"]) < 20e-9


def synthetic_wake():
    params = dict(model_fit.DEFAULTS)
    params.update({"leg_delay_high": 0.9e-6, "leg_tau_high": 0.15e-6,
                   "leg_c1_high": 0.6, "leg_c2_high": 0.9, "leg_c3_high": -0.3, "leg_c4_high": -0.2})
    time = np.linspace(0, 21e-6, 4201)
    return time, 25e-6 * model_fit.wake_response(params, "leg", 1, time - 1e-6)


def test_wake_fit_drops_a_start_that_does_not_converge(monkeypatch):
    solver, calls = model_fit.nelder_mead, []

    def first_start_circles(function, start, **options):
        calls.append(start)
        if len(calls) == 1:
            raise MeasError("the wake fit does not converge in 3000 iterations")
        return solver(function, start, **options)

    monkeypatch.setattr(model_fit, "nelder_mead", first_start_circles)
    time, response = synthetic_wake()
    fit = model_fit.fit_wake(time, response, 1e-6, 21e-6)
    assert len(calls) == 9
    assert fit["delay"] == pytest.approx(0.9e-6, rel=0.01)


def test_wake_fit_fails_when_no_start_converges(monkeypatch):
    def circles(function, start, **options):
        raise MeasError("the wake fit does not converge in 3000 iterations")

    monkeypatch.setattr(model_fit, "nelder_mead", circles)
    time, response = synthetic_wake()
    with pytest.raises(MeasError, match="no start of the wake fit converges"):
        model_fit.fit_wake(time, response, 1e-6, 21e-6)


def test_wake_params_are_named_by_range():
    fit = {"delay": 1e-6, "tau": 0.2e-6, "weights": [0.4, 0.3, 0.2, 0.1]}
    params = model_fit.wake_params("dac", 0, fit)
    assert params["dac_delay_low"] == 1e-6
    assert params["dac_c4_low"] == 0.1
    assert set(params) <= set(model_fit.DEFAULTS)
    assert "leg_tau_high" in model_fit.wake_params("leg", 1, fit)
    with pytest.raises(MeasError, match="neither 0 nor 1"):
        model_fit.wake_params("leg", 2, fit)
