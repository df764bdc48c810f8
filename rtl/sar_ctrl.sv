// ---------------------------------------------------------------------------
// sar_ctrl.sv  conversion sequencer and test mode
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module sar_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       soc,
    input  logic       test,
    input  logic [6:0] tcount,
    input  logic [5:0] trim,
    input  logic       trim_go,
    input  logic       cmp_outp,
    input  logic       cmp_outn,
    input  logic       cmp_valid,

    output logic [9:0] d,
    output logic       eoc,
    output logic       unres,
    output logic       tm_bit,
    output logic       tm_strobe,
    output logic       tm_done,
    output logic       err,

    output logic       sample,
    output logic       sel_in,
    output logic       sel_test,
    output logic       cmp_en,
    output logic [8:1] ctlp_h,
    output logic [8:1] ctlp_l,
    output logic       ctlp_0,
    output logic [8:1] ctln_h,
    output logic [8:1] ctln_l,
    output logic       ctln_0,
    output logic [5:0] trp_ctl,
    output logic       trp_rest,
    output logic [5:0] trn_ctl,
    output logic       trn_rest
);

    // -----------------------------------------------------------------------
    // Reset, asserted at once and released on the clock
    // -----------------------------------------------------------------------
    // A release of RST_N near a rising edge would reach some flops before
    // the edge and others after it, and could load part of a burst count.
    // The release therefore passes two flops on the rising edge.

    logic reset_meta_n;
    logic reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta_n <= 1'b0;
            reset_n      <= 1'b0;
        end else begin
            reset_meta_n <= 1'b1;
            reset_n      <= reset_meta_n;
        end
    end

    // -----------------------------------------------------------------------
    // Frame state
    // -----------------------------------------------------------------------

    typedef enum logic [1:0] {
        MODE_IDLE    = 2'd0,
        MODE_CONVERT = 2'd1,
        MODE_BURST   = 2'd2
    } mode_t;

    localparam logic [3:0] PHASE_TRACK_LAST = 4'd2;
    localparam logic [3:0] PHASE_FIRST      = 4'd3;
    localparam logic [3:0] PHASE_LSB_STEP   = 4'd11;
    localparam logic [3:0] PHASE_LAST       = 4'd12;
    localparam logic [3:0] PHASE_OUTPUT     = 4'd13;

    localparam logic [6:0] COUNT_MIN        = 7'd4;
    localparam logic [6:0] COUNT_MAX        = 7'd64;

    mode_t      mode, mode_next;
    logic [3:0] phase, phase_next;
    logic [6:0] frames_left, frames_left_next;
    logic       err_next;

    logic       frame_end;
    logic       burst_frame_end;
    logic       count_valid;

    assign burst_frame_end = (mode == MODE_BURST) && (phase == PHASE_FIRST);
    assign count_valid     = (tcount >= COUNT_MIN) && (tcount <= COUNT_MAX);

    // SOC is taken in idle, in clock 13 and in the last clock of a burst
    assign frame_end = (mode == MODE_IDLE)
                    || ((mode == MODE_CONVERT) && (phase == PHASE_OUTPUT))
                    || (burst_frame_end && (frames_left == 7'd1));

    always_comb begin
        mode_next        = mode;
        phase_next       = phase + 4'd1;
        frames_left_next = frames_left;
        err_next         = err;

        if (frame_end) begin
            mode_next  = MODE_IDLE;
            phase_next = 4'd0;
            if (soc) begin
                err_next = test && !count_valid;
                if (!test) begin
                    mode_next = MODE_CONVERT;
                end else if (count_valid) begin
                    mode_next        = MODE_BURST;
                    frames_left_next = tcount;
                end
            end
        end else if (burst_frame_end) begin
            phase_next       = 4'd0;
            frames_left_next = frames_left - 7'd1;
        end
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            mode        <= MODE_IDLE;
            phase       <= 4'd0;
            frames_left <= 7'd0;
            err         <= 1'b0;
        end else begin
            mode        <= mode_next;
            phase       <= phase_next;
            frames_left <= frames_left_next;
            err         <= err_next;
        end
    end

    // -----------------------------------------------------------------------
    // Decision capture, falling edge
    // -----------------------------------------------------------------------

    logic [9:0] result;
    logic       result_unresolved;
    logic       deciding;
    logic       first_decision;
    logic       resolved;
    logic       decision;

    assign deciding       = ((mode == MODE_CONVERT) && (phase >= PHASE_FIRST)
                                                    && (phase <= PHASE_LAST))
                         || burst_frame_end;
    assign first_decision = (phase == PHASE_FIRST);

    // A held decision counts only with VALID and exactly one output high.
    // An unresolved decision takes the complement of the one before it, and
    // an unresolved first decision of a frame reads 0.
    assign resolved = cmp_valid && (cmp_outp ^ cmp_outn);
    assign decision = resolved       ? cmp_outp
                    : first_decision ? 1'b0
                    :                  ~result[0];

    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            result            <= 10'd0;
            result_unresolved <= 1'b0;
        end else if (deciding) begin
            result            <= {result[8:0], decision};
            result_unresolved <= !resolved || (result_unresolved && !first_decision);
        end
    end

    // -----------------------------------------------------------------------
    // Analog controls, falling edge
    // -----------------------------------------------------------------------
    // Every control below changes only while CLK is low. CMP_EN gates CLK
    // into the comparator, so it must never move during the high phase.

    logic tracking_next;
    logic compare_next;

    // The switch tracks only inside a frame, from the falling edge of clock
    // 0 to that of clock 2. In reset and idle it holds, which keeps its
    // boost capacitor charged for the first frame.
    assign tracking_next = (mode != MODE_IDLE) && (phase < PHASE_TRACK_LAST);

    assign compare_next  = ((mode == MODE_CONVERT) && (phase >= PHASE_TRACK_LAST)
                                                   && (phase <  PHASE_LAST))
                        || ((mode == MODE_BURST)   && (phase == PHASE_TRACK_LAST));

    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            sample <= 1'b0;
            cmp_en <= 1'b0;
        end else begin
            sample <= tracking_next;
            cmp_en <= compare_next;
        end
    end

    // CDAC steps after each capture, then midscale from decision 10 on
    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            ctlp_h <= '1;
            ctlp_l <= '0;
            ctlp_0 <= 1'b1;
            ctln_h <= '1;
            ctln_l <= '0;
            ctln_0 <= 1'b1;
        end else if ((mode == MODE_CONVERT) && (phase >= PHASE_FIRST)
                                            && (phase <  PHASE_LSB_STEP)) begin
            for (int g = 1; g <= 8; g++) begin
                if (phase == PHASE_LSB_STEP - 4'(g)) begin
                    if (decision) begin
                        ctlp_h[g] <= 1'b0;
                        ctln_l[g] <= 1'b1;
                    end else begin
                        ctln_h[g] <= 1'b0;
                        ctlp_l[g] <= 1'b1;
                    end
                end
            end
        end else if ((mode == MODE_CONVERT) && (phase == PHASE_LSB_STEP)) begin
            if (decision) ctlp_0 <= 1'b0;
            else          ctln_0 <= 1'b0;
        end else begin
            ctlp_h <= '1;
            ctlp_l <= '0;
            ctlp_0 <= 1'b1;
            ctln_h <= '1;
            ctln_l <= '0;
            ctln_0 <= 1'b1;
        end
    end

    // -----------------------------------------------------------------------
    // Input select, rising edge
    // -----------------------------------------------------------------------
    // A change of input opens both select TGs on one rising edge and closes
    // the new one on the next, so the signal and test pins are never joined.
    // Both are open in reset. The new input joins the top plates at the
    // start of clock 1, which leaves them 1.5 clocks of tracking.

    logic test_wanted;

    assign test_wanted = (mode_next == MODE_BURST);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            sel_in   <= 1'b0;
            sel_test <= 1'b0;
        end else if (test_wanted ? sel_in : sel_test) begin
            sel_in   <= 1'b0;
            sel_test <= 1'b0;
        end else begin
            sel_in   <= !test_wanted;
            sel_test <=  test_wanted;
        end
    end

    // -----------------------------------------------------------------------
    // Offset trim, rising edge
    // -----------------------------------------------------------------------
    // TRIM is taken with every SOC that the controller takes, like TEST and
    // TCOUNT, so a change never lands inside a frame. A code k acts as
    // k + 1/2 steps, from -31.5 at -32 to +31.5 at +31, each code one step:
    // the sign bit s sets the direction, and the magnitude m is the other
    // bits, inverted when s is set. The two top plates move in opposite
    // directions, so on each side unit i (4 to 0) moves its plate by 2^i
    // half steps, and unit 5, which always moves, by a quarter step.
    //
    // Every unit of the p side rests at s and moves to the complement where
    // m uses it, which is the level of its own bit k[i]; unit 5 moves to ~s.
    // The n side is the complement of the p side throughout.
    //
    // TRIM_GO comes from the trim timer, which raises it once the sampling
    // gate has fallen. Until then every unit sits at its rest level, so the
    // move is a path from TRIM_GO to the outputs and no clock edge.

    logic [5:0] trim_taken;
    logic [5:0] trp_moved;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            trim_taken <= 6'd0;
        end else if (frame_end && soc) begin
            trim_taken <= trim;
        end
    end

    assign trp_moved = {~trim_taken[5], trim_taken[4:0]};
    assign trp_rest  = trim_taken[5];
    assign trp_ctl   = trim_go ? trp_moved : {6{trp_rest}};
    assign trn_rest  = ~trp_rest;
    assign trn_ctl   = ~trp_ctl;

    // -----------------------------------------------------------------------
    // Result outputs, rising edge
    // -----------------------------------------------------------------------

    logic conversion_done;

    assign conversion_done = (mode == MODE_CONVERT) && (phase == PHASE_LAST);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            d         <= 10'd0;
            eoc       <= 1'b0;
            unres     <= 1'b0;
            tm_bit    <= 1'b0;
            tm_strobe <= 1'b0;
            tm_done   <= 1'b0;
        end else begin
            eoc       <= conversion_done;
            tm_strobe <= burst_frame_end;
            tm_done   <= burst_frame_end && (frames_left == 7'd1);

            if (conversion_done) begin
                d     <= result;
                unres <= result_unresolved;
            end

            if (burst_frame_end) begin
                tm_bit <= result[0];
                unres  <= result_unresolved;
            end
        end
    end

endmodule
