#!/usr/bin/env bash
# Typical figures of every bench, without mismatch samples. A missed row is reported and the
# next bench still runs; only a bench that could not run fails the job.
# Arguments are configurations and bench names; each bench runs in the configuration before it.
set -uo pipefail
mkdir -p build/typical
config=""

missed=()
broken=()
for bench in "$@"; do
    if [[ "$bench" == *.toml ]]; then
        config=$bench
        continue
    fi
    log="build/typical/$bench.log"
    signoff sim "$config" "$bench" --corner tt --samples 0 2>&1 | tee "$log"
    status=${PIPESTATUS[0]}
    if [ "$status" -eq 0 ]; then
        continue
    fi

    # signoff prints "not measured" for a run that gave no figure, and "missed" for a figure
    # outside its row. Anything else with a non-zero status is a bench that did not run.
    if grep -q 'not measured' "$log" || ! grep -q '^row .*, missed' "$log"; then
        broken+=("$bench")
    else
        missed+=("$bench")
    fi
done

echo
echo "typical: benches with a missed row: ${missed[*]:-none}"
echo "typical: benches that could not run: ${broken[*]:-none}"
[ ${#broken[@]} -eq 0 ]
