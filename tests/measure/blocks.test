# =============================================================================
# blocks.test  Tests of the model bench's replayed conversions
# =============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root scripts blocks.tcl]

# -----------------------------------------------------------------------------
# Sides of an ideal conversion
# -----------------------------------------------------------------------------

# 0.551282 V is 322.5 LSB. The residue runs 322.5, 66.5, -61.5, 2.5, -61.5,
# -29.5, -13.5, -5.5, 2.5, -1.5, 0.5, -0.5, and each positive one takes P.
test sides-known "a known input takes the P groups of its residue" -body {
    blocks::sides 0.551282
} -result {1 1 0 1 0 0 0 0 1 0 1 0}

test sides-mirror "the opposite input takes the opposite sides" -body {
    set plus [blocks::sides 0.551282]
    set minus [blocks::sides -0.551282]
    lmap p $plus m $minus {expr {$p + $m}}
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

test sides-small "an input below half an LSB starts on the P side then turns" -body {
    lrange [blocks::sides 0.0005] 0 1
} -result {1 0}

# -----------------------------------------------------------------------------
# Schedule
# -----------------------------------------------------------------------------

test schedule-strobes "each conversion has a first strobe and two a group" -body {
    lassign [blocks::schedule 1.2] sources strobes stop
    list [llength $strobes] [llength [lsearch -all -index 1 $strobes first]] \
        [llength [lsearch -all -index 1 $strobes settled]]
} -result {50 2 24}

test schedule-sources "two inputs, sample, clock and 24 controls" -body {
    lassign [blocks::schedule 1.2] sources strobes stop
    llength $sources
} -result 28

test schedule-stop "the run stops a cycle after two conversions of 27 cycles" -body {
    lassign [blocks::schedule 1.2] sources strobes stop
    format %.2f [expr {$stop * 1e9}]
} -result 461.33

test environment-missing "the bench needs the variables of signoff" -setup {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] { unset ::env($name) }
} -body {
    blocks::environment
} -cleanup {
    array set ::env $saved
} -returnCodes error -match glob -result {SIGNOFF_DIR is not set*}

cleanupTests
