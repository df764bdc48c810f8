// ---------------------------------------------------------------------------
// vtc_comparator.sv  real-number model of the time-domain comparator
// ---------------------------------------------------------------------------

`timescale 1ns/1fs

module vtc_comparator #(
    parameter real    GAIN   = 40.0,   // ns per V, equal to ps per mV
    parameter real    OFFSET = 0.0,    // V, input referred
    parameter real    NOISE  = 170e-6, // V rms, input referred
    parameter real    FAST   = 25.0,   // ns, clock edge to VALID at large input
    parameter real    TAU    = 1.0,    // ns, latch regeneration
    parameter real    KNEE   = 0.1,    // ns, time difference that still gives FAST
    parameter integer SEED   = 1
) (
    input  logic clk,
    input  real  inp,
    input  real  inn,
    output logic outp,
    output logic outn,
    output logic valid
);

    integer seed;
    integer noisy;
    integer evaluation;
    integer resolved;
    real    draw;
    real    lead;
    real    delay;

    // Offset of one die of a population, set by a test bench on top of the
    // offset of the core run
    real    die_offset;

    initial begin
        seed       = SEED;
        noisy      = !$test$plusargs("noiseless");
        die_offset = 0.0;
        evaluation = 0;
        resolved   = 0;
        outp       = 1'b0;
        outn       = 1'b0;
        valid      = 1'b0;
    end

    // Clock edge to VALID of a race won by LEAD ns
    function automatic real regeneration(input real lead);
        real magnitude;
        magnitude = (lead < 0.0) ? -lead : lead;
        if (magnitude >= KNEE)
            regeneration = FAST;
        else if (magnitude < 1.0e-12)
            regeneration = 1.0e9;
        else
            regeneration = FAST + TAU * $ln(KNEE / magnitude);
    endfunction

    // Evaluation: the higher input discharges first and sets outp. The hold
    // latch clears at the rising edge, then passes the decision once the
    // race has resolved.
    always @(posedge clk) begin
        outp       = 1'b0;
        outn       = 1'b0;
        valid      = 1'b0;
        evaluation = evaluation + 1;
        draw       = $dist_normal(seed, 0, 1000000) * 1.0e-6;
        lead       = GAIN * (inp - inn - OFFSET - die_offset + noisy * NOISE * draw);
        delay      = regeneration(lead);
        resolved  <= #(delay) evaluation;
    end

    // A race still open at the falling edge stays unresolved until the next
    // rising edge, because the hold latch has closed.
    always @(resolved) begin
        if (clk === 1'b1 && resolved == evaluation) begin
            outp  = lead > 0.0;
            outn  = lead < 0.0;
            valid = 1'b1;
        end
    end

endmodule
