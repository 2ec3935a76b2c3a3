// ---------------------------------------------------------------------------
// model_bench.sv   Input list through the Sicora model, codes to a file
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module model_bench;

    localparam real PERIOD = 1000.0 / 120.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    real        vin = 0.0;
    logic [8:0] code;
    logic       valid;
    logic [3:0] steps;
    logic       up;
    logic       dn;

    sicora_model adc (.clk, .rst_n, .vin, .code, .valid, .steps, .up, .dn);

    // ------------------------------------------------------------ clock and reset
    initial begin
        #(4.0);
        forever begin
            clk = ~clk;
            #(PERIOD / 2);
        end
    end

    initial #(4.0 + 1.5 * PERIOD) rst_n = 1'b1;

    // ------------------------------------------------------------ inputs
    real inputs [$];

    task automatic read_inputs(input string path);
        int  fd;
        real value;

        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "bench: cannot open inputs %s", path);
        while (!$feof(fd)) begin
            if ($fscanf(fd, "%f\n", value) != 1) $fatal(1, "bench: unreadable line in %s", path);
            inputs.push_back(value);
        end
        $fclose(fd);
        if (inputs.size() == 0) $fatal(1, "bench: no inputs in %s", path);
    endtask

    // ------------------------------------------------------------ frames
    // The start-up frames convert the first input. Each valid strobe opens the
    // track of the next frame, so the next input is applied there.
    initial begin
        string input_path;
        string code_path;
        int    out;

        if (!$value$plusargs("inputs=%s", input_path)) $fatal(1, "bench: no +inputs= file");
        if (!$value$plusargs("codes=%s", code_path)) $fatal(1, "bench: no +codes= file");
        read_inputs(input_path);
        out = $fopen(code_path, "w");
        if (out == 0) $fatal(1, "bench: cannot write %s", code_path);

        vin = inputs[0];
        @(posedge valid);
        foreach (inputs[index]) begin
            vin = inputs[index];
            @(posedge valid);
            #(0.5);
            if ((^{code, steps}) === 1'bx) $fatal(1, "bench: unknown code in frame %0d", index);
            $fdisplay(out, "%0d %0d", code, steps);
        end
        $fclose(out);
        $finish;
    end

    // ------------------------------------------------------------ time-out
    initial begin
        #(4.0 + 12.0 * PERIOD * 1.0e5);
        $fatal(1, "bench: no end after 100000 frames");
    end

endmodule
