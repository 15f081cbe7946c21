# =============================================================================
# measure.test  Known answers for the bench measurements
# =============================================================================

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. .. scripts measure.tcl]

set lsb [expr {1.0 / 585.0}]

# -----------------------------------------------------------------------------
# Settling
# -----------------------------------------------------------------------------

# One sequence whose step k has a known fast value, as share of the step
proc settling_rows {name shares} {
    set rows [list "$name slow 0 0.50" "$name fast 0 0.50"]
    set level 0.50
    set k 1
    foreach share $shares {
        set step [expr {($k % 2 ? -1 : 1) * 0.1 / $k}]
        set settled [expr {$level + $step}]
        lappend rows "$name slow $k $settled"
        lappend rows "$name fast $k [expr {$settled - $share / 100.0 * $step}]"
        set level $settled
        incr k
    }
    return $rows
}

test unsettled-known "a 5% lag on one step reads 5%" -body {
    format %.3f [measure::unsettled_pct [settling_rows A {1 5 0 0 0 0 0 0 0}]]
} -result 5.000

test unsettled-sign "an overshoot counts as much as a lag" -body {
    format %.3f [measure::unsettled_pct [settling_rows A {1 -4 0 0 0 0 0 0 0}]]
} -result 4.000

test unsettled-worst-first "the worst sequence wins when listed first" -body {
    format %.3f [measure::unsettled_pct [concat [settling_rows A {0 0 0 0 0 0 0 0 7}] [settling_rows B {2 0 0 0 0 0 0 0 0}]]]
} -result 7.000

test unsettled-worst-last "the worst sequence wins when listed last" -body {
    format %.3f [measure::unsettled_pct [concat [settling_rows B {2 0 0 0 0 0 0 0 0}] [settling_rows A {0 0 0 0 0 0 0 0 7}]]]
} -result 7.000

test unsettled-steps "steps past the ninth are not judged" -body {
    format %.3f [measure::unsettled_pct [settling_rows A {1 0 0 0 0 0 0 0 0 30 30}]]
} -result 1.000

test unsettled-missing "a missing slow step fails" -body {
    measure::unsettled_pct [lreplace [settling_rows A {1 1 1 1 1 1 1 1 1}] end-1 end-1]
} -returnCodes error -match glob -result "*lacks slow 9*"

test unsettled-garbled "a word where a voltage belongs fails" -body {
    measure::unsettled_pct [list "A slow 0 0.5" "A fast 1 failed"]
} -returnCodes error -match glob -result "*not a number*"

test unsettled-file "a missing file fails" -body {
    measure::read_rows /nonexistent/steps.txt
} -returnCodes error -match glob -result "cannot read*"

# -----------------------------------------------------------------------------
# Transfer
# -----------------------------------------------------------------------------

test ideal-centre "the ideal code follows floor of the input" -body {
    list [measure::ideal_code 0.0] [measure::ideal_code [expr {0.5 * $lsb}]] \
         [measure::ideal_code [expr {-0.5 * $lsb}]] [measure::ideal_code [expr {451.5 * $lsb}]]
} -result {512 512 511 963}

proc transfer_rows {errors} {
    set rows {}
    set k 1
    foreach error $errors {
        set volts [expr {(2 * $k - 9) * 64.5 / 585.0}]
        lappend rows "$volts [expr {[measure::ideal_code $volts] + $error}]"
        incr k
    }
    return $rows
}

test code-error-zero "ideal codes give no error" -body {
    measure::code_error [transfer_rows {0 0 0 0 0 0 0 0}]
} -result 0

test code-error-worst "the largest distance wins in either sign and order" -body {
    list [measure::code_error [transfer_rows {0 -3 0 0 0 0 5 0}]] \
         [measure::code_error [transfer_rows {0 5 0 0 0 0 -3 0}]] \
         [measure::code_error [transfer_rows {0 0 0 -6 0 0 0 2}]]
} -result {5 5 6}

test fit-line "codes on a line of other gain fit exactly" -body {
    set rows {}
    foreach x {-3 -1 1 3} {
        lappend rows "[expr {$x * 0.1}] [expr {500 + 20 * $x}]"
    }
    format %.3f [measure::fit_error $rows]
} -result 0.000

test fit-bump "a middle code 3 above a flat line reads 2" -body {
    format %.3f [measure::fit_error {{-0.1 500} {0.0 503} {0.1 500}}]
} -result 2.000

test fit-sign "a dip reads as much as a bump" -body {
    format %.3f [measure::fit_error {{-0.1 500} {0.0 497} {0.1 500}}]
} -result 2.000

# Codes of eight inputs at code centres on a line of the given codes per LSB
proc gain_rows {per_lsb} {
    global lsb
    set rows {}
    foreach k {1 2 3 4 5 6 7 8} {
        set volts [expr {(2 * $k - 9) * 64.5 * $lsb}]
        lappend rows "$volts [expr {int(round(511.5 + $per_lsb * $volts / $lsb))}]"
    }
    return $rows
}

# Codes are whole, so the gain reads within a few hundredths of a percent.
proc gain_figures {rows} {
    lassign [measure::transfer_gain $rows] gain_error low high
    list [format %.1f $gain_error] [format %.3f $low] [format %.3f $high]
}

test gain-ideal "ideal codes give no gain error and 0.875 V either way" -body {
    gain_figures [transfer_rows {0 0 0 0 0 0 0 0}]
} -result {0.0 -0.875 0.875}

test gain-high "3.5 % too many codes a volt narrow the range to 0.846 V" -body {
    gain_figures [gain_rows 1.035]
} -result {3.5 -0.846 0.846}

test gain-low "too few codes a volt widen the range" -body {
    gain_figures [gain_rows 0.98]
} -result {-2.0 -0.893 0.893}

test gain-falling "codes that fall as the input rises fail" -body {
    measure::transfer_gain {{-0.1 600} {0.0 500} {0.1 400}}
} -returnCodes error -match glob -result "*fall*"

test transfer-garbled "a code that is no integer fails" -body {
    measure::code_error {{0.1 5x2}}
} -returnCodes error -match glob -result "*not 0 to 1023*"

test transfer-range "a code past 1023 fails" -body {
    measure::fit_error {{0.1 1024} {0.2 3} {0.3 4}}
} -returnCodes error -match glob -result "*not 0 to 1023*"

test transfer-fields "a row without its code fails" -body {
    measure::code_error {{0.1}}
} -returnCodes error -match glob -result "*needs input and code*"

# -----------------------------------------------------------------------------
# Wakeup
# -----------------------------------------------------------------------------

# A residue of 0.3 LSB before a high last decision and of -0.2 LSB before
# a low one put both estimates 0.7 LSB below their codes.
set residue_high [expr {0.3 / 585.0}]
set residue_low  [expr {-0.2 / 585.0}]

test wakeup-known "delays in ns and code distances come out as given" -body {
    lassign [measure::wakeup [list [list a 20e-9 245e-9 963 962 1 $residue_high 0 $residue_low]]] time error estimate
    list [format %.1f $time] $error [format %.3f $estimate]
} -result {225.0 1 0.500}

test wakeup-estimate-sign "a lower first estimate counts as much as a higher one" -body {
    lassign [measure::wakeup [list [list a 20e-9 245e-9 962 963 0 $residue_low 1 $residue_high]]] time error estimate
    format %.3f $estimate
} -result 0.500

test wakeup-worst "the worst case wins in either order and sign" -body {
    set early [list a 20e-9 230e-9 60 63 1 0 1 0]
    set late  [list b 30e-9 270e-9 963 962 1 $residue_high 0 $residue_low]
    lassign [measure::wakeup [list $early $late]] first_time first_error first_estimate
    lassign [measure::wakeup [list $late $early]] second_time second_error second_estimate
    list [format %.1f $first_time] $first_error [format %.2f $first_estimate] \
         [format %.1f $second_time] $second_error [format %.2f $second_estimate]
} -result {240.0 3 3.00 240.0 3 3.00}

test wakeup-order "a first code before its enable fails" -body {
    measure::wakeup {{a 245e-9 20e-9 963 963 1 0 1 0}}
} -returnCodes error -match glob -result "*before its enable*"

test wakeup-garbled "a failed measure in a row fails" -body {
    measure::wakeup {{a 20e-9 failed 963 963 1 0 1 0}}
} -returnCodes error -match glob -result "*not a number*"

test wakeup-residue "a failed residue fails" -body {
    measure::wakeup {{a 20e-9 245e-9 963 963 1 0 1 nan}}
} -returnCodes error -match glob -result "*settled residue of a is not a number*"

test wakeup-decision "a last decision other than 0 or 1 fails" -body {
    measure::wakeup {{a 20e-9 245e-9 963 963 0.6 0 1 0}}
} -returnCodes error -match glob -result "*last decision of a*"

test wakeup-fields "a short row fails" -body {
    measure::wakeup {{a 20e-9 245e-9 963 963 1 0 1}}
} -returnCodes error -match glob -result "*nine fields*"

# -----------------------------------------------------------------------------
# Settling after enable
# -----------------------------------------------------------------------------

# A first-order rise of time constant tau from the enable time on
proc rise_rows {enable tau {overshoot 0.0}} {
    set rows {}
    for {set i 0} {$i <= 1000} {incr i} {
        set time [expr {$i * 1e-9}]
        set value 0.0
        if {$time > $enable} {
            set x [expr {($time - $enable) / $tau}]
            set value [expr {1.0 - exp(-$x) + $overshoot * $x * exp(-$x)}]
        }
        lappend rows [list $time $value]
    }
    return $rows
}

test settle-known "a 10 ns first-order rise settles to 2% in 39 ns" -body {
    format %.0f [measure::settle_ns [rise_rows 50e-9 10e-9] 50e-9]
} -result 39

test settle-enable "the time counts from the enable, not from zero" -body {
    format %.0f [measure::settle_ns [rise_rows 200e-9 10e-9] 200e-9]
} -result 39

test settle-overshoot "an overshoot past the band counts" -body {
    expr {[measure::settle_ns [rise_rows 50e-9 10e-9 3.0] 50e-9] > 50}
} -result 1

test settle-never "a record still moving at its end fails" -body {
    measure::settle_ns [rise_rows 50e-9 400e-9] 50e-9
} -returnCodes error -match glob -result "*not settled*"

test settle-garbled "a garbled value fails" -body {
    measure::settle_ns [concat [rise_rows 50e-9 10e-9] {{1.1e-6 nan}}] 50e-9
} -returnCodes error -match glob -result "*not a number*"

test settle-short "a record of a few points fails" -body {
    measure::settle_ns {{0 0} {1e-9 1}} 0
} -returnCodes error -match glob -result "*20 points*"

test settle-latest-first "the slower start wins when listed first" -body {
    set times [measure::latest_settle [list [list sleep 50e-9 [rise_rows 50e-9 20e-9]] [list empty 0 [rise_rows 0 10e-9]]]]
    list [format %.0f [dict get $times sleep]] [format %.0f [dict get $times empty]] [format %.0f [dict get $times worst]]
} -result {78 39 78}

test settle-latest-last "the slower start wins when listed last" -body {
    set times [measure::latest_settle [list [list empty 0 [rise_rows 0 10e-9]] [list sleep 50e-9 [rise_rows 50e-9 20e-9]]]]
    format %.0f [dict get $times worst]
} -result 78

test settle-latest-none "no start at all fails" -body {
    measure::latest_settle {}
} -returnCodes error -match glob -result "*no start*"

# -----------------------------------------------------------------------------
# Hold droop
# -----------------------------------------------------------------------------

# A case whose p plate sags by a given number of LSB over the hold
proc held_row {case sag} {
    set open_p 0.886
    set open_n 0.114
    return [list $case $open_p $open_n [expr {$open_p - $sag / 585.0}] $open_n]
}

test droop-known "a p plate sagging 0.2 LSB reads -0.2 LSB" -body {
    format %.3f [dict get [measure::droop [list [held_row plus 0.2]]] plus]
} -result -0.200

test droop-sign "a rise of the n plate reads as a fall of the differential" -body {
    format %.3f [dict get [measure::droop {{minus 0.1 0.9 0.1 0.90171}}] minus]
} -result -1.000

test droop-worst-first "the larger magnitude wins when listed first" -body {
    format %.3f [dict get [measure::droop [list [held_row plus -0.3] [held_row minus 0.1]]] worst]
} -result 0.300

test droop-worst-last "the larger magnitude wins when listed last" -body {
    format %.3f [dict get [measure::droop [list [held_row plus 0.1] [held_row minus -0.3]]] worst]
} -result 0.300

test droop-garbled "a word where a voltage belongs fails" -body {
    measure::droop {{plus 0.886 0.114 nan 0.114}}
} -returnCodes error -match glob -result "*not a number*"

test droop-fields "a row short of a plate fails" -body {
    measure::droop {{plus 0.886 0.114 0.886}}
} -returnCodes error -match glob -result "*four plate voltages*"

# -----------------------------------------------------------------------------
# Tracking error
# -----------------------------------------------------------------------------

# Plates short of the source differential by a given number of LSB
proc track_row {edge moment short} {
    return [list $edge $moment [expr {0.8 - $short / 585.0}] 0.2 0.8 0.2]
}

test track-known "plates 0.05 LSB short read 0.05 LSB" -body {
    lmap value [measure::track_error [list [track_row 1 check 0.05] [track_row 1 end 0.01]]] {format %.3f $value}
} -result {0.050 0.010}

test track-sign "an overshoot counts as much as a lag" -body {
    format %.3f [lindex [measure::track_error [list [track_row 1 check -0.08] [track_row 1 end 0]]] 0]
} -result 0.080

test track-worst-first "the worse edge wins when listed first" -body {
    format %.3f [lindex [measure::track_error [list [track_row 1 check 0.09] [track_row 2 check 0.02] [track_row 1 end 0]]] 0]
} -result 0.090

test track-worst-last "the worse edge wins when listed last" -body {
    format %.3f [lindex [measure::track_error [list [track_row 1 check 0.02] [track_row 2 check 0.09] [track_row 1 end 0]]] 0]
} -result 0.090

test track-moment "rows of one moment only fail" -body {
    measure::track_error [list [track_row 1 check 0.02]]
} -returnCodes error -match glob -result "*moment end*"

test track-garbled "a word where a voltage belongs fails" -body {
    measure::track_error {{1 check 0.8 0.2 volts 0.2} {1 end 0.8 0.2 0.8 0.2}}
} -returnCodes error -match glob -result "*not a number*"

# -----------------------------------------------------------------------------
# Supply current
# -----------------------------------------------------------------------------

test current-known "branch currents of -0.1 and -0.05 uA draw 0.15 uA" -body {
    format %.3f [dict get [measure::drawn_current {{idle -1e-7 -5e-8}}] idle]
} -result 0.150

test current-sign "a current delivered back reads negative" -body {
    format %.3f [dict get [measure::drawn_current {{idle 2e-7 0}}] idle]
} -result -0.200

test current-worst-first "the larger draw wins when listed first" -body {
    format %.3f [dict get [measure::drawn_current {{stopped -3e-7 0} {idle -1e-7 -1e-8}}] worst]
} -result 0.300

test current-worst-last "the larger draw wins when listed last" -body {
    format %.3f [dict get [measure::drawn_current {{idle -1e-7 -1e-8} {stopped -3e-7 0}}] worst]
} -result 0.300

test current-garbled "a failed measure fails" -body {
    measure::drawn_current {{idle failed -1e-8}}
} -returnCodes error -match glob -result "*not a number*"

# -----------------------------------------------------------------------------
# Comparator decisions
# -----------------------------------------------------------------------------

# A strobe at 10 ns, reset at 14.17 ns and ready after delay ns, with both
# outputs settled at the ready time unless told
proc strobe_row {kind expected delay {decision ""} {stale 0} {outputs ""}} {
    if {$decision eq ""} {
        set decision $expected
    }
    if {$outputs eq ""} {
        set outputs [list $decision [expr {1 - $decision}]]
    }
    return [list $kind $expected 10e-9 14.17e-9 [expr {10e-9 + $delay * 1e-9}] $stale $decision {*}$outputs]
}

test resolve-known "ready 1.5 ns and 2.2 ns after the strobes read so" -body {
    lmap value [measure::resolve [list [strobe_row large 1 1.5] [strobe_row lsb 0 2.2]]] {format %.2f $value}
} -result {1.50 2.20 0.00}

test resolve-worst-first "the slower strobe wins when listed first" -body {
    format %.2f [lindex [measure::resolve [list [strobe_row large 1 2.6] [strobe_row large 0 1.1] [strobe_row lsb 1 1]]] 0]
} -result 2.60

test resolve-worst-last "the slower strobe wins when listed last" -body {
    format %.2f [lindex [measure::resolve [list [strobe_row large 1 1.1] [strobe_row large 0 2.6] [strobe_row lsb 1 1]]] 0]
} -result 2.60

test resolve-sign "a decision against its input counts as wrong" -body {
    lindex [measure::resolve [list [strobe_row large 1 1 0] [strobe_row lsb 0 1 1] [strobe_row lsb 1 1]]] 2
} -result 2

test resolve-unresolved "a strobe that never readies takes the whole strobe and is wrong" -body {
    set result [measure::resolve [list [strobe_row large 1 1] [list lsb 0 10e-9 14.17e-9 1 0 0 0 1]]]
    list [format %.2f [lindex $result 1]] [lindex $result 2]
} -result {4.17 1}

test resolve-stale "rdy high at the strobe is not a zero time" -body {
    set result [measure::resolve [list [strobe_row large 1 0.01 1 1] [strobe_row lsb 1 1]]]
    list [format %.2f [lindex $result 0]] [lindex $result 2]
} -result {4.17 1}

test resolve-early "rdy ahead of a falling dp counts as wrong and as the whole strobe" -body {
    set result [measure::resolve [list [strobe_row large 0 1.2 0 0 {1 1}] [strobe_row lsb 1 1]]]
    list [format %.2f [lindex $result 0]] [lindex $result 2]
} -result {4.17 1}

test resolve-early-dn "rdy ahead of a falling dn counts as wrong" -body {
    lindex [measure::resolve [list [strobe_row large 1 1.2 1 0 {1 1}] [strobe_row lsb 1 1]]] 2
} -result 1

test resolve-kind "no strobe of one kind fails" -body {
    measure::resolve [list [strobe_row large 1 1]]
} -returnCodes error -match glob -result "*kind lsb*"

test resolve-garbled "a decision that is not 0 or 1 fails" -body {
    measure::resolve {{large 1 10e-9 14e-9 11e-9 0 high 1 0} {lsb 1 10e-9 14e-9 11e-9 0 1 1 0}}
} -returnCodes error -match glob -result "*0 or 1*"

# -----------------------------------------------------------------------------
# Comparator offset
# -----------------------------------------------------------------------------

# The rows of an ideal search of +-25 mV in 14 halvings around an offset in
# volts, with rdy low at the strobes listed
proc search_rows {offset {unresolved {}}} {
    set rows {}
    set input 0.0
    for {set strobe 1} {$strobe <= 14} {incr strobe} {
        set decision [expr {$input > $offset}]
        set ready [expr {$strobe ni $unresolved}]
        lappend rows [list $strobe $input $decision $ready]
        set step [expr {25e-3 / 2 ** $strobe}]
        set input [expr {$decision ? $input - $step : $input + $step}]
    }
    return $rows
}

test offset-known "a search around 3.21 mV reads 3.21 mV" -body {
    format %.2f [measure::offset_mv [search_rows 3.21e-3]]
} -result 3.21

test offset-sign "a search around -7.4 mV reads -7.4 mV" -body {
    format %.2f [measure::offset_mv [search_rows -7.4e-3]]
} -result -7.40

test offset-order "the rows read the same in reverse order" -body {
    format %.2f [measure::offset_mv [lreverse [search_rows 3.21e-3]]]
} -result 3.21

test offset-bounds "the closest inputs on each side set the interval" -body {
    list [measure::offset_mv {{1 -2e-3 0 1} {2 3e-3 1 1} {3 1e-3 0 1} {4 2e-3 1 1}} 2e-3] \
         [measure::offset_mv {{1 2e-3 1 1} {2 1e-3 0 1} {3 3e-3 1 1} {4 -2e-3 0 1}} 2e-3]
} -result {1.5 1.5}

test offset-unresolved "an unresolved strobe counts as low" -body {
    measure::offset_mv {{1 0 1 0} {2 1e-3 1 1}} 2e-3
} -result 0.5

test offset-crossed "decisions that cross in the input fail" -body {
    measure::offset_mv {{1 1e-3 0 1} {2 0.99e-3 1 1} {3 0.5e-3 0 1}}
} -returnCodes error -match glob -result "*not monotonic*"

test offset-open "a search left wide open fails" -body {
    measure::offset_mv [lrange [search_rows 3.21e-3] 0 7]
} -returnCodes error -match glob -result "*closed only*"

test offset-outside "an offset beyond the range searched fails" -body {
    measure::offset_mv [search_rows 30e-3]
} -returnCodes error -match glob -result "*outside the inputs searched*"

test offset-garbled "a failed measure fails" -body {
    measure::offset_mv {{1 failed 1 1} {2 1e-3 0 1}}
} -returnCodes error -match glob -result "*not a number*"

test offset-decision "a decision that is not 0 or 1 fails" -body {
    measure::offset_mv {{1 0 high 1} {2 1e-3 0 1}}
} -returnCodes error -match glob -result "*0 or 1*"

test offset-fields "a row short of its ready fails" -body {
    measure::offset_mv {{1 0 1} {2 1e-3 0 1}}
} -returnCodes error -match glob -result "*needs strobe*"

# -----------------------------------------------------------------------------
# Comparator noise
# -----------------------------------------------------------------------------

test noise-worst-first "the larger noise wins when listed first" -body {
    measure::worst_noise {{0.01 9e8 321.3} {0.1 9.5e8 307.0}}
} -result 321.3

test noise-worst-last "the larger noise wins when listed last" -body {
    measure::worst_noise {{0.01 9e8 235.8} {0.1 9.5e8 239.0}}
} -result 239.0

test noise-garbled "a failed noise figure fails" -body {
    measure::worst_noise {{0.01 9e8 nan}}
} -returnCodes error -match glob -result "*not a number*"

test noise-zero "a zero bandwidth fails" -body {
    measure::worst_noise {{0.01 0 200}}
} -returnCodes error -match glob -result "*not positive*"

# -----------------------------------------------------------------------------
# Power
# -----------------------------------------------------------------------------

test power-known "60 uA at 1.2 V and 10 uA at 1.0 V give 82 uW" -body {
    format %.1f [measure::power_uw {{-60e-6 -10e-6 1.2 1.0}}]
} -result 82.0

test power-supplies "each current takes its own supply voltage" -body {
    format %.1f [measure::power_uw {{-10e-6 -60e-6 1.2 1.0}}]
} -result 72.0

test power-sign "current delivered back lowers the power" -body {
    format %.1f [measure::power_uw {{-60e-6 10e-6 1.2 1.0}}]
} -result 62.0

test power-garbled "a failed measure fails" -body {
    measure::power_uw {{-60e-6 failed 1.2 1.0}}
} -returnCodes error -match glob -result "*not a number*"

test power-rows "a second row fails" -body {
    measure::power_uw {{-60e-6 -10e-6 1.2 1.0} {-60e-6 -10e-6 1.2 1.0}}
} -returnCodes error -match glob -result "*one row*"

# -----------------------------------------------------------------------------
# DAC weights
# -----------------------------------------------------------------------------

# Plates of both sides for given weights in units, 1.0 V falling over 584
# units with a swing of 0.98 V, as the top-plate parasitic leaves it.
proc plate_rows {weights_p weights_n} {
    set vp 1.0
    set vn 1.0
    set rows [list "0 $vp $vn"]
    set k 1
    foreach wp $weights_p wn $weights_n {
        set vp [expr {$vp - 0.98 * $wp / 584.0}]
        set vn [expr {$vn - 0.98 * $wn / 584.0}]
        lappend rows "$k $vp $vn"
        incr k
    }
    return $rows
}

set nominal {256 128 64 64 32 16 8 8 4 2 1 1}

test weights-nominal "nominal weights leave no error and read the swing" -body {
    set result [measure::weights [plate_rows $nominal $nominal]]
    format "%.4f %.4f" [dict get $result worst_fraction] [dict get $result swing_p]
} -result "0.0000 0.9800"

# 0.5 units move from the 8-unit group of tier 6C to 9 to the 256-unit group,
# so the 8-unit group is half its 1 LSB tolerance off.
test weights-known "half an LSB on the last tier reads 0.5" -body {
    set moved {256.5 128 64 64 32 16 8 7.5 4 2 1 1}
    set result [measure::weights [plate_rows $nominal $moved]]
    format "%.4f %s %.4f" [dict get $result worst_fraction] [dict get $result worst_group] [dict get $result worst_deviation]
} -result "0.5000 n4 -0.5000"

test weights-tier "the same error on the 256-unit group counts against 73 LSB" -body {
    set moved {256.5 127.5 64 64 32 16 8 8 4 2 1 1}
    format %.5f [dict get [measure::weights [plate_rows $moved $nominal]] worst_fraction]
} -result 0.00685

test weights-worst-p "the worse side wins when it is P" -body {
    set small {256 128 64 64 32 16 8 8 4 2.1 0.9 1}
    set large {256 128 64 64 32 16 8 8 4 2.3 0.7 1}
    dict get [measure::weights [plate_rows $large $small]] worst_group
} -result p2

test weights-worst-n "the worse side wins when it is N" -body {
    set small {256 128 64 64 32 16 8 8 4 2.1 0.9 1}
    set large {256 128 64 64 32 16 8 8 4 2.3 0.7 1}
    dict get [measure::weights [plate_rows $small $large]] worst_group
} -result n2

test weights-rising "a plate that rises fails" -body {
    measure::weights [plate_rows [lmap w $nominal {expr {-$w}}] $nominal]
} -returnCodes error -match glob -result "*top plate p did not fall*"

test weights-short "a missing slot fails" -body {
    measure::weights [lrange [plate_rows $nominal $nominal] 0 end-1]
} -returnCodes error -match glob -result "*need 13 slots, not 12*"

test weights-garbled "a garbled voltage fails" -body {
    set rows [plate_rows $nominal $nominal]
    measure::weights [lreplace $rows 5 5 "5 0.7 nan"]
} -returnCodes error -match glob -result "*topn of slot 5 is not a number*"

test weights-repeat "a repeated slot fails" -body {
    set rows [plate_rows $nominal $nominal]
    measure::weights [lreplace $rows 5 5 "4 0.7 0.7"]
} -returnCodes error -match glob -result "*repeat slot 4*"

# -----------------------------------------------------------------------------
# Model parameters
# -----------------------------------------------------------------------------

set unit_volts [expr {0.98 / 584.0}]
set sides_plus {1 1 0 1 0 0 0 0 1 0 1 0}

# Strobe rows of two replayed conversions of +0.3 and -0.3 V with the given
# gain, weights in units of 0.98 V / 584, lag of every fast strobe as a share
# of its step, and strobe-to-ready times in ns of the first conversion (the
# second takes 1 ns throughout).
proc core_rows {gain weights_p weights_n {lag 0.0} {readies {}}} {
    global unit_volts sides_plus
    set rows {}
    foreach conversion {0 1} volts {0.3 -0.3} {
        set differential [expr {$gain * $volts}]
        set time [expr {1e-6 * $conversion}]
        set ready [expr {[llength $readies] && $conversion == 0 ? [lindex $readies 0] : 1.0}]
        lappend rows [list $conversion first 0 - $time [expr {$time + 4e-9}] [expr {$time + $ready * 1e-9}] \
            [expr {0.5 + $differential / 2}] [expr {0.5 - $differential / 2}]]
        for {set step 1} {$step <= 12} {incr step} {
            set taken [lindex $sides_plus [expr {$step - 1}]]
            if {$conversion == 1} {
                set taken [expr {!$taken}]
            }
            set side [expr {$taken ? "p" : "n"}]
            set weight [lindex [expr {$taken ? $weights_p : $weights_n}] [expr {$step - 1}]]
            set move [expr {($taken ? -1 : 1) * $weight * $unit_volts}]
            set fast [expr {$differential + (1.0 - $lag) * $move}]
            set differential [expr {$differential + $move}]
            foreach kind {fast settled} value [list $fast $differential] {
                set time [expr {$time + 8e-9}]
                set ready 1.0
                if {$conversion == 0 && [llength $readies] > 2 * $step - ($kind eq "fast")} {
                    set ready [lindex $readies [expr {2 * $step - ($kind eq "fast")}]]
                }
                lappend rows [list $conversion $kind $step $side $time [expr {$time + 4e-9}] \
                    [expr {$time + $ready * 1e-9}] [expr {0.4 + $value / 2}] [expr {0.4 - $value / 2}]]
            }
        }
    }
    return $rows
}

set inputs {0 0.3 1 -0.3}

proc units {volts} {
    global unit_volts
    lmap value $volts {format %.4f [expr {$value / $unit_volts}]}
}

test core-gain "a gain of 0.97 reads 0.97" -body {
    format %.5f [dict get [measure::core_figures [core_rows 0.97 $nominal $nominal] $inputs] gain]
} -result 0.97000

test core-weights "nominal weights read back on both sides" -body {
    set figures [measure::core_figures [core_rows 0.97 $nominal $nominal] $inputs]
    list [units [dict get $figures weights_p]] [units [dict get $figures weights_n]]
} -result [list [lmap w $nominal {format %.4f $w}] [lmap w $nominal {format %.4f $w}]]

test core-weights-sides "a P and an N weight off by unequal amounts read on their own sides" -body {
    set wide_p [lreplace $nominal 0 0 258]
    set narrow_n [lreplace $nominal 3 3 63]
    set figures [measure::core_figures [core_rows 1.0 $wide_p $narrow_n] $inputs]
    list [lindex [units [dict get $figures weights_p]] 0] [lindex [units [dict get $figures weights_n]] 3] \
         [lindex [units [dict get $figures weights_n]] 0] [lindex [units [dict get $figures weights_p]] 3]
} -result {258.0000 63.0000 256.0000 64.0000}

test core-settling "fast strobes 3% short of each step read 3%" -body {
    set figures [measure::core_figures [core_rows 1.0 $nominal $nominal 0.03] $inputs]
    format %.3f [measure::unsettled_pct [dict get $figures settling]]
} -result 3.000

test core-resolve "the median ready time of resolved strobes" -body {
    set figures [measure::core_figures [core_rows 1.0 $nominal $nominal 0.0 {3.0 2.0 1.2 1.4}] $inputs]
    list [format %.3e [dict get $figures resolve]] [dict get $figures unresolved]
} -result {1.000e-09 0}

test core-unresolved "a ready time past the reset counts as unresolved" -body {
    set figures [measure::core_figures [core_rows 1.0 $nominal $nominal 0.0 {5.0 2.0 7.0}] $inputs]
    dict get $figures unresolved
} -result 2

test core-wrong-way "a weight that moves the plate the wrong way fails" -body {
    measure::core_figures [core_rows 1.0 [lreplace $nominal 2 2 -64] $nominal] $inputs
} -returnCodes error -match glob -result "*group p9 moves its plate the wrong way*"

test core-missing "a missing settled strobe fails" -body {
    set rows [core_rows 1.0 $nominal $nominal]
    measure::core_figures [lsearch -all -inline -not -glob $rows "1 settled 5 *"] $inputs
} -returnCodes error -match glob -result "*conversion 1 lacks its settled strobe of step 5*"

test core-one-conversion "one conversion gives no gain" -body {
    set rows [core_rows 1.0 $nominal $nominal]
    measure::core_figures [lsearch -all -inline -glob $rows "0 *"] {0 0.3}
} -returnCodes error -match glob -result "*needs two conversions*"

test core-garbled "a failed plate reading fails" -body {
    set rows [core_rows 1.0 $nominal $nominal]
    measure::core_figures [lreplace $rows 3 3 "0 settled 1 p 1e-8 1.4e-8 1e-8 nan 0.4"] $inputs
} -returnCodes error -match glob -result "*not a number*"

test core-fields "a row short of a plate fails" -body {
    measure::core_figures [list "0 first 0 - 0 4e-9 1e-9 0.6"] $inputs
} -returnCodes error -match glob -result "*nine fields*"

test core-repeat "a repeated strobe fails" -body {
    set rows [core_rows 1.0 $nominal $nominal]
    measure::core_figures [linsert $rows 2 [lindex $rows 2]] $inputs
} -returnCodes error -match glob -result "*repeat*"

# Hold rows from the change of each case's differential in LSB
proc droop_rows {plus minus} {
    global lsb
    return [list "plus 0.886 0.114 [expr {0.886 + $plus * $lsb}] 0.114" \
                 "minus 0.114 0.886 [expr {0.114 + $minus * $lsb}] 0.886"]
}

test droop-volts-known "-0.2 LSB at plus and +0.2 LSB at minus read -0.2 LSB in volts" -body {
    format %.4f [expr {[measure::droop_volts [droop_rows -0.2 0.2]] / $lsb}]
} -result -0.2000

test droop-volts-odd "only the part that follows the input's sign counts" -body {
    format %.4f [expr {[measure::droop_volts [droop_rows -0.3 0.1]] / $lsb}]
} -result -0.2000

test droop-volts-sign "a growing differential reads positive" -body {
    format %.4f [expr {[measure::droop_volts [droop_rows 0.1 -0.1]] / $lsb}]
} -result 0.1000

test droop-volts-missing "a missing minus case fails" -body {
    measure::droop_volts [lrange [droop_rows -0.2 0.2] 0 0]
} -returnCodes error -match glob -result "*no hold row of case minus*"

test offset-line-known "turning at +2 mV and +1.1 mV gives -2 mV and -2 mV/V" -body {
    lmap value [measure::offset_line {{0.5 0.002} {0.05 0.0011}}] {format %.6f $value}
} -result {-0.002000 -0.002000}

test offset-line-order "the points read the same in either order" -body {
    lmap value [measure::offset_line {{0.05 0.0011} {0.5 0.002}}] {format %.6f $value}
} -result {-0.002000 -0.002000}

test offset-line-away "the offset is taken at 0.5 V from points elsewhere" -body {
    lmap value [measure::offset_line {{0.3 0.001} {0.1 0.003}}] {format %.6f $value}
} -result {0.001000 0.010000}

test offset-line-same "points at one common mode fail" -body {
    measure::offset_line {{0.5 0.002} {0.5 0.001}}
} -returnCodes error -match glob -result "*share their common mode*"

test offset-line-garbled "a failed search fails" -body {
    measure::offset_line {{0.5 failed} {0.05 0.001}}
} -returnCodes error -match glob -result "*not a number*"

# A full parameter dict of the ideal model
proc ideal_parameters {} {
    global nominal
    set values [dict create gain 1]
    foreach side {p n} {
        foreach size $nominal group {11 10 9 8 7 6 5 4 3 2 1 0} {
            dict set values weight_$side$group [expr {$size / 585.0}]
        }
    }
    return [dict merge $values {unsettled 0 droop 0 offset 0 offset_drift 0 noise 0 resolve 1e-9
        kick_gain 0 kick_imbalance 0 kick_first 0}]
}

test parameters-text "every name once, in the model's order, after the comments" -body {
    set lines [split [string trim [measure::parameter_text [ideal_parameters] {"a comment"}]] \n]
    list [llength $lines] [lindex $lines 0] [lindex $lines 1] [lindex $lines 2] [lindex $lines end]
} -result {35 {# a comment} {gain          1} {weight_p11    0.437606838} {kick_first    0}}

test parameters-missing "a missing parameter fails" -body {
    measure::parameter_text [dict remove [ideal_parameters] noise]
} -returnCodes error -match glob -result "*no value for parameter noise*"

test parameters-unknown "an unknown parameter fails" -body {
    measure::parameter_text [dict merge [ideal_parameters] {jitter 1e-12}]
} -returnCodes error -match glob -result "*no parameter jitter*"

test parameters-garbled "a value that is no number fails" -body {
    measure::parameter_text [dict merge [ideal_parameters] {droop nan}]
} -returnCodes error -match glob -result "*not a number*"

test difference-known "codes 2 apart on one input read 2" -body {
    measure::code_difference {{-0.1 447} {0.1 576} {0.3 705}} {{-0.1 447} {0.1 578} {0.3 704}}
} -result 2

test difference-order "the model's rows may come in any order, either sign of difference" -body {
    measure::code_difference {{-0.1 447} {0.1 576} {0.3 705}} {{0.3 708} {-0.1 446} {0.1 576}}
} -result 3

test difference-missing "an input the model did not convert fails" -body {
    measure::code_difference {{-0.1 447} {0.1 576}} {{-0.1 447} {0.2 576}}
} -returnCodes error -match glob -result "*appears 0 times*"

test difference-count "records of unequal length fail" -body {
    measure::code_difference {{-0.1 447} {0.1 576}} {{-0.1 447}}
} -returnCodes error -match glob -result "*hold 2 and 1 codes*"

test difference-garbled "a code that is no integer fails" -body {
    measure::code_difference {{-0.1 447}} {{-0.1 x}}
} -returnCodes error -match glob -result "*not 0 to 1023*"

test printed-known "figures are read by name" -body {
    measure::printed "note: x\nsndr_db = 60.20\ndnl_lsb = 0.428\n" {sndr_db dnl_lsb}
} -result {sndr_db 60.20 dnl_lsb 0.428}

test printed-missing "a figure not printed fails" -body {
    measure::printed "sndr_db = 60.20\n" {sndr_db tier_errors}
} -returnCodes error -match glob -result "*0 lines of tier_errors*"

test printed-repeat "a figure printed twice fails" -body {
    measure::printed "sndr_db = 60.20\nsndr_db = 58.00\n" {sndr_db}
} -returnCodes error -match glob -result "*2 lines of sndr_db*"

test printed-garbled "a figure that is no number fails" -body {
    measure::printed "sndr_db = nan\n" {sndr_db}
} -returnCodes error -match glob -result "*not a number*"

# -----------------------------------------------------------------------------
# Post script
# -----------------------------------------------------------------------------

set figures [file join [file dirname [info script]] .. .. scripts figures.tcl]

# A bench folder holding one file
proc bench_folder {name text} {
    set folder [makeDirectory bench]
    set handle [open [file join $folder $name] w]
    puts -nonewline $handle $text
    close $handle
    return $folder
}

test figures-noise "the post script prints the worse noise" -body {
    exec tclsh $figures noise [bench_folder noise.txt "# common bandwidth noise\n0.01 9e8 235.8\n0.1 9.5e8 239.0\n"]
} -result "noise_uv = 239.00"

test figures-offset "the post script prints the offset in mV" -body {
    set text "# strobe input decision ready\n"
    foreach row [search_rows -2.5e-3] {
        append text $row \n
    }
    exec tclsh $figures offset [bench_folder offset.txt $text]
} -match glob -result "offset_mv = -2.50*"

test figures-offset-count "an offset file short of its strobes fails" -body {
    exec tclsh $figures offset [bench_folder offset.txt "1 0 1 1\n2 -0.0125 0 1\n"]
} -returnCodes error -match glob -result "*holds 2 rows, not 14*"

test figures-count "a file short of its rows fails" -body {
    exec tclsh $figures noise [bench_folder noise.txt "0.01 9e8 235.8\n"]
} -returnCodes error -match glob -result "*holds 1 rows, not 2*"

test figures-missing "a missing file fails" -body {
    exec tclsh $figures droop [bench_folder noise.txt "0.01 9e8 235.8\n"]
} -returnCodes error -match glob -result "*cannot read*held.txt*"

test figures-kind "an unknown kind fails" -body {
    exec tclsh $figures noises [bench_folder noise.txt ""]
} -returnCodes error -match glob -result "*usage*"

# -----------------------------------------------------------------------------
# Model records
# -----------------------------------------------------------------------------

# A tone at a quarter of the rate has exact integer samples, so the Nyquist
# tone added of amplitude 4 leaves a known residue: 400^2/2 against 4^2.
proc quarter_rows {count amplitude spur} {
    set rows {}
    for {set n 0} {$n < $count} {incr n} {
        set tone [lindex {0 1 0 -1} [expr {$n % 4}]]
        lappend rows "0.0 [expr {512 + $amplitude * $tone + $spur * ($n % 2 ? -1 : 1)}]"
    }
    return $rows
}

# The ideal quantiser on a tone of the given amplitude in LSB
proc quantised_rows {count cycles amplitude} {
    set pi [expr {acos(-1.0)}]
    set rows {}
    for {set n 0} {$n < $count} {incr n} {
        set volts [expr {$amplitude * $::lsb * sin(2.0 * $pi * $cycles * $n / $count + 0.1)}]
        lappend rows "$volts [measure::ideal_code $volts]"
    }
    return $rows
}

test sndr-known "a Nyquist spur a hundredth of the tone reads 36.99 dB" -body {
    format %.2f [measure::sndr_db [quarter_rows 64 400 4] 16]
} -result 36.99

test sndr-spur-double "twice the spur reads 6.02 dB less" -body {
    format %.2f [measure::sndr_db [quarter_rows 64 400 8] 16]
} -result 30.97

test sndr-quantiser "the ideal quantiser at -1 dBFS reads 60.96 dB within 0.2 dB" -body {
    set sndr [measure::sndr_db [quantised_rows 4096 1997 [expr {512 * pow(10, -1 / 20.0)}]] 1997]
    expr {abs($sndr - 60.96) <= 0.2 ? "near" : $sndr}
} -result near

test sndr-quantiser-half "the ideal quantiser at -7 dBFS reads 6 dB less" -body {
    set sndr [measure::sndr_db [quantised_rows 4096 1997 [expr {256 * pow(10, -1 / 20.0)}]] 1997]
    expr {abs($sndr - 54.94) <= 0.3 ? "near" : $sndr}
} -result near

test sndr-cycles "the wrong cycle count finds no tone" -body {
    measure::sndr_db [quantised_rows 4096 1997 400] 1996
} -returnCodes error -match glob -result "*no tone at 1996 cycles*"

test sndr-flat "a record of one code fails" -body {
    measure::sndr_db [lrepeat 64 "0.0 512"] 5
} -returnCodes error -match glob -result "*no tone*"

test sndr-cycles-range "cycles at half the record fail" -body {
    measure::sndr_db [quarter_rows 64 400 4] 32
} -returnCodes error -match glob -result "*cycles must be*"

test sndr-cycles-word "cycles that are not a number fail" -body {
    measure::sndr_db [quarter_rows 64 400 4] sixteen
} -returnCodes error -match glob -result "*cycles must be*"

test sndr-short "a record of 8 codes fails" -body {
    measure::sndr_db [quarter_rows 8 400 4] 2
} -returnCodes error -match glob -result "*16 codes or more*"

test sndr-garbled "a code that is not a code fails" -body {
    measure::sndr_db [lreplace [quarter_rows 64 400 4] 3 3 "0.0 5x2"] 16
} -returnCodes error -match glob -result "*not 0 to 1023*"

test sndr-range "a code past 1023 fails" -body {
    measure::sndr_db [lreplace [quarter_rows 64 400 4] 3 3 "0.0 1024"] 16
} -returnCodes error -match glob -result "*not 0 to 1023*"

test sndr-fields "a row without its input fails" -body {
    measure::sndr_db [lreplace [quarter_rows 64 400 4] 3 3 "512"] 16
} -returnCodes error -match glob -result "*needs input and code*"

test sndr-empty "an empty record fails" -body {
    measure::read_rows [makeFile "" empty_tone.txt]
} -cleanup {
    removeFile empty_tone.txt
} -returnCodes error -match glob -result "*holds no rows*"

# A ramp with hits conversions a code and some codes changed
proc ramp_rows {hits changes} {
    set counts [lrepeat 1024 $hits]
    foreach {code count} $changes {
        lset counts $code $count
    }
    set rows {}
    for {set code 0} {$code < 1024} {incr code} {
        for {set k 0} {$k < [lindex $counts $code]} {incr k} {
            lappend rows "[expr {($code - 512 + 0.5) * $::lsb}] $code"
        }
    }
    return $rows
}

test dnl-ideal "an even ramp reads no DNL" -body {
    dict get [measure::dnl [ramp_rows 8 {}]] worst
} -result 0.0

test dnl-known "twelve hits among eights read +0.499 at their code" -body {
    set result [measure::dnl [ramp_rows 8 {300 12}]]
    list [format %.3f [dict get $result dnl]] [dict get $result code]
} -result {0.499 300}

test dnl-missing-code "a missing code reads -1" -body {
    set result [measure::dnl [ramp_rows 8 {500 0}]]
    list [format %.3f [dict get $result worst]] [format %.3f [dict get $result dnl]] [dict get $result code]
} -result {1.000 -1.000 500}

test dnl-worst-low "the larger magnitude wins when it is the lower code" -body {
    set result [measure::dnl [ramp_rows 8 {300 2 700 12}]]
    list [format %.3f [dict get $result dnl]] [dict get $result code]
} -result {-0.750 300}

test dnl-worst-high "the larger magnitude wins when it is the higher code" -body {
    set result [measure::dnl [ramp_rows 8 {300 12 700 2}]]
    list [format %.3f [dict get $result dnl]] [dict get $result code]
} -result {-0.750 700}

test dnl-ends "the end codes are not judged" -body {
    dict get [measure::dnl [ramp_rows 8 {0 40 1023 1}]] worst
} -result 0.0

test dnl-short-ramp "a ramp that misses code 1023 fails" -body {
    measure::dnl [ramp_rows 8 {1023 0}]
} -returnCodes error -match glob -result "*both end codes*"

test dnl-sparse "two hits a code fail" -body {
    measure::dnl [ramp_rows 2 {}]
} -returnCodes error -match glob -result "*fewer than 4*"

test dnl-garbled "a garbled code fails" -body {
    measure::dnl [lreplace [ramp_rows 8 {}] 9 9 "0.1 failed"]
} -returnCodes error -match glob -result "*not 0 to 1023*"

test dnl-garbled-input "a garbled input fails" -body {
    measure::dnl [lreplace [ramp_rows 8 {}] 9 9 "nan 1"]
} -returnCodes error -match glob -result "*not a number*"

# -----------------------------------------------------------------------------
# Kick
# -----------------------------------------------------------------------------

# Sides of the kick bench's four conversions with ideal weights, 1 for P
set kick_inputs [dict create 0 0.0010256 1 -0.0010256 2 0.330769 3 -0.330769]
set kick_sides [dict create \
    0 {1 0 0 0 1 0 0 0 1 0 0 0} \
    1 {0 1 1 1 0 1 1 1 0 1 1 1} \
    2 {1 0 1 1 0 0 0 0 1 0 0 1} \
    3 {0 1 0 0 1 1 1 1 0 1 1 0}]

# Rows of the last six steps whose window moves by known terms, the plates
# before each strobe at a difference that alternates about a few mV
proc kick_rows {gain imbalance first} {
    global kick_inputs kick_sides
    set sizes {256 128 64 64 32 16 8 8 4 2 1 1}
    set rows {}
    dict for {conversion volts} $kick_inputs {
        set taken [dict get $kick_sides $conversion]
        set sign [expr {$volts > 0 ? 1 : -1}]
        foreach step {7 8 9 10 11 12} {
            set units 0
            foreach size [lrange $sizes 0 [expr {$step - 1}]] p [lrange $taken 0 [expr {$step - 1}]] {
                incr units [expr {$p ? $size : -$size}]
            }
            set difference [expr {(($step + $conversion) % 3 - 1) * 0.004 + 0.0003 * $step}]
            set top_p [expr {0.02 + $difference / 2}]
            set top_n [expr {0.02 - $difference / 2}]
            set window [expr {$difference + $gain * $difference + $imbalance * $units + $first * $sign}]
            set side [expr {[lindex $taken [expr {$step - 1}]] ? "p" : "n"}]
            lappend rows "$conversion settled $step $side $top_p $top_n $window"
        }
    }
    return $rows
}

proc kick_terms {rows} {
    global kick_inputs kick_sides
    set terms [measure::kick $rows $kick_inputs $kick_sides]
    return [list [format %.4f [expr {[dict get $terms gain] * 100}]] \
        [format %.3f [expr {[dict get $terms imbalance] * 1e6}]] \
        [format %.2f [expr {[dict get $terms first] * 1e6}]]]
}

test kick-known "-4 %, -4.4 uV a unit and 20 uV read back" -body {
    kick_terms [kick_rows -0.04 -4.4e-6 20e-6]
} -result {-4.0000 -4.400 20.00}

test kick-sign "a first term against the first decision reads negative" -body {
    kick_terms [kick_rows -0.04 -4.4e-6 -20e-6]
} -result {-4.0000 -4.400 -20.00}

test kick-imbalance-sign "an imbalance term of the other sign reads so" -body {
    kick_terms [kick_rows 0.0 2.2e-6 0.0]
} -result {0.0000 2.200 0.00}

test kick-order "the rows read the same in reverse order" -body {
    kick_terms [lreverse [kick_rows -0.04 -4.4e-6 20e-6]]
} -result {-4.0000 -4.400 20.00}

test kick-one-sign "rows of one first decision alone fail" -body {
    kick_terms [lrange [kick_rows -0.04 -4.4e-6 20e-6] 0 5]
} -returnCodes error -match glob -result "*both signs*"

test kick-side "a row whose side is not its conversion's fails" -body {
    set rows [kick_rows -0.04 -4.4e-6 20e-6]
    set row [lindex $rows 0]
    set other [expr {[lindex $row 3] eq "p" ? "n" : "p"}]
    kick_terms [lreplace $rows 0 0 [lreplace $row 3 3 $other]]
} -returnCodes error -match glob -result "*against its conversion*"

test kick-fields "a row short of its window fails" -body {
    set rows [kick_rows -0.04 -4.4e-6 20e-6]
    kick_terms [lreplace $rows 0 0 [lrange [lindex $rows 0] 0 5]]
} -returnCodes error -match glob -result "*seven fields*"

test kick-garbled "a failed measure fails" -body {
    set rows [kick_rows -0.04 -4.4e-6 20e-6]
    kick_terms [lreplace $rows 3 3 [lreplace [lindex $rows 3] 6 6 failed]]
} -returnCodes error -match glob -result "*not a number*"

test kick-unknown "a row of a conversion without input fails" -body {
    set rows [kick_rows -0.04 -4.4e-6 20e-6]
    kick_terms [lreplace $rows 0 0 [lreplace [lindex $rows 0] 0 0 7]]
} -returnCodes error -match glob -result "*has no input*"

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
