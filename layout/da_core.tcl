# da_core layout

# Gain cells
# Fingers of 2 um contacted at both ends keep each cell's poly and contacts near 1.6 ohm.
set cell_w 160
set cell_nf 80
set cell_l 0.15
set dummy_nf 2

# Line padding
set cg_w 4.0
set cg_l 4.0
set cd_w 13.17
set cd_l 13.17

# Gate termination and VGB decap
set res_w 5.73
set rg_l 3.15
set rg_count 4
set cb_w 62.1
set cb_l 62.1

# Drain termination and DC block
set rd_l 3.2
set rd_count 4
set ct_w 61.8
set ct_l 61.8

# VCAS decap at each cell
# Draw 0.51 um, because the generator draws a 0.5 um resistor with a 0.34 um body, which
# Magic's P+poly.1a refuses
set rc_l 0.51
set rc_count 2
set cc_w 38.6
set cc_l 38.6

# Power-down devices
set pg {w 2 l 2}
set ne {w 8 l 0.5}
set nr {w 1 l 0.15}
set pc {w 1 l 4}
set pe {w 0.42 l 4}

# Currents for the resistance table
# Twice the code-15 current of a cell at the hot corner, for the peaks of a compressed tone
set cell_ma 5.4
set out build/layout

# Sheet and via figures of the kit's tech LEF, at 90 C
array set sheet {poly 48.0 li 12.8 metal1 0.125 metal2 0.125 metal3 0.047 metal4 0.047}
array set limit {metal1 2.8 metal2 2.8 metal3 6.8 metal4 6.8 mcon 0.36 via1 0.29 via2 0.48 via3 0.48}
array set cut_ohm {licon 145.0 mcon 9.3 via1 4.5 via2 3.41 via3 3.41}

# Snap to the 5 nm grid
proc sn {v} {
    return [format %.3f [expr {round($v * 200.0) / 200.0}]]
}

# Paint one rectangle
proc rect {layer x0 y0 x1 y1} {
    set xa [sn [expr {min($x0, $x1)}]]
    set xb [sn [expr {max($x0, $x1)}]]
    set ya [sn [expr {min($y0, $y1)}]]
    set yb [sn [expr {max($y0, $y1)}]]
    box values $xa $ya $xb $yb
    paint $layer
}

# Count the cuts that Magic puts in a drawn contact
# Each entry is the cut, its spacing and the metal that the drawn area already includes.
proc cuts {type w h} {
    lassign [dict get {mcon {0.17 0.19 0.0} via1 {0.15 0.17 0.055} via2 {0.2 0.2 0.04}
        via3 {0.2 0.2 0.06}} $type] cut space enclosure
    set nx [expr {int(floor(($w - 2 * $enclosure + $space) / ($cut + $space) + 1e-6))}]
    set ny [expr {int(floor(($h - 2 * $enclosure + $space) / ($cut + $space) + 1e-6))}]
    return [expr {max($nx, 0) * max($ny, 0)}]
}

# Paint a via array with both metals around it and return its cut count
proc vias {type x0 y0 x1 y1 {m 0.06}} {
    set layers [dict get {mcon {locali metal1} via1 {metal1 metal2}
        via2 {metal2 metal3} via3 {metal3 metal4}} $type]
    foreach layer $layers {
        rect $layer [expr {min($x0, $x1) - $m}] [expr {min($y0, $y1) - $m}] \
            [expr {max($x0, $x1) + $m}] [expr {max($y0, $y1) + $m}]
    }
    rect $type $x0 $y0 $x1 $y1
    return [cuts $type [expr {abs($x1 - $x0)}] [expr {abs($y1 - $y0)}]]
}

# Paint a contact by its centre
proc contact {type x y w h {m 0.06}} {
    vias $type [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}] $m
}

# Drop from metal4 to metal2 through a via2 and via3 array side by side
proc stack {x0 y0 x1 y1} {
    set xm [expr {($x0 + $x1) / 2.0}]
    rect metal3 $x0 $y0 $x1 $y1
    set n3 [vias via3 [expr {$xm + 0.2}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] 0.0]
    set n2 [vias via2 [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$xm - 0.2}] [expr {$y1 - 0.1}] 0.0]
    return [list $n2 $n3]
}

# Record a route for the resistance table
# A route's resistance is its squares times the sheet resistance, scaled by share where its
# current spreads along it, and its current density is the current over the width. A via
# array is a row of its own, in mA a cut. Rows of one joint carry the joint's name.
set table {}
proc entry {name layer width length count ohm ma density joint note} {
    global table limit
    set bound [expr {[info exists limit($layer)] ? $limit($layer) : "-"}]
    lappend table [list $name $layer $width $length $count $ohm $ma $density $bound $joint $note]
    return $ohm
}
proc route {name layer width length ma {note ""} {joint ""} {share 1.0}} {
    global sheet
    set ohm [expr {$sheet($layer) * $length * $share / $width}]
    return [entry $name $layer [format %.2f $width] [format %.1f $length] - [format %.3f $ohm] \
        [format %.2f $ma] [format %.2f [expr {$ma / $width}]] $joint $note]
}
proc cutrow {name type count ma {note ""} {joint ""}} {
    global cut_ohm
    set ohm [expr {$cut_ohm($type) / $count}]
    return [entry $name $type - - $count [format %.3f $ohm] [format %.2f $ma] \
        [format %.3f [expr {$ma / $count}]] $joint $note]
}

# Label a port on metal in the top cell
proc label_pin {name layer x0 y0 x1 y1} {
    global pins
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    set pins($name) [box values]
}

# Generate one kit device as its own cell and return its half size
proc generate {name device params} {
    cellname create $name
    load $name
    units internal
    sky130::${device}_draw [dict merge [sky130::${device}_defaults] $params]
    units microns
    select top cell
    set b [box values]
    select clear
    return [list [expr {([lindex $b 2] - [lindex $b 0]) / 2.0}] \
        [expr {([lindex $b 3] - [lindex $b 1]) / 2.0}]]
}

# Place a cell by its centre
proc place {cell x y {orient 0}} {
    box values [sn $x] [sn $y] [sn $x] [sn $y]
    getcell $cell $orient child 0 0
}

# Floorplan blocks for the plot
set blocks {}
proc block {name x0 y0 x1 y1} {
    global blocks
    lappend blocks [list $name $x0 $y0 $x1 $y1]
}

# Draw the devices
puts "da_core: generating devices"
set finger [expr {double($cell_w) / $cell_nf}]
# Contact every finger at both ends, which the generator only does for longer gates
set both_ends {min_allc 0 guard 0}
lassign [generate da_core_fet sky130_fd_pr__nfet_01v8 \
    [concat [list w $finger l $cell_l nf $cell_nf] $both_ends]] fet_hw fet_hh
lassign [generate da_core_dummy_fet sky130_fd_pr__nfet_01v8 \
    [concat [list w $finger l $cell_l nf $dummy_nf] $both_ends]] dummy_hw dummy_hh
foreach {name w l} [list cg $cg_w $cg_l cd $cd_w $cd_l cb $cb_w $cb_l ct $ct_w $ct_l cc $cc_w $cc_l] {
    set cap($name) [generate da_core_$name sky130_fd_pr__cap_mim_m3_1 [list w $w l $l]]
    set cap($name,w) $w
    set cap($name,l) $l
}
set res_type sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $res_w]]
foreach {name l} [list rg $rg_l rd $rd_l rc $rc_l] {
    set res($name) [generate da_core_$name $res_type [list w $res_w l $l guard 0]]
}
foreach name {pg ne nr pc} {
    set pd($name) [generate da_core_$name sky130_fd_pr__nfet_01v8 [concat [set $name] nf 1]]
}
set pd(pe) [generate da_core_pe sky130_fd_pr__pfet_01v8 [concat $pe nf 1]]

# Cell geometry
# Both devices keep their fingers in one row, with the poly heads of each end merged into a
# bar under a metal1 strap. Sources and drains leave on metal2 bars over the fingers and
# rise to metal3 through via2 arrays, so no bar carries the cell's current along its length.
set pitch 0.48
set stripe_end [expr {$cell_nf / 2.0 * $pitch}]
set dummy_offset [expr {$stripe_end + 3 * $pitch}]
set dummy_edge [expr {$dummy_offset + $dummy_hw}]
set cseg 2.0
set xb [expr {$cseg + 0.3 + $dummy_edge + 0.25}]
set xt [expr {$xb + 2 * $dummy_edge + 1.5}]
set cell_east [expr {$xt + $dummy_edge + 0.3 + $cseg}]
set head0 1.11
set head1 1.44
set gate_m1 2.1
set bus0 1.25
set bus1 3.25
set bar0 0.15
set bar1 0.95
set m3_0 0.2
set m3_1 3.6
# The middle node's metal3 stays clear of the gate straps, so that it adds no Miller
# capacitance to the bottom device and keeps the cascode pole high.
set mid_1 1.15
set tap0 3.7
set tap1 4.2

# Draw one device's bars: gate straps, source and drain bars, and their metal3
# Stripe j of the device is even (lower bar) or odd (upper bar).
proc device_bars {x} {
    global cell_nf pitch stripe_end head0 head1 gate_m1 bus0 bus1 bar0 bar1
    set first [expr {$x - ($cell_nf - 1) / 2.0 * $pitch}]
    set last [expr {$x + ($cell_nf - 1) / 2.0 * $pitch}]
    foreach s {1 -1} {
        rect poly [expr {$first - 0.165}] [expr {$s * $head0}] [expr {$last + 0.165}] [expr {$s * $head1}]
        rect locali [expr {$first - 0.165}] [expr {$s * 1.19}] [expr {$last + 0.165}] [expr {$s * 1.36}]
        rect metal1 [expr {$first - 0.145}] [expr {$s * 1.16}] [expr {$last + 0.145}] [expr {$s * $gate_m1}]
        rect via1 [expr {$first - 0.1}] [expr {$s * 1.5}] [expr {$last + 0.1}] [expr {$s * 1.76}]
    }
    for {set j 0} {$j <= $cell_nf} {incr j} {
        set xs [expr {$x + ($j - $cell_nf / 2.0) * $pitch}]
        if {$j % 2 == 0} {
            set y0 -0.85
            set y1 -0.25
        } else {
            set y0 0.25
            set y1 0.85
        }
        rect metal1 [expr {$xs - 0.13}] [expr {$y0 - 0.06}] [expr {$xs + 0.13}] [expr {$y1 + 0.06}]
        rect via1 [expr {$xs - 0.13}] $y0 [expr {$xs + 0.13}] $y1
    }
    set xa [expr {$x - $stripe_end - 0.23}]
    set xe [expr {$x + $stripe_end + 0.23}]
    foreach s {1 -1} {
        rect metal2 $xa [expr {$s * $bar0}] $xe [expr {$s * $bar1}]
        rect via2 [expr {$xa + 0.1}] [expr {$s * ($bar0 + 0.1)}] [expr {$xe - 0.1}] [expr {$s * ($bar1 - 0.05)}]
    }
    return [list $xa $xe $first $last]
}

# Tie a dummy to the substrate taps with one sheet of local interconnect
proc dummy_tie {x} {
    global dummy_hw dummy_nf pitch tap0 head0 head1
    place da_core_dummy_fet $x 0
    set reach [expr {($dummy_nf - 1) / 2.0 * $pitch}]
    foreach s {1 -1} {
        rect poly [expr {$x - $reach - 0.165}] [expr {$s * $head0}] [expr {$x + $reach + 0.165}] [expr {$s * $head1}]
        rect metal1 [expr {$x - $reach - 0.145}] [expr {$s * 1.16}] [expr {$x + $reach + 0.145}] [expr {$s * 1.39}]
    }
    rect locali [expr {$x - $dummy_hw}] [expr {-$tap0 - 0.1}] [expr {$x + $dummy_hw}] [expr {$tap0 + 0.1}]
}

# Build the gain cell
# Cell 0 sits at the west end of the bottom device's gate segment, on the cell's centre line.
# The bottom device's sources are on the lower bars, so metal3 carries VSS below the centre
# line under it and the drain below the centre line under the cascode; the middle node
# crosses from one device to the other on the upper metal3.
cellname create da_core_cell
load da_core_cell
units microns
place da_core_fet $xb 0
place da_core_fet $xt 0
foreach x [list $xb $xt] {
    dummy_tie [expr {$x - $dummy_offset}]
    dummy_tie [expr {$x + $dummy_offset}]
}
lassign [device_bars $xb] b_west b_east b_first b_last
lassign [device_bars $xt] t_west t_east t_first t_last

# Join the gate straps of each device with a C of metal2
foreach s {1 -1} {
    rect metal2 0 [expr {$s * $bus0}] [expr {$b_last + 0.3}] [expr {$s * $bus1}]
    rect metal2 [expr {$t_first - 0.3}] [expr {$s * $bus0}] $cell_east [expr {$s * $bus1}]
}
rect metal2 0 -$bus1 $cseg $bus1
rect metal2 [expr {$cell_east - $cseg}] -$bus1 $cell_east $bus1

# Lay the metal3 of VSS, the middle node and the drain
rect metal3 -0.2 -$m3_1 [expr {$b_east + 0.1}] -$m3_0
rect metal3 [expr {$b_west - 0.1}] $m3_0 [expr {$t_east + 0.1}] $mid_1
rect metal3 [expr {$b_east + 0.1}] $m3_0 [expr {$t_west - 0.1}] $m3_1
rect metal3 [expr {$t_west - 0.1}] -$m3_1 [expr {$cell_east + 0.2}] -$m3_0

# Run the substrate taps along both sides
foreach s {1 -1} {
    rect psd -0.25 [expr {$s * $tap0}] [expr {$cell_east + 0.25}] [expr {$s * $tap1}]
    rect psc -0.1 [expr {$s * ($tap0 + 0.08)}] [expr {$cell_east + 0.1}] [expr {$s * ($tap1 - 0.08)}]
    rect locali -0.2 [expr {$s * $tap0}] [expr {$cell_east + 0.2}] [expr {$s * $tap1}]
    vias mcon 0.0 [expr {$s * ($tap0 + 0.08)}] $cell_east [expr {$s * ($tap1 - 0.08)}] 0.0
    rect metal1 -0.2 [expr {$s * $tap0}] [expr {$cell_east + 0.2}] [expr {$s * $tap1}]
}

# Tie the lower taps to VSS under the bottom device
rect metal3 -0.2 -$tap1 [expr {$b_east + 0.1}] -$m3_1
vias via1 [expr {$b_west + 0.2}] [expr {-$tap1 + 0.08}] [expr {$b_east - 0.2}] [expr {-$tap0 - 0.08}]
vias via2 [expr {$b_west + 0.2}] [expr {-$tap1 + 0.08}] [expr {$b_east - 0.2}] [expr {-$tap0 - 0.08}]

set cell(width) $cell_east
set stripe_cuts [cuts via1 0.26 0.6]
set bar_via2 [cuts via2 [expr {$b_east - $b_west - 0.2}] [expr {$bar1 - $bar0 - 0.1}]]
set strap_via1 [cuts via1 [expr {$b_last - $b_first + 0.2}] 0.26]

# Finger pitch of the kit's MOS generator
proc finger_pitch {l} {
    set half [expr {ceil((max($l, 0.185) / 2.0 + 0.29) * 200.0 - 1e-6) / 200.0}]
    return [expr {2 * $half - 0.29}]
}

# Build a power-down device with its gate, drain and source brought out on metal2
# The source is tied to the guard ring at the bottom and runs down; gate and drain run up.
proc pd_device {name x y top low} {
    global pd
    lassign $pd($name) hw hh
    set params [set ::$name]
    set l [dict get $params l]
    set w [dict get $params w]
    set dx [finger_pitch $l]
    set gy [expr {$w / 2.0 + ($name eq "pe" ? 0.32 : 0.275)}]
    set pad [expr {max($l / 2.0 - 0.02, 0.145)}]
    place da_core_$name $x $y
    set xs [expr {$x - $dx / 2.0}]
    set xd [expr {$x + $dx / 2.0}]
    set xg [expr {$x - $hw - 0.4}]
    set vh [expr {min($w, 0.32)}]
    rect metal1 [expr {$xs - 0.2}] [expr {$y - $hh + 0.12}] [expr {$xs + 0.2}] [expr {$y - $hh + 0.41}]
    rect mcon [expr {$xs - 0.085}] [expr {$y - $hh + 0.18}] [expr {$xs + 0.085}] [expr {$y - $hh + 0.35}]
    foreach xt [list $xs $xd] {
        rect via1 [expr {$xt - 0.13}] [expr {$y - $vh / 2}] [expr {$xt + 0.13}] [expr {$y + $vh / 2}]
    }
    rect via1 [expr {$xs - 0.13}] [expr {$y - $hh + 0.135}] [expr {$xs + 0.13}] [expr {$y - $hh + 0.395}]
    rect metal1 $xg [expr {$y + $gy - 0.115}] [expr {$x + $pad}] [expr {$y + $gy + 0.115}]
    rect metal1 [expr {$xg - 0.15}] [expr {$y + $gy - 0.115}] [expr {$xg + 0.15}] [expr {$y + $hh + 0.5}]
    rect metal1 [expr {$x - $pad}] [expr {$y - $gy - 0.175}] [expr {$x + $pad}] [expr {$y - $gy + 0.115}]
    contact via1 $xg [expr {$y + $hh + 0.3}] 0.26 0.32 0.02
    rect metal2 [expr {$xs - 0.13}] $low [expr {$xs + 0.13}] [expr {$y + $vh / 2 + 0.06}]
    rect metal2 [expr {$xd - 0.13}] [expr {$y - $vh / 2 - 0.06}] [expr {$xd + 0.13}] [lindex $top 1]
    rect metal2 [expr {$xg - 0.15}] [expr {$y + $hh + 0.1}] [expr {$xg + 0.15}] [lindex $top 0]
    return [list $xg $xd $xs]
}

puts "da_core: placing"
# Tie a bottom plate to the rail under its row
# The via2 array sits in the plate's contact end, clear of the MIM layer, because no other
# metal3 may come within 1.2 um of a bottom plate.
proc plate_tie {x y hw hh w row} {
    set ext [expr {2 * $hw - $w - 0.2}]
    set vx [expr {$x + $hw - $ext + 0.55}]
    rect metal2 [expr {$vx - 0.35}] [expr {$row + 3.6}] [expr {$vx + 0.35}] [expr {$y + $hh - 0.9}]
    rect via2 [expr {$vx - 0.2}] [expr {$y - $hh + 1.0}] [expr {$vx + 0.2}] [expr {$y + $hh - 1.0}]
}

# Draw the top cell
cellname create da_core
load da_core
units microns

# Set the columns from west to east
# The cells sit in the channel of each row, gate end west beside the line pad, and the
# capacitors fill the band above. Every bottom plate is VSS and merges with the rail below it.
lassign $cap(cg) cg_hw cg_hh
lassign $cap(cd) cd_hw cd_hh
lassign $cap(cc) cc_hw cc_hh
lassign $res(rc) rc_hw rc_hh
lassign $res(rg) rg_hw rg_hh
lassign $res(rd) rd_hw rd_hh
set big_hw [expr {max([lindex $cap(cb) 0], [lindex $cap(ct) 0])}]
set big_hh [expr {max([lindex $cap(cb) 1], [lindex $cap(ct) 1])}]
set spine 8.0
set clear 1.4
set cap_y 7.4
set island0 [expr {$spine + 0.4}]
set island1 [expr {$island0 + 4.0}]
set cg_x [expr {$spine + $clear + $cg_hw}]
set x_cell [expr {$island1 + 0.3}]
set slot_a [expr {$cg_x + $cg_hw + $clear + $big_hw}]
set slot_b [expr {$slot_a + 2 * $big_hw + $clear}]
set vcas0 [expr {$slot_b + $big_hw + $clear}]
set slot(a) $slot_a
set slot(b) $slot_b
set vcas1 [expr {$vcas0 + 3.0}]
set rc_x0 [expr {$vcas1 + 1.0 + $rc_hw}]
set rc_x1 [expr {$rc_x0 + 2 * $rc_hw + 1.0}]
set cc_x [expr {$rc_x1 + 2.6 + $clear + $cc_hw}]
set cd_x [expr {$cc_x + $cc_hw + $clear + $cd_hw}]
set east0 [expr {$cd_x + $cd_hw + $clear}]
set width [expr {$east0 + $spine}]
set cell_x1 [expr {$x_cell + $cell(width)}]

# Set the rows from south to north
set rail0 0.0
set rail1 2.0
set track_low 2.8
set pd_hh 0
foreach name {pg ne nr pc pe} {
    set pd_hh [expr {max($pd_hh, [lindex $pd($name) 1])}]
}
set pd_y [expr {$track_low + 2.2 + $pd_hh}]
set track_up [expr {$pd_y + $pd_hh + 1.2}]
set tracks {vlow vgb pdb vcas pd}
set vcas_feed [expr {$track_up + [llength $tracks] + 0.6}]
set vgb_bus [expr {$vcas_feed + 4.0}]
set base_top [expr {$vgb_bus + 3.0}]
set row_pitch 75.5
for {set i 1} {$i <= 4} {incr i} {
    set yc($i) [expr {$base_top + $tap1 + 0.6 + (4 - $i) * $row_pitch}]
}
set top_band [expr {$yc(1) + $cap_y + 2 * $big_hh + $clear}]
set height [expr {$top_band + 2 * $rd_hh + 7.0}]

# Draw the VSS spines, the rail along the south edge and one rail over each cell
# Metal3 and metal4 run together with via3 arrays along their whole length.
foreach x0 [list 0.0 $east0] {
    set x1 [expr {$x0 + $spine}]
    rect metal3 $x0 0 $x1 $height
    rect metal4 $x0 0 [expr {$x1 + ($x0 == 0.0 ? 0.5 : 0.0)}] $height
    set spine_via3 [vias via3 [expr {$x0 + 0.3}] 0.3 [expr {$x1 - 0.3}] [expr {$height - 0.3}] 0.0]
}
rect metal3 0 $rail0 $width $rail1
for {set i 1} {$i <= 4} {incr i} {
    set y $yc($i)
    rect metal2 0 [expr {$y + 3.6}] $width [expr {$y + 5.6}]
    rect metal3 0 [expr {$y + 4.0}] $width [expr {$y + 6.0}]
    set rail_via2 [vias via2 0.3 [expr {$y + 4.1}] [expr {$width - 0.3}] [expr {$y + 5.5}] 0.0]
    set rail_via1 [vias via1 [expr {$x_cell + 0.1}] [expr {$y + 3.78}] [expr {$cell_x1 - 0.1}] [expr {$y + 4.12}] 0.0]
}

# Place the cells with their pads, and tie each cell's taps and VSS bar to the west spine
for {set i 1} {$i <= 4} {incr i} {
    set y $yc($i)
    place da_core_cell $x_cell $y
    block "cell $i" $x_cell [expr {$y - $tap1}] $cell_x1 [expr {$y + $tap1}]
    rect metal3 $spine [expr {$y - $m3_1}] [expr {$x_cell + 0.1}] [expr {$y - $m3_0}]
    foreach s {1 -1} {
        rect metal1 0.3 [expr {$y + $s * $tap0}] [expr {$x_cell + 0.1}] [expr {$y + $s * $tap1}]
        vias via1 0.5 [expr {$y + $s * ($tap0 + 0.08)}] [expr {$spine - 0.5}] [expr {$y + $s * ($tap1 - 0.08)}]
        vias via2 0.5 [expr {$y + $s * ($tap0 + 0.08)}] [expr {$spine - 0.5}] [expr {$y + $s * ($tap1 - 0.08)}]
    }
}

# Route each gate tap from the west edge under the spine to its cell
# Metal1 and metal2 run together, joined by one via1 strip.
set g_half 1.9
for {set i 1} {$i <= 4} {incr i} {
    set y $yc($i)
    rect metal1 0 [expr {$y - $g_half}] [expr {$x_cell + $cseg}] [expr {$y + $g_half}]
    rect metal2 0 [expr {$y - $g_half}] [expr {$x_cell + $cseg}] [expr {$y + $g_half}]
    set g_via1 [vias via1 0.2 [expr {$y - $g_half + 0.1}] [expr {$x_cell + $cseg - 0.2}] [expr {$y + $g_half - 0.1}] 0.0]
    lassign [stack $island0 [expr {$y + 0.25}] $island1 [expr {$y + 1.75}]] pad_via2 pad_via3
    set yp [expr {$y + $cap_y + $cg_hh}]
    place da_core_cg $cg_x $yp
    rect metal4 [expr {$cg_x - $cg_hw + 0.6}] [expr {$y + 0.25}] $island1 [expr {$y + 1.75}]
    rect metal4 [expr {$cg_x - $cg_hw + 0.6}] [expr {$y + 0.25}] [expr {$cg_x}] [expr {$yp - $cg_hh + 1.0}]
    plate_tie $cg_x $yp $cg_hw $cg_hh $cg_w $y
    label_pin G$i metal2 0 [expr {$y - $g_half}] 0.5 [expr {$y + $g_half}]
}

# Route each drain east to its pad and pin
# Metal3 and metal4 run together except where the VCAS column crosses, and the route drops to
# metal2 and metal1 to pass under the east spine.
set d_drop [expr {$east0 - 3.0}]
for {set i 1} {$i <= 4} {incr i} {
    set y $yc($i)
    set y0 [expr {$y - $m3_1}]
    set y1 [expr {$y - $m3_0}]
    rect metal3 $cell_x1 $y0 [expr {$east0 - 0.4}] $y1
    foreach {x0 x1} [list [expr {$cell_x1 + 0.3}] [expr {$vcas0 - 0.4}] [expr {$vcas1 + 0.4}] [expr {$east0 - 0.4}]] {
        rect metal4 $x0 $y0 $x1 $y1
        set d_via3 [vias via3 [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] 0.0]
    }
    rect metal2 $d_drop $y0 $width $y1
    rect metal1 $d_drop $y0 $width $y1
    set d_via2 [vias via2 [expr {$d_drop + 0.1}] [expr {$y0 + 0.1}] [expr {$east0 - 0.5}] [expr {$y1 - 0.1}] 0.0]
    set d_via1 [vias via1 [expr {$d_drop + 0.1}] [expr {$y0 + 0.1}] [expr {$width - 0.3}] [expr {$y1 - 0.1}] 0.0]
    label_pin D$i metal2 [expr {$width - 0.5}] $y0 $width $y1

    # Pad the drain node beside its pin
    set yp [expr {$y + $cap_y + $cd_hh}]
    place da_core_cd $cd_x $yp
    plate_tie $cd_x $yp $cd_hw $cd_hh $cd_w $y
    rect metal4 [expr {$cd_x - $cd_hw + 0.6}] $y0 [expr {$cd_x - 1.0}] [expr {$yp - $cd_hh + 1.0}]
}

# Feed VCAS from each cascode gate east to the VCAS column
for {set i 1} {$i <= 4} {incr i} {
    set y $yc($i)
    rect metal2 [expr {$cell_x1 - $cseg}] [expr {$y + 1.6}] $vcas1 [expr {$y + 3.0}]
    stack $vcas0 [expr {$y + 1.6}] $vcas1 [expr {$y + 3.0}]
}

# Place the big capacitors in two columns over the cells
# The DC block takes both columns of rows 1 and 2 and the west column of row 3, the VGB decap
# both columns of row 4. Straps on metal4 join each column's top plates across the rows.
set big(1) {ct ct}
set big(2) {ct ct}
set big(3) {ct {}}
set big(4) {cb cb}
for {set i 1} {$i <= 4} {incr i} {
    foreach name $big($i) column {a b} {
        if {$name eq ""} continue
        set x $slot($column)
        set hh [lindex $cap($name) 1]
        place da_core_$name $x [expr {$yc($i) + $cap_y + $hh}]
        plate_tie $x [expr {$yc($i) + $cap_y + $hh}] $big_hw $hh $cap($name,w) $yc($i)
        set top_plate($i,$column) [expr {$yc($i) + $cap_y + 2 * $hh - 1.0}]
        set bottom_plate($i,$column) [expr {$yc($i) + $cap_y + 1.0}]
        block [expr {$name eq "ct" ? "DC block" : "VGB decap"}] [expr {$x - $big_hw}] \
            [expr {$yc($i) + $cap_y}] [expr {$x + $big_hw}] [expr {$yc($i) + $cap_y + 2 * $hh}]
    }
}
# The east column's strap runs west of its centre, so that it crosses the cells and not the
# drain routes.
set strap 5.0
set strap_x(a) $slot_a
set strap_x(b) [expr {$cell_x1 - 1.0 - $strap}]
foreach column {a b} {
    set x $strap_x($column)
    for {set i 1} {$i < 3} {incr i} {
        set j [expr {$i + 1}]
        if {[info exists top_plate($j,$column)] && [info exists bottom_plate($i,$column)]} {
            rect metal4 [expr {$x - $strap}] $top_plate($j,$column) [expr {$x + $strap}] $bottom_plate($i,$column)
        }
    }
}

# Decouple VCAS at each cell through its damping resistors
for {set i 1} {$i <= 4} {incr i} {
    set y $yc($i)
    set yr [expr {$y + 6.9 + $rc_hh}]
    set ys [expr {$yr - $rc_hh + 1.0}]
    set yn [expr {$yr + $rc_hh - 1.0}]
    foreach x [list $rc_x0 $rc_x1] {
        place da_core_rc $x $yr
        set rc_via1 [vias via1 [expr {$x - 2.4}] [expr {$ys - 0.6}] [expr {$x + 2.4}] [expr {$ys + 0.6}] 0.0]
        vias via1 [expr {$x - 2.4}] [expr {$yn - 0.6}] [expr {$x + 2.4}] [expr {$yn + 0.6}] 0.0
    }
    set xw [expr {$rc_x0 - 2.6}]
    set xe [expr {$rc_x1 + 2.6}]
    rect metal2 $vcas0 [expr {$ys - 0.8}] $xe [expr {$ys + 0.8}]
    lassign [stack $vcas0 [expr {$ys - 0.8}] $vcas1 [expr {$ys + 0.8}]] rc_via2 rc_via3
    rect metal2 $xw [expr {$yn - 0.8}] $xe [expr {$yn + 0.8}]
    lassign [stack [expr {$xe - 4.0}] [expr {$yn - 0.8}] $xe [expr {$yn + 0.8}]] vc_via2 vc_via3
    set yp [expr {$y + $cap_y + $cc_hh}]
    place da_core_cc $cc_x $yp
    plate_tie $cc_x $yp $cc_hw $cc_hh $cc_w $y
    rect metal4 [expr {$xe - 4.0}] [expr {$yn - 0.8}] [expr {$cc_x - $cc_hw + 3.0}] [expr {$yn + 0.8}]
    block "VCAS decap $i" [expr {$cc_x - $cc_hw}] [expr {$y + $cap_y}] [expr {$cc_x + $cc_hw}] [expr {$y + $cap_y + 2 * $cc_hh}]
}

# Run the VCAS column from the south band to the top row
rect metal4 $vcas0 [expr {$track_up}] $vcas1 [expr {$yc(1) + 6.9 + 2 * $rc_hh}]

# Terminate the gate line in the south band
# GT enters under the spine on metal1 and metal2, and the far ends rise to the VGB bus.
set yr [expr {$rail1 + 0.8 + $rg_hh}]
set ys [expr {$yr - $rg_hh + 1.0}]
set yn [expr {$yr + $rg_hh - 1.0}]
set x_rg0 [expr {$spine + 1.5 + $rg_hw}]
for {set k 0} {$k < $rg_count} {incr k} {
    set x [expr {$x_rg0 + $k * (2 * $rg_hw + 1.5)}]
    place da_core_rg $x $yr
    set rg_via1 [vias via1 [expr {$x - 2.4}] [expr {$ys - 0.7}] [expr {$x + 2.4}] [expr {$ys + 0.7}] 0.0]
    vias via1 [expr {$x - 2.4}] [expr {$yn - 0.7}] [expr {$x + 2.4}] [expr {$yn + 0.7}] 0.0
}
set x_rg1 [expr {$x + $rg_hw}]
rect metal2 0 [expr {$ys - 1.0}] $x_rg1 [expr {$ys + 2.0}]
rect metal1 0 [expr {$ys - 1.0}] [expr {$x_rg0 - $rg_hw - 0.3}] [expr {$ys + 2.0}]
set gt_via1 [vias via1 0.3 [expr {$ys - 0.9}] [expr {$x_rg0 - $rg_hw - 0.5}] [expr {$ys + 1.9}] 0.0]
label_pin GT metal2 0 [expr {$ys - 0.9}] 0.5 [expr {$ys + 0.9}]
rect metal2 [expr {$x_rg0 - $rg_hw}] [expr {$yn - 0.9}] $x_rg1 [expr {$yn + 0.9}]
lassign [stack [expr {$x_rg0 - 2.0}] [expr {$yn - 0.9}] [expr {$x_rg1 - 0.5}] [expr {$yn + 0.9}]] rg_via2 rg_via3
rect metal4 [expr {$x_rg0 - 2.0}] [expr {$yn - 0.9}] [expr {$x_rg1 - 0.5}] [expr {$vgb_bus + 2.5}]
block RG [expr {$x_rg0 - $rg_hw}] [expr {$yr - $rg_hh}] $x_rg1 [expr {$yr + $rg_hh}]

# Draw the power-down devices and their tracks
set x_pd0 [expr {$x_rg1 + 3.0}]
set x [expr {$x_pd0 + 2.0}]
foreach k {0 1 2 3 4} name $tracks {
    set ty($name) [expr {$track_up + $k}]
}
set ty(vss) $track_low
set ty(pd2) [expr {$track_low + 1.0}]
set pd_vias {}
foreach {name gate drain source} {pg pd vgb vss ne vgb vlow vss nr pdb vlow vss pc vlow vcas vss pe vgb vlow pd2} {
    lassign $pd($name) hw hh
    set x [expr {$x + $hw + 1.0}]
    lassign [pd_device $name $x $pd_y [list $ty($gate) $ty($drain)] $ty($source)] xg xd xs
    lappend pd_vias $xg $ty($gate) $xd $ty($drain) $xs $ty($source)
    set x [expr {$x + $hw + 1.0}]
}
set x_pins [expr {$x + 1.0}]
foreach k {0 1 2 3} name {vgb pdb vcas pd} pin {VGB PDB VCAS PD} {
    set px [expr {$x_pins + 1.5 * $k}]
    set top [expr {$name eq "vcas" ? $vcas_feed : $ty($name)}]
    rect metal2 [expr {$px - 0.3}] 0 [expr {$px + 0.3}] [expr {$top + 0.3}]
    lappend pd_vias $px $ty($name)
    label_pin $pin metal2 [expr {$px - 0.3}] 0 [expr {$px + 0.3}] 0.5
}
lappend pd_vias [expr {$x_pins + 4.5}] $ty(pd2)
set x_end [expr {$x_pins + 5.0}]
foreach name [concat $tracks vss pd2] {
    rect metal1 [expr {$x_pd0 - 1.5}] [expr {$ty($name) - 0.25}] $x_end [expr {$ty($name) + 0.25}]
}
foreach {px py} $pd_vias {
    contact via1 $px $py 0.26 0.26 0.06
}
block "PD switches" [expr {$x_pd0 - 1.5}] $rail1 $x_end [expr {$track_up + 5.0}]

# Feed the detector from VGB, VCAS and VSS
set px [expr {$x_pd0 + 0.5}]
rect metal2 [expr {$px - 0.3}] $ty(vgb) [expr {$px + 0.3}] [expr {$vgb_bus + 1.0}]
contact via1 $px $ty(vgb) 0.26 0.26 0.06
rect metal2 [expr {$px - 0.3}] [expr {$vgb_bus - 1.0}] [expr {$px + 2.0}] [expr {$vgb_bus + 1.0}]
vias via2 [expr {$px - 0.2}] [expr {$vgb_bus - 0.9}] [expr {$px + 1.9}] [expr {$vgb_bus + 0.9}] 0.0
set px [expr {$x_pd0 - 1.0}]
rect metal2 [expr {$px - 0.3}] 0.5 [expr {$px + 0.3}] $ty(vss)
contact via1 $px $ty(vss) 0.26 0.26 0.06
contact via2 $px 1.0 0.4 0.8 0.06
set px [expr {$x_pins + 3.0}]
stack [expr {$px - 0.3}] [expr {$vcas_feed - 0.6}] [expr {$px + 1.5}] [expr {$vcas_feed + 0.6}]
rect metal4 [expr {$px - 0.3}] [expr {$vcas_feed - 0.6}] $vcas1 [expr {$vcas_feed + 0.6}]

# Join the VGB decaps, the termination and the detector on the VGB bus
foreach column {a b} {
    set x $strap_x($column)
    rect metal4 [expr {$x - $strap}] [expr {$vgb_bus - 2.5}] [expr {$x + $strap}] $bottom_plate(4,$column)
}
rect metal3 [expr {$x_rg0 - 2.0}] [expr {$vgb_bus - 2.5}] [expr {$strap_x(b) + $strap}] [expr {$vgb_bus + 2.5}]
rect metal4 [expr {$x_rg0 - 2.0}] [expr {$vgb_bus - 2.5}] [expr {$strap_x(b) + $strap}] [expr {$vgb_bus + 2.5}]
vias via3 [expr {$x_rg0 - 1.9}] [expr {$vgb_bus - 2.4}] [expr {$strap_x(b) + $strap - 0.1}] [expr {$vgb_bus + 2.4}] 0.0

# Terminate the drain line in the north band
# DT leaves under the east spine on metal1 and metal2, and DTB drops to the DC block's bus.
set dtb_bus [expr {$top_band}]
set yr [expr {$dtb_bus + 5.6 + $rd_hh}]
set ys [expr {$yr - $rd_hh + 1.0}]
set yn [expr {$yr + $rd_hh - 1.0}]
set x_rd1 [expr {$east0 - 1.0}]
for {set k 0} {$k < $rd_count} {incr k} {
    set x [expr {$x_rd1 - $rd_hw - $k * (2 * $rd_hw + 1.5)}]
    place da_core_rd $x $yr
    set rd_via1 [vias via1 [expr {$x - 2.4}] [expr {$ys - 0.7}] [expr {$x + 2.4}] [expr {$ys + 0.7}] 0.0]
    vias via1 [expr {$x - 2.4}] [expr {$yn - 0.7}] [expr {$x + 2.4}] [expr {$yn + 0.7}] 0.0
}
set x_rd0 [expr {$x - $rd_hw}]
rect metal2 $x_rd0 [expr {$yn - 0.9}] $width [expr {$yn + 0.9}]
rect metal1 [expr {$x_rd1 + 0.3}] [expr {$yn - 0.9}] $width [expr {$yn + 0.9}]
set dt_via1 [vias via1 [expr {$x_rd1 + 0.5}] [expr {$yn - 0.8}] [expr {$width - 0.3}] [expr {$yn + 0.8}] 0.0]
label_pin DT metal2 [expr {$width - 0.5}] [expr {$yn - 0.9}] $width [expr {$yn + 0.9}]
rect metal2 $x_rd0 [expr {$ys - 0.9}] $x_rd1 [expr {$ys + 0.9}]
lassign [stack [expr {$x_rd0 + 0.5}] [expr {$ys - 0.9}] [expr {$x_rd1 - 0.5}] [expr {$ys + 0.9}]] rd_via2 rd_via3
rect metal4 [expr {$x_rd0 + 0.5}] $dtb_bus [expr {$x_rd1 - 0.5}] [expr {$ys + 0.9}]
rect metal3 [expr {$slot_a - $strap}] $dtb_bus [expr {$x_rd1 - 0.5}] [expr {$dtb_bus + 5.0}]
rect metal4 [expr {$slot_a - $strap}] $dtb_bus [expr {$x_rd1 - 0.5}] [expr {$dtb_bus + 5.0}]
vias via3 [expr {$slot_a - $strap + 0.1}] [expr {$dtb_bus + 0.1}] [expr {$x_rd1 - 0.6}] [expr {$dtb_bus + 4.9}] 0.0
foreach column {a b} {
    set x $strap_x($column)
    rect metal4 [expr {$x - $strap}] $top_plate(1,$column) [expr {$x + $strap}] [expr {$dtb_bus + 1.0}]
}
block RD $x_rd0 [expr {$yr - $rd_hh}] $x_rd1 [expr {$yr + $rd_hh}]

# Label VSS on the spines at the core's corners and at every rail
label_pin VSS metal3 0 [expr {$height - 0.5}] $spine $height
set vss_labels {}
foreach x0 [list 0.0 $east0] {
    foreach y0 [list 0.0 [expr {$height - 0.5}]] {
        rect metal3 $x0 $y0 [expr {$x0 + $spine}] [expr {$y0 + 0.5}]
        label VSS c metal3
    }
}
for {set i 1} {$i <= 4} {incr i} {
    foreach x0 [list 0.0 [expr {$width - 0.5}]] {
        rect metal3 $x0 [expr {$yc($i) + 4.2}] [expr {$x0 + 0.5}] [expr {$yc($i) + 5.8}]
        label VSS c metal3
    }
}
block "VSS spine" 0 0 $spine $height
block "VSS spine" $east0 0 $width $height

# Mark the ports in the order of the schematic
set index 1
foreach name {G1 G2 G3 G4 D1 D2 D3 D4 GT DT VGB VCAS PD PDB VSS} {
    box values {*}$pins($name)
    port make $index
    incr index
}

# Tabulate the resistance of every route that carries signal or the cells' current
# Gate rows carry no DC. The cells' rows carry 5.4 mA a cell, and the spine rows all four
# cells, as if one pin took them. A layer pair of equal sheet resistance and limit is entered
# as one route of twice the width.
set nf $cell_nf
set fingers [expr {$b_last - $b_first + $pitch}]
set gate_rows {}
lappend gate_rows [route "cell gate poly, $nf fingers contacted at both ends" poly $cell_l $finger 0 \
    "one finger, R/12 a finger, $nf in parallel" "" [expr {1.0 / 12 / $nf}]]
lappend gate_rows [cutrow "cell gate poly contacts" licon [expr {2 * $nf}] 0 "two a finger"]
lappend gate_rows [cutrow "cell gate head mcon" mcon [expr {2 * $nf}] 0 "two a finger"]
lappend gate_rows [cutrow "cell gate straps to the buses" via1 [expr {2 * $strap_via1}] 0]
lappend gate_rows [route "cell gate buses, north and south" metal2 [expr {2 * ($bus1 - $bus0)}] \
    [expr {$b_last + 0.3}] 0 "fed from the west end, a third of the length" "" [expr {1.0 / 3}]]
lappend gate_rows [route "gate route from the pin" metal2 [expr {4 * $g_half}] \
    [expr {$x_cell + $cseg}] 0 "metal1 and metal2 together"]
lappend gate_rows [cutrow "gate route via1 strip" via1 $g_via1 0]
set cell_gate [tcl::mathop::+ {*}$gate_rows]
route "line pad CG strap" metal4 [expr {$cg_hw - 0.6}] [expr {$cap_y - 0.25}] 0 "" "CG pad"
cutrow "line pad CG via2" via2 $pad_via2 0 "" "CG pad"
cutrow "line pad CG via3" via3 $pad_via3 0 "" "CG pad"

cutrow "cell source and drain stripes" via1 $stripe_cuts [expr {2.0 * $cell_ma / $nf}] "each stripe"
route "cell source and drain bars" metal2 [expr {$bar1 - $bar0}] $pitch [expr {2.0 * $cell_ma / $nf}] "one stripe between via2 cuts"
cutrow "cell bars to metal3" via2 $bar_via2 $cell_ma "each bar"
set rsource [route "cell VSS bar to the west spine" metal3 [expr {$m3_1 - $m3_0}] \
    [expr {$fingers / 3.0 + $xb - $stripe_end + $x_cell - $spine}] $cell_ma "a third of the device, then the exit"]
# The middle node's current leaves the bottom device's drains and enters the cascode's
# sources along both devices, where metal3 and the metal2 bars under it carry it together.
set along [expr {1.0 / ($sheet(metal3) / ($mid_1 - $m3_0)) + 1.0 / ($sheet(metal2) / ($bar1 - $bar0))}]
set gap [expr {$t_west - $b_east}]
set mid_ohm [expr {2 * $fingers / 3.0 / $along + $sheet(metal3) * $gap / ($m3_1 - $m3_0)}]
entry "cell middle node, bottom device to cascode" metal3 [format %.2f [expr {$mid_1 - $m3_0}]] \
    [format %.1f [expr {$xt - $xb}]] - [format %.3f $mid_ohm] [format %.2f $cell_ma] \
    [format %.2f [expr {$cell_ma / ($mid_1 - $m3_0)}]] "" \
    "with the metal2 bars, a third of each device, full height across the gap"
route "cell drain bar" metal3 [expr {$m3_1 - $m3_0}] [expr {$fingers / 3.0 + $cell_east - $xt - $stripe_end}] $cell_ma "a third of the device, then the exit"
route "drain route to the pad" metal3 [expr {2 * ($m3_1 - $m3_0)}] [expr {$east0 - 0.4 - $cell_x1}] $cell_ma "metal3 and metal4 together"
route "drain route at the VCAS column" metal3 [expr {$m3_1 - $m3_0}] [expr {$vcas1 - $vcas0 + 0.8}] $cell_ma "metal3 alone"
cutrow "drain route via3" via3 $d_via3 $cell_ma
cutrow "drain drop via2" via2 $d_via2 $cell_ma
cutrow "drain drop via1" via1 $d_via1 $cell_ma
route "drain under the east spine" metal1 [expr {2 * ($m3_1 - $m3_0)}] [expr {$width - $d_drop}] $cell_ma "metal1 and metal2 together"
route "drain pad CD strap" metal4 [expr {2 * $cd_hw - 1.6}] [expr {$cap_y + $m3_1}] 0 "" "CD pad"
set south [expr {$yc(4) - $m3_1}]
set north [expr {$height - $yc(1)}]
route "VSS spine, south pins to row 4" metal3 [expr {2 * $spine}] $south [expr {4 * $cell_ma}] "metal3 and metal4 together"
route "VSS spine between rows" metal3 [expr {2 * $spine}] $row_pitch [expr {4 * $cell_ma}] "metal3 and metal4 together"
route "VSS spine, row 1 to the north pins" metal3 [expr {2 * $spine}] $north [expr {4 * $cell_ma}] "metal3 and metal4 together"
cutrow "VSS spine via3" via3 $spine_via3 [expr {4 * $cell_ma}]
route "VSS rail over a cell" metal3 4.0 [expr {$width - 2 * $spine}] 0 "metal2 and metal3 together, joins the spines"
cutrow "VSS rail via2" via2 $rail_via2 0
cutrow "cell taps to the rail" via1 $rail_via1 0

# Add the termination and decap joints
# The GT and DT routes feed four resistors along their length, so each segment is weighted by
# the square of the share of the current that passes it.
set share [expr {1.0 + 0.5625 + 0.25 + 0.0625}]
route "GT route to RG" metal1 6.0 [expr {$x_rg0 + ($share - 1.0) * (2 * $rg_hw + 1.5)}] 0 \
    "metal1 and metal2 together, weighted" "RG to GT"
cutrow "RG heads at GT" via1 [expr {4 * $rg_via1}] 0 "four heads" "RG to GT"
cutrow "RG heads at VGB" via1 [expr {4 * $rg_via1}] 0 "four heads" "RG to VGB decap"
cutrow "RG to the VGB bus via2" via2 $rg_via2 0 "" "RG to VGB decap"
cutrow "RG to the VGB bus via3" via3 $rg_via3 0 "" "RG to VGB decap"
route "VGB bus to the far decap" metal3 10.0 [expr {$strap_x(b) - $x_rg1}] 0 "metal3 and metal4 together" "RG to VGB decap"
route "VGB decap straps" metal4 [expr {2 * $strap}] [expr {$yc(4) + $cap_y - $vgb_bus}] 0 "" "RG to VGB decap"
route "DT route from RD" metal1 3.6 [expr {$width - $x_rd1 + ($share - 1.0) * (2 * $rd_hw + 1.5)}] 0 \
    "metal1 and metal2 together, weighted" "RD to DT"
cutrow "RD heads at DT" via1 [expr {4 * $rd_via1}] 0 "four heads" "RD to DT"
cutrow "RD heads at the DC block" via1 [expr {4 * $rd_via1}] 0 "four heads" "RD to DC block"
cutrow "RD to the DC block bus via2" via2 $rd_via2 0 "" "RD to DC block"
cutrow "RD to the DC block bus via3" via3 $rd_via3 0 "" "RD to DC block"
route "DC block bus to the far column" metal3 10.0 [expr {$x_rd1 - $slot_a}] 0 "metal3 and metal4 together" "RD to DC block"
route "DC block straps between rows" metal4 [expr {2 * $strap}] [expr {$row_pitch - 2 * $big_hh + 2.0}] 0 "" "RD to DC block"
cutrow "VCAS column joint via2" via2 $rc_via2 0 "" "VCAS to damping resistors"
cutrow "VCAS column joint via3" via3 $rc_via3 0 "" "VCAS to damping resistors"
cutrow "VCAS damping resistor heads" via1 $rc_via1 0 "" "VCAS to damping resistors"
cutrow "VCAS decap joint via2" via2 $vc_via2 0 "" "damping resistors to VCAS decap"
cutrow "VCAS decap joint via3" via3 $vc_via3 0 "" "damping resistors to VCAS decap"

# Print the table and check it against the budgets
puts "resistance table"
puts "| Route | Layer | Width (um) | Length (um) | Cuts | Resistance (ohm) | Current (mA) | Density (mA/um, mA a cut) | Limit | Note |"
puts "|---|---|---|---|---|---|---|---|---|---|"
set worst 0.0
set joints {}
foreach row $table {
    lassign $row name layer width length count ohm ma density bound joint note
    puts "| $name | $layer | $width | $length | $count | $ohm | $ma | $density | $bound | $note |"
    if {$bound ne "-" && $ma > 0} {
        set ratio [expr {$density / $bound}]
        if {$ratio > $worst} {
            set worst $ratio
            set worst_row $name
        }
    }
    if {$joint ne ""} {
        if {![dict exists $joints $joint]} {
            dict set joints $joint 0.0
        }
        dict set joints $joint [expr {[dict get $joints $joint] + $ohm}]
    }
}
set verdict [expr {$cell_gate <= 3.0 ? "met" : "MISSED"}]
puts [format "budget gate: %.2f ohm a cell, at most 3 ohm, %s" $cell_gate $verdict]
set verdict [expr {$worst <= 1.0 ? "met" : "MISSED"}]
puts [format "budget current: highest density %.0f %% of its limit (%s), at most 100 %%, %s" \
    [expr {100 * $worst}] $worst_row $verdict]
dict for {joint ohm} $joints {
    set verdict [expr {$ohm <= 1.0 ? "met" : "MISSED"}]
    puts [format "budget joint: %s %.2f ohm, at most 1 ohm, %s" $joint $ohm $verdict]
}
puts [format "cell gate estimate %.2f ohm" $cell_gate]
puts [format "cell source to the west spine %.3f ohm" $rsource]

# Report areas and write the layout
set total 0
foreach {prefix name count} [list XCG cg 4 XCD cd 4 XCB cb 2 XCT ct 5 XCC cc 4] {
    set area [expr {$cap($name,w) * $cap($name,l)}]
    for {set n 1} {$n <= $count} {incr n} {
        puts [format "MIM %-5s %6.2f x %6.2f um  %8.1f um2" $prefix$n $cap($name,w) $cap($name,l) $area]
        set total [expr {$total + $area}]
    }
}
puts [format "MIM total %.0f um2" $total]
select top cell
lassign [box values] x0 y0 x1 y1
puts [format "core %.2f x %.2f um  %.0f um2  row pitch %.2f um" [expr {$x1 - $x0}] [expr {$y1 - $y0}] \
    [expr {($x1 - $x0) * ($y1 - $y0)}] $row_pitch]
file mkdir $out
cd $out
set handle [open da_core_floorplan.txt w]
puts $handle "# da_core floorplan, written by layout/da_core.tcl"
foreach entry $blocks {
    lassign $entry name bx0 by0 bx1 by1
    puts $handle [format "block {%s} %.2f %.2f %.2f %.2f" $name $bx0 $by0 $bx1 $by1]
}
close $handle
save da_core
gds write da_core
puts "da_core: wrote $out/da_core.gds"
quit -noprompt
