// ------------------------------------------------------------------
// offset_sar.sv  IF offset search, sign and five magnitude bits
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module offset_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp,
    output logic       sign,
    output logic       half,
    output logic [4:0] mag,
    output logic       done
);

    // one-hot bit under test, zero before the sign is taken
    logic [4:0] trial;

    // The comparator fires on the rising edge, so every register moves on the
    // falling edge and the DAC has half a period to settle before the next
    // evaluation. The half-unit cell turns on with done, not with the sign,
    // because during the search it would shift every threshold by half an LSB
    // and leave the residual between 0 and 1 LSB instead of centred on zero.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sign  <= 1'b0;
            half  <= 1'b0;
            mag   <= 5'd0;
            trial <= 5'd0;
            done  <= 1'b0;
        end else if (!done) begin
            if (trial == 5'd0) begin
                sign  <= comp;
                mag   <= 5'b10000;
                trial <= 5'b10000;
            end else begin
                mag   <= ((comp == sign) ? mag : (mag & ~trial)) | (trial >> 1);
                trial <= trial >> 1;
                half  <= trial[0];
                done  <= trial[0];
            end
        end
    end

endmodule
