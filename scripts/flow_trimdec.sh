#!/usr/bin/env bash
# Trim decoder through the stock OpenROAD flow, then timing at the slow and fast corners.
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow
results=$work/results/sky130hd/maycurv_trimdec/base
flow=(make -C "${FLOW_HOME:?FLOW_HOME is not set}" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work")

for tool in openroad yosys klayout; do
    if ! command -v "$tool" >/dev/null; then
        echo "flow_trimdec: $tool is not on PATH" >&2
        exit 1
    fi
done
if [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "flow_trimdec: no flow at $FLOW_HOME" >&2
    exit 1
fi

# FLOW
rm -rf "$work"
mkdir -p "$work"
if ! "${flow[@]}" NUM_CORES=2 > "$work/flow.log" 2>&1; then
    tail -n 20 "$work/flow.log" >&2
    echo "flow_trimdec: the flow failed; see $work/flow.log" >&2
    exit 1
fi

# TIMING, ONE CORNER AT A TIME
# Each corner takes the Liberty that the flow repaired with.
for corner in slow fast; do
    variable=${corner^^}_LIB_FILES
    lib=$("${flow[@]}" -s "print-$variable" | sed -n "s/^$variable: //p")
    if [ ! -f "$lib" ]; then
        echo "flow_trimdec: no single Liberty file for $corner ($lib)" >&2
        exit 1
    fi
    if ! STA_LIB=$lib STA_RESULTS=$results STA_SDC=$root/flow/maycurv_trimdec.sdc \
            openroad -exit -no_init -threads 1 flow/sta.tcl > "$work/sta_$corner.log" 2>&1; then
        echo "flow_trimdec: timing at $corner failed; see $work/sta_$corner.log" >&2
        exit 1
    fi
done

# ROUTED NETLIST AS SPICE
if ! ROUTED_RESULTS=$results ROUTED_VERILOG=$work/maycurv_trimdec_routed.v \
        openroad -exit -no_init -threads 1 flow/routed_netlist.tcl > "$work/routed_netlist.log" 2>&1; then
    echo "flow_trimdec: the routed netlist was not written; see $work/routed_netlist.log" >&2
    exit 1
fi
python3 tools/logic_bench.py routed-spice "$work/maycurv_trimdec_routed.v" \
    "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" \
    "$work/maycurv_trimdec_routed.spice" > "$work/routed_cells.txt"

# ROUTED NETLIST IN ICARUS
python3 tools/logic_bench.py routed-check "$results/6_final.v" "$work"

python3 tools/logic_bench.py flow-figures "$work"
