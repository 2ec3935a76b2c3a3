// ---------------------------------------------------------------------------
// sar_control_check.sv   Decode check of sar_control against a window model
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module sar_control_check;

    localparam real PERIOD   = 1000.0 / 120.0;
    localparam real DECISION = 2.0;
    localparam real CLEAR    = 0.15;
    localparam int  INPUTS   = 12;
    localparam int  STARTUP  = 5;
    localparam int  FRAMES   = STARTUP + INPUTS + 1;

    // inputs in LSB, with the codes and comparisons that the decode gives
    int input_lsb [INPUTS] = '{-247, -175, -101, -32, -16, 0, 4, 8, 37, 100, 101, 247};
    int want_code [INPUTS] = '{9, 81, 155, 224, 240, 256, 260, 264, 293, 356, 357, 503};
    int want_steps[INPUTS] = '{8, 8, 8, 4, 5, 1, 7, 6, 8, 7, 8, 8};

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       up = 1'b0;
    logic       dn = 1'b0;
    logic       trk;
    logic       cmp_en;
    logic [7:1] select;
    logic [8:0] code;
    logic       valid;
    logic [3:0] steps;

    sar_control dut (.clk, .rst_n, .up, .dn, .trk, .cmp_en, .select, .code, .valid, .steps);

    // ------------------------------------------------------------ clock and reset
    initial begin
        #(4.0);
        forever begin
            clk = ~clk;
            #(PERIOD / 2);
        end
    end

    initial #(4.0 + 1.5 * PERIOD) rst_n = 1'b1;

    // ------------------------------------------------------------ window detector
    // The residue follows the decode, so the expected code comes from the
    // decisions alone; the table above pins the decode itself.
    int  failures = 0;
    int  frame = -1;
    int  residue;
    int  sum;
    int  compared;
    bit  ended;
    int  cycle_edges = 0;

    function automatic void fail(input string what);
        failures++;
        $display("FAIL frame %0d at %0t: %s", frame, $time, what);
    endfunction

    always @(posedge clk) begin
        cycle_edges++;
        #(CLEAR) begin up = 1'b0; dn = 1'b0; end
    end

    always @(negedge trk) if (rst_n) begin
        frame++;
        residue  = (frame < STARTUP) ? 37 : input_lsb[(frame - STARTUP) % INPUTS];
        residue  = 2 * residue;
        sum      = 0;
        compared = 0;
        ended    = 0;
    end

    always @(posedge clk) if (cmp_en && !ended) begin
        int k;
        k = compared + 1;
        compared = k;
        if (!select[k > 7 ? 7 : k] && k <= 7) fail($sformatf("select %0d low in its cycle", k));
        if (k <= 7 && (select & ~(7'b1 << (k - 1)))) fail("more than one select high");
        #(DECISION);
        // residue in half LSB, window one LSB wide
        if (residue > 1) begin
            up = 1'b1;
            sum += (k <= 7) ? (1 << (8 - k)) : 1;
            residue -= (k <= 7) ? (2 << (8 - k)) : 0;
        end else if (residue < -1) begin
            dn = 1'b1;
            sum -= (k <= 7) ? (1 << (8 - k)) : 1;
            residue += (k <= 7) ? (2 << (8 - k)) : 0;
        end else begin
            ended = 1;
        end
        if (k == 8) ended = 1;
    end

    // ------------------------------------------------------------ output checks
    int strobes = 0;

    always @(posedge clk) if (rst_n) begin
        #(0.5);
        if ($isunknown({trk, cmp_en, select, code, valid, steps})) fail("unknown output");
        if (valid) begin
            strobes++;
            if (frame < STARTUP) fail("valid during start-up");
            else if (code != 256 + sum || steps != compared)
                fail($sformatf("code %0d steps %0d, decode gives %0d and %0d", code, steps, 256 + sum, compared));
            else if (code != want_code[(frame - STARTUP) % INPUTS] || steps != want_steps[(frame - STARTUP) % INPUTS])
                fail($sformatf("code %0d steps %0d against the table", code, steps));
            @(posedge clk) #(0.5) if (valid) fail("valid longer than one cycle");
        end
    end

    initial begin
        #(4.0 + (6 + 12 * FRAMES) * PERIOD);
        if (strobes != FRAMES - STARTUP) fail($sformatf("%0d strobes, %0d expected", strobes, FRAMES - STARTUP));
        $display("strobes = %0d", strobes);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
