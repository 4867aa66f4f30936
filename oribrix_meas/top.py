import numpy as np

from . import MeasError, raw, real_values
from .settle import settle_time

THRESHOLD = 0.5
FINAL_BEFORE_SLEEP = 0.5e-6

# applied range and code, read from the legs at the end of a wake
RANGE_CURRENTS = (25e-6, 100e-6)
BALANCED_CODE = 32
CODE_STEP = 1e-3
CODE_TOLERANCE = 8


def crossings(time, signal, rising):
    level = THRESHOLD * float(np.max(signal))
    above = signal > level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def windows(time, wake, count):
    """Start of each wake, and the end at which its final values are read."""
    rises = crossings(time, wake, rising=True)
    falls = crossings(time, wake, rising=False)
    if len(rises) != count:
        raise MeasError(f"{len(rises)} wakes found, {count} expected")
    ends = []
    for number, start in enumerate(rises, 1):
        later = falls[falls > start]
        if later.size == 0:
            raise MeasError(f"wake {number} never ends")
        ends.append(later[0] - FINAL_BEFORE_SLEEP)
    return list(zip(rises, ends))


def wakes(time, wake, ready, legs, nominal):
    """Ready margin and leg error for every wake of a whole-circuit run.

    nominal holds one value per wake: the leg current it must deliver, or 0
    where the code is not 32 and only the margin is judged."""
    ready_rises = crossings(time, ready, rising=True)
    margins = []
    errors = []
    for number, ((start, end), expected) in enumerate(zip(windows(time, wake, len(nominal)), nominal), 1):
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


def applied(time, wake, leg_a, leg_b, settings):
    """Wakes whose legs show a range or code other than the one captured as wake rose.

    settings holds the captured (range, code) of each wake. The range is the nearer
    nominal leg current, and the code is read from leg B against leg A at 0.1% a code
    about the balanced code 32, within CODE_TOLERANCE codes for the DAC's gain error."""
    misses = 0
    worst = 0.0
    for number, ((_, end), (value_range, code)) in enumerate(zip(windows(time, wake, len(settings)), settings), 1):
        current_a = float(np.interp(end, time, leg_a))
        current_b = float(np.interp(end, time, leg_b))
        if current_a <= 0:
            raise MeasError(f"leg A carries {current_a:g} A at the end of wake {number}")
        shown_range = int(np.argmin(np.abs(np.log(current_a / np.array(RANGE_CURRENTS)))))
        shown_code = BALANCED_CODE + (current_b / current_a - 1) / CODE_STEP
        worst = max(worst, abs(shown_code - code))
        if shown_range != value_range or abs(shown_code - code) > CODE_TOLERANCE:
            misses += 1
    return {"capture_errors": misses, "applied_code_error": worst}


def from_file(path, nominal, settings=None, legs=("i(vma)", "i(vmb)"), wake="v(wake)", ready="v(ready)"):
    plots = [plot for plot in raw.read(path) if plot.scale == "time"]
    if len(plots) != 1:
        raise MeasError(f"{path}: {len(plots)} transient plots, exactly one is needed")
    plot = plots[0]
    time = real_values("time", raw.vector(plot, "time"), minimum=2)
    wake_level = real_values(wake, raw.vector(plot, wake))
    currents = [real_values(leg, raw.vector(plot, leg)) for leg in legs]
    figures = wakes(time, wake_level, real_values(ready, raw.vector(plot, ready)), currents, nominal)
    if settings is not None:
        figures.update(applied(time, wake_level, currents[0], currents[1], settings))
    return figures
