#!/usr/bin/env bash
# Packages that the build and tests use and a fresh machine may lack.
set -euo pipefail
cd "$(dirname "$0")/.."

# DEBIAN PACKAGES
missing=()
for tool in make patch rsync; do
    command -v "$tool" >/dev/null || missing+=("$tool")
done
python3 -c 'import ensurepip, venv' 2>/dev/null || missing+=(python3-venv)
if [ ${#missing[@]} -gt 0 ]; then
    apt-get update -q
    DEBIAN_FRONTEND=noninteractive apt-get install -y -q "${missing[@]}"
fi

# TEST AND PLOT INTERPRETER
# The distribution's python3 is externally managed, so pytest and matplotlib go into a virtual
# environment.
if ! build/venv/bin/python -c 'import pytest, matplotlib' 2>/dev/null; then
    [ -x build/venv/bin/python ] || python3 -m venv build/venv
    build/venv/bin/python -m pip install -q --disable-pip-version-check pytest matplotlib
fi
build/venv/bin/python -c 'import pytest, matplotlib'

# DESIGN TOOLS AND KIT
for tool in ngspice xschem yosys magic netgen signoff iverilog vvp openroad klayout openvaf; do
    if ! command -v "$tool" >/dev/null; then
        echo "setup: $tool is not on PATH" >&2
        exit 1
    fi
done
if [ ! -d "${PDK_ROOT:-}/sky130A" ]; then
    echo "setup: PDK_ROOT does not hold sky130A" >&2
    exit 1
fi
if [ ! -f "${FLOW_HOME:-}/Makefile" ]; then
    echo "setup: FLOW_HOME does not hold the OpenROAD flow scripts" >&2
    exit 1
fi
echo "setup: tools, kit and the test and plot interpreter are in place"
