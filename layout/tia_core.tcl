# tia_core in Magic (sky130A): devices from the kit's generators, wiring painted.
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/tia_core.tcl
# Writes build/layout/tia_core.gds. Coordinates in um.
#
# Floorplan: cap array (C1 28 + C2 7 units, dummy ring) on the left; Cc at
# top right; below it M3 + R1, M1 + M4, then M5 M5c M2 + R2.
# Layers: m1/m2 device wiring, m3 vertical trunks (vss, d1, vdd), m4 cap
# bottom plates, vss bus and g2, m5 cap top plates (x, in).

file mkdir build/layout
cellname create tia_core
load tia_core
snap internal

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
proc place {cell x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
}
# via of the kit's draw procs on a box centred at (x, y); h for long vias
proc via {n x y {length 0}} {
    set size [dict get {1 0.26 2 0.28 3 0.32 4 1.18} $n]
    if {$length < $size} {set length $size}
    box values [expr {$x-$size/2}]um [expr {$y-$length/2}]um [expr {$x+$size/2}]um [expr {$y+$length/2}]um
    sky130::via${n}_draw
}
# via stack at (x, y) from metal a to metal b, with pads for minimum area
proc stack {x y a b} {
    set pads {1 {m1 0.3} 2 {m2 0.3} 3 {m3 0.3} 4 {m4 0.3} 5 {m5 0.8}}
    for {set n $a} {$n <= $b} {incr n} {
        lassign [dict get $pads $n] layer half
        rect $layer [expr {$x-$half}] [expr {$y-$half}] [expr {$x+$half}] [expr {$y+$half}]
        if {$n < $b} {via $n $x $y}
    }
}
proc pin {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}
proc gen {device args} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$device {*}$args]
    load tia_core
    return $cell
}
# S/D contact strip x of finger edge k of a device centred at center
proc strip {center fingers pitch k} { expr {$center + ($k - $fingers/2.0)*$pitch} }
# even S/D strips down to the source rail, odd ones up by a long via1
proc strap_fingers {center fingers pitch y} {
    for {set k 0} {$k <= $fingers} {incr k} {
        set x [strip $center $fingers $pitch $k]
        if {$k % 2 == 0} {
            rect m1 [expr {$x-0.115}] [expr {$y-5.59}] [expr {$x+0.115}] [expr {$y-5}]
        } else {
            via 1 $x [expr {$y+2.5}] 4.2
        }
    }
}

# ---- floorplan ----
set row_a_y 110.0 ; set row_b_y 94.0 ; set row_c_y 75.0
set vss_trunk_x 139.25 ; set d1_trunk_x 185.0 ; set vdd_trunk_x 191.0
set in_track_x 136.5 ; set x_track_x 176.0
set x_bus_y 9.5 ; set in_bus_y 177.7 ; set vss_bus_y 173.75 ; set xc2_end_y 3.0
set cc_x 169.0 ; set cc_y 143.5
set r1_x 188.0 ; set r2_x 194.0

# ---- capacitor array: 5 x 7 units, C2 in the centre column, dummy ring ----
set unit [gen cap_mim_m3_1 w 15.65 l 15.65]
set pitch_x 19.0 ; set pitch_y 17.5 ; set array_x 30.0 ; set array_y 40.0
set c2_column 2
set array_top [expr {$vss_bus_y + 1.25}]
for {set c -1} {$c <= 5} {incr c} {
    set unit_x [expr {$array_x + $c*$pitch_x}]
    for {set r -1} {$r <= 7} {incr r} {
        set unit_y [expr {$array_y + $r*$pitch_y}]
        place $unit $unit_x $unit_y
        set top_x [expr {$unit_x - 0.73}]
        if {$c >= 0 && $c <= 4 && $r >= 0 && $r <= 6} {
            # active unit: top plate to the column's m5 track, via4 in the
            # gap below (no via4 over the cap contact)
            rect m4 [expr {$top_x-0.59}] [expr {$unit_y-8.2}] [expr {$top_x+0.59}] [expr {$unit_y-7.5}]
            via 4 $top_x [expr {$unit_y-8.75}]
        } else {
            # dummy: top plate tied to its own bottom-plate line
            rect m4 [expr {$top_x-1}] [expr {$unit_y-8.75}] [expr {$top_x+1}] [expr {$unit_y-7.5}]
            rect m4 [expr {$top_x-1}] [expr {$unit_y-8.75}] [expr {$unit_x+8.735}] [expr {$unit_y-8.15}]
        }
    }
    # bottom plates of a column: one m4 line over the units' contact strips
    if {$c == $c2_column} {
        rect m4 [expr {$unit_x+8.255}] $xc2_end_y [expr {$unit_x+8.735}] [expr {$array_y + 7*$pitch_y + 7.965}]
    } else {
        rect m4 [expr {$unit_x+8.255}] [expr {$array_y - $pitch_y - 8.75}] [expr {$unit_x+8.735}] $array_top
    }
    # top plates: m5 track, x down to the bus, in up and over
    if {$c == $c2_column} {
        rect m5 [expr {$unit_x-1.53}] [expr {$array_y-9.5}] [expr {$unit_x+0.07}] [expr {$in_bus_y+0.8}]
    } elseif {$c >= 0 && $c <= 4} {
        rect m5 [expr {$unit_x-1.53}] [expr {$x_bus_y-1}] [expr {$unit_x+0.07}] [expr {$array_y + 6*$pitch_y - 8.0}]
    }
}
set c2_column_x [expr {$array_x + $c2_column*$pitch_x}]
rect m4 [expr {$array_x - $pitch_x + 7.5}] [expr {$vss_bus_y-1.25}] [expr {$vss_trunk_x+0.75}] $array_top
rect m5 [expr {$array_x-1.53}] [expr {$x_bus_y-1}] [expr {$x_track_x+0.8}] [expr {$x_bus_y+1}]
rect m5 [expr {$x_track_x-0.8}] [expr {$x_bus_y-1}] [expr {$x_track_x+0.8}] [expr {$row_c_y+1.9}]
rect m5 [expr {$c2_column_x-1.53}] [expr {$in_bus_y-0.8}] [expr {$in_track_x+0.8}] [expr {$in_bus_y+0.8}]
rect m5 [expr {$in_track_x-0.8}] [expr {$row_b_y+4.6}] [expr {$in_track_x+0.8}] [expr {$in_bus_y+0.8}]
stack $in_track_x [expr {$row_b_y+5.36}] 2 5
stack $x_track_x [expr {$row_c_y+1.2}] 2 5

# ---- Cc: top plate g2, bottom plate d1 ----
place [gen cap_mim_m3_1 w 50 l 50] $cc_x $cc_y

# ---- trunks ----
rect m3 [expr {$vss_trunk_x-0.75}] [expr {$row_c_y-3.1}] [expr {$vss_trunk_x+0.75}] $array_top
stack $vss_trunk_x $vss_bus_y 3 4
# d1 up into Cc's bottom plate
rect m3 [expr {$d1_trunk_x-0.5}] [expr {$row_b_y-3.2}] [expr {$d1_trunk_x+0.5}] [expr {$cc_y-24.7}]
rect m3 [expr {$vdd_trunk_x-0.5}] [expr {$row_c_y+12.8}] [expr {$vdd_trunk_x+0.5}] [expr {$row_a_y+4.5}]

# ---- row A: M3 (pfet, 8 fingers, sources down to its n-tap ring) + R1 ----
set m3_x 163.0 ; set y $row_a_y ; set m3_pitch 2.29 ; set m3_fingers 8
# without bottom gate contacts the generator centres the ring, not the device
place [gen pfet_01v8 w 10 l 2 nf 8 guard 1 viagb 100 botc 0] $m3_x [expr {$y+0.18}]
strap_fingers $m3_x $m3_fingers $m3_pitch $y
rect m2 [expr {[strip $m3_x $m3_fingers $m3_pitch 1]-0.2}] [expr {$y+0.3}] [expr {$d1_trunk_x+0.5}] [expr {$y+4.7}]   ;# d1
stack $d1_trunk_x [expr {$y+2.5}] 2 3
rect m1 [expr {[strip $m3_x $m3_fingers $m3_pitch 0]+0.165}] [expr {$y+5.205}] [expr {[strip $m3_x $m3_fingers $m3_pitch $m3_fingers]-0.165}] [expr {$y+5.605}]
foreach k {0 2 4 6} { via 1 [expr {[strip $m3_x $m3_fingers $m3_pitch $k]+1.145}] [expr {$y+5.405}] }
rect m2 [expr {[strip $m3_x $m3_fingers $m3_pitch 0]+0.9}] [expr {$y+5.225}] [expr {[strip $m3_x $m3_fingers $m3_pitch 6]+1.4}] [expr {$y+5.585}]
pin vbp_gb m2 $m3_x [expr {$y+5.405}]
rect m1 [expr {$m3_x+9.6}] [expr {$y-5.59}] [expr {$vdd_trunk_x+0.3}] [expr {$y-5.36}]   ;# n-tap ring to vdd
stack $vdd_trunk_x [expr {$y-5.475}] 1 3
place [gen res_high_po_0p35 w 0.35 l 5.3 guard 0] $r1_x $y
rect m1 [expr {$r1_x-0.125}] [expr {$y+3.6}] [expr {$vdd_trunk_x+0.3}] [expr {$y+4.2}]
stack $vdd_trunk_x [expr {$y+3.9}] 1 3
stack $r1_x [expr {$y-3.9}] 1 2
rect m2 [expr {$d1_trunk_x-0.4}] [expr {$y-4.2}] [expr {$r1_x+0.2}] [expr {$y-3.6}]
stack $d1_trunk_x [expr {$y-3.9}] 2 3

# ---- row B: M1 (40 fingers) and its cascode M4 (10 fingers), s1 strap ----
set y $row_b_y
set m1_x 160.0 ; set m1_pitch 0.79 ; set m1_fingers 40
set m4_x 180.5 ; set m4_pitch 0.48 ; set m4_fingers 10
place [gen nfet_01v8 w 10 l 0.5 nf 40 guard 1 viagb 100 botc 0] $m1_x [expr {$y+0.155}]
place [gen nfet_01v8 w 10 l 0.15 nf 10 guard 1 viagb 100] $m4_x $y
strap_fingers $m1_x $m1_fingers $m1_pitch $y
for {set k 0} {$k <= $m4_fingers} {incr k} {
    set x [strip $m4_x $m4_fingers $m4_pitch $k]
    if {$k % 2 == 0} {
        via 1 $x [expr {$y+2.5}] 4.2
    } else {
        via 1 $x [expr {$y-2.5}] 4.2
    }
}
rect m2 [expr {[strip $m1_x $m1_fingers $m1_pitch 1]-0.2}] [expr {$y+0.3}] [expr {[strip $m4_x $m4_fingers $m4_pitch $m4_fingers]+0.2}] [expr {$y+4.7}]
pin s1 m2 $m1_x [expr {$y+2.5}]
rect m2 [expr {[strip $m4_x $m4_fingers $m4_pitch 1]-0.2}] [expr {$y-4.7}] [expr {$d1_trunk_x+0.5}] [expr {$y-0.3}]   ;# d1
stack $d1_trunk_x [expr {$y-2.5}] 2 3
# M1 gate (in): top bar
set m1_left [strip $m1_x $m1_fingers $m1_pitch 0]
set m1_right [strip $m1_x $m1_fingers $m1_pitch $m1_fingers]
rect m1 [expr {$m1_left+0.165}] [expr {$y+5.16}] [expr {$m1_right-0.165}] [expr {$y+5.56}]
for {set j 0} {$j < $m1_fingers} {incr j 5} { via 1 [expr {[strip $m1_x $m1_fingers $m1_pitch $j]+0.395}] [expr {$y+5.36}] }
rect m2 [expr {$in_track_x-0.3}] [expr {$y+5.18}] $m1_right [expr {$y+5.54}]
# M4 gate (vbn_cas): contacts alternate top and bottom, joined at the right
set m4_left [strip $m4_x $m4_fingers $m4_pitch 0]
set m4_right [strip $m4_x $m4_fingers $m4_pitch $m4_fingers]
rect m1 [expr {$m4_left+0.095}] [expr {$y+5.16}] [expr {$m4_right+0.6}] [expr {$y+5.56}]
rect m1 [expr {$m4_left+0.095}] [expr {$y-5.39}] [expr {$m4_right+0.6}] [expr {$y-5.16}]
rect m1 [expr {$m4_right+0.35}] [expr {$y-5.39}] [expr {$m4_right+0.6}] [expr {$y+5.56}]
via 1 $m4_x [expr {$y+5.36}]
rect m2 [expr {$m4_x-1.5}] [expr {$y+5.18}] [expr {$m4_x+1.5}] [expr {$y+5.54}]
pin vbn_cas m2 [expr {$m4_x+1.0}] [expr {$y+5.36}]
# p-tap rings to vss
rect m1 [expr {$vss_trunk_x-0.65}] [expr {$y-5.59}] [expr {$m1_x+16.4}] [expr {$y-5.36}]
rect m1 [expr {$m1_x+16.3}] [expr {$y-5.9}] [expr {$m4_x+2.9}] [expr {$y-5.67}]
rect m1 [expr {$m1_x+16.3}] [expr {$y-5.9}] [expr {$m4_x-2.9}] [expr {$y-5.36}]
stack $vss_trunk_x [expr {$y-5.475}] 1 3

# ---- row C: M5 (L 4), cascode M5c, follower M2 (lvt); R2 ----
set y $row_c_y
set m5_x 160.0 ; set m5c_x 170.0 ; set m2_x 183.0 ; set m2_y [expr {$y+0.5}]
place [gen nfet_01v8 w 4 l 4 nf 1 guard 1 viagb 100 botc 0] $m5_x [expr {$y+0.155}]
place [gen nfet_01v8 w 4 l 0.5 nf 1 guard 1 viagb 100] $m5c_x $y
place [gen nfet_01v8_lvt w 5 l 0.5 nf 4 guard 1 viagb 100] $m2_x $m2_y
# M5: source down to the ring, drain s5
set x [strip $m5_x 1 4.29 0]
rect m1 [expr {$x-0.115}] [expr {$y-2.59}] [expr {$x+0.115}] [expr {$y-2}]
via 1 [strip $m5_x 1 4.29 1] [expr {$y-1}] 1.4
# M5c: source s5, drain x
via 1 [strip $m5c_x 1 0.79 0] [expr {$y-1}] 1.4
via 1 [strip $m5c_x 1 0.79 1] [expr {$y+1.2}] 0.8
rect m2 [expr {[strip $m5_x 1 4.29 1]-0.2}] [expr {$y-1.7}] [expr {[strip $m5c_x 1 0.79 0]+0.2}] [expr {$y-0.3}]
pin s5 m2 [expr {($m5_x+$m5c_x)/2}] [expr {$y-1}]
# M2: sources x (upper band), drains out1 (lower band)
foreach k {0 2 4} { via 1 [strip $m2_x 4 0.79 $k] [expr {$y+1.2}] 0.8 }
foreach k {1 3} { via 1 [strip $m2_x 4 0.79 $k] [expr {$m2_y-1.3}] 1.4 }
rect m2 [expr {[strip $m5c_x 1 0.79 1]-0.2}] [expr {$y+0.8}] [expr {[strip $m2_x 4 0.79 4]+0.2}] [expr {$y+1.6}]
rect m2 [expr {[strip $m2_x 4 0.79 1]-0.2}] [expr {$m2_y-2.0}] [expr {$r2_x+0.3}] [expr {$m2_y-0.6}]
# gates: top bars
rect m1 [expr {$m5_x-1.98}] [expr {$y+2.16}] [expr {$m5_x+1.98}] [expr {$y+2.56}]
via 1 $m5_x [expr {$y+2.36}]
rect m2 [expr {$m5_x-1.5}] [expr {$y+2.18}] [expr {$m5_x+1.5}] [expr {$y+2.54}]
pin vbn_x m2 [expr {$m5_x+1.0}] [expr {$y+2.36}]
rect m1 [expr {$m5c_x-0.25}] [expr {$y+2.16}] [expr {$m5c_x+0.25}] [expr {$y+2.56}]
via 1 $m5c_x [expr {$y+2.36}]
rect m2 [expr {$m5c_x-0.6}] [expr {$y+2.18}] [expr {$m5c_x+0.6}] [expr {$y+2.54}]
pin vbn_xc m2 [expr {$m5c_x+0.45}] [expr {$y+2.36}]
rect m1 [expr {[strip $m2_x 4 0.79 0]+0.165}] [expr {$m2_y+2.66}] [expr {[strip $m2_x 4 0.79 4]-0.165}] [expr {$m2_y+3.06}]
via 1 $m2_x [expr {$m2_y+2.86}]
rect m2 [expr {$m2_x-0.3}] [expr {$m2_y+2.68}] [expr {$m2_x+0.3}] [expr {$m2_y+4.6}]
stack $m2_x [expr {$m2_y+4.3}] 2 4
rect m4 [expr {$m2_x-0.8}] [expr {$m2_y+3.7}] [expr {$m2_x+0.8}] [expr {$cc_y-24.3}]       ;# g2, up into Cc's top plate
# rings to vss
rect m1 [expr {$vss_trunk_x-0.65}] [expr {$y-2.59}] [expr {$m5_x+3.0}] [expr {$y-2.36}]
rect m1 [expr {$m5_x+2.5}] [expr {$y-2.9}] [expr {$m2_x+2.1}] [expr {$y-2.67}]
rect m1 [expr {$m5_x+2.5}] [expr {$y-2.9}] [expr {$m5_x+3.0}] [expr {$y-2.36}]
stack $vss_trunk_x [expr {$y-2.475}] 1 3
# R2: vdd on top, out1 below
place [gen res_high_po_0p35 w 0.35 l 24.3 guard 0] $r2_x $y
rect m1 [expr {$vdd_trunk_x-0.3}] [expr {$y+13.0}] [expr {$r2_x+0.125}] [expr {$y+13.6}]
stack $vdd_trunk_x [expr {$y+13.3}] 1 3
stack $r2_x [expr {$y-13.2}] 1 2
rect m2 [expr {$r2_x-0.3}] [expr {$y-13.5}] [expr {$r2_x+0.3}] [expr {$m2_y-0.6}]

# ---- ports (on metal, top cell) ----
set label_y [expr {($row_a_y + $vss_bus_y)/2}]
pin vdd m3 $vdd_trunk_x [expr {$row_b_y+6}]
pin vss m3 $vss_trunk_x $label_y
pin in m5 $in_track_x $label_y
pin d1 m3 $d1_trunk_x [expr {$row_b_y+6}]
pin g2 m4 $m2_x [expr {$row_c_y+10}]
pin x m5 [expr {($c2_column_x+$x_track_x)/2}] $x_bus_y
pin xc2 m4 [expr {$c2_column_x+8.495}] [expr {$xc2_end_y+1}]
pin out1 m2 $r2_x [expr {$row_c_y-5}]

select top cell
puts "tia_core bbox (um): [lmap v [box values] {expr {$v*0.005}}]"
gds write build/layout/tia_core.gds
quit -noprompt
