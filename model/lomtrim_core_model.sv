// Real-number model of the analog core: sense slices, ladder and mux, latches and shift chain.

`timescale 1ns / 1ps
`default_nettype none

module lomtrim_core_model (
    input  wire       clk,
    input  wire       pg,
    input  wire       bias_en,
    input  wire       settle,
    input  wire [3:0] code,
    input  wire       over,
    input  wire       sample,
    input  wire       rst_b,
    input  wire       fire,
    input  wire       load,
    input  wire       shift_en,
    input  wire       clr_b,
    output logic      sout,
    output logic      q_ri,
    output logic      q_rb
);

    localparam int SLICES = 10;   // d0..d7, ri, rb
    localparam int RI = 8;
    localparam int RB = 9;
    localparam int TAPS = 17;     // t0..t15 and the overrange point
    localparam int CURVE_MAX = 128;

    // CORNER PARAMETERS
    // Written by the model bench from block simulations at one corner.
    real vdd;                          // supply of the corner
    int  curve_points;
    real curve_v [CURVE_MAX];          // fuse node voltage
    real curve_weak [CURVE_MAX];       // weak pair current into the node
    real curve_strong [CURVE_MAX];     // weak pair and strong device together
    real c_node;                       // fuse node capacitance
    real tap [TAPS];                   // settled tap levels
    real sampled [TAPS];               // vref on the latch node, ten slices on the bus
    real offset_mean, offset_sigma;    // latch offset at the blown replica's level

    // PART
    real r_fuse [SLICES];
    real offset [SLICES];              // trip point above vref, fuse side

    // SUPPLY RIPPLE
    // vdda and vssa carry it in antiphase, each ripple_pp peak to peak.
    real ripple_pp = 0.0;
    real ripple_hz = 100e6;
    real ripple_phase = 0.0;           // degrees

    function automatic real ripple_at(input real t_ns);
        return 0.5 * ripple_pp * $sin(2.0 * 3.141592653589793 * ripple_hz * t_ns * 1e-9
                                      + ripple_phase * 3.141592653589793 / 180.0);
    endfunction

    // PARAMETER FILE
    // One "name index value" line per entry. Lines starting with # are comments.
    task automatic read_parameters(input string path);
        int    file, status, index;
        string line, name;
        real   value;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "no parameter file %s", path);
        curve_points = 0;
        while ($fgets(line, file)) begin
            if (line.len() < 2 || line.substr(0, 0) == "#") continue;
            status = $sscanf(line, "%s %d %g", name, index, value);
            if (status != 3) $fatal(1, "unreadable line in %s: %s", path, line);
            else if (name == "vdd") vdd = value;
            else if (name == "curve_v") begin
                curve_v[index] = value;
                if (index + 1 > curve_points) curve_points = index + 1;
            end
            else if (name == "curve_weak")   curve_weak[index] = value;
            else if (name == "curve_strong") curve_strong[index] = value;
            else if (name == "c_node")       c_node = value;
            else if (name == "tap")          tap[index] = value;
            else if (name == "sampled")      sampled[index] = value;
            else if (name == "offset_mean")  offset_mean = value;
            else if (name == "offset_sigma") offset_sigma = value;
            else if (name == "r_fuse")       r_fuse[index] = value;
            else $fatal(1, "unknown parameter %s in %s", name, path);
        end
        $fclose(file);
        if (curve_points < 2) $fatal(1, "no sense current curve in %s", path);
    endtask

    // SENSE CURRENT
    // Linear interpolation of the simulated curve, clamped at its ends.
    function automatic real current_at(input real v, input bit strong_on);
        int  i;
        real fraction, low, high;
        if (v <= curve_v[0]) return strong_on ? curve_strong[0] : curve_weak[0];
        for (i = 1; i < curve_points; i++)
            if (v <= curve_v[i]) begin
                fraction = (v - curve_v[i-1]) / (curve_v[i] - curve_v[i-1]);
                low  = strong_on ? curve_strong[i-1] : curve_weak[i-1];
                high = strong_on ? curve_strong[i] : curve_weak[i];
                return low + fraction * (high - low);
            end
        return strong_on ? curve_strong[curve_points-1] : curve_weak[curve_points-1];
    endfunction

    // FUSE NODE
    // The node sits where the sense current times the fuse resistance equals its voltage.
    // The current falls with the node voltage, so bisection finds the one crossing.
    function automatic real fuse_node(input real r, input bit strong_on);
        real low = 0.0, high = vdd, middle;
        for (int step = 0; step < 40; step++) begin
            middle = 0.5 * (low + high);
            if (r * current_at(middle, strong_on) > middle) low = middle;
            else high = middle;
        end
        return 0.5 * (low + high);
    endfunction

    // Node of slice k at time t: zero with the bias off, the strong level while settle is
    // high, and after the release an exponential towards the weak level with R times c_node.
    real     node_strong [SLICES];
    real     node_weak [SLICES];
    realtime t_release;
    bit      released;

    function automatic real node_at(input int k, input real t_ns);
        real tau_ns;
        if (!bias_en) return 0.0;
        if (!released) return node_strong[k];
        tau_ns = r_fuse[k] * c_node * 1e9;
        return node_weak[k] + (node_strong[k] - node_weak[k]) * $exp(-(t_ns - t_release) / tau_ns);
    endfunction

    always @(posedge bias_en) begin
        released = 1'b0;
        for (int k = 0; k < SLICES; k++) begin
            node_strong[k] = fuse_node(r_fuse[k], 1'b1);
            node_weak[k]   = fuse_node(r_fuse[k], 1'b0);
        end
    end

    always @(negedge settle) if (bias_en) begin
        t_release = $realtime;
        released  = 1'b1;
    end

    // VREF
    // The sampled level of the selected code scales with the supply across the ladder.
    function automatic real vref_at(input real t_ns);
        int  selected = over ? 16 : code;
        real span = vdd + 2.0 * ripple_at(t_ns);
        return -ripple_at(t_ns) + sampled[selected] * span / vdd;
    endfunction

    // SAMPLING AND LATCH
    // Both nodes are held when sample falls. The latch fires half a cycle later and
    // resolves the difference against its own offset.
    real held_fuse [SLICES];
    real held_vref;
    real held_time;
    logic [SLICES-1:0] q;

    always @(negedge sample) if (pg) begin
        held_time = $realtime;
        held_vref = vref_at(held_time);
        for (int k = 0; k < SLICES; k++)
            held_fuse[k] = -ripple_at(held_time) + node_at(k, held_time);
    end

    always @(posedge fire) begin
        #3;
        if (fire)
            for (int k = 0; k < SLICES; k++)
                q[k] = held_fuse[k] - held_vref > offset[k];
    end

    always @(negedge fire or negedge rst_b or negedge pg) begin
        #0.3;
        q = '0;
    end

    initial q = '0;

    assign q_ri = q[RI];
    assign q_rb = q[RB];

    // SHIFT CHAIN
    // Loads q in parallel and shifts towards stage 0 in the clk-low half, as phi2 does.
    // Both nodes of every stage are held low while clr_b is low.
    logic [SLICES-1:0] chain;

    always @(negedge clk or negedge clr_b)
        if (!clr_b) chain <= '0;
        else if (load) chain <= q;
        else if (shift_en) chain <= {1'b0, chain[SLICES-1:1]};

    assign sout = chain[0];

endmodule

`default_nettype wire
