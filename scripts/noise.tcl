# =============================================================================
# noise.tcl  Comparator noise estimate, the worse common mode
# =============================================================================

source [file join [file dirname [info script]] measure.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh noise.tcl noise.txt levels"
    exit 2
}
lassign $argv path count
if {[catch {
    set rows [measure::read_rows $path]
    if {[llength $rows] != $count} {
        error "$path holds [llength $rows] levels, not $count"
    }
    set noise [measure::worst_noise $rows]
} message]} {
    puts stderr "noise.tcl: $message"
    exit 1
}
puts [format "noise_uv = %.2f" $noise]
