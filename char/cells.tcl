# Each output has its Liberty function and the same function as a Tcl
# expression over $PIN, which the characteriser evaluates to find side states.
# A tie cell has outputs and no inputs, and its functions are constants.
# A dynamic flip-flop also lists the level of each of its floating nodes in
# every state of its pins, which the characteriser sets through the operating
# point at the start of each run. A cell whose outputs settle late names its
# own window after the ramp (settle, s).
namespace eval cells {
    variable table {
        sky130_bl_sc_t16__tap_1 {
            ports {VDD VSS}
            inputs {}
            outputs {}
        }
        sky130_bl_sc_t16__inv_1 {
            ports {A Y VDD VSS}
            inputs {A}
            outputs {
                Y {function {!A} logic {!$A}}
            }
        }
        sky130_bl_sc_t16__inv_2 {
            ports {A Y VDD VSS}
            inputs {A}
            outputs {
                Y {function {!A} logic {!$A}}
            }
        }
        sky130_bl_sc_t16__inv_4 {
            ports {A Y VDD VSS}
            inputs {A}
            outputs {
                Y {function {!A} logic {!$A}}
            }
        }
        sky130_bl_sc_t16__buf_4 {
            ports {A X VDD VSS}
            inputs {A}
            outputs {
                X {function {A} logic {$A}}
            }
        }
        sky130_bl_sc_t16__buf_8 {
            ports {A X VDD VSS}
            inputs {A}
            outputs {
                X {function {A} logic {$A}}
            }
        }
        sky130_bl_sc_t16__tie_1 {
            ports {HI LO VDD VSS}
            inputs {}
            outputs {
                HI {function 1 logic 1}
                LO {function 0 logic 0}
            }
        }
        sky130_bl_sc_t16__fill_1 {
            ports {VDD VSS}
            inputs {}
            outputs {}
        }
        sky130_bl_sc_t16__fill_2 {
            ports {VDD VSS}
            inputs {}
            outputs {}
        }
        sky130_bl_sc_t16__fill_4 {
            ports {VDD VSS}
            inputs {}
            outputs {}
        }
        sky130_bl_sc_t16__fill_8 {
            ports {VDD VSS}
            inputs {}
            outputs {}
        }
        sky130_bl_sc_t16__gray_aoi_2 {
            ports {GU PU GL GN VDD VSS}
            inputs {GU PU GL}
            outputs {
                GN {function {!(GU | (PU & GL))} logic {!($GU || ($PU && $GL))}}
            }
        }
        sky130_bl_sc_t16__black_aoi_2 {
            ports {GU PU GL PL GN PN VDD VSS}
            inputs {GU PU GL PL}
            outputs {
                GN {function {!(GU | (PU & GL))} logic {!($GU || ($PU && $GL))}}
                PN {function {!(PU & PL)} logic {!($PU && $PL)}}
            }
        }
        sky130_bl_sc_t16__gray_oai_2 {
            ports {GUN PUN GLN G VDD VSS}
            inputs {GUN PUN GLN}
            outputs {
                G {function {!(GUN & (PUN | GLN))} logic {!($GUN && ($PUN || $GLN))}}
            }
        }
        sky130_bl_sc_t16__black_oai_2 {
            ports {GUN PUN GLN PLN G P VDD VSS}
            inputs {GUN PUN GLN PLN}
            outputs {
                G {function {!(GUN & (PUN | GLN))} logic {!($GUN && ($PUN || $GLN))}}
                P {function {!(PUN | PLN)} logic {!($PUN || $PLN)}}
            }
        }
        sky130_bl_sc_t16__pg_2 {
            ports {A B GN PN H VDD VSS}
            inputs {A B}
            outputs {
                GN {function {!(A & B)} logic {!($A && $B)}}
                PN {function {!(A | B)} logic {!($A || $B)}}
                H {function {A ^ B} logic {$A ^ $B}}
            }
            settle 6e-10                    ;# s, H moves two stages after PN at ss
        }
        sky130_bl_sc_t16__xor2_2 {
            ports {H C S VDD VSS}
            inputs {H C}
            outputs {
                S {function {H ^ C} logic {$H ^ $C}}
            }
        }
        sky130_bl_sc_t16__xnor2_2 {
            ports {H C S VDD VSS}
            inputs {H C}
            outputs {
                S {function {!(H ^ C)} logic {!($H ^ $C)}}
            }
        }
        sky130_bl_sc_t16__dff_tspc_2 {
            ports {D CLK Q VDD VSS}
            inputs {D CLK}
            outputs {
                Q {function IQ}
            }
            ff {clocked_on CLK next_state D}
            clock CLK
            data D
            storage {
                qn {!$Q}
                x {$CLK ? ($D ? 0 : !$Q) : !$D}
                y {$CLK ? $Q : 1}
                b {$CLK ? 0 : !$D}
            }
        }
    }
}

proc cells::lookup {name} {
    variable table
    if {![dict exists $table $name]} {
        error "unknown cell '$name'"
    }
    return [dict get $table $name]
}

proc cells::names {} {
    variable table
    return [dict keys $table]
}

# LEVELS is a dict of input pin to 0 or 1
proc cells::evaluate {logic levels} {
    dict with levels {}
    return [expr $logic ? 1 : 0]
}
