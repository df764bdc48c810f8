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
    output logic [9:0] d,
    output logic       eoc,
    output logic       unres,
    output logic       tm_bit,
    output logic       tm_strobe,
    output logic       tm_done,
    output logic       err
);

    `include "model_params.svh"

    logic       sample, sel_in, sel_test, cmp_en;
    logic [8:1] ctlp_h, ctlp_l, ctln_h, ctln_l;
    logic       ctlp_0, ctln_0;
    logic       cmp_clk, cmp_outp, cmp_outn, cmp_valid;
    real        topp, topn;

    sar_ctrl controller (.*);

    // -----------------------------------------------------------------------
    // Signal path
    // -----------------------------------------------------------------------

    top_plate #(.SEED(SEED_P)) side_p (
        .sample   (sample),
        .sel_in   (sel_in),
        .sel_test (sel_test),
        .vin      (vinp),
        .vtest    (vtestp),
        .ctl_h    (ctlp_h),
        .ctl_l    (ctlp_l),
        .ctl_0    (ctlp_0),
        .top      (topp)
    );

    top_plate #(.SEED(SEED_N)) side_n (
        .sample   (sample),
        .sel_in   (sel_in),
        .sel_test (sel_test),
        .vin      (vinn),
        .vtest    (vtestn),
        .ctl_h    (ctln_h),
        .ctl_l    (ctln_l),
        .ctl_0    (ctln_0),
        .top      (topn)
    );

    // -----------------------------------------------------------------------
    // Comparator
    // -----------------------------------------------------------------------

    assign cmp_clk = clk && cmp_en;

    vtc_comparator #(
        .GAIN   (VTC_GAIN),
        .OFFSET (VTC_OFFSET),
        .NOISE  (VTC_NOISE),
        .FAST   (VALID_FAST),
        .TAU    (REGEN_TAU),
        .KNEE   (REGEN_KNEE),
        .SEED   (SEED_COMPARATOR)
    ) comparator (
        .clk    (cmp_clk),
        .inp    (topp),
        .inn    (topn),
        .outp   (cmp_outp),
        .outn   (cmp_outn),
        .valid  (cmp_valid)
    );

endmodule
