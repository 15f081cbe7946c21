# =============================================================================
# blocks.tcl  Block runs that give the real-number model its parameters
# =============================================================================

# Sourced by the model and agreement benches. Each block run is one ngspice
# run in its own folder under SIGNOFF_DIR, on the kit models of SIGNOFF_HEADER
# and the cells of SIGNOFF_NETLIST. Any failed run or missing figure stops
# the bench with an error.

source [file join [file dirname [info script]] measure.tcl]

namespace eval blocks {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # Conversion schedule, seconds
    variable period 8.3333e-9
    variable lead   3e-9
    variable tcq    0.35e-9
    variable edge   100e-12

    # Plates are read 150 ps before the comparator clock crosses vdd/2, as
    # the comparator holds them. Read after it, the evaluation kick of a
    # large residue made group 11 1.9 LSB heavy at ff_hot.
    variable read_delay -150e-12

    # Replayed inputs, volts differential about 0.5 V. The first and last,
    # plus and minus 0.55 V, give the gain and the settling rows. The pairs
    # between them lie 12.5 LSB either side of the transition that a group
    # sets, where its weight acts, since the plates' capacitance depends on
    # their voltage: mid-scale for the 256-unit group and the groups after
    # the fourth step, whose residues stay small there, and 256, 128 and
    # 64 LSB for the 128 and the two 64-unit groups.
    variable common 0.5
    variable inputs {
        0.551282
        0.021368 -0.021368
        0.458974  0.416239
        0.240171  0.197436
        0.130769  0.088034
        -0.551282
    }
    variable weight_sources {
        11 {1 2}  10 {3 4}  9 {5 6}  8 {7 8}
        7 {1 2}  6 {1 2}  5 {1 2}  4 {1 2}  3 {1 2}  2 {1 2}  1 {1 2}  0 {1 2}
    }
    variable settling_sources {0 9}

    # Step limit of every replay. At 200 ps and the replays' reltol of
    # 1e-3 the steps grew to 160 ps while a latch regenerated, and the kick
    # replay stopped at fs, 85 C, 1.32 V (Design failures, 6.5).
    variable replay_step 100e-12

    # Ideal group sizes in LSB, 256-unit group first
    variable sizes {256 128 64 64 32 16 8 8 4 2 1 1}
}

# -----------------------------------------------------------------------------
# Environment
# -----------------------------------------------------------------------------

# The variables that signoff sets for a command bench, each required
proc blocks::environment {} {
    set values [dict create]
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_CORNER} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set; run this bench through signoff"
        }
        dict set values $name $::env($name)
    }
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![file readable [dict get $values $name]]} {
            error "cannot read $name [dict get $values $name]"
        }
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    return $values
}

# Paths a deck names, filled in for ngspice, which expands no variables
proc blocks::fill {text} {
    variable root
    return [string map [list \
        {$SIGNOFF_HEADER}  $::env(SIGNOFF_HEADER) \
        {$SIGNOFF_NETLIST} $::env(SIGNOFF_NETLIST) \
        {$PDK_ROOT}        $::env(PDK_ROOT) \
        {$ROOT}            $root] $text]
}

proc blocks::read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc blocks::write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# -----------------------------------------------------------------------------
# Decks from the project's block benches
# -----------------------------------------------------------------------------

# Subcircuits that the netlist of the run defines
proc blocks::netlist_cells {} {
    set cells {}
    foreach {all name} [regexp -all -inline -line -nocase {^\.subckt\s+(\S+)} [read_file $::env(SIGNOFF_NETLIST)]] {
        lappend cells [string tolower $name]
    }
    if {[llength $cells] == 0} {
        error "the netlist $::env(SIGNOFF_NETLIST) defines no subcircuit"
    }
    return $cells
}

# Lines of a project file with its own includes of project files written
# out in place, less the cells that the netlist of the run defines
proc blocks::expand {path cells} {
    variable root
    set lines {}
    foreach line [split [read_file $path] \n] {
        if {[regexp {^\.include\s+"\$ROOT/(\S+)"\s*$} $line -> name]} {
            if {[regexp {^cells/(\w+)\.spice$} $name -> cell] && $cell in $cells} {
                continue
            }
            lappend lines "* $name, written out by blocks.tcl"
            lappend lines {*}[expand [file join $root $name] $cells]
            continue
        }
        lappend lines $line
    }
    return $lines
}

# A bench deck of the project on the kit models and cells of the run. Each
# parameter given must be set on exactly one .param line of the deck, which
# then takes the new value.
proc blocks::deck_from {bench {parameters {}}} {
    variable root
    set lines [expand [file join $root benches $bench] [netlist_cells]]
    set title [lindex $lines 0]
    set body [lrange $lines 1 end]
    foreach {name value} $parameters {
        set found 0
        set pattern "^\\.param\\s+$name\\s*="
        for {set k 0} {$k < [llength $body]} {incr k} {
            if {[regexp $pattern [lindex $body $k]]} {
                set body [lreplace $body $k $k ".param $name = $value"]
                incr found
            }
        }
        if {$found != 1} {
            error "$bench sets $name on $found .param lines, not one"
        }
    }
    set header [list $title \
        {.include "$SIGNOFF_HEADER"} \
        {.include "$SIGNOFF_NETLIST"}]
    return [fill [join [concat $header $body] \n]]
}

# -----------------------------------------------------------------------------
# Time-step control of the whole-macro decks
# -----------------------------------------------------------------------------

# A whole-macro deck, its includes written out, must take its time-step
# control from the fixture: one xtrtol and one time_step there, no trtol,
# and every transient at the step time_step. Returns the count of
# transients, and fails a deck that sets its own control.
proc blocks::step_control {text} {
    set xtrtol [regexp -all -line -nocase {^\s*\.options?\s.*\mxtrtol\s*=} $text]
    set step   [regexp -all -line -nocase {^\s*\.csparam\s+time_step\s*=} $text]
    if {$xtrtol != 1 || $step != 1} {
        error "the deck sets xtrtol on $xtrtol lines and time_step on $step, not one each"
    }
    if {[regexp -line -nocase {^\s*(\.options?\s.*\mtrtol\s*=.*|set\s+x?trtol\M.*)$} $text line]} {
        error "the deck sets its own truncation tolerance: '[string trim $line]'"
    }
    set count 0
    foreach line [regexp -all -inline -line -nocase {^\s*tran\s.*$} $text] {
        if {![regexp -nocase {^\s*tran\s+\$&time_step\s} $line]} {
            error "a transient of the deck takes its own step: '[string trim $line]'"
        }
        incr count
    }
    if {$count == 0} {
        error "the deck runs no transient"
    }
    return $count
}

# -----------------------------------------------------------------------------
# Replayed conversions
# -----------------------------------------------------------------------------

# Sides of groups 11 to 0 that a conversion of the input takes with ideal
# weights, 1 where the P group switches
proc blocks::sides {volts} {
    variable sizes
    set residue [expr {$volts * 585.0}]
    set sides {}
    foreach size $sizes {
        if {$residue > 0} {
            lappend sides 1
            set residue [expr {$residue - $size}]
        } else {
            lappend sides 0
            set residue [expr {$residue + $size}]
        }
    }
    return $sides
}

# Piecewise-linear source from its first level and a list of time and level
# pairs, each change taking one edge
proc blocks::pwl {name node first changes} {
    variable edge
    set level [format %.6f $first]
    set points [list 0 $level]
    foreach {time next} $changes {
        lappend points [format %.4fn [expr {$time * 1e9}]] $level
        set level [format %.6f $next]
        lappend points [format %.4fn [expr {($time + $edge) * 1e9}]] $level
    }
    return "$name $node 0 pwl([join $points])"
}

# The replay: each conversion tracks two cycles, takes its first decision,
# then switches its groups in the order the logic does. Every switch gets
# two strobes, the first at the real time after it (fast) and the next one
# a cycle later, when the step has settled (settled). Returns the sources,
# the strobes, each as conversion, kind, step and side (step 0 being the
# first decision), and the stop time.
proc blocks::schedule {vdd {inputs {}}} {
    variable period
    variable lead
    variable tcq
    variable common
    if {[llength $inputs] == 0} {
        set inputs $blocks::inputs
    }
    set cycles_per_conversion 27
    set sample {}
    set clock {}
    set strobes {}
    foreach side {p n} {
        for {set group 0} {$group < 12} {incr group} {
            set controls($side$group) {}
        }
    }
    set vinp {}
    set vinn {}
    set conversion 0
    foreach volts $inputs {
        set start [expr {$conversion * $cycles_per_conversion}]
        set register [expr {$lead + $start * $period}]

        # Input of this conversion, set halfway through the one before
        if {$conversion > 0} {
            set change [expr {$register - 13 * $period}]
            lappend vinp $change [expr {$common + $volts / 2}]
            lappend vinn $change [expr {$common - $volts / 2}]
        }

        # Track for two cycles, with every bottom plate back at vref
        lappend sample [expr {$register + $tcq}] $vdd
        lappend sample [expr {$register + 2 * $period + $tcq}] 0
        if {$conversion > 0} {
            foreach name [array names controls] {
                if {[llength $controls($name)] % 4 == 2} {
                    lappend controls($name) [expr {$register + $tcq}] 0
                }
            }
        }

        # First decision
        set cycle [expr {$start + 2}]
        lappend strobes [list $conversion first 0 -]
        lappend clock {*}[strobe_edges $cycle $vdd]

        # Groups 11 to 0, two strobes each
        set step 1
        foreach taken [sides $volts] {
            set group [expr {12 - $step}]
            set side [expr {$taken ? "p" : "n"}]
            incr cycle
            set switch [expr {$lead + $cycle * $period + $tcq}]
            lappend controls($side$group) $switch $vdd
            lappend strobes [list $conversion fast $step $side]
            lappend clock {*}[strobe_edges $cycle $vdd]
            incr cycle
            lappend strobes [list $conversion settled $step $side]
            lappend clock {*}[strobe_edges $cycle $vdd]
            incr step
        }
        incr conversion
    }
    set stop [expr {$lead + ($conversion * $cycles_per_conversion + 1) * $period}]

    # The sample and control sources drive kit inverters, so they carry the
    # complement of each line.
    set first [lindex $inputs 0]
    set sources [list \
        [pwl vinp   vinp_source   [expr {$common + $first / 2}] $vinp] \
        [pwl vinn   vinn_source   [expr {$common - $first / 2}] $vinn] \
        [pwl vsample sample_source $vdd [complement $vdd $sample]] \
        [pwl vclock  clock_source  0 $clock]]
    foreach side {p n} {
        for {set group 11} {$group >= 0} {incr group -1} {
            lappend sources [pwl vs$side$group s$side$group $vdd [complement $vdd $controls($side$group)]]
        }
    }
    return [list $sources $strobes $stop]
}

# A list of time and level pairs with each level taken from vdd
proc blocks::complement {vdd changes} {
    set result {}
    foreach {time level} $changes {
        lappend result $time [expr {$vdd - $level}]
    }
    return $result
}

# The comparator clock of one decision cycle: high for its second half
proc blocks::strobe_edges {cycle vdd} {
    variable period
    variable lead
    set register [expr {$lead + $cycle * $period}]
    return [list [expr {$register + $period / 2}] $vdd [expr {$register + $period}] 0]
}

# The core deck: template, sources, and one row a strobe in strobes.txt with
# conversion, kind, step, side, the strobe, reset and first ready times, and
# both plates read just before the strobe. A ready time of 1 s means rdy
# never rose.
proc blocks::core_deck {vdd} {
    variable read_delay
    variable inputs
    lassign [schedule $vdd $inputs] sources strobes stop
    set lines [replay_head $sources $inputs]
    lappend lines "save v(cmp_clk) v(rdy) v(xcore.topp) v(xcore.topn)"
    lappend lines [replay_tran $stop]
    lappend lines "echo \"# conversion kind step side strobe reset ready top_p top_n\" > strobes.txt"
    set edge 1
    foreach strobe $strobes {
        lassign $strobe conversion kind step side
        lappend lines \
            "meas tran t_strobe when v(cmp_clk)=\$&vhalf rise=$edge" \
            "meas tran t_reset when v(cmp_clk)=\$&vhalf fall=$edge" \
            "let inside = (time gt t_strobe) * (time lt t_reset)" \
            "let ready = inside * (v(rdy) gt vhalf)" \
            "let t_ready = vecmin(time + (1 - ready))" \
            [format "let t_read = t_strobe + %.4gp" [expr {$read_delay * 1e12}]] \
            "meas tran top_p find v(xcore.topp) at=\$&t_read" \
            "meas tran top_n find v(xcore.topn) at=\$&t_read" \
            "echo \"$conversion $kind $step $side \$&t_strobe \$&t_reset \$&t_ready \$&top_p \$&top_n\" >> strobes.txt"
        incr edge
    }
    lappend lines ".endc" "" ".end" ""
    return [join $lines \n]
}

# The transient of a replay to its stop time, seconds
proc blocks::replay_tran {stop} {
    variable replay_step
    return [format "tran %.4gp %.4fn" [expr {$replay_step * 1e12}] [expr {$stop * 1e9}]]
}

# Template, sources and initial plates of a replay, up to the control block
proc blocks::replay_head {sources inputs} {
    variable root
    variable common
    set template [join [expand [file join $root benches model_core.sp] [netlist_cells]] \n]
    if {[regexp -line {^\.end\s*$} $template]} {
        error "model_core.sp must end before its .end line, which the bench appends"
    }
    set lines [list [fill $template] "" "* Replayed conversions" {*}$sources ""]
    set first [lindex $inputs 0]
    lappend lines [format ".ic v(xcore.topp)=%.6f v(xcore.topn)=%.6f" \
        [expr {$common + $first / 2}] [expr {$common - $first / 2}]] ""
    lappend lines ".csparam vhalf = {vdd/2}" "" ".control" "set numdgt=12"
    return $lines
}

# The kick deck replays conversions either side of mid-scale and of the
# first decision at a third of full scale. Each strobe of the last six steps
# gives a row in kick.txt with conversion, kind, step, side, the plates
# 150 ps before the strobe and their difference averaged over the
# comparator's integration window, from the integrating nodes leaving ground
# to the latch nodes reaching 0.2 V, as the noise bench takes it.
namespace eval blocks {
    variable kick_inputs {0.0010256 -0.0010256 0.330769 -0.330769}
    variable kick_steps  {7 8 9 10 11 12}
}

proc blocks::kick_deck {vdd} {
    variable read_delay
    variable kick_inputs
    variable kick_steps
    lassign [schedule $vdd $kick_inputs] sources strobes stop
    set lines [replay_head $sources $kick_inputs]
    set comparator xcore.xcomparator
    lappend lines "save v(cmp_clk) v(xcore.topp) v(xcore.topn)" \
        "save v($comparator.integrate_p) v($comparator.integrate_n) v($comparator.latch_p) v($comparator.latch_n)"
    lappend lines [replay_tran $stop]
    lappend lines \
        "let difference = v(xcore.topp) - v(xcore.topn)" \
        "let integrate_mean = (v($comparator.integrate_p) + v($comparator.integrate_n)) / 2" \
        "let latch_mean = (v($comparator.latch_p) + v($comparator.latch_n)) / 2"
    lappend lines "echo \"# conversion kind step side top_p top_n window\" > kick.txt"
    set edge 1
    foreach strobe $strobes {
        lassign $strobe conversion kind step side
        if {$kind eq "settled" && $step in $kick_steps} {
            lappend lines \
                "meas tran t_strobe when v(cmp_clk)=\$&vhalf rise=$edge" \
                [format "let t_read = t_strobe + %.4gp" [expr {$read_delay * 1e12}]] \
                "meas tran top_p find v(xcore.topp) at=\$&t_read" \
                "meas tran top_n find v(xcore.topn) at=\$&t_read" \
                "meas tran t_start when integrate_mean=0.02 rise=1 td=\$&t_strobe" \
                "meas tran t_end when latch_mean=0.2 rise=1 td=\$&t_strobe" \
                "meas tran window avg difference from=\$&t_start to=\$&t_end" \
                "echo \"$conversion $kind $step $side \$&top_p \$&top_n \$&window\" >> kick.txt"
        }
        incr edge
    }
    lappend lines ".endc" "" ".end" ""
    return [join $lines \n]
}

# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

# One ngspice run of a deck in its own folder under SIGNOFF_DIR, on one
# thread. A non-zero exit or any error line in the log fails the run, since
# a failed measure leaves its row unread. Files gives source paths and the
# names they take in the folder. Returns the folder.
proc blocks::run {name deck {files {}}} {
    set folder [file join $::env(SIGNOFF_DIR) $name]
    file delete -force $folder
    file mkdir $folder
    foreach {source target} $files {
        if {![file readable $source]} {
            error "cannot read $source"
        }
        file copy $source [file join $folder $target]
    }
    write_file [file join $folder $name.sp] $deck
    set log [file join $folder $name.log]
    set started [clock milliseconds]

    # ngspice writes its files into the working folder
    set here [pwd]
    cd $folder
    try {
        set failed [catch {exec nice -n 10 ngspice -b $name.sp >$log 2>@1}]
    } finally {
        cd $here
    }
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set text [read_file $log]
    if {$failed} {
        error "the $name run failed, see $log:\n[tail $text]"
    }
    foreach pattern {{^\s*error} {simulation\(s\) aborted} {interrupted due to error} {no simulations run}} {
        if {[regexp -line -nocase $pattern $text]} {
            error "the $name run has an error, see $log:\n[tail $text]"
        }
    }
    puts [format "block run %s took %.1f s" $name $seconds]
    return $folder
}

proc blocks::tail {text} {
    return [join [lrange [split [string trim $text] \n] end-5 end] \n]
}

# -----------------------------------------------------------------------------
# Parameters
# -----------------------------------------------------------------------------

# Common modes of the two offset searches, volts: the start of a conversion
# and the low end it reaches by decision 6. Twelve halvings of the offset
# deck's 14 close the search to 12 uV, a hundredth of an LSB, in 13 strobes.
namespace eval blocks {
    variable offset_commons {0.5 0.05}
    variable halvings       12
}

# A dict of the items of a list by their index from 0, as the replays
# number their conversions
proc blocks::numbered {items} {
    set result [dict create]
    set index 0
    foreach item $items {
        dict set result $index $item
        incr index
    }
    return $result
}

# A deck that runs the logic through d_cosim, as a deck and the files its
# run folder needs. d_cosim lowers the case of its path, so the logic model
# runs from a copy in the run folder.
proc blocks::cosim_deck {bench {parameters {}}} {
    variable root
    set vvp [file join $root build cosim sirca_cosim.vvp]
    set named "\"$root/build/cosim/sirca_cosim.vvp\""
    set deck [deck_from $bench $parameters]
    if {[string first $named $deck] < 0} {
        error "$bench no longer runs the logic model build/cosim/sirca_cosim.vvp"
    }
    return [list [string map [list $named {"./cosim.vvp"}] $deck] [list $vvp cosim.vvp]]
}

# Every block run at the corner of the environment, one after another.
# Returns the model's parameters and the block figures to print, as two
# dicts.
proc blocks::parameters {} {
    variable inputs
    variable offset_commons
    variable halvings
    environment
    set vdd $::env(SIGNOFF_VDD)

    # Core: gain, weights, settling and resolve time
    set folder [run core [core_deck $vdd]]
    variable weight_sources
    variable settling_sources
    set sources [dict create weights $weight_sources settling $settling_sources]
    set core [measure::core_figures [measure::read_rows [file join $folder strobes.txt]] [numbered $inputs] $sources]
    set unsettled [expr {[measure::unsettled_pct [dict get $core settling]] / 100.0}]

    # Core: kick of the strobe on the plates
    variable kick_inputs
    set folder [run kick [kick_deck $vdd]]
    set sides [numbered [lmap volts $kick_inputs {sides $volts}]]
    set kick [measure::kick [measure::read_rows [file join $folder kick.txt]] [numbered $kick_inputs] $sides]

    # Sampler: hold droop over a replayed conversion
    set folder [run hold [deck_from hold.sp]]
    set droop [measure::droop_volts [rows $folder held.txt 2]]

    # Comparator: noise estimate, offset at two common modes
    set folder [run noise [deck_from noise.sp]]
    set noise [expr {[measure::worst_noise [rows $folder noise.txt 2]] * 1e-6}]
    set points {}
    foreach common $offset_commons {
        set name offset_[string map {. _} $common]
        set folder [run $name [deck_from offset.sp [list common $common halving $halvings]]]
        lappend points [list $common [expr {[measure::offset_mv [rows $folder offset.txt $halvings]] * 1e-3}]]
    }
    lassign [measure::offset_line $points] offset drift

    # Parameter file
    set values [dict create gain [dict get $core gain]]
    foreach side {p n} {
        set group 11
        foreach weight [dict get $core weights_$side] {
            dict set values weight_$side$group $weight
            incr group -1
        }
    }
    dict set values unsettled    $unsettled
    dict set values droop        $droop
    dict set values offset       $offset
    dict set values offset_drift $drift
    dict set values noise        $noise
    dict set values resolve      [dict get $core resolve]
    dict set values kick_gain      [dict get $kick gain]
    dict set values kick_imbalance [dict get $kick imbalance]
    dict set values kick_first     [dict get $kick first]

    # Block figures
    set unit [expr {([tcl::mathop::+ {*}[dict get $core weights_p]] + [tcl::mathop::+ {*}[dict get $core weights_n]]) / (2 * 584.0)}]
    set figures [list \
        gain               [format %.5f [dict get $core gain]] \
        unit_step_uv       [format %.2f [expr {$unit * 1e6}]] \
        unsettled_pct      [format %.4f [expr {$unsettled * 100}]] \
        droop_lsb          [format %.4f [expr {$droop / $measure::lsb}]] \
        offset_mv          [format %.4f [expr {$offset * 1e3}]] \
        offset_drift_mv_v  [format %.4f [expr {$drift * 1e3}]] \
        noise_uv           [format %.2f [expr {$noise * 1e6}]] \
        resolve_ns         [format %.4f [expr {[dict get $core resolve] * 1e9}]] \
        unresolved_strobes [dict get $core unresolved] \
        kick_gain_pct      [format %.3f [expr {[dict get $kick gain] * 100}]] \
        kick_imbalance_uv  [format %.4f [expr {[dict get $kick imbalance] * 1e6}]] \
        kick_first_mv      [format %.4f [expr {[dict get $kick first] * 1e3}]] \
        kick_lsb           [format %.4f [expr {abs([dict get $kick first]) / $measure::lsb}]]]
    return [list $values $figures]
}

# Rows of one file of a run folder, as many as the run writes
proc blocks::rows {folder name count} {
    set rows [measure::read_rows [file join $folder $name]]
    if {[llength $rows] != $count} {
        error "$name of [file tail $folder] holds [llength $rows] rows, not $count"
    }
    return $rows
}

# The parameter file in SIGNOFF_DIR, which says where it came from
proc blocks::write_parameters {values} {
    set path [file join $::env(SIGNOFF_DIR) model.params]
    set comments [list \
        "Written by scripts/blocks.tcl from block runs at corner $::env(SIGNOFF_CORNER)," \
        "$::env(SIGNOFF_VDD) V and $::env(SIGNOFF_TEMP) C. Volts, seconds and plain fractions." \
        "noise is an estimate from .noise."]
    write_file $path [measure::parameter_text $values $comments]
    return $path
}

# The noise seed of the run. A nominal run has none, and takes seed 1, as
# the kit header of the run does.
proc blocks::seed {} {
    if {![info exists ::env(SIGNOFF_SEED)] || $::env(SIGNOFF_SEED) eq ""} {
        return 1
    }
    if {![string is integer -strict $::env(SIGNOFF_SEED)]} {
        error "SIGNOFF_SEED is not a whole number: '$::env(SIGNOFF_SEED)'"
    }
    return $::env(SIGNOFF_SEED)
}
