# =============================================================================
# flow_figures.tcl  Figures of the flow from its reports
# =============================================================================

namespace eval flowfig {}

# -----------------------------------------------------------------------------
# Files and numbers
# -----------------------------------------------------------------------------

proc flowfig::read_text {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc flowfig::number {word what} {
    if {![string is double -strict $word]} {
        error "$what: '$word' is not a number"
    }
    return $word
}

# -----------------------------------------------------------------------------
# Slack
# -----------------------------------------------------------------------------
# The timing session of each corner prints 'setup_slack X' and 'hold_slack X'
# once. A slack of 1e29 or more is OpenSTA's infinity: no path was timed.
proc flowfig::slacks {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^(setup|hold)_slack\s+(\S+)\s*$} $line -> kind value]} {
            if {[dict exists $found $kind]} {
                error "$kind slack printed twice"
            }
            set value [number $value "$kind slack"]
            if {abs($value) >= 1e29} {
                error "$kind slack is infinite: no path was timed"
            }
            dict set found $kind $value
        }
    }
    foreach kind {setup hold} {
        if {![dict exists $found $kind]} {
            error "no $kind slack in the timing report"
        }
    }
    return $found
}

# Least slack of each kind over corners, from a dict of corner to slacks
proc flowfig::worst_slacks {corners} {
    if {[dict size $corners] == 0} {
        error "no corner was timed"
    }
    set worst {}
    dict for {corner slacks} $corners {
        foreach kind {setup hold} {
            set value [dict get $slacks $kind]
            if {![dict exists $worst $kind] || $value < [dict get $worst $kind]} {
                dict set worst $kind $value
            }
        }
    }
    return $worst
}

# -----------------------------------------------------------------------------
# Violations
# -----------------------------------------------------------------------------
# The detailed router lists one 'violation type:' line a violation. It
# writes the file even when clean, so a missing file fails.
proc flowfig::route_violations {text} {
    return [regexp -all -line {^\s*violation type:} $text]
}

# Each run of check_antennas logs 'Found N net violations.'; the last one
# follows the final detailed route.
proc flowfig::antenna_violations {text} {
    set counts [regexp -all -inline {Found (\d+) net violations} $text]
    if {[llength $counts] == 0} {
        error "the routing log has no count of antenna violations"
    }
    return [lindex $counts end]
}

# A KLayout report database holds one <item> a violation. Items of a rule
# whose description is a global or chip-area density are returned apart, by
# rule name; every other item counts.
proc flowfig::layout_violations {text} {
    if {![regexp {^\s*(<\?xml[^>]*>\s*)?<report-database>} $text]
        || ![regexp {</report-database>\s*$} $text]} {
        error "the layout rule report is not a whole report database"
    }
    set density {}
    foreach {- name description} [regexp -all -inline \
            {<category>\s*<name>([^<]*)</name>\s*<description>([^<]*)</description>} $text] {
        if {[regexp -nocase {global .*density|coverage ratio for any .* chip area} $description]} {
            lappend density $name
        }
    }
    set items [regexp -all -inline \
        {<item>\s*(?:<tags\s*/>|<tags>[^<]*</tags>)?\s*<category>'?([^<']*)'?</category>} $text]
    if {[llength $items] / 2 != [regexp -all {<item>} $text]} {
        error "an item of the layout rule report names no rule"
    }
    set local 0
    set found {}
    foreach {- name} $items {
        if {$name ni $density} {
            incr local
        } elseif {$name ni $found} {
            lappend found $name
        }
    }
    return [dict create local $local density $found]
}

# -----------------------------------------------------------------------------
# Size
# -----------------------------------------------------------------------------
# Standard cells and their area from the metrics of the final report
proc flowfig::size {text} {
    set size {}
    foreach {key name} {
        finish__design__instance__count__stdcell cells
        finish__design__instance__area__stdcell  area_um2
    } {
        if {![regexp "\"$key\":\\s*(\[^,\}\\s\]+)" $text -> value]} {
            error "the final metrics lack $key"
        }
        dict set size $name [number $value $key]
    }
    return $size
}
