# osc_core layout for IHP SG13G2, built by make layout from the project root

# side of the fixed tank capacitor xcf, trimmed after extraction
set xcf_side 11.97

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
set wide_nets {vss 1.0 tail 1.0 vcc 0.6 vctrl 0.6 tail_bias 0.6}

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

proc item_mos {x y name {units 1}} {
    global item_gap
    lassign [device $name nets] d g s b
    set model [device $name model]
    lassign [mos_fingers $name] nf finger
    set l [param $name l]
    if {$model eq "sg13_lv_pmos"} {
        set style p
    } else {
        if {$b ne "vss"} { error "$name: an nmos body off the substrate" }
        set style n
    }
    set nf [expr {$nf / $units}]
    for {set u 0} {$u < $units} {incr u} {
        set x [expr {$x + [mos_at $style $x $y $finger $l $nf $d $g $s $b] + $item_gap}]
    }
    return $x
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
proc item_fold {inner y name side} {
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
    pin down $bottom $inside [expr {$y - 0.85}]
    extent [expr {$y + 1.4}] [expr {$y - 1.4}]
}

# mim capacitor: the top plate rises on TopMetal1 to a stack beside the bottom plate
proc cap_at {cx y name {tank 0}} {
    lassign [device $name nets] top bottom
    set w [param $name w]
    place [gencell cap_cmim w $w l $w] $cx $y
    set h [expr {$w / 2.0 + 0.6}]
    rect m5 [expr {$cx-0.4}] [expr {$y-$h+0.3}] [expr {$cx+0.4}] [expr {$y-$h-1.5}]
    stack $cx [expr {$y-$h-1.1}] m4 m5
    pin down $bottom $cx [expr {$y-$h-1.1}] m4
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

# differential pair: eight npn13G2 cells a side, collectors on Metal3 to the tank lines,
# bases on Metal2, emitters on one Metal3 tail bar
proc item_pair {x y} {
    global tank_x npn_pitch
    set count 8
    foreach side {-1 1} q {xq1 xq2} {
        lassign [device $q nets] c b e
        set centers {}
        for {set i 0} {$i < $count} {incr i} { lappend centers [expr {$side * (4.0 + $npn_pitch * $i)}] }
        foreach cx $centers {
            place npn13G2 $cx $y
            rect m2 [expr {$cx-0.8}] [expr {$y+1.02}] [expr {$cx+0.8}] [expr {$y+1.25}]
            cut via1 [expr {$cx-0.7}] [expr {$y+1.03}] [expr {$cx+0.7}] [expr {$y+1.23}]
            cut via2 [expr {$cx-0.7}] [expr {$y+1.03}] [expr {$cx+0.7}] [expr {$y+1.23}]
            cut via1 [expr {$cx-0.7}] [expr {$y-1.24}] [expr {$cx+0.7}] [expr {$y-1.04}]
            square m3 $cx $y 0.7
            cut_square via2 $cx $y 0.5
            cut_square via3 $cx $y 0.2
            pin down $e $cx [expr {$y + 0.15}] m4
        }
        set far [lindex $centers end]
        hwire m3 [expr {$y+1.13}] [lindex $centers 0] $far 0.3
        rect m2 [expr {$side*0.5}] [expr {$y-1.30}] [expr {$far+$side*0.8}] [expr {$y-1.04}]
        pin up $b [expr {$side*0.5}] [expr {$y-1.14}] m2bus
        stack [expr {$side*$tank_x}] [expr {$y+1.13}] m3 m7
    }
    set far [expr {4.0 + $npn_pitch * ($count - 1)}]
    hwire m3 $y -$far $far 0.6

    # guard ring
    set gx [expr {$far + 5.0}]
    set gt [expr {$y+5.0}]
    set gb [expr {$y-4.6}]
    foreach {a b c d} [list -$gx $gb -$gx $gt  $gx $gb $gx $gt  -$gx $gb $gx $gb  -$gx $gt $gx $gt] {
        rect ptap [expr {$a-0.5}] [expr {$b-0.5}] [expr {$c+0.5}] [expr {$d+0.5}]
        rect m1 [expr {$a-0.5}] [expr {$b-0.5}] [expr {$c+0.5}] [expr {$d+0.5}]
        cut ptapc [expr {$a-0.3}] [expr {$b-0.3}] [expr {$c+0.3}] [expr {$d+0.3}]
    }
    pin down vss [expr {-$gx+1.0}] $gb
    extent [expr {$gt+0.6}] [expr {$gb-0.6}]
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

# substrate taps at both ends and between columns 4 and 5 and 13 and 14
proc item_dac_row {y row} {
    global dac_order dac_side unit_pitch
    set gap [expr {$unit_pitch - 3.26}]
    set x [expr {-(($dac_side * $unit_pitch) + 3 * (1.0 + $gap) + 1.0) / 2.0}]
    set x [expr {[item_tap $x $y] - 1.6 + $gap}]
    for {set j 0} {$j < $dac_side} {incr j} {
        if {$j == 5 || $j == 14} { set x [expr {[item_tap $x $y] - 1.6 + $gap}] }
        set name [lindex $dac_order [expr {$row * $dac_side + $j}]]
        lassign [device $name nets] d g s b
        set x [expr {$x + [mos_at n $x $y 1.8 0.36 4 $d $g $s $b] + $gap}]
    }
    item_tap $x $y
}

# rows, top to bottom
set rows {}
lappend rows {fixed}
foreach k {0 1 2 3} {
    lappend rows [list bank $k]
}
foreach k {0 1 2 3} {
    lappend rows [list varactor $k]
}
lappend rows {coupling}
lappend rows {pair}
for {set r 0} {$r < $dac_side} {incr r} { lappend rows [list dac $r] }
lappend rows {support tap xmdc xmd xmm xmc xmsn xmsc xmsk xmskc xmp1 xmp2 xmsd xmsp}
set row {support tap}
foreach k {0 1 2 3 4} { lappend row xms$k xmo$k }
lappend rows $row
set row {support tap}
foreach k {0 1 2 3 4} { lappend row xmci${k}n xmci${k}p xmcr${k}n xmcr${k}p }
lappend rows $row
set row {support tap}
foreach k {0 1 2 3} { lappend row xmbi${k}n xmbi${k}p xmbm${k}n xmbm${k}p xmbr${k}n xmbr${k}p xmpl$k }
lappend rows $row
set row {support tap}
foreach k {0 1 2 3} { lappend row xrpu$k xrpd$k }
lappend rows $row
set row {support tap}
foreach k {0 1 2 3} { lappend row xrcl$k }
lappend row xrvf xrs0 xrs1 xrs2 xrs3 xrst
lappend rows $row
set row {support tap}
foreach k {0 1 2 3} { lappend row xcpl$k xcgd$k xcs$k }
lappend rows $row
lappend rows {support tap xc3 xcvfa xcvfb}

set support_left -78.0
set varactor_groups {{xmv0pa xmv0pb xmv0pc} {xmv1pa xmv1pb} {xmv2pa xmv2pb xmv2pc} {xmv3pa xmv3pb xmv3pc}}

proc draw_row {y content} {
    global tank_x support_left varactor_groups item_gap tap_reach
    set kind [lindex $content 0]
    switch $kind {
        fixed { item_fixed $y }
        bank {
            set k [lindex $content 1]
            cap_at -$tank_x $y xcb${k}p 1
            cap_at $tank_x $y xcb${k}n 1
            lassign [mos_fingers xmb$k] nf finger
            set width [expr {$nf * (0.13 + 0.38) + 0.3}]
            item_mos [expr {-$width / 2.0}] $y xmb$k
            item_tap [expr {-$width / 2.0 - 2.6}] $y
            item_tap [expr {$width / 2.0 + 1.6}] $y
            item_fold [expr {-$tank_x - 7.5}] $y xrb${k}p -1
            item_fold [expr {$tank_x + 7.5}] $y xrb${k}n 1
        }
        varactor {
            set k [lindex $content 1]
            cap_at -$tank_x $y xck${k}p 1
            cap_at $tank_x $y xck${k}n 1
            set left [lindex $varactor_groups $k]
            set right [string map {p n} $left]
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
            item_res 8.3 $y xr2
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
        }
    }
}

set dac_order [dac_order]

# first pass: extents and pins of every row, drawn at y = 0
set row_top {}
set row_bottom {}
set row_index 0
foreach content $rows {
    set extent_top 0
    set extent_bottom 0
    draw_row 0 $content
    lappend row_top $extent_top
    lappend row_bottom $extent_bottom
    incr row_index
}

# tracks: channel c lies above row c; its upper group serves the row above, its lower group the row below
proc net_width {net} {
    global wide_nets
    if {[dict exists $wide_nets $net]} { return [dict get $wide_nets $net] }
    return 0.3
}
set channel_nets [dict create]
foreach p $pins {
    lassign $p r dir net
    set c [expr {$dir eq "up" ? $r : $r + 1}]
    set group [expr {$dir eq "up" ? "lower" : "upper"}]
    dict lappend channel_nets "$c $group" $net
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
set row_count [llength $rows]
set track_y [dict create]
set row_y {}
set y -1.0
for {set c 0} {$c <= $row_count} {incr c} {
    foreach group {upper both lower} {
        set nets {}
        foreach side {upper lower} {
            if {![dict exists $channel_nets "$c $side"]} { continue }
            foreach net [lsort -unique [dict get $channel_nets "$c $side"]] {
                set key [track_key $c $side $net]
                if {[lindex $key 1] eq $group} { lappend nets $net }
            }
        }
        set nets [lsort -unique $nets]
        foreach net {vss tail} {
            set i [lsearch $nets $net]
            if {$i >= 0} { set nets [linsert [lreplace $nets $i $i] 0 $net] }
        }
        foreach net $nets {
            set w [net_width $net]
            set y [expr {$y - $w / 2.0}]
            dict set track_y "$c $group $net" $y
            set y [expr {$y - $w / 2.0 - $track_space}]
        }
    }
    if {$c < $row_count} {
        set y [expr {$y - 0.8 - [lindex $row_top $c]}]
        lappend row_y $y
        set y [expr {$y + [lindex $row_bottom $c] - 0.8}]
    }
}
set bottom_edge $y

# second pass: draw
load osc_core -silent
box 0 0 0 0
set drawing 1
set pins {}
set row_index 0
foreach content $rows y $row_y {
    draw_row $y $content
    incr row_index
}

# pin wires, Metal2 (or Metal4 from a stack) to the track
set track_span [dict create]
set track_vias [dict create]
foreach p $pins {
    lassign $p r dir net x y layer
    set c [expr {$dir eq "up" ? $r : $r + 1}]
    set group [expr {$dir eq "up" ? "lower" : "upper"}]
    set key [track_key $c $group $net]
    set ty [dict get $track_y $key]
    if {$layer ne "m4"} {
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
    } else {
        vwire m4 $x $y $ty 0.3
        cut_square via3 $x $ty 0.2
    }
    dict lappend track_span $key $x
}

# spines on Metal4 left of the rows join the tracks of a net
set spine_x [dict create]
set net_tracks [dict create]
dict for {key xs} $track_span {
    dict lappend net_tracks [lindex $key 2] $key
}
set x [expr {$support_left - 2.0}]
foreach net [lsort [dict keys $net_tracks]] {
    set keys [dict get $net_tracks $net]
    set ports {tank_p tank_n vctrl band0 band1 band2 band3 code0 code1 code2 code3 code4 ibias vbase vvar vcc vdd vss}
    if {[llength $keys] < 2 && [lsearch $ports $net] < 0} { continue }
    set w [net_width $net]
    set x [expr {$x - $w / 2.0}]
    dict set spine_x $net $x
    set x [expr {$x - $w / 2.0 - $spine_space}]
}
set left_edge $x
dict for {key xs} $track_span {
    set net [lindex $key 2]
    set ty [dict get $track_y $key]
    set w [net_width $net]
    set lo [tcl::mathfunc::min {*}$xs]
    set hi [tcl::mathfunc::max {*}$xs]
    if {[dict exists $spine_x $net]} {
        set sx [dict get $spine_x $net]
        set lo $sx
        cut_square via3 $sx $ty 0.2
    }
    hwire m3 $ty $lo $hi $w
}
set spine_top [dict create]
foreach net [dict keys $spine_x] {
    set sx [dict get $spine_x $net]
    set ys {}
    foreach key [dict get $net_tracks $net] { lappend ys [dict get $track_y $key] }
    dict set spine_top $net [tcl::mathfunc::max {*}$ys]
    vwire m4 $sx [expr {[dict get $spine_top $net] + 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] [net_width $net]
}

# tank lines on TopMetal2 from the top edge to the collector stacks
set pair_y [lindex $row_y [lsearch $rows pair]]
foreach side {-1 1} {
    set cx [expr {$side * $tank_x}]
    rect m7 [expr {$cx - $tank_width/2.0}] [expr {$pair_y + 1.13 - 1.3}] [expr {$cx + $tank_width/2.0}] 0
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
foreach net {vctrl band0 band1 band2 band3 code0 code1 code2 code3 code4 ibias vbase vvar vcc vdd vss} {
    if {![dict exists $spine_x $net]} { error "port $net has no spine" }
    port_label $net m4 [dict get $spine_x $net] [dict get $spine_top $net]
}

select top cell
puts "osc_core: [box width] x [box height] um"
gds write $output
quit -noprompt
