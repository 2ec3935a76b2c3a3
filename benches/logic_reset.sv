// ---------------------------------------------------------------------------
// logic_reset.sv   Unknown outputs of sar_control after reset from X
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module logic_reset;

    localparam real PERIOD  = 1000.0 / 120.0;
    localparam int  FRAMES  = 8;
    localparam int  OUTPUTS = 23;

    logic       clk = 1'bx;
    logic       rst_n = 1'bx;
    real        vin = 0.1;
    logic [8:0] code;
    logic       valid;
    logic [3:0] steps;
    logic       up;
    logic       dn;

    sicora_model adc (.clk, .rst_n, .vin, .code, .valid, .steps, .up, .dn);

    wire [OUTPUTS-1:0] outputs = {adc.trk, adc.cmp_en, adc.select, code, valid, steps};

    // ------------------------------------------------------------ output names
    function automatic string bit_name(input int index);
        if (index >= 22) return "trk";
        if (index == 21) return "cmp_en";
        if (index >= 14) return $sformatf("select[%0d]", index - 13);
        if (index >= 5)  return $sformatf("code[%0d]", index - 5);
        if (index == 4)  return "valid";
        return $sformatf("steps[%0d]", index);
    endfunction

    // ------------------------------------------------------------ unknown count
    // An output bit counts once, at its first unknown sample.
    string             control = "rtl";
    bit                counting = 1'b0;
    logic [OUTPUTS-1:0] seen = '0;
    int                unknowns = 0;

    task automatic sample();
        for (int index = 0; index < OUTPUTS; index++)
            if (outputs[index] === 1'bx || outputs[index] === 1'bz) begin
                if (!seen[index]) begin
                    seen[index] = 1'b1;
                    unknowns++;
                    $display("UNKNOWN %s %s at %0.2f ns", control, bit_name(index), $realtime);
                end
            end
    endtask

    always @(posedge clk) if (counting) begin
        #(PERIOD / 4);
        sample();
    end

    always @(negedge clk) if (counting) begin
        #(PERIOD / 4);
        sample();
    end

    // ------------------------------------------------------------ sequence
    // Clock, reset and the held decisions start at X. Reset is asserted before
    // the clock starts, because a clock edge with reset at X would let the RTL
    // take the release branch and fill its registers from unknown inputs. The
    // decisions stay forced at X until the clock runs, and the model drives
    // them from then on.
    initial begin
        if (!$value$plusargs("control=%s", control)) $fatal(1, "reset test: no +control= name");
        force adc.up = 1'bx;
        force adc.dn = 1'bx;

        #(20.0);
        rst_n = 1'b0;
        #(1.3);
        fork
            forever begin
                clk = 1'b0;
                #(PERIOD / 2);
                clk = 1'b1;
                #(PERIOD / 2);
            end
        join_none
        release adc.up;
        release adc.dn;

        // count from the first rising edge in reset
        @(posedge clk);
        counting = 1'b1;
        repeat (3) @(posedge clk);
        #(2.1);
        rst_n = 1'b1;

        repeat (12 * FRAMES) @(posedge clk);
        counting = 1'b0;
        $display("%s unknown output bits after reset %0d of %0d", control, unknowns, OUTPUTS);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
