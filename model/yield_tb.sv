// Many power-up reads of the chip model, each a new part with its own fuses and offsets.

`timescale 1ns / 1ps

module yield_tb;

    localparam real PERIOD = 20.0;
    localparam int  TIMEOUT_CYCLES = 200;

    logic clk = 1'b0;
    logic pg = 1'b0;
    logic margin = 1'b0;                // normal reads
    logic margin_high = 1'b0;
    logic sout, sen, valid, cal_fail;

    lomtrim_chip chip (.clk, .pg, .margin, .margin_high, .sout, .sen, .valid, .cal_fail);

    always #(PERIOD / 2) clk = ~clk;

    // RANDOM DRAWS
    function automatic real uniform();
        return ($urandom() + 0.5) / 4294967296.0;
    endfunction

    function automatic real normal();
        return $sqrt(-2.0 * $ln(uniform())) * $cos(2.0 * 3.141592653589793 * uniform());
    endfunction

    // READ DECISION
    // Margin of each data fuse at the read: its node against the held vref and its own offset.
    int  decisions;
    real margin_min, window_min;
    logic [9:0] expected;

    always @(negedge chip.sample) if (pg) begin
        decisions++;
        #0.01;
        if (decisions == 10)
            for (int k = 0; k < 8; k++) begin
                real sign, window, margin;
                sign   = expected[k] ? 1.0 : -1.0;
                window = sign * (chip.core.held_fuse[k] - chip.core.held_vref);
                margin = sign * (chip.core.held_fuse[k] - chip.core.held_vref - chip.core.offset[k]);
                if (window < window_min) window_min = window;
                if (margin < margin_min) margin_min = margin;
            end
    end

    // TRIM BANK
    logic [9:0] word;
    int         bits;

    always @(posedge clk) if (pg && sen) begin
        if (bits < 10) word[bits] = sout;
        bits++;
    end

    initial begin
        string path;
        int    words, seed, word_errors, bit_errors, cal_fails, timeouts, errors;
        real   ripple_pp, r_intact, r_blown, worst_window, worst_margin;
        int    worst_word;

        if (!$value$plusargs("params=%s", path)) $fatal(1, "no +params");
        if (!$value$plusargs("words=%d", words)) words = 10000;
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        if (!$value$plusargs("ripple_pp=%g", ripple_pp)) ripple_pp = 0.08;
        chip.core.read_parameters(path);
        void'($urandom(seed));

        // The data fuses spread from 0.75 to 1.5 times the replicas of their material.
        r_intact = chip.core.r_fuse[8];
        r_blown  = chip.core.r_fuse[9];

        word_errors = 0;
        bit_errors = 0;
        cal_fails = 0;
        timeouts = 0;
        worst_window = 1.0;
        worst_margin = 1.0;
        worst_word = -1;

        for (int n = 0; n < words; n++) begin

            // PART
            for (int k = 0; k < 8; k++) begin
                expected[k] = $urandom() % 2;
                chip.core.r_fuse[k] = (expected[k] ? r_blown : r_intact) * (0.75 + 0.75 * uniform());
            end
            expected[8] = 1'b0;
            expected[9] = 1'b1;
            for (int k = 0; k < 10; k++)
                chip.core.offset[k] = chip.core.offset_mean + chip.core.offset_sigma * normal();

            // RIPPLE
            // Alternate words take the opposite polarity at a new phase.
            chip.core.ripple_pp = n % 2 ? -ripple_pp : ripple_pp;
            chip.core.ripple_phase = 360.0 * uniform();

            // READ
            decisions = 0;
            bits = 0;
            word = '0;
            window_min = 1.0;
            margin_min = 1.0;
            pg = 1'b0;
            repeat (3) @(posedge clk);
            #5.3 pg = 1'b1;
            fork
                @(posedge valid);
                repeat (TIMEOUT_CYCLES) @(posedge clk);
            join_any
            disable fork;
            @(posedge clk);
            if (valid !== 1'b1) timeouts++;

            errors = 0;
            for (int k = 0; k < 10; k++) if (word[k] !== expected[k]) errors++;
            bit_errors += errors;
            if (errors > 0) word_errors++;
            if (cal_fail) cal_fails++;
            if (window_min < worst_window) worst_window = window_min;
            if (margin_min < worst_margin) begin
                worst_margin = margin_min;
                worst_word = n;
            end
        end

        $display("words = %0d", words);
        $display("bit_errors = %0d", bit_errors);
        $display("word_errors = %0d", word_errors);
        $display("cal_fails = %0d", cal_fails);
        $display("timeouts = %0d", timeouts);
        $display("window_min_mv = %.2f", 1e3 * worst_window);
        $display("margin_min_mv = %.2f", 1e3 * worst_margin);
        $display("worst_word = %0d", worst_word);
        $finish(0);
    end

endmodule
