// ---------------------------------------------------------------------------
// model_tb.sv  sine, ramp and DC runs of the converter model
// ---------------------------------------------------------------------------

`timescale 1ns/1fs

module model_tb;

    `include "model_params.svh"

    localparam real    PI           = 3.14159265358979323846;
    localparam real    COMMON       = 0.6;
    localparam integer FRAME        = 14;
    localparam integer SPARE_FRAMES = 4;

    // -----------------------------------------------------------------------
    // Run settings
    // -----------------------------------------------------------------------
    // +mode=sine    +samples=N +cycles=M +amplitude=V  differential peak
    // +mode=ramp    +samples=N +from=V +to=V           differential
    // +mode=dc      +levels=FILE                       one level a line
    // +codes=FILE   receives INDEX CODE lines (sine and ramp), and a sine
    //               prints "residue INDEX+1 VALUE" lines
    // +first=K      sine record starts at frame K, after K frames from reset
    // +noiseless    no comparator or kT/C noise, as in a transistor transient

    string  mode;
    string  codes_path;
    string  levels_path;
    integer samples;
    integer first;
    integer cycles;
    real    amplitude;
    real    ramp_from;
    real    ramp_to;
    real    levels [0:63];
    integer level_count;
    integer codes_file;

    real period;
    real half;
    real frame_rate;

    initial begin
        period     = 1.0e9 / FCLK;
        half       = period / 2.0;
        frame_rate = FCLK / FRAME;

        if (!$value$plusargs("mode=%s", mode))
            $fatal(1, "model_tb: no +mode");
        if (!$value$plusargs("first=%d", first))
            first = 0;
        if (first != 0 && mode != "sine")
            $fatal(1, "model_tb: +first is for sine runs");

        if (mode == "dc") begin
            if (!$value$plusargs("levels=%s", levels_path))
                $fatal(1, "model_tb: dc run without +levels");
            read_levels();
            samples = level_count + 1;
        end else if (mode == "sine") begin
            if (!$value$plusargs("samples=%d", samples) || !$value$plusargs("cycles=%d", cycles)
                || !$value$plusargs("amplitude=%f", amplitude))
                $fatal(1, "model_tb: sine run needs +samples, +cycles and +amplitude");
        end else if (mode == "ramp") begin
            if (!$value$plusargs("samples=%d", samples) || !$value$plusargs("from=%f", ramp_from)
                || !$value$plusargs("to=%f", ramp_to))
                $fatal(1, "model_tb: ramp run needs +samples, +from and +to");
        end else begin
            $fatal(1, "model_tb: unknown mode %s", mode);
        end

        if (mode != "dc") begin
            if (!$value$plusargs("codes=%s", codes_path))
                $fatal(1, "model_tb: no +codes");
            codes_file = $fopen(codes_path, "w");
            if (codes_file == 0)
                $fatal(1, "model_tb: cannot write %s", codes_path);
        end
    end

    task automatic read_levels;
        integer handle;
        integer found;
        real    value;
        handle = $fopen(levels_path, "r");
        if (handle == 0)
            $fatal(1, "model_tb: cannot read %s", levels_path);
        level_count = 0;
        found = $fscanf(handle, "%f", value);
        while (found == 1 && level_count < 64) begin
            levels[level_count] = value;
            level_count         = level_count + 1;
            found               = $fscanf(handle, "%f", value);
        end
        $fclose(handle);
        if (level_count == 0)
            $fatal(1, "model_tb: no level in %s", levels_path);
    endtask

    // -----------------------------------------------------------------------
    // Converter
    // -----------------------------------------------------------------------

    real        vinp, vinn, vtest;
    logic       clk, rst_n, soc;
    logic [9:0] d;
    logic       eoc, unres, tm_bit, tm_strobe, tm_done, err;

    thole_sar_model dut (
        .vinp      (vinp),
        .vinn      (vinn),
        .vtestp    (vtest),
        .vtestn    (vtest),
        .clk       (clk),
        .rst_n     (rst_n),
        .soc       (soc),
        .test      (1'b0),
        .tcount    (7'd4),
        .trim      (6'd0),
        .d         (d),
        .eoc       (eoc),
        .unres     (unres),
        .tm_bit    (tm_bit),
        .tm_strobe (tm_strobe),
        .tm_done   (tm_done),
        .err       (err)
    );

    // -----------------------------------------------------------------------
    // Clock, reset and inputs
    // -----------------------------------------------------------------------
    // As in the transistor fixture, clock cycle n starts at (n + 1/2) tclk and
    // frame k holds its sample at (14k + 3) tclk. Every event sits on an
    // absolute grid of ticks, so the sine stays coherent over the record. The
    // sine is updated 64 times a half clock, a DC or ramp level once a frame
    // in clock 8 of the frame before.

    integer substeps;
    integer tick;
    integer frame_ticks;

    function automatic real level_of(input integer frame);
        integer last;
        if (mode == "dc") begin
            last = (frame > level_count) ? level_count : frame;
            return (last == 0) ? 0.0 : levels[last - 1];
        end
        last = (frame > samples - 1) ? samples - 1 : frame;
        return ramp_from + (ramp_to - ramp_from) * last / (samples - 1);
    endfunction

    task automatic drive(input real value);
        vinp = COMMON + value / 2.0;
        vinn = COMMON - value / 2.0;
    endtask

    initial begin
        clk   = 1'b0;
        rst_n = 1'b0;
        soc   = 1'b1;
        vtest = COMMON;
        tick  = 0;
        #0;
        substeps    = (mode == "sine") ? 64 : 2;
        frame_ticks = 2 * FRAME * substeps;
        drive((mode == "sine") ? 0.0 : level_of(0));

        // The controller leaves reset on the second rising edge after RST_N,
        // so two short pulses follow the release, as in the fixture.
        #(period / 16.0)   rst_n = 1'b1;
        #(period / 8.0)    clk   = 1'b1;
        #(period / 16.0)   clk   = 1'b0;
        #(period / 8.0)    clk   = 1'b1;
        #(period / 16.0)   clk   = 1'b0;
        tick = $rtoi($realtime * substeps / half);

        forever begin
            tick = tick + 1;
            #(tick * half / substeps - $realtime);
            if (tick % substeps == 0)
                clk = ((tick / substeps) % 2 == 1);

            if (mode == "sine")
                drive(amplitude * $sin(2.0 * PI * cycles * frame_rate / samples * $realtime * 1.0e-9));
            else if (tick % frame_ticks == 16 * substeps)
                drive(level_of(tick / frame_ticks + 1));
        end
    end

    // -----------------------------------------------------------------------
    // Results
    // -----------------------------------------------------------------------

    integer frame;
    integer unresolved;
    real    difference_nine;
    real    difference_ten;
    real    g0_step;

    initial begin
        frame      = 0;
        unresolved = 0;
    end

    // top-plate difference at each evaluation, the last two kept
    always @(posedge dut.cmp_clk) begin
        difference_nine = difference_ten;
        difference_ten  = dut.front.topp - dut.front.topn;
    end

    // Residue at decision 10 in units of the G0 step, which decision 9
    // took on its higher side.
    task automatic show_residue(input integer index);
        g0_step = (d[1] ? 1.0 : -1.0) * (difference_nine - difference_ten);
        if (g0_step <= 0.0)
            $fatal(1, "model_tb: frame %0d has no G0 step against decision 9", frame);
        $display("residue %0d %.6f", index, difference_ten / g0_step);
    endtask

    always @(negedge clk) begin
        if (eoc) begin
            if (unres)
                unresolved = unresolved + 1;
            if (mode == "dc") begin
                if (frame > 0) begin
                    $display("level %0d %.6f %0d", frame, level_of(frame), d);
                    show_residue(frame);
                end
            end else if (frame >= first) begin
                $fdisplay(codes_file, "%0d %0d", frame - first, d);
                if (mode == "sine")
                    show_residue(frame - first + 1);
            end
            frame = frame + 1;
            if (frame == samples + first) begin
                $display("conversions %0d", frame);
                $display("unresolved %0d", unresolved);
                if (mode != "dc")
                    $fclose(codes_file);
                $finish(0);
            end
        end
    end

    // a count of clocks, not a time, bounds the run
    always @(posedge clk) begin
        if (tick > frame_ticks * (samples + first + SPARE_FRAMES))
            $fatal(1, "model_tb: %0d of %0d conversions", frame, samples + first);
    end

endmodule
