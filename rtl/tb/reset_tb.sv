// Reset test that counts the controller output bits ever seen unknown.

`timescale 1ns / 1ps

module reset_tb;

    localparam real PERIOD = 20.0;

    logic       clk = 1'b0;
    logic       pg;           // unknown until the supply comes up
    logic       q_ri = 1'b0;
    logic       q_rb;
    logic       margin = 1'b0;
    logic       margin_high = 1'b1;
    logic       bias_en, settle, over, sample, rst_b, fire;
    logic       load, shift_en, clr_b, sen, valid, cal_fail;
    logic [3:0] code;

    lomtrim_ctrl dut (
        .clk, .pg, .q_ri, .q_rb, .margin, .margin_high, .bias_en, .settle, .code, .over, .sample,
        .rst_b, .fire, .load, .shift_en, .clr_b, .sen, .valid, .cal_fail
    );

    always #(PERIOD / 2) clk = ~clk;

    // The blown replica answers 1 whenever the latches fire.
    assign q_rb = fire === 1'b1;

    // UNKNOWN CHECK
    logic [15:0] unknown_seen = 16'd0;
    int          checks = 0;

    task automatic check(input string when);
        logic [15:0] outputs;
        outputs = {bias_en, settle, code, over, sample, rst_b, fire, load, shift_en, clr_b, sen,
                   valid, cal_fail};
        checks++;
        for (int i = 0; i < 16; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
                if (!unknown_seen[i]) $display("unknown output bit %0d %s", i, when);
                unknown_seen[i] = 1'b1;
            end
    endtask

    task automatic check_edges(input int count, input string when);
        repeat (count) begin
            @(clk);
            #1 check(when);
        end
    endtask

    int unknown_outputs;

    initial begin
        #1 pg = 1'b0;
        #1 check("with pg low before any clock edge");
        check_edges(8, "with pg low");

        #3 pg = 1'b1;
        check_edges(140, "after pg rose");

        #4 pg = 1'b0;
        #0.1 check("as pg fell after valid");
        check_edges(6, "after pg fell");

        // The second power-up reads in margin-high.
        margin = 1'b1;
        #2 pg = 1'b1;
        check_edges(71, "after pg rose again");
        #13 pg = 1'b0;
        #0.1 check("as pg fell during the read");
        check_edges(6, "after pg fell during the read");

        unknown_outputs = 0;
        foreach (unknown_seen[i]) unknown_outputs += unknown_seen[i];
        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
