# da_core layout

# Gain cells
# Fingers of 2 um contacted at both ends keep each cell's poly, necks and contacts near 1.4 ohm,
# and 1.8 ohm at the kit's high-resistance corner.
set cell_w 160
set cell_nf 80
set cell_l 0.15
set dummy_nf 2

# Gate-line replica
# A quarter cell in the cells' fingers, drawn as a row of its own below cell 4
set replica_nf 20

# Line padding
set cg_w 3.77
set cg_l 3.77
set cd_w 12.42
set cd_l 12.42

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

# Replica diode resistor and stack isolating resistor
set bias_res_w 2.85
set bias_res_l 1.2

# Power-down devices and the cascode stack
set pg {w 2 l 2}
set ne {w 8 l 0.5}
set nr {w 1 l 0.15}
set pc {w 1 l 4}
set pe {w 0.42 l 4}
set sa {w 8 l 0.15}
set sb {w 3 l 0.5}

# Currents for the resistance table
# Twice the code-15 current at the hot corner, for the peaks of a compressed tone. The replica
# carries a quarter of a cell and the stack a sixteenth.
set cell_ma 5.4
set replica_ma [expr {$cell_ma / 4}]
set stack_ma [expr {$cell_ma / 16}]
set out build/layout

# Current limits of the kit's tech LEF, at 90 C
array set limit {metal1 2.8 metal2 2.8 metal3 6.8 metal4 6.8 metal5 10.17 mcon 0.36 via1 0.29 via2 0.48
    via3 0.48 via4 2.49}

# Read the sheet and cut resistances of Magic's extract section
# The default style gives the nominal values and its (hrhc) variant the high-resistance
# corner. Values are in milliohms.
proc read_resistance {path} {
    global sheet cut_ohm
    set names {(allpolynonres)/active poly (allli)/locali li (allm1)/metal1 metal1
        (allm2)/metal2 metal2 (allm3)/metal3 metal3 (allm4)/metal4 metal4 (allm5)/metal5 metal5
        pc,xpc licon mcon mcon m2c via1 m3c via2 via3 via3 via4 via4}
    if {[catch {open $path} handle]} {
        puts "Error: cannot read the technology file $path"
        exit 1
    }
    set section ""
    set corners {}
    foreach line [split [read $handle] "\n"] {
        set fields [regexp -all -inline {\S+} $line]
        set key [lindex $fields 0]
        if {[llength $fields] == 1 && [regexp {^[a-z]+$} $key]} {
            set section $key
        } elseif {$section eq "extract" && $key eq "variants"} {
            set corners {}
            if {[string first "()" [lindex $fields 1]] >= 0} {lappend corners nominal}
            if {[string first "(hrhc)" [lindex $fields 1]] >= 0} {lappend corners high}
        } elseif {$section eq "extract" && $key in {resist contact} && [dict exists $names [lindex $fields 1]]} {
            set name [dict get $names [lindex $fields 1]]
            foreach corner $corners {
                set value [expr {[lindex $fields 2] / 1000.0}]
                if {$key eq "resist"} {set sheet($corner,$name) $value} else {set cut_ohm($corner,$name) $value}
            }
        }
    }
    close $handle
    foreach corner {nominal high} {
        foreach name [dict values $names] {
            if {![info exists sheet($corner,$name)] && ![info exists cut_ohm($corner,$name)]} {
                puts "Error: no $corner resistance for $name in the extract section of $path"
                exit 1
            }
        }
    }
}
read_resistance [tech filename]
set corners {nominal high}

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
    lassign [dict get {licon {0.17 0.17 0.0} mcon {0.17 0.19 0.0} via1 {0.15 0.17 0.055}
        via2 {0.2 0.2 0.04} via3 {0.2 0.2 0.06} via4 {0.8 0.8 0.19}} $type] cut space enclosure
    set nx [expr {int(floor(($w - 2 * $enclosure + $space) / ($cut + $space) + 1e-6))}]
    set ny [expr {int(floor(($h - 2 * $enclosure + $space) / ($cut + $space) + 1e-6))}]
    return [expr {max($nx, 0) * max($ny, 0)}]
}

# Paint a via array with both metals around it and return its cut count
proc vias {type x0 y0 x1 y1 {m 0.06}} {
    set layers [dict get {mcon {locali metal1} via1 {metal1 metal2}
        via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5}} $type]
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
# A route is a list of layers and widths that carry its current side by side. Its resistance
# at each corner is its length over their summed conductance, scaled by share where the
# current spreads along it or splits. A via array is a row of its own, in mA a cut. Rows of
# one joint carry the joint's name.
set table {}
proc entry {name layer width length count ohms ma density bound joint note} {
    global table
    lappend table [list $name $layer $width $length $count $ohms $ma $density $bound $joint $note]
    return $ohms
}
proc route {name layers length ma {note ""} {joint ""} {share 1.0}} {
    global sheet corners limit
    set ohms {}
    foreach corner $corners {
        set siemens($corner) 0.0
        foreach {layer width} $layers {
            set siemens($corner) [expr {$siemens($corner) + $width / $sheet($corner,$layer)}]
        }
        lappend ohms [expr {$length * $share / $siemens($corner)}]
    }

    # Report the layer nearest its limit, since the current splits by conductance
    set worst -1.0
    set density [expr {$ma / [tcl::mathop::+ {*}[dict values $layers]]}]
    set bound -
    foreach {layer width} $layers {
        set here [expr {$ma / ($sheet(nominal,$layer) * $siemens(nominal))}]
        if {[info exists limit($layer)] && $here / $limit($layer) > $worst} {
            set worst [expr {$here / $limit($layer)}]
            set density $here
            set bound $limit($layer)
        }
    }
    set width [tcl::mathop::+ {*}[dict values $layers]]
    return [entry $name [join [dict keys $layers] +] [format %.2f $width] [format %.1f $length] - \
        $ohms [format %.2f $ma] [format %.2f $density] $bound $joint $note]
}
proc cutrow {name type count ma {note ""} {joint ""}} {
    global cut_ohm corners limit
    set ohms {}
    foreach corner $corners {
        lappend ohms [expr {$cut_ohm($corner,$type) / $count}]
    }
    set bound [expr {[info exists limit($type)] ? $limit($type) : "-"}]
    return [entry $name $type - - $count $ohms [format %.2f $ma] [format %.3f [expr {$ma / $count}]] \
        $bound $joint $note]
}

# Add rows per corner
proc plus {args} {
    set total {0.0 0.0}
    foreach ohms $args {
        set total [lmap a $total b $ohms {expr {$a + $b}}]
    }
    return $total
}

# Label a port on metal in the top cell
# Every VSS label is kept, because each one is a pin of the one VSS port.
proc label_pin {name layer x0 y0 x1 y1} {
    global pins
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    lappend pins($name) [box values]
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
# Leave the gate contacts of the cells and the replica to their bars, and contact every
# dummy finger at both ends, which the generator only does for longer gates
set bare {min_allc 0 topc 0 botc 0 guard 0}
set both_ends {min_allc 0 guard 0}
foreach {name nf ends} [list fet $cell_nf $bare replica_fet $replica_nf $bare \
        dummy_fet $dummy_nf $both_ends fill_fet $replica_nf $both_ends] {
    set fet($name) [generate da_core_$name sky130_fd_pr__nfet_01v8 [concat [list w $finger l $cell_l nf $nf] $ends]]
}
lassign $fet(dummy_fet) dummy_hw dummy_hh
foreach {name w l} [list cg $cg_w $cg_l cd $cd_w $cd_l cb $cb_w $cb_l ct $ct_w $ct_l cc $cc_w $cc_l] {
    set cap($name) [generate da_core_$name sky130_fd_pr__cap_mim_m3_1 [list w $w l $l]]
    set cap($name,w) $w
    set cap($name,l) $l
}
set res_type sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $res_w]]
foreach {name l} [list rg $rg_l rd $rd_l rc $rc_l] {
    set res($name) [generate da_core_$name $res_type [list w $res_w l $l guard 0]]
}
set bias_type sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $bias_res_w]]
set res(rb) [generate da_core_rb $bias_type [list w $bias_res_w l $bias_res_l guard 0]]
foreach name {pg ne nr pc sa sb} {
    set pd($name) [generate da_core_$name sky130_fd_pr__nfet_01v8 [concat [set $name] nf 1]]
}
set pd(pe) [generate da_core_pe sky130_fd_pr__pfet_01v8 [concat $pe nf 1]]

# Cell geometry
# Both devices keep their fingers in one row, with the poly heads of each end merged into a
# bar. Each bar holds two rows of poly contacts along its whole length under a metal1 strap
# that runs out to the gate bus, so that the fingers reach the bus through about three
# contacts an end. Sources and drains leave on metal2 bars over the fingers and rise to metal3
# through via2 arrays, so no bar carries the cell's current along its length.
set pitch 0.48
set cseg 2.0
# The merged bar starts 0.08 um from the diffusion, so each finger's narrow neck is short.
set head0 1.08
set head1 1.44
set bar_top 1.78
set licon0 1.19
set licon1 1.70
set mcon1 1.72
set strap1 2.6
set strap_via0 1.85
set strap_via1 2.5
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
proc device_bars {x nf} {
    global pitch head0 bar_top licon0 licon1 mcon1 strap1 strap_via0 strap_via1 bar0 bar1
    set first [expr {$x - ($nf - 1) / 2.0 * $pitch}]
    set last [expr {$x + ($nf - 1) / 2.0 * $pitch}]
    set stripe_end [expr {$nf / 2.0 * $pitch}]
    foreach s {1 -1} {
        rect poly [expr {$first - 0.165}] [expr {$s * $head0}] [expr {$last + 0.165}] [expr {$s * $bar_top}]
        rect polycont [expr {$first - 0.085}] [expr {$s * $licon0}] [expr {$last + 0.085}] [expr {$s * $licon1}]
        rect locali [expr {$first - 0.165}] [expr {$s * $licon0}] [expr {$last + 0.165}] [expr {$s * $mcon1}]
        rect mcon [expr {$first - 0.085}] [expr {$s * $licon0}] [expr {$last + 0.085}] [expr {$s * $mcon1}]
        rect metal1 [expr {$first - 0.145}] [expr {$s * 1.16}] [expr {$last + 0.145}] [expr {$s * $strap1}]
        vias via1 [expr {$first - 0.1}] [expr {$s * $strap_via0}] [expr {$last + 0.1}] [expr {$s * $strap_via1}] 0.0
    }
    for {set j 0} {$j <= $nf} {incr j} {
        set xs [expr {$x + ($j - $nf / 2.0) * $pitch}]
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
proc dummy_tie {cell x hw nf} {
    global pitch tap0 head0 head1
    place $cell $x 0
    set reach [expr {($nf - 1) / 2.0 * $pitch}]
    foreach s {1 -1} {
        rect poly [expr {$x - $reach - 0.165}] [expr {$s * $head0}] [expr {$x + $reach + 0.165}] [expr {$s * $head1}]
        rect metal1 [expr {$x - $reach - 0.145}] [expr {$s * 1.16}] [expr {$x + $reach + 0.145}] [expr {$s * 1.39}]
    }
    rect locali [expr {$x - $hw}] [expr {-$tap0 - 0.1}] [expr {$x + $hw}] [expr {$tap0 + 0.1}]
}

# Run the substrate taps along both sides of a row
proc row_taps {x0 x1} {
    global tap0 tap1
    foreach s {1 -1} {
        rect psd [expr {$x0 - 0.25}] [expr {$s * $tap0}] [expr {$x1 + 0.25}] [expr {$s * $tap1}]
        rect psc [expr {$x0 - 0.1}] [expr {$s * ($tap0 + 0.08)}] [expr {$x1 + 0.1}] [expr {$s * ($tap1 - 0.08)}]
        rect locali [expr {$x0 - 0.2}] [expr {$s * $tap0}] [expr {$x1 + 0.2}] [expr {$s * $tap1}]
        vias mcon $x0 [expr {$s * ($tap0 + 0.08)}] $x1 [expr {$s * ($tap1 - 0.08)}] 0.0
        rect metal1 [expr {$x0 - 0.2}] [expr {$s * $tap0}] [expr {$x1 + 0.2}] [expr {$s * $tap1}]
    }
}

# Build a gain cell of nf fingers a device
# The cell's origin is the west end of the bottom device's gate segment, on the centre line.
# The bottom device's sources are on the lower bars, so metal3 carries VSS below the centre
# line under it and the drain below the centre line under the cascode; the middle node
# crosses from one device to the other on the upper metal3. Returns the cell's geometry.
proc build_cell {name fet nf} {
    global pitch cseg dummy_hw dummy_nf bus0 bus1 m3_0 m3_1 mid_1 tap0 tap1
    set stripe_end [expr {$nf / 2.0 * $pitch}]
    set dummy_offset [expr {$stripe_end + 3 * $pitch}]
    set dummy_edge [expr {$dummy_offset + $dummy_hw}]
    set xb [expr {$cseg + 0.3 + $dummy_edge + 0.25}]
    set xt [expr {$xb + 2 * $dummy_edge + 1.5}]
    set east [expr {$xt + $dummy_edge + 0.3 + $cseg}]
    cellname create $name
    load $name
    units microns
    place $fet $xb 0
    place $fet $xt 0
    foreach x [list $xb $xt] {
        dummy_tie da_core_dummy_fet [expr {$x - $dummy_offset}] $dummy_hw $dummy_nf
        dummy_tie da_core_dummy_fet [expr {$x + $dummy_offset}] $dummy_hw $dummy_nf
    }
    lassign [device_bars $xb $nf] b_west b_east b_first b_last
    lassign [device_bars $xt $nf] t_west t_east t_first t_last

    # Join the gate straps of each device with a C of metal2
    foreach s {1 -1} {
        rect metal2 0 [expr {$s * $bus0}] [expr {$b_last + 0.3}] [expr {$s * $bus1}]
        rect metal2 [expr {$t_first - 0.3}] [expr {$s * $bus0}] $east [expr {$s * $bus1}]
    }
    rect metal2 0 -$bus1 $cseg $bus1
    rect metal2 [expr {$east - $cseg}] -$bus1 $east $bus1

    # Lay the metal3 of VSS, the middle node and the drain
    rect metal3 -0.2 -$m3_1 [expr {$b_east + 0.1}] -$m3_0
    rect metal3 [expr {$b_west - 0.1}] $m3_0 [expr {$t_east + 0.1}] $mid_1
    rect metal3 [expr {$b_east + 0.1}] $m3_0 [expr {$t_west - 0.1}] $m3_1
    rect metal3 [expr {$t_west - 0.1}] -$m3_1 [expr {$east + 0.2}] -$m3_0

    # Tie the lower taps to VSS under the bottom device
    row_taps 0 $east
    rect metal3 -0.2 -$tap1 [expr {$b_east + 0.1}] -$m3_1
    vias via1 [expr {$b_west + 0.2}] [expr {-$tap1 + 0.08}] [expr {$b_east - 0.2}] [expr {-$tap0 - 0.08}]
    vias via2 [expr {$b_west + 0.2}] [expr {-$tap1 + 0.08}] [expr {$b_east - 0.2}] [expr {-$tap0 - 0.08}]
    return [dict create east $east xb $xb xt $xt stripe_end $stripe_end b_west $b_west b_east $b_east \
        t_west $t_west t_east $t_east b_first $b_first b_last $b_last t_first $t_first t_last $t_last]
}
set cell [build_cell da_core_cell da_core_fet $cell_nf]
set replica [build_cell da_core_replica da_core_replica_fet $replica_nf]
dict with cell {}
set cell_east $east

# Count the contacts of one gate bar and its strap
set bar_length [expr {$b_last - $b_first + 0.17}]
set bar_licon [cuts licon $bar_length [expr {$licon1 - $licon0}]]
set bar_mcon [cuts mcon $bar_length [expr {$mcon1 - $licon0}]]
set strap_cuts [cuts via1 [expr {$b_last - $b_first + 0.2}] [expr {$strap_via1 - $strap_via0}]]
set stripe_cuts [cuts via1 0.26 0.6]
set bar_via2 [cuts via2 [expr {$b_east - $b_west - 0.2}] [expr {$bar1 - $bar0 - 0.1}]]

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

# Tie a bottom plate to the rail under its row
# A metal3 bridge as wide as the plate closes the gap to the rail, so the plate's metal3
# still surrounds its MIM layer and no other metal3 comes near it.
proc plate_tie {x hw row} {
    global cap_y
    rect metal3 [expr {$x - $hw}] [expr {$row + 5.5}] [expr {$x + $hw}] [expr {$row + $cap_y + 0.1}]
}

puts "da_core: placing"

# Build the dummy beside the replica
# A device of the replica's size, tied to the taps, sits west of it, and the taps run the
# length of the row into the replica's. The dummy is no larger, because every finger of it is
# one more transistor in each simulation of the extracted core.
set fill_east [expr {$cell_east - [dict get $replica east] - 0.4}]
lassign $fet(fill_fet) fill_hw fill_hh
set fill_x [expr {$fill_east - $fill_hw - 0.5}]
cellname create da_core_fill
load da_core_fill
units microns
dummy_tie da_core_fill_fet $fill_x $fill_hw $replica_nf
row_taps 0 $fill_east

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
lassign $res(rb) rb_hw rb_hh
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
set slot(a) $slot_a
set slot(b) $slot_b
set vcas_w 20.0
set vcas0 [expr {$slot_b + $big_hw + $clear}]
set vcas1 [expr {$vcas0 + $vcas_w}]
set rc_x0 [expr {$vcas1 + 1.0 + $rc_hw}]
set rc_x1 [expr {$rc_x0 + 2 * $rc_hw + 1.0}]
set cc_x [expr {$rc_x1 + 2.6 + $clear + $cc_hw}]
set cd_x [expr {$cc_x + $cc_hw + $clear + $cd_hw}]
set east0 [expr {$cd_x + $cd_hw + $clear}]
set width [expr {$east0 + $spine}]
set cell_x1 [expr {$x_cell + $cell_east}]
set x_rep [expr {$cell_x1 - [dict get $replica east]}]
set ig_x0 [expr {$cell_x1 + 0.9}]
set ig_x1 [expr {$ig_x0 + 4.0}]
# The east column's capacitor strap runs west of its centre, so that it crosses the cells and
# not the drain routes.
set strap 5.0
set strap_x(a) $slot_a
set strap_x(b) [expr {$cell_x1 - 1.0 - $strap}]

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
# The replica's VSS strip runs under its row, clear of the VGB bus.
set y_rep [expr {$vgb_bus + 2.5 + 0.4 + 8.0}]
set row_pitch 75.5
for {set i 1} {$i <= 4} {incr i} {
    set yc($i) [expr {$y_rep + 2 * $tap1 + 0.5 + (4 - $i) * $row_pitch}]
}
set dtb_h 8.0
set top_band [expr {$yc(1) + $cap_y + 2 * $big_hh + $clear}]
set height [expr {$top_band + $dtb_h + 0.6 + 2 * $rd_hh + 1.4}]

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

# Tie a row's taps to the west spine
proc tap_tie {y} {
    global tap0 tap1 x_cell spine
    foreach s {1 -1} {
        rect metal1 0.3 [expr {$y + $s * $tap0}] [expr {$x_cell + 0.1}] [expr {$y + $s * $tap1}]
        vias via1 0.5 [expr {$y + $s * ($tap0 + 0.08)}] [expr {$spine - 0.5}] [expr {$y + $s * ($tap1 - 0.08)}]
        vias via2 0.5 [expr {$y + $s * ($tap0 + 0.08)}] [expr {$spine - 0.5}] [expr {$y + $s * ($tap1 - 0.08)}]
    }
}

# Place the cells with their pads, and tie each cell's taps and VSS bar to the west spine
for {set i 1} {$i <= 4} {incr i} {
    set y $yc($i)
    place da_core_cell $x_cell $y
    block "cell $i" $x_cell [expr {$y - $tap1}] $cell_x1 [expr {$y + $tap1}]
    rect metal3 $spine [expr {$y - $m3_1}] [expr {$x_cell + 0.1}] [expr {$y - $m3_0}]
    tap_tie $y
}

# Place the replica at the east end of its row beside the dummy
# Its sources reach the west spine on a wide metal3 strip under the row, its gate drops to
# the VGB bus and its drain leaves east to the IG riser.
place da_core_fill $x_cell $y_rep
place da_core_replica $x_rep $y_rep
tap_tie $y_rep
set strip0 [expr {$y_rep - 8.0}]
rect metal3 0 $strip0 [expr {$x_rep + 0.1}] [expr {$y_rep - $m3_0}]
rect metal2 $x_rep [expr {$vgb_bus - 2.5}] [expr {$x_rep + 4.0}] [expr {$y_rep - $bus1 + 0.2}]
set rep_gate_via2 [vias via2 [expr {$x_rep + 0.1}] [expr {$vgb_bus - 2.4}] [expr {$x_rep + 3.9}] [expr {$vgb_bus + 2.4}] 0.0]
rect metal3 [expr {$cell_x1 + 0.1}] [expr {$y_rep - $m3_1}] $ig_x1 [expr {$y_rep - $m3_0}]
block replica $x_rep [expr {$y_rep - $tap1}] $cell_x1 [expr {$y_rep + $tap1}]
block dummy [expr {$x_cell + $fill_x - $fill_hw}] [expr {$y_rep - $tap1}] [expr {$x_cell + $fill_x + $fill_hw}] \
    [expr {$y_rep + $tap1}]

# Route each gate tap from the west edge under the spine to its cell
# Metal1 and metal2 run together, joined by one via1 strip. The pad's via island is as tall
# as the room between the cell's VSS bar and the rail.
set g_half 1.9
set island_y0 0.5
set island_y1 3.4
for {set i 1} {$i <= 4} {incr i} {
    set y $yc($i)
    rect metal1 0 [expr {$y - $g_half}] [expr {$x_cell + $cseg}] [expr {$y + $g_half}]
    rect metal2 0 [expr {$y - $g_half}] [expr {$x_cell + $cseg}] [expr {$y + $g_half}]
    set g_via1 [vias via1 0.2 [expr {$y - $g_half + 0.1}] [expr {$x_cell + $cseg - 0.2}] [expr {$y + $g_half - 0.1}] 0.0]
    lassign [stack $island0 [expr {$y + $island_y0}] $island1 [expr {$y + $island_y1}]] pad_via2 pad_via3
    set yp [expr {$y + $cap_y + $cg_hh}]
    place da_core_cg $cg_x $yp
    rect metal4 [expr {$cg_x - $cg_hw + 0.6}] [expr {$y + $island_y0}] $island1 [expr {$y + $island_y1}]
    rect metal4 [expr {$cg_x - $cg_hw + 0.6}] [expr {$y + $island_y0}] [expr {$cg_x}] [expr {$yp - $cg_hh + 1.0}]
    plate_tie $cg_x $cg_hw $y
    label_pin G$i metal2 0 [expr {$y - $g_half}] 0.5 [expr {$y + $g_half}]
}

# Route each drain east to its pad and pin
# Metal3, metal4 and metal5 run together from the cell's drain bar to the east spine, which
# metal5 alone crosses to the pin. At the VCAS column metal4 gives way and metal2 joins under
# the metal3. East of the column metal4 and metal5 widen to the south, where no other metal
# lies, while the north side faces the VSS rail and the VCAS decap.
# On the drain bar metal4 stops short of the capacitor strap that crosses rows 1 and 4, and
# rows 2 and 3 are drawn the same.
set bar_x0 [expr {$x_cell + $t_west - 0.1}]
set bar_x1 [expr {$strap_x(b) - $strap - 0.4}]
set route_x0 [expr {$cell_x1 + 0.3}]
set route_x1 [expr {$vcas0 - 0.4}]
set wide_x0 [expr {$vcas1 + 0.4}]
set wide_x1 [expr {$east0 - 0.4}]
set wide_south 3.0
for {set i 1} {$i <= 4} {incr i} {
    set y $yc($i)
    set y0 [expr {$y - $m3_1}]
    set y1 [expr {$y - $m3_0}]
    set w0 [expr {$y0 - $wide_south}]

    # Cover the drain bar
    # The via3 array stays south of the via2 rows that join the bar to the stripes.
    set bar_via3 [vias via3 [expr {$bar_x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$bar_x1 - 0.1}] \
        [expr {$y - $bar1 - 0.2}] 0.0]
    rect metal4 $bar_x0 $y0 $bar_x1 $y1
    set bar_via4 [vias via4 [expr {$bar_x0 + 0.12}] [expr {$y0 + 0.12}] [expr {$bar_x1 - 0.12}] [expr {$y1 - 0.12}] 0.12]

    # Run the route to the spine
    rect metal3 $cell_x1 $y0 $wide_x1 $y1
    rect metal4 $route_x0 $y0 $route_x1 $y1
    set d_via3 [vias via3 [expr {$route_x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$route_x1 - 0.1}] [expr {$y1 - 0.1}] 0.0]
    set d_via4 [vias via4 [expr {$route_x0 + 0.12}] [expr {$y0 + 0.12}] [expr {$route_x1 - 0.12}] [expr {$y1 - 0.12}] 0.12]
    rect metal4 $wide_x0 $w0 $wide_x1 $y1
    set wide_via3 [vias via3 [expr {$wide_x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$wide_x1 - 0.1}] [expr {$y1 - 0.1}] 0.0]
    set wide_via4 [vias via4 [expr {$wide_x0 + 0.12}] [expr {$w0 + 0.12}] [expr {$wide_x1 - 0.12}] [expr {$y1 - 0.12}] 0.12]
    rect metal5 $bar_x0 $y0 $wide_x0 $y1
    rect metal5 $wide_x0 $w0 $width $y1

    # Pass under the VCAS column
    rect metal2 [expr {$vcas0 - 3.0}] $y0 [expr {$vcas1 + 3.0}] $y1
    foreach x0 [list [expr {$vcas0 - 3.0}] [expr {$vcas1 + 0.5}]] {
        vias via2 [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x0 + 2.4}] [expr {$y1 - 0.1}] 0.0
    }
    label_pin D$i metal5 [expr {$width - 0.5}] $y0 $width $y1

    # Pad the drain node beside its pin
    set yp [expr {$y + $cap_y + $cd_hh}]
    place da_core_cd $cd_x $yp
    plate_tie $cd_x $cd_hw $y
    rect metal4 [expr {$cd_x - $cd_hw + 0.6}] $y0 [expr {$cd_x - 1.0}] [expr {$yp - $cd_hh + 1.0}]
}

# Feed VCAS from each cascode gate east to the VCAS column
# Metal2, metal3 and metal4 run together. The metal3 lands on the east end of the cascode's
# gate bus, clear of the middle node, and the metal4 starts east of the capacitor straps.
proc vcas_branch {y top4} {
    global cell_x1 cseg vcas0 mid_1 bus0 bus1
    set y0 [expr {$y + 0.8}]
    set y1 [expr {$y + 3.6}]
    rect metal2 [expr {$cell_x1 - $cseg}] $y0 [expr {$vcas0 + 3.0}] [expr {$y + 3.4}]
    rect metal3 [expr {$cell_x1 - 10.0}] [expr {$y + $mid_1 + 0.4}] $vcas0 $y1
    rect metal3 [expr {$cell_x1 + 0.5}] $y0 [expr {$vcas0 + 3.0}] $y1
    set landing [vias via2 [expr {$cell_x1 - 9.9}] [expr {$y + $bus0 + 0.3}] [expr {$cell_x1 - 0.1}] [expr {$y + $bus1 - 0.15}] 0.0]
    rect metal4 [expr {$cell_x1 - 0.6}] $y0 $vcas0 [expr {$y + $top4}]
    vias via3 [expr {$cell_x1 - 0.5}] [expr {$y0 + 0.1}] [expr {$vcas0 - 0.1}] [expr {$y1 - 0.1}] 0.0
    vias via2 [expr {$vcas0 + 0.1}] [expr {$y0 + 0.1}] [expr {$vcas0 + 2.9}] [expr {$y + 3.3}] 0.0
    return $landing
}
for {set i 1} {$i <= 4} {incr i} {
    set branch_via2 [vcas_branch $yc($i) 7.0]
}
vcas_branch $y_rep 4.9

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
        plate_tie $x [lindex $cap($name) 0] $yc($i)
        set top_plate($i,$column) [expr {$yc($i) + $cap_y + 2 * $hh - 1.0}]
        set bottom_plate($i,$column) [expr {$yc($i) + $cap_y + 1.0}]
        block [expr {$name eq "ct" ? "DC block" : "VGB decap"}] [expr {$x - $big_hw}] \
            [expr {$yc($i) + $cap_y}] [expr {$x + $big_hw}] [expr {$yc($i) + $cap_y + 2 * $hh}]
    }
}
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
    rect metal2 [expr {$xe - 4.0}] [expr {$yn - 0.8}] $xe [expr {$yn + 3.2}]
    lassign [stack [expr {$xe - 4.0}] [expr {$yn - 0.8}] $xe [expr {$yn + 3.2}]] vc_via2 vc_via3
    set yp [expr {$y + $cap_y + $cc_hh}]
    place da_core_cc $cc_x $yp
    plate_tie $cc_x $cc_hw $y
    rect metal4 [expr {$xe - 4.0}] [expr {$yn - 0.8}] [expr {$cc_x - $cc_hw + 3.0}] [expr {$yn + 3.2}]
    block "VCAS decap $i" [expr {$cc_x - $cc_hw}] [expr {$y + $cap_y}] [expr {$cc_x + $cc_hw}] [expr {$y + $cap_y + 2 * $cc_hh}]
}

# Run the VCAS column from the south edge to the top row
# Metal4 runs its whole length. Metal3 joins it wherever no rail or drain route crosses, 0.4 um
# from a rail, since the column is wide metal, and 1.5 um from a drain route, which keeps the
# drains' coupling to VCAS down.
set col0 [expr {$rail1 + 0.4}]
set col1 [expr {$yc(1) + 6.9 + 2 * $rc_hh}]
rect metal4 $vcas0 $col0 $vcas1 $col1
set pieces [list $col0 [expr {$yc(4) - $m3_1 - 1.5}]]
for {set i 4} {$i >= 1} {incr i -1} {
    set next [expr {$i > 1 ? $yc([expr {$i - 1}]) - $m3_1 - 1.5 : $col1}]
    lappend pieces [expr {$yc($i) - $m3_0 + 1.5}] [expr {$yc($i) + 3.6}] [expr {$yc($i) + 6.4}] $next
}
foreach {y0 y1} $pieces {
    rect metal3 $vcas0 $y0 $vcas1 $y1
    vias via3 [expr {$vcas0 + 0.1}] [expr {$y0 + 0.1}] [expr {$vcas1 - 0.1}] [expr {$y1 - 0.1}] 0.0
}
rect metal2 [expr {$vcas0 + 1.0}] 0 [expr {$vcas1 - 1.0}] 4.0
set vcas_pin_via2 [vias via2 [expr {$vcas0 + 1.1}] [expr {$col0 + 0.1}] [expr {$vcas1 - 1.1}] 3.9 0.0]
label_pin VCAS metal2 [expr {$vcas0 + 1.0}] 0 [expr {$vcas1 - 1.0}] 0.5
block "VCAS column" $vcas0 $col0 $vcas1 $col1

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
foreach k {0 1 3} name {vgb pdb pd} pin {VGB PDB PD} {
    set px [expr {$x_pins + 1.5 * $k}]
    rect metal2 [expr {$px - 0.3}] 0 [expr {$px + 0.3}] [expr {$ty($name) + 0.3}]
    lappend pd_vias $px $ty($name)
    label_pin $pin metal2 [expr {$px - 0.3}] 0 [expr {$px + 0.3}] 0.5
}
set px [expr {$x_pins + 3.0}]
rect metal2 [expr {$px - 0.3}] [expr {$ty(vcas) - 0.3}] [expr {$px + 0.3}] [expr {$vcas_feed + 0.3}]
lappend pd_vias $px $ty(vcas) [expr {$x_pins + 4.5}] $ty(pd2)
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
rect metal4 [expr {$px - 0.3}] [expr {$vcas_feed - 0.6}] [expr {$vcas0 + 0.5}] [expr {$vcas_feed + 0.6}]

# Join the VGB decaps, the termination, the detector and the replica on the VGB bus
foreach column {a b} {
    set x $strap_x($column)
    rect metal4 [expr {$x - $strap}] [expr {$vgb_bus - 2.5}] [expr {$x + $strap}] $bottom_plate(4,$column)
}
set vgb_east [expr {$ig_x0 - 0.4}]
rect metal3 [expr {$x_rg0 - 2.0}] [expr {$vgb_bus - 2.5}] $vgb_east [expr {$vgb_bus + 2.5}]
rect metal4 [expr {$x_rg0 - 2.0}] [expr {$vgb_bus - 2.5}] $vgb_east [expr {$vgb_bus + 2.5}]
vias via3 [expr {$x_rg0 - 1.9}] [expr {$vgb_bus - 2.4}] [expr {$vgb_east - 0.1}] [expr {$vgb_bus + 2.4}] 0.0

# Carry IG from its pin up to the replica's drain
# Metal3 and metal4 run together, except where the VCAS feed of the PD switch crosses.
set ig_pin_via2 [vias via2 [expr {$ig_x0 + 0.1}] [expr {$col0 + 0.1}] [expr {$ig_x1 - 0.1}] 7.9 0.0]
rect metal2 $ig_x0 0 $ig_x1 8.0
label_pin IG metal2 $ig_x0 0 $ig_x1 0.5
set ig_top [expr {$y_rep - $m3_0}]
rect metal3 $ig_x0 $col0 $ig_x1 $ig_top
foreach {y0 y1} [list $col0 [expr {$vcas_feed - 1.0}] [expr {$vcas_feed + 1.0}] $ig_top] {
    rect metal4 $ig_x0 $y0 $ig_x1 $y1
    vias via3 [expr {$ig_x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$ig_x1 - 0.1}] [expr {$y1 - 0.1}] 0.0
}

# Close the replica's diode with XRR between IG and the VGB bus
# The resistor's heads face north to IG and south to VGB, each through metal2 to a via2 array.
set x_rr [expr {$ig_x1 + 1.0 + $rb_hw}]
set y_rr [expr {$vgb_bus + 3.0}]
place da_core_rb $x_rr $y_rr
set rb_head [expr {$rb_hh - 1.08}]
foreach s {1 -1} {
    set yh [expr {$y_rr + $s * $rb_head}]
    set rb_via1 [vias via1 [expr {$x_rr - 1.3}] [expr {$yh - 0.95}] [expr {$x_rr + 1.3}] [expr {$yh + 0.95}] 0.0]
}
set yh [expr {$y_rr + $rb_head}]
rect metal2 $ig_x0 [expr {$yh - 1.0}] [expr {$x_rr + 1.35}] [expr {$yh + 1.0}]
set rr_ig_via2 [vias via2 [expr {$ig_x0 + 0.1}] [expr {$yh - 0.9}] [expr {$ig_x1 - 0.1}] [expr {$yh + 0.9}] 0.0]
set yh [expr {$y_rr - $rb_head}]
rect metal2 [expr {$vgb_east - 2.5}] [expr {$vgb_bus - 2.4}] [expr {$x_rr + 1.35}] [expr {$yh + 1.8}]
set rr_vgb_via2 [vias via2 [expr {$vgb_east - 2.4}] [expr {$vgb_bus - 2.3}] [expr {$vgb_east - 0.1}] [expr {$vgb_bus + 2.3}] 0.0]
block XRR [expr {$x_rr - $rb_hw}] [expr {$y_rr - $rb_hh}] [expr {$x_rr + $rb_hw}] [expr {$y_rr + $rb_hh}]

# Stack the cascode bias beside the VCAS column
# XSR sits next to the column, XSA east of XSB. IC and SY join on metal1 alone: the IC strap
# runs under both devices to XSA's drain and both bottom gate contacts, which makes XSA a
# diode, and the SY strap joins XSA's source to XSB's drain between the guard rings.
lassign $pd(sa) sa_hw sa_hh
lassign $pd(sb) sb_hw sb_hh
set y_sa [expr {$rail1 + 1.0 + $sa_hh}]
set y_sb [expr {$y_sa - 2.5}]
set x_sr [expr {$vcas0 - 1.0 - $rb_hw}]
set x_sa [expr {$x_sr - $rb_hw - 1.0 - $sa_hw}]
set x_sb [expr {$x_sa - $sa_hw - 0.4 - $sb_hw}]
set y_sr [expr {$y_sa - 3.0}]
place da_core_sa $x_sa $y_sa
place da_core_sb $x_sb $y_sb
place da_core_rb $x_sr $y_sr
set dx_a [expr {[finger_pitch 0.15] / 2.0}]
set dx_b [expr {[finger_pitch 0.5] / 2.0}]
set stripe_bottom [expr {$y_sa - [dict get $sa w] / 2.0}]
set ic_top [expr {$stripe_bottom - 0.16}]
set ic_x0 [expr {$x_sb - 0.4}]
rect metal1 $ic_x0 1.0 [expr {$x_sr + 1.4}] $ic_top
rect metal1 [expr {$x_sa + $dx_a - 0.115}] [expr {$ic_top - 0.1}] [expr {$x_sa + $dx_a + 0.115}] [expr {$stripe_bottom + 0.2}]
rect metal1 [expr {$x_sr - 1.4}] [expr {$ic_top - 0.3}] [expr {$x_sr + 1.4}] [expr {$y_sr - 0.575}]
rect metal1 $ic_x0 0 [expr {$ic_x0 + 2.0}] 1.0
label_pin IC metal1 $ic_x0 0 [expr {$ic_x0 + 2.0}] 0.5
rect metal1 [expr {$x_sb + $dx_b - 0.115}] [expr {$y_sb - 1.0}] [expr {$x_sa - $dx_a + 0.115}] [expr {$y_sb + 1.0}]
set gy [expr {[dict get $sa w] / 2.0 + 0.275}]
rect metal1 [expr {$x_sa - 0.145}] [expr {$y_sa + $gy - 0.115}] [expr {$x_sa + $dx_a + 0.115}] [expr {$y_sa + $gy + 0.115}]
rect metal1 [expr {$x_sa + $dx_a - 0.115}] [expr {$y_sa + $gy - 0.5}] [expr {$x_sa + $dx_a + 0.115}] [expr {$y_sa + $gy}]

# Tie XSB's source and ring to the south rail
set xv1 [expr {$x_sb - $sb_hw - 0.3}]
set xv0 [expr {$xv1 - 2.5}]
rect metal1 $xv0 [expr {$y_sb - 1.0}] [expr {$x_sb - $dx_b + 0.115}] [expr {$y_sb + 1.0}]
vias mcon [expr {$x_sb - $sb_hw + 0.05}] [expr {$y_sb - 0.9}] [expr {$x_sb - $sb_hw + 0.22}] [expr {$y_sb + 0.9}] 0.0
set sb_via1 [vias via1 $xv0 [expr {$y_sb - 1.0}] $xv1 [expr {$y_sb + 1.0}] 0.0]
set sb_via2 [vias via2 $xv0 [expr {$y_sb - 1.0}] $xv1 [expr {$y_sb + 1.0}] 0.0]
rect metal3 $xv0 0 $xv1 [expr {$y_sb + 1.0}]

# Join XSR to the VCAS column
set yh [expr {$y_sr + $rb_head}]
set sr_via1 [vias via1 [expr {$x_sr - 1.3}] [expr {$yh - 0.95}] [expr {$x_sr + 1.3}] [expr {$yh + 0.95}] 0.0]
rect metal2 [expr {$x_sr - 1.35}] [expr {$yh - 1.0}] [expr {$vcas0 + 3.0}] [expr {$yh + 1.0}]
set sr_via2 [vias via2 [expr {$vcas0 + 0.1}] [expr {$yh - 0.9}] [expr {$vcas0 + 2.9}] [expr {$yh + 0.9}] 0.0]
block stack $xv0 $rail1 [expr {$x_sr + $rb_hw}] [expr {$y_sa + $sa_hh}]

# Terminate the drain line in the north band
# DT leaves under the east spine on metal1 and metal2, and DTB drops to the DC block's bus.
set dtb_bus [expr {$top_band}]
set yr [expr {$dtb_bus + $dtb_h + 0.6 + $rd_hh}]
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
rect metal3 [expr {$slot_a - $strap}] $dtb_bus [expr {$x_rd1 - 0.5}] [expr {$dtb_bus + $dtb_h}]
rect metal4 [expr {$slot_a - $strap}] $dtb_bus [expr {$x_rd1 - 0.5}] [expr {$dtb_bus + $dtb_h}]
vias via3 [expr {$slot_a - $strap + 0.1}] [expr {$dtb_bus + 0.1}] [expr {$x_rd1 - 0.6}] [expr {$dtb_bus + $dtb_h - 0.1}] 0.0
foreach column {a b} {
    set x $strap_x($column)
    rect metal4 [expr {$x - $strap}] $top_plate(1,$column) [expr {$x + $strap}] [expr {$dtb_bus + 1.0}]
}
block RD $x_rd0 [expr {$yr - $rd_hh}] $x_rd1 [expr {$yr + $rd_hh}]

# Label VSS on the spines at the core's corners, at every rail and at the replica's strip, and
# on the south rail under the stack
foreach x0 [list 0.0 $east0] {
    foreach y0 [list 0.0 [expr {$height - 0.5}]] {
        label_pin VSS metal3 $x0 $y0 [expr {$x0 + $spine}] [expr {$y0 + 0.5}]
    }
}
foreach y [list $yc(1) $yc(2) $yc(3) $yc(4)] {
    foreach x0 [list 0.0 [expr {$width - 0.5}]] {
        label_pin VSS metal3 $x0 [expr {$y + 4.2}] [expr {$x0 + 0.5}] [expr {$y + 5.8}]
    }
}
label_pin VSS metal3 0.0 [expr {$strip0 + 0.5}] 0.5 [expr {$y_rep - 0.7}]
label_pin VSS metal3 $xv0 0 $xv1 0.5
block "VSS spine" 0 0 $spine $height
block "VSS spine" $east0 0 $width $height

# Mark the ports in the order of the schematic
# Every label of a name takes that name's port index.
set index 1
foreach name {G1 G2 G3 G4 D1 D2 D3 D4 GT DT VGB VCAS IG IC PD PDB VSS} {
    foreach area $pins($name) {
        box values {*}$area
        port make $index
    }
    incr index
}

# Tabulate the resistance of every route that carries signal or current
# Gate rows carry no DC. The cells' rows carry 5.4 mA a cell, and the spine rows all four
# cells, as if one pin took them.
set nf $cell_nf
set fingers [expr {$b_last - $b_first + $pitch}]
set gate_rows {}
lappend gate_rows [route "cell gate poly, $nf fingers contacted at both ends" [list poly $cell_l] $finger 0 \
    "one finger, R/12 a finger, $nf in parallel" "" [expr {1.0 / 12 / $nf}]]
lappend gate_rows [route "cell gate necks" [list poly $cell_l] [expr {$head0 - $finger / 2.0}] 0 \
    "from the diffusion to the merged bar, [expr {2 * $nf}] in parallel" "" [expr {1.0 / 2 / $nf}]]
lappend gate_rows [route "cell gate bar to the first contact row" [list poly $pitch] \
    [expr {$licon0 + 0.085 - $head0}] 0 "one finger's share of the bar, [expr {2 * $nf}] in parallel" "" \
    [expr {1.0 / 2 / $nf}]]

# Price the two contact rows of each bar
# The second row is one contact pitch further into the bar's poly.
set row_licon [expr {$bar_licon / 2}]
set ohms {}
foreach corner $corners {
    set one [expr {$cut_ohm($corner,licon) / $row_licon}]
    set two [expr {$one + $sheet($corner,poly) * 0.34 / $bar_length}]
    lappend ohms [expr {1.0 / (1.0 / $one + 1.0 / $two) / 2}]
}
lappend gate_rows [entry "cell gate poly contacts" licon - - [expr {4 * $row_licon}] $ohms 0.00 0.000 - "" \
    "two rows of $row_licon on each bar, the second behind 0.34 um of bar"]
lappend gate_rows [cutrow "cell gate mcon" mcon [expr {2 * $bar_mcon}] 0 "two rows on each bar"]
lappend gate_rows [cutrow "cell gate straps to the buses" via1 [expr {2 * $strap_cuts}] 0]
lappend gate_rows [route "cell gate bus, C to the fingers" [list metal2 [expr {2 * ($bus1 - $bus0)}]] \
    [expr {$b_first - 0.145 - $cseg}] 0 "north and south"]
lappend gate_rows [route "cell gate buses along the fingers" \
    [list metal1 [expr {2 * ($strap1 - 1.16)}] metal2 [expr {2 * ($bus1 - $bus0)}]] \
    [expr {$b_last - $b_first}] 0 "straps and buses, north and south, fed from the west end" "" [expr {1.0 / 3}]]
lappend gate_rows [route "gate route from the pin" [list metal1 [expr {2 * $g_half}] metal2 [expr {2 * $g_half}]] \
    [expr {$x_cell + $cseg}] 0]
lappend gate_rows [cutrow "gate route via1 strip" via1 $g_via1 0]
set cell_gate [plus {*}$gate_rows]

# Add the line pads
route "line pad CG strap" [list metal4 [expr {$cg_hw - 0.6}]] [expr {$cap_y - $island_y0}] 0 "" "CG pad"
cutrow "line pad CG via2" via2 $pad_via2 0 "" "CG pad"
cutrow "line pad CG via3" via3 $pad_via3 0 "" "CG pad"
route "drain pad CD strap" [list metal4 [expr {2 * $cd_hw - 1.6}]] [expr {$cap_y + $m3_1}] 0 "" "CD pad"

# Add the bottom-plate ties
# Each plate's current spreads over it to its south edge, a third of the plate's squares, and
# crosses the bridge to the rail.
foreach {name count joint} {cg 1 "CG plate tie" cd 1 "CD plate tie" cb 2 "VGB decap plate ties"
        ct 5 "DC block plate ties" cc 1 "VCAS decap plate tie"} {
    lassign $cap($name) hw hh
    route "$name plate and bridge to the rail" [list metal3 [expr {2 * $hw}]] \
        [expr {$cap_y - 6.0 + 2 * $hh / 3.0}] 0 "$count in parallel" $joint [expr {1.0 / $count}]
}

# Add the cells' current paths
cutrow "cell source and drain stripes" via1 $stripe_cuts [expr {2.0 * $cell_ma / $nf}] "each stripe"
route "cell source and drain bars" [list metal2 [expr {$bar1 - $bar0}]] $pitch [expr {2.0 * $cell_ma / $nf}] \
    "one stripe between via2 cuts"
cutrow "cell bars to metal3" via2 $bar_via2 $cell_ma "each bar"
set rsource [route "cell VSS bar to the west spine" [list metal3 [expr {$m3_1 - $m3_0}]] \
    [expr {$fingers / 3.0 + $xb - $stripe_end + $x_cell - $spine}] $cell_ma "a third of the device, then the exit"]

# Price a middle node
# Its current leaves the bottom device's drains and enters the cascode's sources along both
# devices, where metal3 and the metal2 bars under it carry it together, then crosses the gap
# on full-height metal3.
proc middle_node {name geometry ma} {
    global sheet corners mid_1 m3_0 m3_1 bar0 bar1 pitch
    dict with geometry {}
    set length [expr {$b_last - $b_first + $pitch}]
    set ohms {}
    foreach corner $corners {
        set along [expr {($mid_1 - $m3_0) / $sheet($corner,metal3) + ($bar1 - $bar0) / $sheet($corner,metal2)}]
        lappend ohms [expr {2 * $length / 3.0 / $along + $sheet($corner,metal3) * ($t_west - $b_east) / ($m3_1 - $m3_0)}]
    }
    entry $name metal3 [format %.2f [expr {$mid_1 - $m3_0}]] [format %.1f [expr {$xt - $xb}]] - $ohms \
        [format %.2f $ma] [format %.2f [expr {$ma / ($mid_1 - $m3_0)}]] 6.8 "" \
        "with the metal2 bars, a third of each device, full height across the gap"
}
middle_node "cell middle node, bottom device to cascode" $cell $cell_ma
set drain_rows {}
set bar [expr {$m3_1 - $m3_0}]
set wide [expr {$bar + $wide_south}]
lappend drain_rows [route "cell drain bar" [list metal3 $bar metal4 $bar metal5 $bar] [expr {$fingers / 3.0}] \
    $cell_ma "a third of the device"]
lappend drain_rows [route "cell drain bar at the strap" [list metal3 $bar metal5 $bar] [expr {$route_x0 - $bar_x1}] \
    $cell_ma "metal4 left out, the whole gap at the full current"]
lappend drain_rows [cutrow "cell drain bar via3" via3 $bar_via3 $cell_ma]
lappend drain_rows [cutrow "cell drain bar via4" via4 $bar_via4 $cell_ma]
lappend drain_rows [route "drain route to the VCAS column" [list metal3 $bar metal4 $bar metal5 $bar] \
    [expr {$route_x1 - $route_x0}] $cell_ma]
lappend drain_rows [route "drain route at the VCAS column" [list metal2 $bar metal3 $bar metal5 $bar] \
    [expr {$wide_x0 - $route_x1}] $cell_ma]
lappend drain_rows [route "drain route past the VCAS column" [list metal3 $bar metal4 $wide metal5 $wide] \
    [expr {$wide_x1 - $wide_x0}] $cell_ma]
lappend drain_rows [cutrow "drain route via3" via3 [expr {min($d_via3, $wide_via3)}] $cell_ma "the smaller array"]
lappend drain_rows [cutrow "drain route via4" via4 [expr {min($d_via4, $wide_via4)}] $cell_ma "the smaller array"]
lappend drain_rows [route "drain route over the east spine" [list metal5 $wide] [expr {$width - $wide_x1}] $cell_ma]
set drain_tap [plus {*}$drain_rows]

# Add the VSS network
# Every rail end is a VSS pin on the spine, 6.9 um north of where a cell's bar enters it, and
# the replica's strip ends at a pin 11 um south of cell 4's bar.
set rnorth [route "VSS spine, cell bar to its rail's pin" [list metal3 $spine metal4 $spine] \
    [expr {4.2 - (-$m3_1 - $m3_0) / 2.0}] $cell_ma]
set rspine [route "VSS spine, cell bar to the rail pin below" [list metal3 $spine metal4 $spine] \
    [expr {$row_pitch - 4.2 + (-$m3_1 - $m3_0) / 2.0}] $cell_ma]
set rsouth [route "VSS spine, cell 4's bar to the replica's pin" [list metal3 $spine metal4 $spine] \
    [expr {$yc(4) - ($m3_1 + $m3_0) / 2.0 - ($strip0 + $y_rep - 0.2) / 2.0}] $cell_ma]
route "VSS spine between rows" [list metal3 $spine metal4 $spine] $row_pitch [expr {4 * $cell_ma}] \
    "as if one pin took every cell"
cutrow "VSS spine via3" via3 $spine_via3 [expr {4 * $cell_ma}]
route "VSS rail over a cell" [list metal2 2.0 metal3 2.0] [expr {$width - 2 * $spine}] 0 "joins the spines"
cutrow "VSS rail via2" via2 $rail_via2 0
cutrow "cell taps to the rail" via1 $rail_via1 0

# Add the termination and decap joints
# The GT and DT routes feed four resistors along their length, so each segment is weighted by
# the square of the share of the current that passes it. The DC block's bus and straps are
# weighted the same way over its five capacitors.
set share [expr {1.0 + 0.5625 + 0.25 + 0.0625}]
route "GT route to RG" {metal1 3.0 metal2 3.0} [expr {$x_rg0 + ($share - 1.0) * (2 * $rg_hw + 1.5)}] 0 \
    "weighted" "RG to GT"
cutrow "RG heads at GT" via1 [expr {4 * $rg_via1}] 0 "four heads" "RG to GT"
cutrow "RG heads at VGB" via1 [expr {4 * $rg_via1}] 0 "four heads" "RG to VGB decap"
cutrow "RG to the VGB bus via2" via2 $rg_via2 0 "" "RG to VGB decap"
cutrow "RG to the VGB bus via3" via3 $rg_via3 0 "" "RG to VGB decap"
route "VGB bus to the far decap" {metal3 5.0 metal4 5.0} [expr {$strap_x(b) - $x_rg1}] 0 "" "RG to VGB decap"
route "VGB decap straps" [list metal4 [expr {2 * $strap}]] [expr {$yc(4) + $cap_y - $vgb_bus}] 0 "" "RG to VGB decap"
route "DT route from RD" {metal1 1.8 metal2 1.8} [expr {$width - $x_rd1 + ($share - 1.0) * (2 * $rd_hw + 1.5)}] 0 \
    "weighted" "RD to DT"
cutrow "RD heads at DT" via1 [expr {4 * $rd_via1}] 0 "four heads" "RD to DT"
cutrow "RD heads at the DC block" via1 [expr {4 * $rd_via1}] 0 "four heads" "RD to DC block"
cutrow "RD to the DC block bus via2" via2 $rd_via2 0 "" "RD to DC block"
cutrow "RD to the DC block bus via3" via3 $rd_via3 0 "" "RD to DC block"
set bus_length [expr {($x_rd1 - 0.5 - $strap_x(b)) + 0.36 * ($strap_x(b) - $strap_x(a))}]
route "DC block bus" [list metal3 $dtb_h metal4 $dtb_h] $bus_length 0 "all five, then three of five, weighted" \
    "RD to DC block"
set strap_length [expr {$row_pitch - 2 * $big_hh + 2.0}]
route "DC block straps between rows" [list metal4 [expr {2 * $strap}]] $strap_length 0 \
    "two of five in each column, then one, weighted" "RD to DC block" [expr {0.04 + 0.16 + 0.04 + 0.01}]
cutrow "VCAS column joint via2" via2 $rc_via2 0 "" "VCAS to damping resistors"
cutrow "VCAS column joint via3" via3 $rc_via3 0 "" "VCAS to damping resistors"
cutrow "VCAS damping resistor heads" via1 [expr {2 * $rc_via1}] 0 "two heads" "VCAS to damping resistors"
cutrow "VCAS damping resistor heads at the decap" via1 [expr {2 * $rc_via1}] 0 "two heads" \
    "damping resistors to VCAS decap"
cutrow "VCAS decap joint via2" via2 $vc_via2 0 "" "damping resistors to VCAS decap"
cutrow "VCAS decap joint via3" via3 $vc_via3 0 "" "damping resistors to VCAS decap"

# Add the VCAS feed from the pin to the farthest cascode gate and to the replica's
# The column's metal3 gives way to the rails and drain routes that cross it.
proc column_lengths {top} {
    global pieces col0
    set both 0.0
    foreach {y0 y1} $pieces {
        set both [expr {$both + max(0.0, min($y1, $top) - $y0)}]
    }
    return [list [expr {$top - $col0 - $both}] $both]
}
foreach {joint y top4 where} [list "VCAS feed to cell 1" $yc(1) 7.0 "cell 1" \
        "VCAS feed to the replica" $y_rep 4.9 "the replica"] {
    lassign [column_lengths [expr {$y + 2.1}]] alone both
    route "VCAS pin to the column" [list metal2 [expr {$vcas_w - 2.0}]] $col0 0 "" $joint
    cutrow "VCAS pin via2" via2 $vcas_pin_via2 0 "" $joint
    if {$alone > 0} {
        route "VCAS column to $where, metal4 alone" [list metal4 $vcas_w] $alone 0 "" $joint
    }
    route "VCAS column to $where, with metal3" [list metal3 $vcas_w metal4 $vcas_w] $both 0 "" $joint
    route "VCAS branch to the cascode gate of $where" [list metal3 2.8 metal4 [expr {$top4 - 0.8}]] \
        [expr {$vcas0 - $cell_x1}] 0 "metal2 under it left out" $joint
    cutrow "VCAS branch via2 onto the gate bus of $where" via2 $branch_via2 0 "" $joint
}

# Add the replica's routes
# The replica carries a quarter of a cell's current from the IG pin to its sources.
set rep_nf $replica_nf
dict with replica {
    set rep_xb $xb
    set rep_xt $xt
    set rep_end $stripe_end
    set rep_fingers [expr {$b_last - $b_first + $pitch}]
}
route "IG pin" [list metal2 [expr {$ig_x1 - $ig_x0}]] $col0 $replica_ma "" "IG pin to the replica"
cutrow "IG pin via2" via2 $ig_pin_via2 $replica_ma "" "IG pin to the replica"
route "IG riser" [list metal3 [expr {$ig_x1 - $ig_x0}] metal4 [expr {$ig_x1 - $ig_x0}]] \
    [expr {$ig_top - $col0 - 2.0}] $replica_ma "" "IG pin to the replica"
route "IG riser at the VCAS feed" [list metal3 [expr {$ig_x1 - $ig_x0}]] 2.0 $replica_ma "metal3 alone" \
    "IG pin to the replica"
route "replica drain bar and exit" [list metal3 [expr {$m3_1 - $m3_0}]] \
    [expr {$rep_fingers / 3.0 + [dict get $replica east] - $rep_xt - $rep_end + $ig_x0 - $cell_x1}] \
    $replica_ma "a third of the device, then the exit" "IG pin to the replica"
cutrow "replica bars to metal3" via2 [cuts via2 [expr {[dict get $replica b_east] - [dict get $replica b_west] - 0.2}] \
    [expr {$bar1 - $bar0 - 0.1}]] $replica_ma "each bar"
middle_node "replica middle node" $replica $replica_ma
route "replica VSS bar" [list metal3 [expr {$tap1 - $m3_0}]] [expr {$rep_fingers / 3.0 + $rep_xb - $rep_end}] \
    $replica_ma "a third of the device, then the exit" "replica sources to the west spine"
route "replica VSS strip" [list metal3 [expr {$y_rep - $m3_0 - $strip0}]] [expr {$x_rep - $spine}] \
    $replica_ma "" "replica sources to the west spine"
cutrow "replica gate via2 at the VGB bus" via2 $rep_gate_via2 0 "" "VGB bus to the replica gate"
route "replica gate drop" [list metal2 4.0] [expr {$y_rep - $bus1 - $vgb_bus}] 0 "" "VGB bus to the replica gate"
cutrow "XRR heads" via1 $rb_via1 0 "each head" "XRR to IG"
cutrow "XRR to the IG riser via2" via2 $rr_ig_via2 0 "" "XRR to IG"
route "XRR to the IG riser" [list metal2 2.0] [expr {$x_rr - $ig_x1}] 0 "" "XRR to IG"
cutrow "XRR heads at VGB" via1 $rb_via1 0 "each head" "XRR to VGB"
cutrow "XRR to the VGB bus via2" via2 $rr_vgb_via2 0 "" "XRR to VGB"
route "XRR to the VGB bus" [list metal2 [expr {$rb_head + 4.2}]] [expr {$x_rr - $vgb_east}] 0 "" "XRR to VGB"

# Add the stack's routes
# The stack carries a sixteenth of a cell's current from the IC pin to VSS.
route "IC pin" [list metal1 2.0] 1.0 $stack_ma "" "IC pin to the stack"
route "IC strap to XSA's drain" [list metal1 [expr {$ic_top - 1.0}]] [expr {$x_sa + $dx_a - $ic_x0}] $stack_ma \
    "" "IC pin to the stack"
route "IC strap into XSA's drain stripe" {metal1 0.23} [expr {$stripe_bottom + 0.2 - $ic_top}] $stack_ma "" \
    "IC pin to the stack"
route "stack middle node" {metal1 2.0} [expr {$x_sa - $dx_a - $x_sb - $dx_b}] $stack_ma "" "stack middle node"
route "XSB source strap" {metal1 2.0} [expr {$x_sb - $dx_b - $xv1}] $stack_ma "" "stack sources to the south rail"
cutrow "XSB source via1" via1 $sb_via1 $stack_ma "" "stack sources to the south rail"
cutrow "XSB source via2" via2 $sb_via2 $stack_ma "" "stack sources to the south rail"
route "XSB source drop to the rail" [list metal3 [expr {$xv1 - $xv0}]] $y_sb $stack_ma "" "stack sources to the south rail"
route "IC strap to XSR" [list metal1 [expr {$ic_top - 1.0}]] [expr {$x_sr - $x_sa}] 0 "" "XSR to IC"
cutrow "XSR heads" via1 $sr_via1 0 "" "XSR to the VCAS column"
route "XSR to the VCAS column" {metal2 2.0} [expr {$vcas0 - $x_sr}] 0 "" "XSR to the VCAS column"
cutrow "XSR to the VCAS column via2" via2 $sr_via2 0 "" "XSR to the VCAS column"

# Print the table and check it against the budgets
puts "resistance table"
puts "| Route | Layer | Width (um) | Length (um) | Cuts | Nominal (ohm) | High (ohm) | Current (mA) | Density (mA/um, mA a cut) | Limit | Note |"
puts "|---|---|---|---|---|---|---|---|---|---|---|"
set worst 0.0
set joints {}
foreach row $table {
    lassign $row name layer span length count ohms ma density bound joint note
    lassign $ohms nominal high
    puts [format "| %s | %s | %s | %s | %s | %.3f | %.3f | %s | %s | %s | %s |" $name $layer $span $length \
        $count $nominal $high $ma $density $bound $note]
    if {$bound ne "-" && $ma > 0} {
        set ratio [expr {$density / $bound}]
        if {$ratio > $worst} {
            set worst $ratio
            set worst_row $name
        }
    }
    if {$joint ne ""} {
        if {![dict exists $joints $joint]} {
            dict set joints $joint {0.0 0.0}
        }
        dict set joints $joint [plus [dict get $joints $joint] $ohms]
    }
}

# Judge a figure at both corners
proc verdict {ohms bound} {
    return [expr {max([lindex $ohms 0], [lindex $ohms 1]) <= $bound ? "met" : "MISSED"}]
}
lassign $cell_gate nominal high
puts [format "budget gate: %.2f ohm nominal, %.2f ohm high a cell, at most 3 ohm, %s" $nominal $high \
    [verdict $cell_gate 3.0]]
puts [format "budget current: highest density %.0f %% of its limit (%s), at most 100 %%, %s" \
    [expr {100 * $worst}] $worst_row [expr {$worst <= 1.0 ? "met" : "MISSED"}]]
dict for {joint ohms} $joints {
    lassign $ohms nominal high
    puts [format "budget joint: %s %.2f ohm nominal, %.2f ohm high, at most 1 ohm, %s" $joint $nominal $high \
        [verdict $ohms 1.0]]
}
puts [format "cell gate estimate %.2f ohm nominal, %.2f ohm high" {*}$cell_gate]
puts [format "cell drain tap %.2f ohm nominal, %.2f ohm high, left out of the netlist" {*}$drain_tap]
set network {}
foreach {name ohms} [list rsource $rsource rnorth $rnorth rspine $rspine rsouth $rsouth \
        rreplica [dict get $joints "replica sources to the west spine"] \
        rstack [dict get $joints "stack sources to the south rail"]] {
    lappend network [format "%s=%.3f" $name [lindex $ohms 0]]
}
puts "cell source network, nominal (benches/vss_spread.spice): [join $network]"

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
