import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from oribrix_meas import MeasError, model_fit, raw, settle, top  # noqa: E402

FOLDER = ROOT / "build" / "model" / "seq"
OSDI = ROOT / "build" / "model" / "oribrix.osdi"
# range and code that each wake must apply, in the order of bench/seq_model.sp
WAKES = ((0, 32), (0, 57), (1, 32), (1, 57), (0, 9))
FINAL_BEFORE_SLEEP = top.FINAL_BEFORE_SLEEP
# the final legs must match the applied code far closer than one lsb of 0.1%
CODE_TOLERANCE = 2e-4


def run(command, log):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0:
        raise MeasError(f"{command[0]} failed, see {log}")
    return output


def simulate():
    if not OSDI.exists():
        raise MeasError(f"{OSDI} is missing, build it with openvaf from model/oribrix.va")
    FOLDER.mkdir(parents=True, exist_ok=True)

    # d_cosim needs a timescale, which the rtl leaves to its user
    timescale = FOLDER / "timescale.v"
    timescale.write_text("`timescale 1ns/1ps\n")
    run(["iverilog", "-g2012", "-o", str(FOLDER / "wake_seq.vvp"), str(timescale), str(ROOT / "rtl" / "wake_seq.sv")],
        FOLDER / "iverilog.log")

    (FOLDER / "seq_model.raw").unlink(missing_ok=True)
    output = run(["ngspice", "-b", "bench/seq_model.sp"], FOLDER / "seq_model.log")
    if "simulation(s) aborted" in output or "Timestep too small" in output:
        raise MeasError(f"ngspice stopped, see {FOLDER / 'seq_model.log'}")
    plots = [plot for plot in raw.read(FOLDER / "seq_model.raw") if plot.scale == "time"]
    if len(plots) != 1:
        raise MeasError(f"seq_model.raw: {len(plots)} transient plots, exactly one is needed")
    return {name: np.real(raw.vector(plots[0], name))
            for name in ("time", "v(wake)", "v(ready)", "i(vma)", "i(vmb)", "v(leg_a)", "v(leg_b)")}


def check(data):
    time = data["time"]
    rises = top.crossings(time, data["v(wake)"], rising=True)
    falls = top.crossings(time, data["v(wake)"], rising=False)
    readies = top.crossings(time, data["v(ready)"], rising=True)
    if len(rises) != len(WAKES) or len(falls) != len(WAKES):
        raise MeasError(f"{len(rises)} wakes found, {len(WAKES)} expected")

    failures = 0
    lines = []
    for number, (start, stop, (value_range, code)) in enumerate(zip(rises, falls, WAKES), 1):
        end = stop - FINAL_BEFORE_SLEEP
        ready = readies[(readies > start) & (readies < end)]
        if ready.size == 0:
            failures += 1
            lines.append(f"wake {number}: range {value_range}, code {code}, ready never rises, FAIL")
            continue

        # ready only once both legs stay within 0.1% of their final value
        settled = max(settle.settle_time(time, data[leg], start, end) for leg in ("i(vma)", "i(vmb)"))
        margin = ready[0] - start - settled

        # the legs carry the range and code latched at the rising wake
        final = [float(np.interp(end, time, data[name])) for name in ("i(vma)", "i(vmb)", "v(leg_a)", "v(leg_b)")]
        expected = model_fit.leg_currents(model_fit.DEFAULTS, 27.0, value_range, code, final[2], final[3])
        error = max(abs(final[leg] / float(expected[leg]) - 1) for leg in (0, 1))

        passed = margin >= 0 and error <= CODE_TOLERANCE
        failures += not passed
        lines.append(f"wake {number}: range {value_range}, code {code}, ready margin {1e6 * margin:.2f} us, "
                     f"legs off the code by {100 * error:.4f}%{'' if passed else ', FAIL'}")
    return failures, lines


def main():
    try:
        failures, lines = check(simulate())
    except MeasError as exc:
        print(f"seq_model: {exc}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
