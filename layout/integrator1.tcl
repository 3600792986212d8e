drc off
set default_units [units]
units microns

# drawing helpers, coordinates in um

proc grid {v} {
    return [expr {round($v / 0.005) * 0.005}]
}

proc rect {layer x1 y1 x2 y2} {
    box [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# contact cut with pads wide enough for every enclosure rule
set padsize {viali {metal1 0.29 0.23} via1 {metal1 0.26 0.32 metal2 0.26 0.32}
    via2 {metal2 0.37 0.37 metal3 0.37 0.37} via3 {metal3 0.38 0.38 metal4 0.38 0.38}
    via4 {metal4 1.18 1.18 metal5 1.6 1.6}}
set cutsize {viali 0.17 via1 0.26 via2 0.28 via3 0.32 via4 1.18}

proc via {type x y} {
    global padsize cutsize
    foreach {layer width height} [dict get $padsize $type] {
        rect $layer [expr {$x - $width / 2}] [expr {$y - $height / 2}] [expr {$x + $width / 2}] [expr {$y + $height / 2}]
    }
    square $type $x $y [dict get $cutsize $type]
}

# the kit's generators run in Magic's default units, because under microns
# they draw distorted cells
proc device {name args} {
    global default_units
    units $default_units
    set cell [magic::gencell_makecell sky130::$name {*}$args]
    units microns
    return $cell
}

proc place {cell x y} {
    getcell $cell child 0 0 parent ${x}um ${y}um
}

proc pin {name layer x y} {
    box [grid $x] [grid $y] [grid $x] [grid $y]
    label $name c $layer
    port make
}

proc start {cell} {
    set ::current_cell $cell
    cellname create $cell
    load $cell
    box 0 0 0 0
}

proc finish {cell} {
    load $cell
    select top cell
    puts "$cell bbox [box values]"
    set ::bbox($cell) [box values]
    gds write $cell.gds
}

# geometry of a generated device, read back from its saved .mag in um
proc shapes {cell} {
    global geometry_cache
    if {[info exists geometry_cache($cell)]} { return $geometry_cache($cell) }
    load $cell
    save $cell
    load $::current_cell
    set layer ""
    set result [dict create]
    set handle [open $cell.mag]
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            dict lappend result $layer [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] \
                [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]
        }
    }
    close $handle
    set geometry_cache($cell) $result
    return $result
}

proc extent {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

proc footprint {geometry} {
    set all {}
    dict for {layer rects} $geometry {
        if {$layer ne "checkpaint"} { lappend all {*}$rects }
    }
    return [extent $all]
}

# a row of devices under a channel of metal4 tracks, one track a net. Each
# terminal comes out on metal2 to a slot of its own beside the device and rises
# on metal3 to its track, so wires of different nets cross only on different
# layers.
set slot_pitch 0.7
set device_gap 4.0

proc row_start {} {
    global cursor stubs row_top
    set cursor 0
    set stubs {}
    set row_top 0
}

proc slot {side index left right} {
    global slot_pitch
    if {$side eq "left"} {
        return [expr {$left - 0.5 - $index * $slot_pitch}]
    }
    return [expr {$right + 0.5 + $index * $slot_pitch}]
}

# metal2 from a terminal at (x, y) to its slot, then metal3 upwards
proc riser {net x y slot_x} {
    global stubs
    rect metal2 $x [expr {$y - 0.13}] $slot_x [expr {$y + 0.13}]
    via via2 $slot_x $y
    lappend stubs [list $net $slot_x $y]
}

proc advance {left right} {
    global cursor device_gap slot_pitch
    set cursor [expr {$cursor + ($right - $left) + $device_gap + 3 * $slot_pitch}]
}

# one transistor from the kit's generator, sources on the even contact columns
proc mos {model w l nf drain gate source body} {
    global cursor row_top
    set fingerw [expr {$w / double($nf)}]
    # a single finger takes its gate from the top only, so that source and
    # drain can leave below the diffusion
    if {$nf == 1} {
        set cell [device sky130_fd_pr__$model w $fingerw l $l nf 1 botc 0 gbc 0]
    } else {
        set cell [device sky130_fd_pr__$model w $fingerw l $l nf $nf]
    }
    set geometry [shapes $cell]
    lassign [footprint $geometry] fx1 fy1 fx2 fy2
    set x [expr {$cursor - $fx1 + 2 * 0.7 + 0.5}]
    place $cell $x 0
    set left [expr {$x + $fx1}]
    set right [expr {$x + $fx2}]
    set row_top [expr {max($row_top, $fy2)}]

    if {[string match nfet* $model]} {
        set columns [lsort -real -index 0 [dict get $geometry ndiffc]]
        set ring [dict get $geometry psubdiffcont]
    } else {
        set columns [lsort -real -index 0 [dict get $geometry pdiffc]]
        set ring [dict get $geometry nsubdiffcont]
    }
    set tops {}
    set bottoms {}
    foreach r [dict get $geometry polycont] {
        if {[lindex $r 1] > 0} { lappend tops $r } else { lappend bottoms $r }
    }

    # gate bars over the contacts above and below the fingers
    lassign [extent $tops] gx1 gy1 gx2 gy2
    set gate_y [expr {$gy1 - 0.03 + 0.16}]
    rect metal1 [expr {$x + $gx1 - 0.06}] [expr {$gy1 - 0.03}] [expr {$x + $gx2 + 0.06}] [expr {$gy2 + 0.03}]
    set via_x [expr {$x + $gx2 + 0.06 - 0.13}]
    rect metal1 [expr {$via_x - 0.13}] [expr {$gy1 - 0.03}] [expr {$via_x + 0.13}] [expr {$gy1 + 0.29}]
    via via1 $via_x $gate_y
    riser $gate $via_x $gate_y [slot right 0 $left $right]
    if {[llength $bottoms]} {
        lassign [extent $bottoms] bx1 by1 bx2 by2
        set low_y [expr {$by2 + 0.03 - 0.16}]
        rect metal1 [expr {$x + $bx1 - 0.06}] [expr {$by1 - 0.03}] [expr {$x + $bx2 + 0.06}] [expr {$by2 + 0.03}]
        set via_x [expr {$x + $bx2 + 0.06 - 0.13}]
        rect metal1 [expr {$via_x - 0.13}] [expr {$by2 - 0.29}] [expr {$via_x + 0.13}] [expr {$by2 + 0.03}]
        via via1 $via_x $low_y
        riser $gate $via_x $low_y [slot right 1 $left $right]
    }

    # source and drain columns
    set index 0
    foreach r $columns {
        lassign $r cx1 cy1 cx2 cy2
        set cx [expr {$x + ($cx1 + $cx2) / 2}]
        if {$nf == 1} {
            set y [expr {$cy1 - 0.5}]
            rect metal1 [expr {$cx - 0.13}] [expr {$y - 0.16}] [expr {$cx + 0.13}] $cy2
        } elseif {$index % 2 == 0} {
            set y [expr {$cy1 + ($cy2 - $cy1) / 4}]
        } else {
            set y [expr {$cy2 - ($cy2 - $cy1) / 4}]
        }
        via via1 $cx $y
        if {$index % 2 == 0} { lappend source_x $cx; set source_y $y } else { lappend drain_x $cx; set drain_y $y }
        incr index
    }
    rect metal2 [lindex $source_x 0] [expr {$source_y - 0.13}] [lindex $source_x end] [expr {$source_y + 0.13}]
    rect metal2 [lindex $drain_x 0] [expr {$drain_y - 0.13}] [lindex $drain_x end] [expr {$drain_y + 0.13}]
    riser $source [lindex $source_x 0] $source_y [slot left 0 $left $right]
    riser $drain [lindex $drain_x end] $drain_y [slot right 2 $left $right]

    # body from the left side of the guard ring. The metal1 contact goes on a
    # tab beside the tap contact, because Magic breaks the tap where both are
    # painted on one spot.
    set side [lindex [lsort -real -index 0 $ring] 0]
    set ring_y [expr {([lindex $side 1] + [lindex $side 3]) / 2}]
    set ring_x [expr {$x + [lindex $side 0] - 0.2}]
    rect locali [expr {$ring_x - 0.085}] [expr {$ring_y - 0.17}] [expr {$x + [lindex $side 2]}] [expr {$ring_y + 0.17}]
    square viali $ring_x $ring_y 0.17
    rect metal1 [expr {$ring_x - 0.145}] [expr {$ring_y - 0.16}] [expr {$ring_x + 0.145}] [expr {$ring_y + 0.16}]
    via via1 $ring_x $ring_y
    riser $body $ring_x $ring_y [slot left 1 $left $right]

    advance $left $right
}

# a substrate tap in the row
proc tap {net} {
    global cursor
    set x [expr {$cursor + 1.0}]
    rect psubdiff [expr {$x - 0.25}] -0.25 [expr {$x + 0.25}] 0.25
    square psubdiffcont $x 0 0.17
    rect locali [expr {$x - 0.085}] -0.165 [expr {$x + 0.085}] 0.6
    square viali $x 0.43 0.17
    rect metal1 [expr {$x - 0.145}] 0.27 [expr {$x + 0.145}] 0.59
    via via1 $x 0.43
    riser $net $x 0.43 [expr {$x + 0.8}]
    set cursor [expr {$x + 3.0}]
}

# a MIM capacitor in the row: top plate out to the left, bottom plate out to the right
proc mim {w l top bottom} {
    global cursor row_top
    set cell [device sky130_fd_pr__cap_mim_m3_1 w $w l $l]
    set geometry [shapes $cell]
    lassign [footprint $geometry] fx1 fy1 fx2 fy2
    set x [expr {$cursor - $fx1 + 2.2}]
    place $cell $x 0
    set left [expr {$x + $fx1}]
    set right [expr {$x + $fx2}]
    set row_top [expr {max($row_top, $fy2)}]
    lassign [lindex [lsort -real -decreasing -index 2 [dict get $geometry metal4]] 0] sx1 sy1 sx2 sy2
    lassign [extent [dict get $geometry mimcapcontact]] tx1 ty1 tx2 ty2

    # metal3 of other nets keeps 1.2 um from the bottom plate
    set top_x [expr {$left - 1.6}]
    rect metal4 $top_x -0.3 [expr {$x + $tx1 + 0.5}] 0.3
    via via3 $top_x 0
    lappend ::stubs [list $top $top_x 0]
    set bottom_x [expr {$right + 1.6}]
    rect metal4 [expr {$x + $sx1}] -0.3 $bottom_x 0.3
    via via3 $bottom_x 0
    lappend ::stubs [list $bottom $bottom_x 0]
    set ::cursor [expr {$bottom_x + 2.2}]
}

# the channel: stubs rise to their net's track, ports are labelled on the tracks
proc channel {ports} {
    global stubs row_top
    set nets {}
    foreach stub $stubs { lappend nets [lindex $stub 0] }
    set nets [lsort -unique $nets]
    if {[info exists ::channel_order($::current_cell)]} {
        set ordered {}
        foreach net $::channel_order($::current_cell) {
            if {$net in $nets} { lappend ordered $net }
        }
        foreach net $nets {
            if {$net ni $ordered} { lappend ordered $net }
        }
        set nets $ordered
    }
    set y [expr {$row_top + 1.5}]
    foreach net $nets {
        # supplies get wide tracks, since a row is several hundred um long
        set half [expr {$net in {vdd vss} ? 1.0 : 0.2}]
        set y [expr {$y + $half}]
        set xs {}
        foreach stub $stubs {
            lassign $stub name x from
            if {$name ne $net} continue
            rect metal3 [expr {$x - 0.15}] $from [expr {$x + 0.15}] [expr {$y + 0.19}]
            via via3 $x $y
            lappend xs $x
        }
        set xs [lsort -real $xs]
        rect metal4 [expr {[lindex $xs 0] - 0.2}] [expr {$y - $half}] [expr {max([lindex $xs end], [lindex $xs 0] + 0.6) + 0.2}] [expr {$y + $half}]
        if {$net in $ports || $net in {foldp foldn vctrl}} {
            pin $net metal4 [lindex $xs 0] $y
        }
        set ::track($::current_cell,$net) [list [lindex $xs 0] $y [lindex $xs end] $half]
        set ::stub_xs($::current_cell,$net) $xs
        set y [expr {$y + $half + 0.4}]
    }
    set ::channel_top($::current_cell) $y
}

# caps1: 4 x 6 unit matrix of the schematic inside a ring of dummy units

set unit 7.76
set capcell [device sky130_fd_pr__cap_mim_m3_1 w $unit l $unit]
set plate_x 4.81
set plate_y 4.08
set top_left -4.415
set strip_right 4.79
set track_pitch 1.2
set channel [expr {8 * $track_pitch + 1.2}]
set pitch_x [expr {2 * $plate_x + $channel}]
set pitch_y [expr {2 * $plate_y + 1.6}]

set matrix {
    {csp csn cdp cdn cip cin}
    {csn csp cip cin cdp cdn}
    {cdn cdp cin cip csp csn}
    {cin cip cdn cdp csn csp}
}
set capnets {csp csn cdp cdn cip cin}

start caps1

# Every net has exactly one unit in each row, and its units are point symmetric
# about the array centre, so linear gradients cancel and every net gets the
# same length of vertical track. Neighbouring top tracks in a channel never
# pair a DAC top plate with the opposite summing node. The ring of dummies gives
# the edge units the same neighbours as the inner ones.
set array_top [expr {5 * $pitch_y + $plate_y}]
set array_bottom [expr {-$plate_y}]
for {set row 0} {$row < 6} {incr row} {
    for {set col 0} {$col < 8} {incr col} {
        set x [expr {$col * $pitch_x}]
        set y [expr {(5 - $row) * $pitch_y}]
        place $capcell $x $y
        if {$row == 0 || $row == 5 || $col == 0 || $col == 7} {
            # dummy plates to vss through the metal5 ring above them
            rect metal4 [expr {$x + $top_left + 1}] [expr {$y - 0.3}] [expr {$x + $strip_right}] [expr {$y + 0.3}]
            via via4 $x $y
            continue
        }
        set net [lindex $matrix [expr {$row - 1}] [expr {$col - 1}]]

        # The top plate leaves to the left and runs up, the bottom plate to the
        # right and runs down, each in the metal4 channel beside the unit. A stub
        # never meets another track, because the tracks nearer the unit come from
        # rows on the far side.
        set top_track [expr {$x - $plate_x - 0.6 - ($row - 1 + 0.5) * $track_pitch}]
        rect metal4 [expr {$x + $top_left}] [expr {$y + 0.6}] [expr {$top_track - 0.2}] [expr {$y + 1.2}]
        rect metal4 [expr {$top_track - 0.2}] [expr {$y + 0.6}] [expr {$top_track + 0.2}] $array_top
        lappend top_tracks($net) $top_track
        set bottom_track [expr {$x + $plate_x + 0.6 + (4 - $row + 0.5) * $track_pitch}]
        rect metal4 [expr {$x + $strip_right - 0.1}] [expr {$y - 1.2}] [expr {$bottom_track + 0.2}] [expr {$y - 0.6}]
        rect metal4 [expr {$bottom_track - 0.2}] [expr {$y - 0.6}] [expr {$bottom_track + 0.2}] $array_bottom
        lappend bottom_tracks($net) $bottom_track
    }
}

# dummy ring, shields and substrate taps on vss
set ring_left [expr {-$plate_x - 2.4}]
set ring_right [expr {7 * $pitch_x}]
set ring_bottom 0
set ring_top [expr {5 * $pitch_y}]
rect metal5 [expr {$ring_left - 0.8}] [expr {$ring_top - 0.8}] [expr {$ring_right + 0.8}] [expr {$ring_top + 0.8}]
rect metal5 [expr {$ring_left - 0.8}] [expr {$ring_bottom - 0.8}] [expr {$ring_right + 0.8}] [expr {$ring_bottom + 0.8}]
rect metal5 [expr {$ring_right - 0.8}] [expr {$ring_bottom - 0.8}] [expr {$ring_right + 0.8}] [expr {$ring_top + 0.8}]
rect metal5 -0.8 [expr {$ring_bottom - 0.8}] 0.8 [expr {$ring_top + 0.8}]

proc substrate_tap {x y} {
    rect psubdiff [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    square psubdiffcont $x $y 0.17
    rect locali [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.6}]
    set y [expr {$y + 0.43}]
    square viali $x $y 0.17
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.16}] [expr {$x + 0.145}] [expr {$y + 0.16}]
    foreach type {via1 via2 via3 via4} {
        via $type $x $y
    }
    square metal3 $x $y 0.5
}

# Every bus has a vss shield on each side, and the summing nodes' buses lie
# nearest the array, so a DAC top plate couples to neither summing node
# through its neighbour and every other riser crosses both summing buses.
set bus_left [expr {-$plate_x}]
set bus_right [expr {7 * $pitch_x + $plate_x}]
set bus_order {cip cin csp csn cdp cdn}
set shield_base [expr {$array_top + 1.6}]
set shield_pitch 6.4
set shield_count [expr {[llength $bus_order] + 1}]
set shield_top [expr {$shield_base + ($shield_count - 1) * $shield_pitch}]
for {set index 0} {$index < $shield_count} {incr index} {
    set y [expr {$shield_base + $index * $shield_pitch}]
    rect metal5 [expr {$ring_left - 0.8}] [expr {$y - 0.8}] $bus_right [expr {$y + 0.8}]
}
rect metal5 [expr {$ring_left - 0.8}] [expr {$ring_bottom - 0.8}] [expr {$ring_left + 0.8}] [expr {$shield_top + 0.8}]
for {set row 0} {$row < 6} {incr row} {
    substrate_tap $ring_left [expr {$row * $pitch_y}]
}
pin vss metal5 $ring_left $shield_top
set bus(vss) [list metal5 $shield_top $bus_right]

# buses: top plates on metal5 above the array between the shields, bottom
# plates on metal3 below it, clear of the dummy row's capacitor edge
set index 0
foreach net $bus_order {
    set y [expr {$shield_base + ($index + 0.5) * $shield_pitch}]
    rect metal5 $bus_left [expr {$y - 0.8}] $bus_right [expr {$y + 0.8}]
    foreach x $top_tracks($net) {
        rect metal4 [expr {$x - 0.2}] $array_top [expr {$x + 0.2}] $y
        via via4 $x $y
    }
    pin ${net}_top metal5 [expr {$bus_left + 1}] $y
    set bus(${net}_top) [list metal5 $y $bus_right]
    incr index
}

set index 0
foreach net $capnets {
    set y [expr {$array_bottom - 2.0 - $index * 1.0}]
    rect metal3 $bus_left [expr {$y - 0.25}] $bus_right [expr {$y + 0.25}]
    foreach x $bottom_tracks($net) {
        rect metal4 [expr {$x - 0.2}] $array_bottom [expr {$x + 0.2}] $y
        via via3 $x $y
    }
    pin ${net}_bot metal3 [expr {$bus_left + 1}] $y
    set bus(${net}_bot) [list metal3 $y $bus_right]
    incr index
}

finish caps1

# switches: the decode logic first, then each driver beside the switches that it drives, so that
# the long tracks are the cell's inputs and the slow interlocks rather than the switch gates

set switch_ports {ph_s ph_se ph_i ph_ie pos neg sigp sign refp refn vcm vcmi botsp botsn
    botdp botdn topsp topsn topdp topdn sump sumn vdd vss}

# model W L nf drain gate source body
set switch_devices {
    pfet_01v8           4  0.15  1  pos_b        pos          vdd        vdd
    nfet_01v8           2  0.15  1  pos_b        pos          vss        vss
    pfet_01v8           4  0.15  1  neg_b        neg          vdd        vdd
    nfet_01v8           2  0.15  1  neg_b        neg          vss        vss
    pfet_01v8           8  0.15  1  enp_x        pos_b        vdd        vdd
    pfet_01v8           8  0.15  1  enp_y        neg          enp_x      vdd
    pfet_01v8           8  0.15  1  enp_z        mid_fb       enp_y      vdd
    pfet_01v8           8  0.15  1  pos_en       neg_fb       enp_z      vdd
    nfet_01v8           2  0.15  1  pos_en       pos_b        vss        vss
    nfet_01v8           2  0.15  1  pos_en       neg          vss        vss
    nfet_01v8           2  0.15  1  pos_en       mid_fb       vss        vss
    nfet_01v8           2  0.15  1  pos_en       neg_fb       vss        vss
    pfet_01v8           8  0.15  1  enn_x        neg_b        vdd        vdd
    pfet_01v8           8  0.15  1  enn_y        pos          enn_x      vdd
    pfet_01v8           8  0.15  1  enn_z        mid_fb       enn_y      vdd
    pfet_01v8           8  0.15  1  neg_en       pos_fb       enn_z      vdd
    nfet_01v8           2  0.15  1  neg_en       neg_b        vss        vss
    nfet_01v8           2  0.15  1  neg_en       pos          vss        vss
    nfet_01v8           2  0.15  1  neg_en       mid_fb       vss        vss
    nfet_01v8           2  0.15  1  neg_en       pos_fb       vss        vss
    pfet_01v8           4  0.15  1  lat1_x       ph_i         vdd        vdd
    pfet_01v8           4  0.15  1  integrated_b integrated   lat1_x     vdd
    nfet_01v8           2  0.15  1  integrated_b ph_i         vss        vss
    nfet_01v8           2  0.15  1  integrated_b integrated   vss        vss
    pfet_01v8           4  0.15  1  lat2_x       ph_s         vdd        vdd
    pfet_01v8           4  0.15  1  integrated   integrated_b lat2_x     vdd
    nfet_01v8           2  0.15  1  integrated   ph_s         vss        vss
    nfet_01v8           2  0.15  1  integrated   integrated_b vss        vss
    pfet_01v8           4  0.15  1  idle_x       ph_i         vdd        vdd
    pfet_01v8           4  0.15  1  idle         integrated_b idle_x     vdd
    nfet_01v8           2  0.15  1  idle         ph_i         vss        vss
    nfet_01v8           2  0.15  1  idle         integrated_b vss        vss
    pfet_01v8           6  0.15  1  rqm_y        ph_s         vdd        vdd
    pfet_01v8           6  0.15  1  rqm_z        idle         rqm_y      vdd
    pfet_01v8           6  0.15  1  mid_req_b    pos_b        rqm_z      vdd
    pfet_01v8           6  0.15  1  mid_req_b    neg_b        rqm_z      vdd
    pfet_01v8           6  0.15  1  mid_req_b    ph_i         rqm_z      vdd
    nfet_01v8           2  0.15  1  mid_req_b    ph_s         vss        vss
    nfet_01v8           2  0.15  1  mid_req_b    idle         vss        vss
    nfet_01v8           3  0.15  1  mid_req_b    ph_i         rqm_w      vss
    nfet_01v8           3  0.15  1  rqm_w        pos_b        rqm_x      vss
    nfet_01v8           3  0.15  1  rqm_x        neg_b        vss        vss
    pfet_01v8           2  0.15  1  s_b          ph_s         vdd        vdd
    nfet_01v8           1  0.15  1  s_b          ph_s         vss        vss
    pfet_01v8           4  0.15  1  s_on         s_b          vdd        vdd
    nfet_01v8           2  0.15  1  s_on         s_b          vss        vss
    pfet_01v8           4  0.15  1  s_on_b       s_on         vdd        vdd
    nfet_01v8           2  0.15  1  s_on_b       s_on         vss        vss
    nfet_01v8_lvt      10  0.15  2  sigp         s_on         botsp      vss
    pfet_01v8_lvt      20  0.35  2  botsp        s_on_b       sigp       vdd
    nfet_01v8_lvt      10  0.15  2  sign         s_on         botsn      vss
    pfet_01v8_lvt      20  0.35  2  botsn        s_on_b       sign       vdd
    pfet_01v8           2  0.15  1  se_b         ph_se        vdd        vdd
    nfet_01v8           1  0.15  1  se_b         ph_se        vss        vss
    pfet_01v8           2  0.15  1  se_on        se_b         vdd        vdd
    nfet_01v8           1  0.15  1  se_on        se_b         vss        vss
    nfet_01v8           3  0.15  1  vcmi         se_on        topsp      vss
    nfet_01v8           3  0.15  1  vcmi         se_on        topsn      vss
    pfet_01v8           2  0.15  1  i_b          ph_i         vdd        vdd
    nfet_01v8           1  0.15  1  i_b          ph_i         vss        vss
    pfet_01v8           4  0.15  1  i_on         i_b          vdd        vdd
    nfet_01v8           2  0.15  1  i_on         i_b          vss        vss
    pfet_01v8           4  0.15  1  i_on_b       i_on         vdd        vdd
    nfet_01v8           2  0.15  1  i_on_b       i_on         vss        vss
    nfet_01v8_lvt      10  0.15  2  vcm          i_on         botsp      vss
    pfet_01v8_lvt      20  0.35  2  botsp        i_on_b       vcm        vdd
    nfet_01v8_lvt      10  0.15  2  vcm          i_on         botsn      vss
    pfet_01v8_lvt      20  0.35  2  botsn        i_on_b       vcm        vdd
    pfet_01v8           2  0.15  1  ie_b         ph_ie        vdd        vdd
    nfet_01v8           1  0.15  1  ie_b         ph_ie        vss        vss
    pfet_01v8           2  0.15  1  ie_on        ie_b         vdd        vdd
    nfet_01v8           1  0.15  1  ie_on        ie_b         vss        vss
    nfet_01v8           3  0.15  1  sump         ie_on        topsp      vss
    nfet_01v8           3  0.15  1  sumn         ie_on        topsn      vss
    nfet_01v8           3  0.15  1  sump         ie_on        topdp      vss
    nfet_01v8           3  0.15  1  sumn         ie_on        topdn      vss
    pfet_01v8           4  0.15  1  hold_x       integrated_b vdd        vdd
    pfet_01v8           4  0.15  1  hold_y       ph_ie        hold_x     vdd
    pfet_01v8           4  0.15  1  hold         ie_on        hold_y     vdd
    nfet_01v8           2  0.15  1  hold         integrated_b vss        vss
    nfet_01v8           2  0.15  1  hold         ph_ie        vss        vss
    nfet_01v8           2  0.15  1  hold         ie_on        vss        vss
    pfet_01v8           4  0.15  1  reset_x      ph_se        vdd        vdd
    pfet_01v8           4  0.15  1  reset_b      hold         reset_x    vdd
    nfet_01v8           2  0.15  1  reset_b      ph_se        vss        vss
    nfet_01v8           2  0.15  1  reset_b      hold         vss        vss
    pfet_01v8           4  0.15  1  reset_on     reset_b      vdd        vdd
    nfet_01v8           2  0.15  1  reset_on     reset_b      vss        vss
    nfet_01v8           3  0.15  1  vcmi         reset_on     topdp      vss
    nfet_01v8           3  0.15  1  vcmi         reset_on     topdn      vss
    pfet_01v8           2  0.15  1  pos_set_b    ph_i         vdd        vdd
    pfet_01v8           2  0.15  1  pos_set_b    pos_en       vdd        vdd
    nfet_01v8           2  0.15  1  pos_set_b    ph_i         gp_x       vss
    nfet_01v8           2  0.15  1  gp_x         pos_en       vss        vss
    pfet_01v8           6  0.15  1  pos_on       pos_set_b    vdd        vdd
    nfet_01v8           3  0.15  1  pos_on       pos_set_b    vss        vss
    pfet_01v8           8  0.15  1  pos_on_b     pos_on       vdd        vdd
    nfet_01v8           4  0.15  1  pos_on_b     pos_on       vss        vss
    nfet_01v8_lvt      10  0.15  2  refp         pos_on       botdp      vss
    pfet_01v8_lvt      20  0.35  2  botdp        pos_on_b     refp       vdd
    nfet_01v8_lvt      10  0.15  2  refn         pos_on       botdn      vss
    pfet_01v8_lvt      20  0.35  2  botdn        pos_on_b     refn       vdd
    pfet_01v8           4  0.15  1  pos_fb       pos_on_b     vdd        vdd
    nfet_01v8           1  0.15  1  pos_fb       pos_on_b     vss        vss
    pfet_01v8           2  0.15  1  neg_set_b    ph_i         vdd        vdd
    pfet_01v8           2  0.15  1  neg_set_b    neg_en       vdd        vdd
    nfet_01v8           2  0.15  1  neg_set_b    ph_i         gn_x       vss
    nfet_01v8           2  0.15  1  gn_x         neg_en       vss        vss
    pfet_01v8           6  0.15  1  neg_on       neg_set_b    vdd        vdd
    nfet_01v8           3  0.15  1  neg_on       neg_set_b    vss        vss
    pfet_01v8           8  0.15  1  neg_on_b     neg_on       vdd        vdd
    nfet_01v8           4  0.15  1  neg_on_b     neg_on       vss        vss
    nfet_01v8_lvt      10  0.15  2  refn         neg_on       botdp      vss
    pfet_01v8_lvt      20  0.35  2  botdp        neg_on_b     refn       vdd
    nfet_01v8_lvt      10  0.15  2  refp         neg_on       botdn      vss
    pfet_01v8_lvt      20  0.35  2  botdn        neg_on_b     refp       vdd
    pfet_01v8           4  0.15  1  neg_fb       neg_on_b     vdd        vdd
    nfet_01v8           1  0.15  1  neg_fb       neg_on_b     vss        vss
    pfet_01v8           6  0.15  1  nbmid_x      mid_req_b    vdd        vdd
    pfet_01v8           6  0.15  1  nbmid_y      pos_fb       nbmid_x    vdd
    pfet_01v8           6  0.15  1  mid_set      neg_fb       nbmid_y    vdd
    nfet_01v8           2  0.15  1  mid_set      mid_req_b    vss        vss
    nfet_01v8           2  0.15  1  mid_set      pos_fb       vss        vss
    nfet_01v8           2  0.15  1  mid_set      neg_fb       vss        vss
    pfet_01v8           4  0.15  1  mid_set_b    mid_set      vdd        vdd
    nfet_01v8           2  0.15  1  mid_set_b    mid_set      vss        vss
    pfet_01v8           4  0.15  1  mid_on       mid_set_b    vdd        vdd
    nfet_01v8           2  0.15  1  mid_on       mid_set_b    vss        vss
    pfet_01v8           4  0.15  1  mid_on_b     mid_on       vdd        vdd
    nfet_01v8           2  0.15  1  mid_on_b     mid_on       vss        vss
    nfet_01v8_lvt      10  0.15  2  vcm          mid_on       botdp      vss
    pfet_01v8_lvt      20  0.35  2  botdp        mid_on_b     vcm        vdd
    nfet_01v8_lvt      10  0.15  2  vcm          mid_on       botdn      vss
    pfet_01v8_lvt      20  0.35  2  botdn        mid_on_b     vcm        vdd
    pfet_01v8           4  0.15  1  mid_fb       mid_on_b     vdd        vdd
    nfet_01v8           1  0.15  1  mid_fb       mid_on_b     vss        vss
}

start switches
row_start
foreach {model w l nf drain gate source body} $switch_devices {
    mos $model $w $l $nf $drain $gate $source $body
}
channel $switch_ports
finish switches

# ota: sizes follow cells/ota.sch, one row a device

# name model W L nf drain gate source body
set ota_devices {
    M1   nfet_01v8       6     2    1   ibias    ibias    vss     vss
    M2   nfet_01v8       6     2    1   vbp      ibias    vss     vss
    M4   nfet_01v8       3     2    1   vbpc     ibias    vss     vss
    M3   pfet_01v8       24    1    1   vbp      vbp      vdd     vdd
    M5   pfet_01v8       4     2    1   vbpc     vbpc     vdd     vdd
    M6   pfet_01v8       12    1    1   vbnc     vbp      vdd     vdd
    M7   nfet_01v8       1.1   2    1   vbnc     vbnc     vss     vss
    M8   pfet_01v8       24    1    1   vcmref   vbp      vdd     vdd
    M9   nfet_01v8       3.13  1    1   vcmref   vcmref   vss     vss
    M10  pfet_01v8       576   1    24  tail     vbp      vdd     vdd
    M11  pfet_01v8_lvt   168   0.7  6   foldn    inp      tail    tail
    M12  pfet_01v8_lvt   168   0.7  6   foldp    inn      tail    tail
    M13  nfet_01v8       72    2    12  foldn    ibias    vss     vss
    M14  nfet_01v8       72    2    12  foldp    ibias    vss     vss
    M15  nfet_01v8       21    1    7   foldn    vctrl    vss     vss
    M16  nfet_01v8       21    1    7   foldp    vctrl    vss     vss
    M17  nfet_01v8       150   1    5   outn     vbnc     foldn   vss
    M18  nfet_01v8       150   1    5   outp     vbnc     foldp   vss
    M19  pfet_01v8       150   0.6  6   outn     vbpc     srcn    vdd
    M20  pfet_01v8       150   0.6  6   outp     vbpc     srcp    vdd
    M21  pfet_01v8       144   1    6   srcn     vbp      vdd     vdd
    M22  pfet_01v8       144   1    6   srcp     vbp      vdd     vdd
    M23  nfet_01v8_lvt   1     0.15 1   shp      ph_cmb   outp    vss
    M24  pfet_01v8       1     0.15 1   shp      ph_cmb_b outp    vdd
    M25  nfet_01v8_lvt   1     0.15 1   shn      ph_cmb   outn    vss
    M26  pfet_01v8       1     0.15 1   shn      ph_cmb_b outn    vdd
    M27  nfet_01v8_lvt   1     0.15 1   shp      ph_cm    vcm     vss
    M28  pfet_01v8       1     0.15 1   shp      ph_cm_b  vcm     vdd
    M29  nfet_01v8_lvt   1     0.15 1   shn      ph_cm    vcm     vss
    M30  pfet_01v8       1     0.15 1   shn      ph_cm_b  vcm     vdd
    M31  nfet_01v8_lvt   1     0.15 1   shbp     ph_cmb   vctrl   vss
    M32  nfet_01v8_lvt   1     0.15 1   shbn     ph_cmb   vctrl   vss
    M33  nfet_01v8_lvt   1     0.15 1   shbp     ph_cm    vcmref  vss
    M34  nfet_01v8_lvt   1     0.15 1   shbn     ph_cm    vcmref  vss
    M35  nfet_01v8       1     0.15 1   ph_cm_b  ph_cm    vss     vss
    M36  pfet_01v8       2     0.15 1   ph_cm_b  ph_cm    vdd     vdd
    M37  nfet_01v8       1     0.15 1   ph_cmb_b ph_cmb   vss     vss
    M38  pfet_01v8       2     0.15 1   ph_cmb_b ph_cmb   vdd     vdd
}

# name W L top bottom
set ota_capacitors {
    C1   7    7    outp     vctrl
    C2   7    7    outn     vctrl
    C5   11   11   outp     vss
    C6   11   11   outn     vss
    C3   7    7    shp      shbp
    C4   7    7    shn      shbn
    C9   22   22   vcmref   vss
}

set ota_ports {inp inn outp outn vcm ibias ph_cm ph_cmb vdd vss}

# The cmfb clocks run beside vdd, with the wide vss track between them and the
# switched-capacitor plates. Alphabetical tracks put ph_cmb_b next to shbn, and
# its 5 fF of feedthrough moved the output common mode 45 mV at tt.
set channel_order(ota) {vdd ph_cm ph_cm_b ph_cmb ph_cmb_b vss shp shn shbp shbn
    vctrl vcmref vcm outp outn srcp srcn foldp foldn tail inp inn ibias vbp vbpc vbnc}

foreach {name model w l nf drain gate source body} $ota_devices {
    set ota($name) [list $model $w $l $nf $drain $gate $source $body]
}
foreach {name w l top bottom} $ota_capacitors {
    set ota($name) [list $w $l $top $bottom]
}

proc ota_mos {args} {
    foreach name $args { mos {*}$::ota($name) }
}

proc ota_mim {args} {
    foreach name $args { mim {*}$::ota($name) }
}

start ota
row_start
ota_mos M1 M2 M4 M3 M5 M6 M7 M8 M9
ota_mim C9
ota_mos M10

# input pair: every finger is a device of its own, in ABBA order, so both halves
# share one centroid and a gradient along the row cancels
lassign $ota(M11) model w l nf drain_a gate_a source body
lassign $ota(M12) model w l nf drain_b gate_b source body
for {set finger 0} {$finger < 2 * $nf} {incr finger} {
    if {$finger % 4 == 0 || $finger % 4 == 3} {
        mos $model [expr {$w / double($nf)}] $l 1 $drain_a $gate_a $source $body
    } else {
        mos $model [expr {$w / double($nf)}] $l 1 $drain_b $gate_b $source $body
    }
}

# each half of the fold and output stages sits beside its twin
ota_mos M13 M14 M15 M16 M17 M18 M19 M20 M21 M22
ota_mim C1 C2 C5 C6
ota_mos M23 M24 M25 M26 M27 M28 M29 M30 M31 M32 M33 M34 M35 M36 M37 M38
ota_mim C3 C4
channel $ota_ports
finish ota

# bias: the loop-gain bench runs the OTA from these mirrors, so they are drawn
# too. The order M3 M1 M5 M2 M4 puts the centroids of ibias, ib1 and ib2 on M5.

set bias_devices {
    M3   pfet_01v8   4   2   1   ib1      ibias    vdd     vdd
    M1   pfet_01v8   4   2   1   ibias    ibias    vdd     vdd
    M5   pfet_01v8   4   2   1   ib2      ibias    vdd     vdd
    M2   pfet_01v8   4   2   1   ibias    ibias    vdd     vdd
    M4   pfet_01v8   4   2   1   ib1      ibias    vdd     vdd
}

start bias
row_start
foreach {name model w l nf drain gate source body} $bias_devices {
    mos $model $w $l $nf $drain $gate $source $body
}
tap vss
channel {ibias ib1 ib2 vdd vss}
finish bias

# integrator1_core: caps1 on the left, the switch row under the OTA row, and a
# column of metal3 risers between them, one a net. Each leaf track is reached
# from above at the x of a stub of its own net, where no other net has a stub.

# net, caps1 port, switches port, ota port
set core_nets {
    outp   cip_bot  {}     outp
    outn   cin_bot  {}     outn
    sump   cip_top  sump   inn
    sumn   cin_top  sumn   inp
    topsp  csp_top  topsp  {}
    botsp  csp_bot  botsp  {}
    topsn  csn_top  topsn  {}
    botsn  csn_bot  botsn  {}
    topdp  cdp_top  topdp  {}
    botdp  cdp_bot  botdp  {}
    topdn  cdn_top  topdn  {}
    botdn  cdn_bot  botdn  {}
    vss    vss      vss    vss
    vcm    {}       vcm    vcm
}

set core_ports {ph_s ph_se ph_i ph_ie pos neg sigp sign refp refn vcm vcmi ibias ph_cm ph_cmb
    outp outn vdd vss}

proc rise {x y band_y column_x} {
    rect metal3 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$band_y + 0.19}]
    via via3 $x $band_y
    rect metal4 [expr {$column_x - 0.2}] [expr {$band_y - 0.2}] [expr {$x + 0.2}] [expr {$band_y + 0.2}]
    via via3 $column_x $band_y
}

# instances named as in the schematic, so that the extracted nets read xota/foldp
proc place_as {name cell x y} {
    place $cell $x $y
    identify $name
}

start integrator1_core
set caps_y -20
set net_count [expr {[llength $core_nets] / 4}]
set column_right [expr {$bus_right + 2 + $net_count}]
set leaf_x [expr {$column_right + 2.5}]
place_as xswitches switches $leaf_x 0
set band_a [expr {$channel_top(switches) + 2}]
set ota_y [expr {$band_a + 0.8 * $net_count + 2 - [lindex $bbox(ota) 1]}]
place_as xota ota $leaf_x $ota_y
set band_b [expr {$ota_y + $channel_top(ota) + 2}]
place_as xcaps caps1 0 $caps_y

set index 0
set index_a 0
set index_b 0
foreach {net caps_port switch_port ota_port} $core_nets {
    set x [expr {$column_right - $index * 1.0}]
    set ys {}
    if {$caps_port ne ""} {
        lassign $bus($caps_port) layer y end
        set y [expr {$y + $caps_y}]
        if {$layer eq "metal5"} {
            rect metal5 [expr {$end - 1}] [expr {$y - 0.8}] $x [expr {$y + 0.8}]
            via via4 $x $y
            via via3 $x $y
        } else {
            via via2 [expr {$end - 0.4}] $y
            rect metal2 [expr {$end - 0.4}] [expr {$y - 0.13}] $x [expr {$y + 0.13}]
            via via2 $x $y
        }
        lappend ys $y
    }
    if {$switch_port ne ""} {
        lassign $track(switches,$switch_port) track_x track_y
        set band_y [expr {$band_a + $index_a * 0.8}]
        rise [expr {$leaf_x + $track_x}] $track_y $band_y $x
        lappend ys $band_y
        incr index_a
    }
    if {$ota_port ne ""} {
        lassign $track(ota,$ota_port) track_x track_y
        set band_y [expr {$band_b + $index_b * 0.8}]
        rise [expr {$leaf_x + $track_x}] [expr {$ota_y + $track_y}] $band_y $x
        lappend ys $band_y
        incr index_b
    }
    set ys [lsort -real $ys]
    rect metal3 [expr {$x - 0.15}] [lindex $ys 0] [expr {$x + 0.15}] [lindex $ys end]

    # the summing nodes keep their names in the extraction, for the loop-gain bench
    if {$net in {sump sumn}} {
        box [grid $x] [grid [lindex $ys end]] [grid $x] [grid [lindex $ys end]]
        label $net c metal3
    }
    incr index
}

# vdd: wide metal5 straps from the switches' supply track up to the OTA's,
# each kept clear of the vias on both tracks
lassign $track(switches,vdd) low_first low_y low_last
lassign $track(ota,vdd) high_first high_y high_last
set high_y [expr {$ota_y + $high_y}]
set strap_left [expr {$leaf_x + max($low_first, $high_first) + 2}]
set strap_right [expr {$leaf_x + min($low_last, $high_last) - 2}]
proc near {x xs clearance} {
    foreach other $xs {
        if {abs($other - $x) < $clearance} { return 1 }
    }
    return 0
}
set vias [lmap via [concat $stub_xs(switches,vdd) $stub_xs(ota,vdd)] {expr {$leaf_x + $via}}]
foreach share {0.1 0.4 0.7 1.0} {
    set x [expr {$strap_left + $share * ($strap_right - $strap_left)}]
    while {[near $x $vias 1.5]} {
        set x [expr {$x - 0.5}]
    }
    rect metal5 [expr {$x - 1}] [expr {$low_y - 0.8}] [expr {$x + 1}] [expr {$high_y + 0.8}]
    via via4 $x $low_y
    via via4 $x $high_y
}

# ports at the right-hand ends of their tracks: the switches' at the edge of
# the row, the OTA's at its own edge above the switches
foreach port $core_ports {
    if {[info exists track(switches,$port)]} {
        set leaf switches
        set leaf_y 0
    } else {
        set leaf ota
        set leaf_y $ota_y
    }
    lassign $track($leaf,$port) first y last half
    set y [expr {$leaf_y + $y}]
    set edge [expr {$leaf_x + [lindex $bbox($leaf) 2] + 1}]
    rect metal4 [expr {$leaf_x + $last}] [expr {$y - $half}] $edge [expr {$y + $half}]
    pin $port metal4 [expr {$edge - 0.3}] $y
}
finish integrator1_core

quit -noprompt
