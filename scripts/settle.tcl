# =============================================================================
# settle.tcl  Bias settling time, the later of the starts
# =============================================================================

source [file join [file dirname [info script]] measure.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh settle.tcl folder starts"
    exit 2
}
lassign $argv folder count
if {[catch {
    set starts [measure::read_rows [file join $folder enable.txt]]
    if {[llength $starts] != $count} {
        error "enable.txt names [llength $starts] starts, not $count"
    }
    set records {}
    foreach start $starts {
        lassign $start name enable
        lappend records [list $name $enable [measure::read_rows [file join $folder start_$name.txt]]]
    }
    set times [measure::latest_settle $records]
} message]} {
    puts stderr "settle.tcl: $message"
    exit 1
}
dict for {name time} $times {
    if {$name ne "worst"} {
        puts [format "settle_%s_ns = %.2f" $name $time]
    }
}
puts [format "settle_ns = %.2f" [dict get $times worst]]
