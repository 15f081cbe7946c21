# =============================================================================
# track.tcl  Sampler tracking error in LSB
# =============================================================================

source [file join [file dirname [info script]] measure.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh track.tcl track.txt rows"
    exit 2
}
lassign $argv path count
if {[catch {
    set rows [measure::read_rows $path]
    if {[llength $rows] != $count} {
        error "$path holds [llength $rows] rows, not $count"
    }
    lassign [measure::track_error $rows] check end
} message]} {
    puts stderr "track.tcl: $message"
    exit 1
}
puts [format "track_error_end_lsb = %.4f" $end]
puts [format "track_error_lsb = %.4f" $check]
