// ------------------------------------------------------------------
// offset_sar_cosim.sv  offset_sar with single vectors for d_cosim
// ------------------------------------------------------------------
`timescale 1ns / 1ps

// A d_cosim library built with vlnggen reorders scalar ports, so the pins
// are packed into one input and one output vector. The d_cosim node lists give
// the most significant bit first:
//   in  [2:0]  [clk rst_n comp]
//   out [7:0]  [done sign half m4 m3 m2 m1 m0]
module offset_sar_cosim (
    input  logic [2:0] in,
    output logic [7:0] out
);

    logic       sign;
    logic       half;
    logic [4:0] mag;
    logic       done;

    offset_sar sar (
        .clk   (in[2]),
        .rst_n (in[1]),
        .comp  (in[0]),
        .sign  (sign),
        .half  (half),
        .mag   (mag),
        .done  (done)
    );

    assign out = {done, sign, half, mag};

endmodule
