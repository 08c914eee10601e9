// Four-channel calibration logic testbench

`timescale 1ns / 1ps

module jonto_quad_cal_tb;

    localparam int Channels    = 4;
    localparam int RandomCases = 12;
    localparam int LateCycles  = 10;

    // Stimulus
    logic       clk      = 1'b0;
    logic       rst_n    = 1'b1;
    logic [3:0] thr      = 4'd0;
    logic [1:0] hyst_pin = 2'd0;
    real        offset_mv [Channels];

    // Logic and model signals
    logic [5:0]          code   [Channels];
    logic                search [Channels];
    logic                hold   [Channels];
    logic [1:0]          hyst   [Channels];
    logic                done;
    logic [Channels-1:0] cmp;
    logic [Channels-1:0] tot;

    // Bookkeeping
    int release_trim [Channels];
    int late_channel = -1;
    int seed         = 40917;

    jonto_quad_cal dut (.*);

    // One channel model on each calibration
    for (genvar channel = 0; channel < Channels; channel++) begin : chain
        jonto_model model (
            .code      (code[channel]),
            .search    (search[channel]),
            .hold      (hold[channel]),
            .hyst      (hyst[channel]),
            .offset_mv (offset_mv[channel]),
            .tot       (tot[channel]),
            .cmp       (cmp[channel]),
            .preamp_mv (),
            .stage1_mv (),
            .shaper_mv (),
            .dac_mv    ()
        );
    end

    `include "jonto_cal_checks.svh"

    // Hooks for the shared tasks
    function automatic real dac_step();
        return chain[0].model.dac_step_mv;
    endfunction

    task automatic forget_release_trim();
        for (int channel = 0; channel < Channels; channel++) release_trim[channel] = -1;
    endtask

    task automatic check_reset_outputs();
        for (int channel = 0; channel < Channels; channel++) begin
            if (hold[channel] !== 1'b1 || search[channel] !== 1'b1 || hyst[channel] !== 2'b00 ||
                code[channel] !== 6'd32)
                fail($sformatf("asynchronous reset gave channel %0d hold %b search %b hyst %b code %b", channel,
                               hold[channel], search[channel], hyst[channel], code[channel]));
        end
        if (done !== 1'b0) fail($sformatf("asynchronous reset gave done %b", done));
    endtask

    // Own done of each channel, read inside the design
    function automatic logic [Channels-1:0] channel_done();
        return {dut.cal[3].cal.done, dut.cal[2].cal.done, dut.cal[1].cal.done, dut.cal[0].cal.done};
    endfunction

    // Search register of one channel
    function automatic logic [5:0] channel_trim(input int channel);
        case (channel)
            0:       return dut.cal[0].cal.trim;
            1:       return dut.cal[1].cal.trim;
            2:       return dut.cal[2].cal.trim;
            default: return dut.cal[3].cal.trim;
        endcase
    endfunction

    // Check every channel and the common done at every falling edge
    always @(negedge clk) begin : monitor
        phase_t              phase;
        logic                active;
        logic                running;
        logic [Channels-1:0] own_done;
        int                  id;

        if (armed) begin
            phase    = expected_phase();
            active   = (phase == Reset) || (phase == Settle) || (phase == Search);
            own_done = channel_done();

            check_once(0, known({own_done, done}),
                       $sformatf("done %b with channel done %b at cycle %0d", done, own_done, cycles));
            check_once(1, !(done === 1'b1 && own_done !== '1),
                       $sformatf("done high before every channel, channel done %b at cycle %0d", own_done, cycles));
            check_once(2, done === ((phase == Run) && (late_channel < 0)),
                       $sformatf("done %b in %s at cycle %0d", done, phase_name(phase), cycles));

            for (int channel = 0; channel < Channels; channel++) begin
                id      = 8 + 40 * channel + 8 * int'(phase);
                running = (phase == Run) && (channel != late_channel);

                check_once(id, hold[channel] === active,
                           $sformatf("channel %0d hold %b in %s at cycle %0d", channel, hold[channel],
                                     phase_name(phase), cycles));
                check_once(id + 1, search[channel] === active,
                           $sformatf("channel %0d search %b in %s at cycle %0d", channel, search[channel],
                                     phase_name(phase), cycles));
                check_once(id + 2, hyst[channel] === (running ? hyst_pin : 2'b00),
                           $sformatf("channel %0d hyst %b in %s at cycle %0d with hyst_pin %b", channel,
                                     hyst[channel], phase_name(phase), cycles, hyst_pin));
                check_once(id + 3, known({code[channel], search[channel], hold[channel], hyst[channel]}),
                           $sformatf("channel %0d outputs unknown in %s at cycle %0d (code %b search %b hold %b hyst %b)",
                                     channel, phase_name(phase), cycles, code[channel], search[channel],
                                     hold[channel], hyst[channel]));
                check_once(id + 5, known(channel_trim(channel)),
                           $sformatf("channel %0d trim %b in %s at cycle %0d", channel, channel_trim(channel),
                                     phase_name(phase), cycles));

                case (phase)
                    Reset, Settle: begin
                        check_once(id + 4, code[channel] === 6'd32,
                                   $sformatf("channel %0d code %0d in %s at cycle %0d, expected 32", channel,
                                             code[channel], phase_name(phase), cycles));
                    end
                    Release, Run: begin
                        if (release_trim[channel] < 0) release_trim[channel] = channel_trim(channel);
                        check_once(id + 4, code[channel] === saturate(release_trim[channel] + thr),
                                   $sformatf("channel %0d code %0d in %s at cycle %0d, expected trim %0d + thr %0d",
                                             channel, code[channel], phase_name(phase), cycles,
                                             release_trim[channel], thr));
                    end
                    default: ;
                endcase
            end
        end
    end

    // Check every code after done
    task automatic check_codes();
        int expected;
        repeat (2) @(negedge clk);
        for (int channel = 0; channel < Channels; channel++) begin
            expected = saturate(expected_trim(offset_mv[channel]) + thr);
            if (code[channel] !== expected)
                fail($sformatf("channel %0d code %0d after done, expected %0d (offset %.3f mV, thr %0d)", channel,
                               code[channel], expected, offset_mv[channel], thr));
        end
        #5;
    endtask

    // Set the offsets and pins, then reset the logic
    task automatic start_calibration(input real offset0, input real offset1, input real offset2, input real offset3,
                                     input int threshold, input int hysteresis);
        offset_mv[0] = offset0;
        offset_mv[1] = offset1;
        offset_mv[2] = offset2;
        offset_mv[3] = offset3;
        thr          = threshold;
        hyst_pin     = hysteresis;
        reset_logic();
    endtask

    // Trim all four channels at once
    task automatic calibrate(input real offset0, input real offset1, input real offset2, input real offset3,
                             input int threshold, input int hysteresis);
        start_calibration(offset0, offset1, offset2, offset3, threshold, hysteresis);
        wait_done();
        check_codes();
    endtask

    // Keep one channel in its release phase past the others, then let it finish
    task automatic late_case(input int channel);
        logic [Channels-1:0] own_done;

        begin_case($sformatf("channel_%0d_late", channel));
        start_calibration(code_centre(5), code_centre(27), code_centre(40), code_centre(61), 2, 3);

        // The force stands for a channel that finishes later than the others
        wait (cycles == DoneCycle - 2);
        @(negedge clk);
        late_channel = channel;
        case (channel)
            0: force dut.cal[0].cal.state = dut.cal[0].cal.Release;
            1: force dut.cal[1].cal.state = dut.cal[1].cal.Release;
            2: force dut.cal[2].cal.state = dut.cal[2].cal.Release;
            default: force dut.cal[3].cal.state = dut.cal[3].cal.Release;
        endcase
        wait (cycles == DoneCycle + LateCycles);
        @(negedge clk);
        if (done !== 1'b0) fail($sformatf("done %b while channel %0d is not done", done, channel));

        // Its release count runs on from where it stands
        case (channel)
            0: release dut.cal[0].cal.state;
            1: release dut.cal[1].cal.state;
            2: release dut.cal[2].cal.state;
            default: release dut.cal[3].cal.state;
        endcase
        own_done = channel_done();
        for (int waited = 0; waited < TimeoutCycles && own_done[channel] !== 1'b1; waited++) begin
            @(posedge clk);
            #1 own_done = channel_done();
            if (own_done[channel] !== 1'b1 && done !== 1'b0)
                fail($sformatf("done %b at cycle %0d before channel %0d", done, cycles, channel));
        end
        if (own_done[channel] !== 1'b1) fail($sformatf("channel %0d never finished", channel));
        else if (done !== 1'b1) fail($sformatf("done %b once channel %0d is done", done, channel));
        late_channel = -1;
        check_codes();
    endtask

    initial begin : stimulus
        real offset [Channels];
        int  threshold;
        int  hysteresis;

        for (int channel = 0; channel < Channels; channel++) begin
            offset_mv[channel]    = 0.0;
            release_trim[channel] = -1;
        end

        // Every trim code once, four different codes in each case
        for (int index = 0; index < 16; index++) begin
            begin_case($sformatf("codes_%0d", index));
            calibrate(code_centre(4 * index), code_centre((4 * index + 17) % 64), code_centre((4 * index + 34) % 64),
                      code_centre((4 * index + 51) % 64), 0, index % 4);
        end

        // Offsets beyond the trim range next to the end codes
        begin_case("range_ends");
        calibrate(100.0, -100.0, code_centre(63), code_centre(0), 0, 1);

        // Random offsets, thresholds and hysteresis
        for (int index = 0; index < RandomCases; index++) begin
            for (int channel = 0; channel < Channels; channel++) offset[channel] = random_offset();
            threshold  = $unsigned($random(seed)) % 16;
            hysteresis = $unsigned($random(seed)) % 4;
            begin_case($sformatf("random_%0d", index));
            calibrate(offset[0], offset[1], offset[2], offset[3], threshold, hysteresis);
        end

        // Saturation of trim + thr on some channels only
        begin_case("saturation");
        calibrate(code_centre(48), code_centre(49), code_centre(63), code_centre(20), 15, 2);

        // Threshold and hysteresis pins changed after done
        begin_case("pins_after_done");
        calibrate(code_centre(50), code_centre(3), code_centre(33), code_centre(60), 0, 0);
        for (int value = 0; value < 16; value++) begin
            @(negedge clk);
            #3 thr = value;
        end
        for (int value = 0; value < 4; value++) begin
            @(negedge clk);
            #3 hyst_pin = value;
        end
        repeat (2) @(negedge clk);

        // One channel later than the others, first and last
        late_case(0);
        late_case(3);

        // Second reset during the search with new offsets
        begin_case("reset_in_search");
        start_calibration(code_centre(7), code_centre(12), code_centre(44), code_centre(58), 0, 0);
        wait (cycles == 30);
        calibrate(code_centre(58), code_centre(1), code_centre(31), code_centre(9), 0, 0);

        // Hit on one channel while hold is high, timed so that an uncut pulse would keep bit 4
        begin_case("hit_during_search");
        start_calibration(code_centre(37), code_centre(37), code_centre(37), code_centre(37), 0, 0);
        wait (cycles == 23);
        @(negedge clk);
        chain[2].model.hit(100.0);
        wait_done();
        check_codes();

        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        $finish;
    end

endmodule
