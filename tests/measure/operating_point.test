# =============================================================================
# operating_point.test  Tests of the operating point outcome and count
# =============================================================================

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. .. scripts measure.tcl]

# -----------------------------------------------------------------------------
# Logs
# -----------------------------------------------------------------------------

# Lines as ngspice 45 writes them, around the bench's own mark
set mark "operating point run ended"
set head "Circuit: * run at tt, 1.2 v, 27 c\nUsing SPARSE 1.3 as Direct Linear Solver\n"
set tail "supply_end          =  1.200000e+00\n$mark\n"

proc log {lines} {
    return "$::head[join $lines \n]\n$::tail"
}

set direct   [log {}]
set stepped  [log {"Note: Starting dynamic gmin stepping" "Note: Dynamic gmin stepping completed"}]
set sources  [log {"Warning: True gmin stepping failed" "Note: Starting source stepping"}]
set fallback [log {"Warning: source stepping failed" "Note: Transient op started"}]
set failed   "${head}Note: Transient op started\nError: Transient op failed, timestep too small\nError: The operating point could not be simulated successfully.\n"

# -----------------------------------------------------------------------------
# Outcome of one run
# -----------------------------------------------------------------------------

test outcome-direct "no stepping note reads direct" -body {
    measure::operating_point $direct $mark
} -result direct

test outcome-gmin "gmin stepping reads stepped" -body {
    measure::operating_point $stepped $mark
} -result stepped

test outcome-source "source stepping reads stepped" -body {
    measure::operating_point $sources $mark
} -result stepped

test outcome-transient "the transient fallback reads transient" -body {
    measure::operating_point $fallback $mark
} -result transient

test outcome-failed "a failed transient fallback reads failed" -body {
    measure::operating_point $failed $mark
} -result failed

test outcome-later-step "a time step too small later in the run reads failed" -body {
    measure::operating_point "$direct\ndoAnalyses: TRAN:  Timestep too small; time = 1.2e-09\n" $mark
} -result failed

test outcome-no-mark "a log cut short before the mark fails" -body {
    measure::operating_point $head $mark
} -returnCodes error -match glob -result "*neither*"

test outcome-empty "an empty log fails" -body {
    measure::operating_point "" $mark
} -returnCodes error -match glob -result "*neither*"

# -----------------------------------------------------------------------------
# Count
# -----------------------------------------------------------------------------

test count-direct "direct points count nothing" -body {
    measure::failed_points {direct direct direct}
} -result 0

test count-each "each other outcome counts once" -body {
    measure::failed_points {direct stepped transient failed direct}
} -result 3

test count-none "no runs fail" -body {
    measure::failed_points {}
} -returnCodes error -match glob -result "*no operating point runs*"

test count-garbled "an unknown outcome fails" -body {
    measure::failed_points {direct converged}
} -returnCodes error -match glob -result "*unknown*"

# -----------------------------------------------------------------------------
# Supply at the end
# -----------------------------------------------------------------------------

test supply-up "a supply at vdd is read" -body {
    measure::supply_end $direct 1.2
} -result 1.200000e+00

test supply-low "a supply still ramping fails" -body {
    measure::supply_end "supply_end = 6.0e-01\n" 1.2
} -returnCodes error -match glob -result "*not at 1.2 V*"

test supply-missing "a log without supply_end fails" -body {
    measure::supply_end $head 1.2
} -returnCodes error -match glob -result "*no supply_end*"

test supply-garbled "a failed measure fails" -body {
    measure::supply_end "supply_end = failed\n" 1.2
} -returnCodes error -match glob -result "*not a number*"

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
