namespace eval design {
    variable bias 5e-6              ;# generator branch current at tt, A
    variable pair_units 4           ;# M1, M2: pfet_unit each side
    variable quad_fingers 2         ;# M3, M4: split-drain fingers each
    variable source_units 10        ;# M3b, M4b: pfet_unit each
    variable tail_ratio 2           ;# M5 over M3b
    variable load_ratio 6           ;# M7 over M3b
    variable generator_width 4      ;# M1b, um
    variable generator_length 19    ;# M1b and M2b, um
    variable generator_ratio 4      ;# A, M2b over M1b
    variable rb_units 4             ;# res_high_unit in series
    variable miller_units 12        ;# mim_unit
    variable op1_units 2            ;# OP1 pair: nfet_half_unit (2/4) each side
    variable op1_unit_width 2       ;# um, L = 4
    variable op1_load_units 12      ;# OP1 load: pfet_unit each side
    variable mb_units 2             ;# MB and its pfet feed: units each
    variable md_units 10            ;# MD: pfet_unit, as many as M3b so that MN carries Ibias
    variable generator_cap_units 24 ;# mim_unit on OP1's output
    variable generator_rz_units 8   ;# res_high_unit between the drains of M1b and M2b
    variable startup_pullup {0.42 19 3} ;# start-up pull-up: W, L in um, devices in series
}
