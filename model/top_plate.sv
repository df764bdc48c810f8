// ---------------------------------------------------------------------------
// top_plate.sv  sampling switch and CDAC half on one top plate
// ---------------------------------------------------------------------------

`timescale 1ns/1fs

module top_plate #(
    parameter integer SEED = 1
) (
    input  logic       sample,
    input  logic       sel_in,
    input  logic       sel_test,
    input  real        vin,
    input  real        vtest,
    input  logic [8:1] ctl_h,
    input  logic [8:1] ctl_l,
    input  logic       ctl_0,
    input  logic [5:0] trim_ctl,
    input  logic       trim_rest,
    output real        top
);

    `include "model_params.svh"

    localparam real BOLTZMANN = 1.380649e-23;

    // -----------------------------------------------------------------------
    // Capacitance of each control line, one mismatch draw
    // -----------------------------------------------------------------------
    // Line 0 to 7 are H8 to H1, 8 to 15 are L8 to L1 and 16 is G0, as the
    // ports of cdac_half. Each line takes its capacitance to the top plate
    // as measured on the netlist, its wiring included, and a mismatch draw
    // over its units. The fixed units sit on ground.
    //
    // UNIT_SIGMA is the relative sigma of one unit, A/sqrt(W L) with the
    // kit's MIM matching constant A = sw_mm_cmim (4.7e-3 um in sky130A
    // models_global.spice, applied so in models_capacitors.spice). The bench
    // reads A from the kit and takes the unit's drawn W and L, which errs
    // slightly high against the kit's widened plate.

    integer seed;
    integer noisy;
    real    line_farad [0:LINES-1];
    real    fixed_farad;
    real    total_farad;
    real    sampled_farad;
    real    step_volts [0:LINES-1];

    // mean of count units, each relative to the nominal unit
    function automatic real unit_draw(input integer count);
        real sum;
        if (count == 0)
            return 1.0;
        sum = 0.0;
        for (int index = 0; index < count; index++)
            sum = sum + 1.0 + UNIT_SIGMA * $dist_normal(seed, 0, 1000000) * 1.0e-6;
        return sum / count;
    endfunction

    initial begin
        seed          = SEED;
        noisy         = !$test$plusargs("noiseless");
        total_farad   = PARASITIC_FARAD;
        for (int line = 0; line < LINES; line++) begin
            line_farad[line] = line_capacitance(line) * unit_draw(line_units(line));
            total_farad      = total_farad + line_farad[line];
        end
        fixed_farad   = FIXED_UNITS * UNIT_FARAD * unit_draw(FIXED_UNITS);
        total_farad   = total_farad + fixed_farad;
        sampled_farad = total_farad - GATE_FARAD;
        for (int line = 0; line < LINES; line++)
            step_volts[line] = VREF * line_farad[line] / total_farad;
    end

    // -----------------------------------------------------------------------
    // Sampler resistance against input voltage
    // -----------------------------------------------------------------------

    function automatic real ron(input real volts);
        real    place;
        integer below;
        place = volts / RON_STEP;
        if (place <= 0.0)
            return ron_point(0);
        if (place >= RON_POINTS - 1)
            return ron_point(RON_POINTS - 1);
        below = $rtoi(place);
        return ron_point(below) + (place - below) * (ron_point(below + 1) - ron_point(below));
    endfunction

    // -----------------------------------------------------------------------
    // Tracking
    // -----------------------------------------------------------------------
    // The input is taken as held between its updates, so each update first
    // settles the plate over the interval just ended with the old value.

    logic    tracking;
    real     source;
    real     plate;
    realtime last;

    assign tracking = sample && (sel_in || sel_test);

    initial begin
        plate = VREF / 2.0;
        top   = VREF / 2.0;
        last  = 0.0;
    end

    task automatic settle;
        real tau;
        tau   = (SOURCE_OHM + ron(source)) * sampled_farad * 1.0e9;
        plate = source + (plate - source) * $exp(-($realtime - last) / tau);
        last  = $realtime;
        top   = plate;
    endtask

    always @(posedge tracking) begin
        source = sel_in ? vin : vtest;
        last   = $realtime;
        top    = plate;
    end

    always @(vin or vtest or sel_in or sel_test) begin
        if (tracking) begin
            settle();
            source = sel_in ? vin : vtest;
        end
    end

    // -----------------------------------------------------------------------
    // Trim
    // -----------------------------------------------------------------------
    // The bridge is held at the rest level while the switch tracks, so the
    // sample does not see the trim. Once the controller moves a unit away
    // from that level after the hold edge, the unit moves the plate by its
    // own share of VREF.

    logic rest_held;

    function automatic real trim_shift;
        real shift;
        shift = 0.0;
        for (int unit = 0; unit < TRIM_UNITS; unit++)
            if (trim_ctl[unit] != rest_held)
                shift = trim_ctl[unit] ? shift + trim_volts(unit) : shift - trim_volts(unit);
        return shift;
    endfunction

    // -----------------------------------------------------------------------
    // Hold and CDAC steps
    // -----------------------------------------------------------------------
    // A bottom plate moved between 0 and VREF since the hold edge moves the
    // top plate by VREF C_i/(C_T + Cp), in its own direction.

    logic [0:LINES-1] bottom;
    logic [0:LINES-1] bottom_held;
    real              held;

    assign bottom = {ctl_h, ctl_l, ctl_0};

    // bottoms of the controller's reset state until the first hold
    initial begin
        held        = VREF / 2.0;
        bottom_held = {{8{1'b1}}, {8{1'b0}}, 1'b1};
        rest_held   = 1'b0;
    end

    // The comparator's input joins the plate only after the hold, with the
    // charge it kept at the common level since the last conversion, so the
    // sample takes the plate without it and the steps the whole plate. The
    // switch's charge at the hold edge takes a share of the sample that
    // grows with it, HOLD_GAIN from a block run of both switches.
    always @(negedge tracking) begin
        settle();
        held        = plate + noisy * $sqrt(BOLTZMANN * TEMP_KELVIN / sampled_farad)
                                      * $dist_normal(seed, 0, 1000000) * 1.0e-6;
        held        = VREF / 2.0 + (held - VREF / 2.0) * HOLD_GAIN * sampled_farad / total_farad;
        bottom_held = bottom;
        rest_held   = trim_rest;
        top         = held + trim_shift();
    end

    always @(bottom or trim_ctl) begin
        if (!tracking) begin
            top = held + trim_shift();
            for (int line = 0; line < LINES; line++)
                if (bottom[line] != bottom_held[line])
                    top = bottom[line] ? top + step_volts[line] : top - step_volts[line];
        end
    end

endmodule
