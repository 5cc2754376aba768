#!/bin/sh
# Build and run the control logic's testbench around the macro's model: sh model/run_logic.sh [work folder]
set -e
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/.." && pwd)
work=${1:-$(mktemp -d)}
mkdir -p "$work"
log="$work/gigtune_logic_tb.log"

iverilog -g2012 -Wall -o "$work/gigtune_logic_tb.vvp" \
    "$root/rtl/gigtune_pcl.sv" "$here/gigtune_law.sv" "$here/gigtune_model.sv" "$here/gigtune_pcl_check.sv" "$here/gigtune_logic_tb.sv"

status=0
vvp -n "$work/gigtune_logic_tb.vvp" > "$log" 2>&1 || status=$?
grep "^FAIL" "$log" | head -n 20 >&2 || true
if [ "$status" -ne 0 ]; then
    echo "gigtune_logic_tb: vvp exited with $status, log in $log" >&2
    exit "$status"
fi

# The counts are printed whatever they are, but a missing line means the run did not finish.
missing=0
for figure in failures unknown_after_reset; do
    if ! grep -E "^$figure = [0-9]+$" "$log"; then
        echo "gigtune_logic_tb: no '$figure' line, log in $log" >&2
        missing=1
    fi
done
exit "$missing"
