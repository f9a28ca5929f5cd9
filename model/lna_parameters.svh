// lna_model's parameters, included in the parameter port list of the model
// and of each top that drives it, and the macro that passes them all on with
// the two noise densities given
parameter real    GAIN_DB          = 17.6,
parameter real    F_LOW_HZ         = 4e6,
parameter real    F_HIGH_HZ        = 3e9,
parameter real    IIP3_V           = 0.2,
parameter real    NOISE_V_RTHZ     = 12e-9,
parameter real    GAIN_LOW_DB      = 6.6,
parameter real    F_HIGH_LOW_HZ    = 4e9,
parameter real    IIP3_LOW_V       = 0.22,
parameter real    NOISE_LOW_V_RTHZ = 6e-9,
parameter real    DELAY_S          = 30e-9,
parameter real    TAU_S            = 15e-9,
parameter real    RANGE_DELAY_S    = 1e-9,
parameter real    RANGE_JUMP       = 0.93,
parameter real    RANGE_TAU_S      = 45e-9,
parameter real    IDD_ON_A         = 6.4e-3,
parameter real    IDD_OFF_A        = 0.7e-6,
parameter real    TIME_STEP_S      = 5e-12,
parameter integer SEED             = 1

`ifndef LNA_MODEL_PASS
`define LNA_MODEL_PASS(NOISE, NOISE_LOW) \
    .GAIN_DB(GAIN_DB), .F_LOW_HZ(F_LOW_HZ), .F_HIGH_HZ(F_HIGH_HZ), .IIP3_V(IIP3_V), \
    .NOISE_V_RTHZ(NOISE), .GAIN_LOW_DB(GAIN_LOW_DB), .F_HIGH_LOW_HZ(F_HIGH_LOW_HZ), \
    .IIP3_LOW_V(IIP3_LOW_V), .NOISE_LOW_V_RTHZ(NOISE_LOW), \
    .DELAY_S(DELAY_S), .TAU_S(TAU_S), .RANGE_DELAY_S(RANGE_DELAY_S), \
    .RANGE_JUMP(RANGE_JUMP), .RANGE_TAU_S(RANGE_TAU_S), \
    .IDD_ON_A(IDD_ON_A), .IDD_OFF_A(IDD_OFF_A), .TIME_STEP_S(TIME_STEP_S), .SEED(SEED)
`endif
