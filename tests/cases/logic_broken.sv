// ---------------------------------------------------------------------------
// logic_broken.sv   Source that must fail to compile
// ---------------------------------------------------------------------------
module logic_broken;
    logic ready
    initial $finish;
endmodule
