# ============================================================================
# functions.tcl        logic function of each combinational cell
# ============================================================================

# Each output is a Tcl expression over the input pins, which hold 0 or 1.

namespace eval vectors {
    variable functions {
        slidx_ntv__xor2_1   {inputs {A B}         outputs {X {$A ^ $B}}}
        slidx_ntv__xor2_2   {inputs {A B}         outputs {X {$A ^ $B}}}
        slidx_ntv__xnor2_1  {inputs {A B}         outputs {Y {!($A ^ $B)}}}
        slidx_ntv__xnor2_2  {inputs {A B}         outputs {Y {!($A ^ $B)}}}
        slidx_ntv__xor3_1   {inputs {A B C}       outputs {X {$A ^ $B ^ $C}}}
        slidx_ntv__xor3_2   {inputs {A B C}       outputs {X {$A ^ $B ^ $C}}}
        slidx_ntv__eq2_1    {inputs {A0 A1 B0 B1} outputs {X {($A0 == $B0) && ($A1 == $B1)}}}
        slidx_ntv__eq2_2    {inputs {A0 A1 B0 B1} outputs {X {($A0 == $B0) && ($A1 == $B1)}}}
    }
}
