// ---------------------------------------------------------------------------
// sicora_model.sv   Real-number model of the Sicora converter
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module sicora_model (
    input  logic       clk,
    input  logic       rst_n,
    input  real        vin,
    output logic [8:0] code,
    output logic       valid,
    output logic [3:0] steps,
    output logic       up,
    output logic       dn
);

    localparam real BOLTZMANN = 1.380649e-23;
    localparam real KELVIN    = 273.15;

    // Decisions arrive a regeneration time after the evaluating edge and are
    // cleared in the following low half-cycle, as the set-reset latches do.
    localparam real DECISION_NS = 2.0;
    localparam real CLEAR_NS    = 1.6;

    // ------------------------------------------------------------ parameters
    real temp_c, vref_v, array_ff, attenuation;
    real cap_ff [1:7];
    real sample_gain, sample_offset_v, sample_cubic_per_v2;
    real thr_a_v, thr_b_v, noise_a_v, noise_b_v;
    int  seed;

    real step_v [1:7];
    real ktc_noise_v;

    // Gaussian draw, unit sigma
    function automatic real gauss();
        return $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    task automatic read_parameters(input string path);
        int         fd;
        int         found;
        logic [8*24-1:0] name;
        real        value;
        int         seen;

        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "model: cannot open parameters %s", path);
        seen = 0;
        while (!$feof(fd)) begin
            found = $fscanf(fd, "%s %f\n", name, value);
            if (found != 2) $fatal(1, "model: unreadable line in %s", path);
            seen++;
            case (name)
                "temp_c":              temp_c = value;
                "vref_v":              vref_v = value;
                "array_ff":            array_ff = value;
                "cap1_ff":             cap_ff[1] = value;
                "cap2_ff":             cap_ff[2] = value;
                "cap3_ff":             cap_ff[3] = value;
                "cap4_ff":             cap_ff[4] = value;
                "cap5_ff":             cap_ff[5] = value;
                "cap6_ff":             cap_ff[6] = value;
                "cap7_ff":             cap_ff[7] = value;
                "attenuation":         attenuation = value;
                "sample_gain":         sample_gain = value;
                "sample_offset_v":     sample_offset_v = value;
                "sample_cubic_per_v2": sample_cubic_per_v2 = value;
                "thr_a_v":             thr_a_v = value;
                "thr_b_v":             thr_b_v = value;
                "noise_a_v":           noise_a_v = value;
                "noise_b_v":           noise_b_v = value;
                default: $fatal(1, "model: unknown parameter %s", name);
            endcase
        end
        $fclose(fd);
        if (seen != 18) $fatal(1, "model: %0d parameters in %s, 18 expected", seen, path);
    endtask

    initial begin
        string path;
        if (!$value$plusargs("params=%s", path)) $fatal(1, "model: no +params= file");
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        read_parameters(path);

        // DAC: step k moves the top-plate difference by its share of vref
        for (int k = 1; k <= 7; k++)
            step_v[k] = vref_v * cap_ff[k] / array_ff * attenuation;

        // sampling: kT/C of both top plates, array and parasitics together
        ktc_noise_v = $sqrt(2.0 * BOLTZMANN * (temp_c + KELVIN) / (array_ff * 1e-15 / attenuation));
    end

    // ------------------------------------------------------------ control
    logic       trk;
    logic       cmp_en;
    logic [7:1] select;

    sar_control control (.clk, .rst_n, .up, .dn, .trk, .cmp_en, .select, .code, .valid, .steps);

    // ------------------------------------------------------------ sampling
    // s = g v + o + c3 v^3 + kT/C noise, held on the top plates
    real residue;

    always @(negedge trk)
        residue = sample_gain * vin + sample_offset_v + sample_cubic_per_v2 * vin ** 3
                  + ktc_noise_v * gauss();

    // ------------------------------------------------------------ level detector
    // Each latch compares the residue with its own threshold plus its noise.
    // Both above gives up, both below gives dn, and a disagreement holds
    // neither, which the control reads as a residue inside the window.
    logic a_above;
    logic b_above;

    initial begin
        up = 1'b0;
        dn = 1'b0;
    end

    always @(posedge clk) if (cmp_en && !trk) begin
        a_above = residue + noise_a_v * gauss() > thr_a_v;
        b_above = residue + noise_b_v * gauss() > thr_b_v;
        up <= #(DECISION_NS) a_above & b_above;
        dn <= #(DECISION_NS) ~a_above & ~b_above;
    end

    always @(negedge clk) begin
        up <= #(CLEAR_NS) 1'b0;
        dn <= #(CLEAR_NS) 1'b0;
    end

    // ------------------------------------------------------------ DAC
    // The enabled step's capacitor leaves vcm on the held decision and pulls
    // the residue back toward zero.
    always @(posedge up or posedge dn)
        for (int k = 1; k <= 7; k++)
            if (select[k]) residue = residue - (up ? step_v[k] : -step_v[k]);

endmodule
