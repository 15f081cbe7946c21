# =============================================================================
# wakeup.tcl  Time to the first code and its error
# =============================================================================

source [file join [file dirname [info script]] measure.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh wakeup.tcl wakeup.txt cases"
    exit 2
}
lassign $argv path count
if {[catch {
    set rows [measure::read_rows $path]
    if {[llength $rows] != $count} {
        error "$path holds [llength $rows] cases, not $count"
    }
    lassign [measure::wakeup $rows] time error
} message]} {
    puts stderr "wakeup.tcl: $message"
    exit 1
}
puts [format "first_code_ns = %.2f" $time]
puts [format "first_code_error_lsb = %d" $error]
