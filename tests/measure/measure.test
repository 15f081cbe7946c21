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

test wakeup-known "delays in ns and code distances come out as given" -body {
    lassign [measure::wakeup {{a 20e-9 245e-9 963 962}}] time error
    list [format %.1f $time] $error
} -result {225.0 1}

test wakeup-worst "the worst case wins in either order and sign" -body {
    set early {a 20e-9 230e-9 60 63}
    set late  {b 30e-9 270e-9 963 962}
    lassign [measure::wakeup [list $early $late]] first_time first_error
    lassign [measure::wakeup [list $late $early]] second_time second_error
    list [format %.1f $first_time] $first_error [format %.1f $second_time] $second_error
} -result {240.0 3 240.0 3}

test wakeup-order "a first code before its enable fails" -body {
    measure::wakeup {{a 245e-9 20e-9 963 963}}
} -returnCodes error -match glob -result "*before its enable*"

test wakeup-garbled "a failed measure in a row fails" -body {
    measure::wakeup {{a 20e-9 failed 963 963}}
} -returnCodes error -match glob -result "*not a number*"

test wakeup-fields "a short row fails" -body {
    measure::wakeup {{a 20e-9 245e-9 963}}
} -returnCodes error -match glob -result "*five fields*"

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

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
