# =============================================================================
# converged.tcl  Conversion codes with the time-step control halved
# =============================================================================

# Runs outside CI, as tclsh scripts/converged.tcl [CORNER ...] (make
# converged), tt, ss_cold and ff_hot by default. At each corner runs the
# conversion bench as it stands and again from a copy of the project whose
# fixture halves the time-step control (xtrtol and the step), and prints one
# line a corner with both sets of eight codes and the count that moved.
# Exits non-zero when a code moved or a run did not finish.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

set corners [expr {[llength $argv] ? $argv : {tt ss_cold ff_hot}}]
set folder [file join $root build converged]
set fixture benches/macro_fixture.spice

# The fixture's control and its halves, each line held exactly once
set halved {
    ".option xtrtol=32"        ".option xtrtol=16"
    ".csparam time_step = 50p" ".csparam time_step = 25p"
}

proc read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# -----------------------------------------------------------------------------
# Copy with the halved control
# -----------------------------------------------------------------------------

# Every entry of the project is linked, but the benches folder, whose files
# are linked one by one beside the halved fixture, and build, where only the
# logic model and the layouts are linked.
proc halved_root {} {
    global root folder fixture halved
    set copy [file join $folder root]
    file delete -force $copy
    file mkdir [file join $copy benches] [file join $copy build]
    foreach entry [glob -directory $root -tails *] {
        if {$entry in {benches build}} continue
        file link -symbolic [file join $copy $entry] [file join $root $entry]
    }
    foreach entry {cosim layout} {
        file link -symbolic [file join $copy build $entry] [file join $root build $entry]
    }
    foreach path [glob -directory [file join $root benches] *] {
        set name [file tail $path]
        if {"benches/$name" eq $fixture} continue
        file link -symbolic [file join $copy benches $name] $path
    }
    set text [read_file [file join $root $fixture]]
    foreach {line half} $halved {
        if {[regexp -all -line "^[string map {. \\. * \\*} $line]\\s*$" $text] != 1} {
            error "$fixture does not hold '$line' on one line"
        }
        set text [string map [list $line $half] $text]
    }
    set handle [open [file join $copy $fixture] w]
    puts -nonewline $handle $text
    close $handle
    return $copy
}

# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

# One conversion bench from a project root at a corner. Returns the eight
# codes and the seconds the run took.
proc codes {project corner out} {
    set started [clock seconds]
    set here [pwd]
    cd $project
    # signoff sim exits non-zero when a row is missed, so the codes file
    # decides whether the run finished.
    catch {exec signoff sim signoff/sirca.toml conversion --corner $corner --samples 0 -j 1 --out $out 2>@1} log
    cd $here
    set seconds [expr {[clock seconds] - $started}]
    file mkdir $out
    set handle [open [file join $out sim.log] w]
    puts $handle $log
    close $handle
    set path [file join $out spec conversion $corner codes.txt]
    if {![file readable $path]} {
        error "the conversion run at $corner left no codes, see [file join $out sim.log]"
    }
    set codes {}
    foreach line [split [read_file $path] \n] {
        if {[string match "#*" $line] || [string trim $line] eq ""} continue
        if {[llength $line] != 2 || ![string is integer -strict [lindex $line 1]]} {
            error "unread line in $path: '$line'"
        }
        lappend codes [lindex $line 1]
    }
    if {[llength $codes] != 8} {
        error "$path holds [llength $codes] codes, not 8"
    }
    return [list $codes $seconds]
}

proc main {} {
    global root folder corners
    set copy [halved_root]
    set moved_total 0
    foreach corner $corners {
        lassign [codes $root $corner [file join $folder $corner base]] base base_seconds
        lassign [codes $copy $corner [file join $folder $corner halved]] half half_seconds
        set moved 0
        foreach a $base b $half {
            if {$a != $b} {
                incr moved
            }
        }
        incr moved_total $moved
        puts [format "%-8s  codes %s  halved %s  moved %d  (%d s and %d s)" \
            $corner [join $base] [join $half] $moved $base_seconds $half_seconds]
    }
    if {$moved_total > 0} {
        error "$moved_total codes moved with the time-step control halved"
    }
}

# Sourced by another script, the procedures alone
if {[file normalize $argv0] ne [file normalize [info script]]} {
    return
}
if {[catch main message]} {
    puts stderr "converged.tcl: $message"
    exit 1
}
