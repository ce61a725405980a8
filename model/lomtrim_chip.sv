// Lomtrim reader: the controller's RTL around the real-number model of the analog core.

`timescale 1ns / 1ps
`default_nettype none

module lomtrim_chip (
    input  wire  clk,
    input  wire  pg,
    input  wire  margin,
    input  wire  margin_high,
    output logic sout,
    output logic sen,
    output logic valid,
    output logic cal_fail
);

    logic       q_ri, q_rb;
    logic       bias_en, settle, over, sample, rst_b, fire, load, shift_en, clr_b;
    logic [3:0] code;

    lomtrim_ctrl controller (
        .clk, .pg, .q_ri, .q_rb, .margin, .margin_high, .bias_en, .settle, .code, .over, .sample,
        .rst_b, .fire, .load, .shift_en, .clr_b, .sen, .valid, .cal_fail
    );

    lomtrim_core_model core (
        .clk, .pg, .bias_en, .settle, .code, .over, .sample, .rst_b, .fire,
        .load, .shift_en, .clr_b, .sout, .q_ri, .q_rb
    );

endmodule

`default_nettype wire
