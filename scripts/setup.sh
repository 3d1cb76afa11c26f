#!/usr/bin/env bash
set -euo pipefail

# DEBIAN PACKAGES
missing=()
for tool in patch rsync make; do
    command -v "$tool" >/dev/null || missing+=("$tool")
done
if [ ${#missing[@]} -gt 0 ]; then
    apt-get update -qq
    apt-get install -y -qq "${missing[@]}"
fi

# EDA TOOLS OF THE MACHINE
for tool in xschem klayout magic netgen ngspice signoff; do
    command -v "$tool" >/dev/null || { echo "setup: $tool is not on PATH" >&2; exit 1; }
done
test -d "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" || { echo "setup: no ihp-sg13g2 under PDK_ROOT" >&2; exit 1; }

# PYTHON PACKAGES
python3 -m pip install -q --no-cache-dir -e ".[test]"

# xschem exits 1 without a netlist where HOME has no .xschem folder
mkdir -p "$HOME/.xschem"
