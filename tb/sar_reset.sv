// ------------------------------------------------------------------
// sar_reset.sv  offset_sar reset with unknown inputs
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module sar_reset;

    logic       clk;
    logic       rst_n;
    logic       comp;
    logic       sign;
    logic       half;
    logic [4:0] mag;
    logic       done;

    int unknowns = 0;

    offset_sar dut (
        .clk   (clk),
        .rst_n (rst_n),
        .comp  (comp),
        .sign  (sign),
        .half  (half),
        .mag   (mag),
        .done  (done)
    );

    // unknown output bits, worst over the samples
    task automatic sample();
        int count;
        logic [7:0] outputs;
        outputs = {sign, half, mag, done};
        count = 0;
        foreach (outputs[k])
            if ($isunknown(outputs[k])) count++;
        if (count > unknowns) unknowns = count;
    endtask

    // Reset falls at 1 ns, not at time zero, so that the registers are
    // already waiting on its edge.
    initial begin
        clk   = 1'bx;
        comp  = 1'bx;
        rst_n = 1'bx;
        #1 rst_n = 1'b0;
        #4 sample();

        // clock moving through x with reset held
        repeat (2) begin
            #5 clk = 1'b0;
            #5 clk = 1'bx;
            #5 clk = 1'b1;
            #5 clk = 1'bx;
            sample();
        end

        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
