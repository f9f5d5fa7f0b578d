#!/bin/sh
# Controller bench: compiles rtl/cal_ctrl.sv with benches/ctrl_rtl/tb.sv
# (Icarus, -g2012) and runs it. Run from the repository root.
# Exits non-zero when compiling or running fails or when the tb did not print
# its failures line; exits 0 when the tb ran to its end, whatever the count.
set -u
run_dir=${SIGNOFF_DIR:-}
if [ -z "$run_dir" ]; then
    run_dir=$(mktemp -d) || exit 1
    trap 'rm -rf "$run_dir"' EXIT
fi
mkdir -p "$run_dir" || exit 1

if ! iverilog -g2012 -o "$run_dir/ctrl_tb.vvp" -s tb rtl/cal_ctrl.sv benches/ctrl_rtl/tb.sv; then
    echo "ctrl_rtl: compile failed" >&2
    exit 1
fi

vvp -N "$run_dir/ctrl_tb.vvp" > "$run_dir/ctrl_tb.log" 2>&1
status=$?
cat "$run_dir/ctrl_tb.log"
if [ $status -ne 0 ]; then
    echo "ctrl_rtl: vvp exited with $status" >&2
    exit 1
fi
if ! grep -q '^failures = [0-9][0-9]*$' "$run_dir/ctrl_tb.log"; then
    echo "ctrl_rtl: no failures line" >&2
    exit 1
fi
exit 0
