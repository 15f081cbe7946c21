# =============================================================================
# sleep.tcl  Power-down current, the worse of the cases
# =============================================================================

source [file join [file dirname [info script]] measure.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh sleep.tcl currents.txt cases"
    exit 2
}
lassign $argv path count
if {[catch {
    set rows [measure::read_rows $path]
    if {[llength $rows] != $count} {
        error "$path holds [llength $rows] cases, not $count"
    }
    set currents [measure::drawn_current $rows]
} message]} {
    puts stderr "sleep.tcl: $message"
    exit 1
}
dict for {case current} $currents {
    if {$case ne "worst"} {
        puts [format "sleep_%s_ua = %.4f" $case $current]
    }
}
puts [format "sleep_current_ua = %.4f" [dict get $currents worst]]
