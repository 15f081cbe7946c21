# =============================================================================
# model_bench.tcl  Model bench: block runs, then the model
# =============================================================================

# The command of the bench model. Runs the block decks at the corner of the
# environment, writes the parameter file in SIGNOFF_DIR and runs the model on
# it with the run's seed. Prints the block figures, then sndr_db, dnl_lsb and
# tier_errors. Anything that fails exits non-zero.

source [file join [file dirname [info script]] blocks.tcl]

proc model_bench {} {
    lassign [blocks::parameters] values figures
    set params [blocks::write_parameters $values]
    foreach {name value} $figures {
        puts "$name = $value"
    }

    # Model
    set folder [file join $::env(SIGNOFF_DIR) model]
    set script [file join $blocks::root scripts model_run.tcl]
    if {![file readable $script]} {
        error "cannot read $script"
    }
    if {[catch {exec tclsh $script $params [blocks::seed] $folder 2>@1} output]} {
        error "the model run failed:\n$output"
    }
    set model [measure::printed $output {sndr_db dnl_lsb tier_errors}]
    puts [format "sndr_db = %.2f" [dict get $model sndr_db]]
    puts [format "dnl_lsb = %.3f" [dict get $model dnl_lsb]]
    puts "tier_errors = [dict get $model tier_errors]"
    puts [format "note: the comparator noise of %.1f uV rms at every decision is an estimate from .noise" \
        [expr {[dict get $values noise] * 1e6}]]
}

if {[catch model_bench message]} {
    puts stderr "model_bench: $message"
    exit 1
}
