// ---------------------------------------------------------------------------
// sar_ctrl_cosim.sv  sar_ctrl wrapper for ngspice d_cosim (Icarus)
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module sar_ctrl_cosim (
    input  logic [20:0]  din,
    output logic [67:64] dout_top,
    output logic [63:32] dout_high,
    output logic [31:0]  dout_low
);

    logic [9:0] d;
    logic       eoc, unres, tm_bit, tm_strobe, tm_done, err;
    logic       sample, sel_in, sel_test, cmp_en;
    logic [8:1] ctlp_h, ctlp_l, ctln_h, ctln_l;
    logic       ctlp_0, ctln_0;
    logic [5:0] trp_ctl, trn_ctl;
    logic       trp_rest, trn_rest;

    sar_ctrl controller (
        .clk       (din[20]),
        .rst_n     (din[19]),
        .soc       (din[18]),
        .test      (din[17]),
        .tcount    (din[16:10]),
        .trim      (din[9:4]),
        .trim_go   (din[3]),
        .cmp_outp  (din[2]),
        .cmp_outn  (din[1]),
        .cmp_valid (din[0]),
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
        .trp_ctl   (trp_ctl),
        .trp_rest  (trp_rest),
        .trn_ctl   (trn_ctl),
        .trn_rest  (trn_rest)
    );

    // ivlng maps the ports in declaration order and each vector MSB first,
    // so the first node of a d_cosim list is din[20] or dout[67]. The
    // outputs are split at bits 64 and 32 because ivlng hangs on a port
    // wider than 32 bits. On the SPICE side they still read as one list
    // dout[67:0].
    //
    //   din     signal          dout     signal
    //   20      clk             67:58    d[9:0]
    //   19      rst_n           57       eoc
    //   18      soc             56       unres
    //   17      test            55       tm_bit
    //   16:10   tcount[6:0]     54       tm_strobe
    //   9:4     trim[5:0]       53       tm_done
    //   3       trim_go         52       err
    //   2       cmp_outp        51       sample
    //   1       cmp_outn        50       sel_in
    //   0       cmp_valid       49       sel_test
    //                           48       cmp_en
    //                           47:40    ctlp_h[8:1]
    //                           39:32    ctlp_l[8:1]
    //                           31       ctlp_0
    //                           30:23    ctln_h[8:1]
    //                           22:15    ctln_l[8:1]
    //                           14       ctln_0
    //                           13:8     trp_ctl[5:0]
    //                           7        trp_rest
    //                           6:1      trn_ctl[5:0]
    //                           0        trn_rest
    assign {dout_top, dout_high, dout_low} = {d, eoc, unres, tm_bit, tm_strobe, tm_done, err,
                                              sample, sel_in, sel_test, cmp_en,
                                              ctlp_h, ctlp_l, ctlp_0,
                                              ctln_h, ctln_l, ctln_0,
                                              trp_ctl, trp_rest, trn_ctl, trn_rest};

endmodule
