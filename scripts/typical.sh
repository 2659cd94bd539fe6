#!/usr/bin/env bash
# Typical figures of every bench, without mismatch samples. A missed row is reported and the
# job goes on; only a bench that could not run fails it.
# Arguments are configurations and bench names; each bench runs in the configuration before it.
# The benches of one configuration run side by side, one ngspice thread each, on JOBS cores.
set -uo pipefail
mkdir -p build/typical
jobs=${JOBS:-$(nproc)}

declare -a configs=()
declare -A benches=()
for argument in "$@"; do
    if [[ "$argument" == *.toml ]]; then
        configs+=("$argument")
        benches[$argument]=""
    else
        benches[${configs[-1]}]+=" $argument"
    fi
done

missed=()
broken=()
for config in "${configs[@]}"; do
    name=$(basename "$config" .toml)
    log="build/typical/$name.log"
    # shellcheck disable=SC2086
    signoff sim "$config" ${benches[$config]} --corner tt --samples 0 -j "$jobs" \
        --out "build/typical/$name" 2>&1 | tee "$log"
    status=${PIPESTATUS[0]}

    # signoff prints "not measured" for a run that gave no figure, and "missed" for a figure
    # outside its row. Anything else with a non-zero status is a bench that did not run.
    while read -r row; do
        missed+=("$row")
    done < <(sed -n 's/^row \([^,]*\), missed.*/\1/p' "$log")
    if grep -q 'not measured' "$log"; then
        broken+=("$(grep 'not measured' "$log" | tr '\n' ' ')")
    elif [ "$status" -ne 0 ] && ! grep -q '^row .*, missed' "$log"; then
        broken+=("$config")
    fi
done

echo
echo "typical: missed rows: ${missed[*]:-none}"
echo "typical: could not run: ${broken[*]:-none}"
[ ${#broken[@]} -eq 0 ]
