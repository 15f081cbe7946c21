# =============================================================================
# sirca_comparator.tcl  StrongARM comparator from the kit's MOS generators
# =============================================================================

# Run by Magic in batch from build/layout/sirca_comparator, which receives
# sirca_comparator.gds and the .mag files. Devices stand in rows, each
# centred on the input pair's axis at x = 0. Every row has a channel of
# Metal3 tracks below it for sources and drains, reached by Metal2 stubs,
# and one above it for gates, reached by Metal1 and Metal2 risers. Metal4
# spines join a net's tracks in different channels. Right-hand devices of
# the analog rows are mirror images of the left-hand ones. The generators
# draw contact columns on Metal1 only, and each stub leaves from a Via1 at
# the foot of its column, so that drain and source do not also face each
# other on Metal2 along the finger.

drc off
snap internal

# -----------------------------------------------------------------------------
# Dimensions, in um
# -----------------------------------------------------------------------------

set gap          0.4   ;# diffusion to diffusion beside each other in a row
set side_gap     2.0   ;# from a row's matched core to its other devices
set track_pitch  0.55  ;# Metal3 0.3 um wide, 0.25 um apart
set pair_pitch   0.9   ;# wider under the pair, whose drain tracks run its length
set track_half   0.15
set spine_half   0.15  ;# Metal4 spines 0.3 um wide
set via_half     0.1   ;# every via drawn 0.2 um, one cut
set tap_space    0.45  ;# diffusion to tap, over the 0.33 um of pSD.i
set tap_half     0.2   ;# tap diffusion 0.4 um tall
set well_margin  0.6   ;# n-well beyond diffusion and taps
set well_space   2.0   ;# between n-wells of different nets
set ring_margin  1.2   ;# substrate ring outside everything else
set ring_half    0.25

# -----------------------------------------------------------------------------
# Devices
# -----------------------------------------------------------------------------

# name type width length fingers drain gate source. Finger widths; a device
# split into fingers here is one device in the schematic, merged by LVS.
set devices {
    dummyl    p 4    0.3  1 tail         tail         tail
    inputp1   p 4    0.3  1 integrate_p  inp          tail
    inputn1   p 4    0.3  1 integrate_n  inn          tail
    inputn2   p 4    0.3  1 integrate_n  inn          tail
    inputp2   p 4    0.3  1 integrate_p  inp          tail
    inputp3   p 4    0.3  1 integrate_p  inp          tail
    inputn3   p 4    0.3  1 integrate_n  inn          tail
    inputn4   p 4    0.3  1 integrate_n  inn          tail
    inputp4   p 4    0.3  1 integrate_p  inp          tail
    inputp5   p 4    0.3  1 integrate_p  inp          tail
    inputn5   p 4    0.3  1 integrate_n  inn          tail
    inputn6   p 4    0.3  1 integrate_n  inn          tail
    inputp6   p 4    0.3  1 integrate_p  inp          tail
    dummyr    p 4    0.3  1 tail         tail         tail
    latchpp1  p 1.25 0.15 1 latch_p      latch_n      integrate_n
    latchpn1  p 1.25 0.15 1 latch_n      latch_p      integrate_p
    latchpn2  p 1.25 0.15 1 latch_n      latch_p      integrate_p
    latchpp2  p 1.25 0.15 1 latch_p      latch_n      integrate_n
    intcp     p 2.5  2    1 vdda         integrate_p  vdda
    tail      p 5    0.5  4 tail         tail_gate    vdda
    intcn     p 2.5  2    1 vdda         integrate_n  vdda
    clockp    p 1    0.13 1 clock_b      cmp_clk      vdda
    gateoff   p 2    0.13 1 tail_gate    cmp_clk      vdda
    gateonp   p 2    0.13 1 tail_gate    clock_b      vbp
    resetip   n 0.5  0.13 1 integrate_p  clock_b      vssa
    resetlp   n 0.5  0.13 1 latch_p      clock_b      vssa
    latchnp   n 0.5  0.4  1 latch_p      latch_n      vssa
    latchnn   n 0.5  0.4  1 latch_n      latch_p      vssa
    resetln   n 0.5  0.13 1 latch_n      clock_b      vssa
    resetin   n 0.5  0.13 1 integrate_n  clock_b      vssa
    clockn    n 0.5  0.13 1 clock_b      cmp_clk      vssa
    gateonn   n 2    0.13 1 tail_gate    cmp_clk      vbp
    balanceon n 2    0.13 1 balance      cmp_clk      tail_gate
    balanceof n 0.5  0.13 1 balance      clock_b      vssa
    sensepn   n 0.6  0.13 1 sense_p      latch_p      vssa
    setpn     n 0.6  0.13 1 set_p        sense_p      vssa
    keeppn1   n 0.5  0.13 1 keep_p_b     set_p        vssa
    keeppn2   n 0.5  0.13 1 keep_p_b     dp           keep_p_mid
    keeppn3   n 0.5  0.13 1 keep_p_mid   sense_n      vssa
    dpn       n 1    0.13 1 dp           keep_p_b     vssa
    readyn2   n 0.6  0.13 1 ready_p      dp           vssa
    readyn1   n 0.6  0.13 1 ready_b      set_p        ready_p
    rdyn      n 0.5  0.13 1 rdy          ready_b      vssa
    readyn3   n 0.6  0.13 1 ready_b      set_n        ready_n
    readyn4   n 0.6  0.13 1 ready_n      dn           vssa
    dnn       n 1    0.13 1 dn           keep_n_b     vssa
    keepnn3   n 0.5  0.13 1 keep_n_mid   sense_p      vssa
    keepnn2   n 0.5  0.13 1 keep_n_b     dn           keep_n_mid
    keepnn1   n 0.5  0.13 1 keep_n_b     set_n        vssa
    setnn     n 0.6  0.13 1 set_n        sense_n      vssa
    sensenn   n 0.6  0.13 1 sense_n      latch_n      vssa
    sensepp   p 1.5  0.13 1 sense_p      latch_p      vdda
    setpp     p 1.5  0.13 1 set_p        sense_p      vdda
    keeppp1   p 1.5  0.13 1 keep_p_stack set_p        vdda
    keeppp2   p 1.5  0.13 1 keep_p_b     dp           keep_p_stack
    keeppp3   p 1.5  0.13 1 keep_p_b     sense_n      keep_p_stack
    dpp       p 2    0.13 1 dp           keep_p_b     vdda
    readyp1   p 1.2  0.13 1 ready_stack  set_p        vdda
    readyp2   p 1.2  0.13 1 ready_stack  dp           vdda
    rdyp      p 1    0.13 1 rdy          ready_b      vdda
    readyp3   p 1.2  0.13 1 ready_b      set_n        ready_stack
    readyp4   p 1.2  0.13 1 ready_b      dn           ready_stack
    dnp       p 2    0.13 1 dn           keep_n_b     vdda
    keepnp3   p 1.5  0.13 1 keep_n_b     sense_p      keep_n_stack
    keepnp2   p 1.5  0.13 1 keep_n_b     dn           keep_n_stack
    keepnp1   p 1.5  0.13 1 keep_n_stack set_n        vdda
    setnp     p 1.5  0.13 1 set_n        sense_n      vdda
    sensenp   p 1.5  0.13 1 sense_n      latch_n      vdda
}

# -----------------------------------------------------------------------------
# Rows, bottom to top
# -----------------------------------------------------------------------------

# name well tap core side; the core is centred on the axis and its right
# half mirrored, the side devices follow it on the right. Each channel lists
# its nets from the row outwards.
set rows {
    supply  vdda vdda {intcp tail intcn} {clockp gateoff gateonp}
    pair    tail tail {dummyl inputp1 inputn1 inputn2 inputp2 inputp3 inputn3
                       inputn4 inputp4 inputp5 inputn5 inputn6 inputp6 dummyr} {}
    latch   tail tail {latchpp1 latchpn1 latchpn2 latchpp2} {}
    reset   {}   vssa {resetip resetlp sensepn latchnp latchnn sensenn resetln resetin}
                      {clockn gateonn balanceon balanceof}
    sense   vdda vdda {sensepp sensenp} {}
    logicn  {}   vssa {setpn keeppn1 keeppn2 keeppn3 dpn readyn2 readyn1 rdyn
                       readyn3 readyn4 dnn keepnn3 keepnn2 keepnn1 setnn} {}
    logicp  vdda vdda {setpp keeppp1 keeppp2 keeppp3 dpp readyp1 readyp2 rdyp
                       readyp3 readyp4 dnp keepnp3 keepnp2 keepnp1 setnp} {}
}

array set sd_tracks {
    supply {tail vdda tail_gate clock_b vbp}
    pair   {integrate_p tail integrate_n}
    latch  {latch_p latch_n integrate_p tail integrate_n}
    reset  {latch_p latch_n integrate_p vssa integrate_n sense_p sense_n clock_b tail_gate vbp balance}
    sense  {sense_p sense_n vdda}
    logicn {vssa set_p keep_p_b keep_p_mid dp ready_p ready_b rdy ready_n dn
            keep_n_mid keep_n_b set_n}
    logicp {vdda set_p keep_p_stack keep_p_b dp ready_stack ready_b rdy dn
            keep_n_b keep_n_stack set_n}
}
array set gate_tracks {
    supply {integrate_p integrate_n tail_gate cmp_clk clock_b}
    pair   {inp inn tail}
    latch  {latch_n latch_p}
    reset  {latch_n latch_p clock_b cmp_clk}
    sense  {latch_n latch_p}
    logicn {sense_p set_p dp sense_n keep_p_b ready_b set_n dn keep_n_b}
    logicp {sense_p set_p dp sense_n keep_p_b ready_b set_n dn keep_n_b}
}

# Metal4 spine of each net that joins channels, x in um. The integrating and
# latch nodes take mirrored spines beside the axis.
array set spines {
    vdda         {-24 24}
    vssa         {-25 25}
    tail         {0}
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
    ready_b      {0.5}
    rdy          {-0.5}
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
# Placement
# -----------------------------------------------------------------------------

foreach {name type w l nf d g s} $devices {
    set device($name) [list $type $w $l $nf $d $g $s]
}

# x of each device's centre and whether it is mirrored
foreach {row well tap core side} $rows {
    set width 0
    foreach name $core {
        lassign $device($name) type w l nf
        set width [expr {$width + 2 * [half_width $l $nf] + $gap}]
    }
    set x [expr {-($width - $gap) / 2.0}]
    set count [llength $core]
    set k 0
    foreach name $core {
        lassign $device($name) type w l nf
        set half [half_width $l $nf]
        set centre($name) [expr {$x + $half}]
        set mirrored($name) [expr {$k >= $count / 2.0}]
        set x [expr {$x + 2 * $half + $gap}]
        incr k
    }
    set x [expr {$x - $gap + $side_gap}]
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

# Points of each net in each channel: stubs, spines and taps
proc reach {channel net x} {
    global extent
    if {[info exists extent($channel,$net)]} {
        lassign $extent($channel,$net) a b
        set extent($channel,$net) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else {
        set extent($channel,$net) [list $x $x]
    }
}

set y 0.0
set last_well {}
foreach {row well tap core side} $rows {
    set members [concat $core $side]
    set tracks $sd_tracks($row)
    set count [llength $tracks]
    set step [expr {$row eq "pair" ? $pair_pitch : $track_pitch}]

    # Source and drain tracks below the row, the tap strip, then the devices
    for {set i 0} {$i < $count} {incr i} {
        set track_y(sd,$row,[lindex $tracks $i]) [expr {$y + 0.4 + ($count - 1 - $i) * $step}]
    }
    set tap_y [expr {$y + 0.4 + ($count - 1) * $step + 0.55}]
    set bottom [expr {$tap_y + $tap_half + $tap_space}]

    # Keep n-wells of different nets apart
    set well_bottom [expr {$tap_y - $tap_half - $well_margin}]
    if {$well ne {} && $last_well ne {} && $last_well ne $well} {
        set lift [expr {$last_well_top + $well_space - $well_bottom}]
        if {$lift > 0} {
            foreach net $tracks {
                set track_y(sd,$row,$net) [expr {$track_y(sd,$row,$net) + $lift}]
            }
            set tap_y [expr {$tap_y + $lift}]
            set bottom [expr {$bottom + $lift}]
            set well_bottom [expr {$well_bottom + $lift}]
        }
    }

    set left 1e9
    set right -1e9
    set top $bottom
    foreach name $members {
        lassign $device($name) type w l nf d g s
        set half [half_width $l $nf]
        set left [expr {min($left, $centre($name) - $half)}]
        set right [expr {max($right, $centre($name) + $half)}]
        set top [expr {max($top, $bottom + $w + 0.37)}]
    }
    set riser_y [expr {$top + 0.35}]
    puts "row $row: diffusion from [format %.3f $bottom] um, risers at [format %.3f $riser_y] um"

    foreach name $members {
        lassign $device($name) type w l nf d g s
        set cell [device_cell $type $w $l $nf]
        set x $centre($name)
        set sign [expr {$mirrored($name) ? -1 : 1}]
        if {$mirrored($name)} {
            getcell $cell child 0 0 parent [um $x] [um [expr {$bottom + $w / 2.0 + 0.095}]] h
        } else {
            getcell $cell child 0 0 parent [um $x] [um [expr {$bottom + $w / 2.0 + 0.095}]]
        }
        identify x$name

        # Drains on even columns, sources on odd ones
        set p [pitch $l]
        for {set k 0} {$k <= $nf} {incr k} {
            set cx [expr {$x + $sign * ($k - $nf / 2.0) * $p}]
            set net [expr {$k % 2 ? $s : $d}]
            set ty $track_y(sd,$row,$net)
            set foot $ty
            if {$net in {integrate_p integrate_n}} {
                # Both integrating nodes' stubs reach the deeper of their tracks
                set foot [expr {min($track_y(sd,$row,integrate_p), $track_y(sd,$row,integrate_n))}]
            }
            via via1 $cx [expr {$bottom + 0.25}]
            rect metal2 [expr {$cx - 0.1}] [expr {$foot - $via_half - 0.05}] \
                [expr {$cx + 0.1}] [expr {$bottom + 0.4}]
            via via2 $cx $ty
            reach sd,$row $net $cx
        }

        # Gates joined on Metal1, one riser from the first gate
        set gy [expr {$bottom + $w + 0.22}]
        set first [expr {$x - $sign * ($nf - 1) / 2.0 * $p}]
        set last [expr {$x + $sign * ($nf - 1) / 2.0 * $p}]
        rect metal1 [expr {$first - 0.215}] [expr {$gy - 0.105}] [expr {$last + 0.215}] [expr {$gy + 0.105}]
        rect metal1 [expr {$first - 0.1}] $gy [expr {$first + 0.1}] [expr {$riser_y + 0.15}]
        via via1 $first $riser_y
        lappend risers($row) [list $first $g]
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
        via via1 $tx $tap_y
        set ty $track_y(sd,$row,$tap)
        rect metal2 [expr {$tx - 0.1}] [expr {$ty - $via_half - 0.05}] [expr {$tx + 0.1}] [expr {$tap_y + $via_half + 0.05}]
        via via2 $tx $ty
        reach sd,$row $tap $tx
    }

    # Gate tracks above the row
    set gates $gate_tracks($row)
    set count [llength $gates]
    for {set i 0} {$i < $count} {incr i} {
        set track_y(gate,$row,[lindex $gates $i]) [expr {$riser_y + 0.55 + $i * $track_pitch}]
    }
    foreach riser $risers($row) {
        lassign $riser gx net
        set ty $track_y(gate,$row,$net)
        rect metal2 [expr {$gx - 0.1}] [expr {$riser_y - $via_half - 0.05}] [expr {$gx + 0.1}] [expr {$ty + $via_half + 0.05}]
        via via2 $gx $ty
        reach gate,$row $net $gx
    }

    # N-well over the row and its tap
    set well_top [expr {$top + 0.3}]
    if {$well ne {}} {
        if {$well eq $last_well} {
            set well_bottom [expr {$last_well_top - 0.1}]
        }
        rect nwell [expr {$tap_left - $well_margin}] $well_bottom [expr {$tap_right + $well_margin}] $well_top
        set last_well_top $well_top
    }
    set last_well $well
    set row_left($row) $tap_left
    set row_right($row) $tap_right
    lappend channels sd,$row gate,$row
    set y [expr {$riser_y + 0.55 + ($count - 1) * $track_pitch + 0.4}]
}
set height $y

# -----------------------------------------------------------------------------
# Balance capacitor
# -----------------------------------------------------------------------------

# Right of the vssa spine, level with the reset row. The top plate leaves on
# TopMetal1 for a Metal5 island, the bottom plate takes a Via4 beside it.
set mim_x 32.0
set mim_y [expr {$track_y(sd,reset,balance) + 2.0}]
box values [um [expr {$mim_x - 5.6}]] [um [expr {$mim_y - 5.6}]] [um [expr {$mim_x - 5.6}]] [um [expr {$mim_y - 5.6}]]
magic::gencell sg13g2::cap_cmim balance w 10 l 10

set island_y [expr {$mim_y - 5.6 - 2.0}]
rect metal6 [expr {$mim_x - 1.0}] [expr {$mim_y - 4.0}] [expr {$mim_x + 1.0}] [expr {$island_y - 1.0}]
rect metal5 [expr {$mim_x - 1.0}] [expr {$island_y - 1.0}] [expr {$mim_x + 1.0}] [expr {$island_y + 0.6}]
rect via5 [expr {$mim_x - 0.31}] [expr {$island_y - 0.31}] [expr {$mim_x + 0.31}] [expr {$island_y + 0.31}]
foreach {net x} [list balance [expr {$mim_x - 0.6}] vssa [expr {$mim_x - 5.0}]] {
    set ty $track_y(sd,reset,$net)
    set vy [expr {$net eq "balance" ? $island_y : $mim_y - 5.0}]
    via via4 $x $vy
    rect metal4 [expr {$x - $spine_half}] [expr {min($ty, $vy) - $spine_half}] \
        [expr {$x + $spine_half}] [expr {max($ty, $vy) + $spine_half}]
    via via3 $x $ty
    reach sd,reset $net $x
}

# -----------------------------------------------------------------------------
# Spines and tracks
# -----------------------------------------------------------------------------

foreach net [array names spines] {
    foreach x $spines($net) {
        set low 1e9
        set high -1e9
        foreach channel $channels {
            lassign [split $channel ,] kind row
            if {![info exists track_y($kind,$row,$net)]} continue
            set ty $track_y($kind,$row,$net)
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

foreach key [array names extent] {
    lassign [split $key ,] kind row net
    lassign $extent($key) a b
    set ty $track_y($kind,$row,$net)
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

proc port_on_track {name kind row index} {
    global track_y extent
    lassign $extent($kind,$row,$name) a b
    set ty $track_y($kind,$row,$name)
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

port_on_track inp gate pair 1
port_on_track inn gate pair 2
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
