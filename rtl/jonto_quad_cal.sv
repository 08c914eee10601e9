// JONTO four-channel calibration

`timescale 1ns / 1ps

module jonto_quad_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [3:0] cmp,
    input  logic [3:0] thr,
    input  logic [1:0] hyst_pin,
    output logic [5:0] code   [4],
    output logic       search [4],
    output logic       hold   [4],
    output logic [1:0] hyst   [4],
    output logic       done
);

    logic [3:0] channel_done;

    // One calibration per channel
    for (genvar channel = 0; channel < 4; channel++) begin : cal
        jonto_cal cal (
            .clk      (clk),
            .rst_n    (rst_n),
            .cmp      (cmp[channel]),
            .thr      (thr),
            .hyst_pin (hyst_pin),
            .code     (code[channel]),
            .search   (search[channel]),
            .hold     (hold[channel]),
            .hyst     (hyst[channel]),
            .done     (channel_done[channel])
        );
    end

    // Done once every channel is
    assign done = &channel_done;

endmodule
