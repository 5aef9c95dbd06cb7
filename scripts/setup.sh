#!/usr/bin/env bash
# Set up a fresh machine for Ilbend: the EDA tools it calls, and a venv with the Python packages it imports.
# The chip machine kind ships ngspice, Magic, Netgen, KLayout, OpenSTA (sta) and Yosys in /usr/local/bin;
# a tool that is missing is installed from Debian's packages where Debian has it.
set -euo pipefail
cd "$(dirname "$0")/.."
missing=()
for pair in ngspice:ngspice magic:magic netgen:netgen-lvs klayout:klayout yosys:yosys patch:patch; do
  tool=${pair%%:*}; pkg=${pair#*:}
  command -v "$tool" >/dev/null 2>&1 || missing+=("$pkg")
done
if [ "$(id -u)" = 0 ]; then
  apt-get update -qq
  apt-get install -y -qq --no-install-recommends findutils ${missing[@]+"${missing[@]}"} >/dev/null
elif [ ${#missing[@]} -gt 0 ]; then
  echo "setup: missing tools (${missing[*]}); install them with apt-get as root" >&2; exit 1
fi
command -v sta >/dev/null 2>&1 || { echo "setup: OpenSTA (sta) is not installed; Debian has no package for it" >&2; exit 1; }
[ -n "${PDK_ROOT:-}" ] || export PDK_ROOT=/opt/pdk
[ -f "$PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice" ] || { echo "setup: nokit: sky130A is not under PDK_ROOT=$PDK_ROOT" >&2; exit 1; }
PY=${ILBEND_PYTHON:-python3}
[ -x .venv/bin/python ] || "$PY" -m venv .venv
.venv/bin/python -m pip install -q --disable-pip-version-check -r requirements.txt
# the `ilbend` command in .venv/bin: a copy of the package (`python -m ilbend` from the checkout runs
# the checkout's code), built on a temporary copy of the sources, so nothing is left in the checkout
.venv/bin/python -m pip install -q --disable-pip-version-check --no-deps --no-build-isolation --force-reinstall .
