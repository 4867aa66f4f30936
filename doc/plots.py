import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from oribrix_meas import MeasError, dnl, raw, span  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
RANGES = {0: "25 uA range", 1: "100 uA range"}
GAUGE_R0 = 8500.0
GAUGE_K1 = 900e-6


def plot(name, vector):
    plots = [entry for entry in raw.read(name) if vector in entry.vectors]
    if len(plots) != 1:
        raise MeasError(f"{name}: {len(plots)} plots hold {vector}, exactly one is needed")
    return plots[0]


def needed(folder, name):
    path = folder / name
    if not path.is_file():
        raise MeasError(f"{path} is missing")
    return path


def figure(size=(6.4, 3.6)):
    fig, axes = plt.subplots(figsize=size, dpi=100)
    axes.grid(True, color="0.85")
    return fig, axes


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    print(f"wrote {path}")


# leg current against temperature, from the span bench at zero strain
def leg_current(run, out, corners):
    fig, axes = figure()
    for corner in corners:
        for value, style in ((0, "-"), (1, "--")):
            folder = run / "oribrix" / "spec" / "span" / f"{corner}_r0_{GAUGE_R0}_range_{value}"
            entry = plot(needed(folder, "zero.raw"), "v(leg_a)")
            temperature = np.real(entry.vectors[span.SWEEP])
            current = np.real(entry.vectors["v(leg_a)"]) / (GAUGE_R0 * (1 + GAUGE_K1 * (temperature - 27)))
            nominal = 25e-6 if value == 0 else 100e-6
            axes.plot(temperature, 100 * (current / nominal - 1), style, color=COLOURS[corner],
                      label=f"{corner}, {RANGES[value]}")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("leg A against nominal (%)")
    axes.legend(fontsize=7, ncol=2)
    save(fig, out / "leg_current.png")


def span_curve(folder):
    temperature, zero = span.bridge_output(needed(folder, "zero.raw"), "v(leg_a)", "v(leg_b)")
    _, full = span.bridge_output(needed(folder, "full.raw"), "v(leg_a)", "v(leg_b)")
    order = np.argsort(temperature)
    temperature, output = temperature[order], (full - zero)[order]
    reference = np.interp(27, temperature, output)
    return temperature, 100 * (output / reference - 1)


# span error against temperature, nominal at each corner and the mismatch samples at tt
def span_error(run, out, corners):
    fig, axes = figure()
    folders = sorted((run / "oribrix" / "spec" / "span").glob(f"tt_r0_{GAUGE_R0}_range_0_sample_*"))
    if not folders:
        raise MeasError("no span mismatch samples at tt")
    for index, folder in enumerate(folders):
        axes.plot(*span_curve(folder), color="0.7", linewidth=0.8,
                  label="tt, mismatch samples" if index == 0 else None)
    for corner in corners:
        folder = run / "oribrix" / "spec" / "span" / f"{corner}_r0_{GAUGE_R0}_range_0"
        axes.plot(*span_curve(folder), color=COLOURS[corner], label=corner)
    axes.axhline(2.5, color="k", linewidth=0.8, linestyle=":")
    axes.axhline(-2.5, color="k", linewidth=0.8, linestyle=":")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("span error against 27 C (%)")
    axes.legend(fontsize=7)
    save(fig, out / "span_error.png")


# dnl against code, every mismatch sample of the extracted array alone at tt
def dnl_plot(run, out, corners):
    fig, axes = figure()
    folders = sorted((run / "trim_dac" / "spec" / "dnl").glob("tt_range_0_sample_*"))
    if not folders:
        raise MeasError("no dnl samples of the extracted array at tt")
    for folder in folders:
        _, current, _ = dnl.from_transient(needed(folder, "dnl.raw"), leg_a=None)
        lsb = (current[-1] - current[0]) / (dnl.CODES - 1)
        axes.plot(np.arange(1, dnl.CODES), np.diff(current) / lsb - 1, ".-", linewidth=0.6, markersize=2)
    axes.set_xlabel("code")
    axes.set_ylabel("DNL (LSB)")
    save(fig, out / "dnl.png")


# wake transient at code 57, both ranges at tt
def wake(run, out, corners):
    fig, axes = figure()
    for value, style in ((0, "-"), (1, "--")):
        folder = run / "oribrix" / "spec" / "wake" / f"tt_range_{value}"
        entry = plot(needed(folder, "wake_57.raw"), "i(vma)")
        time = np.real(entry.vectors["time"])
        for leg, colour in (("i(vma)", "tab:blue"), ("i(vmb)", "tab:orange")):
            current = np.real(entry.vectors[leg])
            axes.plot(1e6 * (time - 2e-6), current / current[-1], style, color=colour,
                      label=f"{'leg A' if leg == 'i(vma)' else 'leg B'}, {RANGES[value]}")
    axes.set_xlim(-0.5, 8)
    axes.set_xlabel("time after enable (us)")
    axes.set_ylabel("current against final")
    axes.legend(fontsize=7)
    save(fig, out / "wake.png")


# leg current against leg voltage, high range
def compliance(run, out, corners):
    fig, axes = figure()
    for corner in corners:
        entry = plot(needed(run / "oribrix" / "spec" / "compliance" / corner, "compliance.raw"), "i(vma)")
        voltage = np.real(entry.vectors[entry.scale])
        for leg, style in (("i(vma)", "-"), ("i(vmb)", "--")):
            current = np.real(entry.vectors[leg])
            axes.plot(voltage, 100 * (current / current[0] - 1), style, color=COLOURS[corner],
                      label=f"{corner}, {'leg A' if leg == 'i(vma)' else 'leg B'}")
    axes.set_xlabel("leg voltage (V)")
    axes.set_ylabel("change against 0 V (%)")
    axes.legend(fontsize=7, ncol=2)
    save(fig, out / "compliance.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet curves from the folders of a signoff run")
    parser.add_argument("run", help="folder that holds oribrix/ and trim_dac/ of a signoff run, such as build/signoff")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder for the pictures")
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners to draw, comma separated")
    args = parser.parse_args(argv)
    corners = tuple(args.corners.split(","))
    run, out = Path(args.run), Path(args.out)
    try:
        for make in (leg_current, span_error, dnl_plot, wake, compliance):
            make(run, out, corners)
    except MeasError as exc:
        print(f"plots: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
