import argparse
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from oribrix_meas import MeasError, dnl, imbalance, model_fit, raw, span  # noqa: E402

OSDI = ROOT / "build" / "model" / "oribrix.osdi"
RANGES = (0, 1)
CODES = 64
RESISTANCES = (8.5e3, 9.0e3, 9.5e3, 10.0e3, 10.5e3, 11.0e3, 11.5e3)
MISMATCHES = tuple(np.round(np.arange(-2.4, 2.41, 0.4), 1))
FULL_STRAIN = 2.5e-4
SWEEP = ("-40 125 1", 166)
VDD, VDDL = 3.3, 1.2
SOURCE = ("Every figure here comes from the Verilog-A model (model/oribrix.va) with {parameters}. "
          "The model carries no mismatch and no layout effect. These records show the mean behaviour of the "
          "schematic, and mismatch and the drawn array are judged on transistors.")

DECK = """oribrix model records
.include {root}/bench/gauge.spice
{card}
vdd VDD 0 {vdd}
vddl VDDL 0 {vddl}
ven EN 0 {vddl}
vlow RANGE_LOW 0 0
vhigh RANGE_HIGH 0 {vddl}
{bits}
{instances}
.control
set num_threads=1
pre_osdi {osdi}
{control}
.endc
.end
"""


def instances():
    # one instance a gauge: resistance and strain for the span, mismatch for the trim
    lines = []
    keys = []
    for value_range in RANGES:
        pin = "RANGE_HIGH" if value_range else "RANGE_LOW"
        gauges = [(f"s{index}_{strain_name}", f"r0={resistance:g} strain={strain:g}")
                  for index, resistance in enumerate(RESISTANCES)
                  for strain_name, strain in (("zero", 0.0), ("full", FULL_STRAIN))]
        gauges += [(f"d{index}", f"r0=10k delta={mismatch / 100:g}") for index, mismatch in enumerate(MISMATCHES)]
        for name, options in gauges:
            key = f"r{value_range}_{name}"
            keys.append(key)
            lines += [f"n{key} VDD VDDL 0 EN {pin} T0 T1 T2 T3 T4 T5 la_{key} lb_{key} oribrix_model",
                      f"vma_{key} la_{key} ga_{key} 0",
                      f"vmb_{key} lb_{key} gb_{key} 0",
                      f"xg_{key} ga_{key} gb_{key} 0 gauge {options}"]
    return "\n".join(lines), keys


def simulate(folder, card_text):
    text, keys = instances()
    vectors = " ".join(f"i(vma_{key}) i(vmb_{key}) v(la_{key}) v(lb_{key})" for key in keys)
    command, _ = SWEEP
    control = ["set appendwrite", f"save {vectors}"]
    for code in range(CODES):
        control += [f"alter vt{bit} dc={VDDL * ((code >> bit) & 1):g}" for bit in range(6)]
        control += [f"dc temp {command}", "write records.raw"]
    deck = folder / "records.sp"
    deck.write_text(DECK.format(root=ROOT, card=card_text, vdd=VDD, vddl=VDDL, osdi=OSDI,
                                bits="\n".join(f"vt{bit} T{bit} 0 0" for bit in range(6)),
                                instances=text, control="\n".join(control)))
    (folder / "records.raw").unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / "records.log").write_text(output)
    if result.returncode != 0 or "simulation(s) aborted" in output or "Error" in output:
        raise MeasError(f"ngspice stopped in {deck}, see records.log")

    plots = [plot for plot in raw.read(folder / "records.raw") if plot.scale == span.SWEEP]
    if len(plots) != CODES:
        raise MeasError(f"records.raw holds {len(plots)} temperature sweeps, one for each of the {CODES} codes "
                        "is needed")
    _, points = SWEEP
    for code, plot in enumerate(plots):
        if len(plot.vectors[span.SWEEP]) != points:
            raise MeasError(f"records.raw: code {code} has {len(plot.vectors[span.SWEEP])} points of {points}")
    return plots


def column(plot, name):
    return np.real(raw.vector(plot, name))


def linearity(plots, temperature):
    rows = []
    for value_range in RANGES:
        key = f"r{value_range}_s{RESISTANCES.index(10.0e3)}_zero"
        leg_b = np.array([column(plot, f"i(vmb_{key})") for plot in plots])
        leg_a = np.array([column(plot, f"i(vma_{key})") for plot in plots])
        for index, point in enumerate(temperature):
            figures = dnl.dnl(np.arange(CODES), leg_b[:, index], leg_a[:, index])
            rows.append({"range": value_range, "temperature_c": point, **figures})
    return rows


def span_record(plots, temperature):
    rows = []
    for value_range in RANGES:
        for index, resistance in enumerate(RESISTANCES):
            key = f"r{value_range}_s{index}"
            errors = []
            for plot in plots:
                zero = column(plot, f"v(lb_{key}_zero)") - column(plot, f"v(la_{key}_zero)")
                full = column(plot, f"v(lb_{key}_full)") - column(plot, f"v(la_{key}_full)")
                errors.append(span.span_error(temperature, zero, full)["span_error_max_pct"])
            rows.append({"range": value_range, "r0_ohm": resistance, "span_error_code32_pct": errors[32],
                         "span_error_worst_pct": max(errors), "worst_code": int(np.argmax(errors))})
    return rows


def trim_record(plots, temperature):
    rows = []
    reference = int(np.flatnonzero(np.abs(temperature - span.REFERENCE_C) < 1e-6)[0])
    for value_range in RANGES:
        for index, mismatch in enumerate(MISMATCHES):
            key = f"r{value_range}_d{index}"
            voltage_a = [column(plot, f"v(la_{key})") for plot in plots]
            voltage_b = [column(plot, f"v(lb_{key})") for plot in plots]

            # the code that balances the bridge best at 27 C, as the trim search picks it
            code = int(np.argmin([abs(b[reference] - a[reference]) for a, b in zip(voltage_a, voltage_b)]))
            figures = imbalance.imbalance_drift(temperature, voltage_a[code], voltage_b[code])
            rows.append({"range": value_range, "mismatch_pct": mismatch, "code": code, **figures})
    return rows


def write_table(path, rows):
    keys = list(rows[0])
    lines = [",".join(keys)]
    for row in rows:
        lines.append(",".join(f"{row[key]:.6g}" if isinstance(row[key], float) else str(row[key]) for key in keys))
    path.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(prog="python3 bench/records.py",
                                     description="records too long for CI, from the Verilog-A model")
    parser.add_argument("--card", type=Path, help="fitted .model card (oribrix_fit.mod of the model bench); "
                                                  "the model's defaults without it")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "records")
    args = parser.parse_args()
    started = time.monotonic()

    try:
        if not OSDI.exists():
            raise MeasError(f"{OSDI} is missing, build it with openvaf from model/oribrix.va")
        if args.card:
            if not args.card.exists():
                raise MeasError(f"{args.card} is missing")
            card_text = args.card.read_text()
            parameters = f"the parameters of {args.card}"
        else:
            card_text = model_fit.model_card({})
            parameters = "its default parameters, the fit of the typical corner"
        args.out.mkdir(parents=True, exist_ok=True)

        plots = simulate(args.out, card_text)
        temperature = column(plots[0], span.SWEEP)
        tables = {"linearity": linearity(plots, temperature), "span": span_record(plots, temperature),
                  "trim": trim_record(plots, temperature)}
    except MeasError as exc:
        print(f"records: {exc}", file=sys.stderr)
        return 1

    for name, rows in tables.items():
        write_table(args.out / f"{name}.csv", rows)
    source = SOURCE.format(parameters=parameters)
    summary = {
        "dnl_max_lsb": max(row["dnl_max_lsb"] for row in tables["linearity"]),
        "min_step_lsb": min(row["min_step_lsb"] for row in tables["linearity"]),
        "lsb_min_pct": min(row["lsb_pct"] for row in tables["linearity"]),
        "lsb_max_pct": max(row["lsb_pct"] for row in tables["linearity"]),
        "reach_low_pct": max(row["reach_low_pct"] for row in tables["linearity"]),
        "reach_high_pct": min(row["reach_high_pct"] for row in tables["linearity"]),
        "span_error_max_pct": max(row["span_error_worst_pct"] for row in tables["span"]),
        "imbalance_drift_pct": max(row["imbalance_drift_pct"] for row in tables["trim"]),
        "trim_residual_pct": max(row["trim_residual_pct"] for row in tables["trim"]),
    }
    lines = [source, "",
             "Linearity: every code at every 1 C step from -40 to 125 C, both ranges, 10 kOhm gauge.",
             "Span: every code, 1 C steps, both ranges, gauge of 8.5 to 11.5 kOhm in 0.5 kOhm steps.",
             "Trim: code searched at 27 C for each gauge mismatch of -2.4 to +2.4% in 0.4% steps, "
             "then the imbalance over temperature.", ""]
    lines += [f"{name} = {value:.6g}" for name, value in summary.items()]
    lines += ["", f"run time {time.monotonic() - started:.1f} s"]
    (args.out / "summary.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
