// ---------------------------------------------------------------------------
// trim_tb.sv  tester's trim procedure over a population of dies
// ---------------------------------------------------------------------------

`timescale 1ns/1fs

module trim_tb;

    `include "model_params.svh"

    localparam real    COMMON      = 0.6;
    localparam integer TRIM_BITS   = 6;
    localparam integer READ_COUNT  = 4;
    localparam integer READ_STEPS  = 14;
    localparam real    READ_SPAN   = 2.0e-3;

    // -----------------------------------------------------------------------
    // Run settings
    // -----------------------------------------------------------------------
    // +dies=N         dies, each with its own comparator offset
    // +range=V        offsets drawn uniformly over -V to +V
    // +count=N        TCOUNT of the bisection bursts
    // +seed=N         seed of the offset draws

    integer dies;
    integer count;
    integer seed;
    real    range;

    initial begin
        if (!$value$plusargs("dies=%d", dies) || !$value$plusargs("range=%f", range)
            || !$value$plusargs("count=%d", count) || !$value$plusargs("seed=%d", seed))
            $fatal(1, "trim_tb: needs +dies, +range, +count and +seed");
        if (dies < 1 || count < 4 || count > 64 || range <= 0.0)
            $fatal(1, "trim_tb: +dies, +count or +range out of range");
    end

    // -----------------------------------------------------------------------
    // Converter in test mode
    // -----------------------------------------------------------------------

    real        vtestp, vtestn;
    logic       clk, rst_n, soc;
    logic [6:0] tcount;
    logic [5:0] trim;
    logic [9:0] d;
    logic       eoc, unres, tm_bit, tm_strobe, tm_done, err;

    thole_sar_model dut (
        .vinp      (COMMON),
        .vinn      (COMMON),
        .vtestp    (vtestp),
        .vtestn    (vtestn),
        .clk       (clk),
        .rst_n     (rst_n),
        .soc       (soc),
        .test      (1'b1),
        .tcount    (tcount),
        .trim      (trim),
        .d         (d),
        .eoc       (eoc),
        .unres     (unres),
        .tm_bit    (tm_bit),
        .tm_strobe (tm_strobe),
        .tm_done   (tm_done),
        .err       (err)
    );

    real half;

    initial begin
        half = 0.5e9 / FCLK;
        clk  = 1'b0;
        forever #(half) clk = !clk;
    end

    // a count of clocks, not a time, bounds the run
    integer clocks;

    initial clocks = 0;

    always @(posedge clk) begin
        clocks = clocks + 1;
        if (clocks > dies * (TRIM_BITS * (count + 1) + READ_STEPS * (READ_COUNT + 1)) * 6 + 100)
            $fatal(1, "trim_tb: the run overran its clocks");
    end

    // -----------------------------------------------------------------------
    // One burst
    // -----------------------------------------------------------------------
    // TRIM is taken with the SOC that starts the burst. SOC falls before
    // the burst ends, so the controller idles while the next code is chosen.

    task automatic burst(input integer code, input integer frames, input real difference,
                         output integer ones);
        integer seen;
        vtestp = COMMON + difference / 2.0;
        vtestn = COMMON - difference / 2.0;
        trim   = code[5:0];
        tcount = frames[6:0];
        @(negedge clk) soc = 1'b1;
        @(negedge clk) soc = 1'b0;
        ones = 0;
        seen = 0;
        while (seen < frames) begin
            @(negedge clk);
            if (tm_strobe) begin
                seen = seen + 1;
                ones = ones + tm_bit;
                if (tm_done != (seen == frames))
                    $fatal(1, "trim_tb: TM_DONE at decision %0d of %0d", seen, frames);
            end
        end
        if (err)
            $fatal(1, "trim_tb: ERR in a burst");
    endtask

    // -----------------------------------------------------------------------
    // Tester's procedure
    // -----------------------------------------------------------------------
    // Bisection of TRIM with the test pins at zero difference: a probe whose
    // burst is mostly 0 is still below the offset and is kept. The trimmed
    // code is the next one, where the majority flips. The residual is then
    // read with the noise off, by the test-mode search.

    integer die;
    integer bit_index;
    integer offset_code;
    integer probe;
    integer ones;
    integer trimmed;
    integer step;
    real    offset;
    real    low;
    real    high;
    real    middle;

    initial begin
        rst_n  = 1'b0;
        soc    = 1'b0;
        trim   = '0;
        tcount = 7'd4;
        vtestp = COMMON;
        vtestn = COMMON;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        repeat (4) @(negedge clk);

        for (die = 0; die < dies; die++) begin
            offset = range * $dist_uniform(seed, -1000000, 1000000) * 1.0e-6;
            dut.front.comparator.die_offset = offset;
            dut.front.comparator.noisy      = 1;
            dut.front.side_p.noisy          = 1;
            dut.front.side_n.noisy          = 1;

            offset_code = 0;
            for (bit_index = TRIM_BITS - 1; bit_index >= 0; bit_index--) begin
                probe = offset_code | (1 << bit_index);
                burst(probe - 32, count, 0.0, ones);
                if (2 * ones < count)
                    offset_code = probe;
            end
            trimmed = (offset_code == 63) ? 31 : offset_code + 1 - 32;

            dut.front.comparator.noisy = 0;
            dut.front.side_p.noisy     = 0;
            dut.front.side_n.noisy     = 0;
            low  = -READ_SPAN / 2.0;
            high =  READ_SPAN / 2.0;
            for (step = 0; step < READ_STEPS; step++) begin
                middle = (low + high) / 2.0;
                burst(trimmed, READ_COUNT, middle, ones);
                if (2 * ones > READ_COUNT)
                    high = middle;
                else
                    low = middle;
            end
            $display("die %0d %.6f %0d %.6f", die, offset * 1.0e3, trimmed, (low + high) / 2.0 * 1.0e3);
        end
        $display("dies %0d", dies);
        $finish(0);
    end

endmodule
