import numpy as np

from . import MeasError, raw, real_values

CODES = 64
BITS = 6

# static codes of the weights transient, each held for STEP from START on and read SETTLE in
SEQUENCE = (0, 32, 48, 56, 60, 62, 63, 31, 15)
START = 1e-6
STEP = 4e-6
SETTLE = 3.9e-6


def dnl(codes, leg_b, leg_a=None):
    codes = real_values("code", codes)
    leg_b = real_values("leg B current", leg_b)
    if leg_a is not None:
        leg_a = real_values("leg A current", leg_a)
    if codes.size != leg_b.size:
        raise MeasError(f"{codes.size} codes but {leg_b.size} leg B currents")
    if leg_a is not None and leg_a.size not in (1, codes.size):
        raise MeasError(f"leg A current has {leg_a.size} points, expected 1 or {codes.size}")

    # codes
    rounded = np.rint(codes)
    if np.any(np.abs(codes - rounded) > 1e-6):
        raise MeasError(f"code {codes[np.abs(codes - rounded) > 1e-6][0]:g} is not an integer")
    codes = rounded.astype(int)
    outside = sorted(set(codes[(codes < 0) | (codes >= CODES)].tolist()))
    if outside:
        raise MeasError(f"codes outside 0..{CODES - 1}: {outside}")
    counts = np.bincount(codes, minlength=CODES)
    if np.any(counts > 1):
        raise MeasError(f"duplicate codes: {np.flatnonzero(counts > 1).tolist()}")
    if np.any(counts == 0):
        raise MeasError(f"missing codes: {np.flatnonzero(counts == 0).tolist()}")

    current = leg_b[np.argsort(codes)]
    if leg_a is not None:
        reference = float(np.mean(leg_a))
        if reference <= 0:
            raise MeasError(f"leg A current is {reference:g}, a positive current is expected")
    lsb = (current[-1] - current[0]) / (CODES - 1)
    if lsb <= 0:
        raise MeasError(f"LSB is {lsb:g}, leg B current must rise from code 0 to {CODES - 1}")

    steps = np.diff(current) / lsb
    figures = {
        "dnl_max_lsb": float(np.max(np.abs(steps - 1))),
        "min_step_lsb": float(np.min(steps)),
    }

    # with no leg A the lsb is given as a current, and the reach is left out
    if leg_a is None:
        figures["lsb_na"] = 1e9 * lsb
        return figures
    figures["lsb_pct"] = 100 * lsb / reference
    figures["reach_low_pct"] = 100 * (current[0] / reference - 1)
    figures["reach_high_pct"] = 100 * (current[-1] / reference - 1)
    return figures


def sample_codes(time, leg_b, leg_a=None, sequence=SEQUENCE, start=START, step=STEP, settle=SETTLE):
    time = real_values("time", time, minimum=2)
    leg_b = real_values("leg B current", leg_b, minimum=2)
    if leg_a is not None:
        leg_a = real_values("leg A current", leg_a, minimum=2)
    if time.size != leg_b.size or (leg_a is not None and leg_a.size != time.size):
        raise MeasError("time and leg currents differ in length")
    if np.any(np.diff(time) < 0):
        raise MeasError("time is not monotonic")
    times = start + step * np.arange(len(sequence)) + settle
    if time[-1] < start + step * len(sequence) * (1 - 1e-9):
        raise MeasError(f"the transient ends at {time[-1]:g} s, before its last code ends "
                        f"at {start + step * len(sequence):g} s")
    return {code: (float(np.interp(at, time, leg_b)),
                   None if leg_a is None else float(np.interp(at, time, leg_a)))
            for code, at in zip(sequence, times)}


def build_codes(zero, weights):
    weights = real_values("bit weights", weights)
    if weights.size != BITS:
        raise MeasError(f"{weights.size} bit weights, {BITS} are needed")
    codes = np.arange(CODES)
    bits = (codes[:, None] >> np.arange(BITS)) & 1
    return zero + bits @ weights


def from_weights(samples):
    # each bit's weight is the step as it turns on below the bits above it
    path = [CODES - (1 << bit) for bit in range(BITS + 1)]
    missing = [code for code in path if code not in samples]
    if missing:
        raise MeasError(f"codes {missing} are not sampled, the bit weights need them")
    zero = samples[0][0]
    weights = np.array([samples[path[bit]][0] - samples[path[bit + 1]][0] for bit in range(BITS)])
    current = build_codes(zero, weights)
    references = [value[1] for value in samples.values()]
    if all(reference is None for reference in references):
        leg_a = None
    elif any(reference is None for reference in references):
        raise MeasError("leg A current is given for some codes and not for others")
    else:
        leg_a = float(np.mean(references))
    figures = dnl(np.arange(CODES), current, leg_a)

    # codes off that path show whether the weights add up
    lsb = (current[-1] - current[0]) / (CODES - 1)
    checks = [code for code in samples if code not in path]
    figures["additivity_lsb"] = max(
        (abs(samples[code][0] - current[code]) / lsb for code in checks), default=0.0)
    return figures, current, leg_a


def from_transient(path, leg_b="i(vmb)", leg_a="i(vma)", sequence=SEQUENCE):
    plots = [plot for plot in raw.read(path) if plot.scale == "time"]
    if len(plots) != 1:
        raise MeasError(f"{path}: {len(plots)} transient plots, exactly one is needed")
    plot = plots[0]
    try:
        samples = sample_codes(raw.vector(plot, "time"), raw.vector(plot, leg_b),
                               None if leg_a is None else raw.vector(plot, leg_a), sequence)
    except MeasError as exc:
        raise MeasError(f"{path}: {exc}") from None
    return from_weights(samples)
