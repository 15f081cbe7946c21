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
    lassign [blocks::schedule 1.2 {0.551282 -0.551282}] sources strobes stop
    list [llength $strobes] [llength [lsearch -all -index 1 $strobes first]] \
        [llength [lsearch -all -index 1 $strobes settled]]
} -result {50 2 24}

test schedule-sources "two inputs, sample, clock and 24 controls" -body {
    lassign [blocks::schedule 1.2 {0.551282 -0.551282}] sources strobes stop
    llength $sources
} -result 28

test complement-levels "each level of a driven line is taken from vdd" -body {
    blocks::complement 1.2 {1e-9 1.2 2e-9 0}
} -result {1e-9 0.0 2e-9 1.2}

test complement-sources "the sample source, low while the line tracks, starts and ends high" -body {
    lassign [blocks::schedule 1.2 {0.551282 -0.551282}] sources strobes stop
    set vsample [lsearch -inline $sources {vsample *}]
    set first [lindex [regexp -inline {pwl\(0 (\S+)} $vsample] 1]
    set last [lindex [regexp -inline {(\S+)\)$} $vsample] 1]
    list $first $last
} -result {1.200000 1.200000}

test schedule-stop "the run stops a cycle after two conversions of 27 cycles" -body {
    lassign [blocks::schedule 1.2 {0.551282 -0.551282}] sources strobes stop
    format %.2f [expr {$stop * 1e9}]
} -result 461.33

# Each pair that gives a group its weights switches that group on P in one
# conversion and on N in the other, and the pairs of 10, 9 and 8 leave a
# residue of 12.5 LSB before the decision that switches the group.
test weight-sources-sides "each weight pair switches its group on both sides" -body {
    set inputs [blocks::numbered $blocks::inputs]
    lmap {group pair} $blocks::weight_sources {
        lassign $pair first second
        set index [expr {11 - $group}]
        expr {[lindex [blocks::sides [dict get $inputs $first]] $index]
              != [lindex [blocks::sides [dict get $inputs $second]] $index]}
    }
} -result [lrepeat 12 1]

test weight-sources-residue "the pairs of groups 10, 9 and 8 sit 12.5 LSB from their transitions" -body {
    set inputs [blocks::numbered $blocks::inputs]
    lmap {group before} {10 {256} 9 {256 -128} 8 {256 -128 -64}} {
        set residues {}
        foreach conversion [dict get $blocks::weight_sources $group] {
            set residue [expr {[dict get $inputs $conversion] * 585.0}]
            foreach step $before {
                set residue [expr {$residue - $step}]
            }
            lappend residues [format %.1f $residue]
        }
        set residues
    }
} -result {{12.5 -12.5} {12.5 -12.5} {12.5 -12.5}}

test environment-missing "the bench needs the variables of signoff" -setup {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] { unset ::env($name) }
} -body {
    blocks::environment
} -cleanup {
    array set ::env $saved
} -returnCodes error -match glob -result {SIGNOFF_DIR is not set*}

# -----------------------------------------------------------------------------
# Time-step control of the whole-macro decks
# -----------------------------------------------------------------------------

set fixture ".option rshunt=1e12\n.option xtrtol=32\n.csparam time_step = 50p\n"

test step-fixture "a deck on the fixture's control passes" -body {
    blocks::step_control "$fixture.control\ntran \$&time_step 1.16u\n.endc\n"
} -result 1

test step-own "a deck with a step of its own fails" -body {
    blocks::step_control "$fixture.control\ntran 50p 1.16u\n.endc\n"
} -returnCodes error -match glob -result {*takes its own step: 'tran 50p 1.16u'}

test step-xtrtol "a deck with xtrtol fails" -body {
    blocks::step_control "$fixture.control\nset xtrtol=70\ntran \$&time_step 1u\n.endc\n"
} -returnCodes error -match glob -result {*own truncation tolerance*}

test step-second-xtrtol "a second xtrtol fails" -body {
    blocks::step_control "$fixture.option xtrtol=70\n.control\ntran \$&time_step 1u\n.endc\n"
} -returnCodes error -result {the deck sets xtrtol on 2 lines and time_step on 1, not one each}

test step-trtol "a deck with trtol of its own fails" -body {
    blocks::step_control "$fixture.option trtol=7\n.control\ntran \$&time_step 1u\n.endc\n"
} -returnCodes error -result {the deck sets its own truncation tolerance: '.option trtol=7'}

test step-no-fixture "a deck without the fixture's control fails" -body {
    blocks::step_control ".control\ntran 50p 1u\n.endc\n"
} -returnCodes error -result {the deck sets xtrtol on 0 lines and time_step on 0, not one each}

test step-no-transient "a deck without a transient fails" -body {
    blocks::step_control "$fixture.control\n.endc\n"
} -returnCodes error -result {the deck runs no transient}

# Every whole-macro deck of the project, its includes written out
test step-decks "every whole-macro deck takes the fixture's control" -body {
    set counts {}
    foreach name {conversion boundary power wakeup sleep operating_point midscale} {
        set text [join [blocks::expand [file join $root benches $name.sp] {}] \n]
        lappend counts $name [blocks::step_control $text]
    }
    set counts
} -result {conversion 1 boundary 1 power 1 wakeup 1 sleep 1 operating_point 1 midscale 1}

test step-decks-all "no other deck includes the fixture" -body {
    set found {}
    foreach path [lsort [glob -directory [file join $root benches] *.sp]] {
        if {[string first macro_fixture.spice [blocks::read_file $path]] >= 0} {
            lappend found [file rootname [file tail $path]]
        }
    }
    set found
} -result {boundary conversion midscale operating_point power sleep wakeup}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
