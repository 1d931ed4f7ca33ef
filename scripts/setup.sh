#!/usr/bin/env bash
# Set-up on a fresh machine: the Python packages the project imports, and the Debian packages of the
# tools it calls when they are missing. OpenROAD-flow-scripts, KLayout, Magic and the kit come with
# the machine image (chip); a missing one stops here with its name.
set -euo pipefail
here=$(cd "$(dirname "$0")/.." && pwd)
py=${PYTHON:-python3}

if ! "$py" -c "import gdstk, klayout.db, klayout.lay, yaml, numpy, pytest, matplotlib, PIL" 2>/dev/null; then
  "$py" -m pip install --quiet --disable-pip-version-check -r "$here/requirements.txt"
fi

need_apt=()
for tool in iverilog:iverilog ngspice:ngspice magic:magic verilator:verilator /usr/bin/time:time; do
  command -v "${tool%%:*}" >/dev/null || need_apt+=("${tool#*:}")
done
if [ ${#need_apt[@]} -gt 0 ]; then
  apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${need_apt[@]}"
fi

for tool in klayout magic ngspice iverilog vvp verilator yosys openroad sta; do
  command -v "$tool" >/dev/null || { echo "error: $tool is not on PATH (needed by the build and the tests)" >&2; exit 2; }
done
[ -d "${FLOW_HOME:-}" ] || { echo "error: FLOW_HOME does not point at OpenROAD-flow-scripts" >&2; exit 2; }
