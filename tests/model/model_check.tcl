# =============================================================================
# model_check.tcl  Checks and model runs shared by the model tests
# =============================================================================

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root scripts measure.tcl]
source [file join $root tests model model_cases.tcl]

namespace eval check {
    variable passed 0
    variable failed 0
    variable driver [file join $::root scripts model_run.tcl]
    variable output [file join $::root build model tests]
}

proc check::that {ok what} {
    variable passed
    variable failed
    if {$ok} {
        incr passed
        puts "pass  $what"
    } else {
        incr failed
        puts "FAIL  $what"
    }
}

proc check::near {value expected tolerance what} {
    that [expr {[string is double -strict $value] && abs($value - $expected) <= $tolerance}] \
        "$what: $value, expected $expected within $tolerance"
}

proc check::finish {} {
    variable passed
    variable failed
    that [expr {$passed > 0}] "some checks ran"
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}

# -----------------------------------------------------------------------------
# Model runs
# -----------------------------------------------------------------------------

proc check::case {name} {
    return [file join $::root tests cases model_$name.params]
}

proc check::folder {name} {
    variable output
    return [file join $output $name]
}

# Runs the driver and returns its figures as a dict, with status 0 or 1 and
# the error text under message
proc check::run {name params seed} {
    variable driver
    set figures [dict create status 0 message ""]
    if {[catch {exec tclsh $driver $params $seed [folder $name] 2>@1} text]} {
        dict set figures status 1
        dict set figures message $text
        return $figures
    }
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} {
            dict set figures $key $value
        } elseif {[string match "note: noise = *estimate from .noise" $line]} {
            dict set figures noise_note $line
        }
    }
    return $figures
}

# The figure under key, or an empty string
proc check::figure {figures key} {
    if {[dict exists $figures $key]} {
        return [dict get $figures $key]
    }
    return ""
}

proc check::rows {name file} {
    return [measure::read_rows [file join [folder $name] $file]]
}
