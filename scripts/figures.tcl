# =============================================================================
# figures.tcl  Bench figures from the files a bench writes
# =============================================================================

source [file join [file dirname [info script]] measure.tcl]

namespace eval figures {}

# Rows of one file of the bench folder, as many as the bench writes
proc figures::rows {folder name count} {
    set rows [measure::read_rows [file join $folder $name]]
    if {[llength $rows] != $count} {
        error "$name holds [llength $rows] rows, not $count"
    }
    return $rows
}

# One figure a case, named prefix_case_unit, and the worst as prefix_unit
proc figures::by_case {values prefix unit format {worst ""}} {
    set figures {}
    dict for {case value} $values {
        if {$case eq "worst"} {
            set name [expr {$worst eq "" ? "${prefix}_$unit" : $worst}]
        } else {
            set name ${prefix}_${case}_$unit
        }
        lappend figures $name [format $format $value]
    }
    return $figures
}

# -----------------------------------------------------------------------------
# Figures of each bench, as name and value
# -----------------------------------------------------------------------------

proc figures::transfer {folder} {
    set rows [rows $folder codes.txt 8]
    lassign [measure::transfer_gain $rows] gain_error low high
    return [list code_error_lsb [measure::code_error $rows] \
                 fit_error_lsb  [format %.3f [measure::fit_error $rows]] \
                 gain_error_pct [format %.3f $gain_error] \
                 input_low_v    [format %.4f $low] \
                 input_high_v   [format %.4f $high]]
}

proc figures::unsettled {folder} {
    set rows [measure::read_rows [file join $folder steps.txt]]
    return [list unsettled_pct [format %.4f [measure::unsettled_pct $rows]]]
}

# power_uw checks that the file holds its one row.
proc figures::power {folder} {
    set rows [measure::read_rows [file join $folder supplies.txt]]
    return [list power_uw [format %.3f [measure::power_uw $rows]]]
}

proc figures::wakeup {folder} {
    lassign [measure::wakeup [rows $folder wakeup.txt 3]] time error estimate
    return [list first_code_ns [format %.2f $time] first_code_error_lsb $error \
                 first_input_error_lsb [format %.3f $estimate]]
}

proc figures::sleep {folder} {
    set currents [measure::drawn_current [rows $folder currents.txt 2]]
    return [by_case $currents sleep ua %.4f sleep_current_ua]
}

# The start-up bench writes the enable time of each start to enable.txt and
# the bias current of each to start_NAME.txt.
proc figures::settle {folder} {
    set records {}
    foreach start [rows $folder enable.txt 2] {
        lassign $start name enable
        lappend records [list $name $enable [measure::read_rows [file join $folder start_$name.txt]]]
    }
    return [by_case [measure::latest_settle $records] settle ns %.2f]
}

proc figures::resolve {folder} {
    lassign [measure::resolve [rows $folder strobes.txt 32]] large lsb wrong
    return [list resolve_ns [format %.4f $large] resolve_lsb_ns [format %.4f $lsb] \
                 wrong_decisions $wrong]
}

proc figures::droop {folder} {
    return [by_case [measure::droop [rows $folder held.txt 2]] droop lsb %.4f]
}

proc figures::track {folder} {
    lassign [measure::track_error [rows $folder track.txt 4]] check end
    return [list track_error_end_lsb [format %.4f $end] track_error_lsb [format %.4f $check]]
}

proc figures::offset {folder} {
    return [list offset_mv [format %.4f [measure::offset_mv [rows $folder offset.txt 14]]]]
}

proc figures::noise {folder} {
    return [list noise_uv [format %.2f [measure::worst_noise [rows $folder noise.txt 2]]]]
}

# The worst groups are printed as bot net names, p11 for the 256-unit group.
proc figures::weights {folder} {
    set rows [rows $folder plates.txt 13]
    set result [measure::weights $rows]
    set error [measure::unit_error $rows]
    puts "worst group bot[dict get $result worst_group]"
    puts "worst unit error bot[dict get $error group]"
    return [list worst_fraction      [format %.4f [dict get $result worst_fraction]] \
                 worst_deviation_lsb [format %.4f [dict get $result worst_deviation]] \
                 unit_error          [format %.4f [expr {abs([dict get $error error])}]] \
                 unit_error_signed   [format %.4f [dict get $error error]] \
                 swing_p_v           [format %.5f [dict get $result swing_p]] \
                 swing_n_v           [format %.5f [dict get $result swing_n]]]
}

# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

set kinds {transfer unsettled power wakeup sleep settle resolve droop track noise weights offset}
if {[llength $argv] != 2 || [lindex $argv 0] ni $kinds} {
    puts stderr "usage: tclsh figures.tcl kind folder, with kind one of: $kinds"
    exit 2
}
lassign $argv kind folder
if {[catch {figures::$kind $folder} figures]} {
    puts stderr "figures.tcl $kind: $figures"
    exit 1
}
foreach {name value} $figures {
    puts "$name = $value"
}
