// ---------------------------------------------------------------------------
// thole_sar_model.sv  real-number model of the converter
// ---------------------------------------------------------------------------

`timescale 1ns/1fs

module thole_sar_model (
    input  real        vinp,
    input  real        vinn,
    input  real        vtestp,
    input  real        vtestn,
    input  logic       clk,
    input  logic       rst_n,
    input  logic       soc,
    input  logic       test,
    input  logic [6:0] tcount,
    input  logic [5:0] trim,
    output logic [9:0] d,
    output logic       eoc,
    output logic       unres,
    output logic       tm_bit,
    output logic       tm_strobe,
    output logic       tm_done,
    output logic       err
);

    logic       sample, sel_in, sel_test, cmp_en;
    logic [8:1] ctlp_h, ctlp_l, ctln_h, ctln_l;
    logic       ctlp_0, ctln_0;
    logic [5:0] trp_ctl, trn_ctl;
    logic       trp_rest, trn_rest;
    logic       cmp_clk, cmp_outp, cmp_outn, cmp_valid;

    logic       trim_go;

    sar_ctrl controller (.*);

    // -----------------------------------------------------------------------
    // Trim timer
    // -----------------------------------------------------------------------
    // GO rises once the sampling gate has fallen, about 50 ns after the hold
    // edge on transistors, and falls as the switch starts to track.

    localparam real TRIM_DELAY = 50.0;

    always @(sample) begin
        if (sample)
            trim_go = 1'b0;
        else
            trim_go <= #(TRIM_DELAY) 1'b1;
    end

    // -----------------------------------------------------------------------
    // Top plates and comparator
    // -----------------------------------------------------------------------

    assign cmp_clk = clk && cmp_en;

    signal_path front (.*);

endmodule
