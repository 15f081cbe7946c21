# =============================================================================
# measure.tcl  Figures computed from bench output files
# =============================================================================

namespace eval measure {
    variable lsb [expr {1.0 / 585.0}]
}

# -----------------------------------------------------------------------------
# Input
# -----------------------------------------------------------------------------

# Rows of whitespace-separated fields, less blank lines and # comments. Any
# field that should be a number and is not stops the figure.
proc measure::read_rows {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set rows {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend rows $line
    }
    if {[llength $rows] == 0} {
        error "$path holds no rows"
    }
    return $rows
}

proc measure::number {word what} {
    if {![string is double -strict $word] || [string match -nocase *nan* $word] || [string match -nocase *inf* $word]} {
        error "$what is not a number: '$word'"
    }
    return $word
}

# -----------------------------------------------------------------------------
# Settling
# -----------------------------------------------------------------------------

# Rows are: sequence speed step volts, with speed fast or slow and step 0 the
# value before the first switch. The share is taken against the settled step.
proc measure::unsettled_pct {rows {first 1} {last 9}} {
    set values [dict create]
    foreach row $rows {
        if {[llength $row] != 4} {
            error "settling row needs four fields: '$row'"
        }
        lassign $row sequence speed step volts
        if {$speed ni {fast slow}} {
            error "settling row has speed '$speed'"
        }
        if {![string is integer -strict $step]} {
            error "settling row has step '$step'"
        }
        dict set values $sequence $speed $step [number $volts "step $step of $sequence"]
    }
    set worst -1.0
    dict for {sequence speeds} $values {
        for {set k $first} {$k <= $last} {incr k} {
            foreach needed [list "fast $k" "slow $k" "slow [expr {$k - 1}]"] {
                if {![dict exists $speeds {*}$needed]} {
                    error "sequence $sequence lacks $needed"
                }
            }
            set settled [dict get $speeds slow $k]
            set step [expr {$settled - [dict get $speeds slow [expr {$k - 1}]]}]
            if {$step == 0.0} {
                error "sequence $sequence step $k did not move"
            }
            set share [expr {100.0 * abs([dict get $speeds fast $k] - $settled) / abs($step)}]
            if {$share > $worst} {
                set worst $share
            }
        }
    }
    return $worst
}

# -----------------------------------------------------------------------------
# Transfer
# -----------------------------------------------------------------------------

# Rows are: differential input in volts, then the code. The ideal code is
# 512 + floor(Vdiff / 1 LSB).
proc measure::pairs {rows} {
    set pairs {}
    foreach row $rows {
        if {[llength $row] != 2} {
            error "transfer row needs input and code: '$row'"
        }
        lassign $row volts code
        number $volts "input"
        if {![string is integer -strict $code] || $code < 0 || $code > 1023} {
            error "code is not 0 to 1023: '$code'"
        }
        lappend pairs [list $volts $code]
    }
    return $pairs
}

proc measure::ideal_code {volts} {
    variable lsb
    return [expr {512 + int(floor($volts / $lsb + 1e-9))}]
}

proc measure::code_error {rows} {
    set worst 0
    foreach pair [pairs $rows] {
        lassign $pair volts code
        set distance [expr {abs($code - [ideal_code $volts])}]
        if {$distance > $worst} {
            set worst $distance
        }
    }
    return $worst
}

# Least-squares line through the codes, as its slope in codes a volt and its
# code at zero input
proc measure::transfer_line {rows} {
    set pairs [pairs $rows]
    set count [llength $pairs]
    if {$count < 3} {
        error "a fit needs three points or more, not $count"
    }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach pair $pairs {
        lassign $pair x y
        set sx  [expr {$sx + $x}]
        set sy  [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set denominator [expr {$count * $sxx - $sx * $sx}]
    if {$denominator == 0.0} {
        error "the inputs are all equal"
    }
    set slope  [expr {($count * $sxy - $sx * $sy) / $denominator}]
    set offset [expr {($sy - $slope * $sx) / $count}]
    return [list $slope $offset]
}

# Largest distance of a code from the least-squares line through all of them.
proc measure::fit_error {rows} {
    lassign [transfer_line $rows] slope offset
    set worst 0.0
    foreach pair [pairs $rows] {
        lassign $pair x y
        set distance [expr {abs($y - ($offset + $slope * $x))}]
        if {$distance > $worst} {
            set worst $distance
        }
    }
    return $worst
}

# Gain error of the fitted line against one code an LSB, in percent, and the
# inputs at which it leaves codes 0 and 1023, in volts. The line runs through
# the code centres, so it leaves code 0 at -0.5 and code 1023 at 1023.5, and
# an ideal converter gives plus and minus 512 LSB, 0.8752 V.
proc measure::transfer_gain {rows} {
    variable lsb
    lassign [transfer_line $rows] slope offset
    if {$slope <= 0.0} {
        error "the codes fall as the input rises"
    }
    set gain_error [expr {($slope * $lsb - 1.0) * 100.0}]
    set low  [expr {(-0.5 - $offset) / $slope}]
    set high [expr {(1023.5 - $offset) / $slope}]
    return [list $gain_error $low $high]
}

# -----------------------------------------------------------------------------
# Wakeup
# -----------------------------------------------------------------------------

# Rows are: case, enable time, first valid time (seconds), first code,
# settled code, then for the first and the settled conversion the last
# decision (0 or 1) and the comparator input just before its strobe (volts).
# Returns the latest first code after its enable, in ns, the largest distance
# of a first code from its settled code, and the largest distance of their
# input estimates in LSB. An estimate is the code less its last decision plus
# the last residue, so it moves smoothly where the code steps.
proc measure::wakeup {rows} {
    variable lsb
    set latest -1.0
    set worst 0
    set worst_estimate -1.0
    foreach row $rows {
        if {[llength $row] != 9} {
            error "wakeup row needs nine fields: '$row'"
        }
        lassign $row case enable first code settled first_decision first_residue settled_decision settled_residue
        number $enable "enable time of $case"
        number $first "first code time of $case"
        foreach word [list $code $settled] {
            if {![string is integer -strict $word] || $word < 0 || $word > 1023} {
                error "code of $case is not 0 to 1023: '$word'"
            }
        }
        foreach word [list $first_decision $settled_decision] {
            if {$word ni {0 1}} {
                error "last decision of $case is not 0 or 1: '$word'"
            }
        }
        number $first_residue "first residue of $case"
        number $settled_residue "settled residue of $case"
        if {$first <= $enable} {
            error "first code of $case comes before its enable"
        }
        set delay [expr {($first - $enable) * 1e9}]
        if {$delay > $latest} {
            set latest $delay
        }
        set distance [expr {abs($code - $settled)}]
        if {$distance > $worst} {
            set worst $distance
        }
        set first_estimate [expr {$code - $first_decision + $first_residue / $lsb}]
        set settled_estimate [expr {$settled - $settled_decision + $settled_residue / $lsb}]
        set distance [expr {abs($first_estimate - $settled_estimate)}]
        if {$distance > $worst_estimate} {
            set worst_estimate $distance
        }
    }
    return [list $latest $worst $worst_estimate]
}

# -----------------------------------------------------------------------------
# Settling after enable
# -----------------------------------------------------------------------------

# Rows are: time and value. The final value is the mean of the last tenth of
# the record, which must move by less than half the band. Returns the time
# after enable, in ns, from which the value stays within the band (a share of
# the final value).
proc measure::settle_ns {rows enable {band 0.02}} {
    number $enable "enable time"
    set times {}
    set values {}
    foreach row $rows {
        if {[llength $row] != 2} {
            error "settling record row needs time and value: '$row'"
        }
        lappend times  [number [lindex $row 0] "time"]
        lappend values [number [lindex $row 1] "value"]
    }
    set count [llength $values]
    if {$count < 20} {
        error "a settling record needs 20 points or more, not $count"
    }
    set tail [expr {max(1, $count / 10)}]
    set ending [lrange $values end-[expr {$tail - 1}] end]
    set final [expr {[tcl::mathop::+ {*}$ending] / double($tail)}]
    if {$final == 0.0} {
        error "the record settles at zero, so no band can be set"
    }
    set limit [expr {abs($final) * $band}]
    set span [expr {[tcl::mathfunc::max {*}$ending] - [tcl::mathfunc::min {*}$ending]}]
    if {$span > $limit / 2} {
        error "the record has not settled, its last tenth still moves by [format %.3g $span]"
    }
    set last $enable
    foreach time $times value $values {
        if {$time >= $enable && abs($value - $final) > $limit} {
            set last $time
        }
    }
    if {$last >= [lindex $times end-$tail]} {
        error "the record has not settled before its last tenth"
    }
    return [expr {($last - $enable) * 1e9}]
}

# Starts are: name, enable time and record rows. Returns the settling time of
# each start by name, and last the latest of them under the name worst.
proc measure::latest_settle {starts} {
    if {[llength $starts] == 0} {
        error "no start to judge"
    }
    set times [dict create]
    set worst -1.0
    foreach start $starts {
        lassign $start name enable rows
        set time [settle_ns $rows $enable]
        dict set times $name $time
        if {$time > $worst} {
            set worst $time
        }
    }
    dict set times worst $worst
    return $times
}

# -----------------------------------------------------------------------------
# Hold droop
# -----------------------------------------------------------------------------

# Rows are: case, then both plates when the hold opens and when it closes.
# Returns the change of the held differential of each case in LSB, and the
# largest magnitude under the name worst.
proc measure::droop {rows} {
    variable lsb
    set droops [dict create]
    set worst -1.0
    foreach row $rows {
        if {[llength $row] != 5} {
            error "hold row needs case and four plate voltages: '$row'"
        }
        lassign $row case open_p open_n close_p close_n
        foreach word [lrange $row 1 end] {
            number $word "plate voltage of $case"
        }
        set change [expr {(($close_p - $close_n) - ($open_p - $open_n)) / $lsb}]
        dict set droops $case $change
        if {abs($change) > $worst} {
            set worst [expr {abs($change)}]
        }
    }
    dict set droops worst $worst
    return $droops
}

# -----------------------------------------------------------------------------
# Tracking error
# -----------------------------------------------------------------------------

# Rows are: edge, moment (check or end), both plates and both sources. Returns
# the largest distance of the plate differential from the source differential
# in LSB, at the check moments and at the track ends.
proc measure::track_error {rows} {
    variable lsb
    set worst [dict create]
    foreach row $rows {
        if {[llength $row] != 6} {
            error "track row needs edge, moment and four voltages: '$row'"
        }
        lassign $row edge moment top_p top_n source_p source_n
        if {$moment ni {check end}} {
            error "track row has moment '$moment'"
        }
        foreach word [lrange $row 2 end] {
            number $word "voltage at $moment of edge $edge"
        }
        set error [expr {abs(($top_p - $top_n) - ($source_p - $source_n)) / $lsb}]
        if {![dict exists $worst $moment] || $error > [dict get $worst $moment]} {
            dict set worst $moment $error
        }
    }
    foreach moment {check end} {
        if {![dict exists $worst $moment]} {
            error "no track row at moment $moment"
        }
    }
    return [list [dict get $worst check] [dict get $worst end]]
}

# -----------------------------------------------------------------------------
# Supply current
# -----------------------------------------------------------------------------

# Rows are: case, then the mean branch currents of the analog supply and the
# reference source in ampere, negative while they deliver. Returns the current
# drawn in each case in uA, and the largest under the name worst.
proc measure::drawn_current {rows} {
    set currents [dict create]
    set worst ""
    foreach row $rows {
        if {[llength $row] != 3} {
            error "current row needs case and two branch currents: '$row'"
        }
        lassign $row case analog reference
        number $analog "analog current of $case"
        number $reference "reference current of $case"
        set drawn [expr {-1e6 * ($analog + $reference)}]
        dict set currents $case $drawn
        if {$worst eq "" || $drawn > $worst} {
            set worst $drawn
        }
    }
    dict set currents worst $worst
    return $currents
}

# -----------------------------------------------------------------------------
# Comparator decisions
# -----------------------------------------------------------------------------

# Rows are one strobe each: kind (large or lsb), expected decision, strobe,
# reset and first ready time in seconds, whether rdy was already high at the
# strobe, the decision just ahead of the reset, and dp and dn when rdy first
# rose. A ready time past the reset means the strobe never resolved. An
# unresolved or stale strobe counts as wrong and as taking the whole strobe,
# and so does one whose outputs had not both taken the final decision when
# rdy rose. Returns the longest strobe-to-ready time of each kind in ns and
# the count of wrong decisions.
proc measure::resolve {rows} {
    set longest [dict create]
    set wrong 0
    foreach row $rows {
        if {[llength $row] != 9} {
            error "strobe row needs nine fields: '$row'"
        }
        lassign $row kind expected strobe reset ready stale decision dp_ready dn_ready
        if {$kind ni {large lsb}} {
            error "strobe row has kind '$kind'"
        }
        foreach word [list $expected $stale $decision $dp_ready $dn_ready] {
            if {$word ni {0 1}} {
                error "strobe row has '$word' where 0 or 1 belongs"
            }
        }
        foreach word [list $strobe $reset $ready] {
            number $word "strobe time"
        }
        if {$reset <= $strobe} {
            error "strobe row resets before its strobe: '$row'"
        }
        set settled [expr {$dp_ready == $decision && $dn_ready != $decision}]
        set resolved [expr {$ready > $strobe && $ready < $reset && !$stale && $settled}]
        if {$resolved} {
            set delay [expr {($ready - $strobe) * 1e9}]
        } else {
            set delay [expr {($reset - $strobe) * 1e9}]
        }
        if {!$resolved || $decision != $expected} {
            incr wrong
        }
        if {![dict exists $longest $kind] || $delay > [dict get $longest $kind]} {
            dict set longest $kind $delay
        }
    }
    foreach kind {large lsb} {
        if {![dict exists $longest $kind]} {
            error "no strobe of kind $kind"
        }
    }
    return [list [dict get $longest large] [dict get $longest lsb] $wrong]
}

# -----------------------------------------------------------------------------
# Comparator offset
# -----------------------------------------------------------------------------

# Rows are one search strobe each: strobe, input difference in volts at the
# strobe, the decision just ahead of the register edge and rdy there. An
# unresolved strobe counts as a low decision, as the logic takes it. The
# offset lies between the highest input decided low and the lowest decided
# high, which must not cross and must close to within the width given (in
# volts). Returns the middle of that interval in mV.
proc measure::offset_mv {rows {width 20e-6}} {
    set low ""
    set high ""
    foreach row $rows {
        if {[llength $row] != 4} {
            error "offset row needs strobe, input, decision and ready: '$row'"
        }
        lassign $row strobe input decision ready
        if {![string is integer -strict $strobe]} {
            error "offset row has strobe '$strobe'"
        }
        number $input "input of strobe $strobe"
        foreach word [list $decision $ready] {
            if {$word ni {0 1}} {
                error "offset row of strobe $strobe has '$word' where 0 or 1 belongs"
            }
        }
        if {$decision && $ready} {
            if {$high eq "" || $input < $high} {
                set high $input
            }
        } elseif {$low eq "" || $input > $low} {
            set low $input
        }
    }
    if {$low eq "" || $high eq ""} {
        error "every strobe decided the same way, so the offset lies outside the inputs searched"
    }
    if {$high <= $low} {
        error "the decisions are not monotonic in the input: high at [format %.4g $high] V, low at [format %.4g $low] V"
    }
    if {$high - $low > $width} {
        error "the search closed only to [format %.3g [expr {$high - $low}]] V"
    }
    return [expr {($low + $high) / 2.0 * 1e3}]
}

# -----------------------------------------------------------------------------
# Comparator wells
# -----------------------------------------------------------------------------

# Text that scripts/wells.py prints: a line "well INDEX NET AREA PERIMETER
# FF" a well and "net NET FF" a net. Every net line must be the sum of its
# wells. Returns a dict of net and capacitance in farads.
proc measure::well_capacitance {text} {
    set wells [dict create]
    set nets [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            well {
                if {[llength $words] != 6} {
                    error "well line needs index, net, area, perimeter and capacitance: '$line'"
                }
                lassign $words - index net area perimeter femtofarads
                foreach word [list $area $perimeter $femtofarads] {
                    if {[number $word "well $index"] <= 0} {
                        error "well $index has '$word' where a positive number belongs"
                    }
                }
                if {![dict exists $wells $net]} {
                    dict set wells $net 0.0
                }
                dict set wells $net [expr {[dict get $wells $net] + $femtofarads}]
            }
            net {
                if {[llength $words] != 3} {
                    error "net line needs net and capacitance: '$line'"
                }
                lassign $words - net femtofarads
                dict set nets $net [number $femtofarads "net $net"]
            }
            default {
                error "unread line from wells.py: '$line'"
            }
        }
    }
    if {[dict size $nets] == 0} {
        error "wells.py printed no net"
    }
    if {[lsort [dict keys $nets]] ne [lsort [dict keys $wells]]} {
        error "the nets [dict keys $nets] are not those of the wells [dict keys $wells]"
    }
    set result [dict create]
    dict for {net femtofarads} $nets {
        if {abs($femtofarads - [dict get $wells $net]) > 0.002 * [llength [dict keys $wells]] + 1e-3 * $femtofarads} {
            error "net $net reads $femtofarads fF against [dict get $wells $net] fF over its wells"
        }
        dict set result $net [expr {$femtofarads * 1e-15}]
    }
    return $result
}

# Line numbers of the first and last line of a subcircuit, or an error
proc measure::subcircuit_span {lines cell} {
    set start ""
    for {set k 0} {$k < [llength $lines]} {incr k} {
        set line [string tolower [string trim [lindex $lines $k]]]
        if {$start eq "" && [regexp "^\\.subckt\\s+[string tolower $cell]\\s" "$line "]} {
            set start $k
        } elseif {$start ne "" && [regexp {^\.ends\M} $line]} {
            return [list $start $k]
        }
    }
    error "the netlist has no subcircuit $cell"
}

# Port names of a subcircuit, continuation lines joined, lower case
proc measure::subcircuit_ports {lines cell} {
    lassign [subcircuit_span $lines $cell] start end
    set head [lindex $lines $start]
    for {set k [expr {$start + 1}]} {$k < $end && [string match +* [lindex $lines $k]]} {incr k} {
        append head " " [string range [lindex $lines $k] 1 end]
    }
    set words [lrange [regexp -all -inline {\S+} [string tolower $head]] 2 end]
    return [lsearch -all -inline -not -glob $words *=*]
}

# A netlist with one capacitor a net from the dict of net and farads to the
# ground net, inside the subcircuit of the cell, ahead of its .ends. The cell
# and every net must be in the netlist.
proc measure::with_wells {text cell wells ground} {
    set lines [split $text \n]
    lassign [subcircuit_span $lines $cell] start end
    set body [string tolower [join [lrange $lines $start [expr {$end - 1}]] " "]]
    set added {}
    foreach net [concat [list $ground] [dict keys $wells]] {
        if {![regexp "\\s[string tolower $net](\\s|\$)" $body]} {
            error "$cell has no net $net"
        }
    }
    dict for {net farads} $wells {
        lappend added [format "cwell_%s %s %s %.6g" $net $net $ground $farads]
    }
    return [join [concat [lrange $lines 0 [expr {$end - 1}]] $added [lrange $lines $end end]] \n]
}

# A netlist with the subcircuit of the cell replaced by the one that the
# definition text holds, which must have the same ports in the same order.
proc measure::with_cell {text cell definition} {
    set lines [split $text \n]
    set own [split $definition \n]
    lassign [subcircuit_span $lines $cell] start end
    lassign [subcircuit_span $own $cell] own_start own_end
    set ports [subcircuit_ports $lines $cell]
    set own_ports [subcircuit_ports $own $cell]
    if {$ports ne $own_ports} {
        error "$cell has ports '$own_ports' in the definition and '$ports' in the netlist"
    }
    return [join [concat [lrange $lines 0 [expr {$start - 1}]] \
                         [lrange $own $own_start $own_end] \
                         [lrange $lines [expr {$end + 1}] end]] \n]
}

# A cell's schematic subcircuit back-annotated with its extraction: every
# capacitor of the extraction goes in ahead of the schematic's .ends, and
# every kit MOS of the schematic takes pre_layout=0, as the extraction's do,
# since the default of 1 widens the overlap capacitance to stand for the
# wiring that the capacitors now carry. Each capacitor must join nets of the
# schematic, and the extraction must hold devices and capacitors only.
proc measure::back_annotated {schematic extraction cell} {
    set own [split $schematic \n]
    lassign [subcircuit_span $own $cell] start end
    set body {}
    set nets [subcircuit_ports $own $cell]
    set devices 0
    foreach line [lrange $own [expr {$start + 1}] [expr {$end - 1}]] {
        if {[regexp -nocase {^x} $line]} {
            set words [regexp -all -inline {\S+} $line]
            set terminals [lsearch -all -inline -not -glob [lrange $words 1 end] *=*]
            lappend nets {*}[string tolower [lrange $terminals 0 end-1]]
            if {[regexp -nocase {^sg13_lv_[np]mos$} [lindex $words 5]]} {
                if {[regexp -nocase {\mpre_layout\s*=} $line]} {
                    error "[lindex $words 0] sets pre_layout already"
                }
                set line [regsub {^(\s*(?:\S+\s+){5}\S+)} $line {\1 pre_layout=0}]
                incr devices
            }
        }
        lappend body $line
    }
    if {$devices == 0} {
        error "the schematic of $cell holds no kit MOS"
    }

    set lines [split $extraction \n]
    lassign [subcircuit_span $lines $cell] first last
    set capacitors {}
    foreach line [lrange $lines [expr {$first + 1}] [expr {$last - 1}]] {
        if {[regexp {^\s*(\*|$)} $line] || [regexp -nocase {^x} $line]} continue
        if {![regexp -nocase {^c\S*\s+(\S+)\s+(\S+)\s+\S+\s*$} $line -> a b]} {
            error "unread line in the extraction of $cell: $line"
        }
        foreach net [list $a $b] {
            if {[string tolower $net] ni $nets} {
                error "the extraction couples net $net, which the schematic of $cell lacks"
            }
        }
        lappend capacitors $line
    }
    if {[llength $capacitors] == 0} {
        error "the extraction of $cell holds no capacitor"
    }
    return [join [concat [list [lindex $own $start]] $body $capacitors [list [lindex $own $end]]] \n]
}

# -----------------------------------------------------------------------------
# Comparator noise
# -----------------------------------------------------------------------------

# Rows are: common mode in volts, noise bandwidth in Hz and input-referred
# noise in uV rms. Returns the largest noise.
proc measure::worst_noise {rows} {
    set worst ""
    foreach row $rows {
        if {[llength $row] != 3} {
            error "noise row needs common mode, bandwidth and noise: '$row'"
        }
        lassign $row common bandwidth noise
        number $common "common mode"
        number $bandwidth "bandwidth at $common V"
        number $noise "noise at $common V"
        if {$bandwidth <= 0 || $noise <= 0} {
            error "noise row at $common V is not positive: '$row'"
        }
        if {$worst eq "" || $noise > $worst} {
            set worst $noise
        }
    }
    return $worst
}

# -----------------------------------------------------------------------------
# Power
# -----------------------------------------------------------------------------

# One row: mean branch currents of the analog supply and the reference source
# in ampere, negative while they deliver, then their mean voltages. Returns
# the power they deliver in uW.
proc measure::power_uw {rows} {
    if {[llength $rows] != 1} {
        error "power needs one row, not [llength $rows]"
    }
    set row [lindex $rows 0]
    if {[llength $row] != 4} {
        error "power row needs two currents and two voltages: '$row'"
    }
    lassign $row analog reference vdda vref
    foreach word $row what {"analog current" "reference current" "vdda" "vref"} {
        number $word $what
    }
    if {$vdda <= 0 || $vref <= 0} {
        error "a supply voltage is not positive: '$row'"
    }
    return [expr {-1e6 * ($analog * $vdda + $reference * $vref)}]
}

# -----------------------------------------------------------------------------
# DAC weights
# -----------------------------------------------------------------------------

# Group sizes from the 256-unit group down, and the error that the
# redundancy tier switching each group tolerates, in LSB. The last 1-unit
# group has no tier after it and is held to the last tier's bound.
namespace eval measure {
    variable group_sizes     {256 128 64 64 32 16 8 8 4 2 1 1}
    variable tier_tolerances { 73  73 73  9  9  9 9 1 1 1 1 1}
}

# Rows are: slot topp topn, slot 0 before the first switch and slot k after
# group k has switched. Each weight is the group's share of the whole swing
# in units of the 584 switched units, so the top-plate parasitic, common to
# all groups, drops out.
proc measure::weights {rows} {
    variable group_sizes
    variable tier_tolerances
    set count [llength $group_sizes]
    if {[llength $rows] != $count + 1} {
        error "weights need [expr {$count + 1}] slots, not [llength $rows]"
    }
    foreach row $rows {
        if {[llength $row] != 3} {
            error "weights row needs three fields: '$row'"
        }
        lassign $row slot p n
        if {![string is integer -strict $slot] || $slot < 0 || $slot > $count} {
            error "weights row has slot '$slot'"
        }
        if {[info exists plates($slot)]} {
            error "weights rows repeat slot $slot"
        }
        set plates($slot) [list [number $p "topp of slot $slot"] [number $n "topn of slot $slot"]]
    }

    set result [dict create worst_fraction -1.0]
    foreach side {p n} index {0 1} {
        set swing [expr {[lindex $plates(0) $index] - [lindex $plates($count) $index]}]
        if {$swing <= 0.0} {
            error "top plate $side did not fall"
        }
        dict set result swing_$side $swing
        for {set k 1} {$k <= $count} {incr k} {
            set step [expr {[lindex $plates([expr {$k - 1}]) $index] - [lindex $plates($k) $index]}]
            set weight [expr {584.0 * $step / $swing}]
            set size [lindex $group_sizes [expr {$k - 1}]]
            set fraction [expr {abs($weight - $size) / [lindex $tier_tolerances [expr {$k - 1}]]}]
            dict lappend result weights_$side $weight
            if {$fraction > [dict get $result worst_fraction]} {
                dict set result worst_fraction $fraction
                dict set result worst_group $side[expr {$count - $k}]
                dict set result worst_deviation [expr {$weight - $size}]
            }
        }
    }
    return $result
}

# Worst distance of a group's weight from its ideal multiple of the mean unit
# step, the swing over 584, over every group of both sides. Mismatch gives the
# 256-unit group a sigma of about 0.1 unit step, so a drawn error must stay
# well below that. Returns a dict of error (signed, in unit steps) and group
# (side and bit, p11 for the 256-unit group of P).
proc measure::unit_error {rows} {
    variable group_sizes
    set result [weights $rows]
    set count [llength $group_sizes]
    set worst [dict create error 0.0 group ""]
    foreach side {p n} {
        set bit $count
        foreach weight [dict get $result weights_$side] size $group_sizes {
            incr bit -1
            set error [expr {$weight - $size}]
            if {[dict get $worst group] eq "" || abs($error) > abs([dict get $worst error])} {
                dict set worst error $error
                dict set worst group $side$bit
            }
        }
    }
    return $worst
}

# -----------------------------------------------------------------------------
# Code edges at mid-scale
# -----------------------------------------------------------------------------

# The converter's own LSB in volts from two conversions far apart, rows of
# input and code. Each code stands for its centre, so the LSB is good to one
# code over the span, and the span must hold 256 codes or more.
proc measure::own_lsb {rows} {
    set pairs [pairs $rows]
    if {[llength $pairs] != 2} {
        error "the own LSB needs two conversions, not [llength $pairs]"
    }
    lassign $pairs low high
    set codes [expr {[lindex $high 1] - [lindex $low 1]}]
    set volts [expr {[lindex $high 0] - [lindex $low 0]}]
    if {$volts <= 0.0 || $codes <= 0} {
        error "the own LSB needs a higher code for the higher input: '$low' and '$high'"
    }
    if {$codes < 256} {
        error "the own LSB needs 256 codes between its conversions, not $codes"
    }
    return [expr {$volts / $codes}]
}

# Brackets one code wide of the edges into the given codes, for an LSB in
# volts: the edge into code k between the ideal centres of codes k - 1 and
# k, the edge into 512 lying at zero. Returns a dict of edge and its low and
# high input. No conversion has judged the ends yet.
proc measure::ideal_brackets {edges lsb} {
    if {$lsb <= 0.0} {
        error "the LSB must be positive, not $lsb"
    }
    set brackets [dict create]
    foreach edge $edges {
        if {![string is integer -strict $edge] || $edge < 1 || $edge > 1023} {
            error "an edge is a code of 1 to 1023, not '$edge'"
        }
        set high [expr {($edge - 511.5) * $lsb}]
        dict set brackets $edge [list [expr {$high - $lsb}] $high]
    }
    return $brackets
}

# Ends of the brackets that none of the converted inputs (volts) has judged,
# as rows of edge, end (low or high) and input
proc measure::unjudged_ends {brackets converted} {
    set ends {}
    dict for {edge bracket} $brackets {
        foreach end {low high} volts $bracket {
            set judged 0
            foreach input $converted {
                if {abs([number $input "input"] - $volts) < 1e-9} {
                    set judged 1
                }
            }
            if {!$judged} {
                lappend ends [list $edge $end $volts]
            }
        }
    }
    return $ends
}

# Judges bracket ends from their conversions, rows of input and code in the
# order of the ends: the low end of the edge into k must convert below k and
# the high end to k or more, or the edge lies outside its bracket. Returns
# the count of ends judged.
proc measure::confirm_ends {ends rows} {
    set pairs [pairs $rows]
    if {[llength $pairs] != [llength $ends]} {
        error "[llength $ends] bracket ends need as many conversions, not [llength $pairs]"
    }
    foreach end $ends pair $pairs {
        lassign $end edge side volts
        lassign $pair input code
        if {abs($input - $volts) > 1e-7} {
            error "the conversion at $input V is not the bracket end at $volts V"
        }
        if {($side eq "low" && $code >= $edge) || ($side eq "high" && $code < $edge)} {
            error "the edge into $edge lies outside its bracket: the $side end at $volts V converts to $code"
        }
    }
    return [llength $ends]
}

# Inputs that halve each bracket, in the order of the edges
proc measure::bracket_middles {brackets} {
    set middles {}
    dict for {edge bracket} $brackets {
        lassign $bracket low high
        lappend middles [expr {($low + $high) / 2.0}]
    }
    return $middles
}

# One bisection step: rows of input and code, one a bracket in the order
# of the edges, each inside its bracket. A code of k or more moves the high
# end of the edge into k, any other code the low end.
proc measure::bisect {brackets rows} {
    set pairs [pairs $rows]
    if {[llength $pairs] != [dict size $brackets]} {
        error "[dict size $brackets] brackets need as many conversions, not [llength $pairs]"
    }
    set result [dict create]
    foreach {edge bracket} $brackets pair $pairs {
        lassign $bracket low high
        lassign $pair volts code
        if {$volts <= $low || $volts >= $high} {
            error "the conversion at $volts V lies outside the bracket of the edge into $edge, $low to $high V"
        }
        if {$code >= $edge} {
            dict set result $edge [list $low $volts]
        } else {
            dict set result $edge [list $volts $high]
        }
    }
    return $result
}

# Widths and DNL of the codes between consecutive edges, each edge taken at
# the middle of its bracket, against the given LSB. Returns a dict of edges
# (volts), widths (LSB, one a code from the lowest edge's code up), worst
# (the largest DNL magnitude), code and dnl (its code and signed DNL).
proc measure::edge_dnl {brackets lsb} {
    if {$lsb <= 0.0} {
        error "the LSB must be positive, not $lsb"
    }
    if {[dict size $brackets] < 2} {
        error "code widths need two edges or more, not [dict size $brackets]"
    }
    set edges [bracket_middles $brackets]
    set codes [dict keys $brackets]
    set result [dict create edges $edges widths {} worst -1.0]
    for {set k 0} {$k < [llength $edges] - 1} {incr k} {
        set code [lindex $codes $k]
        if {[lindex $codes [expr {$k + 1}]] != $code + 1} {
            error "the edges into $code and [lindex $codes [expr {$k + 1}]] are not one code apart"
        }
        set width [expr {([lindex $edges [expr {$k + 1}]] - [lindex $edges $k]) / $lsb}]
        if {$width <= 0.0} {
            error "the edge into [expr {$code + 1}] lies at or below the edge into $code"
        }
        dict lappend result widths $width
        set dnl [expr {$width - 1.0}]
        if {abs($dnl) > [dict get $result worst]} {
            dict set result worst [expr {abs($dnl)}]
            dict set result code $code
            dict set result dnl $dnl
        }
    }
    return $result
}

# -----------------------------------------------------------------------------
# Model parameters from block runs
# -----------------------------------------------------------------------------

# Rows of the core run are one strobe each: conversion, kind (first, fast or
# settled), step, side switched (p, n, or - for the first decision), strobe,
# reset and first ready times in seconds, and both plates read just before the
# strobe. Inputs gives the differential input of each conversion in volts.
# Every group must switch once on each side over the conversions, each step
# with a fast and a settled strobe. Sources may narrow that: its key weights
# gives, for a group, the conversions whose switches of it count, and its key
# settling the conversions whose steps give the settling rows. Returns a dict
# of gain (from the first and last conversion), weights_p and weights_n
# (volts, group 11 first), settling rows in the form that unsettled_pct
# reads, resolve (the median strobe-to-ready time of the strobes that
# resolved, in seconds) and unresolved (their count).
proc measure::core_figures {rows inputs {sources {}}} {
    set groups 12
    set times {}
    set unresolved 0
    foreach row $rows {
        if {[llength $row] != 9} {
            error "core row needs nine fields: '$row'"
        }
        lassign $row conversion kind step side strobe reset ready top_p top_n
        if {![dict exists $inputs $conversion]} {
            error "core row of conversion '$conversion', which has no input"
        }
        if {$kind ni {first fast settled}} {
            error "core row has kind '$kind'"
        }
        if {![string is integer -strict $step] || $step < 0 || $step > $groups
                || ($kind eq "first") != ($step == 0)} {
            error "core row of kind $kind has step '$step'"
        }
        if {$side ni {p n -} || ($side eq "-") != ($step == 0)} {
            error "core row of step $step has side '$side'"
        }
        foreach word [list $strobe $reset $ready $top_p $top_n] {
            number $word "core row $conversion $kind $step"
        }
        if {[info exists plates($conversion,$kind,$step)]} {
            error "core rows repeat $kind step $step of conversion $conversion"
        }
        set plates($conversion,$kind,$step) [expr {$top_p - $top_n}]
        if {$step > 0} {
            if {[info exists switched($conversion,$step)] && $switched($conversion,$step) ne $side} {
                error "step $step of conversion $conversion switches both sides"
            }
            set switched($conversion,$step) $side
        }
        if {$reset <= $strobe} {
            error "core row resets before its strobe: '$row'"
        }
        if {$ready > $strobe && $ready < $reset} {
            lappend times [expr {$ready - $strobe}]
        } else {
            incr unresolved
        }
    }

    # Gain from the first decisions of two unequal inputs
    set conversions [lsort -integer [dict keys $inputs]]
    if {[llength $conversions] < 2} {
        error "the gain needs two conversions, not [llength $conversions]"
    }
    foreach conversion $conversions {
        if {![info exists plates($conversion,first,0)]} {
            error "conversion $conversion has no first decision"
        }
    }
    set low [lindex $conversions 0]
    set high [lindex $conversions end]
    set span [expr {[dict get $inputs $high] - [dict get $inputs $low]}]
    if {$span == 0.0} {
        error "the inputs are all equal"
    }
    set gain [expr {($plates($high,first,0) - $plates($low,first,0)) / $span}]

    # Conversions that each group's weight and the settling rows come from
    foreach key [dict keys $sources] {
        if {$key ni {weights settling}} {
            error "core sources have key '$key'"
        }
    }
    set settled_from $conversions
    if {[dict exists $sources settling]} {
        set settled_from [dict get $sources settling]
    }
    for {set group 0} {$group < $groups} {incr group} {
        set weighed_from($group) $conversions
    }
    if {[dict exists $sources weights]} {
        dict for {group chosen} [dict get $sources weights] {
            if {![info exists weighed_from($group)]} {
                error "core sources name group '$group'"
            }
            set weighed_from($group) $chosen
        }
    }
    set named $settled_from
    foreach group [array names weighed_from] {
        lappend named {*}$weighed_from($group)
    }
    foreach conversion $named {
        if {$conversion ni $conversions} {
            error "core sources name conversion '$conversion', which has no input"
        }
    }

    # Settled steps: a P group lowers the differential, an N group raises it
    set figures [dict create gain $gain]
    set settling {}
    foreach conversion $conversions {
        set settles [expr {$conversion in $settled_from}]
        if {$settles} {
            lappend settling "$conversion slow 0 $plates($conversion,first,0)"
        }
        set before $plates($conversion,first,0)
        for {set step 1} {$step <= $groups} {incr step} {
            foreach kind {fast settled} {
                if {![info exists plates($conversion,$kind,$step)]} {
                    error "conversion $conversion lacks its $kind strobe of step $step"
                }
            }
            set after $plates($conversion,settled,$step)
            set group [expr {$groups - $step}]
            set side $switched($conversion,$step)
            if {$conversion in $weighed_from($group)} {
                if {[info exists weight($side,$group)]} {
                    error "group $side$group switches in two conversions"
                }
                set weight($side,$group) [expr {$side eq "p" ? $before - $after : $after - $before}]
            }
            if {$settles} {
                lappend settling "$conversion slow $step $after"
                lappend settling "$conversion fast $step $plates($conversion,fast,$step)"
            }
            set before $after
        }
    }
    foreach side {p n} {
        set weights {}
        for {set group [expr {$groups - 1}]} {$group >= 0} {incr group -1} {
            if {![info exists weight($side,$group)]} {
                error "group $side$group never switches"
            }
            if {$weight($side,$group) <= 0.0} {
                error "group $side$group moves its plate the wrong way by [format %.4g $weight($side,$group)] V"
            }
            lappend weights $weight($side,$group)
        }
        dict set figures weights_$side $weights
    }
    dict set figures settling $settling

    # Median ready time, which needs most strobes resolved
    set count [llength $times]
    if {$count == 0 || $unresolved > $count} {
        error "only $count of [expr {$count + $unresolved}] strobes resolved"
    }
    set times [lsort -real $times]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        set resolve [lindex $times $middle]
    } else {
        set resolve [expr {([lindex $times $middle] + [lindex $times [expr {$middle - 1}]]) / 2.0}]
    }
    dict set figures resolve $resolve
    dict set figures unresolved $unresolved
    return $figures
}

# The hold rows of droop, cases plus and minus. Returns the change of the
# held differential in volts at the plus input, from the part of the two
# changes that follows the input's sign.
proc measure::droop_volts {rows} {
    variable lsb
    set droops [droop $rows]
    foreach case {plus minus} {
        if {![dict exists $droops $case]} {
            error "no hold row of case $case"
        }
    }
    if {[dict size $droops] != 3} {
        error "hold rows need the cases plus and minus alone"
    }
    return [expr {([dict get $droops plus] - [dict get $droops minus]) / 2.0 * $lsb}]
}

# Points are common mode and the input difference at which the decision
# turns, in volts. Returns the offset that the model adds to the P side at
# 0.5 V common mode, which is minus that difference, and its change per volt
# of common mode, from the line through the points.
proc measure::offset_line {points {common 0.5}} {
    if {[llength $points] != 2} {
        error "the offset line needs two common modes, not [llength $points]"
    }
    lassign $points first second
    lassign $first common_1 turn_1
    lassign $second common_2 turn_2
    foreach word [list $common_1 $turn_1 $common_2 $turn_2] {
        number $word "offset point"
    }
    if {$common_1 == $common_2} {
        error "the offset points share their common mode"
    }
    set drift [expr {-($turn_2 - $turn_1) / ($common_2 - $common_1)}]
    set offset [expr {-$turn_1 + $drift * ($common - $common_1)}]
    return [list $offset $drift]
}

# -----------------------------------------------------------------------------
# Kick
# -----------------------------------------------------------------------------

# Rows are: conversion kind step side top_p top_n window, the plates before
# a strobe and their difference averaged over the integration window. Inputs
# map each conversion to its volts, and sides to the sides its steps take
# (1 for P), which the rows must follow. The move of each row, window less
# the difference before the strobe, is fitted by least squares as
#
#   move = gain x difference + imbalance x (units down on P - units down on N)
#          + first x (1 for a first decision P, -1 for N)
#
# and the three terms are returned as a dict, in volts and volts per unit.
proc measure::kick {rows inputs sides {sizes {256 128 64 64 32 16 8 8 4 2 1 1}}} {
    set sums [lrepeat 3 [lrepeat 3 0.0]]
    set targets [lrepeat 3 0.0]
    set first_signs {}
    set count 0
    foreach row $rows {
        if {[llength $row] != 7} {
            error "kick row needs seven fields: '$row'"
        }
        lassign $row conversion kind step side top_p top_n window
        foreach word [list $top_p $top_n $window] {
            number $word "kick row $conversion $step"
        }
        if {![dict exists $inputs $conversion] || ![dict exists $sides $conversion]} {
            error "kick row of conversion '$conversion', which has no input"
        }
        if {![string is integer -strict $step] || $step < 1 || $step > [llength $sizes]} {
            error "kick row has step '$step'"
        }
        set taken [dict get $sides $conversion]
        if {$side ne ([lindex $taken [expr {$step - 1}]] ? "p" : "n")} {
            error "kick row $conversion $step takes side '$side' against its conversion"
        }
        set imbalance 0
        foreach size [lrange $sizes 0 [expr {$step - 1}]] p [lrange $taken 0 [expr {$step - 1}]] {
            incr imbalance [expr {$p ? $size : -$size}]
        }
        set sign [expr {[dict get $inputs $conversion] > 0 ? 1.0 : -1.0}]
        dict set first_signs $sign 1
        set difference [expr {$top_p - $top_n}]
        set terms [list $difference [expr {double($imbalance)}] $sign]
        set move [expr {$window - $difference}]
        for {set i 0} {$i < 3} {incr i} {
            for {set j 0} {$j < 3} {incr j} {
                lset sums $i $j [expr {[lindex $sums $i $j] + [lindex $terms $i] * [lindex $terms $j]}]
            }
            lset targets $i [expr {[lindex $targets $i] + [lindex $terms $i] * $move}]
        }
        incr count
    }
    if {$count < 4 || [dict size $first_signs] != 2} {
        error "the kick fit needs rows of first decisions of both signs, not $count rows"
    }
    lassign [solve3 $sums $targets] gain imbalance first
    return [dict create gain $gain imbalance $imbalance first $first]
}

# x of a x = b for the 3 by 3 normal equations, by Cramer's rule
proc measure::solve3 {a b} {
    # The determinant of normal equations is at most the product of their
    # diagonal, and far below it where two terms follow each other.
    set det [determinant3 $a]
    set diagonal [expr {[lindex $a 0 0] * [lindex $a 1 1] * [lindex $a 2 2]}]
    if {!($diagonal > 0.0) || abs($det) <= 1e-9 * $diagonal} {
        error "the kick rows cannot tell the terms apart"
    }
    set x {}
    for {set column 0} {$column < 3} {incr column} {
        set m $a
        for {set i 0} {$i < 3} {incr i} {
            lset m $i $column [lindex $b $i]
        }
        lappend x [expr {[determinant3 $m] / $det}]
    }
    return $x
}

proc measure::determinant3 {m} {
    lassign $m r0 r1 r2
    lassign $r0 a b c
    lassign $r1 d e f
    lassign $r2 g h i
    return [expr {$a * ($e * $i - $f * $h) - $b * ($d * $i - $f * $g) + $c * ($d * $h - $e * $g)}]
}

# Names of the model's parameter file, in its order
namespace eval measure {
    variable parameter_names {gain}
    foreach side {p n} {
        for {set group 11} {$group >= 0} {incr group -1} {
            lappend parameter_names weight_$side$group
        }
    }
    lappend parameter_names unsettled droop offset offset_drift noise resolve
    lappend parameter_names kick_gain kick_imbalance kick_first
}

# The parameter file from a dict of every name, one name and value a line
# after the comment lines given
proc measure::parameter_text {values {comments {}}} {
    variable parameter_names
    foreach name [dict keys $values] {
        if {$name ni $parameter_names} {
            error "the model has no parameter $name"
        }
    }
    set lines {}
    foreach comment $comments {
        lappend lines "# $comment"
    }
    foreach name $parameter_names {
        if {![dict exists $values $name]} {
            error "no value for parameter $name"
        }
        lappend lines [format "%-13s %.9g" $name [number [dict get $values $name] $name]]
    }
    return [join $lines \n]\n
}

# -----------------------------------------------------------------------------
# Agreement
# -----------------------------------------------------------------------------

# Two transfer records, input and code a row, of the same inputs in any
# order. Inputs match within a microvolt. Returns the largest code distance.
proc measure::code_difference {transistor model} {
    set first [pairs $transistor]
    set second [pairs $model]
    if {[llength $first] != [llength $second]} {
        error "the records hold [llength $first] and [llength $second] codes"
    }
    set worst 0
    foreach pair $first {
        lassign $pair volts code
        set found [lmap other $second {
            if {abs([lindex $other 0] - $volts) >= 1e-6} continue
            lindex $other 1
        }]
        if {[llength $found] != 1} {
            error "input [format %.6f $volts] V appears [llength $found] times in the model record"
        }
        set distance [expr {abs($code - [lindex $found 0])}]
        if {$distance > $worst} {
            set worst $distance
        }
    }
    return $worst
}

# The figures a script printed as "name = number", each name once
proc measure::printed {text names} {
    set figures [dict create]
    foreach name $names {
        set values [regexp -all -inline -line "^$name = (\\S+)\$" $text]
        if {[llength $values] != 2} {
            error "the output has [expr {[llength $values] / 2}] lines of $name, not one"
        }
        dict set figures $name [number [lindex $values 1] $name]
    }
    return $figures
}

# -----------------------------------------------------------------------------
# Model records
# -----------------------------------------------------------------------------

# Rows are: input and code of a coherent record, a tone of the given whole
# number of cycles. A sine of that frequency with an offset is fitted by least
# squares, which over whole cycles reduces to the projections on cosine and
# sine. Whatever the fit leaves is noise and distortion. Returns SNDR in dB.
proc measure::sndr_db {rows cycles} {
    set pairs [pairs $rows]
    set count [llength $pairs]
    if {$count < 16} {
        error "a tone record needs 16 codes or more, not $count"
    }
    if {![string is integer -strict $cycles] || $cycles < 1 || 2 * $cycles >= $count} {
        error "cycles must be a whole number from 1 to below half of $count: '$cycles'"
    }
    set pi [expr {acos(-1.0)}]

    # Projections
    set sum 0.0; set cosine 0.0; set sine 0.0
    set n 0
    foreach pair $pairs {
        set code  [lindex $pair 1]
        set phase [expr {2.0 * $pi * (($cycles * $n) % $count) / $count}]
        set sum    [expr {$sum + $code}]
        set cosine [expr {$cosine + $code * cos($phase)}]
        set sine   [expr {$sine + $code * sin($phase)}]
        incr n
    }
    set mean      [expr {$sum / $count}]
    set in_phase  [expr {2.0 * $cosine / $count}]
    set quadrature [expr {2.0 * $sine / $count}]

    # Residue
    set residue 0.0
    set n 0
    foreach pair $pairs {
        set phase [expr {2.0 * $pi * (($cycles * $n) % $count) / $count}]
        set fit   [expr {$mean + $in_phase * cos($phase) + $quadrature * sin($phase)}]
        set residue [expr {$residue + ([lindex $pair 1] - $fit) ** 2}]
        incr n
    }
    set signal [expr {($in_phase ** 2 + $quadrature ** 2) / 2.0}]
    set noise  [expr {$residue / $count}]
    if {$signal < 1.0} {
        error "the record holds no tone at $cycles cycles"
    }
    if {$noise == 0.0} {
        error "the record fits the tone exactly, which no converter does"
    }
    return [expr {10.0 * log10($signal / $noise)}]
}

# Rows are: input and code of a ramp that passes both end codes. A code's
# DNL is its count of conversions against the mean count of the codes between
# the ends, less one. Returns the worst magnitude, its code and its signed
# DNL, as a dict with keys worst, code and dnl.
proc measure::dnl {rows {codes 1024}} {
    set pairs [pairs $rows]
    for {set code 0} {$code < $codes} {incr code} {
        set counts($code) 0
    }
    foreach pair $pairs {
        set code [lindex $pair 1]
        if {$code >= $codes} {
            error "code $code is beyond the $codes codes"
        }
        incr counts($code)
    }
    set last [expr {$codes - 1}]
    if {$counts(0) == 0 || $counts($last) == 0} {
        error "the ramp does not reach both end codes, 0 and $last"
    }
    set inner 0
    for {set code 1} {$code < $last} {incr code} {
        incr inner $counts($code)
    }
    set mean [expr {double($inner) / ($codes - 2)}]
    if {$mean < 4.0} {
        error "the ramp gives [format %.2f $mean] conversions a code, fewer than 4"
    }
    set result [dict create worst -1.0 code -1 dnl 0.0]
    for {set code 1} {$code < $last} {incr code} {
        set dnl [expr {$counts($code) / $mean - 1.0}]
        if {abs($dnl) > [dict get $result worst]} {
            set result [dict create worst [expr {abs($dnl)}] code $code dnl $dnl]
        }
    }
    return $result
}

# -----------------------------------------------------------------------------
# Operating point
# -----------------------------------------------------------------------------

# How ngspice reached the operating point of a run, from its log: direct
# when Newton converged from the start, stepped after gmin or source
# stepping, transient after the transient fallback, failed when none did.
# The run's own mark line must follow a reached point, so a log that ends
# early or belongs to another deck stops the figure.
proc measure::operating_point {text mark} {
    if {[regexp -line -nocase {transient op failed|timestep too small|could not be simulated|simulation\(s\) aborted} $text]} {
        return failed
    }
    if {![regexp -line "^$mark\$" $text]} {
        error "the log has neither an operating point failure nor the line '$mark'"
    }
    if {[regexp -line -nocase {transient op started} $text]} {
        return transient
    }
    if {[regexp -line -nocase {starting (dynamic |true )?gmin stepping|starting source stepping} $text]} {
        return stepped
    }
    return direct
}

# Inputs whose operating point was not reached directly
proc measure::failed_points {outcomes} {
    if {[llength $outcomes] == 0} {
        error "no operating point runs"
    }
    set count 0
    foreach outcome $outcomes {
        if {$outcome ni {direct stepped transient failed}} {
            error "unknown operating point outcome '$outcome'"
        }
        if {$outcome ne "direct"} {
            incr count
        }
    }
    return $count
}

# The supply that a run printed as supply_end, which must be within 1% of
# vdd, so a run that ends before the fixture's supplies are up stops the
# figure
proc measure::supply_end {text vdd} {
    if {![regexp -line {^supply_end\s*=\s*(\S+)} $text -> volts]} {
        error "the log holds no supply_end"
    }
    set volts [number $volts supply_end]
    if {abs($volts - $vdd) > 0.01 * $vdd} {
        error "the run ends with the supply at $volts V, not at $vdd V"
    }
    return $volts
}
