// ------------------------------------------------------------------
// offset_sar_iq_cosim.sv  both channels' offset searches for d_cosim
// ------------------------------------------------------------------
`timescale 1ns / 1ps

// Both searches run in one d_cosim instance, on one clock and one reset.
// Two instances in one circuit fail in ngspice 45. Instances of one model
// card crash on a duplicate irreversible place, and instances of one library
// share the shim's output memory, so the second one's outputs are lost.
// The d_cosim node lists give the most significant bit first:
//   in  [3:0]   [clk rst_n compi compq]
//   out [15:0]  [stopi signi halfi mi4 .. mi0 stopq signq halfq mq4 .. mq0]
module offset_sar_iq_cosim (
    input  logic [3:0]  in,
    output logic [15:0] out
);

    logic       sign_i, half_i, done_i;
    logic       sign_q, half_q, done_q;
    logic [4:0] mag_i, mag_q;

    offset_sar sar_i (
        .clk   (in[3]),
        .rst_n (in[2]),
        .comp  (in[1]),
        .sign  (sign_i),
        .half  (half_i),
        .mag   (mag_i),
        .done  (done_i)
    );

    offset_sar sar_q (
        .clk   (in[3]),
        .rst_n (in[2]),
        .comp  (in[0]),
        .sign  (sign_q),
        .half  (half_q),
        .mag   (mag_q),
        .done  (done_q)
    );

    assign out = {done_i, sign_i, half_i, mag_i, done_q, sign_q, half_q, mag_q};

endmodule
