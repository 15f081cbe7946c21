# =============================================================================
# sirca_cdac.tcl  Common-centroid MIM array of the DAC
# =============================================================================

# Run by Magic in batch from build/layout/sirca_cdac, which receives
# sirca_cdac.gds and the .mag files. Each side is 39 rows of 15 units inside
# a ring of dummy units. Unit (row, column) of the P side has its centre at
# (column, row) times the pitch. The N side is the P side mirrored about a vertical axis
# beside the P ring, and its bottom-plate buses sit on the far right.

drc off
snap internal

# -----------------------------------------------------------------------------
# Dimensions, in um
# -----------------------------------------------------------------------------

set rows        39
set columns     15
set centre_row  19
set centre_col  7
set pitch       3.3      ;# 2.8 um Metal5 plate and 0.5 um gap; TopMetal1 patches 1.66 um apart
set plate_half  1.4      ;# Metal5 of the 1.6 um unit with the 0.6 um MIM.c enclosure
set patch_half  0.82     ;# TopMetal1 patch of the unit
set strip_reach 0.52     ;# TopMetal1 joints stop 0.3 um into a patch, clear of its TopVia1
set track_half  0.1      ;# Metal4 track 0.2 um wide
set track_step  0.42     ;# 0.22 um between neighbouring slots
set track_slots 7        ;# seven tracks under a 2.8 um plate
set via_half    0.1      ;# Via3 and Via4 drawn 0.2 um, one 0.19 um cut
set via_offset  1.05     ;# Via4 beside the MIM, 0.15 um clear of it
set via_endcap  0.05     ;# V3.c1 and V4.c1
set bus_half    0.15     ;# Metal3 bus 0.3 um wide, under the 0.39 um wide-line rules
set bus_step    1.0      ;# 0.7 um between buses keeps the coupling of neighbouring groups low
set bus_first   -5.3     ;# first bus 0.45 um outside the ring plates
set port_bottom -7.4
set port_top    -6.8
set vref_link   -6.2     ;# Metal2 joining the two vref buses below the rings
set tie_clear   1.0      ;# substrate ring 1 um outside the buses, ports and plates
set tie_half    0.3      ;# ptap and Metal1 of the ring 0.6 um wide
set cut_half    0.08     ;# one row of 0.16 um contacts along the ring
set pad_half    0.3      ;# Metal2 to Metal4 pads of each via stack
set bridge_half 0.5      ;# Metal5 from the dummy ring out to a via stack
set trim_widths {0.13 0.13 0.07} ;# Metal5 into each gap of the outer rows, outermost first
set axis        [expr {($columns + 0.5) * $pitch}]

# Units of each group by bit, bit 11 the 256-unit group
set sizes {11 256 10 128 9 64 8 64 7 32 6 16 5 8 4 8 3 4 2 2 1 1 0 1}

# -----------------------------------------------------------------------------
# Drawing helpers
# -----------------------------------------------------------------------------

proc um {value} {
    return [format %.3fum $value]
}

# x of the P side drawn on the given side
proc side_x {side x} {
    global axis
    return [expr {$side eq "p" ? $x : 2.0 * $axis - $x}]
}

proc rect {side layer x1 y1 x2 y2} {
    set a [side_x $side $x1]
    set b [side_x $side $x2]
    box values [um [expr {min($a, $b)}]] [um $y1] [um [expr {max($a, $b)}]] [um $y2]
    paint $layer
}

proc port_patch {side layer x1 y1 x2 y2 name index} {
    rect $side $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# Unit centred at (x, y) of the P side
proc unit {side x y} {
    global unit_cell plate_half
    set xs [side_x $side $x]
    box values [um [expr {$xs - $plate_half}]] [um [expr {$y - $plate_half}]] \
        [um [expr {$xs - $plate_half}]] [um [expr {$y - $plate_half}]]
    getcell $unit_cell
}

# -----------------------------------------------------------------------------
# Placement
# -----------------------------------------------------------------------------

# Cells filled from the centre out in point-symmetric pairs, smallest group
# first, so that every group shares its centroid with the array. The three
# single units sit in the middle of the centre row.
set group_of($centre_row,$centre_col) vref
set group_of($centre_row,[expr {$centre_col - 1}]) 1
set group_of($centre_row,[expr {$centre_col + 1}]) 0

set pairs {}
for {set k 2} {$k <= $centre_col} {incr k} {
    lappend pairs [list $centre_row [expr {$centre_col - $k}] $centre_row [expr {$centre_col + $k}]]
}
set column_order [list $centre_col]
for {set k 1} {$k <= $centre_col} {incr k} {
    lappend column_order [expr {$centre_col - $k}] [expr {$centre_col + $k}]
}
for {set d 1} {$d <= $centre_row} {incr d} {
    foreach c $column_order {
        lappend pairs [list [expr {$centre_row - $d}] $c [expr {$centre_row + $d}] [expr {$columns - 1 - $c}]]
    }
}

set next 0
foreach {size bit} [lreverse $sizes] {
    if {$size < 2} continue
    for {set k 0} {$k < $size / 2} {incr k} {
        lassign [lindex $pairs $next] r1 c1 r2 c2
        set group_of($r1,$c1) $bit
        set group_of($r2,$c2) $bit
        incr next
    }
}
if {$next != [llength $pairs]} {
    error "placement left [expr {[llength $pairs] - $next}] pairs empty"
}

# Common centroid of every group of two units or more
foreach {bit size} $sizes {
    if {$size < 2} continue
    set count 0
    set moment_r 0
    set moment_c 0
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            if {$group_of($r,$c) ne $bit} continue
            incr count
            incr moment_r [expr {$r - $centre_row}]
            incr moment_c [expr {$c - $centre_col}]
        }
    }
    if {$count != $size || $moment_r != 0 || $moment_c != 0} {
        error "group $bit has $count units and moments $moment_r, $moment_c"
    }
}

# Tracks of each row, one for each group present
set buses [list vref 0 1 2 3 4 5 6 7 8 9 10 11]
for {set r 0} {$r < $rows} {incr r} {
    set present {}
    for {set c 0} {$c < $columns} {incr c} {
        set g $group_of($r,$c)
        if {$g ni $present} {lappend present $g}
        set last($r,$g) $c
    }
    if {[llength $present] > $track_slots} {
        error "row $r holds [llength $present] groups, more than $track_slots tracks"
    }
    # Tracks spread over the slots, since neighbouring tracks couple groups
    set count [llength $present]
    set k 0
    foreach g $buses {
        if {$g ni $present} continue
        if {$count == 1} {
            set track($r,$g) [expr {$track_slots / 2}]
        } else {
            set track($r,$g) [expr {round($k * ($track_slots - 1) / double($count - 1))}]
        }
        incr k
    }
}

# -----------------------------------------------------------------------------
# Unit cell from the kit's generator
# -----------------------------------------------------------------------------

# load would read a .mag left by the last run and draw over it
foreach stale [glob -nocomplain sirca_cdac.mag sirca_cdac.gds cap_cmim_*.mag] {
    file delete $stale
}
load sirca_cdac
box values 0 0 0 0
magic::gencell sg13g2::cap_cmim unit0 w 1.6 l 1.6 wmin 1.14 lmin 1.14
set unit_cell [instance list celldef unit0]
select cell unit0
delete
select clear

# -----------------------------------------------------------------------------
# Both sides
# -----------------------------------------------------------------------------

foreach side {p n} {
    # Units, active and dummy
    for {set r -1} {$r <= $rows} {incr r} {
        for {set c -1} {$c <= $columns} {incr c} {
            unit $side [expr {$c * $pitch}] [expr {$r * $pitch}]
        }
    }

    # Top plates: a TopMetal1 strip along each row, joined at both ends
    for {set r 0} {$r < $rows} {incr r} {
        set y [expr {$r * $pitch}]
        for {set c 0} {$c < $columns - 1} {incr c} {
            set x [expr {$c * $pitch}]
            rect $side metal6 [expr {$x + $strip_reach}] [expr {$y - $patch_half}] \
                [expr {$x + $pitch - $strip_reach}] [expr {$y + $patch_half}]
        }
        if {$r == $rows - 1} break
        foreach c [list 0 [expr {$columns - 1}]] {
            set x [expr {$c * $pitch}]
            rect $side metal6 [expr {$x - $patch_half}] [expr {$y + $strip_reach}] \
                [expr {$x + $patch_half}] [expr {$y + $pitch - $strip_reach}]
        }
    }

    # Outer rows: each unit's Metal5 reaches into the gaps under its row's
    # strip. The outermost row faces the ring's vssa strip where every other
    # row faces a top-plate strip, and so lost 0.025 fF a unit to topp, which
    # left the 256-unit group 0.23 unit steps light. The three outer rows'
    # plates make up for it, 0.13 um being as far as M5.e allows.
    set k 0
    foreach trim $trim_widths {
        foreach r [list $k [expr {$rows - 1 - $k}]] {
            set y [expr {$r * $pitch}]
            for {set c 0} {$c < $columns - 1} {incr c} {
                if {$group_of($r,$c) ne $group_of($r,[expr {$c + 1}])} {
                    error "outer row $r changes group between columns $c and [expr {$c + 1}]"
                }
                set x [expr {$c * $pitch}]
                rect $side metal5 [expr {$x + $plate_half - 0.1}] [expr {$y - $plate_half}] \
                    [expr {$x + $plate_half + $trim}] [expr {$y + $plate_half}]
                rect $side metal5 [expr {$x + $pitch - $plate_half - $trim}] [expr {$y - $plate_half}] \
                    [expr {$x + $pitch - $plate_half + 0.1}] [expr {$y + $plate_half}]
            }
        }
        incr k
    }

    # Dummy ring: Metal5 and TopMetal1 joined around the ring, one TopVia1 in
    # every gap, so both plates of each dummy sit on vssa
    set ring {}
    for {set c -1} {$c < $columns} {incr c} {
        lappend ring [list $c -1 h] [list $c $rows h]
    }
    for {set r -1} {$r < $rows} {incr r} {
        lappend ring [list -1 $r v] [list $columns $r v]
    }
    foreach joint $ring {
        lassign $joint c r direction
        set x [expr {$c * $pitch}]
        set y [expr {$r * $pitch}]
        if {$direction eq "h"} {
            set mx [expr {$x + $pitch / 2.0}]
            rect $side metal5 [expr {$x + $plate_half - 0.1}] [expr {$y - $plate_half}] \
                [expr {$x + $pitch - $plate_half + 0.1}] [expr {$y + $plate_half}]
            rect $side metal6 [expr {$x + $strip_reach}] [expr {$y - $patch_half}] \
                [expr {$x + $pitch - $strip_reach}] [expr {$y + $patch_half}]
            rect $side via5 [expr {$mx - 0.31}] [expr {$y - 0.31}] [expr {$mx + 0.31}] [expr {$y + 0.31}]
        } else {
            set my [expr {$y + $pitch / 2.0}]
            rect $side metal5 [expr {$x - $plate_half}] [expr {$y + $plate_half - 0.1}] \
                [expr {$x + $plate_half}] [expr {$y + $pitch - $plate_half + 0.1}]
            rect $side metal6 [expr {$x - $patch_half}] [expr {$y + $strip_reach}] \
                [expr {$x + $patch_half}] [expr {$y + $pitch - $strip_reach}]
            rect $side via5 [expr {$x - 0.31}] [expr {$my - 0.31}] [expr {$x + 0.31}] [expr {$my + 0.31}]
        }
    }

    # Bottom plates: a Via4 from each unit to its group's Metal4 track under
    # the row, and a Via3 from each track to its group's Metal3 bus outside
    # the ring
    foreach g $buses {
        set bus_x($g) [expr {$bus_first - $bus_step * [lsearch $buses $g]}]
        set bus_top($g) $port_top
    }
    for {set r 0} {$r < $rows} {incr r} {
        set y [expr {$r * $pitch}]
        for {set c 0} {$c < $columns} {incr c} {
            set g $group_of($r,$c)
            set x [expr {$c * $pitch}]
            set ty [expr {$y - $plate_half + 0.14 + $track_step * $track($r,$g)}]
            set vx [expr {$x + $via_offset}]
            rect $side via4 [expr {$vx - $via_half}] [expr {$ty - $via_half}] \
                [expr {$vx + $via_half}] [expr {$ty + $via_half}]
            if {$c == $last($r,$g)} {
                set bx $bus_x($g)
                rect $side metal4 [expr {$bx - $bus_half}] [expr {$ty - $track_half}] \
                    [expr {$vx + $via_half + $via_endcap}] [expr {$ty + $track_half}]
                rect $side via3 [expr {$bx - $via_half}] [expr {$ty - $via_half}] \
                    [expr {$bx + $via_half}] [expr {$ty + $via_half}]
                set bus_top($g) [expr {max($bus_top($g), $ty + $via_half + $via_endcap)}]
            }
        }
    }
    foreach g $buses {
        rect $side metal3 [expr {$bus_x($g) - $bus_half}] $port_bottom \
            [expr {$bus_x($g) + $bus_half}] $bus_top($g)
    }
}

# vref buses of both sides joined on Metal2
foreach side {p n} {
    set x $bus_x(vref)
    rect $side via2 [expr {$x - $via_half}] [expr {$vref_link - $via_half}] \
        [expr {$x + $via_half}] [expr {$vref_link + $via_half}]
}
rect p metal2 [expr {$bus_x(vref) - $bus_half}] [expr {$vref_link - $bus_half}] \
    [side_x n [expr {$bus_x(vref) - $bus_half}]] [expr {$vref_link + $bus_half}]

# P and N rings joined on Metal5
set inner [expr {$columns * $pitch + $plate_half - 0.1}]
rect p metal5 $inner [expr {-$pitch - $plate_half}] [side_x n $inner] \
    [expr {$rows * $pitch + $plate_half}]

# -----------------------------------------------------------------------------
# Substrate ring
# -----------------------------------------------------------------------------

# Ring of ptap contacts on Metal1 around both sides, their buses and ports,
# given by the centre lines of its four edges
set ring_left   [expr {$bus_x(11) - $bus_half - $tie_clear - $tie_half}]
set ring_right  [side_x n $ring_left]
set ring_bottom [expr {$port_bottom - $tie_clear - $tie_half}]
set ring_top    [expr {$rows * $pitch + $plate_half + $tie_clear + $tie_half}]
foreach {x1 y1 x2 y2} [list \
        $ring_left $ring_bottom $ring_right $ring_bottom \
        $ring_left $ring_top    $ring_right $ring_top \
        $ring_left $ring_bottom $ring_left  $ring_top \
        $ring_right $ring_bottom $ring_right $ring_top] {
    foreach {layer half} [list ptap $tie_half metal1 $tie_half ptapc $cut_half] {
        rect p $layer [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
    }
}

# Via stacks from the ring up to Metal5 tabs of the dummy ring, which is
# vssa, above and below the outer and centre columns of each side. Each tab
# starts 0.1 um inside the outer edge of a dummy plate.
set dummy_top    [expr {$rows * $pitch + $plate_half - 0.1}]
set dummy_bottom [expr {-$pitch - $plate_half + 0.1}]
foreach side {p n} {
    foreach c [list 0 $centre_col [expr {$columns - 1}]] {
        set x [expr {$c * $pitch}]
        foreach {y edge} [list $ring_top $dummy_top $ring_bottom $dummy_bottom] {
            foreach layer {via1 via2 via3 via4} {
                rect $side $layer [expr {$x - $via_half}] [expr {$y - $via_half}] \
                    [expr {$x + $via_half}] [expr {$y + $via_half}]
            }
            foreach layer {metal2 metal3 metal4} {
                rect $side $layer [expr {$x - $pad_half}] [expr {$y - $pad_half}] \
                    [expr {$x + $pad_half}] [expr {$y + $pad_half}]
            }
            rect $side metal5 [expr {$x - $bridge_half}] [expr {min($edge, $y - $pad_half)}] \
                [expr {$x + $bridge_half}] [expr {max($edge, $y + $pad_half)}]
        }
    }
}

# -----------------------------------------------------------------------------
# Ports, in the order of the schematic
# -----------------------------------------------------------------------------

set y [expr {$centre_row * $pitch + $pitch / 2.0}]
port_patch p metal6 [expr {-$patch_half}] [expr {$y - 0.5}] $patch_half [expr {$y + 0.5}] topp 1
port_patch n metal6 [expr {-$patch_half}] [expr {$y - 0.5}] $patch_half [expr {$y + 0.5}] topn 2
set index 3
foreach side {p n} {
    for {set bit 11} {$bit >= 0} {incr bit -1} {
        set x $bus_x($bit)
        port_patch $side metal3 [expr {$x - $bus_half}] $port_bottom [expr {$x + $bus_half}] $port_top \
            bot$side$bit $index
        incr index
    }
}
set x $bus_x(vref)
port_patch p metal3 [expr {$x - $bus_half}] $port_bottom [expr {$x + $bus_half}] $port_top vref 27
port_patch p metal5 $inner [expr {-$pitch - 1.0}] [side_x n $inner] [expr {-$pitch + 1.0}] vssa 28

# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------

select top cell
puts "sirca_cdac: [box values]"
writeall force $unit_cell sirca_cdac
gds write sirca_cdac.gds
quit -noprompt
