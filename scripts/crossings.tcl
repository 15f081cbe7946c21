# =============================================================================
# crossings.tcl  Shortest benches at the crossing corners
# =============================================================================

# Runs outside CI, once before the corners are closed, as
# tclsh scripts/crossings.tcl [-tabulate] [SET ...] with the sets below, all
# by default. Writes a signoff configuration with the crossing corners into
# build/crossings, runs each set's benches at each of its crossings with
# signoff sim, and writes the set's table of rows against corners into its
# section of doc/crossings.rst, leaving the other sets' sections as they
# stand. With -tabulate it runs nothing and writes the tables from the logs
# that the last runs left in build/crossings.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

# -----------------------------------------------------------------------------
# Crossings and benches
# -----------------------------------------------------------------------------

# The set skew takes each skew process at both temperatures. Cold runs at
# 1.08 V with bcs passives, where the comparator resolves slowest (the
# crossing ss_bcs). Hot runs at 1.32 V with bcs passives, where the strobe's
# kick is largest against the smallest plates, the edges are fastest and the
# switches leak most.

# name  set  process  vdd  temp  passives  description
set crossings {
    ss_hot_low    corners  ss  1.08   85  wcs  "ss, 85 C, 1.08 V, wcs passives"
    ff_cold_high  corners  ff  1.32  -40  bcs  "ff, -40 C, 1.32 V, bcs passives"
    ff_hot_low    corners  ff  1.08   85  bcs  "ff, 85 C, 1.08 V, bcs passives"
    ss_bcs        corners  ss  1.08  -40  bcs  "ss, -40 C, 1.08 V, bcs passives"
    ff_wcs        corners  ff  1.32   85  wcs  "ff, 85 C, 1.32 V, wcs passives"
    sf_cold       skew     sf  1.08  -40  bcs  "sf, -40 C, 1.08 V, bcs passives"
    sf_hot        skew     sf  1.32   85  bcs  "sf, 85 C, 1.32 V, bcs passives"
    fs_cold       skew     fs  1.08  -40  bcs  "fs, -40 C, 1.08 V, bcs passives"
    fs_hot        skew     fs  1.32   85  bcs  "fs, 85 C, 1.32 V, bcs passives"
}

# set      bench       block       source                            rows
set benches {
    corners  track       sampler     schematic                         {track_error}
    corners  hold        sampler     schematic                         {hold_droop}
    corners  settling    DAC         "extracted array and comparator"  {settling}
    corners  resolve     comparator  "extracted comparator"            {resolve_time resolve_sign resolve_lsb}
    corners  noise       comparator  "extracted comparator"            {comparator_noise}
    corners  startup     bias        "extracted comparator"            {startup}
    skew     model       core        "model, extracted array and comparator"  {kick sndr sndr_stretch dnl_stretch}
    skew     resolve     comparator  "extracted comparator"            {resolve_time resolve_sign resolve_lsb}
    skew     conversion  macro       "extracted array and comparator"  {transfer_tt transfer linearity_tt linearity}
}

# Rows that gate nothing, whose misses the table shows but the pending list
# need not hold
set stretch {sndr_stretch dnl_stretch}

# Printed figures of a set's benches that the table gives beside the rows
# set   bench  figures
set printed {
    skew  model  {kick_gain_pct kick_imbalance_uv kick_first_mv}
}

# Sets to run, from the command line
set sets [lsort -unique [lmap {name set process vdd temp passives description} $crossings {set set}]]
set tabulate 0
if {[lindex $argv 0] eq "-tabulate"} {
    set tabulate 1
    set argv [lrange $argv 1 end]
}
set chosen [expr {[llength $argv] ? $argv : $sets}]
foreach set $chosen {
    if {$set ni $sets} {
        puts stderr "crossings.tcl: no set '$set', only $sets"
        exit 1
    }
}

# Block and source of each row of a set
proc origin {chosen_set} {
    set origin {}
    foreach {set bench block source rows} $::benches {
        if {$set ne $chosen_set} continue
        foreach row $rows {
            dict set origin $row [list $block $source]
        }
    }
    return $origin
}

set jobs [expr {[info exists env(JOBS)] ? $env(JOBS) : 2}]
set folder build/crossings
file mkdir $folder

# -----------------------------------------------------------------------------
# Configuration
# -----------------------------------------------------------------------------

set config [file join $folder crossings.toml]
set handle [open $config w]
puts $handle "include = \"signoff/sirca.toml\""
foreach {name set process vdd temp passives description} $crossings {
    puts $handle ""
    puts $handle "\[\[corner\]\]"
    puts $handle "name    = \"$name\""
    puts $handle "process = \"$process\""
    puts $handle "vdd     = $vdd"
    puts $handle "temp    = $temp"
    foreach passive {res cap hbt} {
        puts $handle [format "%-7s = \"%s\"" $passive $passives]
    }
    puts $handle "params  = {vref = 1.0}"
}
close $handle

# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

# Row lines of one crossing's log, each as row, status, figure, unit and
# limit. A line that does not read, or a row of no bench of the set, stops
# the table, since a missing figure is no pass.
proc row_lines {log name origin} {
    set rows {}
    foreach line [split $log \n] {
        if {![string match "row *" $line]} continue
        set pattern {^row (\S+), (met|missed) on the ([^:]+): (\S+) ?(\S*) \((at most|at least) (\S+)\) at (\S+)$}
        if {![regexp $pattern $line -> row status netlist figure unit bound limit where]} {
            error "unread row line at $name: '$line'"
        }
        if {![dict exists $origin $row]} {
            error "row $row at $name belongs to no bench of its set"
        }
        lappend rows [list $row $status $figure $unit "$bound $limit"]
    }
    return $rows
}

# Benches of a set
proc set_benches {set} {
    set names {}
    foreach {bench_set bench block source rows} $::benches {
        if {$bench_set eq $set} {
            lappend names $bench
        }
    }
    return $names
}

# One signoff sim a crossing, every bench of its set in it, each with its
# own folder, and its log in the crossing's folder
proc run_crossing {name set} {
    global config folder jobs
    set out [file join $folder $name]
    puts "crossing $name"
    set command [list signoff sim $config {*}[set_benches $set] --corner $name --samples 0 -j $jobs --out $out]
    # signoff sim exits non-zero when a row is missed, which the table shows,
    # so the log decides whether the run finished.
    catch {exec {*}$command 2>@1} log
    file mkdir $out
    set handle [open [file join $out sim.log] w]
    puts $handle $log
    close $handle
}

# Rows and printed figures of one crossing from its log. A run that did
# not finish, or a bench with no line, stops the table.
proc read_crossing {name set} {
    global folder
    set path [file join $folder $name sim.log]
    if {![file readable $path]} {
        puts stderr "crossings.tcl: no log of a run at $name in $path"
        exit 1
    }
    set handle [open $path]
    set log [read $handle]
    close $handle
    if {![string match "*Not a sign-off.*" $log]} {
        puts $log
        puts stderr "crossings.tcl: signoff sim failed at $name"
        exit 1
    }
    set names [set_benches $set]
    set found [row_lines $log $name [origin $set]]
    foreach bench $names {
        if {[string first "\n$bench $name:" "\n$log"] < 0} {
            puts stderr "crossings.tcl: bench $bench printed nothing at $name"
            exit 1
        }
    }
    return [list $found [printed_figures $log $name $set]]
}

# The printed figures of a set's benches at one crossing, as bench, figure
# and value. A figure missing from its bench's line stops the table.
proc printed_figures {log name set} {
    set figures {}
    foreach {figure_set bench wanted} $::printed {
        if {$figure_set ne $set} continue
        if {![regexp -line "^$bench $name: (.*)$" $log -> line]} {
            error "bench $bench printed no figures at $name"
        }
        foreach figure $wanted {
            if {![regexp "(?:^|, )$figure=(\\S+?)(?:,|$)" $line -> value]} {
                error "bench $bench printed no $figure at $name"
            }
            lappend figures [list $bench $figure $value]
        }
    }
    return $figures
}

# -----------------------------------------------------------------------------
# Table of one set
# -----------------------------------------------------------------------------

proc set_lines {set results} {
    global crossings
    set origin [origin $set]
    set date [clock format [clock seconds] -format "%d %B %Y" -gmt 1]
    set bench_names {}
    foreach {bench_set bench block source rows} $::benches {
        if {$bench_set eq $set} {
            lappend bench_names $bench
        }
    }
    set lines {}
    lappend lines ".. set $set"
    lappend lines ""
    lappend lines "The crossings of the set $set were simulated on $date by"
    lappend lines "scripts/crossings.tcl, which runs signoff sim on the benches"
    lappend lines "[join $bench_names {, }] at each crossing. Each figure is the worst the"
    lappend lines "bench printed there. Source says which blocks the bench simulates from"
    lappend lines "their drawn layout's extraction, the others being schematics."
    lappend lines ""
    lappend lines "The crossings of the set are the following."
    lappend lines ""
    set rule "============  ==================================="
    lappend lines $rule
    lappend lines [format "%-12s  %s" Crossing Conditions]
    lappend lines $rule
    foreach {name crossing_set process vdd temp passives description} $crossings {
        if {$crossing_set eq $set} {
            lappend lines [format "%-12s  %s" $name $description]
        }
    }
    lappend lines $rule
    lappend lines ""
    lappend lines "The table gives each row's figure at each crossing."
    lappend lines ""
    set width 30
    dict for {row where} $origin {
        set width [expr {max($width, [string length [lindex $where 1]])}]
    }
    set format "%-18s  %-10s  %-12s  %-12s  %-12s  %-${width}s  %s"
    set rule [format $format [string repeat = 18] [string repeat = 10] [string repeat = 12] \
        [string repeat = 12] [string repeat = 12] [string repeat = $width] [string repeat = 6]]
    lappend lines $rule
    lappend lines [format $format Row Block Crossing Limit Figure Source Status]
    lappend lines $rule
    set missed {}
    dict for {name result} $results {
        foreach row [lindex $result 0] {
            lassign $row row status figure unit limit
            lassign [dict get $origin $row] block source
            if {$row in $::stretch} {
                set status "$status, stretch"
            } elseif {$status eq "missed"} {
                dict lappend missed $row $name
            }
            lappend lines [format $format $row $block $name $limit [string trim "$figure $unit"] $source $status]
        }
    }
    lappend lines $rule

    # Printed figures beside the rows
    set columns {}
    dict for {name result} $results {
        foreach item [lindex $result 1] {
            lassign $item bench figure value
            if {"$bench $figure" ni $columns} {
                lappend columns "$bench $figure"
            }
        }
    }
    if {[llength $columns]} {
        lappend lines "" "The table gives the figures that the benches printed beside the rows." ""
        set widths [list 12 {*}[lmap column $columns {expr {max(12, [string length [lindex $column 1]])}}]]
        set rule [join [lmap width $widths {string repeat = $width}] "  "]
        lappend lines $rule
        set cells [list Crossing {*}[lmap column $columns {lindex $column 1}]]
        lappend lines [string trimright [join [lmap cell $cells width $widths {format "%-${width}s" $cell}] "  "]]
        lappend lines $rule
        dict for {name result} $results {
            set cells [list $name]
            foreach column $columns {
                set value ""
                foreach item [lindex $result 1] {
                    if {"[lindex $item 0] [lindex $item 1]" eq $column} {
                        set value [lindex $item 2]
                    }
                }
                lappend cells $value
            }
            lappend lines [string trimright [join [lmap cell $cells width $widths {format "%-${width}s" $cell}] "  "]]
        }
        lappend lines $rule
    }

    # Misses and whether the pending list holds them, as a row of the
    # sign-off or as crossings:ROW:CROSSING
    set pending ""
    if {[file exists signoff/pending]} {
        set handle [open signoff/pending]
        set pending [read $handle]
        close $handle
    }
    lappend lines ""
    if {[dict size $missed] == 0} {
        lappend lines "Every row is met at every crossing of the set."
    }
    dict for {row names} $missed {
        set open 1
        foreach name $names {
            if {![regexp -line "^(\\S+:spec:$row|crossings:$row:$name)\\s" $pending]} {
                set open 0
            }
        }
        set where [join $names " and "]
        if {$open} {
            lappend lines "The row $row is missed at $where, and is open in signoff/pending."
        } else {
            lappend lines "The row $row is missed at $where, and is not on the pending list."
        }
    }
    lappend lines "" ".. end of set $set"
    return $lines
}

# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

# The sections of doc/crossings.rst by set, each from its '.. set' line to
# its '.. end of set' line, with the file's head before the first
set path doc/crossings.rst
set head [list ".. Generated by scripts/crossings.tcl (make crossings). Do not edit." ""]
set sections {}
if {[file exists $path]} {
    set handle [open $path]
    set old [split [string trimright [read $handle]] \n]
    close $handle
    set current ""
    foreach line $old {
        if {[regexp {^\.\. set (\S+)$} $line -> current]} {
            dict set sections $current [list $line]
            continue
        }
        if {$current ne ""} {
            dict lappend sections $current $line
            if {$line eq ".. end of set $current"} {
                set current ""
            }
        }
    }
    if {$current ne ""} {
        puts stderr "crossings.tcl: the section of set $current in $path has no end line"
        exit 1
    }
}

foreach set $chosen {
    set results {}
    foreach {name crossing_set process vdd temp passives description} $crossings {
        if {$crossing_set ne $set} continue
        if {!$tabulate} {
            run_crossing $name $set
        }
        dict set results $name [read_crossing $name $set]
    }
    dict set sections $set [set_lines $set $results]
}

set lines $head
foreach set $sets {
    if {[dict exists $sections $set]} {
        lappend lines {*}[dict get $sections $set] ""
    }
}
set handle [open $path w]
puts -nonewline $handle [join $lines \n]
close $handle
puts "wrote $path"
