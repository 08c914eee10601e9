#!/bin/bash
# Calibration logic bench

set -u

stop() {
    echo "logic: $*" >&2
    exit 1
}

[ -n "${SIGNOFF_DIR:-}" ] || stop "SIGNOFF_DIR is not set"
mkdir -p "$SIGNOFF_DIR" || stop "cannot make $SIGNOFF_DIR"

# Compile the testbenches and the reset tests
echo "logic: compiling the testbenches and the reset tests" >&2
iverilog -g2012 -I tb -o "$SIGNOFF_DIR/jonto_cal_tb.vvp" rtl/jonto_cal.sv model/jonto_model.sv tb/jonto_cal_tb.sv \
    || stop "the testbench does not compile"
iverilog -g2012 -I tb -o "$SIGNOFF_DIR/jonto_cal_reset_tb.vvp" rtl/jonto_cal.sv tb/jonto_cal_reset_tb.sv \
    || stop "the reset test does not compile"
iverilog -g2012 -I tb -o "$SIGNOFF_DIR/jonto_quad_cal_tb.vvp" rtl/jonto_cal.sv rtl/jonto_quad_cal.sv model/jonto_model.sv \
    tb/jonto_quad_cal_tb.sv || stop "the four-channel testbench does not compile"
iverilog -g2012 -I tb -o "$SIGNOFF_DIR/jonto_quad_cal_reset_tb.vvp" rtl/jonto_cal.sv rtl/jonto_quad_cal.sv \
    tb/jonto_quad_cal_reset_tb.sv || stop "the four-channel reset test does not compile"

# Run one testbench, its log shown as progress
# Its counts are reworded on the way to stderr, because the figures are read from
# every line of output and only the totals below may carry them.
simulate() {
    local name=$1
    echo "logic: running $name" >&2
    vvp -n "$SIGNOFF_DIR/$name.vvp" 2>&1 | tee "$SIGNOFF_DIR/$name.log" \
        | sed -E "s/^(failures|cases|reset_unknowns) = ([0-9]+)$/logic: $name gave \1 \2/" >&2
    [ "${PIPESTATUS[0]}" -eq 0 ] || stop "$name did not run to its end"
}

simulate jonto_cal_tb
simulate jonto_cal_reset_tb
simulate jonto_quad_cal_tb
simulate jonto_quad_cal_reset_tb

# Read a count that a log prints exactly once
count() {
    local name=$1 log=$2 lines
    lines=$(grep -E "^$name = [0-9]+$" "$SIGNOFF_DIR/$log.log")
    [ -n "$lines" ] || stop "$log printed no $name"
    [ "$(printf '%s\n' "$lines" | wc -l)" -eq 1 ] || stop "$log printed $name more than once"
    echo "${lines##* }"
}

# Add the counts of every testbench
total() {
    local name=$1 sum=0 value log
    shift
    for log in "$@"; do
        value=$(count "$name" "$log") || exit 1
        sum=$((sum + value))
    done
    echo "$name = $sum"
}

failures=$(total failures jonto_cal_tb jonto_quad_cal_tb) || exit 1
cases=$(total cases jonto_cal_tb jonto_quad_cal_tb) || exit 1
unknowns=$(total reset_unknowns jonto_cal_reset_tb jonto_quad_cal_reset_tb) || exit 1
printf '%s\n' "$failures" "$cases" "$unknowns"
