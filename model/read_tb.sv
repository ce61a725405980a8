// One power-up read of the chip model at the corner that its parameter file describes.

`timescale 1ns / 1ps

module read_tb;

    localparam real PERIOD = 20.0;
    localparam int  TIMEOUT_CYCLES = 200;

    logic clk = 1'b0;
    logic pg = 1'b0;
    logic margin = 1'b0;
    logic margin_high = 1'b0;
    logic sout, sen, valid, cal_fail;

    lomtrim_chip chip (.clk, .pg, .margin, .margin_high, .sout, .sen, .valid, .cal_fail);

    always #(PERIOD / 2) clk = ~clk;

    // DECISION RECORD
    // vref and the data fuse nodes as the latches hold them at the read decision.
    int  decisions = 0;
    int  read_code;
    real read_vref;
    real read_fuse [8];

    always @(negedge chip.sample) if (pg) begin
        decisions++;
        if (decisions == 10) read_code = chip.code;
        #0.01;
        if (decisions == 10) begin
            read_vref = chip.core.held_vref;
            for (int k = 0; k < 8; k++) read_fuse[k] = chip.core.held_fuse[k];
        end
    end

    // TRIM BANK
    logic [9:0] word = '0;
    int         bits = 0;

    always @(posedge clk) if (pg && sen) begin
        if (bits < 10) word[bits] = sout;
        bits++;
    end

    initial begin
        string   path;
        realtime t_pg, t_valid;
        int      errors;
        real     window, distance;
        logic [9:0] expected;
        int      mode = 0;                 // 0 normal, 1 raised, 2 lowered

        if (!$value$plusargs("params=%s", path)) $fatal(1, "no +params");
        if ($value$plusargs("margin_mode=%d", mode)) ;
        if (mode < 0 || mode > 2) $fatal(1, "no margin mode %0d", mode);
        margin = mode != 0;
        margin_high = mode == 1;
        chip.core.read_parameters(path);
        if ($value$plusargs("ripple_pp=%g", chip.core.ripple_pp)) ;
        if ($value$plusargs("ripple_phase=%g", chip.core.ripple_phase)) ;
        for (int k = 0; k < 10; k++) chip.core.offset[k] = chip.core.offset_mean;

        // A fuse above 1 kohm is blown and reads 1.
        for (int k = 0; k < 10; k++) expected[k] = chip.core.r_fuse[k] > 1e3;

        repeat (3) @(posedge clk);
        #5.3 pg = 1'b1;
        t_pg = $realtime;
        fork
            @(posedge valid) t_valid = $realtime;
            repeat (TIMEOUT_CYCLES) @(posedge clk);
        join_any
        disable fork;
        if (valid !== 1'b1) $fatal(1, "valid did not rise");
        repeat (2) @(posedge clk);

        window = 1.0;
        for (int k = 0; k < 8; k++) begin
            distance = (expected[k] ? 1.0 : -1.0) * (read_fuse[k] - read_vref);
            if (distance < window) window = distance;
        end

        $display("c_ri = %0d", chip.controller.ri_code);
        $display("c_rb = %0d", chip.controller.rb_code);
        $display("vref_code = %0d", read_code);
        $display("window_mv = %.2f", 1e3 * window);
        $display("read_vref_mv = %.2f", 1e3 * read_vref);
        $display("word = %0d", word);
        errors = 0;
        for (int k = 0; k < 10; k++) if (word[k] !== expected[k]) errors++;
        $display("bit_errors = %0d", errors);
        $display("cal_failed = %0d", cal_fail);
        $display("t_valid_ns = %.1f", t_valid - t_pg);
        $finish(0);
    end

endmodule
