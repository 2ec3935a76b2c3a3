// ---------------------------------------------------------------------------
// sar_control.sv   Frame control and window termination of Sicora
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module sar_control #(
    parameter int STARTUP_FRAMES = 5
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       up,
    input  logic       dn,
    output logic       trk,
    output logic       cmp_en,
    output logic [7:1] en,
    output logic [8:0] code,
    output logic       valid,
    output logic [3:0] steps
);

    localparam logic [3:0] LAST_CYCLE   = 4'd11;
    localparam logic [3:0] OUTPUT_CYCLE = 4'd9;
    localparam logic [8:0] MID_CODE     = 9'd256;

    // ------------------------------------------------------------ reset release
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // ------------------------------------------------------------ cycle counter
    // Reset parks the counter in the track phase, so the first frame samples a
    // settled input.
    logic [3:0] cycle;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)                 cycle <= OUTPUT_CYCLE;
        else if (cycle == LAST_CYCLE) cycle <= 4'd0;
        else                          cycle <= cycle + 4'd1;

    // ------------------------------------------------------------ track window
    // trk rises on the rising edge of cycle 9 and falls on the falling edge of cycle 0.
    logic track_rise;
    logic sampled;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) track_rise <= 1'b1;
        else          track_rise <= (cycle >= 4'd8);

    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n) sampled <= 1'b0;
        else          sampled <= (cycle == 4'd0);

    assign trk = track_rise & ~sampled;

    // ------------------------------------------------------------ decision read
    // Comparison k evaluates in the high phase of cycle k and is read on its
    // falling edge; cmp_en and the step select change only on falling edges, so
    // the gated clocks built from them cannot glitch.
    // Each decision is kept as one bit of above or below (bit 8 - k for
    // comparison k) and summed only into the output register. The latch outputs
    // pulse in every cycle, and feeding them to an adder cost about 60 uW at tt.
    logic       running;
    logic [7:0] above;
    logic [7:0] below;
    logic [3:0] used;
    logic [7:1] step_select;
    logic       last_compare;
    logic [2:0] position;

    assign last_compare = (cycle == 4'd8);
    assign position     = 3'(4'd8 - cycle);

    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n) begin
            running     <= 1'b0;
            cmp_en      <= 1'b0;
            step_select <= '0;
            above       <= '0;
            below       <= '0;
            used        <= 4'd0;
        end else if (cycle == 4'd0) begin
            running     <= 1'b1;
            cmp_en      <= 1'b1;
            step_select <= 7'b0000001;
            above       <= '0;
            below       <= '0;
            used        <= 4'd0;
        end else if (running && cycle <= 4'd8) begin
            used <= cycle;
            if (up ^ dn) begin
                above[position] <= up;
                below[position] <= dn;
                running     <= ~last_compare;
                cmp_en      <= ~last_compare;
                step_select <= step_select << 1;
            end else begin
                running     <= 1'b0;
                cmp_en      <= 1'b0;
                step_select <= '0;
            end
        end else begin
            running     <= 1'b0;
            cmp_en      <= 1'b0;
            step_select <= '0;
        end

    assign en = step_select & {7{clk}};

    // ------------------------------------------------------------ output registers
    // valid stays low for the first frames after reset, while the boost pump charges.
    logic [2:0] frames_seen;
    logic       warm;

    assign warm = (frames_seen == STARTUP_FRAMES[2:0]);

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            code        <= MID_CODE;
            steps       <= 4'd0;
            valid       <= 1'b0;
            frames_seen <= 3'd0;
        end else if (cycle == 4'd8) begin
            code        <= MID_CODE + {1'b0, above} - {1'b0, below};
            steps       <= used;
            valid       <= warm;
            frames_seen <= warm ? frames_seen : frames_seen + 3'd1;
        end else begin
            valid <= 1'b0;
        end

endmodule
