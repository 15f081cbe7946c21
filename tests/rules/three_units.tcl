# =============================================================================
# three_units.tcl  Three kit cap_cmim units at 3.02 um pitch
# =============================================================================
# Metal5 plates are 2.8 um wide, so the plates stand 0.22 um apart, against
# 0.24 um for M5.e. Writes three_units.gds in the working folder.

set pitch 3.02

gds readonly true
cellname rename (UNNAMED) three_units
load three_units

# The generator needs a box before the first unit
box 0um 0um 0um 0um
for {set i 0} {$i < 3} {incr i} {
    box position [expr {$i * $pitch}]um 0um
    magic::gencell sg13g2::cap_cmim unit$i w 1.6 l 1.6 wmin 1.14 lmin 1.14
}

select top cell
gds write three_units.gds
quit -noprompt
