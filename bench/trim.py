import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DELTAS = {"pos": 0.024, "neg": -0.024}

DECK = """trim search and trimmed imbalance
.include {header}
.include {netlist}
.include {root}/bench/gauge.spice
.include {root}/bench/drive.spice
.include {root}/spice/ctat_gen.spice
.include {root}/spice/oribrix_core.spice
.include {root}/bench/harness.spice
.include {root}/bench/code_staircase.spice
.param range_x={range} delta_x=0

ven en_s 0 {{vddl}}
vma LEG_A gauge_a 0
vmb LEG_B gauge_b 0
xgauge gauge_a gauge_b 0 gauge r0=10k delta={{delta_x}}

.control
option temp=27
let best_pos = 0
let best_neg = 0
save i(vma) i(vmb)
* every code in one transient, because a dc sweep flips the level shifters' latches at each code
* the legs are current sources, so their currents step at once whatever the gauge's capacitance
tran 50n 13.8u
let leg_b_all = i(vmb)
let leg_a_all = i(vma)
linearize leg_b_all leg_a_all
let least_pos = 1
let least_neg = 1
let k = 0
while k < 64
  let index = 23 + 4 * k
  let error_pos = abs(leg_b_all[index] * (1 + {positive}) - leg_a_all[index])
  let error_neg = abs(leg_b_all[index] * (1 + {negative}) - leg_a_all[index])
  if error_pos < least_pos
    let least_pos = error_pos
    let const.best_pos = k
  end
  if error_neg < least_neg
    let least_neg = error_neg
    let const.best_neg = k
  end
  let k = k + 1
end
let code_pos = const.best_pos
let code_neg = const.best_neg
print code_pos code_neg

alterparam code_x = $&const.best_pos
alterparam delta_x = {positive}
reset
save v(gauge_a) v(gauge_b)
dc temp -40 125 15
write trim_pos.raw v(gauge_a) v(gauge_b)

alterparam code_x = $&const.best_neg
alterparam delta_x = {negative}
reset
save v(gauge_a) v(gauge_b)
dc temp -40 125 15
write trim_neg.raw v(gauge_a) v(gauge_b)
.endc
.end
"""


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    value_range = int(float(os.environ["SIGNOFF_RANGE"]))
    deck = folder / "trim.sp"
    deck.write_text(DECK.format(header=header, netlist=netlist, root=ROOT, range=value_range,
                                positive=DELTAS["pos"], negative=DELTAS["neg"]))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            capture_output=True, text=True, timeout=1500)
    log = result.stdout + result.stderr
    (folder / "trim.log").write_text(log)
    raws = [folder / f"trim_{name}.raw" for name in DELTAS]
    codes = {name: re.search(rf"^code_{name}\s*=\s*(\S+)", log, re.MULTILINE) for name in DELTAS}
    if result.returncode != 0 or None in codes.values() or not all(path.exists() for path in raws):
        print("trim: ngspice failed, see trim.log", file=sys.stderr)
        return 1
    for name, match in codes.items():
        print(f"code_{name} = {int(float(match[1]))}")

    measure = subprocess.run(
        [sys.executable, "-m", "oribrix_meas", "imbalance", *map(str, raws), "--a", "v(gauge_a)", "--b", "v(gauge_b)"],
        cwd=ROOT, capture_output=True, text=True)
    sys.stdout.write(measure.stdout)
    sys.stderr.write(measure.stderr)
    return measure.returncode


if __name__ == "__main__":
    sys.exit(main())
