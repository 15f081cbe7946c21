# =============================================================================
# crossings.tcl  Shortest block benches at the crossing corners
# =============================================================================

# Runs outside CI, once before the corners are closed. Writes a signoff
# configuration with the crossing corners into build/crossings, runs each
# block's shortest bench there with signoff sim, and writes the table of rows
# against corners to doc/crossings.rst.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

# -----------------------------------------------------------------------------
# Crossings and benches
# -----------------------------------------------------------------------------

# name  process  vdd  temp  passives  description
set crossings {
    ss_hot_low    ss  1.08   85  wcs  "ss, 85 C, 1.08 V, wcs passives"
    ff_cold_high  ff  1.32  -40  bcs  "ff, -40 C, 1.32 V, bcs passives"
    ff_hot_low    ff  1.08   85  bcs  "ff, 85 C, 1.08 V, bcs passives"
    ss_bcs        ss  1.08  -40  bcs  "ss, -40 C, 1.08 V, bcs passives"
    ff_wcs        ff  1.32   85  wcs  "ff, 85 C, 1.32 V, wcs passives"
}

# bench     block         source             rows
set benches {
    track     sampler       schematic          {track_error}
    hold      sampler       schematic          {hold_droop}
    settling  DAC           "extracted array and comparator"  {settling}
    resolve   comparator    "extracted comparator"            {resolve_time resolve_sign resolve_lsb}
    noise     comparator    "extracted comparator"            {comparator_noise}
    startup   bias          "extracted comparator"            {startup}
}

# Block and source of each row
set origin {}
foreach {bench block source rows} $benches {
    foreach row $rows {
        dict set origin $row [list $block $source]
    }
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
foreach {name process vdd temp passives description} $crossings {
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

# One signoff sim a crossing, every bench in it, each with its own folder.
# A run that fails, or a bench with no row line, stops the table, since a
# missing figure is no pass.
proc row_lines {log name} {
    set rows {}
    foreach line [split $log \n] {
        if {![string match "row *" $line]} continue
        set pattern {^row (\S+), (met|missed) on the ([^:]+): (\S+) ?(\S*) \((at most|at least) (\S+)\) at (\S+)$}
        if {![regexp $pattern $line -> row status netlist figure unit bound limit where]} {
            error "unread row line at $name: '$line'"
        }
        if {![dict exists $::origin $row]} {
            error "row $row at $name belongs to no bench of the crossings"
        }
        lappend rows [list $row $status $figure $unit "$bound $limit"]
    }
    return $rows
}

set results {}
foreach {name process vdd temp passives description} $crossings {
    set out [file join $folder $name]
    puts "crossing $name"
    set names {}
    foreach {bench block source rows} $benches {
        lappend names $bench
    }
    set command [list signoff sim $config {*}$names --corner $name -j $jobs --out $out]
    # signoff sim exits non-zero when a row is missed, which the table shows,
    # so only a run that did not finish stops here.
    catch {exec {*}$command 2>@1} log
    file mkdir $out
    set handle [open [file join $out sim.log] w]
    puts $handle $log
    close $handle
    if {![string match "*Not a sign-off.*" $log]} {
        puts $log
        puts stderr "crossings.tcl: signoff sim failed at $name"
        exit 1
    }
    set found [row_lines $log $name]
    foreach {bench block source rows} $benches {
        if {[string first "\n$bench $name:" "\n$log"] < 0} {
            puts stderr "crossings.tcl: bench $bench printed nothing at $name"
            exit 1
        }
    }
    dict set results $name $found
}

# -----------------------------------------------------------------------------
# Table
# -----------------------------------------------------------------------------

set date [clock format [clock seconds] -format "%d %B %Y" -gmt 1]
set lines {}
lappend lines ".. Generated by scripts/crossings.tcl (make crossings). Do not edit."
lappend lines ""
lappend lines "The crossings below were simulated on $date by make crossings, which runs"
lappend lines "signoff sim on each block's shortest bench at each crossing. Each figure is"
lappend lines "the worst the bench printed there. Source says which blocks the bench"
lappend lines "simulates from their drawn layout's extraction, the others being schematics."
lappend lines ""
lappend lines "The crossing corners are the following."
lappend lines ""
set rule "============  ==================================="
lappend lines $rule
lappend lines [format "%-12s  %s" Crossing Conditions]
lappend lines $rule
foreach {name process vdd temp passives description} $crossings {
    lappend lines [format "%-12s  %s" $name $description]
}
lappend lines $rule
lappend lines ""
lappend lines "The table gives each row's figure at each crossing."
lappend lines ""
set format "%-18s  %-10s  %-12s  %-12s  %-12s  %-30s  %s"
set rule [format $format [string repeat = 18] [string repeat = 10] [string repeat = 12] \
    [string repeat = 12] [string repeat = 12] [string repeat = 30] [string repeat = 6]]
lappend lines $rule
lappend lines [format $format Row Block Crossing Limit Figure Source Status]
lappend lines $rule
set missed {}
dict for {name found} $results {
    foreach row $found {
        lassign $row row status figure unit limit
        lassign [dict get $origin $row] block source
        lappend lines [format $format $row $block $name $limit [string trim "$figure $unit"] $source $status]
        if {$status eq "missed"} {
            dict lappend missed $row $name
        }
    }
}
lappend lines $rule

# Misses and whether the pending list holds them, as a row of the sign-off
# or as crossings:ROW:CROSSING
set pending ""
if {[file exists signoff/pending]} {
    set handle [open signoff/pending]
    set pending [read $handle]
    close $handle
}
lappend lines ""
if {[dict size $missed] == 0} {
    lappend lines "Every row is met at every crossing."
}
dict for {row names} $missed {
    set open [regexp -line "^(\\S+:spec|crossings):$row\[\\s:\]" $pending]
    set where [join $names " and "]
    if {$open} {
        lappend lines "The row $row is missed at $where, and is open in signoff/pending."
    } else {
        lappend lines "The row $row is missed at $where, and is not on the pending list."
    }
}

set handle [open doc/crossings.rst w]
puts $handle [join $lines \n]
close $handle
puts "wrote doc/crossings.rst"
