# =============================================================================
# model_run.tcl  Runs the core model on a tone and a ramp
# =============================================================================

# Usage: tclsh scripts/model_run.tcl PARAMS SEED FOLDER
#
# Compiles the model with the conversion logic into FOLDER, converts the tone
# and the ramp of model_tb there, and prints
# sndr_db, dnl_lsb, tier_errors and conversions. Anything that fails ends the
# run with a message and a non-zero exit.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
source [file join $root scripts model_build.tcl]

namespace eval model_run {}

# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------

# The value of one line NAME = VALUE that the bench prints, which must be there
proc model_run::printed {log name} {
    if {![regexp -line "^model_tb: $name = (\[0-9\]+)\$" $log -> value]} {
        error "the model log has no line for $name"
    }
    return $value
}

proc model_run::run {params seed folder} {
    if {![string is integer -strict $seed] || $seed < 0} {
        error "seed is not a whole number: '$seed'"
    }
    file mkdir $folder
    set folder [file normalize $folder]
    foreach name {tone.txt ramp.txt model.log model_tb.vvp} {
        file delete -force [file join $folder $name]
    }
    set program [file join $folder model_tb.vvp]
    model_build::compile $program model_tb model/model_tb.sv
    set log [file join $folder model.log]
    if {[catch {exec [model_build::tool VVP vvp] -n $program +params=[file normalize $params] +seed=$seed \
                    +out=$folder >$log 2>@1} message]} {
        error "the model run failed, see $log:\n[exec tail -n 5 $log]"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {![regexp -line {^sirca_core_model: noise (\S+) V rms} $text -> noise]} {
        error "the model log has no noise line"
    }

    # Figures
    set sndr [measure::sndr_db [measure::read_rows [file join $folder tone.txt]] [printed $text tone_cycles]]
    set tone [llength [measure::read_rows [file join $folder tone.txt]]]
    if {$tone != [printed $text tone_codes]} {
        error "tone.txt holds $tone codes, not [printed $text tone_codes]"
    }
    set ramp_rows [measure::read_rows [file join $folder ramp.txt]]
    if {[llength $ramp_rows] != [printed $text ramp_codes]} {
        error "ramp.txt holds [llength $ramp_rows] codes, not [printed $text ramp_codes]"
    }
    set dnl [measure::dnl $ramp_rows]

    puts [format "sndr_db = %.2f" $sndr]
    puts [format "dnl_lsb = %.3f" [dict get $dnl worst]]
    puts "tier_errors = [printed $text tier_errors]"
    puts "conversions = [printed $text conversions]"
    puts "note: noise = $noise V rms at every decision is an estimate from .noise"
}

# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh scripts/model_run.tcl PARAMS SEED FOLDER"
    exit 2
}
if {[catch {model_run::run {*}$argv} message]} {
    puts stderr "model_run: $message"
    exit 1
}
