# =============================================================================
# midscale_bench.tcl  Code edges at mid-scale by bisection on transistors
# =============================================================================

# The command of the bench midscale. Halves the brackets one code wide
# between the ideal centres of codes 510 to 513, which hold the edges into
# codes 511, 512 and 513, four times, one run a halving with the three
# middles converted one after another. The first run also converts the two
# inputs of the own LSB. Ends of the last brackets that no middle judged are
# converted in one more run, and an edge outside its bracket fails. Prints
# each edge, the widths and DNL of codes 511 and 512 against the converter's
# own LSB, and dnl_lsb, the worse magnitude. Anything that fails exits
# non-zero.

source [file join [file dirname [info script]] blocks.tcl]

namespace eval midscale {
    variable edges    {511 512 513}
    variable halvings 4           ;# one ideal LSB down to 1/16
    variable own      {-0.551282 0.551282}

    # The deck's control lines for eight conversions
    variable eight_stop "tran \$&time_step 1.16u"
    variable eight      "let conversions = 8"
}

# The deck with the given inputs, converting the first count of them and
# stopping 35 ns after the last one's code, as the eight-conversion deck does
proc midscale::deck {inputs count} {
    variable eight_stop
    variable eight
    if {$count < 1 || $count > 8 || $count > [llength $inputs]} {
        error "the deck converts one to eight of its inputs, not $count of [llength $inputs]"
    }
    set parameters {}
    set index 0
    foreach volts $inputs {
        incr index
        lappend parameters input$index [format %.9f $volts]
    }
    lassign [blocks::cosim_deck midscale.sp $parameters] deck files
    foreach line [list $eight_stop $eight] {
        if {[string first $line $deck] < 0} {
            error "benches/midscale.sp no longer holds '$line'"
        }
    }
    set stop [format "tran \$&time_step %.3fu" [expr {0.16 + 0.125 * $count}]]
    set deck [string map [list $eight_stop $stop $eight "let conversions = $count"] $deck]
    return [list $deck $files]
}

# Rows of one run, each conversion at the input the run was given
proc midscale::convert {name inputs count} {
    lassign [deck $inputs $count] deck files
    set folder [blocks::run $name $deck $files]
    set rows [blocks::rows $folder codes.txt $count]
    foreach row $rows volts [lrange $inputs 0 [expr {$count - 1}]] {
        if {abs([lindex $row 0] - $volts) > 1e-7} {
            error "$name sampled [lindex $row 0] V where it was given $volts V"
        }
    }
    return $rows
}

# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

proc midscale_bench {} {
    blocks::environment
    set lsb [expr {1.0 / 585.0}]
    set brackets [measure::ideal_brackets $midscale::edges $lsb]
    set converted {}
    set own {}

    for {set step 1} {$step <= $midscale::halvings} {incr step} {
        set middles [measure::bracket_middles $brackets]
        set inputs $middles
        if {$step == 1} {
            lappend inputs {*}$midscale::own
        }
        set rows [midscale::convert halving$step $inputs [llength $inputs]]
        if {$step == 1} {
            set own [measure::own_lsb [lrange $rows 3 4]]
        }
        # Ends move to the inputs that the runs sampled, as bisect takes them.
        set brackets [measure::bisect $brackets [lrange $rows 0 2]]
        lappend converted {*}[lmap row [lrange $rows 0 2] {lindex $row 0}]
    }

    # Ends that every middle left on one side
    set ends [measure::unjudged_ends $brackets $converted]
    if {[llength $ends] > 0} {
        set inputs [lmap end $ends {lindex $end 2}]
        measure::confirm_ends $ends [midscale::convert ends $inputs [llength $inputs]]
    }
    puts "unjudged_ends = [llength $ends]"

    # The own LSB takes the gain error out of both widths alike.
    set result [measure::edge_dnl $brackets $own]
    foreach edge $midscale::edges volts [dict get $result edges] {
        puts [format "edge_%d_uv = %.2f" $edge [expr {$volts * 1e6}]]
    }
    foreach code {511 512} width [dict get $result widths] {
        puts [format "width_%d_lsb = %.4f" $code $width]
        puts [format "dnl_%d = %.4f" $code [expr {$width - 1.0}]]
    }
    puts [format "own_lsb_uv = %.2f" [expr {$own * 1e6}]]
    puts [format "gain_error_pct = %.3f" [expr {($lsb / $own - 1.0) * 100.0}]]
    puts "worst code [dict get $result code]"
    puts [format "dnl_lsb = %.4f" [dict get $result worst]]
}

if {[catch midscale_bench message]} {
    puts stderr "midscale_bench: $message"
    exit 1
}
