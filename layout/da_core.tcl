# da_core layout

# Gain cells
set cell_w 160
set cell_nf 16
set cell_l 0.15

# Line padding
set cg_w 5.84
set cg_l 5.84
set cd_w 13.46
set cd_l 13.46

# Gate termination and VGB decap
set res_w 5.73
set rg_l 3.15
set rg_count 4
set cb_w 62.1
set cb_l 62.1
set cb_count 2

# Drain termination and DC block
set rd_l 3.2
set rd_count 4
set ct_w 61.8
set ct_l 61.8
set ct_count 5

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

# Floorplan
set edge 1.0
set channel 6.0
set gap 6.0
set column_rows 4
set out build/layout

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

# Paint a contact with its two metals around it
proc contact {type x y w h {m 0.06}} {
    set layers [dict get {mcon {locali metal1} via1 {metal1 metal2}
        via2 {metal2 metal3} via3 {metal3 metal4}} $type]
    foreach layer $layers {
        rect $layer [expr {$x - $w/2 - $m}] [expr {$y - $h/2 - $m}] \
            [expr {$x + $w/2 + $m}] [expr {$y + $h/2 + $m}]
    }
    rect $type [expr {$x - $w/2}] [expr {$y - $h/2}] [expr {$x + $w/2}] [expr {$y + $h/2}]
}

# Drop from metal4 to metal2 through a metal3 island
proc stack {x y} {
    rect metal3 [expr {$x - 1.0}] [expr {$y - 0.45}] [expr {$x + 1.0}] [expr {$y + 0.45}]
    contact via3 [expr {$x + 0.5}] $y 0.6 0.6
    contact via2 [expr {$x - 0.5}] $y 0.6 0.6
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

# Finger pitch and gate contact offset of the kit's MOS generator
proc finger_pitch {l} {
    set half [expr {ceil((max($l, 0.185) / 2.0 + 0.29) * 200.0 - 1e-6) / 200.0}]
    return [expr {2 * $half - 0.29}]
}

# Strap every other finger of a device to a metal2 bar
proc straps {x nf dx parity y0 y1} {
    for {set j 0} {$j <= $nf} {incr j} {
        if {$parity == 2 || $j % 2 == $parity} {
            rect via1 [expr {$x + ($j - $nf/2.0) * $dx - 0.13}] $y0 \
                [expr {$x + ($j - $nf/2.0) * $dx + 0.13}] $y1
        }
    }
}

# Tie a guard ring to metal1 at the top edge and bring it to metal2 above
proc ring_tie {x hh half} {
    rect metal1 [expr {$x - $half - 0.06}] [expr {$hh - 0.41}] [expr {$x + $half + 0.06}] [expr {$hh + 0.55}]
    rect mcon [expr {$x - $half}] [expr {$hh - 0.35}] [expr {$x + $half}] [expr {$hh - 0.18}]
    rect via1 [expr {$x - $half}] [expr {$hh + 0.12}] [expr {$x + $half}] [expr {$hh + 0.45}]
}

# Draw the devices
puts "da_core: generating devices"
set finger [expr {double($cell_w) / $cell_nf}]
lassign [generate da_core_fet sky130_fd_pr__nfet_01v8 \
    [list w $finger l $cell_l nf $cell_nf]] fet_hw fet_hh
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

# Build the gain cell and its dummy
# The dummy has every strip strapped to both bars, so all its terminals join VSS.
proc build_cell {name dummy} {
    global fet_hw fet_hh finger cell_nf cell_l cell
    cellname create $name
    load $name
    set dx [finger_pitch $cell_l]
    set xt [expr {2 * $fet_hw + 1.0}]
    set hf [expr {$finger / 2.0}]
    set gy [expr {$hf + 0.275}]
    set first [expr {-$cell_nf / 2.0 * $dx}]
    set last [expr {$cell_nf / 2.0 * $dx}]
    set xg [expr {-$fet_hw - 0.5}]
    set xv [expr {$xg - 0.9}]
    set xc [expr {$xt + $fet_hw + 0.5}]
    set xd [expr {$xc + 0.9}]
    set bottom [expr {-$fet_hh - 1.3}]
    place da_core_fet 0 0
    place da_core_fet $xt 0

    # Strap sources, drains and the middle node
    set low0 [expr {-$hf + 0.3}]
    set low1 -0.4
    set up0 0.4
    set up1 [expr {$hf - 0.3}]
    if {$dummy} {
        set pattern {2 2 2 2}
    } else {
        set pattern {0 1 0 1}
    }
    lassign $pattern xb_low xb_up xt_up xt_low
    rect metal2 [expr {$xv - 0.3}] [expr {$low0 - 0.1}] [expr {$last + 0.2}] [expr {$low1 + 0.1}]
    rect metal2 [expr {$first - 0.2}] [expr {$up0 - 0.1}] [expr {$xt + $last + 0.2}] [expr {$up1 + 0.1}]
    rect metal2 [expr {$xt + $first - 0.2}] [expr {$low0 - 0.1}] [expr {$xd + 0.3}] [expr {$low1 + 0.1}]
    straps 0 $cell_nf $dx $xb_low $low0 $low1
    straps 0 $cell_nf $dx $xb_up $up0 $up1
    straps $xt $cell_nf $dx $xt_up $up0 $up1
    straps $xt $cell_nf $dx $xt_low $low0 $low1

    # Join the gate contacts on both sides of each device
    foreach {x0 x1} [list [expr {$xg - 0.15}] $last [expr {$xt + $first}] [expr {$xc + 0.15}]] {
        rect metal1 $x0 [expr {$gy - 0.115}] $x1 [expr {$gy + 0.115}]
        rect metal1 $x0 [expr {-$gy - 0.115}] $x1 [expr {-$gy + 0.115}]
    }
    rect metal1 [expr {$xg - 0.15}] [expr {$bottom}] [expr {$xg + 0.15}] [expr {$gy + 0.115}]
    rect metal1 [expr {$xc - 0.15}] [expr {-$gy - 0.115}] [expr {$xc + 0.15}] [expr {$fet_hh + 1.45}]

    # Tie both guard rings to VSS
    ring_tie 0 $fet_hh 0.9
    ring_tie $xt $fet_hh 0.9
    rect metal2 [expr {$xv - 0.3}] [expr {$fet_hh + 0.05}] [expr {$xt + 1.0}] [expr {$fet_hh + 0.52}]
    rect metal2 [expr {$xv - 0.3}] [expr {$low0 - 0.1}] [expr {$xv + 0.3}] [expr {$fet_hh + 0.52}]

    # Bring out the gate, drain and VCAS stubs
    contact via1 $xg [expr {$bottom + 0.3}] 0.26 0.32 0.03
    contact via1 $xc [expr {$fet_hh + 1.15}] 0.26 0.32 0.03
    rect metal2 [expr {$xc - 0.2}] [expr {$fet_hh + 0.9}] [expr {$xd + 0.6}] [expr {$fet_hh + 1.4}]
    rect metal2 [expr {$xd - 0.3}] $bottom [expr {$xd + 0.3}] [expr {$low1 + 0.1}]
    if {$dummy} {
        rect metal2 [expr {$xv - 0.3}] $bottom [expr {$xg + 0.2}] [expr {$bottom + 0.6}]
        rect metal2 [expr {$xv - 0.3}] $bottom [expr {$xv + 0.3}] [expr {$low0}]
        rect metal2 [expr {$xd - 0.3}] $bottom [expr {$xd + 0.3}] [expr {$fet_hh + 1.4}]
    }
    set cell(g) $xg
    set cell(d) $xd
    set cell(vss) $xv
    set cell(vcas) [expr {$fet_hh + 1.15}]
    set cell(bottom) $bottom
    set cell(top) [expr {$fet_hh + 1.4}]
    set cell(west) [expr {$xv - 0.3}]
    set cell(east) [expr {$xd + 0.6}]
}
build_cell da_core_cell 0
build_cell da_core_dummy 1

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

# Draw the top cell
cellname create da_core
load da_core
units microns
puts "da_core: placing"

# Set the columns from west to east
lassign $cap(cg) cg_hw cg_hh
lassign $cap(cb) cb_hw cb_hh
lassign $cap(cc) cc_hw cc_hh
lassign $cap(ct) ct_hw ct_hh
lassign $cap(cd) cd_hw cd_hh
lassign $res(rg) rg_hw rg_hh
lassign $res(rc) rc_hw rc_hh
lassign $res(rd) rd_hw rd_hh
set cb_columns [expr {($cb_count + $column_rows - 1) / $column_rows}]
set ct_columns [expr {($ct_count + $column_rows - 1) / $column_rows}]
set cell_width [expr {$cell(east) - $cell(west)}]
set cell_height [expr {$cell(top) - $cell(bottom)}]
set rc_width [expr {$rc_count * (2 * $rc_hw + 1.5)}]
set cc_width [expr {max(2 * $cc_hw, $cell_width + 2.0, $rc_width + 2.0)}]
set x [expr {$edge + 2.0}]
set cg_x [expr {$x + $cg_hw}]
set x [expr {$x + 2 * $cg_hw}]
set spines {}
for {set k 0} {$k < $cb_columns} {incr k} {
    lappend spines [expr {$x + $gap / 2}]
    set cb_x($k) [expr {$x + $gap + $cb_hw}]
    set x [expr {$x + $gap + 2 * $cb_hw}]
}
lappend spines [expr {$x + $gap / 2}]
set cc_x [expr {$x + $gap + $cc_width / 2}]
set cc_east [expr {$cc_x + $cc_width / 2}]
set x [expr {$cc_east + $gap + 2.0}]
set vc_x [expr {$cc_east + 2.2}]
set vcas_x [expr {$cc_east + 4.6}]
for {set k 0} {$k < $ct_columns} {incr k} {
    set ct_x($k) [expr {$x + $ct_hw}]
    set x [expr {$x + 2 * $ct_hw}]
    lappend spines [expr {$x + $gap / 2}]
    set x [expr {$x + $gap}]
}
set cd_x [expr {$x + $cd_hw}]
set width [expr {$x + 2 * $cd_hw + 2.0 + $edge}]

# Set the rows from south to north
set pd_hh 0
foreach name {pg ne nr pc pe} {
    set pd_hh [expr {max($pd_hh, [lindex $pd($name) 1])}]
}
set track_low [expr {$edge + 0.8}]
set pd_y [expr {$edge + 3.0 + $pd_hh}]
set track_up [expr {$pd_y + $pd_hh + 1.2}]
set tracks {vlow vgb pdb vcas pd}
set vcas_feed [expr {$track_up + [llength $tracks] + 0.8}]
set base_top [expr {max($vcas_feed + 3.5, $edge + $cell_height + 4.5)}]
set rail [expr {$base_top - 1.0}]
set row_h [expr {2 * max($cg_hh, $cb_hh, $cc_hh, $ct_hh, $cd_hh)}]
set pitch [expr {$row_h + $channel}]
for {set i 1} {$i <= 4} {incr i} {
    set row($i) [expr {$base_top + $channel + (4 - $i) * $pitch}]
    set track($i) [expr {$row($i) - 2.0}]
}
set top_band [expr {$row(1) + $row_h + $channel}]
set band_h [expr {max($cell_height, 2 * $rd_hh + 3.0) + 3.0}]
set height [expr {$top_band + $band_h + $edge}]

# Place the gain cells with their padding and VCAS decaps
# Each cell sits under its VCAS decap, so its own wiring stays on metal1 and metal2.
set cell_x [expr {$cc_x - $cc_width / 2 + 1.0 - $cell(west)}]
for {set i 1} {$i <= 4} {incr i} {
    set y [expr {$row($i) + 0.5 - $cell(bottom)}]
    set cell_y($i) $y
    place da_core_cell $cell_x $y
    place da_core_cg $cg_x [expr {$row($i) + $cg_hh}]
    place da_core_cc $cc_x [expr {$row($i) + $cc_hh}] 180
    place da_core_cd $cd_x [expr {$row($i) + $cd_hh}] 180
}
set dummy_top [expr {$top_band + 1.0 - $cell(bottom)}]
set dummy_base [expr {$edge + 1.0 - $cell(bottom)}]
place da_core_dummy $cell_x $dummy_top
place da_core_dummy $cell_x $dummy_base

# Place the VGB decaps from the bottom row up, and the DC block from the top row down
for {set n 0} {$n < $cb_count} {incr n} {
    set k [expr {$n / $column_rows}]
    set i [expr {4 - $n % $column_rows}]
    place da_core_cb $cb_x($k) [expr {$row($i) + $cb_hh}]
    lappend cb_caps [list $k $i]
}
for {set n 0} {$n < $ct_count} {incr n} {
    set k [expr {$n / $column_rows}]
    set i [expr {1 + $n % $column_rows}]
    place da_core_ct $ct_x($k) [expr {$row($i) + $ct_hh}]
    lappend ct_caps [list $k $i]
}

# Tie every bottom plate to the nearest VSS spine
# The via2 sits in the plate's contact end, clear of the MIM layer.
proc plate_tie {x y hw w orient spines} {
    set ext [expr {2 * $hw - $w - 0.2}]
    if {$orient == 0} {
        set edge_x [expr {$x + $hw - $ext}]
        set vx [expr {$edge_x + 0.55}]
    } else {
        set edge_x [expr {$x - $hw + $ext}]
        set vx [expr {$edge_x - 0.55}]
    }
    set best {}
    foreach s $spines {
        if {$best eq "" || abs($s - $vx) < abs($best - $vx)} {
            set best $s
        }
    }
    rect metal2 $vx [expr {$y - 1.1}] $best [expr {$y + 1.1}]
    rect via2 [expr {$vx - 0.2}] [expr {$y - 1.0}] [expr {$vx + 0.2}] [expr {$y + 1.0}]
    contact via1 $best $y 0.5 1.6
}
for {set i 1} {$i <= 4} {incr i} {
    plate_tie $cg_x [expr {$row($i) + $cg_hh}] $cg_hw $cg_w 0 $spines
    plate_tie $cc_x [expr {$row($i) + $cc_hh}] $cc_hw $cc_w 180 $spines
    plate_tie $cd_x [expr {$row($i) + $cd_hh}] $cd_hw $cd_w 180 $spines
}
foreach c $cb_caps {
    lassign $c k i
    plate_tie $cb_x($k) [expr {$row($i) + $cb_hh}] $cb_hw $cb_w 0 $spines
}
foreach c $ct_caps {
    lassign $c k i
    plate_tie $ct_x($k) [expr {$row($i) + $ct_hh}] $ct_hw $ct_w 0 $spines
}

# Draw the VSS spines and the rail that joins them
# Only the spine beside the cells runs on into the top band, where it feeds the dummy.
foreach s $spines {
    set top [expr {$s == [lindex $spines $cb_columns] ? $height - $edge - 0.5 : $top_band - 1.0}]
    rect metal1 [expr {$s - 0.75}] [expr {$rail - 0.6}] [expr {$s + 0.75}] $top
}
rect metal1 0 [expr {$rail - 0.6}] $width [expr {$rail + 0.6}]

# Return the centre of a capacitor's top plate
proc plate_centre {x hw w orient} {
    set ext [expr {2 * $hw - $w - 0.2}]
    if {$orient == 0} {
        return [expr {$x - $hw + 0.2 + $w / 2}]
    }
    return [expr {$x + $hw - 0.2 - $w / 2}]
}

# Route the gate and drain taps along the channel under each row
for {set i 1} {$i <= 4} {incr i} {
    set t $track($i)
    set gx [expr {$cell_x + $cell(g)}]
    set dxx [expr {$cell_x + $cell(d)}]
    set cy [expr {$cell_y($i) + $cell(bottom)}]
    rect metal2 0 [expr {$t - 0.5}] [expr {$gx + 0.3}] [expr {$t + 0.5}]
    rect metal2 [expr {$gx - 0.3}] [expr {$t - 0.5}] [expr {$gx + 0.3}] [expr {$cy + 0.6}]
    rect metal2 [expr {$dxx - 0.3}] [expr {$t - 0.5}] $width [expr {$t + 0.5}]
    rect metal2 [expr {$dxx - 0.3}] [expr {$t - 0.5}] [expr {$dxx + 0.3}] [expr {$cy + 0.6}]
    foreach {name x orient} [list cg $cg_x 0 cd $cd_x 180] {
        set px [plate_centre $x [lindex $cap($name) 0] $cap($name,w) $orient]
        rect metal4 [expr {$px - 1.0}] [expr {$t - 0.5}] [expr {$px + 1.0}] [expr {$row($i) + 1.0}]
        stack $px $t
    }
    label_pin G$i metal2 0 [expr {$t - 0.5}] 0.5 [expr {$t + 0.5}]
    label_pin D$i metal2 [expr {$width - 0.5}] [expr {$t - 0.5}] $width [expr {$t + 0.5}]
}

# Tie the cells and dummies to the VSS spine west of them
set vss_spine [lindex $spines $cb_columns]
foreach y [concat [array get cell_y] $dummy_top] {
    if {$y < 5} continue
    rect metal2 $vss_spine [expr {$y - 0.4}] [expr {$cell_x + $cell(vss)}] [expr {$y + 0.4}]
    contact via1 $vss_spine $y 0.5 0.5
}
set x [expr {$cell_x + $cell(vss)}]
rect metal2 [expr {$x - 0.3}] $dummy_base [expr {$x + 0.3}] [expr {$rail + 0.4}]
contact via1 $x $rail 0.5 0.6

# Feed VCAS to each cascode gate and through the damping resistors to the decap
set cc_plate [expr {$cc_x + $cc_hw - 0.2 - 2.0}]
set rc_east [expr {$cc_east - 1.0}]
set rc_west [expr {$rc_east - $rc_count * (2 * $rc_hw + 1.5) + 1.5}]
for {set i 1} {$i <= 4} {incr i} {
    set yv [expr {$cell_y($i) + $cell(vcas)}]
    set yr [expr {$cell_y($i) + $cell(top) + 1.0 + $rc_hh}]
    set ys [expr {$yr - $rc_hh + 1.0}]
    set yn [expr {$yr + $rc_hh - 1.0}]
    rect metal2 [expr {min($cell_x + $cell(east) - 0.2, $rc_west)}] [expr {$yv - 0.25}] [expr {$vcas_x + 1.0}] [expr {$yv + 0.25}]
    stack $vcas_x $yv
    for {set k 0} {$k < $rc_count} {incr k} {
        set x [expr {$rc_east - $rc_hw - $k * (2 * $rc_hw + 1.5)}]
        place da_core_rc $x $yr
        rect via1 [expr {$x - 2.0}] [expr {$ys - 0.3}] [expr {$x + 2.0}] [expr {$ys + 0.3}]
        rect via1 [expr {$x - 2.0}] [expr {$yn - 0.3}] [expr {$x + 2.0}] [expr {$yn + 0.3}]
        rect metal2 [expr {$x - 0.5}] $yv [expr {$x + 0.5}] [expr {$ys + 0.36}]
    }
    rect metal2 [expr {$rc_west}] [expr {$yn - 0.36}] [expr {$vc_x + 0.5}] [expr {$yn + 0.36}]
    stack $vc_x $yn
    rect metal4 $cc_plate [expr {$yn - 1.0}] [expr {$vc_x + 0.9}] [expr {$yn + 1.0}]
}
set vcas_top [expr {$cell_y(1) + $cell(vcas) + 1.0}]

# Join the VGB decaps by column and along the channel under the bottom row
set vgb_strap [expr {$row(4) - 4.0}]
set vgb_west 1e9
set vgb_east -1e9
foreach c $cb_caps {
    lassign $c k i
    set px [plate_centre $cb_x($k) $cb_hw $cb_w 0]
    if {$i == 4} {
        rect metal4 [expr {$px - 1.0}] [expr {$vgb_strap - 0.6}] [expr {$px + 1.0}] [expr {$row(4) + 1.0}]
        set vgb_west [expr {min($vgb_west, $px)}]
        set vgb_east [expr {max($vgb_east, $px)}]
    } else {
        rect metal4 [expr {$px - 5.0}] [expr {$row([expr {$i + 1}]) + $cb_l - 1.0}] [expr {$px + 5.0}] [expr {$row($i) + 1.0}]
    }
}

# Join the DC block decaps by column and along the channel over the top row
set dtb_strap [expr {$top_band - 3.0}]
set dtb_west 1e9
set dtb_east -1e9
foreach c $ct_caps {
    lassign $c k i
    set px [plate_centre $ct_x($k) $ct_hw $ct_w 0]
    if {$i == 1} {
        rect metal4 [expr {$px - 1.0}] [expr {$row(1) + $ct_l - 1.0}] [expr {$px + 1.0}] [expr {$dtb_strap + 0.6}]
        set dtb_west [expr {min($dtb_west, $px)}]
        set dtb_east [expr {max($dtb_east, $px)}]
    } else {
        rect metal4 [expr {$px - 5.0}] [expr {$row($i) + $ct_l - 1.0}] [expr {$px + 5.0}] [expr {$row([expr {$i - 1}]) + 1.0}]
    }
}

# Terminate the drain line in the top band
set yr [expr {$top_band + 1.5 + $rd_hh}]
set ys [expr {$yr - $rd_hh + 1.0}]
set yn [expr {$yr + $rd_hh - 1.0}]
set x_east [expr {$width - $edge - 3.0 - $rd_hw}]
for {set k 0} {$k < $rd_count} {incr k} {
    set x [expr {$x_east - $k * (2 * $rd_hw + 1.5)}]
    place da_core_rd $x $yr
    rect via1 [expr {$x - 2.0}] [expr {$ys - 0.3}] [expr {$x + 2.0}] [expr {$ys + 0.3}]
    rect via1 [expr {$x - 2.0}] [expr {$yn - 0.3}] [expr {$x + 2.0}] [expr {$yn + 0.3}]
}
set x_rds [expr {$x - $rd_hw - 2.0}]
rect metal2 [expr {$x_rds - 0.5}] [expr {$ys - 0.4}] [expr {$x_east + 2.0}] [expr {$ys + 0.4}]
stack $x_rds $ys
rect metal4 [expr {$x_rds}] [expr {$dtb_strap - 0.6}] [expr {$x_rds + 1.0}] [expr {$ys + 0.5}]
rect metal4 [expr {min($dtb_west, $x_rds) - 1.0}] [expr {$dtb_strap - 0.6}] [expr {max($dtb_east, $x_rds) + 1.0}] [expr {$dtb_strap + 0.6}]
rect metal2 [expr {$x - 2.0}] [expr {$yn - 0.4}] $width [expr {$yn + 0.4}]
label_pin DT metal2 [expr {$width - 0.5}] [expr {$yn - 0.4}] $width [expr {$yn + 0.4}]

# Terminate the gate line in the base band
set yr [expr {$edge + 2.5 + $rg_hh}]
set ys [expr {$yr - $rg_hh + 1.0}]
set yn [expr {$yr + $rg_hh - 1.0}]
for {set k 0} {$k < $rg_count} {incr k} {
    set x [expr {$edge + 2.0 + $rg_hw + $k * (2 * $rg_hw + 1.5)}]
    place da_core_rg $x $yr
    rect via1 [expr {$x - 2.0}] [expr {$ys - 0.3}] [expr {$x + 2.0}] [expr {$ys + 0.3}]
    rect via1 [expr {$x - 2.0}] [expr {$yn - 0.3}] [expr {$x + 2.0}] [expr {$yn + 0.3}]
}
set x_rgs [expr {$x + $rg_hw + 2.0}]
rect metal2 0 [expr {$ys - 0.4}] [expr {$x + 2.0}] [expr {$ys + 0.4}]
label_pin GT metal2 0 [expr {$ys - 0.4}] 0.5 [expr {$ys + 0.4}]
rect metal2 [expr {$edge + 2.0}] [expr {$yn - 0.4}] [expr {$x_rgs + 0.3}] [expr {$yn + 0.4}]
rect metal2 [expr {$x_rgs - 0.8}] [expr {$yn - 0.4}] [expr {$x_rgs - 0.2}] [expr {$vgb_strap}]
stack [expr {$x_rgs - 0.0}] $vgb_strap

# Draw the power-down detector and its tracks
set x_pd0 [expr {$x_rgs + 3.0}]
set x [expr {$x_pd0 + 2.0}]
foreach k {0 1 2 3 4} name $tracks {
    set ty($name) [expr {$track_up + $k}]
}
set ty(vss) $track_low
set ty(pd2) [expr {$track_low + 1.0}]
set vias {}
foreach {name gate drain source} {pg pd vgb vss ne vgb vlow vss nr pdb vlow vss pc vlow vcas vss pe vgb vlow pd2} {
    lassign $pd($name) hw hh
    set x [expr {$x + $hw + 1.0}]
    lassign [pd_device $name $x $pd_y [list $ty($gate) $ty($drain)] $ty($source)] xg xd xs
    lappend vias $xg $ty($gate) $xd $ty($drain) $xs $ty($source)
    set x [expr {$x + $hw + 1.0}]
}
set x_pins [expr {$x + 1.0}]
foreach k {0 1 2 3} name {vgb pdb vcas pd} pin {VGB PDB VCAS PD} {
    set px [expr {$x_pins + 1.5 * $k}]
    set top [expr {$name eq "vcas" ? $vcas_feed : $ty($name)}]
    rect metal2 [expr {$px - 0.3}] 0 [expr {$px + 0.3}] [expr {$top + 0.3}]
    lappend vias $px $ty($name)
    label_pin $pin metal2 [expr {$px - 0.3}] 0 [expr {$px + 0.3}] 0.5
}
lappend vias [expr {$x_pins + 4.5}] $ty(pd2)
set x_end [expr {$x_pins + 5.0}]
foreach name [concat $tracks vss pd2] {
    rect metal1 [expr {$x_pd0 - 1.5}] [expr {$ty($name) - 0.25}] $x_end [expr {$ty($name) + 0.25}]
}
foreach {px py} $vias {
    contact via1 $px $py 0.26 0.26 0.06
}

# Feed the detector from VGB, VCAS and VSS
set px [expr {$x_pd0 + 0.5}]
rect metal2 [expr {$px - 0.3}] [expr {$ty(vgb)}] [expr {$px + 0.3}] [expr {$vgb_strap}]
contact via1 $px $ty(vgb) 0.26 0.26 0.06
stack [expr {$px + 0.5}] $vgb_strap
rect metal4 [expr {min($vgb_west, $x_rgs) - 1.0}] [expr {$vgb_strap - 0.6}] [expr {max($vgb_east, $px + 1.0) + 1.0}] [expr {$vgb_strap + 0.6}]
set px [expr {$x_pd0 - 1.0}]
rect metal2 [expr {$px - 0.3}] [expr {$ty(vss)}] [expr {$px + 0.3}] $rail
contact via1 $px $ty(vss) 0.26 0.26 0.06
contact via1 $px $rail 0.26 0.5 0.06
set px [expr {$x_pins + 3.0}]
rect metal4 [expr {$vcas_x - 0.6}] [expr {$vcas_feed - 0.5}] [expr {$vcas_x + 0.6}] $vcas_top
contact via3 $vcas_x $vcas_feed 0.6 0.6
rect metal3 [expr {$px - 0.5}] [expr {$vcas_feed - 0.45}] [expr {$vcas_x + 0.5}] [expr {$vcas_feed + 0.45}]
contact via2 $px $vcas_feed 0.6 0.6
label_pin VSS metal1 [expr {$width - 0.5}] [expr {$rail - 0.6}] $width [expr {$rail + 0.6}]

# Mark the ports in the order of the schematic
set index 1
foreach name {G1 G2 G3 G4 D1 D2 D3 D4 GT DT VGB VCAS PD PDB VSS} {
    box values {*}$pins($name)
    port make $index
    incr index
}

# Report areas and write the layout
set total 0
foreach {prefix name count} [list XCG cg 4 XCD cd 4 XCB cb $cb_count XCT ct $ct_count XCC cc 4] {
    set area [expr {$cap($name,w) * $cap($name,l)}]
    for {set n 1} {$n <= $count} {incr n} {
        puts [format "MIM %-5s %6.2f x %6.2f um  %8.1f um2" $prefix$n $cap($name,w) $cap($name,l) $area]
        set total [expr {$total + $area}]
    }
}
puts [format "MIM total %.0f um2" $total]
select top cell
lassign [box values] x0 y0 x1 y1
set width [expr {$x1 - $x0}]
set height [expr {$y1 - $y0}]
puts [format "core %.2f x %.2f um  %.0f um2  line pitch %.2f um" $width $height [expr {$width * $height}] $pitch]
file mkdir $out
cd $out
save da_core
gds write da_core
puts "da_core: wrote $out/da_core.gds"
quit -noprompt
