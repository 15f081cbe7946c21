# =============================================================================
# wells_bench.tcl  Resolve bench on the extraction with its n-wells added
# =============================================================================

# The command of the comparator's bench wells. The kit's extraction carries
# no n-well to substrate capacitance, so scripts/wells.py reads each well of
# the drawn comparator from its GDS, and this bench adds them to the
# extracted netlist as capacitors to vssa and runs benches/resolve.sp on it.
# Prints each net's well capacitance, resolve_ns, resolve_lsb_ns and
# wrong_decisions. A failed run or a missing figure exits non-zero.

source [file join [file dirname [info script]] blocks.tcl]

namespace eval wells {
    variable cell   sirca_comparator
    variable layout build/layout/sirca_comparator.gds
    variable ground vssa
}

proc wells_bench {} {
    blocks::environment
    set python [expr {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne "" ? $::env(PYTHON_EXE) : "python3"}]
    set script [file join $blocks::root scripts wells.py]
    set layout [file join $blocks::root $wells::layout]
    set netlist $::env(SIGNOFF_NETLIST)

    # Wells from the drawn layout at the corner's temperature
    if {[catch {exec $python $script $layout $wells::cell $netlist $::env(SIGNOFF_TEMP) 2>@1} output]} {
        error "wells.py failed:\n$output"
    }
    set wells [measure::well_capacitance $output]
    dict for {net farads} $wells {
        puts [format "well_%s_ff = %.3f" $net [expr {$farads * 1e15}]]
    }

    # Netlist with the wells, which the resolve deck then includes
    set text [measure::with_wells [blocks::read_file $netlist] $wells::cell $wells $wells::ground]
    set copy [file join $::env(SIGNOFF_DIR) netlist_wells.spice]
    blocks::write_file $copy $text
    set ::env(SIGNOFF_NETLIST) $copy

    set folder [blocks::run resolve [blocks::deck_from resolve.sp]]
    set rows [measure::read_rows [file join $folder strobes.txt]]
    if {[llength $rows] != 32} {
        error "strobes.txt holds [llength $rows] rows, not 32"
    }
    lassign [measure::resolve $rows] large lsb wrong
    puts [format "resolve_ns = %.4f" $large]
    puts [format "resolve_lsb_ns = %.4f" $lsb]
    puts "wrong_decisions = $wrong"
}

if {[catch wells_bench message]} {
    puts stderr "wells_bench: $message"
    exit 1
}
