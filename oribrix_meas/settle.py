import numpy as np

from . import MeasError, raw, real_values

WINDOW = 20e-6
BAND = 1e-3


def window(time, current, enable, final_time=None):
    time = real_values("time", time, minimum=2)
    current = real_values("current", current, minimum=2)
    if time.size != current.size:
        raise MeasError(f"{time.size} time points but {current.size} current points")
    if np.any(np.diff(time) < 0):
        raise MeasError("time is not monotonic")
    if final_time is None:
        final_time = enable + WINDOW
    if not np.isfinite(enable) or not np.isfinite(final_time):
        raise MeasError("enable and final times must be finite")

    # the default final time may miss the last sample by a rounding error
    start, end = time[0], time[-1]
    slack = 1e-9 * max(abs(end), end - start)
    if not start <= enable <= end:
        raise MeasError(f"enable time {enable:g} s is outside the data ({start:g} to {end:g} s)")
    if final_time <= enable:
        raise MeasError(f"final time {final_time:g} s is not after the enable time {enable:g} s")
    if final_time > end + slack:
        raise MeasError(f"final time {final_time:g} s is beyond the data, which ends at {end:g} s")
    final_time = min(final_time, end)

    final = np.interp(final_time, time, current)
    if final == 0:
        raise MeasError(f"current is zero at the final time {final_time:g} s")

    inside = (time > enable) & (time < final_time)
    times = np.concatenate(([enable], time[inside], [final_time]))
    values = np.concatenate(([np.interp(enable, time, current)], current[inside], [final]))
    return times, values / final - 1


def settle_time(time, current, enable, final_time=None, band=BAND):
    if not np.isfinite(band) or band <= 0:
        raise MeasError(f"band {band:g} must be positive")
    times, deviation = window(time, current, enable, final_time)
    outside = np.flatnonzero(np.abs(deviation) > band)
    if outside.size == 0:
        return 0.0

    # last exit, interpolated to the band edge on the segment that re-enters it
    last = outside[-1]
    edge = band if deviation[last] > 0 else -band
    fraction = (deviation[last] - edge) / (deviation[last] - deviation[last + 1])
    crossing = times[last] + fraction * (times[last + 1] - times[last])
    return float(crossing - enable)


def overshoot(time, current, enable, final_time=None):
    return max(0.0, float(np.max(window(time, current, enable, final_time)[1])))


def arrival_time(time, current, enable, final_time=None, fraction=0.5):
    if not 0 < fraction < 1:
        raise MeasError(f"fraction {fraction:g} must lie between 0 and 1")
    times, deviation = window(time, current, enable, final_time)
    level = fraction - 1
    # the window ends on the final value itself, so the level is always reached
    reached = np.flatnonzero(deviation >= level)
    if reached[0] == 0:
        raise MeasError(f"current is already at {fraction:g} of final when enable rises")

    # first crossing, interpolated on the segment that reaches the level
    first = reached[0]
    share = (level - deviation[first - 1]) / (deviation[first] - deviation[first - 1])
    return float(times[first - 1] + share * (times[first] - times[first - 1]) - enable)


def from_files(paths, names, enable, final_time=None, band=BAND, delay=None):
    if not names:
        raise MeasError("no vector given")
    worst = None
    peak = 0.0
    late = None
    for path in paths:
        plots = [plot for plot in raw.read(path) if plot.scale == "time"]
        if not plots:
            raise MeasError(f"{path}: no plot with scale time")
        for plot in plots:
            for name in names:
                try:
                    time, current = raw.vector(plot, "time"), raw.vector(plot, name)
                    settle = settle_time(time, current, enable, final_time, band)
                    peak = max(peak, overshoot(time, current, enable, final_time))
                except MeasError as exc:
                    raise MeasError(f"{path}: {name}: {exc}") from None
                worst = settle if worst is None else max(worst, settle)
            if delay:
                try:
                    time = raw.vector(plot, "time")
                    first, second = (arrival_time(time, raw.vector(plot, name), enable, final_time)
                                     for name in delay)
                except MeasError as exc:
                    raise MeasError(f"{path}: delay: {exc}") from None
                late = second - first if late is None else max(late, second - first)
    if worst is None:
        raise MeasError("no raw file given")
    figures = {"settle_us": 1e6 * worst, "overshoot_pct": 100 * peak}
    if delay:
        figures["dac_delay_us"] = 1e6 * late
    return figures
