// Calibration logic testbench

`timescale 1ns / 1ps

module jonto_cal_tb;

    localparam int RandomCases = 16;

    // Stimulus
    logic       clk         = 1'b0;
    logic       rst_n       = 1'b1;
    logic [3:0] thr         = 4'd0;
    logic [1:0] hyst_pin    = 2'd0;
    logic       cmp_unknown = 1'b0;
    real        offset_mv   = 0.0;

    // Logic and model signals
    logic [5:0] code;
    logic       search;
    logic       hold;
    logic [1:0] hyst;
    logic       done;
    logic       tot;
    logic       model_cmp;
    logic       cmp;
    real        preamp_mv;
    real        stage1_mv;
    real        shaper_mv;
    real        dac_mv;

    // Bookkeeping
    int release_trim = -1;
    int seed         = 20261;

    // Mux an unknown onto the comparator line
    assign cmp = cmp_unknown ? 1'bx : model_cmp;

    jonto_cal dut (.*);

    jonto_model model (
        .code      (code),
        .search    (search),
        .hold      (hold),
        .hyst      (hyst),
        .offset_mv (offset_mv),
        .tot       (tot),
        .cmp       (model_cmp),
        .preamp_mv (preamp_mv),
        .stage1_mv (stage1_mv),
        .shaper_mv (shaper_mv),
        .dac_mv    (dac_mv)
    );

    `include "jonto_cal_checks.svh"

    // Hooks for the shared tasks
    function automatic real dac_step();
        return model.dac_step_mv;
    endfunction

    task automatic forget_release_trim();
        release_trim = -1;
    endtask

    task automatic check_reset_outputs();
        if (hold !== 1'b1 || search !== 1'b1 || hyst !== 2'b00 || done !== 1'b0 || code !== 6'd32)
            fail($sformatf("asynchronous reset gave hold %b search %b hyst %b done %b code %b",
                           hold, search, hyst, done, code));
    endtask

    // Check the sequence at every falling edge
    always @(negedge clk) begin : monitor
        phase_t phase;
        logic   active;
        int     id;

        if (armed) begin
            phase  = expected_phase();
            active = (phase == Reset) || (phase == Settle) || (phase == Search);
            id     = 8 * int'(phase);

            check_once(id, hold === active,
                       $sformatf("hold %b in %s at cycle %0d, expected %b", hold, phase_name(phase), cycles, active));
            check_once(id + 1, search === active,
                       $sformatf("search %b in %s at cycle %0d, expected %b", search, phase_name(phase), cycles, active));
            check_once(id + 2, done === (phase == Run),
                       $sformatf("done %b in %s at cycle %0d", done, phase_name(phase), cycles));
            check_once(id + 3, hyst === ((phase == Run) ? hyst_pin : 2'b00),
                       $sformatf("hyst %b in %s at cycle %0d with hyst_pin %b", hyst, phase_name(phase), cycles, hyst_pin));
            check_once(id + 4, known({code, search, hold, hyst, done}),
                       $sformatf("outputs unknown in %s at cycle %0d (code %b search %b hold %b hyst %b done %b)",
                                 phase_name(phase), cycles, code, search, hold, hyst, done));
            check_once(id + 5, known(dut.trim),
                       $sformatf("trim %b in %s at cycle %0d", dut.trim, phase_name(phase), cycles));

            case (phase)
                Reset, Settle: begin
                    check_once(id + 6, code === 6'd32,
                               $sformatf("code %0d in %s at cycle %0d, expected 32", code, phase_name(phase), cycles));
                end
                Release, Run: begin
                    if (release_trim < 0) release_trim = dut.trim;
                    check_once(id + 6, code === saturate(release_trim + thr),
                               $sformatf("code %0d in %s at cycle %0d, expected trim %0d + thr %0d saturated",
                                         code, phase_name(phase), cycles, release_trim, thr));
                end
                default: ;
            endcase
        end
    end

    // Check the code after done
    task automatic check_code();
        int expected;
        expected = saturate(expected_trim(offset_mv) + thr);
        repeat (2) @(negedge clk);
        if (code !== expected)
            fail($sformatf("code %0d after done, expected %0d (offset %.3f mV, thr %0d)", code, expected, offset_mv,
                           thr));
        #5;
    endtask

    // Set the offset and pins, then reset the logic
    task automatic start_calibration(input real offset, input int threshold, input int hysteresis);
        offset_mv = offset;
        thr       = threshold;
        hyst_pin  = hysteresis;
        reset_logic();
    endtask

    // Run one full calibration
    task automatic calibrate(input real offset, input int threshold, input int hysteresis);
        start_calibration(offset, threshold, hysteresis);
        wait_done();
        check_code();
    endtask

    initial begin : stimulus
        real offset;
        int  threshold;
        int  hysteresis;
        bit  pulse_seen;

        // Every trim code from the middle of its interval
        for (int c = 0; c < 64; c++) begin
            begin_case($sformatf("code_%0d", c));
            calibrate(code_centre(c), 0, c % 4);
        end

        // Offsets beyond the trim range
        begin_case("offset_above_range");
        calibrate(100.0, 0, 1);
        begin_case("offset_below_range");
        calibrate(-100.0, 0, 2);

        // Random offsets, thresholds and hysteresis
        for (int index = 0; index < RandomCases; index++) begin
            offset     = random_offset();
            threshold  = $unsigned($random(seed)) % 16;
            hysteresis = $unsigned($random(seed)) % 4;
            begin_case($sformatf("random_%0d", index));
            calibrate(offset, threshold, hysteresis);
        end

        // Saturation of trim + thr
        begin_case("saturation_at_63");
        calibrate(code_centre(48), 15, 0);
        begin_case("saturation_at_64");
        calibrate(code_centre(49), 15, 0);
        begin_case("saturation_at_78");
        calibrate(code_centre(63), 15, 3);

        // Threshold and hysteresis pins changed after done
        begin_case("pins_after_done");
        calibrate(code_centre(50), 0, 0);
        for (int value = 0; value < 16; value++) begin
            @(negedge clk);
            #3 thr = value;
            #1;
            if (code !== saturate(50 + value))
                fail($sformatf("code %0d with thr %0d after done, expected %0d", code, value, saturate(50 + value)));
        end
        for (int value = 0; value < 4; value++) begin
            @(negedge clk);
            #3 hyst_pin = value;
            #1;
            if (hyst !== value)
                fail($sformatf("hyst %b with hyst_pin %0d after done", hyst, value));
        end
        repeat (2) @(negedge clk);

        // Second reset during run
        begin_case("reset_in_run");
        calibrate(code_centre(10), 2, 1);
        repeat (20) @(negedge clk);
        calibrate(code_centre(41), 2, 1);

        // Second reset during the search
        begin_case("reset_in_search");
        start_calibration(code_centre(7), 0, 0);
        wait (cycles == 30);
        calibrate(code_centre(58), 0, 0);

        // Hit while hold is high, timed so that an uncut pulse would keep bit 4
        begin_case("hit_during_search");
        start_calibration(code_centre(37), 0, 0);
        wait (cycles == 23);
        @(negedge clk);
        model.hit(100.0);
        wait_done();
        check_code();

        // Repeat the hit after done, where it must reach tot
        thr = 3;
        repeat (4) @(negedge clk);
        if (tot !== 1'b0) fail($sformatf("tot %b before the hit after done, expected 0", tot));
        model.hit(100.0);
        pulse_seen = 1'b0;
        repeat (200) begin
            #1;
            if (tot === 1'b1) pulse_seen = 1'b1;
        end
        if (!pulse_seen) fail("a 100 fC hit after done gave no pulse on tot");
        repeat (4) @(negedge clk);

        // Unknown on cmp across the decision of bit 4
        begin_case("cmp_unknown_at_decision");
        start_calibration(code_centre(21), 5, 2);
        wait (cycles == 22);
        @(negedge clk);
        cmp_unknown = 1'b1;
        wait (cycles == 28);
        @(negedge clk);
        cmp_unknown = 1'b0;
        wait_done();
        repeat (2) @(negedge clk);
        if (!known(code)) fail($sformatf("code %b after done", code));

        // Unknown on cmp between decisions, flushed by the synchroniser
        begin_case("cmp_unknown_between_decisions");
        start_calibration(code_centre(44), 3, 1);
        wait (cycles == 32);
        @(negedge clk);
        cmp_unknown = 1'b1;
        @(negedge clk);
        cmp_unknown = 1'b0;
        wait_done();
        check_code();

        // Unknown on cmp through the whole search
        begin_case("cmp_unknown_whole_search");
        cmp_unknown = 1'b1;
        start_calibration(code_centre(12), 0, 3);
        wait_done();
        cmp_unknown = 1'b0;
        repeat (2) @(negedge clk);
        if (!known(code)) fail($sformatf("code %b after done", code));

        // Recover with a clean calibration
        begin_case("after_unknown");
        calibrate(code_centre(29), 0, 0);

        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        $finish;
    end

endmodule
