// ---------------------------------------------------------------------------
// model_params.svh  nominal model parameters of the controller bench
// ---------------------------------------------------------------------------
// Copied from the file that the model bench wrote at tt (signoff sim of
// 2026-12-25, extracted core), with the unit mismatch set to 0 so that every
// input has one expected code. Each line's capacitance is its unit count
// times the unit, as the schematic CDAC gives it, the comparator's share of
// the top plate is left at 0 and the hold gain at 1. The trim units move
// the top plates by nothing, so every code follows its input alone and the
// bench checks the controller's trim outputs themselves. VTC_GAIN in ns/V,
// times in ns, the rest in SI units.

localparam real    VREF            = 1.2;
localparam real    HOLD_GAIN       = 1.0;
localparam real    FCLK            = 2800000;
localparam real    TEMP_KELVIN     = 300.15;
localparam real    SOURCE_OHM      = 100;
localparam real    UNIT_FARAD      = 1.984500e-14;
localparam real    UNIT_SIGMA      = 0.0;
localparam real    PARASITIC_FARAD = 2.048600e-13;
localparam real    GATE_FARAD      = 0.0;
localparam integer LINES           = 17;
localparam integer TRIM_UNITS      = 6;
localparam integer FIXED_UNITS     = 1;
localparam integer RON_POINTS      = 25;
localparam real    RON_STEP        = 0.05;
localparam real    VTC_GAIN        = 388.766;
localparam real    VTC_OFFSET      = -9.285790e-05;
localparam real    VTC_NOISE       = 1.678540e-04;
localparam real    VALID_FAST      = 25.3153;
localparam real    REGEN_TAU       = 0.159513;
localparam real    REGEN_KNEE      = 0.429254;
localparam integer SEED_P          = 1;
localparam integer SEED_N          = 2;
localparam integer SEED_COMPARATOR = 3;

// units of each control line, H8 to H1, L8 to L1, G0
function automatic integer line_units(input integer line);
    case (line)
         0:      return 128;
         1:      return 64;
         2:      return 32;
         3:      return 16;
         4:      return 8;
         5:      return 4;
         6:      return 2;
         7:      return 1;
         8:      return 128;
         9:      return 64;
        10:      return 32;
        11:      return 16;
        12:      return 8;
        13:      return 4;
        14:      return 2;
        15:      return 1;
        16:      return 1;
        default: return 0;
    endcase
endfunction

// capacitance of each control line to the top plate in F, as measured
function automatic real line_capacitance(input integer line);
    case (line)
         0:      return 2.540160e-12;
         1:      return 1.270080e-12;
         2:      return 6.350400e-13;
         3:      return 3.175200e-13;
         4:      return 1.587600e-13;
         5:      return 7.938000e-14;
         6:      return 3.969000e-14;
         7:      return 1.984500e-14;
         8:      return 2.540160e-12;
         9:      return 1.270080e-12;
        10:      return 6.350400e-13;
        11:      return 3.175200e-13;
        12:      return 1.587600e-13;
        13:      return 7.938000e-14;
        14:      return 3.969000e-14;
        15:      return 1.984500e-14;
        16:      return 1.984500e-14;
        default: return 0.0;
    endcase
endfunction

// top-plate move of each trim unit from ground to VREF in V, units 5 to 0,
// none in this bench
function automatic real trim_volts(input integer unit);
    case (unit)
         5:      return 0.0;
         4:      return 0.0;
         3:      return 0.0;
         2:      return 0.0;
         1:      return 0.0;
         0:      return 0.0;
        default: return 0.0;
    endcase
endfunction

// sampler resistance in ohm, input at 0.05 V a point from 0 V
function automatic real ron_point(input integer index);
    case (index)
         0:      return 78.4312;
         1:      return 79.4470;
         2:      return 80.4700;
         3:      return 81.5300;
         4:      return 82.6100;
         5:      return 83.7400;
         6:      return 84.9400;
         7:      return 86.2000;
         8:      return 87.5600;
         9:      return 89.0200;
        10:      return 90.6100;
        11:      return 92.3200;
        12:      return 94.1600;
        13:      return 96.1200;
        14:      return 98.2900;
        15:      return 100.7800;
        16:      return 103.7800;
        17:      return 107.5400;
        18:      return 112.5000;
        19:      return 119.1800;
        20:      return 127.6000;
        21:      return 135.7000;
        22:      return 139.7000;
        23:      return 138.7000;
        24:      return 135.2000;
        default: return 0.0;
    endcase
endfunction
