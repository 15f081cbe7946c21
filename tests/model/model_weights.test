# =============================================================================
# model_weights.test  A known weight error gives a known DNL
# =============================================================================

source [file join [file dirname [info script]] model_check.tcl]

# The 256-unit P group switches only for positive inputs, so half an LSB
# too wide widens code 511 by half an LSB, and too narrow narrows code 512.
foreach {name sign code} {wide_p11 1 511 narrow_p11 -1 512} {
    set run [check::run $name [check::case $name] 1]
    check::that [expr {[dict get $run status] == 0}] "$name: the run passes [dict get $run message]"
    check::near [check::figure $run dnl_lsb] 0.5 0.02 "$name: worst DNL"
    set dnl [measure::dnl [check::rows $name ramp.txt]]
    check::near [dict get $dnl dnl] [expr {0.5 * $sign}] 0.02 "$name: signed DNL"
    check::that [expr {[dict get $dnl code] == $code}] "$name: worst code [dict get $dnl code], expected $code"
    check::that [expr {[check::figure $run tier_errors] eq "0"}] "$name: no decision beyond its tier"
}

check::finish
