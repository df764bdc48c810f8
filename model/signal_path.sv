// ---------------------------------------------------------------------------
// signal_path.sv  the two top plates and the comparator between them
// ---------------------------------------------------------------------------
// The converter model and the controller bench share this path. The ports
// carry the controller's names, so either can connect it with .*.

`timescale 1ns/1fs

module signal_path (
    input  logic       sample,
    input  logic       sel_in,
    input  logic       sel_test,
    input  real        vinp,
    input  real        vinn,
    input  real        vtestp,
    input  real        vtestn,
    input  logic [8:1] ctlp_h,
    input  logic [8:1] ctlp_l,
    input  logic       ctlp_0,
    input  logic [8:1] ctln_h,
    input  logic [8:1] ctln_l,
    input  logic       ctln_0,
    input  logic [5:0] trp_ctl,
    input  logic       trp_rest,
    input  logic [5:0] trn_ctl,
    input  logic       trn_rest,
    input  logic       cmp_clk,
    output logic       cmp_outp,
    output logic       cmp_outn,
    output logic       cmp_valid
);

    `include "model_params.svh"

    real topp, topn;

    top_plate #(.SEED(SEED_P)) side_p (
        .sample   (sample),
        .sel_in   (sel_in),
        .sel_test (sel_test),
        .vin      (vinp),
        .vtest    (vtestp),
        .ctl_h    (ctlp_h),
        .ctl_l    (ctlp_l),
        .ctl_0    (ctlp_0),
        .trim_ctl (trp_ctl),
        .trim_rest(trp_rest),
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
        .trim_ctl (trn_ctl),
        .trim_rest(trn_rest),
        .top      (topn)
    );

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
