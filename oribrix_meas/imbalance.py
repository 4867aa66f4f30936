import numpy as np

from . import MeasError, raw, real_values
from .span import REFERENCE_C, SWEEP


def imbalance_drift(temperature, voltage_a, voltage_b, reference=REFERENCE_C):
    temperature = real_values("temperature", temperature, minimum=2)
    voltage_a = real_values("leg A voltage", voltage_a, minimum=2)
    voltage_b = real_values("leg B voltage", voltage_b, minimum=2)
    if not temperature.size == voltage_a.size == voltage_b.size:
        raise MeasError("temperature and leg voltages differ in length")

    order = np.argsort(temperature, kind="stable")
    temperature = temperature[order]
    if np.any(np.diff(temperature) <= 0):
        raise MeasError("temperature sweep repeats a temperature")
    if not temperature[0] <= reference <= temperature[-1]:
        raise MeasError(f"reference {reference:g} C is outside the sweep")
    mean = (voltage_a + voltage_b)[order] / 2
    if np.any(mean <= 0):
        raise MeasError("leg voltages are not positive")

    # imbalance as a share of the mean leg voltage
    imbalance = (voltage_b - voltage_a)[order] / mean
    reference_imbalance = np.interp(reference, temperature, imbalance)
    return {
        "imbalance_drift_pct": 100 * float(np.max(np.abs(imbalance - reference_imbalance))),
        "trim_residual_pct": 100 * abs(float(reference_imbalance)),
    }


def from_files(paths, leg_a="v(leg_a)", leg_b="v(leg_b)"):
    worst = None
    for path in paths:
        plots = [plot for plot in raw.read(path) if plot.scale == SWEEP]
        if len(plots) != 1:
            raise MeasError(f"{path}: {len(plots)} plots with scale {SWEEP}, exactly one is needed")
        plot = plots[0]
        figures = imbalance_drift(
            raw.vector(plot, SWEEP), raw.vector(plot, leg_a), raw.vector(plot, leg_b)
        )
        if worst is None:
            worst = figures
        else:
            worst = {name: max(worst[name], value) for name, value in figures.items()}
    if worst is None:
        raise MeasError("no raw file given")
    return worst
