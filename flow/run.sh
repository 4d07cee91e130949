#!/bin/bash
# stock ORFS flow on sar_logic, then timing of the routed design at the slow and fast corners
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
platform=$FLOW_HOME/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/sar_logic/base
export TMPDIR=/tmp

rm -rf "$work"
mkdir -p "$work/sta"
cd "$work"

make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES=2 finish > flow.log 2>&1 || { tail -n 40 flow.log; echo "flow failed" >&2; exit 1; }

# switching activity of 20 conversions with random decisions
iverilog -g2012 -o activity.vvp "$root/flow/activity_tb.sv" "$root/rtl/sar_logic.sv"
vvp -n activity.vvp +vcd="$work/activity.vcd" > activity.log

declare -A libs=(
    [slow]=sg13g2_stdcell_slow_1p08V_125C.lib
    [fast]=sg13g2_stdcell_fast_1p32V_m40C.lib
    [typ]=sg13g2_stdcell_typ_1p20V_25C.lib
)
for corner in slow fast typ; do
    power=()
    [ "$corner" = typ ] && power=(STA_VCD="$work/activity.vcd")
    env STA_CORNER=$corner STA_OUT="$work/sta" STA_LIB="$platform/lib/${libs[$corner]}" \
        STA_ODB="$results/6_final.odb" STA_SDC="$root/flow/sar_logic.sdc" \
        STA_RCX="$platform/rcx_patterns.rules" "${power[@]}" \
        openroad -exit -no_init -threads 2 "$root/flow/sta.tcl" > "sta/$corner.log" 2>&1 \
        || { tail -n 20 "sta/$corner.log"; echo "timing at $corner failed" >&2; exit 1; }
done

python3 "$root/flow/figures.py" "$work"
