#!/usr/bin/env bash
# Sequencer through the stock flow
set -euo pipefail

fail() {
    echo "flow: $*" >&2
    exit 1
}

[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${SIGNOFF_DIR:-$root/build/flow}")
orfs=$work/orfs
results=$orfs/results/ihp-sg13g2/sequencer/base
logs=$orfs/logs/ihp-sg13g2/sequencer/base
libs=$FLOW_HOME/platforms/ihp-sg13g2/lib

# Run synthesis to detailed route and the final report, two threads
rm -rf "$orfs"
mkdir -p "$orfs"
echo "flow: stock flow in $orfs" >&2
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$orfs" NUM_CORES=2 finish 2>&1 \
    | tee "$work/flow.log" | { grep --line-buffered -E '^Running ' || true; } | sed -u 's/^/flow: /' >&2
status=${PIPESTATUS[0]}
[ "$status" -eq 0 ] || fail "the stock flow stopped (exit $status), see $work/flow.log"

for file in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.json"; do
    [ -s "$file" ] || fail "$file is missing"
done

# Time the routed block at each corner, with the 5% derate from the constraints
cat > "$work/corners.tcl" <<EOF
read_db $results/6_final.odb
define_corners slow fast
read_liberty -corner slow $libs/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $libs/sg13g2_stdcell_fast_1p32V_m40C.lib
read_sdc $root/flow/constraint.sdc
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef
set_propagated_clock [all_clocks]
check_setup -verbose
foreach corner {slow fast} {
    foreach delay {max min} {
        puts "corner \$corner \$delay"
        report_checks -path_delay \$delay -scenes \$corner -format slack_only -digits 4
    }
}
EOF
echo "flow: timing the routed block at slow and fast" >&2
openroad -no_init -no_splash -exit "$work/corners.tcl" > "$work/corners.log" 2>&1 \
    || fail "the timing run stopped, see $work/corners.log"

# Take the worst group slack of both corners
worst() {
    awk -v delay="$1" '
        $1 == "corner" { corner = $2; current = $3; next }
        current == delay && NF == 2 && $2 ~ /^-?[0-9]+\.[0-9]+$/ {
            print "flow: " delay " slack " corner " " $1 " " $2 > "/dev/stderr"
            if (count == 0 || $2 + 0 < slack) slack = $2 + 0
            count++
            found[corner] = 1
        }
        END { if (("slow" in found) && ("fast" in found)) printf "%.4f\n", slack }
    ' "$work/corners.log"
}
setup=$(worst max)
hold=$(worst min)
[ -n "$setup" ] || fail "no setup slack in $work/corners.log"
[ -n "$hold" ] || fail "no hold slack in $work/corners.log"

# Count what the detailed router left
violations=$(python3 -c '
import json, sys
print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])
' "$logs/5_2_route.json") || fail "no violation count in $logs/5_2_route.json"
[[ "$violations" =~ ^[0-9]+$ ]] || fail "unreadable violation count '$violations' in $logs/5_2_route.json"

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
