#!/bin/bash
# Calibration logic bench

set -u

stop() {
    echo "logic: $*" >&2
    exit 1
}

[ -n "${SIGNOFF_DIR:-}" ] || stop "SIGNOFF_DIR is not set"
mkdir -p "$SIGNOFF_DIR" || stop "cannot make $SIGNOFF_DIR"

# Compile both testbenches
echo "logic: compiling the testbench and the reset test" >&2
iverilog -g2012 -o "$SIGNOFF_DIR/jonto_cal_tb.vvp" rtl/jonto_cal.sv model/jonto_model.sv tb/jonto_cal_tb.sv \
    || stop "the testbench does not compile"
iverilog -g2012 -o "$SIGNOFF_DIR/jonto_cal_reset_tb.vvp" rtl/jonto_cal.sv tb/jonto_cal_reset_tb.sv \
    || stop "the reset test does not compile"

# Run one testbench, its log shown as progress
simulate() {
    local name=$1
    echo "logic: running $name" >&2
    vvp -n "$SIGNOFF_DIR/$name.vvp" 2>&1 | tee "$SIGNOFF_DIR/$name.log" >&2
    [ "${PIPESTATUS[0]}" -eq 0 ] || stop "$name did not run to its end"
}

simulate jonto_cal_tb
simulate jonto_cal_reset_tb

# Find each figure exactly once
figure() {
    local name=$1 log=$2 lines
    lines=$(grep -E "^$name = [0-9]+$" "$SIGNOFF_DIR/$log.log")
    [ -n "$lines" ] || stop "$log printed no $name"
    [ "$(printf '%s\n' "$lines" | wc -l)" -eq 1 ] || stop "$log printed $name more than once"
    figures+=("$lines")
}

figures=()
figure failures jonto_cal_tb
figure cases jonto_cal_tb
figure reset_unknowns jonto_cal_reset_tb
printf '%s\n' "${figures[@]}"
