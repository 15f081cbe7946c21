# =============================================================================
# substrate.test  Tests of the floating substrate check
# =============================================================================

package require tcltest
namespace import ::tcltest::*

set root   [file normalize [file join [file dirname [info script]] .. ..]]
set script [file join $root scripts substrate_check.tcl]
set cases  [file join $root tests cases]
source $script

proc case {name} {
    return [file join $::cases $name]
}

proc floating_text {text} {
    set file [makeFile $text substrate_case.spice]
    set result [substrate::floating $file]
    removeFile substrate_case.spice
    return $result
}

# Exit code and output of the command
proc run {args} {
    set code [catch {exec [info nameofexecutable] $::script {*}$args 2>@1} output]
    return [list $code [regsub {\nchild process exited abnormally$} $output ""]]
}

# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

test tied-1 "substrate on vssa has no floating node" -body {
    substrate::floating [case substrate_tied.spice]
} -result {}

test untied-1 "untied_substrate is found once" -body {
    substrate::floating [case substrate_untied.spice]
} -result {{unit_row untied_substrate}}

test untied-2 "untied_substrate fails even as a port" -body {
    floating_text ".subckt leaf a untied_substrate\nC0 a untied_substrate 1f\n.ends leaf\n"
} -result {{leaf untied_substrate}}

test magic-name-1 "Magic's substrate name fails off the ports" -body {
    floating_text ".subckt leaf a vssa\nC0 a VSUBS 1f\nC1 a vssa 1f\n.ends leaf\n"
} -result {{leaf VSUBS}}

test magic-name-2 "a port named sub is tied" -body {
    floating_text ".subckt leaf a sub\nC0 a sub 1f\n.ends leaf\n"
} -result {}

test model-name "a subcircuit named sub is no node" -body {
    floating_text ".subckt leaf a b\nX0 a b sub\n.ends leaf\n"
} -result {}

test cells-apart "each subcircuit has its own ports" -body {
    floating_text ".subckt one a sub\nC0 a sub 1f\n.ends one\n.subckt two a b\nC0 a sub 1f\n.ends two\n"
} -result {{two sub}}

# -----------------------------------------------------------------------------
# Broken input
# -----------------------------------------------------------------------------

test broken-1 "missing file fails" -body {
    substrate::floating [case substrate_none.spice]
} -returnCodes error -match glob -result {*substrate_none.spice: cannot read*}

test broken-2 "garbled file fails" -body {
    substrate::floating [case substrate_garbled.spice]
} -returnCodes error -match glob -result {*substrate_garbled.spice: element Cw0 has fewer than 2 nodes}

test broken-3 "empty file fails" -body {
    floating_text ""
} -returnCodes error -match glob -result {*defines no subcircuit}

test broken-4 "subcircuit without .ends fails" -body {
    floating_text ".subckt leaf a b\nC0 a b 1f\n"
} -returnCodes error -match glob -result {*subcircuit leaf has no .ends}

test broken-5 "unknown element fails" -body {
    floating_text ".subckt leaf a b\nZ0 a b 1f\n.ends leaf\n"
} -returnCodes error -match glob -result {*unknown element Z0}

# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

test command-1 "tied netlists pass with a count" -body {
    run [case substrate_tied.spice] [case substrate_tied.spice]
} -result {0 {substrate: 2 netlists, 0 floating}}

test command-2 "an untied netlist fails and names its file and node" -body {
    lassign [run [case substrate_tied.spice] [case substrate_untied.spice]] code output
    list $code [string match "*substrate_untied.spice: unit_row has the floating substrate node untied_substrate*" $output] \
        [lindex [split $output \n] end]
} -result {1 1 {substrate: 2 netlists, 1 floating}}

test command-3 "a missing file among good ones fails" -body {
    lassign [run [case substrate_tied.spice] [case substrate_none.spice]] code output
    list $code [string match "*substrate_none.spice: cannot read*" $output]
} -result {1 1}

test command-4 "no arguments fails" -body {
    lindex [run] 0
} -result 1

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
