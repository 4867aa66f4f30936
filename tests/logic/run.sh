#!/usr/bin/env bash
set -euo pipefail

usage() {
  echo "usage: $0 bench|reset" >&2
  exit 2
}

[[ $# -eq 1 ]] || usage
mode="$1"
case "$mode" in
  bench) benches=(tb_wake_seq tb_oribrix_logic); figure="failures" ;;
  reset) benches=(reset_test); figure="unknown_outputs" ;;
  *) usage ;;
esac

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)"
netlist="$root/build/synth/wake_seq.v"
wrapper="$root/build/logic/oribrix_logic.v"
cells="${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"

# tools and inputs
for tool in iverilog vvp; do
  command -v "$tool" >/dev/null || { echo "error: $tool not found" >&2; exit 1; }
done

# version 12 of Icarus leaves the delayed nets of the kit's timing checks
# undriven, so every netlist flip-flop would read z
version="$(iverilog -V 2>&1 | sed -n 's/^Icarus Verilog version \([0-9]*\)\..*/\1/p' | head -n 1)"
if [[ -z "$version" || "$version" -lt 13 ]]; then
  echo "error: Icarus Verilog 13 or later is needed for the kit's cell models, found '${version:-unknown}'" >&2
  exit 1
fi

if [[ ! -f "$netlist" ]]; then
  echo "error: $netlist missing, build it with: bash synth/run.sh" >&2
  exit 1
fi
# the always-on cells come from spice/oribrix.spice, so a wrapper older than it is stale
if [[ ! -f "$wrapper" || "$wrapper" -ot "$root/spice/oribrix.spice" ]]; then
  echo "error: $wrapper missing or older than spice/oribrix.spice, build it with: make logic_wrapper" >&2
  exit 1
fi
for file in sg13g2_stdcell.v sg13g2_udp.v; do
  [[ -f "$cells/$file" ]] || { echo "error: $cells/$file not found" >&2; exit 1; }
done

# run folder
if [[ -n "${SIGNOFF_DIR:-}" ]]; then
  work="$SIGNOFF_DIR/logic_$mode"
  mkdir -p "$work"
else
  work="$(mktemp -d "${TMPDIR:-/tmp}/wake_seq_$mode.XXXXXX")"
  trap 'rm -rf "$work"' EXIT
fi

# the netlist keeps the module name wake_seq, and a renamed copy lets the
# RTL and the netlist run side by side in one simulation
sed 's/^module wake_seq(/module wake_seq_gates(/' "$netlist" > "$work/wake_seq_gates.v"
if [[ $(grep -c '^module wake_seq_gates(' "$work/wake_seq_gates.v") -ne 1 ]]; then
  echo "error: no module wake_seq in $netlist" >&2
  exit 1
fi

# build and run each bench
# the kit's cell models draw many "sorry: ifnone" notes from Icarus, so the
# compiler output goes to a log that is shown only on failure
count=0
for bench in "${benches[@]}"; do
  if ! iverilog -g2012 -o "$work/$bench.vvp" \
      "$root/tests/logic/$bench.sv" "$root/rtl/wake_seq.sv" "$work/wake_seq_gates.v" "$wrapper" \
      "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v" > "$work/$bench.iverilog.log" 2>&1; then
    grep -v 'sorry: ifnone' "$work/$bench.iverilog.log" | tail -n 20 >&2
    echo "error: iverilog failed on $bench" >&2
    exit 1
  fi

  status=0
  vvp -n "$work/$bench.vvp" > "$work/$bench.log" 2>&1 || status=$?
  grep -E "^(FAIL|UNKNOWN|note:|error:)" "$work/$bench.log" || true
  if [[ $status -ne 0 ]]; then
    tail -n 5 "$work/$bench.log" >&2
    echo "error: vvp exited with $status on $bench" >&2
    exit 1
  fi
  bench_count="$(sed -n -E "s/^$figure = ([0-9]+)$/\1/p" "$work/$bench.log")"
  if [[ -z "$bench_count" ]]; then
    echo "error: no '$figure' line in the log of $bench" >&2
    exit 1
  fi
  count=$((count + bench_count))
done

# the bench also runs the rtl around the verilog-a model in ngspice, and its failures add up
if [[ "$mode" == bench ]]; then
  if ! python3 "$root/bench/seq_model.py" > "$work/seq_model.log" 2>&1; then
    tail -n 5 "$work/seq_model.log" >&2
    echo "error: the sequencer bench around the model failed" >&2
    exit 1
  fi
  grep -E "^wake " "$work/seq_model.log" || true
  model_count="$(sed -n -E 's/^failures = ([0-9]+)$/\1/p' "$work/seq_model.log")"
  if [[ -z "$model_count" ]]; then
    echo "error: no 'failures' line from the sequencer bench around the model" >&2
    exit 1
  fi
  count=$((count + model_count))
fi
echo "$figure = $count"
