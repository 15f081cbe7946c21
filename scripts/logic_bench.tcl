# =============================================================================
# logic_bench.tcl  Logic bench around the core model and reset test
# =============================================================================

# tclsh scripts/logic_bench.tcl [--core model|harness]
#
# Builds and runs tests/logic/core_tb.sv around the core model (or the
# harness's comparator while no model is present) and tests/logic/reset_tb.sv
# in Icarus, then prints failures = N and unknown_outputs = N. failures
# counts the failed checks of both benches. A bench that does not run to its
# figures, or whose figures disagree with its closing line, exits non-zero.

namespace eval logicbench {}

# -----------------------------------------------------------------------------
# Reading a bench's output
# -----------------------------------------------------------------------------

# The one value printed as 'name = N', a whole number
proc logicbench::figure {text name} {
    set values [regexp -all -line -inline "^$name = (\\S+)\\s*\$" $text]
    if {[llength $values] == 0} {
        error "no $name printed"
    }
    if {[llength $values] > 2} {
        error "$name printed [expr {[llength $values] / 2}] times"
    }
    set value [lindex $values 1]
    if {![string is digit -strict $value]} {
        error "$name '$value' is not a whole number"
    }
    return [scan $value %d]
}

# The harness's closing line 'P passed, F failed', as {P F}
proc logicbench::closing {text} {
    set lines [regexp -all -line -inline {^(\d+) passed, (\d+) failed\s*$} $text]
    if {[llength $lines] != 3} {
        error "no single closing line of passed and failed checks"
    }
    lassign $lines - passed failed
    if {$passed == 0} {
        error "no check passed, so none ran"
    }
    return [list $passed $failed]
}

# failures of the core bench and of the reset test, and unknown outputs
proc logicbench::figures {core_text reset_text} {
    set core_failures [figure $core_text failures]
    lassign [closing $core_text] - core_failed
    if {$core_failed != $core_failures} {
        error "the core bench printed failures = $core_failures but closed on $core_failed failed"
    }
    set unknown [figure $reset_text unknown_outputs]
    lassign [closing $reset_text] - reset_failed
    if {$unknown > $reset_failed} {
        error "the reset test counted $unknown unknown outputs but only $reset_failed failed checks"
    }
    return [dict create failures [expr {$core_failures + $reset_failed}] unknown_outputs $unknown]
}

# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------

proc logicbench::fail {message} {
    puts stderr "logic bench: $message"
    exit 1
}

# Runs a command into log; returns its exit status
proc logicbench::run {log args} {
    set status [catch {exec {*}$args >& $log} message options]
    if {$status == 0} {
        return 0
    }
    set code [lindex [dict get $options -errorcode] 0]
    if {$code eq "CHILDSTATUS"} {
        return [lindex [dict get $options -errorcode] 2]
    }
    fail "[lindex $args 0] did not run: $message"
}

proc logicbench::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc logicbench::main {arguments} {
    global env
    set core model
    if {[llength $arguments] == 2 && [lindex $arguments 0] eq "--core"} {
        set core [lindex $arguments 1]
    } elseif {[llength $arguments] != 0} {
        fail "usage: tclsh scripts/logic_bench.tcl \[--core model|harness\]"
    }
    if {$core ni {model harness}} {
        fail "core '$core' is neither model nor harness"
    }

    set root [file normalize [file join [file dirname [info script]] ..]]
    cd $root
    set work [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join build logic_bench]}]
    file mkdir $work

    # The seed is fixed when signoff gives none
    set seed 1
    if {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne ""} {
        set seed $env(SIGNOFF_SEED)
    }
    if {![string is digit -strict $seed]} {
        fail "seed '$seed' is not a whole number"
    }

    set rtl     {rtl/sirca_ctrl.sv rtl/sirca_decode.sv rtl/sirca_logic.sv}
    set model   model/sirca_core_model.sv
    set params  tests/cases/model_ideal.params
    set sources [concat $rtl tests/logic/core_tb.sv tests/logic/reset_tb.sv tests/logic/sirca_harness.svh]
    set core_options {}
    set plusargs {}
    if {$core eq "model"} {
        lappend sources $model $params
        set core_options [list -DSIRCA_CORE_MODEL $model]
        set plusargs [list +params=$params +seed=$seed]
    }
    foreach source $sources {
        if {![file readable $source]} {
            fail "cannot read $source"
        }
    }

    # Build
    foreach {bench extra} [list core $core_options reset {}] {
        set log [file join $work ${bench}_build.log]
        if {[run $log iverilog -g2012 -Wall -I tests/logic -s ${bench}_tb \
                 -o [file join $work ${bench}_tb.vvp] {*}$rtl {*}$extra tests/logic/${bench}_tb.sv] != 0} {
            fail "the $bench bench does not build, see $log"
        }
    }

    # Simulate; a bench with failed checks exits through \$fatal
    set texts {}
    foreach {bench extra} [list core $plusargs reset {}] {
        set log [file join $work $bench.log]
        set status [run $log vvp -n [file join $work ${bench}_tb.vvp] {*}$extra]
        set text [read_text $log]
        if {$status != 0 && [catch {closing $text} counts] == 0 && [lindex $counts 1] == 0} {
            fail "the $bench bench exited $status with no failed check, see $log"
        }
        dict set texts $bench $text
        puts "$bench bench: [lindex [split [string trim $text] \n] end]"
    }

    puts "core bench: around the $core"
    if {[catch {figures [dict get $texts core] [dict get $texts reset]} figures]} {
        fail $figures
    }
    puts "failures = [dict get $figures failures]"
    puts "unknown_outputs = [dict get $figures unknown_outputs]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    logicbench::main $argv
}
