// Power-up sequencer that calibrates VREF on the replica fuses and reads the fuse bank.

`timescale 1ns / 1ps
`default_nettype none

module lomtrim_ctrl (
    input  wire        clk,
    input  wire        pg,        // power-good, asynchronous, low powers down
    input  wire        q_ri,      // intact replica slice
    input  wire        q_rb,      // blown replica slice
    input  wire        margin,    // margin read, taken at power-up
    input  wire        margin_high, // margin read raises VREF, else lowers it
    output logic       bias_en,
    output logic       settle,
    output logic [3:0] code,
    output logic       over,
    output logic       sample,
    output logic       rst_b,     // latch nodes released, low resets them
    output logic       fire,
    output logic       load,
    output logic       shift_en,
    output logic       clr_b,     // shift chain released, low clears it
    output logic       sen,
    output logic       valid,
    output logic       cal_fail
);

    // SEQUENCE STEPS
    // Step 0 covers the synchroniser. Decisions take five steps each from
    // SEARCH_FIRST on: four against ri, four against rb, overrange, read.
    localparam logic [6:0] SETTLE_FIRST  = 7'd1;
    localparam logic [6:0] SETTLE_LAST   = 7'd4;
    localparam logic [6:0] SEARCH_FIRST  = 7'd9;
    localparam logic [6:0] READ_LAST     = 7'd58;
    localparam logic [6:0] LOAD_STEP     = 7'd59;
    localparam logic [6:0] SHIFT_FIRST   = 7'd60;
    localparam logic [6:0] SHIFT_LAST    = 7'd68;
    localparam logic [6:0] DONE_STEP     = 7'd70;

    localparam logic [2:0] LAST_PHASE    = 3'd4;

    localparam logic [3:0] FIRST_RB      = 4'd4;
    localparam logic [3:0] OVERRANGE     = 4'd8;
    localparam logic [3:0] READ          = 4'd9;

    localparam logic [3:0] TRIAL_MSB     = 4'b1000;

    // POWER-GOOD SYNCHRONISER
    // Every flop is cleared by pg itself. Apart from pg_meta, each one sees its
    // reset value at D until pg_sync rises (q_ri and q_rb are 0 while the slices
    // are off), so the asynchronous release of pg cannot upset it.
    logic pg_meta, pg_sync;

    always_ff @(posedge clk or negedge pg)
        if (!pg) begin
            pg_meta <= 1'b0;
            pg_sync <= 1'b0;
        end else begin
            pg_meta <= 1'b1;
            pg_sync <= pg_meta;
        end

    // STEP COUNTER
    logic [6:0] step;
    logic [6:0] step_next;

    always_comb
        if (!pg_sync)
            step_next = 7'd0;
        else if (step == DONE_STEP)
            step_next = DONE_STEP;
        else
            step_next = step + 7'd1;

    always_ff @(posedge clk or negedge pg)
        if (!pg)
            step <= 7'd0;
        else
            step <= step_next;

    // MARGIN MODE
    // The pins pass a two-flop synchroniser once pg_meta is high, so that mode_pins sees
    // its reset value at D on the edge that releases pg, and the mode is taken in step 1
    // and held until pg falls. A change while pg is high waits for the next power-up.
    logic [1:0] mode_pins, mode_seen;
    logic       margin_read, margin_raise;

    always_ff @(posedge clk or negedge pg)
        if (!pg) begin
            mode_pins    <= 2'b00;
            mode_seen    <= 2'b00;
            margin_read  <= 1'b0;
            margin_raise <= 1'b0;
        end else begin
            mode_pins <= pg_meta ? {margin, margin_high} : 2'b00;
            mode_seen <= mode_pins;
            if (step == SETTLE_FIRST)
                {margin_read, margin_raise} <= mode_seen;
        end

    // DECISION PHASE AND INDEX
    // Rising-edge flops decode the step they enter, falling-edge flops the
    // step they sit in.
    logic       decision_next, decision_now;
    logic [2:0] phase, phase_next;
    logic [3:0] index, index_next;
    logic       trial_edge;

    assign decision_next = step_next >= SEARCH_FIRST && step_next <= READ_LAST;
    assign decision_now  = step >= SEARCH_FIRST && step <= READ_LAST;

    always_comb
        if (!decision_now) begin
            phase_next = 3'd0;
            index_next = 4'd0;
        end else if (phase == LAST_PHASE) begin
            phase_next = 3'd0;
            index_next = index + 4'd1;
        end else begin
            phase_next = phase + 3'd1;
            index_next = index;
        end

    always_ff @(posedge clk or negedge pg)
        if (!pg) begin
            phase <= 3'd0;
            index <= 4'd0;
        end else begin
            phase <= phase_next;
            index <= index_next;
        end

    assign trial_edge = decision_next && phase_next == 3'd0;

    // REPLICA CAPTURE
    // One flop per input on the falling edge, and nothing else reads q_ri or
    // q_rb. Only the value taken 20 ns after fire is used, half a cycle later.
    logic q_ri_seen, q_rb_seen;

    always_ff @(negedge clk or negedge pg)
        if (!pg) begin
            q_ri_seen <= 1'b0;
            q_rb_seen <= 1'b0;
        end else begin
            q_ri_seen <= q_ri;
            q_rb_seen <= q_rb;
        end

    // LATCH CONTROL
    // vref settles from the code edge for three cycles, sample is high for
    // the last two, and fire rises half a cycle after sample falls.
    always_ff @(negedge clk or negedge pg)
        if (!pg) begin
            rst_b <= 1'b0;
            fire  <= 1'b0;
        end else if (step > SHIFT_LAST) begin
            rst_b <= 1'b0;
            fire  <= 1'b0;
        end else if (decision_now) begin
            case (phase)
                3'd0: rst_b <= 1'b1;
                3'd3: fire <= 1'b1;
                LAST_PHASE:
                    // The latches keep the read result for the load.
                    if (step != READ_LAST) begin
                        rst_b <= 1'b0;
                        fire  <= 1'b0;
                    end
                default: ;
            endcase
        end

    // BINARY SEARCH
    logic [3:0] mask;
    logic [3:0] ri_code, rb_code;
    logic       decided;
    logic [3:0] resolved;
    logic [4:0] code_sum;
    logic       window_short;

    assign window_short = {1'b0, rb_code} < {1'b0, ri_code} + 5'd2;

    assign decided  = index_next <= FIRST_RB ? q_ri_seen : q_rb_seen;
    assign resolved = decided ? code : code & ~mask;
    assign code_sum = {1'b0, ri_code} + {1'b0, rb_code};

    // READ CODE
    // A margin read moves VREF from the mid code by (span - 1) / 4 codes, at least one,
    // where span is rb_code - ri_code, the blown replica's level in tap pitches. Raised, it
    // stays under 0.75 of that level, the low end of the blown spread, by at least 0.375
    // pitch for every c_rb from 5 to 15 wherever rb lies within its code. It moves 40 mV or
    // more at the three corners (two codes of 37.5 mV at tt, three at slow, one of 41.25 mV
    // at fast), so a fuse between two thresholds can lie 20 mV from both. Lowered, it moves
    // by the same codes but stays above c_ri, whose tap lies under ri. A window under two
    // codes sets cal_fail and reads at the mid code.
    logic [3:0] mid_code, span, margin_step, lowered, read_code;

    assign mid_code    = code_sum[4:1];
    assign span        = rb_code - ri_code;
    assign margin_step = span < 4'd5 ? 4'd1 : (span - 4'd1) >> 2;
    assign lowered     = mid_code - margin_step;

    always_comb
        if (!margin_read || window_short)
            read_code = mid_code;
        else if (margin_raise)
            read_code = mid_code + margin_step;
        else if (lowered > ri_code)
            read_code = lowered;
        else
            read_code = ri_code + 4'd1;

    always_ff @(posedge clk or negedge pg)
        if (!pg) begin
            code    <= 4'd0;
            mask    <= 4'd0;
            over    <= 1'b0;
            ri_code <= 4'd0;
            rb_code <= 4'd0;
        end else if (trial_edge) begin
            case (index_next)
                4'd0: begin
                    code <= TRIAL_MSB;
                    mask <= TRIAL_MSB;
                end
                FIRST_RB: begin
                    ri_code <= resolved;
                    code    <= TRIAL_MSB;
                    mask    <= TRIAL_MSB;
                end
                OVERRANGE: begin
                    rb_code <= resolved;
                    code    <= resolved;
                    over    <= 1'b1;
                end
                READ: begin
                    code <= read_code;
                    over <= 1'b0;
                end
                default: begin
                    code <= resolved | mask >> 1;
                    mask <= mask >> 1;
                end
            endcase
        end else if (step_next == LOAD_STEP) begin
            code <= 4'd0;
        end

    // CALIBRATION CHECK

    always_ff @(posedge clk or negedge pg)
        if (!pg)
            cal_fail <= 1'b0;
        else if (trial_edge && index_next == READ)
            cal_fail <= cal_fail | q_rb_seen | window_short;
        else if (step_next == LOAD_STEP)
            cal_fail <= cal_fail | q_ri_seen | ~q_rb_seen;

    // PHASE OUTPUTS
    logic shifting;

    assign shifting = step_next >= SHIFT_FIRST && step_next <= SHIFT_LAST;

    always_ff @(posedge clk or negedge pg)
        if (!pg) begin
            bias_en  <= 1'b0;
            settle   <= 1'b0;
            sample   <= 1'b0;
            load     <= 1'b0;
            shift_en <= 1'b0;
            clr_b    <= 1'b0;
            sen      <= 1'b0;
            valid    <= 1'b0;
        end else begin
            bias_en  <= step_next >= SETTLE_FIRST && step_next <= READ_LAST;
            settle   <= step_next >= SETTLE_FIRST && step_next <= SETTLE_LAST;
            sample   <= decision_next && (phase_next == 3'd1 || phase_next == 3'd2);
            load     <= step_next == LOAD_STEP;
            shift_en <= shifting;
            clr_b    <= step_next == LOAD_STEP || shifting;
            sen      <= step_next == LOAD_STEP || shifting;
            valid    <= step_next == DONE_STEP;
        end

endmodule

`default_nettype wire
