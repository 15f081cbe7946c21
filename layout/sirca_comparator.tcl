# =============================================================================
# sirca_comparator.tcl  StrongARM comparator from the kit's MOS generators
# =============================================================================

# Run by Magic in batch from build/layout/sirca_comparator, which receives
# sirca_comparator.gds and the .mag files. Devices stand in rows, each
# centred on the input pair's axis at x = 0, the right half of each analog
# row the mirror image of the left half. Every row has a channel of Metal3
# tracks below it and one above it, reached by Metal2 stubs from Via1 at the
# foot or the head of a contact column. Columns on the row's tap net join
# the tap strip on Metal1. Metal4 spines join a net's tracks in different
# channels.
#
# A p net and its n twin share their tracks mirror-wise: a track named a|b
# carries a left of the axis and b right of it, and a pair named a/b
# carries a on the first track and b on the second left of the axis, the
# other way round right of it. A pair crosses over at the axis, one net on
# Metal4 and the other on Metal2, so that every wire of the p half has its
# mirror image on the n half.

drc off
snap internal

# -----------------------------------------------------------------------------
# Dimensions, in um
# -----------------------------------------------------------------------------

set gap          0.4   ;# diffusion to diffusion beside each other in a row
set side_gap     2.0   ;# from a row's matched core to its other devices
set track_pitch  0.55  ;# Metal3 0.3 um wide, 0.25 um apart
set wide_pitch   0.8   ;# 0.5 um apart for the integrating and latch nodes
set track_half   0.15
set spine_half   0.15  ;# Metal4 spines 0.3 um wide
set via_half     0.1   ;# every via drawn 0.2 um, one cut
set cross_x      0.5   ;# crossover legs either side of the axis
set tap_space    0.45  ;# diffusion to tap, over the 0.33 um of pSD.i
set tap_half     0.2   ;# tap diffusion 0.4 um tall
set well_margin  0.6   ;# n-well beyond diffusion and taps
set well_space   2.0   ;# between n-wells of different nets
set ring_margin  1.2   ;# substrate ring outside everything else
set ring_half    0.25

# -----------------------------------------------------------------------------
# Devices
# -----------------------------------------------------------------------------

# name type width length fingers even odd gate. Finger widths; the even
# contact columns, counted from the device's outer side, carry the first
# net. A device split here is one device in the schematic, merged by LVS.
# The pair's blocks of two fingers share their drain column, ABBA BAAB.
set devices {
    dummyl    p 4    0.3  1 tail         tail         tail
    inputp1   p 4    0.3  2 tail         integrate_p  inp
    inputn1   p 4    0.3  2 tail         integrate_n  inn
    inputn2   p 4    0.3  2 tail         integrate_n  inn
    inputp2   p 4    0.3  2 tail         integrate_p  inp
    inputn3   p 4    0.3  2 tail         integrate_n  inn
    inputp3   p 4    0.3  2 tail         integrate_p  inp
    inputp4   p 4    0.3  2 tail         integrate_p  inp
    inputn4   p 4    0.3  2 tail         integrate_n  inn
    dummyr    p 4    0.3  1 tail         tail         tail
    latchpp   p 1.25 0.2  4 integrate_n  latch_p      latch_n
    latchpn   p 1.25 0.2  4 integrate_p  latch_n      latch_p
    intcp     p 2.5  2    1 vdda         vdda         integrate_p
    tail      p 5    0.4  4 tail         vdda         tail_gate
    intcn     p 2.5  2    1 vdda         vdda         integrate_n
    clockp    p 1    0.13 1 clock_b      vdda         cmp_clk
    gateoff   p 2    0.13 1 tail_gate    vdda         cmp_clk
    gateonp   p 2    0.13 1 tail_gate    vbp          clock_b
    resetip   n 0.5  0.13 1 integrate_p  vssa         clock_b
    resetlp   n 0.5  0.13 1 latch_p      vssa         clock_b
    sensepn   n 0.6  0.13 1 sense_p      vssa         latch_p
    latchnp   n 1.5  0.4  1 latch_p      vssa         latch_n
    latchnn   n 1.5  0.4  1 latch_n      vssa         latch_p
    sensenn   n 0.6  0.13 1 sense_n      vssa         latch_n
    resetln   n 0.5  0.13 1 latch_n      vssa         clock_b
    resetin   n 0.5  0.13 1 integrate_n  vssa         clock_b
    clockn    n 0.5  0.13 1 clock_b      vssa         cmp_clk
    gateonn   n 2    0.13 1 tail_gate    vbp          cmp_clk
    balanceon n 6    0.13 1 balance      tail_gate    cmp_clk
    balanceof n 0.5  0.13 1 balance      vssa         clock_b
    sensepp   p 1.5  0.13 1 sense_p      vdda         latch_p
    sensenp   p 1.5  0.13 1 sense_n      vdda         latch_n
    setpn     n 0.6  0.13 1 set_p        vssa         sense_p
    keeppn1   n 2    0.13 1 keep_p_b     vssa         set_p
    keeppn2   n 1    0.13 1 keep_p_b     keep_p_mid   dp
    keeppn3   n 1    0.13 1 keep_p_mid   vssa         sense_n
    dpn       n 2    0.13 1 dp           vssa         keep_p_b
    readyn2   n 2.4  0.13 1 ready_p      vssa         dp
    readyn1   n 2.4  0.13 1 ready_b      ready_p      set_p
    rdyn      n 0.5  0.13 1 rdy          vssa         ready_b
    readyn3   n 2.4  0.13 1 ready_b      ready_n      set_n
    readyn4   n 2.4  0.13 1 ready_n      vssa         dn
    dnn       n 2    0.13 1 dn           vssa         keep_n_b
    keepnn3   n 1    0.13 1 keep_n_mid   vssa         sense_p
    keepnn2   n 1    0.13 1 keep_n_b     keep_n_mid   dn
    keepnn1   n 2    0.13 1 keep_n_b     vssa         set_n
    setnn     n 0.6  0.13 1 set_n        vssa         sense_n
    setpp     p 3    0.13 1 set_p        vdda         sense_p
    keeppp1   p 3    0.13 1 keep_p_stack vdda         set_p
    keeppp2   p 3    0.13 1 keep_p_b     keep_p_stack dp
    keeppp3   p 3    0.13 1 keep_p_b     keep_p_stack sense_n
    dpp       p 5    0.13 1 dp           vdda         keep_p_b
    readyp1   p 1.2  0.13 1 ready_stack  vdda         set_p
    readyp2   p 1.2  0.13 1 ready_stack  vdda         dp
    rdyp      p 3    0.13 1 rdy          vdda         ready_b
    readyp3   p 1.2  0.13 1 ready_b      ready_stack  set_n
    readyp4   p 1.2  0.13 1 ready_b      ready_stack  dn
    dnp       p 5    0.13 1 dn           vdda         keep_n_b
    keepnp3   p 3    0.13 1 keep_n_b     keep_n_stack sense_p
    keepnp2   p 3    0.13 1 keep_n_b     keep_n_stack dn
    keepnp1   p 3    0.13 1 keep_n_stack vdda         set_n
    setnp     p 3    0.13 1 set_n        vdda         sense_n
}

# -----------------------------------------------------------------------------
# Rows, bottom to top
# -----------------------------------------------------------------------------

# name well tap core side; the core is centred on the axis and its right
# half mirrored, the side devices follow it on the right.
set rows {
    supply  vdda vdda {intcp tail intcn} {clockp gateoff gateonp}
    pair    tail tail {dummyl inputp1 inputn1 inputn2 inputp2
                       inputn3 inputp3 inputp4 inputn4 dummyr} {}
    latch   tail tail {latchpp latchpn} {}
    reset   {}   vssa {resetip resetlp sensepn latchnp latchnn sensenn resetln resetin}
                      {clockn gateonn balanceon balanceof}
    sense   vdda vdda {sensepp sensenp} {}
    logicn  {}   vssa {setpn keeppn1 keeppn2 keeppn3 dpn readyn2 readyn1 rdyn
                       readyn3 readyn4 dnn keepnn3 keepnn2 keepnn1 setnn} {}
    logicp  vdda vdda {setpp keeppp1 keeppp2 keeppp3 dpp readyp1 readyp2 rdyp
                       readyp3 readyp4 dnp keepnp3 keepnp2 keepnp1 setnp} {}
}

# Rows whose middle devices leave room for a crossover at the axis
array set axis_gap {
    latch 2.5
    reset 2.4
}

# Tracks below each row (sd) and above it (gate), from the row outwards.
# Nets that a row has on no track of its own reach the tracks above it, or
# those of the row below. The pair's drains thus rise to the integrating
# tracks above it, which the latch sources reach from above.
array set sd_tracks {
    supply {tail vdda tail_gate clock_b vbp}
    pair   {tail}
    latch  {tail}
    reset  {latch_p|latch_n integrate_p|integrate_n sense_p|sense_n vssa clock_b
            tail_gate vbp balance}
    sense  {sense_p|sense_n vdda}
    logicn {vssa set_p|set_n keep_p_b|keep_n_b keep_p_mid|keep_n_mid dp|dn
            ready_p|ready_n ready_b rdy}
    logicp {vdda set_p|set_n keep_p_stack|keep_n_stack keep_p_b|keep_n_b dp|dn
            ready_stack ready_b rdy}
}
array set gate_tracks {
    supply {integrate_p|integrate_n tail_gate cmp_clk clock_b}
    pair   {inp/inn integrate_p/integrate_n}
    latch  {latch_p/latch_n}
    reset  {clock_b latch_n/latch_p cmp_clk}
    sense  {latch_p|latch_n}
    logicn {ready_b sense_p/sense_n set_p|set_n dp|dn keep_p_b|keep_n_b}
    logicp {ready_b sense_n/sense_p set_p|set_n dp|dn keep_p_b|keep_n_b}
}
array set pitches [list gate,pair $wide_pitch gate,latch $wide_pitch]

# Metal4 spine of each net that joins channels, x in um
array set spines {
    vdda         {-24 24}
    vssa         {-25 25}
    tail         {-2.5 2.5}
    integrate_p  {-3.2}
    integrate_n  {3.2}
    latch_p      {-1.6}
    latch_n      {1.6}
    cmp_clk      {13.0}
    clock_b      {13.6}
    tail_gate    {14.2}
    vbp          {14.8}
    sense_p      {-4.4}
    sense_n      {4.4}
    set_p        {-18.2}
    set_n        {18.2}
    keep_p_b     {-12.0}
    keep_n_b     {12.0}
    dp           {-7.0}
    dn           {7.0}
    ready_b      {1.2}
    rdy          {-1.2}
}

# -----------------------------------------------------------------------------
# Drawing helpers
# -----------------------------------------------------------------------------

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc via {layer x y} {
    global via_half
    if {$layer eq "via1"} {
        rect metal1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
    rect $layer [expr {$x - $via_half}] [expr {$y - $via_half}] \
        [expr {$x + $via_half}] [expr {$y + $via_half}]
}

# Vertical wire of a stub, ending 0.05 um beyond the vias at both ends
proc stub {layer x y1 y2 {half 0.1}} {
    global via_half
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $via_half - 0.05}] \
        [expr {$x + $half}] [expr {max($y1, $y2) + $via_half + 0.05}]
}

# Finger pitch of the generators: gate, two 0.11 um gaps, 0.16 um contact
proc pitch {l} {
    return [expr {$l + 0.38}]
}

proc half_width {l nf} {
    return [expr {$nf * [pitch $l] / 2.0 + 0.15}]
}

# Cell of each device size, made once by the kit's generator
proc device_cell {type w l nf} {
    global cells
    set key $type/$w/$l/$nf
    if {![info exists cells($key)]} {
        box values 0 0 0 0
        magic::gencell sg13g2::sg13_lv_${type}mos scratch w $w l $l nf $nf \
            topc 1 botc 0 viagate 0 viasrc 0 viadrn 0
        set cells($key) [instance list celldef scratch]
        select cell scratch
        delete
        select clear
    }
    return $cells($key)
}

# -----------------------------------------------------------------------------
# Tracks
# -----------------------------------------------------------------------------

# Lay out a channel's tracks from y0 on, in direction dir, and record for
# each net its track left (L) and right (R) of the axis.
proc lay_tracks {channel entries y0 step dir} {
    global slot whole crossings
    set i 0
    foreach entry $entries {
        set y [expr {$y0 + $dir * $i * $step}]
        if {[string first / $entry] >= 0} {
            lassign [split $entry /] a b
            set next [expr {$y + $dir * $step}]
            set slot($channel,$a,L) $y
            set slot($channel,$a,R) $next
            set slot($channel,$b,L) $next
            set slot($channel,$b,R) $y
            lappend crossings($channel) $a $b
            incr i 2
        } elseif {[string first | $entry] >= 0} {
            lassign [split $entry |] a b
            set slot($channel,$a,L) $y
            set slot($channel,$b,R) $y
            incr i
        } else {
            set slot($channel,$entry,L) $y
            set slot($channel,$entry,R) $y
            set whole($channel,$entry) 1
            incr i
        }
    }
    return $i
}

proc side {x} {
    return [expr {$x < 0 ? "L" : "R"}]
}

proc on_channel {channel net} {
    global slot
    return [expr {[info exists slot($channel,$net,L)] || [info exists slot($channel,$net,R)]}]
}

proc track {channel net x} {
    global slot
    set key $channel,$net,[side $x]
    if {![info exists slot($key)]} {
        error "$net has no track in $channel at x = $x"
    }
    return $slot($key)
}

# Points of each net on each track: stubs, spines, taps and crossovers
proc reach {channel net x} {
    global extent whole
    set part [expr {[info exists whole($channel,$net)] ? "W" : [side $x]}]
    set key $channel,$net,$part
    if {[info exists extent($key)]} {
        lassign $extent($key) a b
        set extent($key) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else {
        set extent($key) [list $x $x]
    }
}

# Stub from a Via1 at (x, y) to the net's track in a channel
proc stub_to {channel net x y} {
    set ty [track $channel $net $x]
    via via1 $x $y
    stub metal2 $x $y $ty
    via via2 $x $ty
    reach $channel $net $x
}

# -----------------------------------------------------------------------------
# Placement
# -----------------------------------------------------------------------------

foreach {name type w l nf even odd g} $devices {
    set device($name) [list $type $w $l $nf $even $odd $g]
}

# x of each device's centre and whether it is mirrored
foreach {row well tap core side} $rows {
    set middle [expr {[info exists axis_gap($row)] ? $axis_gap($row) : $gap}]
    set count [llength $core]
    set width 0
    set k 0
    foreach name $core {
        lassign $device($name) type w l nf
        set width [expr {$width + 2 * [half_width $l $nf]}]
        if {$k > 0} {
            set width [expr {$width + ($k == $count / 2 && $count % 2 == 0 ? $middle : $gap)}]
        }
        incr k
    }
    set x [expr {-$width / 2.0}]
    set k 0
    foreach name $core {
        lassign $device($name) type w l nf
        set half [half_width $l $nf]
        if {$k > 0} {
            set x [expr {$x + ($k == $count / 2 && $count % 2 == 0 ? $middle : $gap)}]
        }
        set centre($name) [expr {$x + $half}]
        set mirrored($name) [expr {$k >= $count / 2.0}]
        set x [expr {$x + 2 * $half}]
        incr k
    }
    set x [expr {$x + $side_gap}]
    foreach name $side {
        lassign $device($name) type w l nf
        set half [half_width $l $nf]
        set centre($name) [expr {$x + $half}]
        set mirrored($name) 0
        set x [expr {$x + 2 * $half + $gap}]
    }
}

# -----------------------------------------------------------------------------
# Rows and their channels
# -----------------------------------------------------------------------------

foreach stale [glob -nocomplain *.mag sirca_comparator.gds] {
    file delete $stale
}
load sirca_comparator

set y 0.0
set last_well {}
set below {}
foreach {row well tap core side} $rows {
    set members [concat $core $side]
    set channel sd,$row
    set step [expr {[info exists pitches($channel)] ? $pitches($channel) : $track_pitch}]
    set count [lay_tracks $channel $sd_tracks($row) 0 $step -1]

    # Tracks below the row, the tap strip, then the devices
    set first_track [expr {$y + 0.4 + ($count - 1) * $step}]
    set lift 0
    set tap_y [expr {$first_track + 0.55}]
    set bottom [expr {$tap_y + $tap_half + $tap_space}]

    # Keep n-wells apart
    set well_bottom [expr {$tap_y - $tap_half - $well_margin}]
    if {$well ne {} && $last_well ne {}} {
        set lift [expr {$last_well_top + $well_space - $well_bottom}]
        set lift [expr {max($lift, 0)}]
    }
    set first_track [expr {$first_track + $lift}]
    set tap_y [expr {$tap_y + $lift}]
    set bottom [expr {$bottom + $lift}]
    set well_bottom [expr {$well_bottom + $lift}]
    lay_tracks $channel $sd_tracks($row) $first_track $step -1
    lappend channels $channel

    set left 1e9
    set right -1e9
    set top $bottom
    foreach name $members {
        lassign $device($name) type w l nf
        set half [half_width $l $nf]
        set left [expr {min($left, $centre($name) - $half)}]
        set right [expr {max($right, $centre($name) + $half)}]
        set top [expr {max($top, $bottom + $w + 0.37)}]
    }
    set riser_y [expr {$top + 0.35}]

    # Tracks above the row
    set channel gate,$row
    set step [expr {[info exists pitches($channel)] ? $pitches($channel) : $track_pitch}]
    set count [lay_tracks $channel $gate_tracks($row) [expr {$riser_y + 0.55}] $step 1]
    lappend channels $channel
    puts "row $row: diffusion from [format %.3f $bottom] um, risers at [format %.3f $riser_y] um"

    foreach name $members {
        lassign $device($name) type w l nf even odd g
        set cell [device_cell $type $w $l $nf]
        set x $centre($name)
        set sign [expr {$mirrored($name) ? -1 : 1}]
        if {$mirrored($name)} {
            getcell $cell child 0 0 parent [um $x] [um [expr {$bottom + $w / 2.0 + 0.095}]] h
        } else {
            getcell $cell child 0 0 parent [um $x] [um [expr {$bottom + $w / 2.0 + 0.095}]]
        }
        identify x$name

        # Contact columns: to the tap on Metal1, down to a track below, or
        # up from the column's head to a track above
        set p [pitch $l]
        for {set k 0} {$k <= $nf} {incr k} {
            set cx [expr {$x + $sign * ($k - $nf / 2.0) * $p}]
            set net [expr {$k % 2 ? $odd : $even}]
            if {$net eq $tap} {
                rect metal1 [expr {$cx - 0.1}] $tap_y [expr {$cx + 0.1}] [expr {$bottom + 0.3}]
            } elseif {[on_channel sd,$row $net]} {
                stub_to sd,$row $net $cx [expr {$bottom + 0.25}]
            } elseif {[on_channel gate,$row $net]} {
                stub_to gate,$row $net $cx [expr {$bottom + $w - 0.25}]
            } elseif {$below ne {} && [on_channel gate,$below $net]} {
                stub_to gate,$below $net $cx [expr {$bottom + 0.25}]
            } else {
                error "$name: no track for $net"
            }
        }

        # Gates joined on Metal1. A device of several fingers rises over its
        # outer column, clear of the stubs that leave its inner columns
        # upwards; a dummy's gate joins its tap column instead.
        set gy [expr {$bottom + $w + 0.22}]
        set first [expr {$x - $sign * ($nf - 1) / 2.0 * $p}]
        set last [expr {$x + $sign * ($nf - 1) / 2.0 * $p}]
        set rise [expr {$nf > 1 || $g eq $tap ? $x - $sign * $nf / 2.0 * $p : $first}]
        set a [expr {min($first - 0.215, $last - 0.215, $rise - 0.1)}]
        set b [expr {max($first + 0.215, $last + 0.215, $rise + 0.1)}]
        rect metal1 $a [expr {$gy - 0.105}] $b [expr {$gy + 0.105}]
        if {$g eq $tap} {
            rect metal1 [expr {$rise - 0.1}] [expr {$bottom + $w - 0.3}] [expr {$rise + 0.1}] $gy
        } else {
            rect metal1 [expr {$rise - 0.1}] $gy [expr {$rise + 0.1}] [expr {$riser_y + 0.15}]
            stub_to gate,$row $g $rise $riser_y
        }
    }

    # Tap strip under the row, joined to its net's track at both ends
    set tap_left [expr {$left - 0.6}]
    set tap_right [expr {$right + 0.6}]
    if {$well eq {}} {
        set tap_types {psubdiff psubdiffcont}
    } else {
        set tap_types {nsubdiff nsubdiffcont}
    }
    lassign $tap_types diffusion contact
    rect $diffusion $tap_left [expr {$tap_y - $tap_half}] $tap_right [expr {$tap_y + $tap_half}]
    rect $contact [expr {$tap_left + 0.1}] [expr {$tap_y - 0.15}] [expr {$tap_right - 0.1}] [expr {$tap_y + 0.15}]
    set tap_ends($row) [list $tap_left $tap_right $tap_y]
    foreach tx [list [expr {$tap_left + 0.3}] [expr {$tap_right - 0.3}]] {
        stub_to sd,$row $tap $tx $tap_y
    }

    # N-well over the row and its tap
    set well_top [expr {$top + 0.3}]
    if {$well ne {}} {
        rect nwell [expr {$tap_left - $well_margin}] $well_bottom [expr {$tap_right + $well_margin}] $well_top
        set last_well_top $well_top
    }
    set last_well $well
    set row_left($row) $tap_left
    set row_right($row) $tap_right
    set below $row
    set y [expr {$riser_y + 0.55 + ($count - 1) * $step + 0.4}]
}
set height $y

# -----------------------------------------------------------------------------
# Balance capacitor
# -----------------------------------------------------------------------------

# Right of the vssa spine, level with the reset row. The top plate leaves on
# TopMetal1 for a Metal5 island, the bottom plate takes a Via4 beside it.
set mim_x 32.0
set mim_y [expr {[track sd,reset balance 1] + 2.0}]
box values [um [expr {$mim_x - 5.6}]] [um [expr {$mim_y - 5.6}]] [um [expr {$mim_x - 5.6}]] [um [expr {$mim_y - 5.6}]]
magic::gencell sg13g2::cap_cmim balance w 10 l 10

set island_y [expr {$mim_y - 5.6 - 2.0}]
rect metal6 [expr {$mim_x - 1.0}] [expr {$mim_y - 4.0}] [expr {$mim_x + 1.0}] [expr {$island_y - 1.0}]
rect metal5 [expr {$mim_x - 1.0}] [expr {$island_y - 1.0}] [expr {$mim_x + 1.0}] [expr {$island_y + 0.6}]
rect via5 [expr {$mim_x - 0.31}] [expr {$island_y - 0.31}] [expr {$mim_x + 0.31}] [expr {$island_y + 0.31}]
foreach {net x} [list balance [expr {$mim_x - 0.6}] vssa [expr {$mim_x - 5.0}]] {
    set ty [track sd,reset $net $x]
    set vy [expr {$net eq "balance" ? $island_y : $mim_y - 5.0}]
    via via4 $x $vy
    rect metal4 [expr {$x - $spine_half}] [expr {min($ty, $vy) - $spine_half}] \
        [expr {$x + $spine_half}] [expr {max($ty, $vy) + $spine_half}]
    via via3 $x $ty
    reach sd,reset $net $x
}

# -----------------------------------------------------------------------------
# Spines
# -----------------------------------------------------------------------------

foreach net [array names spines] {
    foreach x $spines($net) {
        set low 1e9
        set high -1e9
        foreach channel $channels {
            if {![on_channel $channel $net]} continue
            set ty [track $channel $net $x]
            set low [expr {min($low, $ty)}]
            set high [expr {max($high, $ty)}]
            via via3 $x $ty
            reach $channel $net $x
        }
        rect metal4 [expr {$x - $spine_half}] [expr {$low - $spine_half}] \
            [expr {$x + $spine_half}] [expr {$high + $spine_half}]
        set spine_span($net,$x) [list $low $high]
    }
}

# -----------------------------------------------------------------------------
# Crossovers
# -----------------------------------------------------------------------------

# A pair whose first net reaches both halves crosses over at the axis: the
# first net on Metal4 from its left track to its right one, the second on
# Metal2 the other way, each leg cross_x from the axis.
foreach channel [array names crossings] {
    foreach {a b} $crossings($channel) {
        if {![info exists extent($channel,$a,L)] || ![info exists extent($channel,$a,R)]} continue
        set upper $slot($channel,$a,L)
        set lower $slot($channel,$a,R)
        set middle [expr {($upper + $lower) / 2.0}]
        set xl [expr {-$cross_x}]
        set xr $cross_x
        via via3 $xl $upper
        via via3 $xr $lower
        rect metal4 [expr {$xl - $spine_half}] [expr {min($upper, $middle) - $spine_half}] \
            [expr {$xl + $spine_half}] [expr {max($upper, $middle) + $spine_half}]
        rect metal4 [expr {$xl - $spine_half}] [expr {$middle - $spine_half}] \
            [expr {$xr + $spine_half}] [expr {$middle + $spine_half}]
        rect metal4 [expr {$xr - $spine_half}] [expr {min($lower, $middle) - $spine_half}] \
            [expr {$xr + $spine_half}] [expr {max($lower, $middle) + $spine_half}]
        via via2 $xl $lower
        via via2 $xr $upper
        stub metal2 $xl $lower $middle
        stub metal2 $xr $upper $middle
        rect metal2 [expr {$xl - 0.1}] [expr {$middle - 0.1}] [expr {$xr + 0.1}] [expr {$middle + 0.1}]
        foreach net [list $a $b] {
            reach $channel $net $xl
            reach $channel $net $xr
        }
    }
}

# -----------------------------------------------------------------------------
# Tracks
# -----------------------------------------------------------------------------

foreach key [array names extent] {
    lassign [split $key ,] kind row net part
    lassign $extent($key) a b
    if {$part eq "W"} {
        set ty $slot($kind,$row,$net,L)
    } else {
        set ty $slot($kind,$row,$net,$part)
        if {($part eq "L" && $b > -0.3) || ($part eq "R" && $a < 0.3)} {
            error "$net in $kind,$row reaches across the axis"
        }
    }
    rect metal3 [expr {$a - $track_half}] [expr {$ty - $track_half}] \
        [expr {$b + $track_half}] [expr {$ty + $track_half}]
}

# -----------------------------------------------------------------------------
# Substrate ring
# -----------------------------------------------------------------------------

select top cell
lassign [box values] x1 y1 x2 y2
set x1 [expr {[string trimright $x1 um] - $ring_margin}]
set y1 [expr {[string trimright $y1 um] - $ring_margin}]
set x2 [expr {[string trimright $x2 um] + $ring_margin}]
set y2 [expr {[string trimright $y2 um] + $ring_margin}]
foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 2 * $ring_half}] \
                        $x1 [expr {$y2 - 2 * $ring_half}] $x2 $y2 \
                        $x1 $y1 [expr {$x1 + 2 * $ring_half}] $y2 \
                        [expr {$x2 - 2 * $ring_half}] $y1 $x2 $y2] {
    rect psubdiff $a $b $c $d
    rect psubdiffcont [expr {$a + 0.1}] [expr {$b + 0.1}] [expr {$c - 0.1}] [expr {$d - 0.1}]
}

# The ring joins the vssa spines through a via stack at each bottom corner
foreach x $spines(vssa) {
    set ry [expr {$y1 + $ring_half}]
    lassign $spine_span(vssa,$x) low high
    via via1 $x $ry
    rect metal2 [expr {$x - 0.15}] [expr {$ry - 0.15}] [expr {$x + 0.15}] [expr {$ry + 0.65}]
    via via2 $x [expr {$ry + 0.5}]
    rect metal3 [expr {$x - 0.15}] [expr {$ry + 0.35}] [expr {$x + 0.15}] [expr {$ry + 1.15}]
    via via3 $x [expr {$ry + 1.0}]
    rect metal4 [expr {$x - $spine_half}] [expr {$ry + 0.85}] [expr {$x + $spine_half}] [expr {$low + $spine_half}]
}

# -----------------------------------------------------------------------------
# Ports, in the order of the schematic
# -----------------------------------------------------------------------------

proc port_on_track {name channel index} {
    global extent slot
    foreach part {W L R} {
        if {[info exists extent($channel,$name,$part)]} break
    }
    lassign $extent($channel,$name,$part) a b
    set ty $slot($channel,$name,[expr {$part eq "W" ? "L" : $part}])
    box values [um $a] [um [expr {$ty - 0.15}]] [um [expr {$a + 0.3}]] [um [expr {$ty + 0.15}]]
    label $name c metal3
    port make $index
}

proc port_on_spine {name index} {
    global spines spine_span
    set x [lindex $spines($name) 0]
    lassign $spine_span($name,$x) low high
    box values [um [expr {$x - 0.15}]] [um [expr {$low - 0.15}]] [um [expr {$x + 0.15}]] [um [expr {$low + 0.15}]]
    label $name c metal4
    port make $index
}

port_on_track inp gate,pair 1
port_on_track inn gate,pair 2
port_on_spine cmp_clk 3
port_on_spine dp 4
port_on_spine dn 5
port_on_spine rdy 6
port_on_spine vbp 7
port_on_spine vdda 8
port_on_spine vssa 9

# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------

select top cell
puts "sirca_comparator: [box values]"
writeall force
gds write sirca_comparator.gds
quit -noprompt
