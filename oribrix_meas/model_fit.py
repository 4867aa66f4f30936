import numpy as np

from . import MeasError, real_values, settle

TNOM_C = 27.0
KELVIN = 273.15
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
BITS = 6
RANGES = ("low", "high")
POLES = 4

# the fit of the typical corner, as the defaults of model/oribrix.va
DEFAULTS = {
    "area_ratio": 8.0, "rp": 25.7e3, "rp_tc1": 2.511e-05, "rp_tc2": 2.174e-07, "vbe0": 0.685,
    "vgap": 0.9833, "eta": 2.994, "rc": 274.4e3, "rc_tc1": 0.0001697, "rc_tc2": 4.117e-07, "hot_p": 0.501,
    "hot_c": 0.4965, "hot_knee": 3.991e-09, "sum_p": 1.0, "sum_c": 0.9999, "sum_hot": 0.3344,
    "gain_low": 5.483, "gain_high": 21.91, "gain_tc1_low": -1.294e-05, "gain_tc2_low": 4.795e-08,
    "gain_tc1_high": -1.277e-05, "gain_tc2_high": 4.632e-08, "ratio_low": 0.968, "ratio_high": 0.968,
    "ratio_tc1_low": -2.5e-06, "ratio_tc1_high": -2.497e-06, "gout_low": 0.0001455, "gout_high": 0.0001352,
    "bit0_low": 0.001033, "bit0_tc_low": 6.631e-05, "bit0_high": 0.00103, "bit0_tc_high": 6.615e-05,
    "bit1_low": 0.002066, "bit1_tc_low": 6.632e-05, "bit1_high": 0.002059, "bit1_tc_high": 6.616e-05,
    "bit2_low": 0.004133, "bit2_tc_low": 6.632e-05, "bit2_high": 0.004118, "bit2_tc_high": 6.615e-05,
    "bit3_low": 0.008266, "bit3_tc_low": 6.632e-05, "bit3_high": 0.008237, "bit3_tc_high": 6.614e-05,
    "bit4_low": 0.01653, "bit4_tc_low": 6.632e-05, "bit4_high": 0.01647, "bit4_tc_high": 6.612e-05,
    "bit5_low": 0.03306, "bit5_tc_low": 6.632e-05, "bit5_high": 0.03295, "bit5_tc_high": 6.608e-05,
    "leg_delay_low": 8.72e-07, "leg_tau_low": 1.595e-07, "leg_c1_low": 1.604, "leg_c2_low": -2.855,
    "leg_c3_low": 3.127, "leg_c4_low": -0.8766, "dac_delay_low": 1.975e-06, "dac_tau_low": 2.639e-07,
    "dac_c1_low": -1.005, "dac_c2_low": 5.963, "dac_c3_low": -5.724, "dac_c4_low": 1.766,
    "leg_delay_high": 7.953e-07, "leg_tau_high": 1.381e-07, "leg_c1_high": 2.099, "leg_c2_high": -3.892,
    "leg_c3_high": 3.799, "leg_c4_high": -1.006, "dac_delay_high": 1.387e-06, "dac_tau_high": 3.521e-07,
    "dac_c1_high": -0.7947, "dac_c2_high": 3.091, "dac_c3_high": -1.691, "dac_c4_high": 0.3943,
}

# a fit whose scaled basis is worse conditioned than this counts as not converged
CONDITION_LIMIT = 1e12

# two temperatures closer than this are the same point
SAME_TEMPERATURE = 1e-6


def kelvin(temperature):
    return np.asarray(temperature, dtype=float) + KELVIN


def thermal_voltage(temperature):
    return BOLTZMANN * kelvin(temperature) / CHARGE


def delta(temperature):
    return np.asarray(temperature, dtype=float) - TNOM_C


def softplus(x, width):
    x = np.asarray(x, dtype=float)
    return np.where(x > 0, x + width * np.log1p(np.exp(-np.abs(x) / width)),
                    width * np.log1p(np.exp(-np.abs(x) / width)))


# model equations, the numpy twin of model/oribrix.va

def core_currents(params, temperature):
    dt = delta(temperature)
    ratio = kelvin(temperature) / (TNOM_C + KELVIN)
    vt = thermal_voltage(temperature)
    ptat = vt * np.log(params["area_ratio"]) / (params["rp"] * (1 + params["rp_tc1"] * dt + params["rp_tc2"] * dt**2))
    vbe = params["vgap"] - (params["vgap"] - params["vbe0"]) * ratio - params["eta"] * vt * np.log(ratio)
    ctat = vbe / (params["rc"] * (1 + params["rc_tc1"] * dt + params["rc_tc2"] * dt**2))
    hot = softplus(params["hot_p"] * ptat - params["hot_c"] * ctat, params["hot_knee"])
    total = params["sum_p"] * ptat + params["sum_c"] * ctat + params["sum_hot"] * hot
    return {"ptat": ptat, "vbe": vbe, "ctat": ctat, "hot": hot, "sum": total}


def range_name(value):
    if value not in (0, 1):
        raise MeasError(f"range {value!r} is neither 0 nor 1")
    return RANGES[value]


def code_bits(code):
    if not 0 <= int(code) < 2**BITS or int(code) != code:
        raise MeasError(f"trim code {code!r} is outside 0 to {2**BITS - 1}")
    return [(int(code) >> bit) & 1 for bit in range(BITS)]


def leg_currents(params, temperature, value_range, code, voltage_a=0.0, voltage_b=0.0):
    name = range_name(value_range)
    dt = delta(temperature)
    gain = params[f"gain_{name}"] * (1 + params[f"gain_tc1_{name}"] * dt + params[f"gain_tc2_{name}"] * dt**2)
    main = gain * core_currents(params, temperature)["sum"]
    ratio = params[f"ratio_{name}"] * (1 + params[f"ratio_tc1_{name}"] * dt)
    share = sum(bit * params[f"bit{index}_{name}"] * (1 + params[f"bit{index}_tc_{name}"] * dt)
                for index, bit in enumerate(code_bits(code)))
    conductance = params[f"gout_{name}"]
    leg_a = main * (1 - conductance * np.asarray(voltage_a, dtype=float))
    leg_b = main * (ratio + share) * (1 - conductance * np.asarray(voltage_b, dtype=float))
    return leg_a, leg_b


# linear least squares with the checks that stand for convergence

def least_squares(name, columns, target):
    target = real_values(name, target, minimum=len(columns) + 1)
    matrix = np.column_stack([np.broadcast_to(np.asarray(column, dtype=float), target.shape) for column in columns])
    if not np.all(np.isfinite(matrix)):
        raise MeasError(f"{name}: the fit's basis is not finite")
    scale = np.linalg.norm(matrix, axis=0)
    if np.any(scale == 0):
        raise MeasError(f"{name}: a basis function of the fit is zero at every point")
    normalised = matrix / scale
    if np.linalg.cond(normalised) > CONDITION_LIMIT:
        raise MeasError(f"{name}: the fit does not converge, its basis is degenerate")
    solution, _, rank, _ = np.linalg.lstsq(normalised, target, rcond=None)
    if rank < len(columns):
        raise MeasError(f"{name}: the fit does not converge, rank {rank} of {len(columns)}")
    solution = solution / scale
    if not np.all(np.isfinite(solution)):
        raise MeasError(f"{name}: the fit does not converge, its result is not finite")
    return solution


def polynomial(name, temperature, values, order):
    dt = delta(temperature)
    return least_squares(name, [dt**power for power in range(order + 1)], values)


def positive(name, values, minimum=2):
    values = real_values(name, values, minimum)
    if np.any(values <= 0):
        raise MeasError(f"{name} must be positive, it reaches {values.min():g}")
    return values


def same_length(*named):
    sizes = {name: np.asarray(values).size for name, values in named}
    if len(set(sizes.values())) != 1:
        raise MeasError("lengths differ: " + ", ".join(f"{name} {size}" for name, size in sizes.items()))


# core fits, each from its own block's current

def fit_ptat(temperature, current, area_ratio=DEFAULTS["area_ratio"]):
    temperature = real_values("temperature", temperature, minimum=4)
    current = positive("ptat current", current)
    same_length(("temperature", temperature), ("ptat current", current))
    resistance = thermal_voltage(temperature) * np.log(area_ratio) / current
    r0, r1, r2 = polynomial("ptat resistor", temperature, resistance, 2)
    if r0 <= 0:
        raise MeasError(f"ptat resistor fits to {r0:g} Ohm")
    return {"area_ratio": area_ratio, "rp": r0, "rp_tc1": r1 / r0, "rp_tc2": r2 / r0}


def fit_vbe(temperature, vbe):
    temperature = real_values("temperature", temperature, minimum=4)
    vbe = positive("vbe", vbe)
    same_length(("temperature", temperature), ("vbe", vbe))
    ratio = kelvin(temperature) / (TNOM_C + KELVIN)
    gap, at_nominal, eta = least_squares(
        "vbe", [1 - ratio, ratio, -thermal_voltage(temperature) * np.log(ratio)], vbe)
    return {"vgap": gap, "vbe0": at_nominal, "eta": eta}


def fit_ctat(temperature, vbe, current):
    temperature = real_values("temperature", temperature, minimum=4)
    vbe = positive("vbe", vbe)
    current = positive("ctat current", current)
    same_length(("temperature", temperature), ("vbe", vbe), ("ctat current", current))
    r0, r1, r2 = polynomial("ctat resistor", temperature, vbe / current, 2)
    if r0 <= 0:
        raise MeasError(f"ctat resistor fits to {r0:g} Ohm")
    return {"rc": r0, "rc_tc1": r1 / r0, "rc_tc2": r2 / r0}


def fit_hot(ptat, ctat, hot, knee=DEFAULTS["hot_knee"]):
    ptat = positive("ptat current", ptat)
    ctat = positive("ctat current", ctat)
    hot = real_values("hot current", hot, minimum=2)
    same_length(("ptat current", ptat), ("ctat current", ctat), ("hot current", hot))

    # slopes from the points well above the knee, then the knee's width
    above = hot > 0.2 * hot.max()
    if hot.max() <= 0 or np.count_nonzero(above) < 3:
        raise MeasError(f"hot current is above a fifth of its peak ({hot.max():g} A) at "
                        f"{np.count_nonzero(above)} points, at least 3 are needed")
    gain_p, gain_c = least_squares("hot current", [ptat[above], -ctat[above]], hot[above])
    if gain_p <= 0 or gain_c <= 0:
        raise MeasError(f"hot current fits with a ptat gain of {gain_p:g} and a ctat gain of {gain_c:g}, "
                        "both must be positive")
    excess = gain_p * ptat - gain_c * ctat
    widths = knee * np.logspace(-2, 2, 81)
    residual = [np.sum((softplus(excess, width) - hot) ** 2) for width in widths]
    return {"hot_p": gain_p, "hot_c": gain_c, "hot_knee": float(widths[int(np.argmin(residual))])}


def fit_sum(ptat, ctat, hot, total):
    total = positive("sum current", total)
    same_length(("ptat current", ptat), ("ctat current", ctat), ("hot current", hot), ("sum current", total))
    share_p, share_c, share_hot = least_squares("sum current", [ptat, ctat, hot], total)
    return {"sum_p": share_p, "sum_c": share_c, "sum_hot": share_hot}


def fit_core(core):
    params = dict(DEFAULTS)
    params.update(fit_ptat(core["temperature"], core["ptat"]))
    params.update(fit_vbe(core["temperature"], core["vbe"]))
    params.update(fit_ctat(core["temperature"], core["vbe"], core["ctat"]))
    params.update(fit_hot(core["ptat"], core["ctat"], core["hot"]))

    # the sum is fitted on the modelled core currents, so that their errors are carried into it
    model = core_currents(params, core["temperature"])
    params.update(fit_sum(model["ptat"], model["ctat"], model["hot"], core["sum"]))
    return params


# legs

def fit_conductance(voltage, current):
    voltage = real_values("leg voltage", voltage, minimum=3)
    current = positive("leg current", current, minimum=3)
    same_length(("leg voltage", voltage), ("leg current", current))
    if np.ptp(voltage) <= 0:
        raise MeasError("leg voltage does not move")
    intercept, slope = least_squares("output conductance", [np.ones_like(voltage), voltage], current)
    return -slope / intercept


def sweep_arrays(sweep):
    keys = ("temperature", "leg_a", "leg_b", "voltage_a", "voltage_b")
    missing = [key for key in keys if key not in sweep]
    if missing:
        raise MeasError(f"sweep of code {sweep.get('code')} lacks {', '.join(missing)}")
    arrays = {key: real_values(f"code {sweep.get('code')}: {key}", sweep[key], minimum=2) for key in keys}
    same_length(*arrays.items())
    positive(f"code {sweep.get('code')}: leg A current", arrays["leg_a"])
    positive(f"code {sweep.get('code')}: leg B current", arrays["leg_b"])
    return arrays


def matched(reference, temperature, values, name):
    # values of another sweep at the reference sweep's temperatures
    out = np.empty_like(reference, dtype=float)
    for index, point in enumerate(reference):
        hits = np.flatnonzero(np.abs(temperature - point) < 1e-6)
        if hits.size == 0:
            raise MeasError(f"{name} has no point at {point:g} C")
        out[index] = values[hits[0]]
    return out


def fit_range(params, value_range, sweeps, conductance):
    name = range_name(value_range)
    by_code = {}
    for sweep in sweeps:
        code = int(sweep["code"])
        code_bits(code)
        if code in by_code:
            raise MeasError(f"range {value_range}: code {code} is given twice")
        by_code[code] = sweep_arrays(sweep)
    needed = [0] + [2**bit for bit in range(BITS)]
    missing = [code for code in needed if code not in by_code]
    if missing:
        raise MeasError(f"range {value_range}: no sweep at code {', '.join(map(str, missing))}")

    result = {f"gout_{name}": conductance}
    for code, sweep in by_code.items():
        sweep["main_a"] = sweep["leg_a"] / (1 - conductance * sweep["voltage_a"])
        sweep["main_b"] = sweep["leg_b"] / (1 - conductance * sweep["voltage_b"])

    # leg gain over the modelled sum, from leg A of every sweep
    temperature = np.concatenate([by_code[code]["temperature"] for code in needed])
    main_a = np.concatenate([by_code[code]["main_a"] for code in needed])
    gain = main_a / core_currents(params, temperature)["sum"]
    g0, g1, g2 = polynomial(f"range {value_range}: leg gain", temperature, gain, 2)
    result.update({f"gain_{name}": g0, f"gain_tc1_{name}": g1 / g0, f"gain_tc2_{name}": g2 / g0})

    # leg ratio at code 0, then each bit as a share of leg A
    zero = by_code[0]
    ratio = zero["main_b"] / zero["main_a"]
    r0, r1 = polynomial(f"range {value_range}: leg ratio", zero["temperature"], ratio, 1)
    result.update({f"ratio_{name}": r0, f"ratio_tc1_{name}": r1 / r0})
    for bit in range(BITS):
        sweep = by_code[2**bit]
        base = matched(sweep["temperature"], zero["temperature"], ratio, f"range {value_range}: code 0")
        share = sweep["main_b"] / sweep["main_a"] - base
        w0, w1 = polynomial(f"range {value_range}: bit {bit}", sweep["temperature"], share, 1)
        if w0 <= 0:
            raise MeasError(f"range {value_range}: bit {bit} fits to a share of {w0:g} of leg A")
        result.update({f"bit{bit}_{name}": w0, f"bit{bit}_tc_{name}": w1 / w0})
    return result


def fit_static(core, ranges):
    params = fit_core(core)
    for value_range, (sweeps, conductance) in ranges.items():
        params.update(fit_range(params, value_range, sweeps, conductance))
    return params


# fit and check points

def points_at(data, temperatures, name):
    # every vector of a sweep at the given temperatures, each found exactly once
    if "temperature" not in data:
        raise MeasError(f"{name} has no temperature vector")
    grid = real_values(f"{name}: temperature", data["temperature"])
    wanted = real_values(f"{name}: wanted temperatures", temperatures)
    index = []
    for point in wanted:
        hits = np.flatnonzero(np.abs(grid - point) < SAME_TEMPERATURE)
        if hits.size != 1:
            raise MeasError(f"{name} has {hits.size} points at {point:g} C, exactly one is needed")
        index.append(hits[0])
    picked = dict(data)
    for key, values in data.items():
        if isinstance(values, np.ndarray) and values.shape == grid.shape:
            picked[key] = values[index]
    return picked


def fit_gap(fit, check):
    # nearest approach of a check temperature to a fit temperature
    fit = real_values("fit temperatures", fit)
    check = real_values("check temperatures", check)
    distance = np.abs(check[:, None] - fit[None, :])
    nearest = np.unravel_index(np.argmin(distance), distance.shape)
    if distance[nearest] < SAME_TEMPERATURE:
        raise MeasError(f"check temperature {check[nearest[0]]:g} C is a fit temperature")
    return float(distance[nearest])


def worst_error_pct(model, reference):
    model = real_values("model current", model)
    reference = positive("reference current", reference, minimum=1)
    if model.size != reference.size:
        raise MeasError(f"{model.size} model points against {reference.size} reference points")
    return float(100 * np.max(np.abs(model / reference - 1)))


def leg_error_pct(pairs):
    # largest error over pairs of model and reference currents
    errors = [worst_error_pct(model, reference) for model, reference in pairs]
    if not errors:
        raise MeasError("no currents to compare")
    return max(errors)


# wake: a dead time, then a chain of equal real poles whose states are weighted into the output

def chain_states(time_since, delay, tau, poles=POLES):
    # each state's step response is an Erlang distribution function of its order
    x = np.clip(np.asarray(time_since, dtype=float) - delay, 0, None) / tau
    decay = np.exp(-x)
    term = np.ones_like(x)
    partial = np.zeros_like(x)
    states = []
    for order in range(poles):
        partial = partial + term
        states.append(1 - decay * partial)
        term = term * x / (order + 1)
    return np.column_stack(states)


def chain_weights(states, response):
    last = states[:, -1]
    others = np.column_stack([states[:, k] - last for k in range(states.shape[1] - 1)])
    solution = np.linalg.lstsq(others, response - last, rcond=1e-12)[0]
    return np.append(solution, 1 - np.sum(solution))


def nelder_mead(function, start, spread=0.3, tolerance=1e-9, iterations=3000):
    dimension = len(start)
    simplex = [np.asarray(start, dtype=float)]
    for index in range(dimension):
        point = np.array(start, dtype=float)
        point[index] += spread
        simplex.append(point)
    values = [function(point) for point in simplex]
    for _ in range(iterations):
        order = np.argsort(values)
        simplex = [simplex[i] for i in order]
        values = [values[i] for i in order]
        if abs(values[-1] - values[0]) <= tolerance * abs(values[0]) + 1e-16 and \
                max(np.max(np.abs(point - simplex[0])) for point in simplex[1:]) < 1e-6:
            return simplex[0], values[0]
        centroid = np.mean(simplex[:-1], axis=0)
        reflected = centroid + (centroid - simplex[-1])
        value = function(reflected)
        if value < values[0]:
            expanded = centroid + 2 * (centroid - simplex[-1])
            expanded_value = function(expanded)
            simplex[-1], values[-1] = (expanded, expanded_value) if expanded_value < value else (reflected, value)
        elif value < values[-2]:
            simplex[-1], values[-1] = reflected, value
        else:
            contracted = centroid + 0.5 * (simplex[-1] - centroid)
            contracted_value = function(contracted)
            if contracted_value < values[-1]:
                simplex[-1], values[-1] = contracted, contracted_value
            else:
                simplex = [simplex[0]] + [simplex[0] + 0.5 * (point - simplex[0]) for point in simplex[1:]]
                values = [values[0]] + [function(point) for point in simplex[1:]]
    raise MeasError(f"the wake fit does not converge in {iterations} iterations")


def fit_wake(time, response, enable, end, band=settle.BAND, step=10e-9, poles=POLES):
    time = real_values("time", time, minimum=10)
    response = real_values("wake response", response, minimum=10)
    same_length(("time", time), ("wake response", response))
    if np.any(np.diff(time) < 0):
        raise MeasError("time is not monotonic")
    if not time[0] <= enable < end <= time[-1] * (1 + 1e-9):
        raise MeasError(f"enable {enable:g} s and end {end:g} s must lie inside the data "
                        f"({time[0]:g} to {time[-1]:g} s)")
    since = step * np.arange(int(round((end - enable) / step)) + 1)
    target = np.interp(enable + since, time, response)
    if target[-1] == 0:
        raise MeasError("the wake response ends at zero")
    target = target / target[-1]
    rising = np.flatnonzero(target >= 0.05)
    settled = np.flatnonzero(target >= 0.9)
    if rising.size == 0 or settled.size == 0:
        raise MeasError("the wake response never reaches 90% of its final value")
    first, rise = since[rising[0]], max(since[settled[0]] - since[rising[0]], step)
    goal = settle.settle_time(since, target, 0.0, since[-1], band)

    # the settling time into the band is held as well, because the least-squares fit of these
    # poles misses it by up to 0.7 us. A miss of 10 ns weighs as much as a residual of 0.1% rms.
    def cost(point):
        states = chain_states(since, point[0] * 1e-6, np.exp(point[1]), poles)
        fitted = states @ chain_weights(states, target)
        miss = settle.settle_time(since, fitted, 0.0, since[-1], band) - goal
        return float(np.mean((fitted - target) ** 2)) + (1e-3 * miss / 10e-9) ** 2

    # a few starts, because the dead time and the poles trade against each other. The settling
    # term is a step function of the poles, on which a start can circle without converging; such a
    # start is dropped, and the fit fails only when none converges.
    best, failures = None, []
    for early in (0.5, 0.8, 1.0):
        for share in (0.1, 0.3, 1.0):
            try:
                point, value = nelder_mead(cost, [first * early * 1e6, np.log(share * rise)])
            except MeasError as exc:
                failures.append(str(exc))
                continue
            if best is None or value < best[1]:
                best = (point, value)
    if best is None:
        raise MeasError(f"no start of the wake fit converges: {failures[0]}")
    point, value = best
    delay, tau = point[0] * 1e-6, float(np.exp(point[1]))
    if delay < 0:
        raise MeasError(f"the wake fit gives a negative dead time ({delay:g} s)")
    states = chain_states(since, delay, tau, poles)
    weights = chain_weights(states, target)
    fitted = states @ weights
    return {"delay": delay, "tau": tau, "weights": weights, "rms": float(np.sqrt(np.mean((fitted - target) ** 2))),
            "settle_miss": settle.settle_time(since, fitted, 0.0, since[-1], band) - goal}


def wake_params(line, value_range, fit):
    name = range_name(value_range)
    params = {f"{line}_delay_{name}": float(fit["delay"]), f"{line}_tau_{name}": float(fit["tau"])}
    for index, weight in enumerate(fit["weights"], start=1):
        params[f"{line}_c{index}_{name}"] = float(weight)
    return params


def wake_response(params, line, value_range, time_since):
    name = range_name(value_range)
    states = chain_states(time_since, params[f"{line}_delay_{name}"], params[f"{line}_tau_{name}"])
    weights = np.array([params[f"{line}_c{index}_{name}"] for index in range(1, POLES + 1)])
    return states @ weights / np.sum(weights)


def settle_time(wake, enable, end):
    # the later of the two legs to settle, from (time, leg A, leg B)
    if len(wake) != 3:
        raise MeasError(f"a wake is time, leg A and leg B, not {len(wake)} vectors")
    time, leg_a, leg_b = wake
    return max(settle.settle_time(time, leg, enable, end) for leg in (leg_a, leg_b))


def settle_error(transistors, model, enable, end):
    reference = settle_time(transistors, enable, end)
    modelled = settle_time(model, enable, end)
    return {"error": abs(modelled - reference), "transistors": reference, "model": modelled}


def model_card(params, name="oribrix_model"):
    unknown = sorted(set(params) - set(DEFAULTS))
    if unknown:
        raise MeasError(f"unknown model parameters: {', '.join(unknown)}")
    lines = [f".model {name} oribrix_va"]
    for key in DEFAULTS:
        value = params.get(key, DEFAULTS[key])
        if not np.isfinite(value):
            raise MeasError(f"model parameter {key} is not finite")
        lines.append(f"+ {key}={value:.10g}")
    return "\n".join(lines) + "\n"
