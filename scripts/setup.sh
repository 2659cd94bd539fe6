#!/usr/bin/env bash
# Packages that the build and tests use and a fresh machine may lack.
set -euo pipefail

missing=()
command -v make >/dev/null || missing+=(make)
command -v patch >/dev/null || missing+=(patch)
command -v rsync >/dev/null || missing+=(rsync)
if [ ${#missing[@]} -gt 0 ]; then
    apt-get update -q
    DEBIAN_FRONTEND=noninteractive apt-get install -y -q "${missing[@]}"
fi

python3 -c 'import pytest' 2>/dev/null || python3 -m pip install -q pytest

for tool in ngspice xschem yosys signoff; do
    command -v "$tool" >/dev/null || { echo "setup: $tool is not on PATH" >&2; exit 1; }
done
[ -d "${PDK_ROOT:-}/sky130A" ] || { echo "setup: PDK_ROOT does not hold sky130A" >&2; exit 1; }
