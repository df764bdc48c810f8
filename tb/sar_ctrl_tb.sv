// ---------------------------------------------------------------------------
// sar_ctrl_tb.sv  self-checking testbench of the SAR controller
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module sar_ctrl_tb;

    // -----------------------------------------------------------------------
    // Clocks and limits
    // -----------------------------------------------------------------------

    localparam real PERIOD        = 1.0e3 / 2.8;
    localparam real HALF          = PERIOD / 2.0;
    localparam real RELEASE_DELAY = 0.1;
    localparam real INSERTION     = 1.0;
    localparam real SETTLE        = 0.01;
    localparam int  CYCLE_LIMIT   = 8000;
    localparam int  DEAD_CODE     = 10'b0101010101;

    int failures;
    int unknown_outputs;

    logic clk_ref;
    logic clk;
    real  clock_skew;

    initial begin
        clk_ref    = 1'b0;
        clock_skew = 0.0;
        forever #(HALF) clk_ref = ~clk_ref;
    end

    // Controller clock lags by the clock tree insertion delay when skewed
    always @(clk_ref) clk <= #(clock_skew) clk_ref;

    // -----------------------------------------------------------------------
    // Device under test
    // -----------------------------------------------------------------------

    logic       rst_n;
    logic       soc;
    logic       test;
    logic [6:0] tcount;
    logic [5:0] trim;
    logic       trim_go;
    logic       cmp_outp, cmp_outn, cmp_valid;

    logic [9:0] d;
    logic       eoc, unres, tm_bit, tm_strobe, tm_done, err;
    logic       sample, sel_in, sel_test, cmp_en;
    logic [8:1] ctlp_h, ctlp_l, ctln_h, ctln_l;
    logic       ctlp_0, ctln_0;
    logic [5:0] trp_ctl, trn_ctl;
    logic       trp_rest, trn_rest;

    sar_ctrl dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .soc       (soc),
        .test      (test),
        .tcount    (tcount),
        .trim      (trim),
        .trim_go   (trim_go),
        .cmp_outp  (cmp_outp),
        .cmp_outn  (cmp_outn),
        .cmp_valid (cmp_valid),
        .d         (d),
        .eoc       (eoc),
        .unres     (unres),
        .tm_bit    (tm_bit),
        .tm_strobe (tm_strobe),
        .tm_done   (tm_done),
        .err       (err),
        .sample    (sample),
        .sel_in    (sel_in),
        .sel_test  (sel_test),
        .cmp_en    (cmp_en),
        .ctlp_h    (ctlp_h),
        .ctlp_l    (ctlp_l),
        .ctlp_0    (ctlp_0),
        .ctln_h    (ctln_h),
        .ctln_l    (ctln_l),
        .ctln_0    (ctln_0),
        .trp_ctl    (trp_ctl),
        .trp_rest  (trp_rest),
        .trn_ctl    (trn_ctl),
        .trn_rest  (trn_rest)
    );

    wire [13:0] trim_outputs = {trp_ctl, trp_rest, trn_ctl, trn_rest};

    wire [67:0] outputs = {d, eoc, unres, tm_bit, tm_strobe, tm_done, err,
                           sample, sel_in, sel_test, cmp_en,
                           ctlp_h, ctlp_l, ctlp_0, ctln_h, ctln_l, ctln_0,
                           trim_outputs};

    // Trim outputs of code 0
    localparam logic [67:0] RESET_VALUE = {10'd0, 6'd0, 4'b0000,
                                           8'hff, 8'h00, 1'b1,
                                           8'hff, 8'h00, 1'b1,
                                           6'b100000, 1'b0, 6'b011111, 1'b1};
    localparam logic [67:0] IDLE_VALUE  = {10'd0, 6'd0, 4'b0100,
                                           8'hff, 8'h00, 1'b1,
                                           8'hff, 8'h00, 1'b1,
                                           6'b100000, 1'b0, 6'b011111, 1'b1};

    wire midscale = (ctlp_h == 8'hff) && (ctlp_l == 8'h00) && ctlp_0
                 && (ctln_h == 8'hff) && (ctln_l == 8'h00) && ctln_0;

    // -----------------------------------------------------------------------
    // Converter model around the controller
    // -----------------------------------------------------------------------
    // The sampling switches, CDAC halves and comparator are those of the
    // real-number model, with the nominal parameters of model_params.svh.
    // Inputs are given in LSB of the converted range and placed on the pins
    // about the 0.6 V common mode. The drawn core holds its decision through
    // the low phase, and with hold_latch low the outputs drop 0.1 ns after
    // the falling edge, which together with clock_skew reproduces the
    // capture race.

    `include "model_params.svh"

    localparam real COMMON = 0.6;
    // The comparator joins the top plate after the hold, so the input sees
    // the plate without it.
    localparam real LSB    = VREF * UNIT_FARAD / (512.0 * UNIT_FARAD + PARASITIC_FARAD - GATE_FARAD);

    real x_signal;
    real x_test [0:63];
    int  test_index;
    bit  hold_latch;
    bit  valid_stuck_low;
    bit  outputs_stuck_high;
    bit  dropped;

    real  vinp, vinn, vtestp, vtestn;
    logic model_outp, model_outn, model_valid;

    wire clk_cmp = clk_ref & cmp_en;

    always @(x_signal) begin
        vinp = COMMON + x_signal * LSB / 2.0;
        vinn = COMMON - x_signal * LSB / 2.0;
    end

    always @(test_index or x_test[test_index]) begin
        vtestp = COMMON + x_test[test_index] * LSB / 2.0;
        vtestn = COMMON - x_test[test_index] * LSB / 2.0;
    end

    signal_path front (.*, .cmp_clk(clk_cmp), .cmp_outp(model_outp), .cmp_outn(model_outn),
                       .cmp_valid(model_valid));

    // CDAC state of one side in LSB, for the excursion check
    function automatic int side_offset(logic [8:1] high, logic [8:1] low, logic lsb);
        int offset = 0;
        for (int g = 1; g <= 8; g++)
            offset += (int'(low[g]) - int'(!high[g])) * (1 << (g - 1));
        return offset - int'(!lsb);
    endfunction

    always @(posedge clk_cmp) dropped = 1'b0;

    always @(negedge clk_cmp) begin
        if (sel_test) test_index++;
        if (!hold_latch) begin
            #(RELEASE_DELAY);
            dropped = 1'b1;
        end
    end

    always @* begin
        cmp_outp  = !dropped && (model_outp || (outputs_stuck_high && model_valid));
        cmp_outn  = !dropped && (model_outn || (outputs_stuck_high && model_valid));
        cmp_valid = !dropped && model_valid && !valid_stuck_low;
    end

    // -----------------------------------------------------------------------
    // Checks and monitors
    // -----------------------------------------------------------------------

    int         cycle;
    int         eoc_count, eoc_cycle, eoc_interval;
    int         strobe_count, strobe_cycle, strobe_interval;
    int         done_count;
    int         compare_count;
    int         excursion;
    logic [67:0] unknown_mask;
    bit         watching;

    task automatic check(input bit condition, input string message);
        if (!condition) begin
            failures++;
            $display("FAIL %0.1f ns: %s", $realtime, message);
        end
    endtask

    task automatic scan_unknown();
        for (int i = 0; i < $bits(outputs); i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                unknown_mask[i] = 1'b1;
    endtask

    always @(outputs) if (watching) scan_unknown();

    always @(posedge clk_cmp) compare_count++;

    // Result strobes, sampled just after each controller edge
    always @(posedge clk) begin
        cycle++;
        if (cycle > CYCLE_LIMIT) begin
            check(0, "cycle limit reached");
            finish_run();
        end
        #1;
        if (eoc) begin
            eoc_interval = cycle - eoc_cycle;
            eoc_cycle    = cycle;
            eoc_count++;
        end
        if (tm_strobe) begin
            strobe_interval = cycle - strobe_cycle;
            strobe_cycle    = cycle;
            strobe_count++;
        end
        if (tm_done) done_count++;
    end

    // CDAC rules, every rising reference edge
    always @(posedge clk_ref) begin
        int p, n;
        if (watching && rst_n) begin
            for (int g = 1; g <= 8; g++) begin
                check(!(!ctlp_h[g] && ctlp_l[g]), $sformatf("P group %0d both halves moved", g));
                check(!(!ctln_h[g] && ctln_l[g]), $sformatf("N group %0d both halves moved", g));
                check(!ctlp_h[g] == ctln_l[g], $sformatf("group %0d step not mirrored (P high)", g));
                check(!ctln_h[g] == ctlp_l[g], $sformatf("group %0d step not mirrored (N high)", g));
            end
            check(ctlp_0 || ctln_0, "G0 moved on both sides");

            // Top plate excursion
            p = side_offset(ctlp_h, ctlp_l, ctlp_0);
            n = side_offset(ctln_h, ctln_l, ctln_0);
            if (p > excursion)  excursion = p;
            if (-p > excursion) excursion = -p;
            if (n > excursion)  excursion = n;
            if (-n > excursion) excursion = -n;
        end
    end

    // Analog controls move only while the controller clock is low
    always @(cmp_en or sample or ctlp_h or ctlp_l or ctlp_0 or ctln_h or ctln_l or ctln_0)
        if (watching && rst_n) check(!clk, "analog control moved while CLK high");

    always @(sel_in or sel_test)
        if (watching && rst_n) check(!cmp_en, "input select moved while the comparator runs");

    // Trim outputs move only on a rising edge with SOC high
    realtime clk_rose;
    int      trim_moves;

    always @(posedge clk) clk_rose = $realtime;

    always @(trim_outputs)
        if (watching && rst_n) begin
            trim_moves++;
            check(clk && clk_rose == $realtime && soc,
                  $sformatf("trim outputs moved to %b away from a rising edge with SOC", trim_outputs));
        end

    // Break before make of the input select. Each check waits for the other
    // select's edge of the same time step, so a one-edge swap fails.
    realtime sel_in_opened, sel_test_opened;
    int      select_edges;
    int      select_closes;

    always @(negedge sel_in)   sel_in_opened   = $realtime;
    always @(negedge sel_test) sel_test_opened = $realtime;

    always @(sel_in or sel_test)
        if (watching && rst_n) select_edges++;

    always @(posedge sel_in) begin
        realtime closed;
        closed = $realtime;
        #(SETTLE);
        if (watching && rst_n) begin
            select_closes++;
            check(!sel_test && (closed - sel_test_opened >= HALF),
                  $sformatf("sel_in closed %.1f ns after sel_test opened", closed - sel_test_opened));
        end
    end

    always @(posedge sel_test) begin
        realtime closed;
        closed = $realtime;
        #(SETTLE);
        if (watching && rst_n) begin
            select_closes++;
            check(!sel_in && (closed - sel_in_opened >= HALF),
                  $sformatf("sel_test closed %.1f ns after sel_in opened", closed - sel_in_opened));
        end
    end

    // -----------------------------------------------------------------------
    // Stimulus helpers
    // -----------------------------------------------------------------------

    function automatic int expected_code(input real x);
        if (x >= 511.0)  return 1023;
        if (x < -512.0)  return 0;
        return int'($floor(x)) + 512;
    endfunction

    // The comparator's noise and offset may move a code by one where the
    // input lies within four noise sigmas of a transition.
    localparam real MARGIN = (4.0 * VTC_NOISE + (VTC_OFFSET < 0.0 ? -VTC_OFFSET : VTC_OFFSET)) / LSB;

    function automatic bit code_fits(input real x, input int code);
        return code >= expected_code(x - MARGIN) && code <= expected_code(x + MARGIN);
    endfunction

    // SOC is driven at the falling edge and taken at the next rising edge
    task automatic request(input bit test_mode, input int count);
        @(negedge clk_ref);
        soc    = 1'b1;
        test   = test_mode;
        tcount = count[6:0];
    endtask

    task automatic release_soc();
        @(negedge clk_ref);
        soc = 1'b0;
    endtask

    task automatic idle_clocks(input int count);
        repeat (count) @(posedge clk_ref);
    endtask

    // One normal frame from its SOC edge, timeline checked in both phases.
    // After a change of input both selects are open in clock 0.
    task automatic frame_convert(input real x, input bit dead, input int soc_clock,
                                 input bit hold_soc, input bit started, input bit switched,
                                 input string name);
        int code;
        int compares;
        code      = dead ? DEAD_CODE : expected_code(x);
        x_signal  = x;
        compares  = compare_count;
        excursion = 0;
        for (int n = 0; n < 14; n++) begin
            if (!(started && n == 0)) begin
                @(posedge clk);
                #(PERIOD / 4.0);
            end
            if (n == 0 && !hold_soc) fork release_soc(); join_none
            if (n == soc_clock)      fork begin @(negedge clk_ref) soc = 1'b1; release_soc(); end join_none
            check(sample  == (n == 1 || n == 2),   $sformatf("%s: sample in clock %0d high phase", name, n));
            check(cmp_en  == (n >= 3 && n <= 12), $sformatf("%s: cmp_en in clock %0d high phase", name, n));
            if (switched && n == 0)
                check(!sel_in && !sel_test,       $sformatf("%s: a select closed in clock 0", name));
            else
                check(sel_in && !sel_test,        $sformatf("%s: input select in clock %0d", name, n));
            check(eoc     == (n == 13),           $sformatf("%s: eoc in clock %0d", name, n));
            if (n > 0)
                check(!tm_strobe,                 $sformatf("%s: tm_strobe in a conversion", name));
            #(PERIOD / 2.0);
            check(sample  == (n <= 1),            $sformatf("%s: sample in clock %0d low phase", name, n));
            check(cmp_en  == (n >= 2 && n <= 11), $sformatf("%s: cmp_en in clock %0d low phase", name, n));
            if (n == 13)
                check(midscale, $sformatf("%s: CDAC not at midscale in clock 13", name));
        end
        check(dead ? (d == code) : code_fits(x, d),
              $sformatf("%s: code %0d, expected %0d (x = %.2f)", name, d, code, x));
        check(unres == dead, $sformatf("%s: unres %0b, expected %0b", name, unres, dead));
        check(compare_count - compares == 10, $sformatf("%s: %0d comparator clocks", name, compare_count - compares));
        if (dead)
            check(excursion <= 128, $sformatf("%s: top plate walked %0d LSB", name, excursion));
    endtask

    task automatic convert(input real x, input string name);
        request(1'b0, 0);
        frame_convert(x, valid_stuck_low, -1, 1'b0, 1'b0, 1'b0, name);
    endtask

    // One burst from its SOC edge, checked up to the clock that carries its
    // last strobe. A burst that follows a chained one starts inside clock 0.
    task automatic frame_burst(input int count, input bit dead, input bit hold_soc,
                               input bit started, input bit next_test, input bit switched,
                               input string name);
        int dones, compares;
        bit expected;
        dones      = done_count;
        compares   = compare_count;
        test_index = 0;
        for (int f = 0; f <= count; f++) begin
            for (int n = 0; n < 4; n++) begin
                if (!(started && f == 0 && n == 0)) begin
                    @(posedge clk);
                    #(PERIOD / 4.0);
                end
                if (!hold_soc && f == 0 && n == 0) fork release_soc(); join_none
                if (!hold_soc && f == 1 && n == 1) fork begin @(negedge clk_ref) soc = 1'b1; release_soc(); end join_none

                // Strobe of the decision before
                if (n == 0 && f > 0) begin
                    expected = dead ? 1'b0 : (x_test[f - 1] > 0.0);
                    check(tm_strobe,             $sformatf("%s: no strobe for decision %0d", name, f - 1));
                    check(tm_bit == expected,    $sformatf("%s: tm_bit %0d", name, f - 1));
                    check(unres == dead,         $sformatf("%s: unres with strobe %0d", name, f - 1));
                    check(tm_done == (f == count), $sformatf("%s: tm_done with strobe %0d", name, f - 1));
                    if (f >= 2 || started)
                        check(strobe_interval == 4, $sformatf("%s: strobe interval %0d", name, strobe_interval));
                end
                if (f == count) break;

                // Frame timeline
                check(sample == (n == 1 || n == 2), $sformatf("%s: sample in frame %0d clock %0d", name, f, n));
                check(cmp_en == (n == 3),    $sformatf("%s: cmp_en in frame %0d clock %0d", name, f, n));
                if (switched && f == 0 && n == 0)
                    check(!sel_in && !sel_test, $sformatf("%s: a select closed in clock 0", name));
                else
                    check(sel_test && !sel_in,  $sformatf("%s: input select in frame %0d clock %0d", name, f, n));
                check(midscale,              $sformatf("%s: CDAC moved in frame %0d", name, f));
                check(!eoc,                  $sformatf("%s: eoc in a burst", name));
                if (n > 0)
                    check(!tm_strobe,        $sformatf("%s: tm_strobe in frame %0d clock %0d", name, f, n));
                if (hold_soc && f == count - 1 && n == 3)
                    test = next_test;
                #(PERIOD / 2.0);
                check(sample == (n <= 1),    $sformatf("%s: sample low phase frame %0d clock %0d", name, f, n));
                check(cmp_en == (n == 2),    $sformatf("%s: cmp_en low phase frame %0d clock %0d", name, f, n));
            end
        end
        check(done_count - dones == 1,           $sformatf("%s: %0d tm_done pulses", name, done_count - dones));
        check(compare_count - compares == count, $sformatf("%s: %0d comparator clocks", name, compare_count - compares));
    endtask

    task automatic burst(input int count, input string name);
        request(1'b1, count);
        frame_burst(count, valid_stuck_low, 1'b0, 1'b0, 1'b0, 1'b1, name);
    endtask

    // No frame may start within the given clocks
    task automatic expect_quiet(input int clocks, input string name);
        int compares, eocs, strobes;
        compares = compare_count;
        eocs     = eoc_count;
        strobes  = strobe_count;
        idle_clocks(clocks);
        check(compare_count == compares, $sformatf("%s: comparator clocked", name));
        check(eoc_count == eocs,         $sformatf("%s: unexpected eoc", name));
        check(strobe_count == strobes,   $sformatf("%s: unexpected tm_strobe", name));
        check(!sample && sel_in && midscale, $sformatf("%s: not idle", name));
    endtask

    // The p side rests at the sign and moves unit i to k[i] and unit 5 to
    // the inverted sign. The n side is the complement.
    function automatic logic [13:0] trim_levels(input logic [5:0] code);
        logic [6:0] p;
        p = {~code[5], code[4:0], code[5]};
        return {p, ~p};
    endfunction

    // Move of one side in quarter steps, 2^(i+1) for unit i of 4 to 0 and
    // one for unit 5
    function automatic int side_quarters(input logic [5:0] moved, input logic rest);
        int quarters;
        quarters = int'(moved[5]) - int'(rest);
        for (int i = 0; i < 5; i++)
            quarters += (int'(moved[i]) - int'(rest)) * (2 << i);
        return quarters;
    endfunction

    task automatic check_trim(input logic [5:0] code, input string name);
        check(trim_outputs === trim_levels(code),
              $sformatf("%s: trim outputs %b, expected code %0d", name, trim_outputs, $signed(code)));
    endtask

    // Trim outputs held at one code over the given clocks from a SOC edge,
    // with the TRIM pins set to the next code in clock change_clock. A
    // frame that follows a chained one starts inside clock 0.
    task automatic hold_trim(input int clocks, input logic [5:0] code, input int change_clock,
                             input logic [5:0] next, input bit started, input string name);
        int moves;
        for (int n = 0; n < clocks; n++) begin
            if (!(started && n == 0)) begin
                @(posedge clk);
                #(PERIOD / 4.0);
            end
            if (n == 0) moves = trim_moves;
            if (n == change_clock) trim = next;
            check_trim(code, $sformatf("%s, clock %0d high phase", name, n));
            #(PERIOD / 2.0);
            check_trim(code, $sformatf("%s, clock %0d low phase", name, n));
        end
        check(trim_moves == moves, $sformatf("%s: trim outputs moved %0d times", name, trim_moves - moves));
    endtask

    task automatic finish_run();
        unknown_outputs = $countones(unknown_mask);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    endtask

    // -----------------------------------------------------------------------
    // Cases
    // -----------------------------------------------------------------------

    initial begin
        int  seed;
        real x;
        int  bad_counts [4];
        int  trim_codes [5];
        int  edges, closes;

        failures           = 0;
        unknown_mask       = '0;
        watching           = 1'b0;
        hold_latch         = 1'b1;
        valid_stuck_low    = 1'b0;
        outputs_stuck_high = 1'b0;
        x_signal           = 0.0;
        test_index         = 0;
        seed               = 11;
        {soc, test, tcount}             = '0;
        trim                            = '0;
        trim_go                         = 1'b1;
        dropped            = 1'b0;
        foreach (x_test[i]) x_test[i] = 0.0;

        // TCOUNT outside 4 to 64
        bad_counts[0] = 3;
        bad_counts[1] = 65;
        bad_counts[2] = 0;
        bad_counts[3] = 127;

        // Reset, before any clock edge
        rst_n = 1'b1;
        #1 rst_n = 1'b0;
        #0.1 watching = 1'b1;
        scan_unknown();
        #1;
        check(outputs === RESET_VALUE, $sformatf("reset value %h", outputs));
        idle_clocks(3);
        #(PERIOD / 4.0) rst_n = 1'b1;
        idle_clocks(2);
        check(outputs === RESET_VALUE, "reset held for two edges after release");
        idle_clocks(2);
        check(outputs === IDLE_VALUE, "idle after reset release");

        // Known inputs
        convert(   0.3, "x = +0.3");
        convert(  -0.3, "x = -0.3");
        convert( 100.3, "x = +100.3");
        convert(-257.6, "x = -257.6");
        convert( 511.5, "x = +511.5");
        convert(-511.5, "x = -511.5");
        convert( 700.0, "x beyond +full scale");
        convert(-700.0, "x beyond -full scale");
        repeat (20) begin
            x = $signed($random(seed)) % 512 + 0.37;
            convert(x, "random x");
            idle_clocks($unsigned($random(seed)) % 3);
        end

        // TEST low with TCOUNT zero
        request(1'b0, 0);
        frame_convert(42.5, 1'b0, -1, 1'b0, 1'b0, 1'b0, "TEST = 0, TCOUNT = 0");
        check(!err, "err raised in a conversion with TCOUNT = 0");

        // SOC held high for back-to-back frames
        request(1'b0, 0);
        for (int k = 0; k < 4; k++) begin
            frame_convert(-33.2 + 71.0 * k, 1'b0, -1, k < 3, 1'b0, 1'b0, $sformatf("back-to-back %0d", k));
            if (k > 0) check(eoc_interval == 14, $sformatf("eoc interval %0d", eoc_interval));
        end
        idle_clocks(2);

        // SOC during a frame
        request(1'b0, 0);
        frame_convert(-5.6, 1'b0, 6, 1'b0, 1'b0, 1'b0, "SOC in clock 6");
        expect_quiet(20, "SOC in clock 6");

        // Test burst of four, SOC in frame 1 ignored
        x_test[0] =  3.0;
        x_test[1] = -2.0;
        x_test[2] =  0.4;
        x_test[3] = -0.4;
        burst(4, "burst of 4");
        expect_quiet(12, "after burst of 4");
        check(!err, "err after a valid burst");

        // Longest burst
        for (int i = 0; i < 64; i++) x_test[i] = (i % 3 == 0) ? -1.5 : 2.5;
        burst(64, "burst of 64");
        idle_clocks(2);

        // Bursts chained and followed by a conversion. The selects move at
        // the start of the first burst and of the conversion, and never
        // between the two bursts.
        for (int i = 0; i < 4; i++) x_test[i] = (i == 2) ? 1.0 : -1.0;
        closes = select_closes;
        request(1'b1, 4);
        frame_burst(4, 1'b0, 1'b1, 1'b0, 1'b1, 1'b1, "chained burst 1");
        edges = select_edges;
        frame_burst(4, 1'b0, 1'b1, 1'b1, 1'b0, 1'b0, "chained burst 2");
        // The one edge allowed is sel_test opening at the start of the conversion
        check(select_edges - edges == 1, $sformatf("burst to burst: %0d select edges", select_edges - edges));
        frame_convert(200.9, 1'b0, -1, 1'b0, 1'b1, 1'b1, "burst to conversion");
        check(select_closes - closes == 2, $sformatf("%0d select closes over three frames", select_closes - closes));
        idle_clocks(2);

        // Conversion chained into a burst, TEST raised in clock 13
        for (int i = 0; i < 4; i++) x_test[i] = (i == 1) ? 2.0 : -3.0;
        closes = select_closes;
        request(1'b0, 0);
        frame_convert(-150.2, 1'b0, -1, 1'b1, 1'b0, 1'b0, "conversion to burst");
        test   = 1'b1;
        tcount = 7'd4;
        frame_burst(4, 1'b0, 1'b0, 1'b0, 1'b0, 1'b1, "conversion to burst");
        check(select_closes - closes == 1, $sformatf("conversion to burst: %0d select closes", select_closes - closes));
        expect_quiet(12, "after conversion to burst");

        // Reset during a burst opens both selects at once
        request(1'b1, 8);
        fork release_soc(); join_none
        repeat (6) @(posedge clk);
        #(PERIOD / 3.0) rst_n = 1'b0;
        #(SETTLE);
        check(outputs === RESET_VALUE, $sformatf("reset value mid burst %h", outputs));
        idle_clocks(2);
        @(negedge clk_ref) rst_n = 1'b1;
        idle_clocks(2);

        // TCOUNT out of range
        foreach (bad_counts[i]) begin
            request(1'b1, bad_counts[i]);
            @(posedge clk);
            fork release_soc(); join_none
            #(PERIOD / 4.0);
            check(err, $sformatf("no err for TCOUNT = %0d", bad_counts[i]));
            expect_quiet(16, $sformatf("TCOUNT = %0d", bad_counts[i]));
            check(err, $sformatf("err not held for TCOUNT = %0d", bad_counts[i]));
        end
        convert(-80.2, "conversion after err");
        check(!err, "err not cleared by the next SOC");

        // VALID stuck low
        for (int i = 0; i < 4; i++) x_test[i] = 5.0;
        valid_stuck_low = 1'b1;
        burst(4, "VALID low burst");
        convert( 511.0, "VALID low, +full scale");
        convert(-511.0, "VALID low, -full scale");
        valid_stuck_low = 1'b0;
        burst(4, "VALID restored burst");
        valid_stuck_low = 1'b1;
        convert(300.2, "VALID low before a good one");
        valid_stuck_low = 1'b0;
        convert(12.7, "VALID restored");

        // VALID with both outputs high
        outputs_stuck_high = 1'b1;
        request(1'b0, 0);
        frame_convert(-20.5, 1'b1, -1, 1'b0, 1'b0, 1'b0, "both outputs high");
        outputs_stuck_high = 1'b0;

        // Capture race with clock tree insertion delay
        clock_skew = INSERTION;
        idle_clocks(2);
        convert(-123.4, "hold latch, skewed clock");
        convert(  77.7, "hold latch, skewed clock");
        // Without the hold latch the late capture sees cleared outputs, so
        // every decision must read unresolved and be flagged.
        hold_latch = 1'b0;
        request(1'b0, 0);
        frame_convert(77.7, 1'b1, -1, 1'b0, 1'b0, 1'b0, "no hold latch, skewed clock");
        hold_latch = 1'b1;
        clock_skew = 0.0;
        idle_clocks(2);

        // Reset during a conversion
        request(1'b0, 0);
        fork release_soc(); join_none
        repeat (7) @(posedge clk);
        #(PERIOD / 3.0) rst_n = 1'b0;
        #1;
        check(outputs === RESET_VALUE, $sformatf("reset value mid frame %h", outputs));
        idle_clocks(2);
        @(negedge clk_ref) rst_n = 1'b1;
        idle_clocks(2);
        convert(-0.9, "after mid-frame reset");

        // Reset released at a rising edge with SOC and TEST high. The first
        // burst must hold the whole count, whichever edge takes the release.
        rst_n = 1'b0;
        @(negedge clk_ref);
        soc    = 1'b1;
        test   = 1'b1;
        tcount = 7'd9;
        idle_clocks(2);
        begin
            int strobes, dones, clocks;
            strobes = strobe_count;
            dones   = done_count;
            clocks  = 0;
            @(posedge clk) rst_n = 1'b1;
            while (done_count == dones && clocks < 60) begin
                @(posedge clk_ref);
                clocks++;
                if (clocks == 4) fork release_soc(); join_none
            end
            #(PERIOD / 4.0);
            check(strobe_count - strobes == 9,
                  $sformatf("reset released at an edge: %0d strobes before TM_DONE", strobe_count - strobes));
            check(done_count - dones == 1, "reset released at an edge: no TM_DONE");
            check(!err, "reset released at an edge: err raised");
        end
        expect_quiet(12, "after reset released at an edge");

        // TRIM codes taken by a conversion's SOC, by level and by weight.
        // Each side moves k + 1/2 half steps, 2k + 1 quarter steps.
        trim_codes[0] = -32;
        trim_codes[1] = -1;
        trim_codes[2] = 0;
        trim_codes[3] = 1;
        trim_codes[4] = 31;
        foreach (trim_codes[i]) begin
            string name;
            name = $sformatf("TRIM = %0d", trim_codes[i]);
            trim = trim_codes[i][5:0];
            idle_clocks(2);
            check_trim(i > 0 ? trim_codes[i - 1][5:0] : 6'd0, $sformatf("%s before its SOC", name));
            request(1'b0, 0);
            fork hold_trim(14, trim_codes[i][5:0], -1, 6'd0, 1'b0, name); join_none
            frame_convert(-61.3 + 30.0 * i, 1'b0, -1, 1'b0, 1'b0, 1'b0, name);
            check(side_quarters(trp_ctl, trp_rest) == 2 * trim_codes[i] + 1,
                  $sformatf("%s: P side moves %0d quarter steps", name, side_quarters(trp_ctl, trp_rest)));
            check(side_quarters(trn_ctl, trn_rest) == -2 * trim_codes[i] - 1,
                  $sformatf("%s: N side moves %0d quarter steps", name, side_quarters(trn_ctl, trn_rest)));
        end

        // Until TRIM_GO rises every unit sits at the rest level of its side.
        // These moves come from TRIM_GO, not a clock edge, so the edge
        // monitor is off for them.
        watching = 1'b0;
        trim_go  = 1'b0;
        #(PERIOD / 8.0);
        check(trp_ctl == {6{trp_rest}} && trn_ctl == {6{trn_rest}} && trp_rest == !trn_rest,
              $sformatf("TRIM_GO low: units at %b and %b, rest levels %b and %b",
                        trp_ctl, trn_ctl, trp_rest, trn_rest));
        trim_go = 1'b1;
        #(PERIOD / 8.0);
        check(side_quarters(trp_ctl, trp_rest) == 63, "TRIM_GO high again: code 31 not moved");
        watching = 1'b1;

        // TRIM changed inside a conversion, SOC held high. The change waits
        // for the SOC edge that ends the frame.
        trim = 6'd9;
        request(1'b0, 0);
        fork hold_trim(14, 6'd9, 6, -6'sd13, 1'b0, "TRIM changed in clock 6"); join_none
        frame_convert(88.8, 1'b0, -1, 1'b1, 1'b0, 1'b0, "TRIM changed in clock 6");
        fork hold_trim(14, -6'sd13, -1, 6'd0, 1'b0, "TRIM taken at the next frame"); join_none
        frame_convert(-42.1, 1'b0, -1, 1'b0, 1'b0, 1'b0, "TRIM taken at the next frame");
        idle_clocks(2);

        // TRIM changed with a SOC inside a conversion
        trim = 6'd4;
        request(1'b0, 0);
        fork hold_trim(14, 6'd4, 5, -6'sd24, 1'b0, "TRIM with SOC in clock 6"); join_none
        frame_convert(-5.6, 1'b0, 6, 1'b0, 1'b0, 1'b0, "TRIM with SOC in clock 6");
        expect_quiet(20, "TRIM with SOC in clock 6");
        check_trim(6'd4, "TRIM with SOC in clock 6, after the frame");
        convert(5.6, "TRIM after SOC in clock 6");
        check_trim(-6'sd24, "TRIM after SOC in clock 6");

        // TRIM changed inside a burst, SOC in frame 1 ignored and low at
        // its end
        for (int i = 0; i < 4; i++) x_test[i] = (i == 0) ? 1.5 : -2.5;
        trim = 6'd17;
        request(1'b1, 4);
        fork hold_trim(16, 6'd17, 2, -6'sd5, 1'b0, "TRIM changed in a burst"); join_none
        frame_burst(4, 1'b0, 1'b0, 1'b0, 1'b0, 1'b1, "TRIM changed in a burst");
        expect_quiet(12, "TRIM changed in a burst");
        check_trim(6'd17, "TRIM changed in a burst, after the burst");

        // Chained bursts and a conversion, SOC held high. Each new TRIM is
        // taken at the SOC that ends the burst before it, and never at the
        // frame edges inside a burst.
        for (int i = 0; i < 4; i++) x_test[i] = (i == 3) ? 0.8 : -0.8;
        request(1'b1, 4);
        fork hold_trim(16, -6'sd5, 9, 6'd31, 1'b0, "TRIM in chained burst 1"); join_none
        frame_burst(4, 1'b0, 1'b1, 1'b0, 1'b1, 1'b1, "TRIM in chained burst 1");
        fork hold_trim(16, 6'd31, 13, -6'sd32, 1'b1, "TRIM in chained burst 2"); join_none
        frame_burst(4, 1'b0, 1'b1, 1'b1, 1'b0, 1'b0, "TRIM in chained burst 2");
        fork hold_trim(14, -6'sd32, -1, 6'd0, 1'b1, "TRIM burst to conversion"); join_none
        frame_convert(-300.4, 1'b0, -1, 1'b0, 1'b1, 1'b1, "TRIM burst to conversion");
        idle_clocks(2);

        // Reset loads code 0 whatever the TRIM pins carry, and the pins are
        // taken again only with the next SOC
        trim = 6'd21;
        convert(250.5, "TRIM = 21 before reset");
        check_trim(6'd21, "TRIM = 21 before reset");
        request(1'b0, 0);
        fork release_soc(); join_none
        repeat (5) @(posedge clk);
        #(PERIOD / 3.0) rst_n = 1'b0;
        #(SETTLE);
        check_trim(6'd0, "reset mid frame with TRIM = 21");
        idle_clocks(2);
        @(negedge clk_ref) rst_n = 1'b1;
        expect_quiet(6, "after reset with TRIM = 21");
        check_trim(6'd0, "idle after reset with TRIM = 21");
        convert(-250.5, "TRIM = 21 after reset");
        check_trim(6'd21, "TRIM = 21 after reset");

        finish_run();
    end

endmodule
