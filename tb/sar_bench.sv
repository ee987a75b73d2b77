// ------------------------------------------------------------------
// sar_bench.sv  offset_sar self-checking bench with model DAC
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module sar_bench;

    localparam real PERIOD       = 20.0;
    localparam real NEAR         = 0.1;
    localparam int  CYCLES_MAX   = 8;
    localparam int  CYCLES_ABORT = 20;
    localparam int  HOLD_CYCLES  = 3;

    // Real sums of the DAC weights land exactly on the half-LSB bound at
    // some offsets, so the bound carries a rounding allowance of 1 nV.
    localparam real ROUNDING_MV  = 1e-6;

    typedef enum int {
        BEFORE_RISE,
        AFTER_RISE,
        BEFORE_FALL,
        AFTER_FALL,
        MID_SEARCH
    } release_t;

    logic       clk   = 1'b0;
    logic       rst_n = 1'b0;
    logic       comp  = 1'b0;
    logic       sign;
    logic       half;
    logic [4:0] mag;
    logic       done;

    real unit_mv;
    real bit_units [5];
    real half_units;
    real reach_mv;
    real planted_mv;
    real comp_offset_mv;

    int  cases      = 0;
    int  failures   = 0;
    int  cycles_max = 0;

    offset_sar dut (
        .clk   (clk),
        .rst_n (rst_n),
        .comp  (comp),
        .sign  (sign),
        .half  (half),
        .mag   (mag),
        .done  (done)
    );

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------
    // Behavioural DAC and comparator
    // ------------------------------------------------------------------
    function automatic real dac_mv(logic dac_sign, logic dac_half, logic [4:0] dac_mag);
        real units;
        units = dac_half ? half_units : 0.0;
        for (int k = 0; k < 5; k++)
            if (dac_mag[k]) units += bit_units[k];
        return dac_sign ? -units * unit_mv : units * unit_mv;
    endfunction

    always @(posedge clk)
        if (!done)
            comp <= (planted_mv + dac_mv(sign, half, mag) + comp_offset_mv) > 0.0;

    // ------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------
    function automatic real magnitude(real value);
        return value < 0.0 ? -value : value;
    endfunction

    task automatic report(release_t where, string what);
        failures++;
        $display("FAIL planted %0.2f mV, comparator %0.1f mV, release %s: %s",
                 planted_mv, comp_offset_mv, where.name(), what);
    endtask

    function automatic logic is_reset_state();
        return sign == 1'b0 && half == 1'b0 && mag == 5'd0 && done == 1'b0;
    endfunction

    task automatic check_result(release_t where, int cycles);
        real residual;
        real bound;
        real outer;
        real inner;
        logic settled;
        logic full_scale;

        residual   = planted_mv + dac_mv(sign, half, mag);
        bound      = 0.5 * bit_units[0] * unit_mv + magnitude(comp_offset_mv) + ROUNDING_MV;
        inner      = magnitude(planted_mv) + magnitude(comp_offset_mv);
        outer      = magnitude(planted_mv) - magnitude(comp_offset_mv);
        settled    = magnitude(residual) <= bound;
        full_scale = mag == 5'd31 && sign == (planted_mv > 0.0);

        if (cycles > CYCLES_MAX)
            report(where, $sformatf("%0d cycles to done", cycles));
        if (!half)
            report(where, "half cell off at done");

        // Between the two windows the comparator offset decides which holds.
        if (inner < reach_mv) begin
            if (!settled)
                report(where, $sformatf("residual %0.3f mV over %0.3f mV, sign %0d, mag %0d",
                                        residual, bound, sign, mag));
        end else if (outer >= reach_mv) begin
            if (!full_scale)
                report(where, $sformatf("beyond the span, sign %0d, mag %0d", sign, mag));
        end else if (!settled && !full_scale) begin
            report(where, $sformatf("at the span edge, residual %0.3f mV, sign %0d, mag %0d",
                                    residual, sign, mag));
        end
    endtask

    // ------------------------------------------------------------------
    // One search
    // ------------------------------------------------------------------
    task automatic hold_reset(release_t where);
        rst_n = 1'b0;
        #0.01;
        if (!is_reset_state())
            report(where, "outputs not cleared by reset");
        repeat (2) @(posedge clk);
    endtask

    task automatic release_reset(release_t where);
        @(posedge clk);
        case (where)
            BEFORE_RISE: #(PERIOD - NEAR);
            AFTER_RISE:  #(NEAR);
            BEFORE_FALL: #(PERIOD / 2 - NEAR);
            AFTER_FALL:  #(PERIOD / 2 + NEAR);
            MID_SEARCH:  #(PERIOD / 4);
        endcase
        rst_n = 1'b1;
    endtask

    // falling edges from reset release to done, zero if done never rises
    task automatic count_cycles(release_t where, output int cycles);
        cycles = 0;
        for (int edge_count = 1; edge_count <= CYCLES_ABORT; edge_count++) begin
            @(negedge clk);
            #1;
            if (done) begin
                cycles = edge_count;
                return;
            end
            if (half)
                report(where, $sformatf("half cell on before done, cycle %0d", edge_count));
        end
    endtask

    task automatic run_case(real planted, real offset, release_t where);
        int         cycles;
        logic       kept_sign;
        logic [4:0] kept_mag;

        cases++;
        comp_offset_mv = offset;

        // Abort a search of the opposite offset after three decisions, with
        // reset asserted between clock edges.
        if (where == MID_SEARCH) begin
            planted_mv = -planted - 10.0;
            hold_reset(where);
            release_reset(where);
            repeat (3) @(negedge clk);
            #(PERIOD / 4);
        end

        planted_mv = planted;
        hold_reset(where);
        release_reset(where);
        count_cycles(where, cycles);
        if (cycles == 0) begin
            report(where, $sformatf("no done in %0d cycles", CYCLES_ABORT));
            return;
        end
        if (cycles > cycles_max)
            cycles_max = cycles;
        check_result(where, cycles);

        // code held after done
        kept_sign = sign;
        kept_mag  = mag;
        repeat (HOLD_CYCLES) @(negedge clk);
        #1;
        if (!done || !half || sign != kept_sign || mag != kept_mag)
            report(where, "code not held after done");
    endtask

    // ------------------------------------------------------------------
    // Listed cases
    // ------------------------------------------------------------------
    // +planted0= +comparator0= and on, one search a pair, each printed as one
    // CODE line for the model's search to be set against
    task automatic run_listed();
        real planted;
        real offset;
        int  cycles;

        for (int k = 0; $value$plusargs($sformatf("planted%0d=%%f", k), planted); k++) begin
            if (!$value$plusargs($sformatf("comparator%0d=%%f", k), offset))
                $fatal(1, "case %0d has no +comparator%0d", k, k);
            cases++;
            comp_offset_mv = offset;
            planted_mv     = planted;
            hold_reset(AFTER_RISE);
            release_reset(AFTER_RISE);
            count_cycles(AFTER_RISE, cycles);
            if (cycles > cycles_max)
                cycles_max = cycles;
            $display("CODE case=%0d planted_mv=%0.6f comparator_mv=%0.6f sign=%0d half=%0d mag=%0d cycles=%0d",
                     k, planted, offset, sign, half, mag, cycles);
        end
    endtask

    // ------------------------------------------------------------------
    // Sweep
    // ------------------------------------------------------------------
    initial begin
        real comp_offsets [3];
        real beyond_mv [3];

        if (!$value$plusargs("unit_mv=%f", unit_mv)
            || !$value$plusargs("bit0=%f", bit_units[0])
            || !$value$plusargs("bit1=%f", bit_units[1])
            || !$value$plusargs("bit2=%f", bit_units[2])
            || !$value$plusargs("bit3=%f", bit_units[3])
            || !$value$plusargs("bit4=%f", bit_units[4])
            || !$value$plusargs("half_units=%f", half_units))
            $fatal(1, "DAC weights missing: +unit_mv +bit0..+bit4 +half_units");
        if (unit_mv <= 0.0)
            $fatal(1, "DAC unit must be positive, got %f mV", unit_mv);

        // search window, the five bits and one LSB more
        reach_mv = bit_units[0];
        foreach (bit_units[k])
            reach_mv += bit_units[k];
        reach_mv *= unit_mv;

        if ($test$plusargs("planted0=")) begin
            run_listed();
        end else begin
            comp_offsets = '{-3.0, 0.0, 3.0};

            // The sweep lies inside the nominal span, so three offsets beyond
            // it on each side check the full-code end.
            beyond_mv = '{reach_mv + 5.0, 1.5 * reach_mv, 3.0 * reach_mv};

            for (int where = BEFORE_RISE; where <= MID_SEARCH; where++) begin
                foreach (comp_offsets[o]) begin
                    for (int step = -90; step <= 90; step++)
                        run_case(0.5 * step, comp_offsets[o], release_t'(where));
                    foreach (beyond_mv[b]) begin
                        run_case(beyond_mv[b], comp_offsets[o], release_t'(where));
                        run_case(-beyond_mv[b], comp_offsets[o], release_t'(where));
                    end
                end
            end
        end

        $display("cases = %0d", cases);
        $display("cycles_max = %0d", cycles_max);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
