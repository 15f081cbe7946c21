# =============================================================================
# substrate_check.tcl  Floating substrate nodes of extracted netlists
# =============================================================================

# Usage: tclsh scripts/substrate_check.tcl CELL.spice ...
# Fails with one line a finding when a netlist holds untied_substrate, or
# another substrate node that is not a port of its subcircuit. Prints
#   substrate: N netlists, 0 floating
# when every netlist is tied.

namespace eval substrate {
    # The extraction names an untied substrate untied_substrate. The others
    # are Magic's own names for a substrate that no label reaches.
    variable untied  untied_substrate
    variable names   {untied_substrate vsubs sub sub! substrate}

    # Nodes of each element kind before its model or value
    variable node_counts {c 2 r 2 l 2 d 2 v 2 i 2 m 4 q 3 e 4 g 4 f 2 h 2 b 2}
}

# -----------------------------------------------------------------------------
# Netlist reading
# -----------------------------------------------------------------------------

# Lines of a SPICE text with continuations joined and comments dropped
proc substrate::lines {text} {
    set joined {}
    foreach line [split $text \n] {
        set line [string trim [regsub {(^|\s)[;$].*$} $line ""]]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {![llength $joined]} {
                error "continuation before any line"
            }
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }
    return $joined
}

# Nodes of one element line
proc substrate::nodes {words} {
    variable node_counts
    set kind [string tolower [string index [lindex $words 0] 0]]
    set plain [lsearch -all -inline -not -glob [lrange $words 1 end] *=*]
    if {$kind eq "x"} {
        if {[llength $plain] < 2} {
            error "instance [lindex $words 0] has no nodes"
        }
        return [lrange $plain 0 end-1]
    }
    if {![dict exists $node_counts $kind]} {
        error "unknown element [lindex $words 0]"
    }
    set count [dict get $node_counts $kind]
    if {[llength $plain] < $count} {
        error "element [lindex $words 0] has fewer than $count nodes"
    }
    return [lrange $plain 0 [expr {$count - 1}]]
}

# Floating substrate nodes of one netlist file: a list of {subcircuit node}
proc substrate::floating {file} {
    variable untied
    variable names
    if {[catch {open $file} handle]} {
        error "$file: cannot read: $handle"
    }
    set text [read $handle]
    close $handle

    set found {}
    set cell ""
    set cells 0
    if {[catch {
        foreach line [lines $text] {
            set words [regexp -all -inline {\S+} $line]
            set head [string tolower [lindex $words 0]]
            switch -glob -- $head {
                .subckt {
                    if {$cell ne ""} {
                        error "subcircuit [lindex $words 1] opens inside $cell"
                    }
                    set cell [lindex $words 1]
                    set ports [lmap port [lsearch -all -inline -not -glob [lrange $words 2 end] *=*] {
                        string tolower $port
                    }]
                    incr cells
                }
                .ends {
                    if {$cell eq ""} {
                        error ".ends outside a subcircuit"
                    }
                    set cell ""
                }
                .* {}
                default {
                    if {$cell eq ""} {
                        error "element [lindex $words 0] outside a subcircuit"
                    }
                    foreach node [nodes $words] {
                        set name [string tolower $node]
                        if {$name eq $untied || ($name in $names && $name ni $ports)} {
                            if {[list $cell $node] ni $found} {
                                lappend found [list $cell $node]
                            }
                        }
                    }
                }
            }
        }
    } problem]} {
        error "$file: $problem"
    }
    if {$cell ne ""} {
        error "$file: subcircuit $cell has no .ends"
    }
    if {!$cells} {
        error "$file: defines no subcircuit"
    }
    return $found
}

# Findings over several files, one line each
proc substrate::check {files} {
    set lines {}
    foreach file $files {
        foreach finding [floating $file] {
            lassign $finding cell node
            lappend lines "substrate: $file: $cell has the floating substrate node $node"
        }
    }
    return $lines
}

# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

if {[info exists argv0] && [file tail $argv0] eq "substrate_check.tcl"} {
    if {![llength $argv]} {
        puts stderr "usage: tclsh scripts/substrate_check.tcl CELL.spice ..."
        exit 2
    }
    if {[catch {substrate::check $argv} findings]} {
        puts stderr "substrate: $findings"
        exit 1
    }
    foreach line $findings {
        puts $line
    }
    puts "substrate: [llength $argv] netlists, [llength $findings] floating"
    exit [expr {[llength $findings] ? 1 : 0}]
}
