# =============================================================================
# operating_point.tcl  Operating point of the whole-macro fixture across inputs
# =============================================================================

# The command of the bench operating_point. Runs benches/operating_point.sp
# once an input, each a short transient from the operating point, and prints
# how ngspice reached each point and failed_points, the count of inputs not
# reached directly. A run whose log shows neither outcome stops the bench.

source [file join [file dirname [info script]] blocks.tcl]

namespace eval operating_point {
    # Volts differential, 17 across the range, then more inputs that once
    # stopped the fixture at tt: plus and minus 330.8 mV and four within
    # 2.5 LSB of zero
    variable inputs {
        -0.875 -0.765625 -0.65625 -0.546875 -0.4375 -0.328125 -0.21875 -0.109375 0
        0.109375 0.21875 0.328125 0.4375 0.546875 0.65625 0.765625 0.875
        0.330769 -0.330769 0.0008547 -0.0025641 0.002 0.003
    }
    variable mark "operating point run ended"
}

# One run at one input. A failed operating point is an outcome here, not an
# error, so the run's own error is caught and its log read.
proc operating_point::outcome {index volts} {
    variable mark
    lassign [blocks::cosim_deck operating_point.sp [list vin $volts]] deck files
    set name [format "input%02d" $index]
    set message ""
    catch {blocks::run $name $deck $files} message
    set log [file join $::env(SIGNOFF_DIR) $name $name.log]
    if {![file readable $log]} {
        error "the $name run left no log: $message"
    }
    set text [blocks::read_file $log]
    set outcome [measure::operating_point $text $mark]
    if {$outcome ne "failed" && [catch {measure::supply_end $text $::env(SIGNOFF_VDD)} message]} {
        error "the $name run: $message"
    }
    return $outcome
}

# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

proc operating_point_bench {} {
    blocks::environment
    set outcomes {}
    set index 0
    foreach volts $operating_point::inputs {
        incr index
        set outcome [operating_point::outcome $index $volts]
        puts [format "input %+.7f V  %s" $volts $outcome]
        lappend outcomes $outcome
    }
    puts "failed_points = [measure::failed_points $outcomes]"
}

if {[catch operating_point_bench message]} {
    puts stderr "operating_point_bench: $message"
    exit 1
}
