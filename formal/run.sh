#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")"

work=../build/formal
rm -rf "$work"
mkdir -p "$work"

# A failed task leaves sby with a non-zero code, which is read from the status files below.
sby -f lif_aer_core.sby --prefix "$work/lif_aer_core" > "$work/sby.log" 2>&1 || true

status() {
    local file=$work/lif_aer_core_$1/status
    [ -f "$file" ] || { echo "formal: no status for task $1, see build/formal/sby.log" >&2; exit 1; }
    cut -d' ' -f1 "$file"
}
proof=$(status proof)
bound=$(status bound)

# The tighter bound must be refuted. If it were proved too, the assumptions would allow no worst
# case and the proof would say nothing.
[ "$proof" = PASS ] && echo "unproved = 0" || echo "unproved = 1"
[ "$bound" = FAIL ] && echo "bound_refuted = 1" || echo "bound_refuted = 0"

case "$proof$bound" in
    PASSFAIL|PASSPASS|FAILFAIL|FAILPASS) ;;
    *) echo "formal: undecided (proof $proof, bound $bound), see build/formal/sby.log" >&2; exit 1 ;;
esac
