# cbsc_core: common-centroid MIM array and its switch columns, drawn from the kit's generators.

set out build/layout
file mkdir $out
drc off
crashbackups stop
cellname create cbsc_core
load cbsc_core

# Kit generators draw in internal units and break under "units microns".
proc device {gen args} {
    units internal
    set name [magic::gencell_makecell sky130::$gen {*}$args]
    units microns
    return $name
}

proc place {cell inst x y} {
    getcell $cell child 0 0 parent $x $y
    identify $inst
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x1 $x2] x2 x1}
    if {$y1 > $y2} {lassign [list $y1 $y2] y2 y1}
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# via1 on a 0.23 um strip, both metals long in y so that neighbouring strips keep their spacing
proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    square via1 $x $y 0.26
}

# Buses run only between their lowest and highest via, which keeps the long m3 lines short.
proc reach {x y} {
    global reach_low reach_high
    set key [format %.3f $x]
    if {![info exists reach_low($key)] || $y < $reach_low($key)} {set reach_low($key) $y}
    if {![info exists reach_high($key)] || $y > $reach_high($key)} {set reach_high($key) $y}
}

# m2 stub end on a vertical m3 bus
proc via2 {x y} {
    reach $x $y
    rect m2 [expr {$x - 0.25}] [expr {$y - 0.14}] [expr {$x + 0.25}] [expr {$y + 0.14}]
    square via2 $x $y 0.28
}

# horizontal m4 end on a vertical m3 line
proc via3 {x y} {
    rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    square via3 $x $y 0.32
    reach $x $y
}

# m5 down to a vertical m3 bus
proc via43 {x y} {
    reach $x $y
    rect m5 [expr {$x - 0.9}] [expr {$y - 0.9}] [expr {$x + 0.9}] [expr {$y + 0.9}]
    square via4 $x $y 1.18
    square via3 $x $y 0.32
}

proc pin {name layer x y {inner 0}} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    if {!$inner} {port make}
}

# ---- capacitor array
# Active units in rows 0..3 and columns 0..3, dummies in row and column -1 and 4.
# Rows A B B A keep both pairs common-centroid; C1 takes the outer columns of an A row
# and the inner columns of a B row.
set unit [device sky130_fd_pr__cap_mim_m3_1 w 6.92 l 6.92 nx 1 ny 1]
units microns
set px 10.0
set py 10.0
set capx -0.73

set plan {
    {c1a c2a c2a c1a}
    {c2b c1b c1b c2b}
    {c2b c1b c1b c2b}
    {c1a c2a c2a c1a}
}
set count [dict create c1a 0 c2a 0 c1b 0 c2b 0]
for {set r -1} {$r <= 4} {incr r} {
    for {set c -1} {$c <= 4} {incr c} {
        set x [expr {$c * $px}]
        set y [expr {$r * $py}]
        if {$r >= 0 && $r <= 3 && $c >= 0 && $c <= 3} {
            set cap [lindex $plan $r $c]
            dict incr count $cap
            place $unit "XC[string range $cap 1 end][dict get $count $cap]" $x $y
        } else {
            place $unit "XDUM_${r}_${c}" $x $y
        }
    }
}

# Dummies: top plate tied to its own bottom strip, then to the avss ring on m3.
# The ring keeps 1.3 um from every bottom plate (capm.2b_a, capm.11).
set ring_l [expr {-$px - 6.0}]
set ring_r [expr {4 * $px + 6.0}]
set ring_b [expr {-$py - 5.3}]
set ring_t [expr {4 * $py + 5.3}]
rect m3 [expr {$ring_l - 0.3}] [expr {$ring_b - 0.3}] [expr {$ring_r + 0.3}] [expr {$ring_b + 0.3}]
rect m3 [expr {$ring_l - 0.3}] [expr {$ring_t - 0.3}] [expr {$ring_r + 0.3}] [expr {$ring_t + 0.3}]
rect m3 [expr {$ring_l - 0.3}] [expr {$ring_b - 0.3}] [expr {$ring_l + 0.3}] [expr {$ring_t + 0.3}]
rect m3 [expr {$ring_r - 0.3}] [expr {$ring_b - 0.3}] [expr {$ring_r + 0.3}] [expr {$ring_t + 0.3}]

for {set r -1} {$r <= 4} {incr r} {
    for {set c -1} {$c <= 4} {incr c} {
        if {$r >= 0 && $r <= 3 && $c >= 0 && $c <= 3} continue
        set x [expr {$c * $px}]
        set y [expr {$r * $py}]
        rect m4 [expr {$x + 2.4}] [expr {$y - 0.4}] [expr {$x + 3.95}] [expr {$y + 0.4}]
        if {$r == -1 || $r == 4} {
            set ry [expr {$r == -1 ? $ring_b : $ring_t}]
            rect m4 [expr {$x + 3.89}] $y [expr {$x + 4.37}] [expr {$ry + ($r == -1 ? -0.25 : 0.25)}]
            via3 [expr {$x + 4.13}] $ry
        } elseif {$c == -1} {
            rect m4 $ring_l [expr {$y - 0.25}] [expr {$x - 3.9}] [expr {$y + 0.25}]
            via3 $ring_l $y
        } else {
            rect m4 [expr {$x + 4.3}] [expr {$y - 0.25}] $ring_r [expr {$y + 0.25}]
            via3 $ring_r $y
        }
    }
}

# ---- bus columns and switch columns, left to right
# G1 summing nodes, G2a/G2b sources of columns 1 and 2, G3 bottom plates, G4 sources of column 3.
set groups {
    g1  {xa xb bc}
    col1 {}
    g2a {vcm vin avdd vout avss}
    g2b {vin avdd vout avss vrefp vcm vrefn}
    col2 {}
    g3  {b1a b2a b2b b1b}
    col3 {}
    g4  {vout vrefp vcm vrefn avss avdd}
}
set bus_pitch 1.0
set x [expr {$ring_r + 1.4}]
set prev ring
foreach {group nets} $groups {
    if {[string match col* $group]} {
        set x [expr {$x + 1.3}]
        set colx($group) $x
        set x [expr {$x + 3.0}]
    } else {
        # two bus groups side by side keep one and a half pitches apart
        if {$prev ne "ring" && ![string match col* $prev]} {set x [expr {$x + 1.5 * $bus_pitch}]}
        foreach net $nets {
            set busx($group,$net) $x
            lappend buses($net) $x
            set x [expr {$x + $bus_pitch}]
        }
        set x [expr {$x - $bus_pitch}]
    }
    set prev $group
}

# ---- switches
# inst generator w(per finger) l nf gate {strip nets}; two strips for nf=1 (left right),
# outer and middle for nf=2. Rows run bottom to top.
set col1 {
    {XTOP_AN nfet_01v8_lvt 1.5 0.15 1 gtop_a   {xa vcm}}
    {XTOP_AP pfet_01v8_lvt 3   0.35 1 gtop_a_p {xa vcm}}
    {XTOP_BN nfet_01v8_lvt 1.5 0.15 1 gtop_b   {xb vcm}}
    {XTOP_BP pfet_01v8_lvt 3   0.35 1 gtop_b_p {xb vcm}}
    {XBIT_IN nfet_01v8_lvt 0.5 0.15 1 gbit_vin   {bc vin}}
    {XBIT_IP pfet_01v8_lvt 1   0.35 1 gbit_vin_p {bc vin}}
    {XBIT_ON nfet_01v8_lvt 0.5 0.15 1 gbit_vout   {bc vout}}
    {XBIT_OP pfet_01v8_lvt 1   0.35 1 gbit_vout_p {bc vout}}
    {XPRE    nfet_01v8     4   0.15 1 gpreset {avss vout}}
}
set col2 {
    {XVIN_1AN nfet_01v8_lvt 1    0.15 1 gvin_a    {vin b1a}}
    {XVIN_2AN nfet_01v8_lvt 1    0.15 1 gvin_a    {vin b2a}}
    {XVIN_1AP pfet_01v8_lvt 2    0.35 1 gvin_a_p  {vin b1a}}
    {XVIN_2AP pfet_01v8_lvt 2    0.35 1 gvin_a_p  {vin b2a}}
    {XLD_1AN  nfet_01v8_lvt 4    0.15 2 gload_a   {b1a vout}}
    {XLD_2AN  nfet_01v8_lvt 4    0.15 2 gload_a   {b2a vout}}
    {XLD_1AP  pfet_01v8_lvt 6    0.35 2 gload_a_p {b1a vout}}
    {XLD_2AP  pfet_01v8_lvt 6    0.35 2 gload_a_p {b2a vout}}
    {XXF_AN   nfet_01v8_lvt 2.32 0.15 2 gxfer_a   {b1a vout}}
    {XXF_AP   pfet_01v8_lvt 3.48 0.35 2 gxfer_a_p {b1a vout}}
    {XRP_AP   pfet_01v8_lvt 4    0.35 1 grefp_a_p {vrefp b2a}}
    {XCM_AN   nfet_01v8_lvt 4    0.15 1 gvcm_a    {vcm b2a}}
    {XCM_AP   pfet_01v8_lvt 6    0.35 2 gvcm_a_p  {vcm b2a}}
    {XRN_AN   nfet_01v8_lvt 2    0.15 1 grefn_a   {vrefn b2a}}
}
set col3 {
    {XLD_1BN  nfet_01v8_lvt 4    0.15 2 gload_b   {b1b vout}}
    {XLD_2BN  nfet_01v8_lvt 4    0.15 2 gload_b   {b2b vout}}
    {XLD_1BP  pfet_01v8_lvt 6    0.35 2 gload_b_p {b1b vout}}
    {XLD_2BP  pfet_01v8_lvt 6    0.35 2 gload_b_p {b2b vout}}
    {XXF_BN   nfet_01v8_lvt 2.32 0.15 2 gxfer_b   {b1b vout}}
    {XXF_BP   pfet_01v8_lvt 3.48 0.35 2 gxfer_b_p {b1b vout}}
    {XRP_BP   pfet_01v8_lvt 4    0.35 1 grefp_b_p {b2b vrefp}}
    {XCM_BN   nfet_01v8_lvt 4    0.15 1 gvcm_b    {b2b vcm}}
    {XCM_BP   pfet_01v8_lvt 6    0.35 2 gvcm_b_p  {vcm b2b}}
    {XRN_BN   nfet_01v8_lvt 2    0.15 1 grefn_b   {b2b vrefn}}
}
# bus groups on each side of a column, and the side of its supply
array set left_group  {col1 g1  col2 g2b col3 g3}
array set right_group {col1 g2a col2 g3  col3 g4}

proc bus_side {column net} {
    global left_group right_group busx
    if {[info exists busx($left_group($column),$net)]} {
        return [list -1 $busx($left_group($column),$net)]
    }
    return [list 1 $busx($right_group($column),$net)]
}

# m2 stub from strips at y to the bus of net
proc stub {column net strips y} {
    lassign [bus_side $column $net] side bx
    set xs [lsort -real $strips]
    foreach sx $xs {via1 $sx $y}
    if {$side < 0} {
        rect m2 $bx [expr {$y - 0.13}] [lindex $xs end] [expr {$y + 0.13}]
    } else {
        rect m2 [lindex $xs 0] [expr {$y - 0.13}] $bx [expr {$y + 0.13}]
    }
    via2 $bx $y
}

proc stub_supply {column net x y} {
    lassign [bus_side $column $net] side bx
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 $x [expr {$y - 0.13}] $bx [expr {$y + 0.13}]
    via2 $bx $y
}

set row_gap 2.2
set col_base [expr {-$py - 3.0}]
set top_of_columns $col_base
set gate_pins {}
foreach column {col1 col2 col3} {
    set cx $colx($column)
    lassign [bus_side $column avss] supply_side
    set strap_side [expr {-$supply_side}]
    set y $col_base
    set previous {}
    foreach dev [set $column] {
        lassign $dev inst gen w l nf gate nets
        set kind [string index $gen 0]
        if {$supply_side > 0} {set ring viagr} else {set ring viagl}
        set cell [device sky130_fd_pr__$gen w $w l $l nf $nf guard 1 $ring 100]
        lassign [cellname property $cell FIXED_BBOX] bx1 by1 bx2 by2
        set bbx $bx2
        set bby $by2
        set y [expr {$y + $bby}]
        place $cell $inst $cx $y

        # source/drain strips
        if {$nf == 1} {
            set sx [expr {$l / 2.0 + 0.145}]
            set strips [list [list [expr {$cx - $sx}]] [list [expr {$cx + $sx}]]]
        } else {
            set pitch [expr {($l < 0.26 ? 0.48 : 0.64)}]
            set strips [list [list [expr {$cx - $pitch}] [expr {$cx + $pitch}]] [list $cx]]
        }
        lassign $nets net1 net2
        set side1 [lindex [bus_side $column $net1] 0]
        set side2 [lindex [bus_side $column $net2] 0]
        if {$nf == 1 && $side1 != $side2} {
            set y1 $y
            set y2 $y
        } else {
            set y1 [expr {$y + $w / 4.0}]
            set y2 [expr {$y - $w / 4.0}]
        }
        stub $column $net1 [lindex $strips 0] $y1
        stub $column $net2 [lindex $strips 1] $y2

        # body ring to its supply, from the ring side that carries m1
        if {$kind eq "n"} {set body avss} else {set body avdd}
        set rx [expr {$cx + $supply_side * $bbx}]
        set ry [expr {$y - $bby + 0.45}]
        rect m1 [expr {$rx - 0.13}] [expr {$ry - 0.16}] [expr {$rx + 0.13}] [expr {$ry + 0.16}]
        square via1 $rx $ry 0.26
        stub_supply $column $body $rx $ry

        # gate contacts
        if {$kind eq "n"} {set gy [expr {$w / 2.0 + 0.275}]} else {set gy [expr {$w / 2.0 + 0.32}]}
        set top [expr {$y + $gy}]
        set bottom [expr {$y - $gy}]
        if {$nf == 1} {
            foreach py_ [list $top $bottom] dir {1 -1} {
                rect m1 [expr {$cx - 0.16}] [expr {$py_ - $dir * 0.115}] [expr {$cx + 0.16}] [expr {$py_ + $dir * 0.285}]
            }
            set label_x $cx
        } elseif {$l < 0.26} {
            # Fingers alternate their contacts at this length: strap them round the side without m1 on the ring.
            set sx0 [expr {$cx + $strap_side * 0.76}]
            set sx1 [expr {$cx + $strap_side * 0.90}]
            rect m1 $sx0 [expr {$bottom - 0.115}] $sx1 [expr {$top + 0.115}]
            rect m1 [expr {$cx + 0.095}] [expr {$top - 0.115}] $sx1 [expr {$top + 0.115}]
            rect m1 [expr {$cx - 0.385}] [expr {$bottom - 0.115}] $sx1 [expr {$bottom + 0.115}]
            rect m1 [expr {$cx - 0.385}] [expr {$top - 0.115}] [expr {$cx + 0.385}] [expr {$top + 0.115}]
            rect m1 [expr {$cx - 0.385}] [expr {$bottom - 0.115}] [expr {$cx + 0.385}] [expr {$bottom + 0.115}]
            set label_x [expr {$cx + 0.24}]
        } else {
            foreach py_ [list $top $bottom] {
                rect m1 [expr {$cx - 0.475}] [expr {$py_ - 0.115}] [expr {$cx + 0.475}] [expr {$py_ + 0.115}]
            }
            set label_x $cx
        }

        # a gate shared with the row below joins its top contact
        if {[llength $previous] && [lindex $previous 0] eq $gate} {
            set join_x [expr {$nf == 2 && $l < 0.26 ? $cx + $strap_side * 0.83 : $cx}]
            set hw [expr {$nf == 2 && $l < 0.26 ? 0.07 : 0.145}]
            rect m1 [expr {$join_x - $hw}] [lindex $previous 1] [expr {$join_x + $hw}] $bottom
        } else {
            lappend gate_pins [list $gate $label_x $top]
        }
        set previous [list $gate $top]
        set y [expr {$y + $bby + $row_gap}]
    }
    if {$y > $top_of_columns} {set top_of_columns $y}
}

# ---- joins
set join_y [expr {$top_of_columns + 0.5}]
set joined {vout vcm vin vrefp vrefn avss avdd}
# source buses of the three columns joined on m4 above them
foreach net $joined {
    set xs [lsort -real $buses($net)]
    rect m4 [lindex $xs 0] [expr {$join_y - 0.25}] [lindex $xs end] [expr {$join_y + 0.25}]
    foreach bx $xs {via3 $bx $join_y}
    set join_y [expr {$join_y + 1.0}]
}

# dummy ring to avss below the array
rect m4 $ring_r [expr {$ring_b - 0.25}] $busx(g2a,avss) [expr {$ring_b + 0.25}]
via3 $ring_r $ring_b
via3 $busx(g2a,avss) $ring_b

# ---- bottom plates
# Each unit's bottom-plate strip (x +3.89..+4.37) runs into the gap above or below its row,
# where one m4 track a net leads straight out to its bus in G3.
# Gap g lies between rows g and g+1; the lower track serves row g, the upper one row g+1.
# Where an A row meets a B row, an avss line between the two tracks keeps the previous residue
# on one pair's plates from coupling into the other pair's summing node.
set lower {4.0 4.5}
set upper {5.5 6.0}
set shield {4.85 5.15}
foreach gap {0 2} {
    set y1 [expr {$gap * $py + [lindex $shield 0]}]
    set y2 [expr {$gap * $py + [lindex $shield 1]}]
    set ym [expr {($y1 + $y2) / 2.0}]
    rect m4 [expr {$ring_l - 0.25}] $y1 [expr {$ring_r - 1.0}] $y2
    via3 $ring_l $ym
}
set tracks {
    {-1 upper b1a}
    {0 lower b2a} {0 upper b2b}
    {1 both b1b}
    {2 lower b2b} {2 upper b2a}
    {3 lower b1a}
}
foreach track $tracks {
    lassign $track gap slot net
    switch $slot {
        lower {lassign $lower t1 t2}
        upper {lassign $upper t1 t2}
        both {set t1 [lindex $lower 0]; set t2 [lindex $upper 1]}
    }
    set y1 [expr {$gap * $py + $t1}]
    set y2 [expr {$gap * $py + $t2}]
    set first {}
    foreach r [list $gap [expr {$gap + 1}]] {
        if {$r < 0 || $r > 3} continue
        for {set c 0} {$c <= 3} {incr c} {
            if {[string range [lindex $plan $r $c] 1 end] ne [string range $net 1 end]} continue
            set ux [expr {$c * $px}]
            set uy [expr {$r * $py}]
            if {$r == $gap} {
                if {$slot eq "upper"} continue
                rect m4 [expr {$ux + 3.89}] $uy [expr {$ux + 4.37}] $y2
            } else {
                if {$slot eq "lower"} continue
                rect m4 [expr {$ux + 3.89}] $y1 [expr {$ux + 4.37}] $uy
            }
            if {$first eq ""} {set first [expr {$ux + 3.89}]}
        }
    }
    set bx $busx(g3,$net)
    rect m4 $first $y1 [expr {$bx + 0.25}] $y2
    via3 $bx [expr {($y1 + $y2) / 2.0}]
}

# ---- top plates on m5, each summing node over its own rows
# xa rows 0 and 3 meet over the left dummy column, xb rows 1 and 2 over the right one.
for {set r 0} {$r <= 3} {incr r} {
    for {set c 0} {$c <= 3} {incr c} {
        square via4 [expr {$c * $px + $capx}] [expr {$r * $py}] 1.18
    }
}
set left_x [expr {-$px + $capx}]
set right_x [expr {4 * $px + $capx}]
set last_x [expr {3 * $px + $capx}]
rect m5 [expr {$left_x - 0.9}] -0.9 [expr {$busx(g1,xa) + 0.9}] 0.9
rect m5 [expr {$left_x - 0.9}] [expr {3 * $py - 0.9}] [expr {$last_x + 0.9}] [expr {3 * $py + 0.9}]
rect m5 [expr {$left_x - 0.9}] -0.9 [expr {$left_x + 0.9}] [expr {3 * $py + 0.9}]
rect m5 [expr {$capx - 0.9}] [expr {$py - 0.9}] [expr {$busx(g1,xb) + 0.9}] [expr {$py + 0.9}]
rect m5 [expr {$capx - 0.9}] [expr {2 * $py - 0.9}] [expr {$right_x + 0.9}] [expr {2 * $py + 0.9}]
rect m5 [expr {$right_x - 0.9}] [expr {$py - 0.9}] [expr {$right_x + 0.9}] [expr {2 * $py + 0.9}]
via43 $busx(g1,xa) 0
via43 $busx(g1,xb) $py

# ---- buses
foreach net [array names buses] {
    foreach bx $buses($net) {
        set key [format %.3f $bx]
        set low($net,$bx) [expr {$reach_low($key) - 0.8}]
        rect m3 [expr {$bx - 0.25}] $low($net,$bx) [expr {$bx + 0.25}] [expr {$reach_high($key) + 0.3}]
    }
}

# ---- labels
# Ports first in the schematic's order, then the inner nets that benches probe.
proc bus_pin {net {inner 0}} {
    global buses low
    set bx [lindex $buses($net) 0]
    pin $net m3 $bx [expr {$low($net,$bx) + 0.25}] $inner
}
foreach net {vin vout vrefp vrefn vcm xa xb bc} {
    bus_pin $net
}
foreach g $gate_pins {
    lassign $g name gx gy
    pin $name m1 $gx $gy
}
foreach net {avdd avss} use {power ground} {
    bus_pin $net
    port $net use $use
    port $net class inout
}
foreach net {b1a b2a b1b b2b} {
    bus_pin $net 1
}

# ---- write
select top cell
puts "cbsc_core: [box width] x [box height]"
set cells [list cbsc_core $unit]
foreach c [cellname list children cbsc_core] {lappend cells $c}
cd $out
writeall force {*}[lsort -unique $cells]
gds write cbsc_core.gds
puts "wrote [pwd]/cbsc_core.gds"
quit -noprompt
