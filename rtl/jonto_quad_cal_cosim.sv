// JONTO four-channel calibration for d_cosim

`timescale 1ns / 1ps

// One input vector and the outputs in the order of the d_cosim instance lists.
// The outputs are split in two ports of at most 32 bits, because the Icarus shim of
// d_cosim in ngspice 45 stalls on a wider port.
module jonto_quad_cal_cosim (
    input  logic [11:0] ins,
    output logic [19:0] outs_low,
    output logic [20:0] outs_high
);

    logic [5:0] code   [4];
    logic       search [4];
    logic       hold   [4];
    logic [1:0] hyst   [4];
    logic [9:0] pins   [4];
    logic       done;

    jonto_quad_cal quad (
        .clk      (ins[11]),
        .rst_n    (ins[10]),
        .cmp      (ins[9:6]),
        .thr      (ins[5:2]),
        .hyst_pin (ins[1:0]),
        .code     (code),
        .search   (search),
        .hold     (hold),
        .hyst     (hyst),
        .done     (done)
    );

    // Gather each channel as code, search, hold, hyst
    for (genvar channel = 0; channel < 4; channel++) begin : pack
        assign pins[channel] = {code[channel], search[channel], hold[channel], hyst[channel]};
    end

    // Channel 0 first
    assign outs_low  = {pins[0], pins[1]};
    assign outs_high = {pins[2], pins[3], done};

endmodule
