# =============================================================================
# offset_bench.tcl  Comparator offset on its schematic, one sample
# =============================================================================

# The command of the bench offset. signoff gives a drawn cell's extraction to
# every bench, while the specification's offset row names the schematic, so
# this bench puts cells/sirca_comparator.spice in place of the extraction and
# runs benches/offset.sp on the sample's mismatch. The schematic takes the
# extraction's capacitors as its wire loads, since signoff's LVS refuses
# wire loads in a drawn cell's schematic file. Prints offset_mv. A failed
# run or a missing figure exits non-zero.

source [file join [file dirname [info script]] blocks.tcl]

namespace eval offset {
    variable cell      sirca_comparator
    variable schematic cells/sirca_comparator.spice
}

proc offset_bench {} {
    blocks::environment
    set schematic [blocks::read_file [file join $blocks::root $offset::schematic]]
    set extraction [blocks::read_file $::env(SIGNOFF_NETLIST)]

    # Schematic with the drawn wiring, in place of the extraction
    set annotated [measure::back_annotated $schematic $extraction $offset::cell]
    set text [measure::with_cell $extraction $offset::cell $annotated]
    set copy [file join $::env(SIGNOFF_DIR) netlist_schematic.spice]
    blocks::write_file $copy $text
    set ::env(SIGNOFF_NETLIST) $copy

    set folder [blocks::run offset [blocks::deck_from offset.sp]]
    set rows [blocks::rows $folder offset.txt 14]
    puts [format "offset_mv = %.4f" [measure::offset_mv $rows]]
}

if {[catch offset_bench message]} {
    puts stderr "offset_bench: $message"
    exit 1
}
