import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DELTAS = {"pos": 0.024, "neg": -0.024}

DECK = """trim search and trimmed imbalance, delta {delta}
.include {header}
.include {netlist}
.include {root}/bench/gauge.spice
.include {root}/bench/drive.spice
.include {root}/spice/ctat_gen.spice
.include {root}/spice/oribrix_core.spice
.include {root}/bench/harness.spice
.include {root}/bench/code_staircase.spice
.param range_x={range}

ven en_s 0 {{vddl}}
xgauge LEG_A LEG_B 0 gauge r0=10k delta={delta}

.control
option temp=27
save v(leg_a) v(leg_b)
* every code in one transient; a dc sweep would flip the level shifters' latches at each code
tran 50n 38.5u
let leg_b_all = v(leg_b)
let leg_a_all = v(leg_a)
linearize leg_b_all leg_a_all
let best = 0
let least = 1
let k = 0
while k < 64
  let index = 129 + 10 * k
  let error = abs(leg_b_all[index] - leg_a_all[index])
  if error < least
    let least = error
    let best = k
  end
  let k = k + 1
end
let code = best
print code

alterparam code_x = $&best
reset
save v(leg_a) v(leg_b)
dc temp -40 125 15
write trim_{name}.raw v(leg_a) v(leg_b)
.endc
.end
"""


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    value_range = int(float(os.environ.get("SIGNOFF_RANGE", "0")))
    raws = []
    for name, delta in DELTAS.items():
        deck = folder / f"trim_{name}.sp"
        deck.write_text(DECK.format(delta=delta, header=header, netlist=netlist,
                                    root=ROOT, range=value_range, name=name))
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                capture_output=True, text=True, timeout=1500)
        log = result.stdout + result.stderr
        (folder / f"trim_{name}.log").write_text(log)
        code = re.search(r"^code\s*=\s*(\S+)", log, re.MULTILINE)
        raw = folder / f"trim_{name}.raw"
        if result.returncode != 0 or code is None or not raw.exists():
            print(f"trim: ngspice failed for delta {delta}, see trim_{name}.log", file=sys.stderr)
            return 1
        print(f"code_{name} = {int(float(code[1]))}")
        raws.append(str(raw))

    measure = subprocess.run([sys.executable, "-m", "oribrix_meas", "imbalance", *raws],
                             cwd=ROOT, capture_output=True, text=True)
    sys.stdout.write(measure.stdout)
    sys.stderr.write(measure.stderr)
    return measure.returncode


if __name__ == "__main__":
    sys.exit(main())
