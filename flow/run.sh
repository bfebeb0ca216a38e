#!/usr/bin/env bash
# Trock control logic through the stock OpenROAD flow on ihp-sg13g2, then its violations and slacks
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}
threads=${FLOW_THREADS:-2}
design=ihp-sg13g2/trock_ctrl/base

fail() {
    echo "flow: $*" >&2
    exit 1
}

# tools
[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set, so the stock flow cannot be found"
[ -f "$FLOW_HOME/Makefile" ] || fail "no stock flow Makefile in $FLOW_HOME"
for tool in make yosys openroad klayout python3; do
    command -v "$tool" >/dev/null || fail "$tool is not installed"
done

# The flow's make rebuilds only what it sees change, so every run starts from an empty folder
case "$work" in
    "$root"/build/*) ;;
    *) fail "the run folder $work is not under $root/build" ;;
esac
rm -rf "$work"
mkdir -p "$work"

# The stock make lvs fails as installed, so the run ends with the KLayout DRC of the final GDS
for target in finish drc; do
    log="$work/make_$target.log"
    echo "flow: make $target, log in $log"
    if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
            NUM_CORES="$threads" "$target" >"$log" 2>&1; then
        tail -n 15 "$log" | sed 's/ = / is /g' >&2
        fail "make $target failed"
    fi
done

python3 "$root/flow/flow_report.py" "$work/logs/$design" "$work/reports/$design"
