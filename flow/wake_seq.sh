#!/usr/bin/env bash
set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
work="$root/build/flow"

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
for tool in make openroad yosys klayout python3; do
  command -v "$tool" >/dev/null || { echo "error: $tool not found" >&2; exit 1; }
done
[[ -f "$FLOW_HOME/Makefile" ]] || { echo "error: no Makefile in $FLOW_HOME" >&2; exit 1; }

# abc hangs under a dumb terminal or a long TMPDIR
export TERM=xterm
export TMPDIR=/tmp
export PDK=ihp-sg13g2

rm -rf "$work"/{logs,objects,reports,results} "$work/flow.log"
mkdir -p "$work"

# run from the work folder so that nothing lands in FLOW_HOME
cd "$work"
start=$SECONDS
if ! make --file="$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES=2 finish drc >"$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "error: the flow failed, see build/flow/flow.log" >&2
  exit 1
fi
echo "flow took $((SECONDS - start)) s" >&2

cd "$root"
python3 flow/report.py "$work"
