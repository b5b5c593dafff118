#!/usr/bin/env bash
# ILLA gain control through ORFS
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
platform_dir=$FLOW_HOME/platforms/ihp-sg13g2
drc_dir=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc
cores=3
seed=7

say() { echo "flow: $*" >&2; }

# Run a step into its log, and show the log's end if it fails
run_logged() {
    local log=$1
    shift
    if ! "$@" >"$log" 2>&1; then
        say "failed, see $log"
        tail -n 30 "$log" >&2
        return 1
    fi
}

# Start from an empty run folder
rm -rf "$work/orfs" "$work/platform" "$work/drc" "$work"/{orfs,sta_slow,sta_fast,drc}.log "$work"/*_rc.spef
mkdir -p "$work/platform"

# Copy the platform's tracks and routing adjustment
# The stock tracks miss the cells' grid, so Metal1 to Metal5 get pitches of 0.48 in x and 0.42 in y.
say "platform copies in $work/platform"
sed -E 's/^make_tracks (Metal[1-5]) .*/make_tracks \1 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42/' \
    "$platform_dir/make_tracks.tcl" >"$work/platform/make_tracks.tcl"
sed -E 's/^(set_global_routing_layer_adjustment .*) [0-9.]+$/\1 0.3/' \
    "$platform_dir/fastroute.tcl" >"$work/platform/fastroute.tcl"
if [ "$(grep -c -- '-x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42$' "$work/platform/make_tracks.tcl")" -ne 5 ] ||
    ! grep -q '^set_global_routing_layer_adjustment .* 0.3$' "$work/platform/fastroute.tcl"; then
    say "the platform's make_tracks.tcl or fastroute.tcl no longer has the expected lines"
    exit 1
fi

# Run the stock flow
say "ORFS from synthesis to the final GDS, log in $work/orfs.log"
start=$SECONDS
run_logged "$work/orfs.log" \
    make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work/orfs" \
    FLOW_ROOT="$root" FLOW_WORK="$work" \
    NUM_CORES=$cores OR_SEED=$seed
say "ORFS took $((SECONDS - start)) s"

# Check the flow's outputs
results=$work/orfs/results/ihp-sg13g2/illa_gainctl/base
reports=$work/orfs/reports/ihp-sg13g2/illa_gainctl/base
for file in "$results/6_final.odb" "$results/6_final.spef" "$results/6_final.gds" "$reports/5_route_drc.rpt"; do
    if [ ! -f "$file" ]; then
        say "the flow left no $file"
        exit 1
    fi
done

# Time each corner alone, on its own RC corner
# The flow extracts nominal RC. The slow corner is timed with R and C 11% above it and the fast
# corner 11% below it, by scaling the SPEF's units.
for corner in slow fast; do
    case $corner in
        slow) liberty=$platform_dir/lib/sg13g2_stdcell_slow_1p08V_125C.lib rc=1.11 ;;
        fast) liberty=$platform_dir/lib/sg13g2_stdcell_fast_1p32V_m40C.lib rc=0.89 ;;
    esac
    spef=$work/${corner}_rc.spef
    sed -E "s/^\*C_UNIT 1 PF\$/*C_UNIT $rc PF/; s/^\*R_UNIT 1 OHM\$/*R_UNIT $rc OHM/" "$results/6_final.spef" >"$spef"
    if [ "$(grep -c -E "^\*(C_UNIT $rc PF|R_UNIT $rc OHM)\$" "$spef")" -ne 2 ]; then
        say "the SPEF's units are not 1 PF and 1 OHM, so its RC corner can't be set"
        exit 1
    fi
    say "timing at the $corner corner with RC times $rc, log in $work/sta_$corner.log"
    run_logged "$work/sta_$corner.log" \
        env STA_ODB="$results/6_final.odb" STA_LIBERTY="$liberty" \
        STA_SDC="$root/flow/constraint.sdc" STA_SPEF="$spef" \
        openroad -no_init -no_splash -threads $cores -exit "$root/flow/sta.tcl"
done

# Run the kit's DRC on the final GDS
# Density is left out, because it is judged on the whole die after fill.
# run_drc.py exits with 1 for markers as well as for a failure, so its log must show the run's end.
say "KLayout DRC of the final GDS, log in $work/drc.log"
status=0
python3 "$drc_dir/run_drc.py" --path="$results/6_final.gds" --topcell=illa_gainctl \
    --run_dir="$work/drc" --mp=1 --density_thr=1 --no_density >"$work/drc.log" 2>&1 || status=$?
if [ $status -gt 1 ] || ! grep -q 'Total DRC Run time' "$work/drc.log"; then
    say "KLayout DRC failed, see $work/drc.log"
    tail -n 30 "$work/drc.log" >&2
    exit 1
fi

# Print the figures
python3 "$root/flow/reports.py" \
    --slow "$work/sta_slow.log" --fast "$work/sta_fast.log" \
    --route "$reports/5_route_drc.rpt" --drc "$work/drc/6_final_illa_gainctl_full.lyrdb"
say "done in $SECONDS s"
