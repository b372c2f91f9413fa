#!/usr/bin/env bash
# Installs what the build, the tests and the benches use on a fresh machine.
set -euo pipefail

need_apt=()
command -v make >/dev/null || need_apt+=(make)
command -v git >/dev/null || need_apt+=(git)
if [ ${#need_apt[@]} -gt 0 ]; then
  apt-get update -q
  apt-get install -y -q "${need_apt[@]}"
fi

python3 -m pip install -q --disable-pip-version-check numpy scipy pytest matplotlib

for tool in ngspice openvaf iverilog vvp yosys magic netgen klayout openroad sta signoff; do
  command -v "$tool" >/dev/null || { echo "setup: $tool is not on PATH" >&2; exit 1; }
done
[ -f "${FLOW_HOME:-}/Makefile" ] || { echo "setup: FLOW_HOME does not hold the OpenROAD flow" >&2; exit 1; }
