// band_control behind one input and one output vector, for ngspice's d_cosim.
`timescale 1ns/1ps

module band_control_cosim (
    input  wire [3:0] inputs,  // {band1, band0, rst_n, clk}
    output wire [1:0] code     // {code1, code0}
);

    band_control core (
        .clk   (inputs[0]),
        .rst_n (inputs[1]),
        .band  (inputs[3:2]),
        .code0 (code[0]),
        .code1 (code[1])
    );

endmodule
