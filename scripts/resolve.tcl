# =============================================================================
# resolve.tcl  Comparator decision times and wrong decisions
# =============================================================================

source [file join [file dirname [info script]] measure.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh resolve.tcl strobes.txt strobes"
    exit 2
}
lassign $argv path count
if {[catch {
    set rows [measure::read_rows $path]
    if {[llength $rows] != $count} {
        error "$path holds [llength $rows] strobes, not $count"
    }
    lassign [measure::resolve $rows] large lsb wrong
} message]} {
    puts stderr "resolve.tcl: $message"
    exit 1
}
puts [format "resolve_ns = %.4f" $large]
puts [format "resolve_lsb_ns = %.4f" $lsb]
puts "wrong_decisions = $wrong"
