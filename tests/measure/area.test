# =============================================================================
# area.test  Tests of the block area estimate
# =============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root scripts area.tcl]

proc estimate_text {text} {
    set file [makeFile $text area_case.spice]
    set result [area::estimate [list $file]]
    removeFile area_case.spice
    return $result
}

proc rounded {row} {
    lmap value $row {expr {[string is double $value] ? round($value * 100) / 100.0 : $value}}
}

# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

# NMOS fingers (1 + 1) x (w / 2 + 0.6), two fingers, doubled for routing:
# 12.8 um2 at 2 um and 20.8 um2 at 4 um. MIM 11.2 x 11.2, rppd 0.9 x 11.
test known-1 "known netlist, overridden parameter and every kind of device" -body {
    rounded [lindex [area::estimate [list [file join $root tests cases area_known.spice]]] 0]
} -result {area_known 168.94 33.6 125.44 9.9}

test known-2 "leaf alone takes its default width" -body {
    rounded [lindex [estimate_text ".subckt leaf a b width=2u\nxm a b b b sg13_lv_pmos w={width} l=1u ng=2\n.ends leaf\n"] 0]
} -result {leaf 12.8 12.8 0.0 0.0}

test known-3 "continuation line carries the parameters" -body {
    rounded [lindex [estimate_text ".subckt leaf a b\nxm a b b b sg13_lv_nmos\n+ w=4u l=1u ng=1\n.ends leaf\n"] 0]
} -result {leaf 18.4 18.4 0.0 0.0}

# -----------------------------------------------------------------------------
# Broken input
# -----------------------------------------------------------------------------

test broken-1 "missing file fails" -body {
    area::estimate [list [file join [temporaryDirectory] no_such.spice]]
} -returnCodes error -match glob -result {*no_such.spice*}

test broken-2 "garbled width fails" -body {
    estimate_text ".subckt leaf a b\nxm a b b b sg13_lv_nmos w=wide l=1u\n.ends leaf\n"
} -returnCodes error -result {not a number: 'wide'}

test broken-3 "parameter without a value fails" -body {
    estimate_text ".subckt leaf a b\nxm a b b b sg13_lv_nmos w={width} l=1u\n.ends leaf\n"
} -returnCodes error -result {parameter width has no value}

test broken-4 "unknown device fails" -body {
    estimate_text ".subckt leaf a b\nxm a b b b nokit_nmos w=1u l=1u\n.ends leaf\n"
} -returnCodes error -match glob -result {*uses nokit_nmos, which no file defines}

test broken-5 "file without a subcircuit fails" -body {
    estimate_text "* nothing here\n"
} -returnCodes error -match glob -result {*defines no subcircuit}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
