# =============================================================================
# offset_seeds.test  Tests of the offset sigma's interval, reading and verdict
# =============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root scripts offset_seeds.tcl]

proc rounded {values} {
    lmap value $values {format %.4f $value}
}

# -----------------------------------------------------------------------------
# Interval
# -----------------------------------------------------------------------------

# Exact chi-square bounds: sqrt(199 / 239.96) and sqrt(199 / 161.83) for 200
# samples, sqrt(29 / 45.72) and sqrt(29 / 16.05) for 30.
test interval-200 "200 samples, known bounds" -body {
    rounded [offset_seeds::interval 1.0 200]
} -result {0.9107 1.1089}

test interval-30 "30 samples, known bounds within 0.1%" -body {
    lassign [offset_seeds::interval 4.0 30] low high
    list [expr {abs($low / 4.0 - 0.7964) < 0.001}] [expr {abs($high / 4.0 - 1.3443) < 0.001}]
} -result {1 1}

test interval-scales "the bounds scale with the sigma" -body {
    lassign [offset_seeds::interval 2.0 200] low high
    rounded [list $low $high]
} -result {1.8213 2.2179}

test interval-order "the lower bound is below the sigma and the upper above" -body {
    lassign [offset_seeds::interval 4.3 200] low high
    expr {$low < 4.3 && 4.3 < $high}
} -result 1

test interval-few "too few samples fail" -body {
    offset_seeds::interval 4.0 5
} -returnCodes error -match glob -result "*too few*"

test interval-garbled "a garbled sigma fails" -body {
    offset_seeds::interval 4.0mV 200
} -returnCodes error -match glob -result "*not a non-negative number*"

# -----------------------------------------------------------------------------
# Reading signoff's values
# -----------------------------------------------------------------------------

set values [join {
    row,where,value,unit,netlist
    {offset,"ff_hot, sigma of 200 samples",4.3412,mV,schematic}
    {offset_corners,"ff_hot, sigma of 200 samples",4.9,mV,schematic}
} \n]

test read-known "the offset row's corner, sigma and count" -body {
    offset_seeds::sigma_of $values offset
} -result {ff_hot 4.3412 200}

test read-other-row "the other row is not taken for it" -body {
    lindex [offset_seeds::sigma_of $values offset_corners] 1
} -result 4.9

test read-missing "a missing row fails" -body {
    offset_seeds::sigma_of "row,where,value,unit,netlist\n" offset
} -returnCodes error -match glob -result "*no line for the row offset*"

test read-garbled "a line without a sigma fails" -body {
    offset_seeds::sigma_of {offset,"ff_hot, worst sample",4.3,mV,schematic} offset
} -returnCodes error -match glob -result "*unreadable line*"

test read-garbled-value "a value that is no number fails" -body {
    offset_seeds::sigma_of {offset,"tt, sigma of 200 samples",failed,mV,schematic} offset
} -returnCodes error -match glob -result "*not a number*"

# -----------------------------------------------------------------------------
# Verdict
# -----------------------------------------------------------------------------

test verdict-met "a sigma below the limit is met" -body {
    lindex [offset_seeds::verdict offset tt 0 4.21 330] 1
} -result 1

test verdict-missed "a sigma above the limit is missed" -body {
    lindex [offset_seeds::verdict offset ss_cold 0 5.51 330] 1
} -result 0

test verdict-line "the line gives the bench, corner, sigma and interval" -body {
    lindex [offset_seeds::verdict offset_extracted ff_hot 0 5.51 330] 0
} -match glob -result "offset_extracted ff_hot   seed 0  330 samples  sigma 5.510 mV  95% interval 5.*  missed"

test verdict-garbled "a garbled sigma fails" -body {
    offset_seeds::verdict offset tt 0 5.1mV 330
} -returnCodes error -match glob -result "*not a non-negative number*"

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
