#!/bin/sh
# Run from the repository root. Exits 0 when the bench ran to its end and
# printed both figures, whatever they are.
set -u
run_dir=${SIGNOFF_DIR:-}
if [ -z "$run_dir" ]; then
    run_dir=$(mktemp -d) || exit 1
    trap 'rm -rf "$run_dir"' EXIT
fi
mkdir -p "$run_dir/cases" || exit 1

if ! iverilog -g2012 -o "$run_dir/ctrl_tb.vvp" -s tb \
        model/gonbeat_model.sv rtl/cal_ctrl.sv rtl/gonbeat_dig.sv benches/ctrl_rtl/tb.sv; then
    echo "ctrl_rtl: compile failed" >&2
    exit 1
fi

# each case's parameter set is scaled from the model's tt set and written to cases/
vvp -N "$run_dir/ctrl_tb.vvp" +gonbeat_model=tests/cases/model_tt.txt +cases="$run_dir/cases" +seed=11 \
    > "$run_dir/ctrl_tb.log" 2>&1
status=$?
cat "$run_dir/ctrl_tb.log"
if [ $status -ne 0 ]; then
    echo "ctrl_rtl: vvp exited with $status" >&2
    exit 1
fi
for figure in failures reset_unknowns; do
    if ! grep -q "^$figure = [0-9][0-9]*\$" "$run_dir/ctrl_tb.log"; then
        echo "ctrl_rtl: no $figure line" >&2
        exit 1
    fi
done
exit 0
