# =============================================================================
# logic_bench.test  Known answers for the logic bench figures
# =============================================================================

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. .. scripts logic_bench.tcl]

set logic "core model\nfailures = 2\n100 passed, 2 failed\n"
set reset "unknown_outputs = 1\n50 passed, 3 failed\n"

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

test figures-known "failures add both benches, unknown outputs from the reset test" -body {
    logicbench::figures $logic $reset
} -result {failures 5 unknown_outputs 1}

test figures-clean "clean benches give zeros" -body {
    logicbench::figures "failures = 0\n9 passed, 0 failed" "unknown_outputs = 0\n7 passed, 0 failed"
} -result {failures 0 unknown_outputs 0}

test figures-disagree "failures unlike the closing line fail" -body {
    logicbench::figures "failures = 1\n100 passed, 2 failed\n" $reset
} -returnCodes error -match glob -result "*core bench printed failures = 1 but closed on 2 failed*"

test figures-unknown-excess "more unknown outputs than failed checks fail" -body {
    logicbench::figures $logic "unknown_outputs = 4\n50 passed, 3 failed\n"
} -returnCodes error -match glob -result "*4 unknown outputs but only 3 failed*"

test figure-missing "a bench that never printed its figure fails" -body {
    logicbench::figures "100 passed, 0 failed\n" $reset
} -returnCodes error -result "no failures printed"

test figure-twice "a figure printed twice fails" -body {
    logicbench::figure "failures = 0\nfailures = 0\n" failures
} -returnCodes error -result "failures printed 2 times"

test figure-garbled "a word for the count fails" -body {
    logicbench::figure "failures = x\n" failures
} -returnCodes error -match glob -result "*not a whole number*"

test figure-negative "a negative count fails" -body {
    logicbench::figure "failures = -1\n" failures
} -returnCodes error -match glob -result "*not a whole number*"

test closing-missing "a bench cut short has no closing line" -body {
    logicbench::figures "failures = 0\n" $reset
} -returnCodes error -match glob -result "*no single closing line*"

test closing-none-ran "no passed check means none ran" -body {
    logicbench::closing "0 passed, 0 failed\n"
} -returnCodes error -match glob -result "*none ran*"

# -----------------------------------------------------------------------------
# Runner
# -----------------------------------------------------------------------------

test runner-core "an unknown core fails" -body {
    exec tclsh [file join [file dirname [info script]] .. .. scripts logic_bench.tcl] --core nocore
} -returnCodes error -match glob -result "*neither model nor harness*"

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
