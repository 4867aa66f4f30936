import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from oribrix_meas import MeasError, model_fit, raw, settle, span  # noqa: E402

RANGES = (0, 1)
FIT_CODES = (0, 1, 2, 4, 8, 16, 32)
FULL_STRAIN = 2.5e-4
GAUGE_R0 = 10e3

# every transistor sweep runs one fine grid out from 27 C, because steps twice as long need
# gmin stepping at the cold end. The fit takes every other point from 27 C and the checks
# the points between, with -40 and 125 C among them.
HOT = 27 + 98 / 13 * np.arange(14)
COLD = 27 - 67 / 9 * np.arange(10)
SWEEPS = (("hot", f"27 125 {98 / 13:.12g}", HOT.size), ("cold", f"27 -40 {-67 / 9:.12g}", COLD.size))
FIT_TEMPERATURES = np.concatenate((HOT[::2], COLD[2::2]))
CHECK_TEMPERATURES = np.concatenate((HOT[1::2], COLD[1::2]))

# agreement is judged at codes, gauge ends and strain that the fit did not use
CHECKS = ((9, 8.5e3, 0.0), (57, 11.5e3, FULL_STRAIN))
RECORD_SWEEP = ("-40 125 1", 166)
CODES = 64

# the wake is fitted in each range at code 57 and judged on a high-range wake that the fit did
# not use. The fit runs 10 us past enable, and the settling is taken over the whole 20 us window.
WAKE_FITS = ((0, 57, GAUGE_R0, 0.0), (1, 57, GAUGE_R0, 0.0))
WAKE_CHECK = (1, 9, 11.5e3, FULL_STRAIN)
ENABLE, EDGE = 1e-6, 5e-9
FIT_WINDOW, WINDOW = 10e-6, 20e-6

# the core currents, each from one device of a leaf. An extracted leaf renumbers its devices
# and may split one into several, so each is found by its model, drain and gate nets in the
# simulated netlist, and the pieces are summed with the sign of their drain
CORE_DEVICES = {
    "ptat": ("xdut.xptat", "ptat_core", "sg13_hv_nmos", "pg", "n1"),
    "ctat": ("xdut.xctat.xcore", "ctat_core", "sg13_hv_pmos", "vrc", "pc"),
    "hot": ("xdut.xsum", "sum_mirror", "sg13_hv_pmos", "h", "h"),
    "sum": ("xdut.xsum", "sum_mirror", "sg13_hv_nmos", "isum", "nc"),
}
SWEEP_VECTORS = {"leg_a": "i(vma)", "leg_b": "i(vmb)", "voltage_a": "v(leg_a)", "voltage_b": "v(leg_b)",
                 "vbe": "v(xdut.vbe)"}
LOGIC_VECTORS = ["v(xdut.en_h)", "v(xdut.range_h)"] + [f"v(xdut.t{bit})" for bit in range(6)]

CORE = """{title}
.include {header}
.include {netlist}
.include {root}/bench/gauge.spice
.include {root}/bench/drive.spice
.include {root}/spice/ctat_gen.spice
.include {root}/spice/oribrix_core.spice
.include {root}/bench/harness.spice
.param range_x={range}

{bits}
ven en_s 0 {enable}
vma LEG_A gauge_a 0
vmb LEG_B gauge_b 0
xgauge gauge_a gauge_b 0 gauge r0={r0:g} strain={strain:g}
{nodesets}
.control
{control}
.endc
.end
"""

MODEL = """{title}
.include {header}
.include {root}/bench/gauge.spice
.include {card}

vdd VDD 0 {{vdd}}
vddl VDDL 0 {{vddl}}
ven EN 0 {enable}
vlow RANGE_LOW 0 0
vhigh RANGE_HIGH 0 {{vddl}}
{bits}
{instances}
.control
{control}
.endc
.end
"""


def level(code, bit, vddl):
    return vddl * ((code >> bit) & 1)


def simulate(folder, name, text, times):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    started = time.monotonic()
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    times.append(f"{name} {time.monotonic() - started:.1f} s")
    if result.returncode != 0 or "simulation(s) aborted" in output or "Timestep too small" in output:
        raise MeasError(f"ngspice stopped in {deck.name}, see {name}.log")
    if "source stepping failed" in output:
        raise MeasError(f"ngspice found no operating point in {deck.name}, see {name}.log")
    if re.search(r"^Error", output, re.MULTILINE):
        raise MeasError(f"ngspice reported an error in {deck.name}, see {name}.log")


def plot_of(path, scale, points=None):
    plots = [plot for plot in raw.read(path) if plot.scale in (scale, f"v({scale})")]
    if len(plots) != 1:
        raise MeasError(f"{path.name}: {len(plots)} plots with scale {scale}, exactly one is needed")
    plot = plots[0]
    if points is not None and len(plot.vectors[plot.scale]) != points:
        raise MeasError(f"{path.name}: {len(plot.vectors[plot.scale])} points of {points}, the sweep stopped early")
    return plot


def values(plot, name, path):
    try:
        return np.real(raw.vector(plot, name))
    except MeasError as exc:
        raise MeasError(f"{path.name}: {exc}") from None


def core_probes(netlist):
    cells, devices = {}, None
    for line in Path(netlist).read_text().lower().splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            devices = cells.setdefault(words[1], [])
        elif words[:1] == [".ends"]:
            devices = None
        elif devices is not None and len(words) > 5 and words[0].startswith("x"):
            devices.append(words[:6])

    probes = {}
    for key, (path, leaf, model, drain, gate) in CORE_DEVICES.items():
        found = [(f"@n.{path}.{name}.n{model}[ids]", 1 if d == drain else -1)
                 for name, d, g, s, _, kind in cells.get(leaf, [])
                 if kind == model and g == gate and drain in (d, s)]
        if not found:
            raise MeasError(f"{netlist}: no {model} in {leaf} with drain {drain} and gate {gate} for the {key} current")
        probes[key] = found
    return probes


# operating points from code 0
# a cold operating point takes seconds of gmin stepping, so each code starts from the code 0
# solution at 27 C, with the driver and level shifter of every set bit copied from the enable's

def read_operating_point(path):
    if not path.exists():
        raise MeasError(f"{path.name} was not written")
    nodes = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^\.ic\s+v\((\S+)\)\s*=\s*(\S+)", line)
        if match:
            nodes[match.group(1)] = float(match.group(2))
    if not nodes:
        raise MeasError(f"{path.name} holds no node voltage")
    return nodes


def enable_twin(name, code):
    patterns = ((r"^xdut\.xls_t(\d)(\..+)$", "xdut.xls_en{}"), (r"^xdut\.t(\d)$", "xdut.en_h"),
                (r"^xdut\.t(\d)_b$", "xdut.en_hb"), (r"^xdt(\d)(\..+)$", "xden{}"),
                (r"^t(\d)_s$", "en_s"), (r"^t(\d)$", "en"))
    for pattern, twin in patterns:
        match = re.match(pattern, name)
        if match and (code >> int(match.group(1))) & 1:
            return twin.format(*match.groups()[1:])
    return name


def nodesets(nodes, code):
    if nodes is None:
        return ""
    lines = [f".nodeset v({name})={nodes.get(enable_twin(name, code), value):.9g}" for name, value in nodes.items()]
    return "\n".join(lines) + "\n"


# transistors

def core_deck(context, name, value_range, code, r0, strain, control, nodes=None, enable=None):
    bits = "\n".join(f"vt{bit} t{bit}_s 0 {level(code, bit, context['vddl']):g}" for bit in range(6))
    return CORE.format(title=f"model fit, {name}", header=context["header"], netlist=context["netlist"],
                       root=ROOT, range=value_range, bits=bits, enable=enable or f"{context['vddl']:g}",
                       r0=r0, strain=strain, nodesets=nodesets(nodes, code), control=control)


def sweep_control(context, name, conductance):
    devices = [vector for found in context["probes"].values() for vector, _ in found]
    vectors = list(SWEEP_VECTORS.values()) + LOGIC_VECTORS + devices
    lines = ["option temp=27", "save " + " ".join(vectors)]
    for half, command, _ in SWEEPS:
        lines += [f"dc temp {command}", f"write {name}_{half}.raw"]
    if conductance:
        lines += ["dc vma -0.2 0.2 0.1", f"write {name}_gout_a.raw",
                  "dc vmb -0.2 0.2 0.1", f"write {name}_gout_b.raw"]
    return "\n".join(lines)


def check_logic(plot, path, value_range, code, vdd):
    expected = {"v(xdut.en_h)": 1, "v(xdut.range_h)": value_range}
    expected.update({f"v(xdut.t{bit})": (code >> bit) & 1 for bit in range(6)})
    for name, high in expected.items():
        node = values(plot, name, path)
        if np.any(node < 0.9 * vdd) if high else np.any(node > 0.1 * vdd):
            raise MeasError(f"{path.name}: {name} is not at its {'high' if high else 'low'} level, "
                            "a level shifter latched the wrong state")


def read_sweeps(context, folder, name, value_range, code):
    parts = []
    for half, _, points in SWEEPS:
        path = folder / f"{name}_{half}.raw"
        plot = plot_of(path, span.SWEEP, points)
        check_logic(plot, path, value_range, code, context["vdd"])
        part = {"temperature": values(plot, span.SWEEP, path)}
        part.update({key: values(plot, vector, path) for key, vector in SWEEP_VECTORS.items()})
        part.update({key: sum(sign * values(plot, f"i({vector})", path) for vector, sign in found)
                     for key, found in context["probes"].items()})
        parts.append(part)

    # the hot half from 27 C up and the cold half from 27 C down, with 27 C once
    hot, cold = parts
    return {key: np.concatenate((hot[key], cold[key][1:])) for key in hot}


def conductance(folder, name):
    slopes = []
    for leg, meter, node in (("a", "i(vma)", "v(leg_a)"), ("b", "i(vmb)", "v(leg_b)")):
        path = folder / f"{name}_gout_{leg}.raw"
        plot = plot_of(path, "v-sweep", 5)
        slopes.append(model_fit.fit_conductance(values(plot, node, path), values(plot, meter, path)))
    return float(np.mean(slopes))


def transistors(context, folder, times):
    fits, checks, core, hot_end = {}, {}, None, None
    for value_range in RANGES:
        base = f"base_r{value_range}"
        simulate(folder, base, core_deck(context, base, value_range, 0, GAUGE_R0, 0.0,
                                         f"option temp=27\nop\nwrnodev {base}.ic"), times)
        nodes = read_operating_point(folder / f"{base}.ic")

        sweeps, gout = [], None
        for code in FIT_CODES:
            name = f"fit_r{value_range}_c{code}"
            control = sweep_control(context, name, code == 0)
            simulate(folder, name, core_deck(context, name, value_range, code, GAUGE_R0, 0.0, control, nodes),
                     times)
            data = read_sweeps(context, folder, name, value_range, code)
            if code == 0 and value_range == 0:
                hot_end = data["hot"][np.argmax(data["temperature"])]
            data.update(code=code, range=value_range, r0=GAUGE_R0, strain=0.0)
            data = model_fit.points_at(data, FIT_TEMPERATURES, name)
            sweeps.append(data)
            if code == 0:
                gout = conductance(folder, name)
                if value_range == 0:
                    core = data
        fits[value_range] = (sweeps, gout)

        checks[value_range] = []
        for code, r0, strain in CHECKS:
            name = f"check_r{value_range}_c{code}"
            control = sweep_control(context, name, False)
            simulate(folder, name, core_deck(context, name, value_range, code, r0, strain, control, nodes), times)
            data = read_sweeps(context, folder, name, value_range, code)
            data.update(code=code, range=value_range, r0=r0, strain=strain)
            checks[value_range].append(model_fit.points_at(data, CHECK_TEMPERATURES, name))
    return core, fits, checks, hot_end


def pulse(context):
    return f"pulse(0 {context['vddl']:g} {ENABLE * 1e6:g}u {EDGE * 1e9:g}n {EDGE * 1e9:g}n 1 2)"


def read_wake(path, leg_a, leg_b, window):
    plot = plot_of(path, "time")
    time_points = values(plot, "time", path)
    if time_points[-1] < (ENABLE + window) * (1 - 1e-9):
        raise MeasError(f"{path.name}: the transient ends at {time_points[-1]:g} s")
    return time_points, values(plot, leg_a, path), values(plot, leg_b, path)


def transistor_wake(context, folder, times, name, setting, window):
    value_range, code, r0, strain = setting
    control = f"save i(vma) i(vmb)\ntran 10n {(ENABLE + window) * 1e6:g}u\nwrite {name}.raw i(vma) i(vmb)"
    simulate(folder, name, core_deck(context, name, value_range, code, r0, strain, control,
                                     enable=pulse(context)), times)
    return read_wake(folder / f"{name}.raw", "i(vma)", "i(vmb)", window)


# the model, one instance for each setting of range, gauge and strain

def instance_key(value_range, r0, strain):
    return f"r{value_range}_g{r0:.0f}_{'full' if strain else 'zero'}"


def model_deck(context, card, title, control, settings, code=0, enable=None):
    lines = []
    for value_range, r0, strain in settings:
        key = instance_key(value_range, r0, strain)
        pin = "RANGE_HIGH" if value_range else "RANGE_LOW"
        lines += [f"n{key} VDD VDDL 0 EN {pin} T0 T1 T2 T3 T4 T5 la_{key} lb_{key} oribrix_model",
                  f"vma_{key} la_{key} ga_{key} 0", f"vmb_{key} lb_{key} gb_{key} 0",
                  f"xg_{key} ga_{key} gb_{key} 0 gauge r0={r0:g} strain={strain:g}"]
    bits = "\n".join(f"vt{bit} T{bit} 0 {level(code, bit, context['vddl']):g}" for bit in range(6))
    return MODEL.format(title=title, header=context["header"], root=ROOT, card=card,
                        enable=enable or f"{context['vddl']:g}", bits=bits, instances="\n".join(lines),
                        control=control)


def model_vectors(settings):
    return [f"{kind}({prefix}_{instance_key(*setting)})" for setting in settings
            for kind, prefix in (("i", "vma"), ("i", "vmb"), ("v", "la"), ("v", "lb"))]


def alter_code(code, vddl):
    return [f"alter vt{bit} dc={level(code, bit, vddl):g}" for bit in range(6)]


def model_compare(context, folder, card, times):
    settings = [(value_range, GAUGE_R0, 0.0) for value_range in RANGES]
    settings += [(value_range, r0, strain) for value_range in RANGES for _, r0, strain in CHECKS]
    codes = list(FIT_CODES) + [code for code, _, _ in CHECKS]
    vectors = model_vectors(settings)
    lines = ["option temp=27", "save " + " ".join(vectors)]
    for code in codes:
        lines += alter_code(code, context["vddl"])
        lines += [line for half, command, _ in SWEEPS
                  for line in (f"dc temp {command}", f"write model_c{code}_{half}.raw")]
    simulate(folder, "model_compare", model_deck(context, card, "oribrix model at the transistors' points",
                                                 "\n".join(lines), settings), times)

    results = {}
    for code in codes:
        parts = []
        for half, _, points in SWEEPS:
            path = folder / f"model_c{code}_{half}.raw"
            plot = plot_of(path, span.SWEEP, points)
            parts.append({name: values(plot, name, path) for name in [span.SWEEP] + vectors})
        hot, cold = parts
        result = {key: np.concatenate((hot[key], cold[key][1:])) for key in hot}
        result["temperature"] = result.pop(span.SWEEP)
        results[code] = result
    return results


def model_record(context, folder, card, times):
    command, points = RECORD_SWEEP
    settings = [(value_range, GAUGE_R0, strain) for value_range in RANGES for strain in (0.0, FULL_STRAIN)]
    lines = ["set appendwrite", "save " + " ".join(model_vectors(settings))]
    for code in range(CODES):
        lines += alter_code(code, context["vddl"]) + [f"dc temp {command}", "write record.raw"]
    (folder / "record.raw").unlink(missing_ok=True)
    simulate(folder, "model_record", model_deck(context, card, "oribrix model, full record", "\n".join(lines),
                                                settings), times)

    path = folder / "record.raw"
    plots = [plot for plot in raw.read(path) if plot.scale == span.SWEEP]
    if len(plots) != CODES:
        raise MeasError(f"{path.name}: {len(plots)} temperature sweeps, one for each of the {CODES} codes is needed")
    worst = 0.0
    for code, plot in enumerate(plots):
        if len(plot.vectors[span.SWEEP]) != points:
            raise MeasError(f"{path.name}: code {code} has {len(plot.vectors[span.SWEEP])} points of {points}")
        temperature = values(plot, span.SWEEP, path)
        for value_range in RANGES:
            zero, full = (values(plot, f"v(lb_{key})", path) - values(plot, f"v(la_{key})", path)
                          for key in (instance_key(value_range, GAUGE_R0, 0.0),
                                      instance_key(value_range, GAUGE_R0, FULL_STRAIN)))
            worst = max(worst, span.span_error(temperature, zero, full)["span_error_max_pct"])
    return worst


def model_wake(context, folder, card, times, setting):
    value_range, code, r0, strain = setting
    settings = [(value_range, r0, strain)]
    control = f"tran 10n {(ENABLE + WINDOW) * 1e6:g}u\nwrite model_wake.raw " + " ".join(model_vectors(settings))
    simulate(folder, "model_wake", model_deck(context, card, "oribrix model wake", control, settings, code,
                                              pulse(context)), times)
    key = instance_key(*settings[0])
    return read_wake(folder / "model_wake.raw", f"i(vma_{key})", f"i(vmb_{key})", WINDOW)


# comparison

def model_points(model, sweep):
    result = model_fit.points_at(model[sweep["code"]], sweep["temperature"], f"model at code {sweep['code']}")
    return result, instance_key(sweep["range"], sweep["r0"], sweep["strain"])


def agreement(model, sweeps):
    pairs = []
    for sweep in sweeps:
        result, key = model_points(model, sweep)
        pairs += [(result[f"i(vma_{key})"], sweep["leg_a"]), (result[f"i(vmb_{key})"], sweep["leg_b"])]
    return model_fit.leg_error_pct(pairs)


def twin(model, params, sweeps):
    # the compiled model and the fit's own equations must agree, or the card fits other equations
    for sweep in sweeps:
        result, key = model_points(model, sweep)
        twin_a, twin_b = model_fit.leg_currents(params, result["temperature"], sweep["range"], sweep["code"],
                                                result[f"v(la_{key})"], result[f"v(lb_{key})"])
        difference = max(model_fit.worst_error_pct(twin_a, result[f"i(vma_{key})"]),
                         model_fit.worst_error_pct(twin_b, result[f"i(vmb_{key})"]))
        if difference > 1e-3:
            raise MeasError(f"range {sweep['range']}, code {sweep['code']}: the compiled model and the fit's "
                            f"equations differ by {difference:.3g}%")


def fit(core, fits, wakes, temperature):
    params = model_fit.fit_static(core, fits)

    # the dac's own wake is leg B less its share that follows leg A
    rms = {}
    enable, end = ENABLE + EDGE / 2, ENABLE + FIT_WINDOW
    for (value_range, *_), (time_points, leg_a, leg_b) in zip(WAKE_FITS, wakes):
        name = model_fit.range_name(value_range)
        ratio = params[f"ratio_{name}"] * (1 + params[f"ratio_tc1_{name}"] * (temperature - model_fit.TNOM_C))
        leg = model_fit.fit_wake(time_points, leg_a, enable, end)

        # the dac line is held to its share of leg B's band
        dac_line = leg_b - ratio * leg_a
        band = settle.BAND * np.interp(end, time_points, leg_b) / np.interp(end, time_points, dac_line)
        dac = model_fit.fit_wake(time_points, dac_line, enable, end, band)
        params.update(model_fit.wake_params("leg", value_range, leg))
        params.update(model_fit.wake_params("dac", value_range, dac))
        rms[f"wake_rms_leg_{name}_pct"] = 100 * leg["rms"]
        rms[f"wake_rms_dac_{name}_pct"] = 100 * dac["rms"]
    return params, rms


def main():
    started = time.monotonic()
    try:
        context = {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
                   "vdd": float(os.environ["SIGNOFF_VDD"]), "vddl": float(os.environ["SIGNOFF_VDDL"])}
        temperature = float(os.environ["SIGNOFF_TEMP"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    except (KeyError, ValueError) as exc:
        print(f"model: SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD, SIGNOFF_VDDL, SIGNOFF_TEMP and SIGNOFF_DIR "
              f"must be set ({exc})", file=sys.stderr)
        return 1

    times = []
    try:
        model_fit.fit_gap(FIT_TEMPERATURES, CHECK_TEMPERATURES)
        context["probes"] = core_probes(context["netlist"])
        core, fits, checks, hot_end = transistors(context, folder, times)
        wakes = [transistor_wake(context, folder, times, f"wake_fit_r{setting[0]}", setting, FIT_WINDOW)
                 for setting in WAKE_FITS]
        params, rms = fit(core, fits, wakes, temperature)
        card = folder / "oribrix_fit.mod"
        card.write_text(model_fit.model_card(params))

        model = model_compare(context, folder, card, times)
        fitted = [sweep for value_range in RANGES for sweep in fits[value_range][0]]
        unused = [sweep for value_range in RANGES for sweep in checks[value_range]]
        twin(model, params, fitted + unused)
        settling = model_fit.settle_error(transistor_wake(context, folder, times, "wake_check", WAKE_CHECK, WINDOW),
                                          model_wake(context, folder, card, times, WAKE_CHECK),
                                          ENABLE + EDGE / 2, ENABLE + WINDOW)
        figures = {
            "leg_error_pct": agreement(model, unused),
            "fit_error_pct": agreement(model, fitted),
            "span_error_max_pct": model_record(context, folder, card, times),
            "settle_error_us": 1e6 * settling["error"],
            "settle_transistors_us": 1e6 * settling["transistors"],
            "settle_model_us": 1e6 * settling["model"],
            "ihot_hot_na": 1e9 * hot_end,
        }
        figures.update(rms)
    except MeasError as exc:
        print(f"model: {exc}", file=sys.stderr)
        return 1
    finally:
        (folder / "times.txt").write_text("\n".join(times) + "\n")

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"run_time_s = {time.monotonic() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
