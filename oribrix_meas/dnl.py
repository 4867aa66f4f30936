import numpy as np

from . import MeasError, raw, real_values

CODES = 64


def dnl(codes, leg_b, leg_a):
    codes = real_values("code", codes)
    leg_b = real_values("leg B current", leg_b)
    leg_a = real_values("leg A current", leg_a)
    if codes.size != leg_b.size:
        raise MeasError(f"{codes.size} codes but {leg_b.size} leg B currents")
    if leg_a.size not in (1, codes.size):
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
    reference = float(np.mean(leg_a))
    if reference <= 0:
        raise MeasError(f"leg A current is {reference:g}, a positive current is expected")
    lsb = (current[-1] - current[0]) / (CODES - 1)
    if lsb <= 0:
        raise MeasError(f"LSB is {lsb:g}, leg B current must rise from code 0 to {CODES - 1}")

    steps = np.diff(current) / lsb
    return {
        "dnl_max_lsb": float(np.max(np.abs(steps - 1))),
        "min_step_lsb": float(np.min(steps)),
        "lsb_pct": 100 * lsb / reference,
        "reach_low_pct": 100 * (current[0] / reference - 1),
        "reach_high_pct": 100 * (current[-1] / reference - 1),
    }


def from_file(path, code="code", leg_b="i_leg_b", leg_a="i_leg_a"):
    plots = raw.read(path)
    holding = [plot for plot in plots if code.lower() in plot.vectors]
    if len(plots) == 1:
        plot = plots[0]
    elif len(holding) == 1:
        plot = holding[0]
    else:
        raise MeasError(f"{path}: {len(holding)} of {len(plots)} plots hold {code}, exactly one is needed")

    return dnl(
        real_values(f"{path}: {code}", raw.vector(plot, code)),
        real_values(f"{path}: {leg_b}", raw.vector(plot, leg_b)),
        real_values(f"{path}: {leg_a}", raw.vector(plot, leg_a)),
    )
