# =============================================================================
# model_kick.test  The comparator's kick terms move codes as expected
# =============================================================================

source [file join [file dirname [info script]] model_check.tcl]
source [file join $::root scripts model_build.tcl]

# -----------------------------------------------------------------------------
# Term of the first decision
# -----------------------------------------------------------------------------

# A quarter LSB that follows the first decision lifts the codes above
# mid-scale and lowers those below, so codes 511 and 512 each lose a quarter.
# With the sign swapped they would gain it.
set run [check::run kick_first [check::case kick_first] 1]
check::that [expr {[dict get $run status] == 0}] "kick_first: the run passes [dict get $run message]"
check::near [check::figure $run dnl_lsb] 0.25 0.03 "kick_first: worst DNL"
set dnl [measure::dnl [check::rows kick_first ramp.txt]]
check::near [dict get $dnl dnl] -0.25 0.03 "kick_first: signed DNL"
check::that [expr {[dict get $dnl code] in {511 512}}] "kick_first: worst code [dict get $dnl code], expected 511 or 512"
check::that [expr {[check::figure $run tier_errors] eq "0"}] "kick_first: no decision beyond its tier"

# -----------------------------------------------------------------------------
# Term of the sides' imbalance
# -----------------------------------------------------------------------------

# At 292.5 LSB the late decisions see about 292 units more down on the side
# of the input, so 2 LSB per 512 units add 1.14 LSB: 805 and 218 instead of
# the ideal 804 and 219.
set folder  [check::folder kick_codes]
set program [file join $folder model_codes.vvp]
file delete -force $folder
file mkdir $folder
check::that [expr {![catch {model_build::compile $program model_codes_tb benches/model_codes_tb.sv} message]}] \
    "the bench compiles $message"
set codes [file join $folder codes.txt]
set failed [catch {exec [model_build::tool VVP vvp] -n $program +params=[check::case kick_imbalance] +seed=1 \
    +inputs=[file join $::root tests cases model_kick_inputs.txt] +codes=$codes 2>@1} text]
check::that [expr {!$failed}] "kick_imbalance: the inputs convert"
if {!$failed} {
    set rows [measure::pairs [measure::read_rows $codes]]
    check::that [expr {[lindex $rows 0 1] == 805}] "kick_imbalance: +0.5 V converts to [lindex $rows 0 1], expected 805"
    check::that [expr {[lindex $rows 1 1] == 218}] "kick_imbalance: -0.5 V converts to [lindex $rows 1 1], expected 218"
}

check::finish
