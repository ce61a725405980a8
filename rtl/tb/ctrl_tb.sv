// Self-checking testbench of the controller sequence with behavioural replica slices.

`timescale 1ns / 1ps

module ctrl_tb;

    localparam real PERIOD = 20.0;
    localparam int  PG_TO_VALID = 72;
    localparam int  DECISIONS = 10;
    localparam int  TIMEOUT_CYCLES = 100;
    localparam logic [9:0] PATTERN = 10'b10_0110_1101;   // rb ri d7 ... d0

    // DUT
    logic       clk = 1'b0;
    logic       pg;
    logic       q_ri = 1'b0;
    logic       q_rb = 1'b0;
    logic       margin = 1'b0;
    logic       margin_high = 1'b0;
    logic       bias_en, settle, over, sample, rst_b, fire;
    logic       load, shift_en, clr_b, sen, valid, cal_fail;
    logic [3:0] code;

    lomtrim_ctrl dut (
        .clk, .pg, .q_ri, .q_rb, .margin, .margin_high, .bias_en, .settle, .code, .over, .sample,
        .rst_b, .fire, .load, .shift_en, .clr_b, .sen, .valid, .cal_fail
    );

    always #(PERIOD / 2) clk = ~clk;

    int failures = 0;

    task automatic fail(input string message);
        failures++;
        $display("FAIL at %0.1f ns: %s", $realtime, message);
    endtask

    function automatic bit powered_down();
        return bias_en === 1'b0 && settle === 1'b0 && code === 4'd0 && over === 1'b0
            && sample === 1'b0 && rst_b === 1'b0 && fire === 1'b0 && load === 1'b0
            && shift_en === 1'b0 && clr_b === 1'b0 && sen === 1'b0 && valid === 1'b0
            && cal_fail === 1'b0;
    endfunction

    // REPLICA SLICES
    // Comparators against the ladder tap that was selected when sample fell.
    // q appears a few ns after fire and drops shortly after fire falls.
    real vdd = 1.2;
    real v_ri, v_rb;
    real held_ref, held_ri, held_rb;
    int  late_fault = 0;   // 1: ri opens, 2: rb shorts, after the searches

    function automatic real tap_voltage(input logic [3:0] tap, input logic overrange);
        return overrange ? vdd * 24.0 / 32.0 : vdd * (tap + 0.5) / 32.0;
    endfunction

    always @(negedge sample) begin
        held_ref = tap_voltage(code, over);
        held_ri  = v_ri;
        held_rb  = v_rb;
    end

    always @(posedge fire) begin
        #3;
        if (fire) begin
            q_ri = held_ri > held_ref;
            q_rb = held_rb > held_ref;
        end
    end

    always @(negedge fire or negedge rst_b or negedge pg) begin
        #0.3;
        q_ri = 1'b0;
        q_rb = 1'b0;
    end

    // RUN RECORD
    int        edges, valid_edge, settle_cycles, bias_cycles, load_cycles;
    int        shift_cycles, sen_edges, shifts, decision;
    int        settle_edge, first_sample_edge, bias_off_edge, load_edge, sen_off_edge;
    logic [3:0] trial [DECISIONS];
    logic       trial_over [DECISIONS];
    logic       answer_ri [DECISIONS];
    logic       answer_rb [DECISIONS];
    realtime    t_code, t_rst_rise, t_rst_fall, t_sample_rise, t_sample_fall, t_fire_rise;
    logic [9:0] chain, word;
    int         word_bits;

    task automatic clear_record();
        edges = 0; valid_edge = -1; settle_cycles = 0; bias_cycles = 0; load_cycles = 0;
        shift_cycles = 0; sen_edges = 0; shifts = 0; decision = 0;
        settle_edge = -1; first_sample_edge = -1; bias_off_edge = -1; load_edge = -1;
        sen_off_edge = -1; word = 10'd0; word_bits = 0; chain = 10'd0;
        for (int i = 0; i < DECISIONS; i++) begin
            trial[i] = 4'hx; trial_over[i] = 1'bx; answer_ri[i] = 1'bx; answer_rb[i] = 1'bx;
        end
    endtask

    // Values sampled at a rising edge are those of the cycle before it.
    always @(posedge clk) if (pg) begin
        edges++;
        if (sen) begin
            sen_edges++;
            if (word_bits < 10) word[word_bits] = chain[0];
            word_bits++;
        end
    end

    // Values 1 ns after a rising edge are those of the cycle it starts.
    always @(posedge clk) if (pg) begin
        #1;
        if (settle) settle_cycles++;
        if (bias_en) bias_cycles++;
        if (load) load_cycles++;
        if (shift_en) shift_cycles++;
        if (settle && settle_edge < 0) settle_edge = edges;
        if (sample && first_sample_edge < 0) first_sample_edge = edges;
        if (!bias_en && settle_edge >= 0 && bias_off_edge < 0) bias_off_edge = edges;
        if (load && load_edge < 0) load_edge = edges;
        if (!sen && load_edge >= 0 && sen_off_edge < 0) sen_off_edge = edges;
        if (valid && valid_edge < 0) valid_edge = edges;
        if (clr_b !== (load || shift_en)) fail("clr_b does not follow load or shift_en");
    end

    always @(negedge clk) if (pg) begin
        #1;
        if (clr_b !== (load || shift_en)) fail("clr_b does not follow load or shift_en");
    end

    // SHIFT CHAIN AND TRIM BANK
    // Shifts happen in the clk-low half, as phi2 does in the stages.
    always @(negedge clk) if (pg) begin
        if (load) chain = PATTERN;
        else if (shift_en) begin
            chain = {1'b0, chain[9:1]};
            shifts++;
        end else if (!clr_b) chain = 10'd0;
    end

    // DECISION TIMING
    always @(code or over) t_code = $realtime;
    always @(negedge rst_b) t_rst_rise = $realtime;
    always @(posedge rst_b) t_rst_fall = $realtime;

    always @(posedge sample) if (pg) begin
        if (decision < DECISIONS) begin
            trial[decision] = code;
            trial_over[decision] = over;
        end
        t_sample_rise = $realtime;
        if (rst_b !== 1'b1 || fire !== 1'b0) fail("sample rose with the latch reset or fired");
        if ($realtime - t_rst_fall != PERIOD / 2) fail("rst did not fall half a cycle before sample");
        if ($realtime - t_rst_rise < PERIOD) fail("rst was not high from a cycle before sample");
    end

    always @(negedge sample) if (pg) begin
        t_sample_fall = $realtime;
        if ($realtime - t_code < 3 * PERIOD) fail("vref had less than 60 ns before sample fell");
        if ($realtime - t_sample_rise != 2 * PERIOD) fail("sample was not high for two cycles");
    end

    always @(posedge fire) if (pg) begin
        t_fire_rise = $realtime;
        if ($realtime - t_sample_fall != PERIOD / 2) fail("fire did not rise half a cycle after sample fell");
        if (rst_b !== 1'b1) fail("fire rose with the latch reset");
        #5;
        if (decision < DECISIONS) begin
            answer_ri[decision] = q_ri;
            answer_rb[decision] = q_rb;
        end
        decision++;
        if (decision == DECISIONS - 1 && late_fault == 1) v_ri = vdd;
        if (decision == DECISIONS - 1 && late_fault == 2) v_rb = 0.0;
    end

    always @(negedge fire) if (pg && decision < DECISIONS) begin
        if ($realtime - t_fire_rise != PERIOD) fail("fire was not high for one cycle");
    end

    // EXPECTED SEARCH RESULT
    // The largest code whose tap lies below the node, 0 if none does.
    function automatic int search_result(input real node);
        int result = 0;
        for (int k = 0; k < 16; k++)
            if (tap_voltage(k[3:0], 1'b0) < node) result = k;
        return result;
    endfunction

    function automatic logic [3:0] resolve(input logic [3:0] trial_code, input logic keep, input int position);
        logic [3:0] bit_mask = 4'b1000 >> position;
        return keep ? trial_code : trial_code & ~bit_mask;
    endfunction

    // ONE READ
    task automatic run_read(input string name, input real supply, input real ri, input real rb,
                            input int expected_ri, input int expected_rb, input int expected_read,
                            input bit expected_fail, input real pg_delay);
        logic [3:0] found_ri, found_rb, expected_trial;
        int cycles;

        pg = 1'b0;
        repeat (3) @(posedge clk);
        vdd = supply;
        v_ri = ri;
        v_rb = rb;
        if (search_result(ri) != expected_ri || search_result(rb) != expected_rb)
            fail($sformatf("%s: expected codes do not follow the tap rule", name));
        clear_record();
        #(pg_delay);
        pg = 1'b1;

        cycles = 0;
        while (valid !== 1'b1 && cycles < TIMEOUT_CYCLES) begin
            @(posedge clk);
            cycles++;
        end
        repeat (3) @(posedge clk);
        #1;

        // Sequence lengths
        if (valid_edge != PG_TO_VALID) fail($sformatf("%s: valid after %0d edges", name, valid_edge));
        if (settle_edge != 3) fail($sformatf("%s: settle after %0d edges", name, settle_edge));
        if (settle_cycles != 4) fail($sformatf("%s: settle for %0d cycles", name, settle_cycles));
        if (first_sample_edge - settle_edge != 9) fail($sformatf("%s: first sample %0d cycles after settle", name, first_sample_edge - settle_edge));
        if (bias_cycles != 58) fail($sformatf("%s: bias_en for %0d cycles", name, bias_cycles));
        if (load_cycles != 1 || load_edge != bias_off_edge) fail($sformatf("%s: load for %0d cycles", name, load_cycles));
        if (sen_edges != 10) fail($sformatf("%s: sen high at %0d rising edges", name, sen_edges));
        if (shift_cycles != 9 || shifts != 9) fail($sformatf("%s: %0d shift cycles and %0d shifts", name, shift_cycles, shifts));
        if (valid_edge - sen_off_edge != 1) fail($sformatf("%s: valid %0d cycles after sen", name, valid_edge - sen_off_edge));
        if (word !== PATTERN) fail($sformatf("%s: trim bank received %b", name, word));
        if (decision != DECISIONS) fail($sformatf("%s: %0d decisions", name, decision));

        // Searches, from the trial codes and the replica answers
        for (int i = 0; i < 8; i++) begin
            int position = i % 4;
            if (position == 0) expected_trial = 4'b1000;
            else expected_trial = resolve(trial[i - 1], i < 4 ? answer_ri[i - 1] : answer_rb[i - 1], position - 1)
                                  | 4'b1000 >> position;
            if (trial[i] !== expected_trial || trial_over[i] !== 1'b0)
                fail($sformatf("%s: decision %0d tried %b", name, i, trial[i]));
        end
        found_ri = resolve(trial[3], answer_ri[3], 3);
        found_rb = resolve(trial[7], answer_rb[7], 3);
        if (found_ri != expected_ri) fail($sformatf("%s: c_ri %0d, expected %0d", name, found_ri, expected_ri));
        if (found_rb != expected_rb) fail($sformatf("%s: c_rb %0d, expected %0d", name, found_rb, expected_rb));
        if (trial_over[8] !== 1'b1) fail($sformatf("%s: no overrange decision", name));
        if (trial[9] !== 4'(expected_read) || trial_over[9] !== 1'b0)
            fail($sformatf("%s: read code %0d", name, trial[9]));

        // Final state
        if (valid !== 1'b1) fail($sformatf("%s: valid low", name));
        if (cal_fail !== expected_fail) fail($sformatf("%s: cal_fail %b", name, cal_fail));
        if (bias_en !== 1'b0 || settle !== 1'b0 || code !== 4'd0 || over !== 1'b0 || sample !== 1'b0
            || rst_b !== 1'b0 || fire !== 1'b0 || load !== 1'b0 || shift_en !== 1'b0 || clr_b !== 1'b0
            || sen !== 1'b0)
            fail($sformatf("%s: done state not at the rails", name));

        $display("%-24s c_ri %2d  c_rb %2d  read %2d  cal_fail %b  valid at edge %0d",
                 name, found_ri, found_rb, trial[9], cal_fail, valid_edge);
    endtask

    // POWER-GOOD FALL
    // pg falls a given number of edges after it rose, in either clock phase.
    task automatic drop_pg(input int edges_before, input real offset);
        pg = 1'b0;
        repeat (3) @(posedge clk);
        v_ri = 0.004;
        v_rb = 0.4;
        vdd = 1.2;
        clear_record();
        #1;
        pg = 1'b1;
        repeat (edges_before) @(posedge clk);
        #(offset);
        pg = 1'b0;
        #0.01;
        if (!powered_down()) fail($sformatf("pg fall after %0d edges: outputs not powered down", edges_before));
        for (int i = 0; i < 6; i++) begin
            @(clk);
            #1;
            if (!powered_down()) fail($sformatf("pg fall after %0d edges: outputs left power-down", edges_before));
        end
    endtask

    // CASES
    int drop_edges [22] = '{1, 2, 3, 5, 8, 11, 12, 13, 14, 27, 43, 56, 58, 60, 61, 65, 70, 71, 72, 73, 80, 90};

    initial begin
        pg = 1'b0;
        v_ri = 0.004;
        v_rb = 0.4;
        repeat (4) @(posedge clk);
        #1;
        if (!powered_down()) fail("outputs not powered down with pg low");

        run_read("typical", 1.2, 0.004, 0.4, 0, 10, 5, 1'b0, 1.0);
        run_read("slow", 1.08, 0.003, 0.582, 0, 15, 7, 1'b0, 9.5);
        run_read("fast", 1.32, 0.005, 0.25, 0, 5, 2, 1'b0, 12.0);
        run_read("ri above first taps", 1.2, 0.06, 0.4, 1, 10, 5, 1'b0, 19.5);
        run_read("rb above tap 15", 1.2, 0.004, 0.7, 0, 15, 7, 1'b0, 5.0);
        run_read("two codes apart", 1.2, 0.004, 0.1, 0, 2, 1, 1'b0, 3.0);
        run_read("one code apart", 1.2, 0.004, 0.07, 0, 1, 0, 1'b1, 3.0);
        run_read("rb open", 1.2, 0.004, 1.2, 0, 15, 7, 1'b1, 7.0);
        run_read("rb overrange", 1.2, 0.004, 0.95, 0, 15, 7, 1'b1, 7.0);
        run_read("rb shorted", 1.2, 0.004, 0.0, 0, 0, 0, 1'b1, 7.0);
        run_read("ri open", 1.2, 1.2, 0.4, 15, 10, 12, 1'b1, 7.0);
        late_fault = 1;
        run_read("ri opens before read", 1.2, 0.004, 0.4, 0, 10, 5, 1'b1, 7.0);
        late_fault = 2;
        run_read("rb shorts before read", 1.2, 0.004, 0.4, 0, 10, 5, 1'b1, 7.0);
        late_fault = 0;

        foreach (drop_edges[i])
            drop_pg(drop_edges[i], i % 2 ? 14.0 : 4.0);
        run_read("after pg falls", 1.2, 0.004, 0.4, 0, 10, 5, 1'b0, 1.0);

        // MARGIN MODES
        // Raised and lowered by (span - 1) / 4 codes, at least one, from the mid code.
        margin = 1'b1;
        margin_high = 1'b1;
        run_read("typical, margin-high", 1.2, 0.004, 0.4, 0, 10, 7, 1'b0, 1.0);
        run_read("slow, margin-high", 1.08, 0.003, 0.582, 0, 15, 10, 1'b0, 9.5);
        run_read("fast, margin-high", 1.32, 0.005, 0.25, 0, 5, 3, 1'b0, 12.0);
        run_read("ri above first taps, margin-high", 1.2, 0.06, 0.4, 1, 10, 7, 1'b0, 19.5);
        run_read("two codes apart, margin-high", 1.2, 0.004, 0.1, 0, 2, 2, 1'b0, 3.0);
        run_read("one code apart, margin-high", 1.2, 0.004, 0.07, 0, 1, 0, 1'b1, 3.0);
        margin_high = 1'b0;
        run_read("typical, margin-low", 1.2, 0.004, 0.4, 0, 10, 3, 1'b0, 1.0);
        run_read("slow, margin-low", 1.08, 0.003, 0.582, 0, 15, 4, 1'b0, 9.5);
        run_read("fast, margin-low", 1.32, 0.005, 0.25, 0, 5, 1, 1'b0, 12.0);
        run_read("ri above first taps, margin-low", 1.2, 0.06, 0.4, 1, 10, 3, 1'b0, 19.5);
        run_read("two codes apart, margin-low", 1.2, 0.004, 0.1, 0, 2, 1, 1'b0, 3.0);
        run_read("codes 1 and 3, margin-low", 1.2, 0.06, 0.15, 1, 3, 2, 1'b0, 3.0);
        run_read("one code apart, margin-low", 1.2, 0.004, 0.07, 0, 1, 0, 1'b1, 3.0);
        margin = 1'b0;

        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
