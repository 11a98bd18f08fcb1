#!/usr/bin/env bash
# =============================================================================
# logic_flow.sh       OpenROAD flow of the conversion logic
# =============================================================================

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
export FLOW_HOME=$flow_home
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

if [[ -n ${SIGNOFF_DIR:-} ]]; then
    work=$SIGNOFF_DIR/flow
else
    work=$root/build/flow
fi

fail() {
    echo "logic_flow: $*" >&2
    exit 1
}

# -----------------------------------------------------------------------------
# Sources
# -----------------------------------------------------------------------------

sources=$(make -s --no-print-directory -C "$root" -f rtl/rtl.mk \
    --eval='logic-flow-sources: ; @echo $(RTL_SOURCES)' logic-flow-sources)
[[ -n $sources ]] || fail "no RTL_SOURCES in rtl/rtl.mk"

LOGIC_SOURCES=
for source in $sources; do
    [[ -f $root/$source ]] || fail "missing source $source"
    LOGIC_SOURCES+=" $root/$source"
done
export LOGIC_SOURCES

# -----------------------------------------------------------------------------
# Flow
# -----------------------------------------------------------------------------

# Earlier results are removed first, because ORFS would keep any that look
# newer than their inputs.
rm -rf "$work"
mkdir -p "$work"

results=$work/results/sky130hd/riotherm_logic/base
logs=$work/logs/sky130hd/riotherm_logic/base

make --no-print-directory -C "$work" -f "$flow_home/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES=2 \
    finish > "$work/flow.log" 2>&1 \
    || { tail -n 40 "$work/flow.log" >&2; fail "ORFS stopped, see $work/flow.log"; }

for file in 6_final.odb 6_final.spef 6_final.gds 1_2_yosys.v; do
    [[ -s $results/$file ]] || fail "ORFS left no $file"
done

# -----------------------------------------------------------------------------
# Timing at each corner alone
# -----------------------------------------------------------------------------

config_value() {
    make -s --no-print-directory -f "$root/flow/config.mk" \
        --eval="config-value: ; @echo \$($1)" config-value
}

sdc=$(config_value SDC_FILE)
[[ -f $sdc ]] || fail "no SDC file"

for corner in slow fast; do
    liberty=$(config_value "${corner^^}_LIB_FILES")
    [[ -f $liberty ]] || fail "no Liberty file for the $corner corner"
    report=$work/timing_$corner.log
    LOGIC_LIBERTY=$liberty LOGIC_SDC=$sdc \
    RESULTS_DIR=$results \
        openroad -no_init -exit -threads 2 "$root/flow/corner_timing.tcl" \
        > "$report" 2>&1 || fail "timing at $corner failed, see $report"
done

# -----------------------------------------------------------------------------
# Size
# -----------------------------------------------------------------------------

RESULTS_DIR=$results openroad -no_init -exit "$root/flow/design_size.tcl" \
    > "$work/size.log" 2>&1 || fail "size report failed, see $work/size.log"

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

python3 "$root/flow/flow_figures.py" "$logs/5_2_route.log" "$work/size.log" \
    "$work/timing_slow.log" "$work/timing_fast.log"
