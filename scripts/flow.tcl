# =============================================================================
# flow.tcl  Control logic through the stock OpenROAD flow
# =============================================================================

# Runs the flow on flow/config.mk in its own folder, times the routed layout at
# the slow and fast corners one at a time, counts the routing, antenna and
# layout rule violations, and prints the worst of each. Any failed step or
# missing report exits non-zero.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts flow_figures.tcl]

# signoff gives each run a folder; by hand the flow runs in build/flow
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file join [file normalize $env(SIGNOFF_DIR)] flow]
} else {
    set work [file join $root build flow]
}
set config   [file join $root flow config.mk]
set sdc      [file join $root flow sirca_logic.sdc]
set threads  2
set variant  base
set platform ihp-sg13g2
set design   sirca_logic

if {![info exists env(FLOW_HOME)] || ![file isdirectory $env(FLOW_HOME)]} {
    puts stderr "flow: FLOW_HOME does not name the flow's folder"
    exit 1
}
set libraries [file join $env(FLOW_HOME) platforms $platform lib]
set corners [dict create \
    slow [file join $libraries sg13g2_stdcell_slow_1p08V_125C.lib] \
    fast [file join $libraries sg13g2_stdcell_fast_1p32V_m40C.lib]]

set results [file join $work results $platform $design $variant]
set reports [file join $work reports $platform $design $variant]
set logs    [file join $work logs    $platform $design $variant]

# -----------------------------------------------------------------------------
# Steps
# -----------------------------------------------------------------------------

proc step {name log args} {
    puts "flow: $name"
    if {[catch {exec nice -n 10 {*}$args >& $log} message]} {
        puts stderr "flow: $name failed, see $log"
        puts stderr $message
        exit 1
    }
}

proc make_flow {target log} {
    global env work config threads
    step $target $log make -C $env(FLOW_HOME) DESIGN_CONFIG=$config \
        WORK_HOME=$work NUM_CORES=$threads $target
}

# A fresh run each time, so no report is left from an older one
file delete -force $work
file mkdir $work
set start [clock seconds]

make_flow finish [file join $work flow.log]
make_flow drc    [file join $work drc.log]

set elapsed [expr {[clock seconds] - $start}]

# -----------------------------------------------------------------------------
# Timing, one corner a session
# -----------------------------------------------------------------------------
# The flow extracts one nominal parasitic set, read here at both corners.

set timed {}
dict for {corner library} $corners {
    set script [file join $work sta_$corner.tcl]
    set log    [file join $work sta_$corner.log]
    set channel [open $script w]
    puts $channel [join [list \
        "read_liberty $library" \
        "read_db [file join $results 6_final.odb]" \
        "read_sdc $sdc" \
        "set_propagated_clock \[all_clocks\]" \
        "read_spef [file join $results 6_final.spef]" \
        "report_checks -path_delay max -group_path_count 5 -format full_clock_expanded > [file join $work setup_$corner.rpt]" \
        "report_checks -path_delay min -group_path_count 5 -format full_clock_expanded > [file join $work hold_$corner.rpt]" \
        "puts \"setup_slack \[sta::time_sta_ui \[sta::worst_slack_cmd max\]\]\"" \
        "puts \"hold_slack \[sta::time_sta_ui \[sta::worst_slack_cmd min\]\]\"" \
        "exit"] \n]
    close $channel
    step "timing $corner" $log openroad -no_init -exit $script
    if {[catch {flowfig::slacks [flowfig::read_text $log]} slacks]} {
        puts stderr "flow: timing $corner: $slacks"
        exit 1
    }
    dict set timed $corner $slacks
    puts [format "flow: %-4s setup %.3f ns, hold %.3f ns" $corner \
        [dict get $slacks setup] [dict get $slacks hold]]
}

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

if {[catch {
    set worst     [flowfig::worst_slacks $timed]
    set routing   [flowfig::route_violations [flowfig::read_text [file join $reports 5_route_drc.rpt]]]
    set antennas  [flowfig::antenna_violations [flowfig::read_text [file join $logs 5_2_route.log]]]
    set rules     [flowfig::layout_violations [flowfig::read_text [file join $reports 6_drc.lyrdb]]]
    set size      [flowfig::size [flowfig::read_text [file join $logs 6_report.json]]]
} message]} {
    puts stderr "flow: $message"
    exit 1
}

# The kit's density rules hold for a whole chip after fill, not for this block
set layout  [dict get $rules local]
set density [dict get $rules density]
puts "flow: $routing routing, $antennas antenna and $layout layout rule violations"
if {[llength $density] > 0} {
    puts "flow: chip density rules left to the chip's fill: [join $density {, }]"
}
puts "flow: [dict get $size cells] cells, [dict get $size area_um2] um2, $elapsed s"
puts [format "setup_slack_ns = %.4f" [dict get $worst setup]]
puts [format "hold_slack_ns = %.4f"  [dict get $worst hold]]
puts "violations = [expr {$routing + $antennas + $layout}]"
