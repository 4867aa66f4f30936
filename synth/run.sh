#!/usr/bin/env bash
set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
out="$root/build/synth"
kit_spice="${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

for tool in yosys python3; do
  command -v "$tool" >/dev/null || { echo "error: $tool not found" >&2; exit 1; }
done
[[ -f "$kit_spice" ]] || { echo "error: $kit_spice not found" >&2; exit 1; }

# abc hangs under a dumb terminal or a long TMPDIR
export TERM=xterm
export TMPDIR=/tmp

mkdir -p "$out"
rm -f "$out/wake_seq.v" "$out/wake_seq.json" "$out/wake_seq.spice"

cd "$root"
if ! yosys -q -l "$out/yosys.log" -c synth/wake_seq.tcl >/dev/null; then
  echo "error: yosys failed, see $out/yosys.log" >&2
  exit 1
fi
python3 synth/spice_netlist.py "$out/wake_seq.json" "$kit_spice" "$out/wake_seq.spice"

echo "wrote build/synth/wake_seq.v and build/synth/wake_seq.spice"
