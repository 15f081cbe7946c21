# =============================================================================
# power.tcl  Power from the analog supply and reference
# =============================================================================

source [file join [file dirname [info script]] measure.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh power.tcl supplies.txt"
    exit 2
}
if {[catch {
    set power [measure::power_uw [measure::read_rows [lindex $argv 0]]]
} message]} {
    puts stderr "power.tcl: $message"
    exit 1
}
puts [format "power_uw = %.3f" $power]
