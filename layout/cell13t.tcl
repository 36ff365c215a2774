# device sizes in um, as in xschem/cell13t.sch, where the full reasons are
set m1_w 0.2;   set m1_l 0.13  ;# access, writes 0 over m10, narrow for leakage
set m2_w 0.2;   set m2_l 0.13  ;# access, weak for read disturb
set m3_w 0.5;   set m3_l 3.0   ;# gate area loads d, weak so m2 wins a write
set m4_w 0.3;   set m4_l 0.3   ;# schmitt upper, small gate for leakage at ff
set m12_w 0.3;  set m12_l 0.13 ;# schmitt lower, leaks little with x high
set m13_w 0.15; set m13_l 0.13 ;# lifts x to raise the rising trip of d
set m6_w 0.3;   set m6_l 1.0   ;# long for low threshold, wl pulse is long
set m7_w 0.3;   set m7_l 1.0   ;# long for low threshold, wl pulse is long
set m5_w 0.15;  set m5_l 0.5   ;# minimum, rfa charges the rfb gates of all rows
set m8_w 0.15;  set m8_l 0.5   ;# minimum, rfa charges the rf gates of all rows
set m10_w 2.0;  set m10_l 1.0  ;# gate area holds a1, overdrive at fs
set m11_w 0.5;  set m11_l 0.18 ;# d of a stored 0 back from a strike within 10 ns at sf, long for leakage
set m9_w 0.5;   set m9_l 0.13  ;# as wide as m11 in series, off in writes

# mim capacitor on d, about 12 fF for the charge a shared strike must move across the trip
set c1_side 2.8

set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]

drc off
snap internal
cellname rename (UNNAMED) cell13t
load cell13t

proc rect {layer x1 y1 x2 y2} {
    box values [format %.3f $x1]um [format %.3f $y1]um [format %.3f $x2]um [format %.3f $y2]um
    paint $layer
}

# via1 centred at x y, metal1 and metal2 pads long in the direction given
proc via1 {x y {m1dir h} {m2dir v}} {
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    if {$m1dir eq "h"} {
        rect m1 [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
    } else {
        rect m1 [expr {$x - 0.105}] [expr {$y - 0.15}] [expr {$x + 0.105}] [expr {$y + 0.15}]
    }
    if {$m2dir eq "h"} {
        rect m2 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
    } else {
        rect m2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    }
}

# poly contact centred at x y with its metal1 pad
proc polycontact {x y} {
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.08}] [expr {$x + 0.13}] [expr {$y + 0.08}]
}

# stacked vias from metal2 to metal5, centred at x y
proc via2to5 {x y} {
    rect m2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    foreach {cut upper} {via2 m3 via3 m4 via4 m5} {
        rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        rect $upper [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    }
}

# gate to contact centre, and gate edge to poly contact centre, as the generator draws them
proc gate_to_diff {w} {
    return [expr {$w < 0.3 ? 0.22 : 0.19}]
}
proc gate_to_poly {w l} {
    return [expr {($w < 0.3 && $l < 0.3) ? 0.22 + (0.3 - $w) / 2.0 : 0.22}]
}

# one device from the kit's generator, gate centred at x and diffusion centred at y;
# pcs is top, bottom or none for the generator's own poly contact
proc mos {name type w l x y pcs} {
    set topc [expr {$pcs eq "top"}]
    set botc [expr {$pcs eq "bottom"}]
    box values 0 0 0 0
    magic::gencell sg13g2::sg13_lv_${type}mos $name w $w l $l nf 1 m 1 guard 0 \
        topc $topc botc $botc viasrc 0 viadrn 0 viagate 0 doports 0
    set def [instance list celldef $name]
    select cell $name
    delete
    set shift [expr {([gate_to_poly $w $l] - 0.03) / 2.0}]
    if {$pcs eq "top"} {
        set yorigin [expr {$y + $shift}]
    } elseif {$pcs eq "bottom"} {
        set yorigin [expr {$y - $shift}]
    } else {
        set yorigin [expr {$y + 0.0}]
    }
    box position 0 0
    getcell $def child 0 0 parent [format %.3f $x]um [format %.3f $yorigin]um
    identify $name
    set g [gate_to_diff $w]
    return [list [expr {$x - $l / 2.0 - $g}] [expr {$x + $l / 2.0 + $g}]]
}

# devices sharing their diffusion contacts, left to right from the first contact at x
proc strip {type y x devices} {
    set contacts [list $x]
    foreach device $devices {
        lassign $device name w l pcs
        set gate [expr {$x + [gate_to_diff $w] + $l / 2.0}]
        set ends [mos $name $type $w $l $gate $y $pcs]
        set x [lindex $ends 1]
        lappend contacts $gate $x
    }
    return $contacts
}

proc m1 {x1 y1 x2 y2} {rect m1 $x1 $y1 $x2 $y2}
proc m2 {x1 y1 x2 y2} {rect m2 $x1 $y1 $x2 $y2}

# metal1 stub from a diffusion contact at x, from y1 to y2
proc stub {x y1 y2} {
    m1 [expr {$x - 0.13}] [expr {min($y1, $y2) - 0.08}] [expr {$x + 0.13}] [expr {max($y1, $y2) + 0.08}]
}
# horizontal metal1 track
proc track {y x1 x2} {
    m1 [expr {min($x1, $x2) - 0.13}] [expr {$y - 0.08}] [expr {max($x1, $x2) + 0.13}] [expr {$y + 0.08}]
}
# metal2 wire between two via centres on one column
proc column {x y1 y2} {
    m2 [expr {$x - 0.1}] [expr {min($y1, $y2) - 0.15}] [expr {$x + 0.1}] [expr {max($y1, $y2) + 0.15}]
}

# substrate and well taps centred at x y; the p tap is larger for the pSD area rule
proc tap {type x y} {
    if {$type eq "p"} {set diff psd; set cut psc; set half 0.26} else {set diff nsd; set cut nsc; set half 0.18}
    rect $diff [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect $cut [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.08}] [expr {$x + 0.13}] [expr {$y + 0.08}]
}

# cell outline, rows and tracks; a2 sits in the lower left corner and d in the upper right
set width 5.5
set y_wl 0.25
set y_rf 0.59
set row_a 0.97
set y_t1a [expr {$row_a + 0.37}]
set y_t1b [expr {$y_t1a + 0.37}]
set row_b [expr {$y_t1b + 0.40}]
set y_t3a [expr {$row_b + 0.37}]
set y_t3b [expr {$y_t3a + 0.37}]
set row_p1 [expr {$y_t3b + 0.44}]
set y_t4 [expr {$row_p1 + 0.47}]
set y_wlb [expr {$y_t4 + 0.38}]
set y_rfb [expr {$y_wlb + 0.34}]
set row_p2 [expr {$y_rfb + 0.45}]
set y_t5 [expr {$row_p2 + 0.37}]
set y_vdd_10 [expr {$y_t5 + 0.39}]
set y_m10 [expr {$y_vdd_10 + $m10_l / 2.0 + 0.19}]
set y_d_10 [expr {$y_m10 + $m10_l / 2.0 + 0.19}]
set row_t [expr {$y_m10 + 1.73}]
set y_t6a [expr {$row_t - 0.47}]
set y_t6b [expr {$row_t + 0.47}]
set height [expr {$row_t + 0.72}]

# metal2 columns
set x_vdd 0.10
set x_dbcol 1.84
set x_wcb 2.40
set x_vsscol 2.95
set x_blb 3.45
set x_dcol 4.02
set x_blcol 4.59
set x_wlcol 5.20

# row a: the loop devices on a2 and the blb access, every gate runs down to wl or rf
lassign [strip n $row_a 0.40 [list [list m8 $m8_w $m8_l none] [list m7 $m7_w $m7_l none] \
    [list m2 $m2_w $m2_l none]]] x_db1 g_m8 x_a2 g_m7 x_db2 g_m2 x_blb_contact

# row b: m4, m12 and m13 take their gates from above
lassign [strip n $row_b 1.76 [list [list m4 $m4_w $m4_l top] [list m12 $m12_w $m12_l top]]] \
    x_db3 g_m4 x_x g_m12 x_vss_b
lassign [strip n $row_b 0.55 [list [list m13 $m13_w $m13_l top]]] x_vdd_n g_m13 x_x_d

# pmos rows: m3, then the loop devices m6 and m5 around db
lassign [strip p $row_p1 1.38 [list [list m3 $m3_w $m3_l top]]] x_vdd_3 g_m3 x_db_3
lassign [strip p $row_p2 0.46 [list [list m6 $m6_w $m6_l none] [list m5 $m5_w $m5_l none]]] \
    x_a1_6 g_m6 x_db_p g_m5 x_a1_5

# m10 is turned a quarter, so that its d diffusion is one strip along the top of the pmos
set x_m10 3.15
box values 0 0 0 0
magic::gencell sg13g2::sg13_lv_pmos m10 w $m10_w l $m10_l nf 1 m 1 guard 0 \
    topc 0 botc 0 viasrc 0 viadrn 0 viagate 0 doports 0
set def [instance list celldef m10]
select cell m10
delete
box position 0 0
getcell $def 90 child 0 0 parent [format %.3f [expr {$x_m10 + $m10_w / 2.0}]]um [format %.3f $y_m10]um
identify m10

# a poly contact of its own left of the gate end, because the generator's pad runs the whole gate
# length and would block the vdd track below it
set x_pc_10 [expr {$x_m10 - 0.33}]
rect poly $x_pc_10 [expr {$y_m10 - 0.15}] $x_m10 [expr {$y_m10 + 0.15}]
polycontact $x_pc_10 $y_m10

# top row: m9 takes wcb from above, m11 takes a2 from below on the left and m1 wl from below on
# the right, so that the a2 and wl wires never run side by side
lassign [strip n $row_t $x_vsscol [list [list m9 $m9_w $m9_l top] [list m11 $m11_w $m11_l bottom] \
    [list m1 $m1_w $m1_l none]]] x_vss_t g_m9 x_n9 g_m11 x_d_t g_m1 x_bl

# wordline and refresh line, gates reach them through poly
track $y_wl 0.13 [expr {$width - 0.13}]
track $y_rf 0.13 [expr {$width - 0.13}]
rect poly [expr {$g_m2 - 0.065}] $y_wl [expr {$g_m2 + 0.065}] $row_a
polycontact $g_m2 $y_wl
rect poly [expr {$g_m7 - 0.15}] $y_wl [expr {$g_m7 + 0.15}] $row_a
polycontact $g_m7 $y_wl
rect poly [expr {$g_m8 - 0.15}] $y_rf [expr {$g_m8 + 0.15}] $row_a
polycontact $g_m8 $y_rf

# wlb and rfb between m3 and the loop devices, m6 and m5 reach them through poly
track $y_wlb 0.13 [expr {$width - 0.13}]
track $y_rfb 0.13 [expr {$width - 0.13}]
rect poly [expr {$g_m6 - 0.15}] $y_wlb [expr {$g_m6 + 0.15}] $row_p2
polycontact $g_m6 $y_wlb
rect poly [expr {$g_m5 - 0.15}] $y_rfb [expr {$g_m5 + 0.15}] $row_p2
polycontact $g_m5 $y_rfb

# supplies, bitlines and wcb run the full height on metal2
foreach x [list $x_blb $x_blcol $x_wcb $x_vsscol] {
    m2 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] $height
}
m2 0 0 0.2 $height
via1 $x_blb $row_a
via1 $x_bl $row_t
m1 [expr {$x_blb_contact - 0.13}] [expr {$row_a - 0.105}] [expr {$x_blb + 0.15}] [expr {$row_a + 0.105}]
m1 [expr {$x_bl - 0.15}] [expr {$row_t - 0.105}] [expr {$x_bl + 0.3}] [expr {$row_t + 0.105}]

# db of row a, joined on the lower track of the first channel
stub $x_db1 $row_a $y_t1a
stub $x_db2 $row_a $y_t1a
track $y_t1a $x_db1 $x_db2

# a2 climbs its own column from row a to the top row and runs to the poly contact of m11
via1 $x_a2 $row_a
m1 [expr {$x_a2 - 0.3}] [expr {$row_a - 0.105}] [expr {$x_a2 + 0.15}] [expr {$row_a + 0.105}]
column $x_a2 $row_a $y_t6a
via1 $x_a2 $y_t6a
track $y_t6a $x_a2 $g_m11

# wl climbs its own column at the right edge to the poly contact of m1. The lower via sits below
# the track centre, so that its pad clears rf, and its metal2 stops short of the wl column of the
# row below.
via1 $x_wlcol 0.22 h h
m2 [expr {$x_wlcol - 0.1}] 0.12 [expr {$x_wlcol + 0.1}] [expr {$y_t6a + 0.15}]
via1 $x_wlcol $y_t6a
track $y_t6a $g_m1 $x_wlcol
# the gate of m1 reaches down past the wide m11, whose diffusion is too near for the generator's contact
rect poly [expr {$g_m1 - 0.065}] $y_t6a [expr {$g_m1 + 0.065}] $row_t
polycontact $g_m1 $y_t6a

# d of m11 and m1 to the d column, the pad grown upwards for metal1 area
via1 $x_d_t $row_t
m1 [expr {$x_d_t - 0.15}] [expr {$row_t - 0.105}] [expr {$x_d_t + 0.18}] [expr {$row_t + 0.19}]

# n9 lies between the a2 track and the poly contact of m9, so its pad is widened for metal1 area
m1 [expr {$x_n9 - 0.18}] [expr {$row_t - 0.11}] [expr {$x_n9 + 0.23}] [expr {$row_t + 0.11}]

# vss of rows b and t, each with a substrate tap
via1 $x_vss_t $row_t
set x_ptap [expr {$x_vss_t - 0.62}]
tap p $x_ptap $row_t
track $row_t $x_ptap $x_vss_t
via1 $x_vss_b $row_b
tap p [expr {$x_vss_b + 0.62}] $row_b
track $row_b $x_vss_b [expr {$x_vss_b + 0.62}]

# wcb from its column to the m9 gate
track $y_t6b $x_wcb $g_m9
via1 $x_wcb $y_t6b

# x joins m12, m4 and m13 on the track below row b
stub $x_x $row_b $y_t1b
stub $x_x_d $row_b $y_t1b
track $y_t1b $x_x_d $x_x

# db of row b goes down the db column to row a
via1 $x_dbcol $row_b
m1 [expr {$x_db3 - 0.3}] [expr {$row_b - 0.105}] [expr {$x_dbcol + 0.15}] [expr {$row_b + 0.105}]
m2 [expr {$x_dbcol - 0.1}] [expr {$y_t1a - 0.15}] [expr {$x_dbcol + 0.1}] [expr {$row_p2 + 0.02}]
via1 $x_dbcol $y_t1a

# vdd of m13 to the vdd column
track $row_b 0.15 $x_vdd_n
via1 0.105 $row_b v v

# d on the gates of m4 and m12, to the d column
track $y_t3a $g_m4 $x_dcol
via1 $x_dcol $y_t3a

# db on the gate of m13 and the drain of m3
stub $g_m13 $y_t3a $y_t3b
track $y_t3b $g_m13 $x_db_3
via1 $x_dbcol $y_t3b
stub $x_db_3 $row_p1 $y_t3b

# vdd of m3 and the well tap
tap n 0.47 $row_p1
track $row_p1 0.15 $x_vdd_3
via1 0.105 $row_p1 v v

# d on the gate of m3
track $y_t4 $g_m3 $x_dcol
via1 $x_dcol $y_t4

# db of the loop devices ends the db column, and a1 climbs a metal2 jumper above it, over the
# vdd track, to the gate of m10. The db via sits low and both metal2 pads lie flat, so that the
# two pieces of metal2 keep their spacing and the two cuts are more than 0.22 um apart, which
# Magic's GDS reader would merge into one via.
via1 $x_db_p [expr {$row_p2 - 0.08}] h h
m1 [expr {$x_db_p - 0.4}] [expr {$row_p2 - 0.185}] [expr {$x_db_p + 0.15}] [expr {$row_p2 + 0.08}]
stub $x_a1_6 $row_p2 $y_t5
stub $x_a1_5 $row_p2 $y_t5
track $y_t5 $x_a1_6 $x_a1_5
via1 $x_dbcol $y_t5 h h
m2 [expr {$x_dbcol - 0.1}] [expr {$y_t5 - 0.1}] [expr {$x_dbcol + 0.1}] [expr {$y_m10 + 0.15}]
via1 $x_dbcol $y_m10
track $y_m10 $x_dbcol $x_pc_10

# vdd of m10 along its lower contacts, d along its upper contacts to the d column
track $y_vdd_10 0.15 [expr {$x_m10 + 0.3}]
via1 0.105 $y_vdd_10 v v
via1 $x_dcol $y_d_10

# d column from the gates of m4 and m12 to the top row
column $x_dcol $y_t3a $row_t

# mim capacitor on d above the devices; its bottom plate is vss
set x_mim 2.6
set y_mim 4.3
box values [format %.3f [expr {$x_mim - $c1_side / 2.0 - 0.6}]]um [format %.3f [expr {$y_mim - $c1_side / 2.0 - 0.6}]]um \
    [format %.3f [expr {$x_mim - $c1_side / 2.0 - 0.6}]]um [format %.3f [expr {$y_mim - $c1_side / 2.0 - 0.6}]]um
magic::gencell sg13g2::cap_cmim c1 w $c1_side l $c1_side
# via4 must stay 0.81 um from the mim, so the bottom plate gets a tab below it
set y_vss_via [expr {$y_mim - $c1_side / 2.0 - 0.96}]
via2to5 $x_vsscol $y_vss_via
rect m5 [expr {$x_vsscol - 0.19}] $y_vss_via [expr {$x_vsscol + 0.19}] [expr {$y_mim - $c1_side / 2.0 - 0.5}]

# top plate strap to a metal5 island above the bottom plate, then across to the d column
set x_island 3.86
set y_island [expr {$y_mim + $c1_side / 2.0 + 0.6 + 0.64}]
rect via5 [expr {$x_island - 0.31}] [expr {$y_island - 0.31}] [expr {$x_island + 0.31}] [expr {$y_island + 0.31}]
rect m6 [expr {$x_mim - $c1_side / 2.0 + 0.2}] $y_mim [expr {$x_island + 0.82}] [expr {$y_island + 0.82}]
via2to5 $x_island $y_island
m2 [expr {$x_island - 0.1}] [expr {$y_island - 0.15}] [expr {$x_dcol + 0.1}] [expr {$y_island + 0.15}]

# nwell over the pmos rows, and above the loop devices only over m10, so that it keeps clear of
# the substrate tap of the top row
rect nwell 0 [expr {$row_p1 - $m3_w / 2.0 - 0.31}] $width [expr {$row_p2 + 0.15 + 0.31}]
rect nwell [expr {$x_m10 - 0.31}] [expr {$y_m10 - $m10_l / 2.0 - 0.65}] $width [expr {$y_m10 + $m10_l / 2.0 + 0.65}]

# ports in the schematic's order, labelled on their metal
set index 1
foreach {name layer x y} [list \
    bl m2 $x_blcol 0.3 blb m2 $x_blb 0.3 wl m1 2.0 $y_wl wlb m1 2.0 $y_wlb \
    rf m1 2.0 $y_rf rfb m1 2.0 $y_rfb wcb m2 $x_wcb 0.3 vdd m2 0.1 0.3 vss m2 $x_vsscol 0.3] {
    box values [format %.3f $x]um [format %.3f $y]um [format %.3f $x]um [format %.3f $y]um
    label $name c $layer
    select area label
    port make $index
    incr index
}
select clear
box values 0 0 [format %.3f $width]um [format %.3f $height]um
property FIXED_BBOX [box values]

puts "size $width x $height"
if {![info exists keep_open]} {
    file mkdir $out
    gds write $out/cell13t.gds
    cd $out
    writeall force
    quit -noprompt
}
