import numpy as np

from . import MeasError, raw, real_values

REFERENCE_C = 27.0
SWEEP = "temp-sweep"


def span_error(temperature, zero, full, reference=REFERENCE_C):
    temperature = real_values("temperature", temperature, minimum=2)
    zero = real_values("zero-strain output", zero, minimum=2)
    full = real_values("full-strain output", full, minimum=2)
    if not temperature.size == zero.size == full.size:
        raise MeasError(
            f"lengths differ: {temperature.size} temperatures, {zero.size} zero-strain "
            f"and {full.size} full-strain points"
        )

    order = np.argsort(temperature, kind="stable")
    temperature = temperature[order]
    span = (full - zero)[order]
    if np.any(np.diff(temperature) <= 0):
        raise MeasError("temperature sweep repeats a temperature")
    if not temperature[0] <= reference <= temperature[-1]:
        raise MeasError(
            f"reference {reference:g} C is outside the sweep "
            f"({temperature[0]:g} to {temperature[-1]:g} C)"
        )

    reference_span = np.interp(reference, temperature, span)
    if reference_span == 0:
        raise MeasError(f"span is zero at {reference:g} C")
    error = span / reference_span - 1

    return {
        "span_error_max_pct": 100 * float(np.max(np.abs(error))),
        "span_error_cold_pct": 100 * float(error[0]),
        "span_error_hot_pct": 100 * float(error[-1]),
    }


def bridge_output(path, leg_a, leg_b):
    plots = [plot for plot in raw.read(path) if plot.scale == SWEEP]
    if len(plots) != 1:
        raise MeasError(f"{path}: {len(plots)} plots with scale {SWEEP}, exactly one is needed")
    plot = plots[0]

    temperature = real_values(f"{path}: {SWEEP}", raw.vector(plot, SWEEP))
    voltage_a = real_values(f"{path}: {leg_a}", raw.vector(plot, leg_a))
    voltage_b = real_values(f"{path}: {leg_b}", raw.vector(plot, leg_b))
    if not temperature.size == voltage_a.size == voltage_b.size:
        raise MeasError(f"{path}: {SWEEP}, {leg_a} and {leg_b} differ in length")
    return temperature, voltage_b - voltage_a


def from_files(zero_path, full_path, leg_a="v(leg_a)", leg_b="v(leg_b)"):
    temperature, zero = bridge_output(zero_path, leg_a, leg_b)
    full_temperature, full = bridge_output(full_path, leg_a, leg_b)
    if temperature.shape != full_temperature.shape or not np.allclose(
        temperature, full_temperature, rtol=0, atol=1e-6
    ):
        raise MeasError(f"temperatures of {zero_path} and {full_path} do not match")
    return span_error(temperature, zero, full)
