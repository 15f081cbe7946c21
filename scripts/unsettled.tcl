# =============================================================================
# unsettled.tcl  Unsettled DAC share from the settling bench
# =============================================================================

source [file join [file dirname [info script]] measure.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh unsettled.tcl steps.txt"
    exit 2
}
if {[catch {measure::unsettled_pct [measure::read_rows [lindex $argv 0]]} share]} {
    puts stderr "unsettled.tcl: $share"
    exit 1
}
puts [format "unsettled_pct = %.4f" $share]
