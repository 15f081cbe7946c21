# =============================================================================
# agreement_bench.tcl  Model against transistors on the eight DC inputs
# =============================================================================

# The command of the bench agreement. Runs the block decks and writes the
# parameter file as the model bench does, converts the eight DC inputs of the
# conversion bench on the whole transistor macro, then converts the same
# inputs with the logic around the core model. Prints the block figures, both
# sets of codes and difference_lsb, the largest code difference. Anything
# that fails exits non-zero.

source [file join [file dirname [info script]] blocks.tcl]
source [file join [file dirname [info script]] model_build.tcl]

namespace eval agreement {}

# -----------------------------------------------------------------------------
# Transistors
# -----------------------------------------------------------------------------

# The conversion deck on the run's models and cells, with the time-step
# control of the fixture that every whole-macro deck shares
proc agreement::transistor_codes {} {
    lassign [blocks::cosim_deck conversion.sp] deck files
    blocks::step_control $deck
    set folder [blocks::run conversion $deck $files]
    return [blocks::rows $folder codes.txt 8]
}

# -----------------------------------------------------------------------------
# Model
# -----------------------------------------------------------------------------

# The model converts the inputs that the transistor run sampled.
proc agreement::model_codes {params rows} {
    set folder [file join $::env(SIGNOFF_DIR) model_codes]
    file delete -force $folder
    file mkdir $folder
    set program [file join $folder model_codes.vvp]
    model_build::compile $program model_codes_tb benches/model_codes_tb.sv
    set inputs [file join $folder inputs.txt]
    set text "# Written by agreement_bench.tcl: inputs the transistor run sampled, volts\n"
    foreach row [measure::pairs $rows] {
        append text [lindex $row 0] \n
    }
    blocks::write_file $inputs $text
    set codes [file join $folder codes.txt]
    set log [file join $folder model_codes.log]
    if {[catch {exec [model_build::tool VVP vvp] -n $program +params=$params +seed=[blocks::seed] \
                    +inputs=$inputs +codes=$codes >$log 2>@1}]} {
        error "the model run failed, see $log:\n[blocks::tail [blocks::read_file $log]]"
    }
    set printed [string map {"model_codes_tb: " ""} [blocks::read_file $log]]
    set figures [measure::printed $printed {codes tier_errors}]
    if {[dict get $figures codes] != [llength $rows]} {
        error "the model gave [dict get $figures codes] codes for [llength $rows] inputs"
    }
    return [list [blocks::rows $folder codes.txt [llength $rows]] [dict get $figures tier_errors]]
}

# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

proc agreement_bench {} {
    lassign [blocks::parameters] values figures
    set params [blocks::write_parameters $values]
    foreach {name value} $figures {
        puts "$name = $value"
    }
    set transistor [agreement::transistor_codes]
    lassign [agreement::model_codes $params $transistor] model tier_errors
    puts "input_v      transistor model"
    foreach row $transistor {
        lassign $row volts code
        foreach other $model {
            if {abs([lindex $other 0] - $volts) < 1e-6} {
                puts [format "%9.6f    %4d       %4d" $volts $code [lindex $other 1]]
            }
        }
    }
    puts "tier_errors = $tier_errors"
    puts "difference_lsb = [measure::code_difference $transistor $model]"
    puts [format "note: the model's comparator noise of %.1f uV rms is an estimate from .noise" \
        [expr {[dict get $values noise] * 1e6}]]
}

if {[catch agreement_bench message]} {
    puts stderr "agreement_bench: $message"
    exit 1
}
