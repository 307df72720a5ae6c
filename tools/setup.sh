#!/usr/bin/env bash
# Installs what Nutick's builds and tests use on a fresh machine of this kind, and checks the tools
# that the machine itself provides (ngspice 45 with XSPICE and its Icarus shim, Icarus, Yosys,
# OpenROAD and the stock flow, Magic for the drawn column, signoff). Works with an empty HOME.
set -euo pipefail
export HOME="${HOME:-$(mktemp -d)}"
mkdir -p "$HOME"

# Debian packages: make, and stdbuf (coreutils), which signoff runs ngspice under.
if ! command -v make >/dev/null || ! command -v stdbuf >/dev/null; then
  apt-get update -qq && apt-get install -y -qq make coreutils
fi
# Python packages that the tests and the measurement scripts import.
python3 -m pip install --quiet --disable-pip-version-check --root-user-action=ignore pytest numpy

missing=0
for tool in ngspice iverilog vvp yosys openroad magic signoff; do
  command -v "$tool" >/dev/null || { echo "setup: missing tool: $tool" >&2; missing=1; }
done
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A" ] || { echo "setup: PDK_ROOT has no sky130A" >&2; missing=1; }
[ -n "${FLOW_HOME:-}" ] && [ -d "$FLOW_HOME" ] || { echo "setup: FLOW_HOME is not set" >&2; missing=1; }
exit $missing
