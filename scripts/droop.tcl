# =============================================================================
# droop.tcl  Change of the held differential in LSB
# =============================================================================

source [file join [file dirname [info script]] measure.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh droop.tcl held.txt cases"
    exit 2
}
lassign $argv path count
if {[catch {
    set rows [measure::read_rows $path]
    if {[llength $rows] != $count} {
        error "$path holds [llength $rows] cases, not $count"
    }
    set droops [measure::droop $rows]
} message]} {
    puts stderr "droop.tcl: $message"
    exit 1
}
dict for {case droop} $droops {
    if {$case ne "worst"} {
        puts [format "droop_%s_lsb = %.4f" $case $droop]
    }
}
puts [format "droop_lsb = %.4f" [dict get $droops worst]]
