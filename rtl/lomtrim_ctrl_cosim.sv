// Controller with one input and one output vector for ngspice d_cosim.

`timescale 1ns / 1ps
`default_nettype none

module lomtrim_ctrl_cosim (
    input  wire [5:0]  digital_in,   // clk pg q_ri q_rb margin margin_high
    output wire [15:0] digital_out   // in the port order of lomtrim_ctrl_a
);

    // The shim maps the first node of each d_cosim list to the vector's MSB.
    wire       clk, pg_in, pg, q_ri, q_rb, margin, margin_high;
    wire       bias_en, settle, over, sample, rst_b, fire;
    wire       load, shift_en, clr_b, sen, valid, cal_fail;
    wire [3:0] code;

    assign {clk, pg_in, q_ri, q_rb, margin, margin_high} = digital_in;

    // The shim sets the inputs to 0 before any process runs, so a pg held low
    // from the start would clear nothing until a clock edge, and never with
    // clk stopped. A 1 ps delay makes the first value of pg an edge that the
    // asynchronous clear sees at time zero.
    assign #0.001 pg = pg_in;

    assign digital_out = {bias_en, settle, code[0], code[1], code[2], code[3],
                          over, sample, rst_b, fire, load, shift_en, clr_b, sen,
                          valid, cal_fail};

    lomtrim_ctrl controller (
        .clk      (clk),
        .pg       (pg),
        .q_ri     (q_ri),
        .q_rb     (q_rb),
        .margin   (margin),
        .margin_high (margin_high),
        .bias_en  (bias_en),
        .settle   (settle),
        .code     (code),
        .over     (over),
        .sample   (sample),
        .rst_b    (rst_b),
        .fire     (fire),
        .load     (load),
        .shift_en (shift_en),
        .clr_b    (clr_b),
        .sen      (sen),
        .valid    (valid),
        .cal_fail (cal_fail)
    );

endmodule

`default_nettype wire
