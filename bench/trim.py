import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from oribrix_meas import MeasError, dnl, imbalance, raw, span  # noqa: E402

DELTAS = {"pos": 0.024, "neg": -0.024}
LOW_C, HIGH_C = -40.0, 125.0
SEARCH_SEQUENCE = dnl.SEQUENCE[:dnl.SEQUENCE.index(63) + 1]
LOGIC = [f"v(xdut.t{bit})" for bit in range(6)]

PREAMBLE = """.include {header}
.include {netlist}
.include {root}/bench/gauge.spice
.include {root}/bench/drive.spice
.include {root}/spice/ctat_gen.spice
.include {root}/spice/oribrix_core.spice
.include {root}/bench/harness.spice
.include {root}/bench/code_weights.spice
.param range_x={range} delta_x=0

ven en_s 0 {{vddl}}
vma LEG_A gauge_a 0
vmb LEG_B gauge_b 0
xgauge gauge_a gauge_b 0 gauge r0=10k delta={{delta_x}}
"""

WEIGHTS = """trim dac bit weights at 27 C
{preamble}
.control
option temp=27
save i(vma) i(vmb)
* static codes in a transient, because a dc sweep can flip the level shifters' latches;
* the search needs only the bit weights, so the staircase stops at code 63
tran 10n {stop:g}u 0 250n
write weights.raw i(vma) i(vmb)
wrnodev weights.ic
.endc
.end
"""

SWEEPS = """trimmed imbalance over temperature
{preamble}
.include nodes.spice
.control
* each sweep starts at 27 C from the weights run's last solution, given as nodesets, which
* spares it the gmin stepping of an operating point found from nothing, and steps outward
alterparam code_x = {code_pos}
alterparam delta_x = {positive}
reset
save v(gauge_a) v(gauge_b) {logic}
dc temp 27 125 7
write trim_pos_hot.raw v(gauge_a) v(gauge_b) {logic}
dc temp 27 -40 -6.7
write trim_pos_cold.raw v(gauge_a) v(gauge_b) {logic}

alterparam code_x = {code_neg}
alterparam delta_x = {negative}
reset
save v(gauge_a) v(gauge_b) {logic}
dc temp 27 125 7
write trim_neg_hot.raw v(gauge_a) v(gauge_b) {logic}
dc temp 27 -40 -6.7
write trim_neg_cold.raw v(gauge_a) v(gauge_b) {logic}
.endc
.end
"""


def simulate(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or "simulation(s) aborted" in log:
        raise MeasError(f"ngspice stopped in {deck.name}, see {name}.log")
    if "source stepping failed" in log:
        raise MeasError(f"ngspice found no operating point in {deck.name}, see {name}.log")


def nodesets(folder):
    path = folder / "weights.ic"
    if not path.exists():
        raise MeasError(f"{path.name} was not written")
    lines = [line.replace(".ic ", ".nodeset ", 1) for line in path.read_text().splitlines()
             if line.startswith(".ic ")]
    if not lines:
        raise MeasError(f"{path.name} holds no node voltage")
    (folder / "nodes.spice").write_text("\n".join(lines) + "\n")


def sweep(folder, name, code, vdd):
    # the hot sweep from 27 C up and the cold one from 27 C down, with 27 C once
    parts = []
    for half in ("hot", "cold"):
        plots = [plot for plot in raw.read(folder / f"trim_{name}_{half}.raw") if plot.scale == span.SWEEP]
        if len(plots) != 1:
            raise MeasError(f"trim_{name}_{half}.raw: {len(plots)} temperature sweeps, exactly one is needed")

        # a level shifter latched against its input would trim with another code
        for bit, vector in enumerate(LOGIC):
            level = np.real(raw.vector(plots[0], vector))
            if np.any(level < 0.9 * vdd) if (code >> bit) & 1 else np.any(level > 0.1 * vdd):
                raise MeasError(f"trim_{name}_{half}.raw: trim bit {bit} is not at the level of code {code}")
        parts.append([np.real(raw.vector(plots[0], vector)) for vector in (span.SWEEP, "v(gauge_a)", "v(gauge_b)")])
    hot, cold = parts
    temperature, leg_a, leg_b = (np.concatenate((h, c[1:])) for h, c in zip(hot, cold))
    if temperature.min() > LOW_C + 1e-6 or temperature.max() < HIGH_C - 1e-6:
        raise MeasError(f"trim_{name}: the sweeps cover {temperature.min():g} to {temperature.max():g} C, "
                        f"not {LOW_C:g} to {HIGH_C:g} C")
    return imbalance.imbalance_drift(temperature, leg_a, leg_b)


def best_code(current, leg_a, delta):
    # the gauge element on leg b is 1 + delta times the one on leg a
    return int(np.argmin(np.abs(current * (1 + delta) - leg_a)))


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    value_range = int(float(os.environ["SIGNOFF_RANGE"]))
    vdd = float(os.environ["SIGNOFF_VDD"])
    preamble = PREAMBLE.format(header=header, netlist=netlist, root=ROOT, range=value_range)
    try:
        stop = dnl.START + dnl.STEP * len(SEARCH_SEQUENCE)
        simulate(folder, "weights", WEIGHTS.format(preamble=preamble, stop=stop * 1e6))
        _, current, leg_a = dnl.from_transient(folder / "weights.raw", sequence=SEARCH_SEQUENCE)
        codes = {name: best_code(current, leg_a, delta) for name, delta in DELTAS.items()}
        nodesets(folder)
        simulate(folder, "sweeps", SWEEPS.format(preamble=preamble, code_pos=codes["pos"], code_neg=codes["neg"],
                                                 positive=DELTAS["pos"], negative=DELTAS["neg"],
                                                 logic=" ".join(LOGIC)))
        each = [sweep(folder, name, codes[name], vdd) for name in DELTAS]
        figures = {key: max(result[key] for result in each) for key in each[0]}
    except MeasError as exc:
        print(f"trim: {exc}", file=sys.stderr)
        return 1

    for name, code in codes.items():
        print(f"code_{name} = {code}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
