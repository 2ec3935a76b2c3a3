// ---------------------------------------------------------------------------
// logic_bench.sv   Self-checking bench of sar_control around the model
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module logic_bench;

    localparam real PERIOD        = 1000.0 / 120.0;
    localparam real LSB_V         = 1.8 / 512.0 * 0.98;
    localparam int  CYCLES        = 12;
    localparam int  STARTUP       = 5;
    localparam int  RELEASE_LIMIT = 16;
    localparam int  NEAR_LSB      = 2;
    localparam int  SHOWN_ERRORS  = 3;

    // what a case asks of the decisions besides the reference
    localparam int  NO_CODE       = 0;
    localparam int  EXACT         = 1;
    localparam int  NEAR_INPUT    = 2;

    // what the bench does inside a case
    localparam int  NO_EVENT      = 0;
    localparam int  RESET_INSIDE  = 1;
    localparam int  BOTH_HIGH     = 2;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    real        vin = 0.0;
    logic [8:0] code;
    logic       valid;
    logic [3:0] steps;
    logic       up;
    logic       dn;

    sicora_model adc (.clk, .rst_n, .vin, .code, .valid, .steps, .up, .dn);

    wire       trk    = adc.trk;
    wire       cmp_en = adc.cmp_en;
    wire [7:1] select = adc.select;

    // ------------------------------------------------------------ clock and power-up reset
    initial begin
        #(4.0);
        forever begin
            clk = ~clk;
            #(PERIOD / 2);
        end
    end

    initial #(4.0 + 2.5 * PERIOD) rst_n = 1'b1;

    // ------------------------------------------------------------ case table
    string labels      [$];
    real   inputs      [$];
    int    kinds       [$];
    int    want_codes  [$];
    int    want_steps  [$];
    int    events      [$];

    task automatic add(input string label, input real volts, input int kind, input int want_code,
                       input int want_step, input int event_kind);
        labels.push_back(label);
        inputs.push_back(volts);
        kinds.push_back(kind);
        want_codes.push_back(want_code);
        want_steps.push_back(want_step);
        events.push_back(event_kind);
    endtask

    task automatic add_lsb(input string label, input real lsb, input int want_code, input int want_step);
        add(label, lsb * LSB_V, EXACT, want_code, want_step, NO_EVENT);
    endtask

    task automatic add_startup(input string label, input real volts);
        for (int index = 0; index < STARTUP; index++)
            add($sformatf("%s %0d", label, index + 1), volts, NO_CODE, 0, 0, NO_EVENT);
    endtask

    // Inputs in LSB are chosen so that the residue at the last comparison
    // lies at least 0.1 LSB inside or outside the window.
    task automatic directed_cases();
        add_startup("start-up", 0.0);

        add_lsb("end at 1",     0.2,  256, 1);
        add_lsb("end at 2",  -128.3,  128, 2);
        add_lsb("end at 3",   192.25, 448, 3);
        add_lsb("end at 4",   -96.2,  160, 4);
        add_lsb("end at 5",    80.3,  336, 5);
        add_lsb("end at 6",     8.4,  264, 6);
        add_lsb("end at 7",   -36.1,  220, 7);
        add_lsb("end at 8",     2.1,  258, 8);

        add_lsb("code 1",    -255.7,    1, 8);
        add_lsb("code 511",   255.7,  511, 8);
        add_lsb("+100 LSB",   100.0,  356, 7);
        add_lsb("+101 LSB",   101.0,  357, 8);

        for (int index = 0; index < 30; index++)
            add_lsb($sformatf("constant %0d", index + 1), 37.3, 293, 8);

        add("clamp -0.95 V", -0.95, EXACT,   1, 8, NO_EVENT);
        add("clamp +0.95 V",  0.95, EXACT, 511, 8, NO_EVENT);
        add("clamp -1.5 V",   -1.5, EXACT,   1, 8, NO_EVENT);
        add("clamp +1.5 V",    1.5, EXACT, 511, 8, NO_EVENT);

        add("both high at read 3", 100.0 * LSB_V, EXACT, 320, 3, BOTH_HIGH);

        add("reset in frame", 160.3 * LSB_V, NO_CODE, 0, 0, RESET_INSIDE);
        add_startup("start-up after reset", -101.3 * LSB_V);
        add_lsb("after reset -101.3 LSB", -101.3, 155, 8);
        add_lsb("after reset +160.3 LSB",  160.3, 416, 4);
        add_lsb("after reset +0.2 LSB",      0.2, 256, 1);
    endtask

    // Even frames take any input up to 0.95 V, odd frames a DAC level with a
    // small offset, so that early ends are common too.
    task automatic random_cases(input int frames, input int seed);
        real volts;
        add_startup("start-up", 0.0);
        for (int index = 0; index < frames; index++) begin
            if (index % 2 == 0)
                volts = $dist_uniform(seed, -950000, 950000) / 1.0e6;
            else
                volts = ($dist_uniform(seed, -260, 260) + $dist_uniform(seed, -300, 300) / 1000.0) * LSB_V;
            add($sformatf("random %0d", index + 1), volts, NEAR_INPUT, 0, 0, NO_EVENT);
        end
    endtask

    // ------------------------------------------------------------ case bookkeeping
    string control = "rtl";
    int    cases = 0;
    int    failures = 0;
    bit    started = 1'b0;
    bit    open = 1'b0;
    string case_label;
    real   case_volts;
    int    case_kind;
    int    case_want_code;
    int    case_want_step;
    int    case_event;
    int    case_errors;
    string case_text;

    bit         aligned = 1'b0;
    int         cycle = 0;
    int         frames = 0;
    bit         done = 1'b0;
    int         sum = 0;
    int         used = 0;
    string      strobe_text = "none";
    bit         holding = 1'b0;
    logic [8:0] held_code;
    logic [3:0] held_steps;

    bit    pending = 1'b0;
    string next_label;
    real   next_volts;
    int    next_kind;
    int    next_want_code;
    int    next_want_step;
    int    next_event;

    // A reset release before any frame is a case of its own.
    task automatic open_release();
        open        = 1'b1;
        done        = 1'b0;
        case_label  = "reset release";
        case_kind   = NO_CODE;
        case_event  = NO_EVENT;
        case_errors = 0;
        case_text   = "";
    endtask

    task automatic note(input string what);
        if (!open) open_release();
        case_errors++;
        if (case_errors == 1)
            case_text = what;
        else if (case_errors <= SHOWN_ERRORS)
            case_text = {case_text, "; ", what};
    endtask

    task automatic end_case();
        if (!open) return;
        cases++;
        if (done)
            $display("case %0d (%s): input %.6f V, decisions give %0d and %0d, strobe %s",
                     cases, case_label, case_volts, 256 + sum, used, strobe_text);
        else
            $display("case %0d (%s): no complete conversion", cases, case_label);
        if (case_errors > 0) begin
            failures++;
            if (case_errors > SHOWN_ERRORS)
                case_text = $sformatf("%s; %0d more", case_text, case_errors - SHOWN_ERRORS);
            $display("FAIL %s case %0d (%s): %s", control, cases, case_label, case_text);
        end
        open = 1'b0;
    endtask

    task automatic open_case(input string label);
        end_case();
        open           = 1'b1;
        case_label     = label;
        case_volts     = next_volts;
        case_kind      = next_kind;
        case_want_code = next_want_code;
        case_want_step = next_want_step;
        case_event     = next_event;
        case_errors    = 0;
        case_text      = "";
    endtask

    task automatic take_next();
        pending = (labels.size() > 0);
        if (!pending) return;
        next_label     = labels.pop_front();
        next_volts     = inputs.pop_front();
        next_kind      = kinds.pop_front();
        next_want_code = want_codes.pop_front();
        next_want_step = want_steps.pop_front();
        next_event     = events.pop_front();
        vin            = next_volts;
    endtask

    task automatic finish();
        end_case();
        $display("%s cases %0d, failing %0d", control, cases, failures);
        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $finish;
    endtask

    // ------------------------------------------------------------ reference
    // The code and the comparison count follow from the decisions held at
    // each read edge alone.
    function automatic int weight(input int k);
        return (k <= 7) ? (1 << (8 - k)) : 1;
    endfunction

    task automatic begin_frame();
        if (!pending) finish();
        open_case(next_label);
        frames++;
        done        = 1'b0;
        sum         = 0;
        used        = 0;
        strobe_text = "none";
    endtask

    task automatic read_decision(input int k);
        if (done) return;
        if ((^{up, dn}) === 1'bx)
            note($sformatf("decision unknown at read %0d", k));
        if (up === 1'b1 && dn === 1'b0)
            sum += weight(k);
        else if (dn === 1'b1 && up === 1'b0)
            sum -= weight(k);
        else begin
            done = 1'b1;
            used = k;
        end
        if (k == 8 && !done) begin
            done = 1'b1;
            used = 8;
        end
    endtask

    task automatic check_code();
        int  reference;
        int  ideal;
        real level;
        reference = 256 + sum;

        if (frames > STARTUP) begin
            if (code !== 9'(reference) || steps !== 4'(used))
                note($sformatf("code %0d steps %0d at the strobe, the decisions give %0d and %0d",
                               code, steps, reference, used));
            held_code   = code;
            held_steps  = steps;
            holding     = 1'b1;
            strobe_text = $sformatf("%0d and %0d", code, steps);
        end

        if (case_kind == EXACT && (reference != case_want_code || used != case_want_step))
            note($sformatf("decisions give %0d and %0d, the decode gives %0d and %0d",
                           reference, used, case_want_code, case_want_step));
        // A noisy decision near a threshold can move a random frame's code
        // beyond the half LSB of quantization, so 2 LSB is allowed there.
        if (case_kind == NEAR_INPUT) begin
            level = 256.0 + case_volts / LSB_V;
            ideal = $rtoi($floor(level + 0.5));
            ideal = (ideal < 1) ? 1 : (ideal > 511) ? 511 : ideal;
            if (reference - ideal > NEAR_LSB || ideal - reference > NEAR_LSB)
                note($sformatf("decisions give %0d for an input of %0d LSB", reference, ideal));
        end
    endtask

    // ------------------------------------------------------------ events inside a frame
    // Reset is asserted after the fourth read and released off the clock edges.
    task automatic pulse_reset();
        fork
            begin
                #(1.1);
                rst_n = 1'b0;
                #(2.4 * PERIOD);
                rst_n = 1'b1;
            end
        join_none
    endtask

    // The model never holds both decisions at once, so both are set by hand
    // after its own decision has arrived. Its clear after the read drops them.
    task automatic both_high();
        fork
            begin
                #(2.5);
                adc.up = 1'b1;
                adc.dn = 1'b1;
            end
        join_none
    endtask

    // ------------------------------------------------------------ output checks
    // Outputs are sampled a quarter period after each edge.
    bit trk_before = 1'b0;
    int release_cycles = 0;

    function automatic string half(input bit high);
        if (high) return "in the first half of";
        return "in the second half of";
    endfunction

    task automatic sample(input bit high);
        int         c;
        bit         enabled;
        logic [7:1] want_select;
        logic       want_trk;
        logic       want_valid;
        c = cycle;

        if ((^{trk, cmp_en, select, code, valid, steps}) === 1'bx) begin
            if (aligned) note($sformatf("unknown output in cycle %0d", c));
            else         note("unknown output outside a frame");
        end

        // The first fall of trk after reset release is taken as the falling
        // edge of cycle 0, and the bench counts cycles on its own from there.
        if (!aligned) begin
            if (!high && rst_n === 1'b1 && trk_before && trk === 1'b0) begin
                aligned = 1'b1;
                cycle   = 0;
                begin_frame();
            end else begin
                if (valid !== 1'b0) note("valid outside a frame");
                if (cmp_en !== 1'b0 || select !== 7'd0) note("step enabled outside a frame");
            end
            trk_before = (trk === 1'b1);
            return;
        end

        want_trk   = high ? (c >= 9 || c == 0) : (c >= 9);
        want_valid = (c == 9) && (frames > STARTUP);
        if (trk !== want_trk)
            note($sformatf("trk %b %s cycle %0d", trk, half(high), c));
        if (valid !== want_valid)
            note($sformatf("valid %b %s cycle %0d of frame %0d", valid, half(high), c, frames));

        if (high) begin
            enabled     = (c >= 1 && c <= 8 && !done);
            want_select = (enabled && c <= 7) ? 7'(1 << (c - 1)) : 7'd0;
            if (cmp_en !== enabled)
                note($sformatf("cmp_en %b in cycle %0d", cmp_en, c));
            if (select !== want_select)
                note($sformatf("select %b in cycle %0d, %b expected", select, c, want_select));
            if (c == 9) check_code();
        end

        if (holding && !(high && c == 9) && (code !== held_code || steps !== held_steps))
            note($sformatf("code or steps changed %s cycle %0d, between strobes", half(high), c));
        trk_before = (trk === 1'b1);
    endtask

    always @(posedge clk) begin
        if (aligned) cycle = (cycle + 1) % CYCLES;
        if (aligned && open && case_event == RESET_INSIDE && cycle == 5) pulse_reset();
        if (aligned && open && case_event == BOTH_HIGH && cycle == 3) both_high();
        if (!aligned && rst_n === 1'b1) begin
            release_cycles++;
            if (release_cycles > RELEASE_LIMIT) begin
                note($sformatf("no sampling edge within %0d cycles of reset release", RELEASE_LIMIT));
                finish();
            end
        end
        #(PERIOD / 4);
        if (started) sample(1'b1);
    end

    always @(negedge clk) begin
        if (aligned) begin
            if (cycle == 0) begin_frame();
            else if (cycle <= 8) read_decision(cycle);
            else if (cycle == 9) take_next();
        end
        #(PERIOD / 4);
        if (started) sample(1'b0);
    end

    always @(negedge rst_n) begin
        aligned    = 1'b0;
        frames     = 0;
        holding    = 1'b0;
        trk_before = 1'b0;
    end

    always @(posedge rst_n) begin
        release_cycles = 0;
        started        = 1'b1;
        if (!open) open_release();
        take_next();
    end

    // ------------------------------------------------------------ run
    initial begin
        string set;
        int    random_frames;
        int    input_seed;
        int    limit;

        if (!$value$plusargs("control=%s", control)) $fatal(1, "bench: no +control= name");
        if (!$value$plusargs("set=%s", set)) $fatal(1, "bench: no +set= (directed or random)");
        if (set == "directed")
            directed_cases();
        else if (set == "random") begin
            if (!$value$plusargs("frames=%d", random_frames)) $fatal(1, "bench: no +frames= count");
            if (!$value$plusargs("input_seed=%d", input_seed)) $fatal(1, "bench: no +input_seed=");
            random_cases(random_frames, input_seed);
        end else
            $fatal(1, "bench: unknown set %s", set);

        // A stalled control ends the run by count of cycles.
        limit = 2 * CYCLES * (labels.size() + 10);
        repeat (limit) @(posedge clk);
        note($sformatf("bench stalled after %0d cycles", limit));
        finish();
    end

endmodule
