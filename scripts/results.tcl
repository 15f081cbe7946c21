# =============================================================================
# results.tcl  Characteristics table of the datasheet from sign-off
# =============================================================================

# Usage: tclsh scripts/results.tcl "RUN"
# Reads the rows of the sign-off configurations, the figures of the last
# sign-off runs in build/signoff and the open items in signoff/pending, and
# writes doc/characteristics.rst, which the datasheet includes. RUN names the
# runs in the table's introduction.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

set configs {
    sirca             {signoff/sirca.limits.toml signoff/sirca.toml}
    sirca_cdac        {signoff/sirca_cdac.toml}
    sirca_comparator  {signoff/sirca_comparator.toml}
}
set corners {tt ss_cold ff_hot}

# Source of each bench's figures
set sources {
    conversion       "extracted array and comparator"
    settling         "extracted array and comparator"
    power            "extracted array and comparator"
    wakeup           "extracted array and comparator"
    sleep            "extracted array and comparator"
    boundary         "extracted array and comparator"
    operating_point  "extracted array and comparator"
    midscale         "extracted array and comparator"
    weights          "extracted array"
    offset           "schematic, drawn wiring"
    offset_extracted "extracted comparator"
    startup          "extracted comparator"
    resolve          "extracted comparator"
    wells            "extracted comparator and wells"
    noise            "extracted comparator"
    hold             schematic
    track            schematic
    model            "model, extracted blocks"
    agreement        "model, extracted blocks"
    logic            RTL
    flow             "routed logic"
    rules            "drawn array and comparator"
}

proc fail {message} {
    puts stderr "results.tcl: $message"
    exit 1
}

proc slurp {path} {
    if {[catch {open $path} handle]} {
        fail "cannot read $path"
    }
    set text [read $handle]
    close $handle
    return $text
}

# -----------------------------------------------------------------------------
# Rows of the configurations
# -----------------------------------------------------------------------------

# [[spec]] blocks as a list of dicts, in file order
proc spec_rows {path} {
    set rows {}
    set inside 0
    foreach line [split [slurp $path] \n] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$inside} { lappend rows $row }
            set inside [expr {$line eq {[[spec]]}}]
            set row {}
            continue
        }
        if {!$inside || ![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} continue
        dict set row $key [string trim $value {"}]
    }
    if {$inside} { lappend rows $row }
    return $rows
}

# -----------------------------------------------------------------------------
# Figures of the last runs
# -----------------------------------------------------------------------------

# row -> list of {corner value}
proc figures {path} {
    set found {}
    set lines [split [string trim [slurp $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        fail "$path does not start with the sign-off header"
    }
    foreach line [lrange $lines 1 end] {
        if {![regexp {^(\w+),("[^"]*"|[^,]*),([^,]+),} $line -> row where value]} {
            fail "unread line in $path: '$line'"
        }
        if {![string is double -strict $value]} {
            fail "value '$value' of $row in $path is not a number"
        }
        set corner [lindex [split [string trim $where {"}] " ,"] 0]
        dict lappend found $row [list $corner $value]
    }
    return $found
}

proc shown {value} {
    if {$value == 0} { return 0 }
    set digits [expr {max(0, 2 - int(floor(log10(abs($value)))))}]
    return [format "%.${digits}f" $value]
}

# -----------------------------------------------------------------------------
# Table
# -----------------------------------------------------------------------------

set pending [slurp signoff/pending]
set table {}
dict for {name files} $configs {
    set values [figures build/signoff/$name/spec/values.csv]
    foreach file $files {
        foreach row [spec_rows $file] {
            set row_name [dict get $row name]
            set bench [lindex [split [dict get $row figure] .] 0]
            set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
            set bound [expr {[dict exists $row max] ? "max" : "min"}]
            set limit [dict get $row $bound]
            set source [expr {[dict exists $sources $bench] ? [dict get $sources $bench] : "schematic"}]
            set stretch [expr {[dict exists $row stretch] && [dict get $row stretch] eq "true"}]
            set open [regexp -line "^$name:spec:$row_name\\s" $pending]
            set cells [dict create]
            set all {}
            if {[dict exists $values $row_name]} {
                foreach pair [dict get $values $row_name] {
                    lassign $pair corner value
                    lappend all $value
                    # Worst sample at each corner
                    if {![dict exists $cells $corner]
                        || ($bound eq "max" && $value > [dict get $cells $corner])
                        || ($bound eq "min" && $value < [dict get $cells $corner])} {
                        dict set cells $corner $value
                    }
                }
            }
            if {![llength $all]} {
                set status [expr {$stretch ? "stretch, not measured" : "not measured"}]
                if {$open} { append status ", open" }
                lappend table [list $row_name "$limit $unit" "" "" "" "" "" $source $status]
                continue
            }
            set worst [expr {$bound eq "max" ? [tcl::mathfunc::max {*}$all] : [tcl::mathfunc::min {*}$all]}]
            set margin [expr {$bound eq "max" ? $limit - $worst : $worst - $limit}]
            set status [expr {$margin >= 0 ? "met" : "missed"}]
            if {$stretch} { set status "stretch, $status" }
            if {$open} { append status ", open" }
            set columns {}
            foreach corner $::corners {
                if {[dict exists $cells $corner]} {
                    lappend columns [shown [dict get $cells $corner]]
                } else {
                    lappend columns ""
                }
            }
            lappend table [list $row_name "$limit $unit" {*}$columns [shown $margin] $source $status]
        }
    }
}

# Column widths and rules
set heads {Row Limit tt ss_cold ff_hot Margin Source Status}
set widths {}
foreach head $heads index [lsearch -all $heads *] {
    set width [string length $head]
    foreach line $table {
        set width [expr {max($width, [string length [string trim [lindex $line $index]]])}]
    }
    lappend widths $width
}
proc line_of {cells widths} {
    set parts {}
    foreach cell $cells width $widths {
        lappend parts [format "%-${width}s" [string trim $cell]]
    }
    return [string trimright [join $parts "  "]]
}
set rule [line_of [lmap width $widths {string repeat = $width}] $widths]

set run [lindex $argv 0]
if {$run eq ""} {
    fail "usage: tclsh scripts/results.tcl RUN"
}
set lines [list ".. Generated by scripts/results.tcl from build/signoff. Do not edit." ""]
lappend lines "The table gives each row's figure at each corner from the $run."
set lines [lreplace $lines end end]
lappend lines "The table gives each row's figure at each corner from the"
lappend lines "$run."
lappend lines "A row with samples gives its worst sample, or its sigma where it judges"
lappend lines "one. Margin is the distance from the worst figure to the limit, and Source"
lappend lines "says what the bench simulates. An empty corner is one the row does not run."
lappend lines "" $rule [line_of $heads $widths] $rule
foreach line $table {
    lappend lines [line_of $line $widths]
}
lappend lines $rule
set handle [open doc/characteristics.rst w]
puts $handle [join $lines \n]
close $handle
puts "wrote doc/characteristics.rst"
