// Self-checking testbench of the controller's RTL around the real-number model of the analog core.

`timescale 1ns / 1ps

module logic_tb;

    localparam real PERIOD = 20.0;
    localparam real STOP_TIME = 1200.0;
    localparam int  PG_TO_VALID = 72;
    localparam int  DECISIONS = 10;
    localparam int  WORD_BITS = 10;
    localparam int  TIMEOUT_CYCLES = 200;
    localparam int  SLICES = 10;
    localparam int  RI = 8;
    localparam int  RB = 9;
    localparam int  TOP_CODE = 15;
    localparam int  OVERRANGE_TAP = 16;
    localparam real OPEN = 1e9;         // ohm
    localparam real SHORTED = 0.0;

    // CHIP
    logic clk = 1'b0;
    logic pg = 1'b0;
    logic margin = 1'b0;
    logic margin_high = 1'b0;
    logic sout, sen, valid, cal_fail;

    lomtrim_chip chip (.clk, .pg, .margin, .margin_high, .sout, .sen, .valid, .cal_fail);

    // CLOCK
    // Toggles on a fixed 10 ns grid and skips its toggles while held, so a stopped clock
    // restarts in phase.
    bit held = 1'b0;

    always #(PERIOD / 2) if (!held) clk = ~clk;

    // FAILURE COUNT
    int    failures = 0;
    int    mode_failures = 0;         // of the cases that set a margin mode
    int    checks = 0;
    int    cases = 0;
    int    case_failures;
    string case_name;
    bit    mode_case = 1'b0;

    task automatic check(input bit ok, input string message);
        checks++;
        if (!ok) begin
            failures++;
            if (mode_case) mode_failures++;
            case_failures++;
            $display("FAIL at %0.1f ns, %s: %s", $realtime, case_name, message);
        end
    endtask

    // MARGIN MODE
    // 0 normal, 1 VREF raised, 2 VREF lowered. The pins are set before pg rises.
    localparam int NORMAL = 0;
    localparam int RAISED = 1;
    localparam int LOWERED = 2;
    string mode_names [3] = '{"normal", "margin-high", "margin-low"};
    int    mode = NORMAL;            // of the read under way, as set at power-up

    task automatic set_mode_pins(input int pins);
        margin = pins != NORMAL;
        margin_high = pins == RAISED;
    endtask

    task automatic open_case(input string name);
        case_name = name;
        case_failures = 0;
        cases++;
    endtask

    // RUN RECORD
    int         edges, valid_edge, sen_edges, decisions;
    bit         valid_fell;
    logic [9:0] word;
    logic [3:0] trial [DECISIONS];
    logic       trial_over [DECISIONS];
    logic       answer_ri [DECISIONS];
    logic       answer_rb [DECISIONS];

    task automatic clear_record();
        edges = 0;
        valid_edge = -1;
        sen_edges = 0;
        decisions = 0;
        valid_fell = 1'b0;
        word = 'x;
        for (int i = 0; i < DECISIONS; i++) begin
            trial[i] = 'x;
            trial_over[i] = 1'bx;
            answer_ri[i] = 1'bx;
            answer_rb[i] = 1'bx;
        end
    endtask

    // Trim bank: values sampled at a rising edge are those of the cycle before it.
    always @(posedge clk) if (pg) begin
        edges++;
        if (sen) begin
            if (sen_edges < WORD_BITS) word[sen_edges] = sout;
            sen_edges++;
        end
    end

    always @(posedge clk) if (pg) begin
        #1;
        if (valid === 1'b1 && valid_edge < 0) valid_edge = edges;
    end

    always @(negedge valid) if (pg) valid_fell = 1'b1;

    // A replica that breaks once the overrange decision is held changes only the read. Its
    // node levels are set again, as the model computes them when the bias turns on.
    int  late_slice = -1;
    real late_fuse;

    // Trial codes as the latches hold them, and the replica answers after fire
    always @(negedge chip.sample) if (pg) begin
        if (decisions < DECISIONS) begin
            trial[decisions] = chip.code;
            trial_over[decisions] = chip.over;
        end
        decisions++;
        if (decisions == DECISIONS - 1 && late_slice >= 0) begin
            chip.core.r_fuse[late_slice] = late_fuse;
            chip.core.node_strong[late_slice] = chip.core.fuse_node(late_fuse, 1'b1);
            chip.core.node_weak[late_slice] = chip.core.fuse_node(late_fuse, 1'b0);
        end
    end

    always @(posedge chip.fire) if (pg) begin
        #5;
        if (decisions >= 1 && decisions <= DECISIONS) begin
            answer_ri[decisions - 1] = chip.q_ri;
            answer_rb[decisions - 1] = chip.q_rb;
        end
    end

    // EXPECTED READ
    // Each slice's node is the model's settled level on the weak pair. The searches and the
    // checks follow the controller's rules on the sampled vref table, which the bench reads
    // from the parameter file itself.
    real        sampled [OVERRANGE_TAP + 1];
    real        node [SLICES];
    int         expect_ri, expect_rb, expect_read;
    bit         expect_over, expect_fail_by_rules;
    logic [9:0] expect_word;
    logic [9:0] intended;             // the part as the fuses were set

    task automatic read_sampled(input string path);
        int    file, index, found;
        string line, name;
        real   value;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "no parameter file %s", path);
        found = 0;
        while ($fgets(line, file))
            if ($sscanf(line, "%s %d %g", name, index, value) == 3 && name == "sampled") begin
                sampled[index] = value;
                found++;
            end
        $fclose(file);
        if (found != OVERRANGE_TAP + 1) $fatal(1, "%0d sampled vref entries in %s", found, path);
    endtask

    // The largest code whose sampled vref plus offset lies below the node, 0 if none.
    function automatic int search_result(input real level, input real trip_offset);
        int result = 0;
        for (int c = 0; c <= TOP_CODE; c++)
            if (sampled[c] + trip_offset < level) result = c;
        return result;
    endfunction

    function automatic bit decides_high(input int k, input int tap);
        return node[k] > sampled[tap] + chip.core.offset[k];
    endfunction

    // Read code of each mode: the mid code, moved by (span - 1) / 4 codes and at least one in
    // a margin mode, lowered no further than one code above c_ri, and the mid code alone where
    // the window is short.
    function automatic int read_code_of(input int ri, input int rb, input int read_mode);
        int mid = (ri + rb) / 2;
        int span = rb - ri;
        int step = span < 5 ? 1 : (span - 1) / 4;
        if (read_mode == NORMAL || span < 2) return mid;
        if (read_mode == RAISED) return mid + step;
        return mid - step > ri ? mid - step : ri + 1;
    endfunction

    task automatic predict();
        for (int k = 0; k < SLICES; k++) node[k] = chip.core.fuse_node(chip.core.r_fuse[k], 1'b0);
        expect_ri = search_result(node[RI], chip.core.offset[RI]);
        expect_rb = search_result(node[RB], chip.core.offset[RB]);
        expect_read = read_code_of(expect_ri, expect_rb, mode);
        expect_over = decides_high(RB, OVERRANGE_TAP);
        if (late_slice >= 0) node[late_slice] = chip.core.fuse_node(late_fuse, 1'b0);
        for (int k = 0; k < SLICES; k++) expect_word[k] = decides_high(k, expect_read);
        expect_fail_by_rules = expect_rb < expect_ri + 2 || expect_over
                               || expect_word[RI] || !expect_word[RB];
    endtask

    function automatic logic [3:0] resolve(input logic [3:0] trial_code, input logic keep,
                                           input int position);
        logic [3:0] bit_mask = 4'b1000 >> position;
        return keep ? trial_code : trial_code & ~bit_mask;
    endfunction

    // ONE READ
    // pg rises 5.3 ns after a rising edge, after at least three edges low.
    task automatic start_read(input string name);
        open_case(name);
        pg = 1'b0;
        set_mode_pins(mode);
        repeat (3) @(posedge clk);
        clear_record();
        predict();
        #5.3 pg = 1'b1;
    endtask

    task automatic finish_read(input bit expect_fail, input bit word_right);
        logic [3:0] found_ri, found_rb, expected_trial;
        int cycles = 0;

        while (valid !== 1'b1 && cycles < TIMEOUT_CYCLES) begin
            @(posedge clk);
            cycles++;
        end
        repeat (4) @(posedge clk);
        #1;

        check(expect_fail_by_rules == expect_fail,
              $sformatf("bench error, the rules give cal_fail %b", expect_fail_by_rules));
        check(valid_edge == PG_TO_VALID, $sformatf("valid after %0d edges", valid_edge));
        check(valid === 1'b1 && !valid_fell, "valid did not stay high");
        check(sen_edges == WORD_BITS, $sformatf("sen high at %0d rising edges", sen_edges));
        check(decisions == DECISIONS, $sformatf("%0d decisions", decisions));

        // Searches, from the trial codes and the replica answers
        for (int i = 0; i < 8; i++) begin
            int position = i % 4;
            if (position == 0) expected_trial = 4'b1000;
            else expected_trial = resolve(trial[i - 1], i < 4 ? answer_ri[i - 1] : answer_rb[i - 1],
                                          position - 1) | 4'b1000 >> position;
            check(trial[i] === expected_trial && trial_over[i] === 1'b0,
                  $sformatf("decision %0d tried %b, over %b", i, trial[i], trial_over[i]));
        end
        found_ri = resolve(trial[3], answer_ri[3], 3);
        found_rb = resolve(trial[7], answer_rb[7], 3);
        check(found_ri === expect_ri, $sformatf("c_ri %0d, expected %0d", found_ri, expect_ri));
        check(found_rb === expect_rb, $sformatf("c_rb %0d, expected %0d", found_rb, expect_rb));
        check(trial[8] === found_rb && trial_over[8] === 1'b1,
              $sformatf("overrange decision at code %0d, over %b", trial[8], trial_over[8]));
        check(trial[9] === expect_read && trial_over[9] === 1'b0,
              $sformatf("read at code %0d, expected %0d", trial[9], expect_read));

        // Result
        check(cal_fail === expect_fail, $sformatf("cal_fail %b", cal_fail));
        check(word === expect_word, $sformatf("word %b, the model decides %b", word, expect_word));
        if (word_right) check(word === intended, $sformatf("word %b, the part is %b", word, intended));

        $display("%-44s c_ri %2d  c_rb %2d  read %2d  word %b  cal_fail %b  valid at edge %0d  %s",
                 case_name, found_ri, found_rb, trial[9], word, cal_fail, valid_edge,
                 case_failures ? "FAIL" : "ok");
    endtask

    task automatic run_read(input string name, input bit expect_fail, input bit word_right);
        start_read(name);
        finish_read(expect_fail, word_right);
    endtask

    // PARTS
    string cases_dir;
    real   file_fuse [SLICES];
    real   r_intact, r_blown;

    task automatic load_corner(input string corner);
        string path = {cases_dir, "/model_", corner, ".txt"};

        chip.core.read_parameters(path);
        read_sampled(path);
        chip.core.ripple_pp = 0.0;
        for (int k = 0; k < SLICES; k++) file_fuse[k] = chip.core.r_fuse[k];
        r_intact = file_fuse[RI];
        r_blown = file_fuse[RB];
    endtask

    task automatic set_offsets(input real data_sigmas, input real replica_sigmas);
        for (int k = 0; k < SLICES; k++)
            chip.core.offset[k] = chip.core.offset_mean
                                  + (k < RI ? data_sigmas : replica_sigmas) * chip.core.offset_sigma;
    endtask

    // The file's test pattern, with good replicas and nominal offsets.
    task automatic set_pattern();
        late_slice = -1;
        for (int k = 0; k < SLICES; k++) chip.core.r_fuse[k] = file_fuse[k];
        for (int k = 0; k < SLICES; k++) intended[k] = file_fuse[k] > $sqrt(r_intact * r_blown);
        set_offsets(0.0, 0.0);
    endtask

    // Every data fuse swapped to the other material at the same place in its spread.
    task automatic set_inverse();
        set_pattern();
        for (int k = 0; k < RI; k++) begin
            chip.core.r_fuse[k] = file_fuse[k] * (intended[k] ? r_intact / r_blown : r_blown / r_intact);
            intended[k] = ~intended[k];
        end
    endtask

    // Data fuses at the ends of their spreads. Word n puts end (n + k) mod 4 on slice k, so
    // four words give every end on every slice. Ends: intact 0.75, blown 0.75, intact 1.5,
    // blown 1.5 times the replica of the material.
    task automatic set_spread(input int n);
        set_pattern();
        for (int k = 0; k < RI; k++) begin
            int  fuse_end = (n + k) % 4;
            real scale = fuse_end < 2 ? 0.75 : 1.5;
            intended[k] = fuse_end % 2;
            chip.core.r_fuse[k] = (intended[k] ? r_blown : r_intact) * scale;
        end
    endtask

    task automatic set_uniform(input bit blown, input real scale);
        set_pattern();
        for (int k = 0; k < RI; k++) begin
            intended[k] = blown;
            chip.core.r_fuse[k] = (blown ? r_blown : r_intact) * scale;
        end
    endtask

    // Fuse whose settled node lies at a given level on the weak pair.
    function automatic real fuse_at(input real level);
        return level / chip.core.current_at(level, 1'b0);
    endfunction

    function automatic real between_taps(input int tap);
        return 0.5 * (sampled[tap] + sampled[tap + 1]);
    endfunction

    // The test pattern with rb, and ri unless ri_tap is negative, halfway above the given taps.
    task automatic read_codes(input string name, input int ri_tap, input int rb_tap,
                              input bit expect_fail, input bit word_right);
        set_pattern();
        if (ri_tap >= 0) chip.core.r_fuse[RI] = fuse_at(between_taps(ri_tap));
        chip.core.r_fuse[RB] = fuse_at(between_taps(rb_tap));
        run_read(name, expect_fail, word_right);
    endtask

    // The test pattern, its inverse and the four words of spread ends, each read right.
    task automatic pattern_reads(input string name);
        set_pattern();
        run_read({name, " test pattern"}, 1'b0, 1'b1);
        set_inverse();
        run_read({name, " inverse pattern"}, 1'b0, 1'b1);
        for (int n = 0; n < 4; n++) begin
            set_spread(n);
            run_read($sformatf("%s spread ends, word %0d", name, n), 1'b0, 1'b1);
        end
    endtask

    // CORNER CASES
    task automatic corner_cases(input string corner);
        load_corner(corner);

        // PATTERNS AND SPREAD ENDS
        pattern_reads(corner);
        set_uniform(1'b0, 1.5);
        run_read({corner, " all intact at 1.5"}, 1'b0, 1'b1);
        set_uniform(1'b1, 0.75);
        run_read({corner, " all blown at 0.75"}, 1'b0, 1'b1);
        set_uniform(1'b0, 0.75);
        run_read({corner, " all intact at 0.75"}, 1'b0, 1'b1);
        set_uniform(1'b1, 1.5);
        run_read({corner, " all blown at 1.5"}, 1'b0, 1'b1);

        // LATCH OFFSETS
        set_pattern();
        set_offsets(3.0, 3.0);
        run_read({corner, " offsets +3 sigma"}, 1'b0, 1'b1);
        set_offsets(-3.0, -3.0);
        run_read({corner, " offsets -3 sigma"}, 1'b0, 1'b1);
        set_offsets(3.0, -3.0);
        run_read({corner, " offsets data +3, replicas -3 sigma"}, 1'b0, 1'b1);
        set_offsets(-3.0, 3.0);
        run_read({corner, " offsets data -3, replicas +3 sigma"}, 1'b0, 1'b1);

        // BROKEN REPLICAS
        // ri near vdd gives c_ri 15, above any c_rb, so the window is short.
        set_pattern();
        chip.core.r_fuse[RI] = OPEN;
        run_read({corner, " ri open"}, 1'b1, 1'b0);

        // ri at 0 V gives c_ri 0 as a good ri does, and reads 0 at the load.
        set_pattern();
        chip.core.r_fuse[RI] = SHORTED;
        run_read({corner, " ri shorted"}, 1'b0, 1'b1);

        // rb near vdd is above the overrange tap.
        set_pattern();
        chip.core.r_fuse[RB] = OPEN;
        run_read({corner, " rb open"}, 1'b1, 1'b0);

        // rb at 0 V gives c_rb 0, no window, and reads 0 at the load.
        set_pattern();
        chip.core.r_fuse[RB] = SHORTED;
        run_read({corner, " rb shorted"}, 1'b1, 1'b0);

        // rb at the intact replica's value finds the same code as ri, so the window is short.
        set_pattern();
        chip.core.r_fuse[RB] = r_intact;
        run_read({corner, " rb intact"}, 1'b1, 1'b0);

        // ri at the blown replica's value finds the same code as rb, so the window is short,
        // and ri reads back 1.
        set_pattern();
        chip.core.r_fuse[RI] = r_blown;
        run_read({corner, " ri blown"}, 1'b1, 1'b0);

        // rb halfway from the overrange tap to vdd: c_rb 15 and a good window, but the
        // overrange decision answers 1.
        set_pattern();
        chip.core.r_fuse[RB] = fuse_at(0.5 * (sampled[OVERRANGE_TAP] + chip.core.vdd));
        run_read({corner, " rb above overrange"}, 1'b1, 1'b0);

        // ri between taps 3 and 4 and rb between taps 4 and 5 give codes 3 and 4, one apart.
        // The read at code 3 lies under ri, which reads back 1 as well.
        read_codes({corner, " codes one apart"}, 3, 4, 1'b1, 1'b0);

        // Codes 0 and 1: the read at code 0 lies between the replicas, so both read back
        // right, and only the code distance fails the part.
        read_codes({corner, " codes 0 and 1"}, -1, 1, 1'b1, 1'b0);

        // Codes 0 and 2 pass, with the read at code 1.
        read_codes({corner, " codes 0 and 2"}, -1, 2, 1'b0, 1'b1);

        // Codes 3 and 5, the closest pair that passes above code 0, read at code 4.
        read_codes({corner, " codes two apart"}, 3, 5, 1'b0, 1'b1);

        // ri opens after the searches and the overrange decision: good codes, but ri reads
        // back 1 at the load.
        set_pattern();
        late_slice = RI;
        late_fuse = OPEN;
        run_read({corner, " ri opens before the read"}, 1'b1, 1'b0);

        // rb shorts after the overrange decision: rb reads back 0 at the load.
        set_pattern();
        late_slice = RB;
        late_fuse = SHORTED;
        run_read({corner, " rb shorts before the read"}, 1'b1, 1'b0);

        // rb 30 mV under the overrange tap passes every check. The read moves up to code 7,
        // where blown data fuses at the low end of their spread read intact at fast. The word
        // is checked against the model's decisions alone.
        set_pattern();
        chip.core.r_fuse[RB] = fuse_at(sampled[OVERRANGE_TAP] - 0.03);
        run_read({corner, " rb under overrange"}, 1'b0, 1'b0);
    endtask

    // MARGIN MODES
    // Each margin mode reads the patterns, the spread ends and the offset cases of the normal
    // read, and the closest replica codes. A weak blown fuse halfway between the normal and the
    // raised threshold (slice 2) and a damaged intact one halfway between the lowered and the
    // normal threshold (slice 5) are then read in every mode.
    task automatic margin_cases(input string corner);
        int    c_ri, c_rb;
        string name;

        load_corner(corner);
        mode_case = 1'b1;
        for (int m = RAISED; m <= LOWERED; m++) begin
            mode = m;
            name = {corner, " ", mode_names[m]};
            pattern_reads(name);
            set_pattern();
            set_offsets(3.0, -3.0);
            run_read({name, " offsets data +3, replicas -3 sigma"}, 1'b0, 1'b1);
            set_offsets(-3.0, 3.0);
            run_read({name, " offsets data -3, replicas +3 sigma"}, 1'b0, 1'b1);

            // Codes 0 and 2 read at code 2 raised and 1 lowered, which leaves rb above and ri
            // under VREF, and so do codes 3 and 5 at codes 5 and 4. Codes one apart fail the
            // part and read at the mid code.
            read_codes({name, " codes 0 and 2"}, -1, 2, 1'b0, 1'b0);
            read_codes({name, " codes two apart"}, 3, 5, 1'b0, 1'b0);
            read_codes({name, " codes one apart"}, 3, 4, 1'b1, 1'b0);
        end

        set_pattern();
        c_ri = search_result(chip.core.fuse_node(r_intact, 1'b0), chip.core.offset[RI]);
        c_rb = search_result(chip.core.fuse_node(r_blown, 1'b0), chip.core.offset[RB]);
        for (int m = NORMAL; m <= LOWERED; m++) begin
            mode = m;
            set_pattern();
            chip.core.r_fuse[2] = fuse_at(0.5 * (sampled[read_code_of(c_ri, c_rb, NORMAL)]
                                                 + sampled[read_code_of(c_ri, c_rb, RAISED)]));
            chip.core.r_fuse[5] = fuse_at(0.5 * (sampled[read_code_of(c_ri, c_rb, LOWERED)]
                                                 + sampled[read_code_of(c_ri, c_rb, NORMAL)]));
            intended[2] = m != RAISED;
            intended[5] = m == LOWERED;
            run_read({corner, " ", mode_names[m], " weak blown and damaged intact fuses"}, 1'b0, 1'b1);
        end
        mode = NORMAL;
        mode_case = 1'b0;
    endtask

    // A change of the pins while pg is high leaves the read in the mode taken at power-up.
    task automatic change_mode(input int from, input int to, input int edges_after,
                               input string point);
        mode = from;
        set_pattern();
        start_read($sformatf("%s read, pins to %s at %s", mode_names[from], mode_names[to], point));
        repeat (edges_after) @(posedge clk);
        #4 set_mode_pins(to);
        finish_read(1'b0, 1'b1);
    endtask

    // POWER-GOOD FALL
    // Every output of the chip and of the controller must be low 1 ns after pg falls and stay
    // low while pg is low.
    function automatic bit powered_down();
        return sout === 1'b0 && sen === 1'b0 && valid === 1'b0 && cal_fail === 1'b0
            && chip.bias_en === 1'b0 && chip.settle === 1'b0 && chip.code === 4'd0
            && chip.over === 1'b0 && chip.sample === 1'b0 && chip.rst_b === 1'b0
            && chip.fire === 1'b0 && chip.load === 1'b0 && chip.shift_en === 1'b0
            && chip.clr_b === 1'b0;
    endfunction

    task automatic drop_pg(input string name, input int edges_after, input real delay,
                           input bit rb_open);
        set_pattern();
        if (rb_open) chip.core.r_fuse[RB] = OPEN;
        start_read($sformatf("pg falls %0.0f ns after edge %0d, %s", delay, edges_after, name));
        repeat (edges_after) @(posedge clk);
        #(delay);
        if (rb_open) check(cal_fail === 1'b1, "cal_fail not high before pg fell");
        pg = 1'b0;
        #1;
        check(powered_down(), "outputs not low 1 ns after pg fell");
        repeat (3) begin
            @(clk);
            #1;
            check(powered_down(), "an output left power-down with pg low");
        end
        $display("%-44s %s", case_name, case_failures ? "FAIL" : "ok");

        set_pattern();
        run_read({"  read after ", case_name}, 1'b0, 1'b1);
    endtask

    // CLOCK STOP
    // Outputs of the chip, the controller and the replica latches, watched while clk is held.
    wire [18:0] watched = {sout, sen, valid, cal_fail, chip.bias_en, chip.settle, chip.code,
                           chip.over, chip.sample, chip.rst_b, chip.fire, chip.load,
                           chip.shift_en, chip.clr_b, chip.q_ri, chip.q_rb};
    bit watching = 1'b0;
    int changes, held_edges;

    always @(watched) if (watching) changes++;
    always @(clk) if (watching) held_edges++;

    // Holds clk at a level from its next edge to that level, or from now if it is there.
    // Watching starts 5 ns later, once the latches have answered a fire that rose on that edge.
    task automatic hold_clock(input bit level);
        logic [18:0] snapshot;
        if (clk !== level) @(clk);
        held = 1'b1;
        #5;
        snapshot = watched;
        changes = 0;
        held_edges = 0;
        watching = 1'b1;
        #(STOP_TIME);
        watching = 1'b0;
        check(changes == 0 && watched === snapshot,
              $sformatf("%0d output changes while clk was held", changes));
        check(held_edges == 0 && clk === level, "clk moved while held");
        held = 1'b0;
    endtask

    // Points: 0 in the rb search with sample high, 1 with fire high in the ri search, 2 with
    // the word half shifted out.
    string stop_points [3] = '{"rb search", "fire high", "mid-shift"};

    task automatic stop_clock(input int point, input bit level);
        set_pattern();
        start_read($sformatf("clk held %s for %0.1f us, %s", level ? "high" : "low",
                             (STOP_TIME + 5.0) / 1000.0, stop_points[point]));
        case (point)
            0: repeat (6) @(posedge chip.sample);
            1: repeat (3) @(posedge chip.fire);
            default: begin
                @(posedge sen);
                repeat (4) @(posedge clk);
            end
        endcase
        hold_clock(level);

        // The state held, checked before the clock restarts
        case (point)
            0: check(chip.sample === 1'b1 && decisions == 5, "clk not held in the sixth sample");
            1: check(chip.fire === 1'b1 && decisions == 3, "clk not held with fire high");
            default: check(sen === 1'b1 && chip.shift_en === 1'b1, "clk not held in the shift");
        endcase
        finish_read(1'b0, 1'b1);
    endtask

    // CASES
    string corners [3] = '{"tt", "slow", "fast"};
    int    drop_edges [8] = '{4, 14, 37, 54, 59, 61, 66, 76};
    string drop_points [8] = '{"settle", "ri search", "rb search", "overrange decision",
                               "read decision", "load", "mid-shift", "after valid"};
    int    mode_drop_edges [4] = '{1, 4, 6, 7};       // of drop_edges
    int    change_edges [4] = '{4, 37, 54, 66};
    string change_points [4] = '{"settle", "rb search", "read decision", "mid-shift"};

    initial begin
        if (!$value$plusargs("cases=%s", cases_dir)) cases_dir = "../tests/cases";
        repeat (2) @(posedge clk);

        foreach (corners[n]) corner_cases(corners[n]);
        foreach (corners[n]) margin_cases(corners[n]);

        // Drops and stops use the typical corner's parameters. A delay of 4 ns falls in the
        // clk-high half, 14 ns in the clk-low half.
        load_corner("tt");
        foreach (drop_edges[i]) begin
            drop_pg(drop_points[i], drop_edges[i], 4.0, 1'b0);
            drop_pg(drop_points[i], drop_edges[i], 14.0, 1'b0);
        end
        drop_pg("after valid, rb open", 76, 4.0, 1'b1);
        drop_pg("after valid, rb open", 76, 14.0, 1'b1);

        // Mode changes with pg high, and pg falls in each margin mode followed by a read in it.
        mode_case = 1'b1;
        foreach (change_edges[i]) begin
            change_mode(NORMAL, RAISED, change_edges[i], change_points[i]);
            change_mode(RAISED, LOWERED, change_edges[i], change_points[i]);
            change_mode(LOWERED, NORMAL, change_edges[i], change_points[i]);
        end
        for (int m = RAISED; m <= LOWERED; m++) begin
            mode = m;
            foreach (mode_drop_edges[i]) begin
                drop_pg({mode_names[m], ", ", drop_points[mode_drop_edges[i]]},
                        drop_edges[mode_drop_edges[i]], 4.0, 1'b0);
                drop_pg({mode_names[m], ", ", drop_points[mode_drop_edges[i]]},
                        drop_edges[mode_drop_edges[i]], 14.0, 1'b0);
            end
        end
        mode = NORMAL;
        mode_case = 1'b0;

        for (int point = 0; point < 3; point++) begin
            stop_clock(point, 1'b0);
            stop_clock(point, 1'b1);
        end

        pg = 1'b0;
        $display("cases = %0d", cases);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("mode_failures = %0d", mode_failures);
        $finish(0);
    end

endmodule
