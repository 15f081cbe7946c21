# =============================================================================
# flow.test  Known answers for the flow figures
# =============================================================================

package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root scripts flow_figures.tcl]

proc case_text {name} {
    return [flowfig::read_text [file join $::root tests cases $name]]
}

# -----------------------------------------------------------------------------
# Slack
# -----------------------------------------------------------------------------

test slacks-known "both slacks read with their signs" -body {
    flowfig::slacks "OpenROAD banner\nsetup_slack 0.25\nhold_slack -0.125\n"
} -result {setup 0.25 hold -0.125}

test slacks-order "hold may come first" -body {
    flowfig::slacks "hold_slack 0.5\nsetup_slack 2e-2"
} -result {hold 0.5 setup 2e-2}

test slacks-missing "a missing hold slack fails" -body {
    flowfig::slacks "setup_slack 0.25\n"
} -returnCodes error -result "no hold slack in the timing report"

test slacks-twice "a slack printed twice fails" -body {
    flowfig::slacks "setup_slack 0.25\nhold_slack 0.1\nsetup_slack 0.3\n"
} -returnCodes error -result "setup slack printed twice"

test slacks-garbled "a word where a slack belongs fails" -body {
    flowfig::slacks "setup_slack INF?\nhold_slack 0.1\n"
} -returnCodes error -match glob -result "*not a number*"

test slacks-infinite "an untimed design fails" -body {
    flowfig::slacks "setup_slack 1e+30\nhold_slack 0.1\n"
} -returnCodes error -match glob -result "*no path was timed*"

test worst-first "the least slack wins when its corner is listed first" -body {
    flowfig::worst_slacks {slow {setup 0.1 hold 0.3} fast {setup 0.5 hold 0.05}}
} -result {setup 0.1 hold 0.05}

test worst-last "the least slack wins when its corner is listed last" -body {
    flowfig::worst_slacks {fast {setup 0.5 hold 0.05} slow {setup 0.1 hold 0.3}}
} -result {setup 0.1 hold 0.05}

test worst-negative "a negative slack beats a smaller magnitude" -body {
    flowfig::worst_slacks {slow {setup -0.03 hold 0.2} fast {setup 0.01 hold -0.2}}
} -result {setup -0.03 hold -0.2}

test worst-empty "no corner fails" -body {
    flowfig::worst_slacks {}
} -returnCodes error -result "no corner was timed"

# -----------------------------------------------------------------------------
# Violations
# -----------------------------------------------------------------------------

test route-known "three violations of the router" -body {
    flowfig::route_violations [case_text flow_route_drc.rpt]
} -result 3

test route-clean "an empty router report has none" -body {
    flowfig::route_violations ""
} -result 0

test route-missing "a missing router report fails" -body {
    flowfig::read_text /nonexistent/5_route_drc.rpt
} -returnCodes error -match glob -result "cannot read*"

test antenna-last "the last antenna count is the final one" -body {
    list [flowfig::antenna_violations "Found 4 net violations.\nFound 0 net violations.\n"] \
         [flowfig::antenna_violations "Found 0 net violations.\nFound 2 net violations.\n"]
} -result {0 2}

test antenna-missing "a log with no antenna count fails" -body {
    flowfig::antenna_violations "detailed_route done\n"
} -returnCodes error -match glob -result "*no count of antenna*"

test layout-known "two local items count, the density item is named apart" -body {
    flowfig::layout_violations [case_text flow_rules.lyrdb]
} -result {local 2 density M1.j/k}

test layout-truncated "a report cut short fails" -body {
    set text [case_text flow_rules.lyrdb]
    flowfig::layout_violations [string range $text 0 [expr {[string length $text] / 2}]]
} -returnCodes error -match glob -result "*not a whole report database*"

test layout-unnamed "an item without a rule fails" -body {
    set text [case_text flow_rules.lyrdb]
    flowfig::layout_violations [string map {"<category>'Gat.a'</category>" ""} $text]
} -returnCodes error -match glob -result "*names no rule*"

# -----------------------------------------------------------------------------
# Size
# -----------------------------------------------------------------------------

test size-known "cells and area from the final metrics" -body {
    flowfig::size [case_text flow_metrics.json]
} -result {cells 403 area_um2 6742.31}

test size-missing "metrics without the area fail" -body {
    flowfig::size [string map {finish__design__instance__area__stdcell other} [case_text flow_metrics.json]]
} -returnCodes error -match glob -result "*lack finish__design__instance__area__stdcell*"

test size-garbled "a word for the cell count fails" -body {
    flowfig::size [string map {": 403" ": \"many\""} [case_text flow_metrics.json]]
} -returnCodes error -match glob -result "*not a number*"

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
