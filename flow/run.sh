#!/usr/bin/env bash
# usage: flow/run.sh [work folder], build/flow by default
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}

if [ ! -f "$FLOW_HOME/Makefile" ]; then
  echo "no OpenROAD-flow-scripts Makefile under $FLOW_HOME" >&2
  exit 1
fi
for tool in yosys openroad make; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done

# every run starts clean, since make would keep stages that a changed config or sdc no longer matches
mkdir -p "$work"
cd "$work"
rm -rf logs objects reports results
make --no-print-directory -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
  PERLITE_ROOT="$root" WORK_HOME="$work" NUM_CORES="${NUM_CORES:-2}" finish
