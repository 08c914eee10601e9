// JONTO model pulse runs

`timescale 1ns / 1ps

module jonto_model_pulse_tb;

    // Pulses every 2 us, so the bipolar tail of the last one has settled
    localparam realtime Spacing = 2000.0;
    localparam realtime Window  = 400.0;

    logic [5:0] code;
    logic       tot, cmp;
    real        offset_mv, preamp_mv, stage1_mv, shaper_mv, dac_mv;
    real        first_fc, last_fc, step_fc, threshold_mv, charge_fc;
    real        peak_mv, peak_ns, rise_ns, fall_ns;
    realtime    start;
    string      wave_path;
    int         wave;

    jonto_model model (
        .code     (code),
        .search   (1'b0),
        .hold     (1'b0),
        .hyst     (2'b00),
        .offset_mv(offset_mv),
        .tot      (tot),
        .cmp      (cmp),
        .preamp_mv(preamp_mv),
        .stage1_mv(stage1_mv),
        .shaper_mv(shaper_mv),
        .dac_mv   (dac_mv)
    );

    // Track the peak and the edges of tot
    always @(shaper_mv) begin
        if ($realtime >= start && $realtime < start + Window && shaper_mv > peak_mv) begin
            peak_mv = shaper_mv;
            peak_ns = $realtime - start;
        end
    end

    // Write the shaper output every 0.5 ns inside each window
    always #0.5 begin
        if (wave != 0 && $realtime >= start && $realtime < start + Window)
            $fwrite(wave, "%g %g %.6g\n", charge_fc, $realtime - start, shaper_mv);
    end

    always @(posedge tot) if (rise_ns < 0.0) rise_ns = $realtime - start;
    always @(negedge tot) if (fall_ns < 0.0) fall_ns = $realtime - start;

    initial begin
        if (!$value$plusargs("first_fc=%f", first_fc)) first_fc = 20.0;
        if (!$value$plusargs("last_fc=%f", last_fc)) last_fc = first_fc;
        if (!$value$plusargs("step_fc=%f", step_fc)) step_fc = 1.0;
        if (!$value$plusargs("threshold_mv=%f", threshold_mv)) threshold_mv = 1.0e3;
        wave = 0;
        if ($value$plusargs("wave=%s", wave_path)) begin
            wave = $fopen(wave_path, "w");
            if (wave == 0) $fatal(1, "cannot write %s", wave_path);
        end

        // Place the threshold with the DAC at mid-code
        code = 6'd32;
        #1;
        offset_mv = dac_mv - threshold_mv;
        start = 1.0e9;

        // Inject each charge
        for (charge_fc = first_fc; charge_fc <= last_fc + 1.0e-6; charge_fc += step_fc) begin
            #(Spacing);
            peak_mv = 0.0;
            rise_ns = -1.0;
            fall_ns = -1.0;
            start   = $realtime;
            model.hit(charge_fc);
            #(Window);
            $display("pulse charge_fc %g peak_mv %.6g peak_ns %.4g tot_rise_ns %.4g tot_fall_ns %.4g",
                     charge_fc, peak_mv, peak_ns, rise_ns, fall_ns);
        end
        if (wave != 0) $fclose(wave);
        $finish;
    end

endmodule
