# osc_core layout for IHP SG13G2, built by make draw from the project root

# side of the fixed tank capacitor xcf, trimmed after extraction
set xcf_side 12.79

set schematic analog/osc_core.sp
set output build/layout/osc_core.gds

# floorplan
set tank_x 21.5
set tank_width 6.0
set unit_pitch 3.9
set dac_side 19
set item_gap 1.6
set npn_pitch 7.2
set tap_reach 15.0
set track_space 0.5
set spine_space 0.6
set bottom_space 1.5
set wide_nets {vss 1.0 tail 1.0 vcc 0.6 vctrl 0.6 tail_bias 0.6}
set wide_spines {vss 3.0 tail 3.0 vcc 1.0}

# the kit's npn13G2 keeps its own layers
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds

# devices from the schematic
set devices [dict create]
set file [open $schematic]
foreach line [split [read $file] "\n"] {
    set line [string trim [lindex [split $line ";"] 0]]
    if {![regexp {^x} $line]} { continue }
    set words [regexp -all -inline {\S+} $line]
    set params [dict create]
    set nets {}
    set model ""
    foreach word [lrange $words 1 end] {
        if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
            dict set params $key [string map {u ""} $value]
        } elseif {$model eq "" && [regexp {^(sg13_|npn13G2|rppd|cap_cmim)} $word]} {
            set model $word
        } else {
            lappend nets $word
        }
    }
    dict set devices [lindex $words 0] [dict create model $model nets $nets params $params]
}
close $file

proc device {name key} {
    global devices
    if {![dict exists $devices $name]} { error "no device $name in the schematic" }
    return [dict get $devices $name $key]
}
proc param {name key} { return [dict get [device $name params] $key] }

# drawing primitives
set drawing 0
set cut_list {}
proc rect {layer x1 y1 x2 y2} {
    global drawing
    if {!$drawing} { return }
    box [format %.3f [expr {min($x1,$x2)}]]um [format %.3f [expr {min($y1,$y2)}]]um \
        [format %.3f [expr {max($x1,$x2)}]]um [format %.3f [expr {max($y1,$y2)}]]um
    paint $layer
}
proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
}
proc hwire {layer y x1 x2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1,$x2)-$h}] [expr {$y-$h}] [expr {max($x1,$x2)+$h}] [expr {$y+$h}]
}
proc vwire {layer x y1 y2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x-$h}] [expr {min($y1,$y2)-$h}] [expr {$x+$h}] [expr {max($y1,$y2)+$h}]
}

# cuts are painted last, because painting a metal over a contact area would replace it
proc cut {type x1 y1 x2 y2} {
    global drawing cut_list
    if {$drawing} { lappend cut_list [list $type $x1 $y1 $x2 $y2] }
}
proc cut_square {type x y size} {
    set h [expr {$size / 2.0}]
    cut $type [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
}
proc paint_cuts {} {
    global cut_list
    foreach c $cut_list { rect {*}$c }
}

# via stack with one cut area per level
set metal_names {m1 m2 m3 m4 m5 m6 m7}
set via_names {via1 via2 via3 via4 via5 via6}
set via_area {0.2 0.2 0.2 0.5 0.62 1.9}
set pad_below {0.3 0.3 0.3 0.7 0.8 2.6}
set pad_above {0.3 0.3 0.3 0.7 2.1 2.6}
proc stack {x y from to} {
    global metal_names via_names via_area pad_below pad_above
    for {set k [lsearch $metal_names $from]} {$k < [lsearch $metal_names $to]} {incr k} {
        square [lindex $metal_names $k] $x $y [lindex $pad_below $k]
        square [lindex $metal_names [expr {$k+1}]] $x $y [lindex $pad_above $k]
        cut_square [lindex $via_names $k] $x $y [lindex $via_area $k]
    }
}

proc place {cell x y {orient 0}} {
    global drawing
    if {!$drawing} { return }
    box [format %.3f $x]um [format %.3f $y]um [format %.3f $x]um [format %.3f $y]um
    getcell $cell $orient child 0 0
}

# pins: each terminal is carried on a vertical wire to its net's track in the channel
# above (up) or below (down) its row
set pins {}
set extent_top 0
set extent_bottom 0
set row_index 0
proc pin {dir net x y {layer m2}} {
    global pins row_index
    lappend pins [list $row_index $dir $net $x $y $layer]
}
proc extent {top bottom} {
    global extent_top extent_bottom
    set extent_top [expr {max($extent_top, $top)}]
    set extent_bottom [expr {min($extent_bottom, $bottom)}]
}

# generated cells, one for each parameter set
set cells [dict create]
proc gencell {kind args} {
    global cells
    set key [list $kind {*}$args]
    if {![dict exists $cells $key]} {
        dict set cells $key [magic::gencell_makecell sg13g2::$kind {*}$args]
    }
    return [dict get $cells $key]
}

# mos: n has no ring and sits on the substrate, p has its n-well ring, v is a varactor with its
# p-well ring and the gate contacts at the bottom
proc mos_cell {style finger l nf} {
    set common [list w $finger l $l nf $nf viasrc 0 viadrn 0 viagate 0 conn_gates 1 doports 0]
    switch $style {
        n { return [gencell sg13_lv_nmos {*}$common guard 0 topc 1 botc 0] }
        p { return [gencell sg13_lv_pmos {*}$common guard 1 set_y_to_guard 0.9 topc 1 botc 0] }
        v { return [gencell sg13_lv_nmos {*}$common guard 1 set_y_to_guard 0.9 topc 0 botc 1] }
    }
}

proc mos_fingers {name} {
    set w [param $name w]
    set ng [param $name ng]
    set finger [expr {$w / $ng}]
    while {$finger > 4.0} {
        incr ng
        set finger [expr {$w / $ng}]
    }
    return [list $ng [format %.4g $finger]]
}

# draws one mos cell with its lower left corner at x and returns its width
proc mos_at {style x y finger l nf d g s b} {
    set pitch [expr {$l + 0.38}]
    set outer [expr {$nf * $pitch / 2.0}]
    if {$style eq "n"} {
        set half [expr {$outer + 0.15}]
    } else {
        set half [expr {$outer + 0.51 + 0.15}]
    }
    set cx [expr {$x + $half}]
    place [mos_cell $style $finger $l $nf] $cx $y
    set center [expr {$style eq "v" ? 0.095 : -0.095}]
    set yc [expr {$y + $center}]

    # source and drain strips
    for {set k 0} {$k <= $nf} {incr k} {
        set sx [expr {$cx - $outer + $k * $pitch}]
        set net [expr {$k % 2 ? $s : $d}]
        pin [expr {$style eq "v" ? "up" : "down"}] $net $sx $yc
    }

    # gate
    set gx [expr {$cx - $outer + $pitch / 2.0}]
    if {$style eq "v"} {
        set yg [expr {$yc - $finger / 2.0 - 0.22}]
        rect m1 [expr {$gx-0.15}] [expr {$yg+0.08}] [expr {$gx+0.15}] [expr {$yg-0.45}]
        pin down $g $gx [expr {$yg - 0.3}]
    } elseif {$g eq ""} {
        # a dummy's gate is tied to its first strip on Metal1
        set yg [expr {$yc + $finger / 2.0 + 0.22}]
        set sx [expr {$cx - $outer}]
        rect m1 [expr {$sx-0.13}] [expr {$yc + $finger / 2.0 - 0.3}] $gx [expr {$yg+0.08}]
    } else {
        set yg [expr {$yc + $finger / 2.0 + 0.22}]
        rect m1 [expr {$gx-0.15}] [expr {$yg-0.08}] [expr {$gx+0.15}] [expr {$yg+0.45}]
        pin up $g $gx [expr {$yg + 0.3}]
    }

    # well ring
    if {$style eq "n"} {
        extent [expr {$yg + 0.5}] [expr {$yc - $finger / 2.0 - 0.3}]
    } else {
        set ry [expr {$y + $finger / 2.0 + 1.175}]
        set rx [expr {$cx - $outer - 0.51}]
        rect m1 [expr {$rx-0.15}] [expr {$ry-0.3}] [expr {$rx+0.15}] [expr {$ry+0.08}]
        pin up $b $rx [expr {$ry - 0.1}]
        extent [expr {$ry + 0.5}] [expr {$y - $finger / 2.0 - 1.6}]
    }
    return [expr {2 * $half}]
}

proc item_mos {x y name} {
    global item_gap
    lassign [device $name nets] d g s b
    lassign [mos_fingers $name] nf finger
    if {[device $name model] eq "sg13_lv_pmos"} {
        set style p
    } else {
        if {$b ne "vss"} { error "$name: an nmos body off the substrate" }
        set style n
    }
    return [expr {$x + [mos_at $style $x $y $finger [param $name l] $nf $d $g $s $b] + $item_gap}]
}

# varactors of one group share an isolated p-well on vctrl inside an n-well ring on vcc
proc item_varactors {x y names} {
    global item_gap
    set margin 2.2
    set left $x
    set x [expr {$x + $margin}]
    foreach name $names {
        lassign [device $name nets] d g s b
        lassign [mos_fingers $name] nf finger
        set x [expr {$x + [mos_at v $x $y $finger [param $name l] $nf $d $g $s $b] + 0.6}]
    }
    set right [expr {$x - 0.6 + $margin}]
    set top [expr {$y + $finger / 2.0 + 1.175 + 0.3 + $margin}]
    set bottom [expr {$y - $finger / 2.0 - 1.175 - 0.3 - $margin}]
    isolation $left $bottom $right $top vcc
    return [expr {$right + 1.0 + $item_gap}]
}

# n-buried layer with an n-well ring and its 1 um tap ring
proc isolation {x1 y1 x2 y2 net} {
    rect dnwell $x1 $y1 $x2 $y2
    foreach {a b c d} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2  $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        rect nwell [expr {$a-1.0}] [expr {$b-1.0}] [expr {$c+1.0}] [expr {$d+1.0}]
        rect ntap [expr {$a-0.5}] [expr {$b-0.5}] [expr {$c+0.5}] [expr {$d+0.5}]
        rect m1 [expr {$a-0.5}] [expr {$b-0.5}] [expr {$c+0.5}] [expr {$d+0.5}]
    }
    foreach {a b c d} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2  $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        cut ntapc [expr {$a-0.3}] [expr {$b-0.3}] [expr {$c+0.3}] [expr {$d+0.3}]
    }
    pin up $net [expr {$x1 + 1.5}] $y2
    extent [expr {$y2 + 1.2}] [expr {$y1 - 1.2}]
}

# substrate tie
proc item_tap {x y} {
    global item_gap
    rect ptap $x [expr {$y-0.5}] [expr {$x+1.0}] [expr {$y+0.5}]
    rect m1 $x [expr {$y-0.5}] [expr {$x+1.0}] [expr {$y+0.5}]
    cut ptapc [expr {$x+0.25}] [expr {$y-0.25}] [expr {$x+0.75}] [expr {$y+0.25}]
    pin up vss [expr {$x+0.5}] $y
    extent [expr {$y+0.6}] [expr {$y-0.6}]
    return [expr {$x + 1.0 + $item_gap}]
}

# rppd in series segments of at most 50 um, joined at alternate ends
proc item_res {x y name} {
    global item_gap
    lassign [device $name nets] top bottom
    set w [param $name w]
    set l [param $name l]
    set count [expr {int(ceil($l / 50.0 - 1e-9))}]
    set segment [format %.4f [expr {$l / $count}]]
    set cell [gencell rppd w $w l $segment bar 0 guard 0 vias 0]
    set pitch [expr {$w + 1.2}]
    set end [expr {$segment / 2.0 + 0.28}]
    for {set i 0} {$i < $count} {incr i} {
        set sx [expr {$x + $w / 2.0 + 0.2 + $i * $pitch}]
        place $cell $sx $y
        foreach ey [list [expr {$y + $end}] [expr {$y - $end}]] {
            rect m1 [expr {$sx-0.23}] [expr {$ey-0.2}] [expr {$sx+0.23}] [expr {$ey+0.2}]
        }
        if {$i + 1 < $count} {
            set jy [expr {$i % 2 ? $y + $end : $y - $end}]
            hwire m1 $jy $sx [expr {$sx + $pitch}] 0.29
        }
    }
    set first [expr {$x + $w / 2.0 + 0.2}]
    pin up $top $first [expr {$y + $end}]
    if {$count % 2} {
        pin down $bottom $sx [expr {$y - $end}]
    } else {
        pin up $bottom $sx [expr {$y + $end}]
    }
    extent [expr {$y + $end + 0.4}] [expr {$y - $end - 0.4}]
    return [expr {$sx + $w / 2.0 + 0.2 + $item_gap}]
}

# rppd folded in two horizontal segments beside the tank, both ends at its inner side
proc item_fold {inner y name side {bottom_pin 1}} {
    lassign [device $name nets] top bottom
    set w [param $name w]
    set segment [format %.4f [expr {[param $name l] / 2.0}]]
    set cell [gencell rppd w $w l $segment bar 0 guard 0 vias 0]
    set end [expr {$segment / 2.0 + 0.28}]
    set cx [expr {$inner + $side * ($end + 0.5)}]
    set inside [expr {$cx - $side * $end}]
    set outside [expr {$cx + $side * $end}]
    foreach sy [list [expr {$y + 0.85}] [expr {$y - 0.85}]] {
        place $cell $cx $sy 90
        foreach ex [list $inside $outside] {
            rect m1 [expr {$ex-0.2}] [expr {$sy-0.23}] [expr {$ex+0.2}] [expr {$sy+0.23}]
        }
    }
    vwire m1 $outside [expr {$y + 0.85}] [expr {$y - 0.85}] 0.29
    pin up $top $inside [expr {$y + 0.85}]
    if {$bottom_pin} { pin down $bottom $inside [expr {$y - 0.85}] }
    extent [expr {$y + 1.4}] [expr {$y - 1.4}]
    return [list $inside [expr {$y - 0.85}]]
}

# mim capacitor: the top plate rises on TopMetal1 to a stack beside the bottom plate
proc cap_at {cx y name {tank 0} {bottom_pin 1}} {
    lassign [device $name nets] top bottom
    set w [param $name w]
    place [gencell cap_cmim w $w l $w] $cx $y
    set h [expr {$w / 2.0 + 0.6}]
    rect m5 [expr {$cx-0.4}] [expr {$y-$h+0.3}] [expr {$cx+0.4}] [expr {$y-$h-1.5}]
    stack $cx [expr {$y-$h-1.1}] m4 m5
    if {$bottom_pin} { pin down $bottom $cx [expr {$y-$h-1.1}] m4 }
    if {$tank} {
        stack $cx $y m6 m7
        extent [expr {$y+$h}] [expr {$y-$h-1.5}]
    } else {
        set sy [expr {$y+$h+2.2}]
        rect m6 [expr {$cx-0.9}] [expr {$y+$w/2.0-1.2}] [expr {$cx+0.9}] $sy
        stack $cx $sy m4 m6
        pin up $top $cx $sy m4
        extent [expr {$sy+1.1}] [expr {$y-$h-1.5}]
    }
}
proc item_cap {x y name} {
    global item_gap
    set w [param $name w]
    cap_at [expr {$x + $w/2.0 + 0.6}] $y $name
    return [expr {$x + $w + 1.2 + 1.0 + $item_gap}]
}

# differential pair: eight npn13G2 cells a side in two rows of four, collectors on Metal3 to the tank
# lines, bases on Metal2, emitters on a Metal3 bar in each row and Metal4 drops through both rows
proc item_pair {x y} {
    global tank_x npn_pitch
    set columns 4
    set upper [expr {$y + 3.75}]
    set lower [expr {$y - 3.75}]
    set far [expr {4.0 + $npn_pitch * ($columns - 1)}]
    foreach side {-1 1} q {xq1 xq2} {
        lassign [device $q nets] c b e
        set centers {}
        for {set i 0} {$i < $columns} {incr i} { lappend centers [expr {$side * (4.0 + $npn_pitch * $i)}] }
        foreach yr [list $upper $lower] {
            foreach cx $centers {
                place npn13G2 $cx $yr
                rect m2 [expr {$cx-0.8}] [expr {$yr+1.02}] [expr {$cx+0.8}] [expr {$yr+1.25}]
                cut via1 [expr {$cx-0.7}] [expr {$yr+1.03}] [expr {$cx+0.7}] [expr {$yr+1.23}]
                cut via2 [expr {$cx-0.7}] [expr {$yr+1.03}] [expr {$cx+0.7}] [expr {$yr+1.23}]
                cut via1 [expr {$cx-0.7}] [expr {$yr-1.24}] [expr {$cx+0.7}] [expr {$yr-1.04}]
                rect m3 [expr {$cx-0.7}] [expr {$yr-0.6}] [expr {$cx+0.7}] [expr {$yr+0.6}]
                cut via2 [expr {$cx-0.6}] [expr {$yr-0.5}] [expr {$cx+0.6}] [expr {$yr+0.5}]
                cut_square via3 $cx $yr 0.8
            }
            hwire m3 [expr {$yr+1.13}] [lindex $centers 0] [lindex $centers end] 0.3
            rect m2 [expr {$side*0.5}] [expr {$yr-1.30}] [expr {$side*($far+0.8)}] [expr {$yr-1.04}]
            stack [expr {$side*$tank_x}] [expr {$yr+1.13}] m3 m7
        }
        foreach cx $centers { pin down $e $cx [expr {$upper + 0.5}] m4wide }
        rect m2 [expr {$side*0.38}] [expr {$lower-1.30}] [expr {$side*0.62}] [expr {$upper-1.04}]
        pin up $b [expr {$side*0.5}] [expr {$upper-1.14}] m2bus
    }
    foreach yr [list $upper $lower] { hwire m3 $yr -$far $far 0.6 }

    # guard ring
    set gx [expr {$far + 5.0}]
    set gt [expr {$upper+5.0}]
    set gb [expr {$lower-4.6}]
    foreach {a b c d} [list -$gx $gb -$gx $gt  $gx $gb $gx $gt  -$gx $gb $gx $gb  -$gx $gt $gx $gt] {
        rect ptap [expr {$a-0.5}] [expr {$b-0.5}] [expr {$c+0.5}] [expr {$d+0.5}]
        rect m1 [expr {$a-0.5}] [expr {$b-0.5}] [expr {$c+0.5}] [expr {$d+0.5}]
        cut ptapc [expr {$a-0.3}] [expr {$b-0.3}] [expr {$c+0.3}] [expr {$d+0.3}]
    }
    pin down vss [expr {-$gx+1.0}] $gb
    extent [expr {$gt+0.6}] [expr {$gb-0.6}]
    return $lower
}

# Metal2 to Metal4 with a Metal3 pad of the least area
proc strap_stack {x y} {
    stack $x $y m2 m4
    square m3 $x $y 0.4
}

# bank switch on the axis, its plates wired inside the row: the drain strips (bank_p) drop to a Metal2
# strap below the device and the source strips (bank_n) rise over the gate contacts to a strap above it,
# so no wire of one plate runs beside one of the other. bank_p leaves the lower strap to the left on
# Metal4 under its capacitor to the plate resistor, bank_n the upper strap to the right; each meets its
# capacitor's bottom plate by a Metal4 drop under that plate. The gate contact is taken out left of the
# strips. Only the gate and the substrate taps join the channels.
proc item_switch {y k} {
    global tank_x
    set name xmb$k
    lassign [device $name nets] d g s b
    lassign [mos_fingers $name] nf finger
    set l [param $name l]
    set pitch [expr {$l + 0.38}]
    set outer [expr {$nf * $pitch / 2.0}]
    set half [expr {$outer + 0.15}]
    place [mos_cell n $finger $l $nf] 0 $y
    set yc [expr {$y - 0.095}]
    set top [expr {$yc + $finger / 2.0}]
    set bottom [expr {$yc - $finger / 2.0}]
    set yg [expr {$top + 0.22}]
    set upper [expr {$yg + 0.6}]
    set lower [expr {$bottom - 0.6}]
    for {set i 0} {$i <= $nf} {incr i} {
        set sx [expr {-$outer + $i * $pitch}]
        if {$i % 2} {
            cut_square via1 $sx [expr {$top - 0.3}] 0.2
            vwire m2 $sx [expr {$top - 0.35}] $upper 0.24
        } else {
            cut_square via1 $sx [expr {$bottom + 0.3}] 0.2
            vwire m2 $sx [expr {$bottom + 0.35}] $lower 0.24
        }
    }
    set first_s [expr {-$outer + $pitch}]
    set last_s [expr {$outer - $pitch}]
    hwire m2 $upper $first_s $last_s 0.3
    hwire m2 $lower -$outer $outer 0.3

    # gate: the contact bar runs on past the first strip to a pad of its own
    set gx [expr {-$outer - 0.45}]
    rect m1 [expr {-$outer}] [expr {$yg - 0.08}] $gx [expr {$yg + 0.08}]
    rect m1 [expr {$gx - 0.15}] [expr {$yg - 0.18}] [expr {$gx + 0.15}] [expr {$yg + 0.18}]
    pin up $g $gx $yg

    # plates: bank_p from the lower strap to the left, bank_n from the upper strap to the right
    set hp [expr {[param xcb${k}p w] / 2.0 + 0.6}]
    set hn [expr {[param xcb${k}n w] / 2.0 + 0.6}]
    lassign [item_fold [expr {-$tank_x - 7.5}] $y xrb${k}p -1 0] rpx rpy
    lassign [item_fold [expr {$tank_x + 7.5}] $y xrb${k}n 1 0] rnx rny
    foreach {x1 y1 x2} [list -$outer $lower $rpx  $last_s $upper $tank_x] {
        strap_stack $x1 $y1
        hwire m4 $y1 $x1 $x2 0.5
    }
    vwire m4 -$tank_x $lower [expr {$y - $hp - 1.1}] 0.5
    vwire m4 $tank_x $upper [expr {$y - $hn - 1.1}] 0.5
    hwire m4 $lower $tank_x $rnx 0.5
    foreach {rx ry} [list $rpx $rpy $rnx $rny] {
        strap_stack $rx $lower
        cut_square via1 $rx $ry 0.2
        vwire m2 $rx $lower [expr {$ry + 0.05}] 0.24
    }
    extent [expr {$upper + 0.5}] [expr {$lower - 0.5}]
    return [expr {2 * $half}]
}

# fixed capacitor between the lines: top plate to tank_p on TopMetal1, bottom plate to tank_n on Metal5
proc item_fixed {y} {
    global xcf_side tank_x
    lassign [device xcf nets] top bottom
    if {abs([param xcf w] - $xcf_side) > 1e-6} { error "xcf differs from the schematic" }
    place [gencell cap_cmim w $xcf_side l $xcf_side] 0 $y
    set h [expr {$xcf_side / 2.0}]
    rect m6 [expr {-$tank_x}] [expr {$y-1.3}] [expr {-$h+1.0}] [expr {$y+1.3}]
    stack [expr {-$tank_x}] $y m6 m7
    rect m5 [expr {$h}] [expr {$y-0.8}] [expr {$tank_x}] [expr {$y+0.8}]
    stack [expr {$tank_x}] $y m5 m7
    extent [expr {$y+$h+0.6}] [expr {$y-$h-0.6}]
}

# dac units in common-centroid order: each device is point-symmetric about the array centre
proc dac_order {} {
    global dac_side
    set total [expr {$dac_side * $dac_side}]
    set half [expr {$total / 2}]
    set names {xmt0 xmt1 xmt2 xmt3 xmt4 xmg}
    set pairs {}
    foreach name $names {
        set units [expr {int(round([param $name w] / 7.2))}]
        if {$name eq "xmt0"} { incr units -1 }
        lappend pairs [expr {$units / 2}]
    }
    set given [lrepeat [llength $names] 0]
    set order [lrepeat $total ""]
    for {set slot 0} {$slot < $half} {incr slot} {
        set best -1
        set lead -1e9
        foreach name $names want $pairs done $given i [lsort -integer [lsearch -all $names *]] {
            set ahead [expr {double($want) * ($slot + 1) / $half - $done}]
            if {$done < $want && $ahead > $lead} {
                set lead $ahead
                set best $i
            }
        }
        lset given $best [expr {[lindex $given $best] + 1}]
        lset order $slot [lindex $names $best]
        lset order [expr {$total - 1 - $slot}] [lindex $names $best]
    }
    lset order $half xmt0
    return $order
}

# substrate taps at both ends and between columns 4 and 5 and 13 and 14, and a dummy unit on vss
# at each end of a row and in the rows above and below the array, so every unit sees a neighbour
proc item_dac_row {y row} {
    global dac_order dac_side unit_pitch
    set gap [expr {$unit_pitch - 3.26}]
    set x [expr {-((($dac_side + 2) * $unit_pitch) + 3 * (1.0 + $gap) + 1.0) / 2.0}]
    set x [expr {[item_tap $x $y] - 1.6 + $gap}]
    for {set j -1} {$j <= $dac_side} {incr j} {
        if {$j == 5 || $j == 14} { set x [expr {[item_tap $x $y] - 1.6 + $gap}] }
        if {$row < 0 || $row >= $dac_side || $j < 0 || $j >= $dac_side} {
            lassign {vss "" vss vss} d g s b
        } else {
            lassign [device [lindex $dac_order [expr {$row * $dac_side + $j}]] nets] d g s b
        }
        set x [expr {$x + [mos_at n $x $y 1.8 0.36 4 $d $g $s $b] + $gap}]
    }
    item_tap $x $y
}

# rows: the core stack holds the tank, the pair and the dac from the top edge down, and the support
# stack stands right of the dac
set rows {}
lappend rows {core fixed}
foreach k {0 1 2 3} { lappend rows [list core bank $k] }
foreach k {0 1 2 3} { lappend rows [list core varactor $k] }
lappend rows {core coupling}
lappend rows {core pair}
for {set r -1} {$r <= $dac_side} {incr r} { lappend rows [list core dac $r] }
lappend rows {support support tap xmdc xmd xmm xmc xmsn xmsc xmsr xmsk xmskc xmp1 xmp2 xmsd xmsp xmsq}
set row {support support tap}
foreach k {0 1 2 3 4} { lappend row xms$k xmo$k }
lappend rows $row
set row {support support tap}
foreach k {0 1 2 3 4} { lappend row xmci${k}n xmci${k}p xmcr${k}n xmcr${k}p }
lappend rows $row
set row {support support tap}
foreach k {0 1 2 3} { lappend row xmbi${k}n xmbi${k}p xmbm${k}n xmbm${k}p xmbr${k}n xmbr${k}p xmpl$k }
lappend rows $row
set row {support support tap}
foreach k {0 1 2 3} { lappend row xrpu$k xrpd$k }
foreach k {0 1 2 3} { lappend row xrq$k }
lappend rows $row
set row {support support tap}
foreach k {0 1 2 3} { lappend row xrcl$k }
lappend row xrvf xrs0 xrs1 xrs2 xrs3 xrst
lappend rows $row
set row {support support tap}
foreach k {0 1 2 3} { lappend row xcpl$k xcgd$k }
lappend rows $row
set row {support support tap}
foreach k {0 1 2 3} { lappend row xcq$k }
lappend rows $row
lappend rows {support support tap xc3 xcvfa xcvfb}

set support_left 48.0
set support_right $support_left
set core_left -78.0
set varactor_groups {{xmv0pa xmv0pb xmv0pc} {xmv1pa xmv1pb} {xmv2pa xmv2pb xmv2pc} {xmv3pa xmv3pb xmv3pc}}

proc draw_row {y content} {
    global tank_x support_left support_right varactor_groups item_gap tap_reach
    set kind [lindex $content 0]
    switch $kind {
        fixed { item_fixed $y }
        bank {
            set k [lindex $content 1]
            cap_at -$tank_x $y xcb${k}p 1 0
            cap_at $tank_x $y xcb${k}n 1 0
            set width [item_switch $y $k]
            item_tap [expr {-$width / 2.0 - 2.6}] $y
            item_tap [expr {$width / 2.0 + 1.6}] $y
        }
        varactor {
            set k [lindex $content 1]
            cap_at -$tank_x $y xck${k}p 1
            cap_at $tank_x $y xck${k}n 1
            set left [lindex $varactor_groups $k]
            set right [lreverse [string map {p n} $left]]
            set inner [expr {$tank_x + 9.0}]
            set width 4.4
            foreach name $left {
                lassign [mos_fingers $name] nf finger
                set width [expr {$width + $nf * ([param $name l] + 0.38) + 1.32 + 0.6}]
            }
            set width [expr {$width - 0.6}]
            item_varactors [expr {-$inner - $width}] $y $left
            item_varactors $inner $y $right
            item_fold [expr {-$inner - $width - 3.0}] $y xrv${k}p -1
            item_fold [expr {$inner + $width + 3.0}] $y xrv${k}n 1
        }
        coupling {
            cap_at -$tank_x $y xc2 1
            cap_at $tank_x $y xc1 1
            item_res -9.0 $y xr1
            item_res 8.1 $y xr2
        }
        pair { item_pair 0 $y }
        dac { item_dac_row $y [lindex $content 1] }
        support {
            set x $support_left
            set last_tap $x
            foreach name [lrange $content 1 end] {
                if {$name eq "tap" || $x - $last_tap > $tap_reach} {
                    set x [item_tap $x $y]
                    set last_tap $x
                }
                if {$name ne "tap"} {
                    switch [device $name model] {
                        rppd { set x [item_res $x $y $name] }
                        cap_cmim { set x [item_cap $x $y $name] }
                        default { set x [item_mos $x $y $name] }
                    }
                }
            }
            set support_right [expr {max($support_right, $x)}]
        }
    }
}

set dac_order [dac_order]

# first pass: extents and pins of every row, drawn at y = 0
set row_top {}
set row_bottom {}
set row_channel {}
set stack_rows [dict create core 0 support 0]
set row_index 0
foreach entry $rows {
    set stack [lindex $entry 0]
    lappend row_channel [list $stack [dict get $stack_rows $stack]]
    dict incr stack_rows $stack
    set extent_top 0
    set extent_bottom 0
    draw_row 0 [lrange $entry 1 end]
    lappend row_top $extent_top
    lappend row_bottom $extent_bottom
    incr row_index
}

# tracks: channel c of a stack lies above its row c; its upper group serves the row above, its lower
# group the row below, and a net on both sides has one track between them
proc net_width {net} {
    global wide_nets
    if {[dict exists $wide_nets $net]} { return [dict get $wide_nets $net] }
    return 0.3
}
proc spine_width {net} {
    global wide_spines
    if {[dict exists $wide_spines $net]} { return [dict get $wide_spines $net] }
    return [net_width $net]
}

# one via where a track meets a spine or a wide drop, with as many cuts as the narrower one holds
proc join_via {x y w} {
    set size [expr {max(0.2, $w - 0.2)}]
    cut_square via3 $x $y $size
}
proc pin_channel {r dir} {
    global row_channel
    lassign [lindex $row_channel $r] stack pos
    return "$stack:[expr {$dir eq "up" ? $pos : $pos + 1}]"
}
set channel_nets [dict create]
foreach p $pins {
    lassign $p r dir net
    set group [expr {$dir eq "up" ? "lower" : "upper"}]
    dict lappend channel_nets "[pin_channel $r $dir] $group" $net
}
proc track_key {c group net} {
    global channel_nets
    if {[dict exists $channel_nets "$c upper"] && [dict exists $channel_nets "$c lower"]
            && [lsearch [dict get $channel_nets "$c upper"] $net] >= 0
            && [lsearch [dict get $channel_nets "$c lower"] $net] >= 0} {
        return "$c both $net"
    }
    return "$c $group $net"
}

proc stack_place {stack y} {
    global rows row_top row_bottom row_channel channel_nets track_y row_y track_space
    set indices {}
    for {set r 0} {$r < [llength $rows]} {incr r} {
        if {[lindex $rows $r 0] eq $stack} { lappend indices $r }
    }
    for {set c 0} {$c <= [llength $indices]} {incr c} {
        foreach group {upper both lower} {
            set nets {}
            foreach side {upper lower} {
                if {![dict exists $channel_nets "$stack:$c $side"]} { continue }
                foreach net [lsort -unique [dict get $channel_nets "$stack:$c $side"]] {
                    if {[lindex [track_key $stack:$c $side $net] 1] eq $group} { lappend nets $net }
                }
            }
            set nets [lsort -unique $nets]
            foreach net {vss tail vctrl} {
                set i [lsearch $nets $net]
                if {$i >= 0} { set nets [linsert [lreplace $nets $i $i] 0 $net] }
            }
            foreach net $nets {
                set w [net_width $net]
                set y [expr {$y - $w / 2.0}]
                dict set track_y "$stack:$c $group $net" $y
                set y [expr {$y - $w / 2.0 - $track_space}]
            }
        }
        if {$c < [llength $indices]} {
            set r [lindex $indices $c]
            set y [expr {$y - 0.8 - [lindex $row_top $r]}]
            lset row_y $r $y
            set y [expr {$y + [lindex $row_bottom $r] - 0.8}]
        }
    }
    return $y
}
set track_y [dict create]
set row_y [lrepeat [llength $rows] 0]
set core_end [stack_place core -1.0]
set pair_row [lsearch -exact $rows {core pair}]
set support_end [stack_place support [expr {[lindex $row_y $pair_row] + [lindex $row_bottom $pair_row] - 1.0}]]

# second pass: draw
load osc_core -silent
box 0 0 0 0
set drawing 1
set pins {}
set row_index 0
foreach entry $rows y $row_y {
    draw_row $y [lrange $entry 1 end]
    incr row_index
}

# pin wires, Metal2 (or Metal4 from a stack) to the track
set track_span [dict create]
set track_vias [dict create]
foreach p $pins {
    lassign $p r dir net x y layer
    set group [expr {$dir eq "up" ? "lower" : "upper"}]
    set key [track_key [pin_channel $r $dir] $group $net]
    set ty [dict get $track_y $key]
    if {$layer in {m2 m2bus}} {
        if {$layer eq "m2"} { cut_square via1 $x $y 0.2 }
        vwire m2 $x [expr {$y + ($ty > $y ? -0.05 : 0.05)}] [expr {$ty + ($ty > $y ? 0.05 : -0.05)}] 0.24

        # a stub next to another one of its net shares that one's via
        set near ""
        if {[dict exists $track_vias $key]} {
            foreach other [dict get $track_vias $key] {
                if {abs($other - $x) < 0.5} { set near $other }
            }
        }
        if {$near eq ""} {
            cut_square via2 $x $ty 0.2
            dict lappend track_vias $key $x
        } else {
            hwire m2 $ty $x $near 0.24
        }
    } elseif {$layer eq "m4wide"} {
        vwire m4 $x $y $ty 1.0
        join_via $x $ty [expr {min(1.0, [net_width $net])}]
    } elseif {$layer eq "m4"} {
        vwire m4 $x $y $ty 0.3
        cut_square via3 $x $ty 0.2
    } else {
        error "pin on $layer"
    }
    dict lappend track_span $key $x
}

# spines on Metal4 join the tracks of a net, left of the core stack and right of the support
# stack, and a net in both stacks crosses below them on a Metal3 track of its own
set ports {vctrl band0 band1 band2 band3 code0 code1 code2 code3 code4 ibias vbase vvar vcc vdd vss}
set net_tracks [dict create]
dict for {key xs} $track_span {
    lassign [split [lindex $key 0] :] stack
    dict lappend net_tracks "$stack [lindex $key 2]" $key
}
proc tracks_of {stack net} {
    global net_tracks
    if {[dict exists $net_tracks "$stack $net"]} { return [dict get $net_tracks "$stack $net"] }
    return {}
}
set nets {}
dict for {key keys} $net_tracks { lappend nets [lindex $key 1] }
# vss runs between vctrl and vcc, so supply noise does not couple into the control line
set nets [lsort -unique $nets]
foreach net {vss vctrl} {
    set i [lsearch $nets $net]
    if {$i >= 0} { set nets [lreplace $nets $i $i] }
}
set nets [linsert $nets [expr {[lsearch $nets vcc] + 1}] vss vctrl]
set spine_x [dict create]
set shared {}
set left [expr {$core_left - 2.0}]
set right [expr {$support_right + 2.0}]
foreach net $nets {
    set core_count [llength [tracks_of core $net]]
    set support_count [llength [tracks_of support $net]]
    set port [expr {[lsearch $ports $net] >= 0}]
    if {$core_count && $support_count} { lappend shared $net }
    set w [spine_width $net]
    if {($core_count && $support_count) || $core_count > 1 || ($port && !$support_count)} {
        set left [expr {$left - $w / 2.0}]
        dict set spine_x "core $net" $left
        set left [expr {$left - $w / 2.0 - $spine_space}]
    }
    if {($core_count && $support_count) || $support_count > 1 || ($port && !$core_count)} {
        set right [expr {$right + $w / 2.0}]
        dict set spine_x "support $net" $right
        set right [expr {$right + $w / 2.0 + $spine_space}]
    }
}
set y [expr {min($core_end, $support_end) - 1.0}]
foreach net $shared {
    set w [net_width $net]
    set y [expr {$y - $w / 2.0}]
    dict set track_y "bottom $net" $y
    set lo [dict get $spine_x "core $net"]
    set hi [dict get $spine_x "support $net"]
    hwire m3 $y $lo $hi $w
    join_via $lo $y $w
    join_via $hi $y $w
    set y [expr {$y - $w / 2.0 - $bottom_space}]
}
dict for {key xs} $track_span {
    lassign [split [lindex $key 0] :] stack
    set net [lindex $key 2]
    set ty [dict get $track_y $key]
    set lo [tcl::mathfunc::min {*}$xs]
    set hi [tcl::mathfunc::max {*}$xs]
    if {[dict exists $spine_x "$stack $net"]} {
        set sx [dict get $spine_x "$stack $net"]
        if {$stack eq "core"} { set lo $sx } else { set hi $sx }
        join_via $sx $ty [net_width $net]
    }
    hwire m3 $ty $lo $hi [net_width $net]
}
set spine_top [dict create]
dict for {key sx} $spine_x {
    lassign $key stack net
    set ys {}
    foreach track [tracks_of $stack $net] { lappend ys [dict get $track_y $track] }
    if {[lsearch $shared $net] >= 0} { lappend ys [dict get $track_y "bottom $net"] }
    dict set spine_top $key [tcl::mathfunc::max {*}$ys]
    set w [spine_width $net]
    vwire m4 $sx [expr {[tcl::mathfunc::max {*}$ys] + $w / 2.0}] [expr {[tcl::mathfunc::min {*}$ys] - $w / 2.0}] $w
}

# tank lines on TopMetal2 from the top edge to the lower collector stacks
set pair_y [lindex $row_y $pair_row]
foreach side {-1 1} {
    set cx [expr {$side * $tank_x}]
    rect m7 [expr {$cx - $tank_width/2.0}] [expr {$pair_y - 3.75 + 1.13 - 1.3}] [expr {$cx + $tank_width/2.0}] 0
}

paint_cuts

# ports
proc port_label {name layer x y} {
    box [format %.3f $x]um [format %.3f $y]um [format %.3f $x]um [format %.3f $y]um
    label $name FreeSans 0.5 0 0 0 c $layer
    port make
}
port_label tank_p m7 [expr {-$tank_x}] -0.5
port_label tank_n m7 $tank_x -0.5
foreach net $ports {
    foreach stack {core support} {
        if {[dict exists $spine_x "$stack $net"]} {
            port_label $net m4 [dict get $spine_x "$stack $net"] [dict get $spine_top "$stack $net"]
            break
        }
    }
}

gds write $output
puts "spines: [llength [dict keys $spine_x]], shared nets: $shared"
select top cell
puts "osc_core: [box width] x [box height] um"
quit -noprompt
