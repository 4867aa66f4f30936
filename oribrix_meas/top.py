import numpy as np

from . import MeasError, raw, real_values
from .settle import settle_time

THRESHOLD = 0.5
FINAL_BEFORE_SLEEP = 0.5e-6


def crossings(time, signal, rising):
    level = THRESHOLD * float(np.max(signal))
    above = signal > level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def wakes(time, wake, ready, legs, nominal):
    """Ready margin and leg error for every wake of a whole-circuit run.

    nominal holds one value per wake: the leg current it must deliver, or 0
    where the code is not 32 and only the margin is judged."""
    rises = crossings(time, wake, rising=True)
    falls = crossings(time, wake, rising=False)
    ready_rises = crossings(time, ready, rising=True)
    if len(rises) != len(nominal):
        raise MeasError(f"{len(rises)} wakes found, {len(nominal)} expected")

    margins = []
    errors = []
    for number, (start, expected) in enumerate(zip(rises, nominal), 1):
        later = falls[falls > start]
        if later.size == 0:
            raise MeasError(f"wake {number} never ends")
        end = later[0] - FINAL_BEFORE_SLEEP
        ready_at = ready_rises[(ready_rises > start) & (ready_rises < end)]
        if ready_at.size == 0:
            raise MeasError(f"ready never rises in wake {number}")
        settled = max(settle_time(time, leg, start, end) for leg in legs)
        margins.append(ready_at[0] - start - settled)
        if expected:
            for leg in legs:
                current = float(np.interp(end, time, leg))
                errors.append(abs(current / expected - 1))
    if not errors:
        raise MeasError("no wake has a nominal leg current")
    return {"leg_error_pct": 100 * max(errors), "ready_margin_us": 1e6 * min(margins)}


def from_file(path, nominal, legs=("i(vma)", "i(vmb)"), wake="v(wake)", ready="v(ready)"):
    plots = [plot for plot in raw.read(path) if plot.scale == "time"]
    if len(plots) != 1:
        raise MeasError(f"{path}: {len(plots)} transient plots, exactly one is needed")
    plot = plots[0]
    time = real_values("time", raw.vector(plot, "time"), minimum=2)
    return wakes(
        time,
        real_values(wake, raw.vector(plot, wake)),
        real_values(ready, raw.vector(plot, ready)),
        [real_values(leg, raw.vector(plot, leg)) for leg in legs],
        nominal,
    )
