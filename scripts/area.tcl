# =============================================================================
# area.tcl  Area estimate of each analog block from its devices
# =============================================================================

# Usage: tclsh scripts/area.tcl cells/sirca_sampler.spice ...
# Prints one line a top subcircuit of each file:
#   block = area_um2 (mos um2, mim um2, resistor um2)
# The footprints below are estimates for a first floorplan, not a layout.

namespace eval area {
    # MOS finger: gate plus 0.5 um of diffusion and contact each side, and
    # 0.3 um of poly end each way; block routing doubles it.
    variable mos_extension   1.0
    variable mos_end         0.6
    variable mos_routing     2.0
    # MIM: 0.6 um plate enclosure and 0.6 um spacing each side
    variable mim_extension   1.2
    # rppd: 0.5 um of contact head at each end, 0.4 um spacing
    variable resistor_length 1.0
    variable resistor_width  0.4
}

# -----------------------------------------------------------------------------
# Netlist reading
# -----------------------------------------------------------------------------

# Value of a SPICE number with a scale suffix, in base units
proc area::number {text} {
    set text [string tolower $text]
    if {![regexp {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[munpfk]?)} $text -> value suffix]} {
        error "not a number: '$text'"
    }
    set scale [dict get {"" 1 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} $suffix]
    return [expr {$value * $scale}]
}

# Subcircuits of the given text: name -> {pins defaults body}
proc area::subcircuits {text} {
    set found {}
    set lines {}
    foreach line [split $text \n] {
        if {[string match "+*" $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set name ""
    foreach line $lines {
        set line [string trim [regsub {;.*$} $line ""]]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            set name [lindex $words 1]
            set pins {}
            set defaults {}
            foreach word [lrange $words 2 end] {
                if {[regexp {^([^=]+)=(.+)$} $word -> key value]} {
                    dict set defaults [string tolower $key] $value
                } else {
                    lappend pins $word
                }
            }
            dict set found $name [list $pins $defaults {}]
        } elseif {$head eq ".ends"} {
            set name ""
        } elseif {$name ne ""} {
            set entry [dict get $found $name]
            lset entry 2 [concat [lindex $entry 2] [list $words]]
            dict set found $name $entry
        }
    }
    return $found
}

# Value of a parameter text, with {name} taken from the given parameters
proc area::evaluate {text parameters} {
    if {[regexp {^\{(\w+)\}$} $text -> key]} {
        set key [string tolower $key]
        if {![dict exists $parameters $key]} {
            error "parameter $key has no value"
        }
        return [evaluate [dict get $parameters $key] $parameters]
    }
    return [number $text]
}

# -----------------------------------------------------------------------------
# Footprints
# -----------------------------------------------------------------------------

# Sum of footprints in um2 below one subcircuit: {mos mim resistor}
proc area::footprint {library name parameters} {
    variable mos_extension
    variable mos_end
    variable mos_routing
    variable mim_extension
    variable resistor_length
    variable resistor_width
    set total {0.0 0.0 0.0}
    lassign [dict get $library $name] pins defaults body
    set scope [dict merge $defaults $parameters]
    foreach words $body {
        if {![string match -nocase x* [lindex $words 0]]} continue
        set values {}
        set model ""
        foreach word [lrange $words 1 end] {
            if {[regexp {^([^=]+)=(.+)$} $word -> key value]} {
                dict set values [string tolower $key] [evaluate $value $scope]
            } else {
                set model $word
            }
        }
        set size [dict merge {w 0 l 0 ng 1} $values]
        set w [expr {[dict get $size w] * 1e6}]
        set l [expr {[dict get $size l] * 1e6}]
        set ng [dict get $size ng]
        switch -glob -- $model {
            sg13_lv_nmos - sg13_lv_pmos {
                set finger [expr {($l + $mos_extension) * ($w / $ng + $mos_end)}]
                lset total 0 [expr {[lindex $total 0] + $mos_routing * $ng * $finger}]
            }
            cap_cmim {
                lset total 1 [expr {[lindex $total 1] + ($w + $mim_extension) * ($l + $mim_extension)}]
            }
            rppd {
                lset total 2 [expr {[lindex $total 2] + ($w + $resistor_width) * ($l + $resistor_length)}]
            }
            cparasitic {}
            default {
                if {![dict exists $library $model]} {
                    error "instance [lindex $words 0] of $name uses $model, which no file defines"
                }
                set below [footprint $library $model $values]
                foreach index {0 1 2} {
                    lset total $index [expr {[lindex $total $index] + [lindex $below $index]}]
                }
            }
        }
    }
    return $total
}

# Estimate of each top subcircuit of each file: list of {name total mos mim resistor}
proc area::estimate {files} {
    set text ""
    set tops {}
    foreach file $files {
        set handle [open $file]
        set content [read $handle]
        close $handle
        append text $content \n
        set names [dict keys [subcircuits $content]]
        if {![llength $names]} {
            error "$file defines no subcircuit"
        }
        lappend tops [lindex $names end]
    }
    set library [subcircuits $text]
    set result {}
    foreach name $tops {
        lassign [footprint $library $name {}] mos mim resistor
        lappend result [list $name [expr {$mos + $mim + $resistor}] $mos $mim $resistor]
    }
    return $result
}

# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

if {[info exists argv0] && [file tail $argv0] eq "area.tcl"} {
    if {![llength $argv]} {
        puts stderr "usage: tclsh scripts/area.tcl FILE.spice ..."
        exit 2
    }
    if {[catch {area::estimate $argv} result]} {
        puts stderr "area.tcl: $result"
        exit 1
    }
    foreach row $result {
        lassign $row name total mos mim resistor
        puts [format "%-18s = %8.0f um2  (mos %.0f, mim %.0f, resistor %.0f)" $name $total $mos $mim $resistor]
    }
}
