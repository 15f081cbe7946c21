# =============================================================================
# transfer.tcl  Code error and fit error of DC conversions
# =============================================================================

source [file join [file dirname [info script]] measure.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh transfer.tcl codes.txt conversions"
    exit 2
}
lassign $argv path count
if {[catch {
    set rows [measure::read_rows $path]
    if {[llength $rows] != $count} {
        error "$path holds [llength $rows] conversions, not $count"
    }
    set code_error [measure::code_error $rows]
    set fit_error  [measure::fit_error $rows]
} message]} {
    puts stderr "transfer.tcl: $message"
    exit 1
}
puts [format "code_error_lsb = %d" $code_error]
puts [format "fit_error_lsb = %.3f" $fit_error]
