# =============================================================================
# midscale_bench.tcl  Code edges at mid-scale by bisection on transistors
# =============================================================================

# The command of the bench midscale. Converts six bracket ends one LSB apart
# and the two inputs of the own LSB in one run of benches/midscale.sp, takes
# for each edge the two neighbouring ends whose codes hold it, then halves the
# brackets of the edges into codes 511, 512 and 513 four times, one run a
# halving with the three middles converted one after another. Prints each
# edge, the widths and DNL of codes 511 and 512 against the converter's own
# LSB, and dnl_lsb, the worse magnitude. Anything that fails exits non-zero.

source [file join [file dirname [info script]] blocks.tcl]

namespace eval midscale {
    variable edges    {511 512 513}
    variable halvings 4           ;# one ideal LSB down to 1/16

    # The deck's control lines for eight conversions, and for three
    variable eight_stop "tran \$&time_step 1.16u"
    variable three_stop "tran \$&time_step 0.535u"
    variable eight      "let conversions = 8"
    variable three      "let conversions = 3"
}

# The deck with the given inputs, converting the first count of them
proc midscale::deck {inputs count} {
    variable eight_stop
    variable three_stop
    variable eight
    variable three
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
    if {$count == 3} {
        set deck [string map [list $eight_stop $three_stop $eight $three] $deck]
    } elseif {$count != 8} {
        error "the deck converts eight or three inputs, not $count"
    }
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
    set ends [lmap k {-2.5 -1.5 -0.5 0.5 1.5 2.5} {expr {$k * $lsb}}]
    set rows [midscale::convert brackets [concat $ends {-0.551282 0.551282}] 8]
    set brackets [measure::edge_brackets [lrange $rows 0 5] $midscale::edges]
    set own [measure::own_lsb [lrange $rows 6 7]]

    for {set step 1} {$step <= $midscale::halvings} {incr step} {
        set middles [measure::bracket_middles $brackets]
        set brackets [measure::bisect $brackets [midscale::convert halving$step $middles 3]]
    }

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
