# tia_core in Magic (sky130A): devices from the kit's generators, wiring painted.
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/tia_core.tcl
# Writes build/layout/tia_core.gds. Coordinates in um.
#
# Floorplan: the C1/C2 array of equal MIM units in its dummy ring on the
# left, with the plate buses and the x bus below it; Cc at top right, below
# it M3 + R1, M1 + M4, then M5 M5c M2 + R2.
# Layers: m1/m2 device wiring, m3 cap bottom plates, their tabs, plate and
# vss buses and trunks, m4 channel lines and g2, m5 cap top plates (x, in).

file mkdir build/layout
cellname create tia_core
load tia_core
snap internal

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

# ---- C1/C2 array: units and plates ----
# Units of each section. S1..S4 switch at their bottom plates p1..p4.
set unit_counts {c2 7 s0 2 s1 8 s2 18 s3 36 s4 106}
set plates {c2 {in xc2} s0 {x vss} s1 {x p1} s2 {x p2} s3 {x p3} s4 {x p4} dummy {vss vss}}
# bottom-plate lines in a channel, in this order from the unit outwards
set channel_order {vss xc2 p1 p2 p3 p4}
# bottom-plate buses below the array, top down, and their widths
set bus_widths {p4 2.0 p3 1.5 p2 1.0 p1 1.0}

proc fail {message} {
    puts stderr "tia_core: $message"
    exit 1
}

# ---- array placement ----
# unit cell of the generator about its origin: m3 plate half sides, capm
# centre (top-plate via4 column) and left edge, right edge of the
# bottom-plate contact
set unit [gen cap_mim_m3_1 w 15.65 l 15.65]
set plate_x 8.755 ; set plate_y 8.025 ; set capm_x -0.73 ; set capm_left 8.555 ; set contact_x 8.735
# m3 of another plate keeps 1.34 from a capm (Magic capm.11), other m3
# keeps 1.2 from a bottom plate (KLayout capm.2b_a)
set capm_gap 1.34 ; set plate_gap 1.2
set pitch_y 17.5 ; set line_width 0.4 ; set line_space 0.3
set line_pitch [expr {$line_width + $line_space}]
proc column_pitch {lines} {
    global capm_left capm_gap contact_x line_width line_space line_pitch
    # last line's via3 (m3 0.21 about its centre) clears the next unit's capm
    set last [expr {$contact_x + $line_space + $line_width/2 + ($lines-1)*$line_pitch}]
    expr {ceil(($last + 0.21 + $capm_gap + $capm_left)*100 - 1e-6)/100.0}
}

set active 0
foreach {section count} $unit_counts {
    if {$count < 0} { fail "negative unit count for $section" }
    incr active $count
}
if {[dict get $unit_counts c2] % 2 == 0} { fail "C2 needs an odd unit count for the centre unit" }
foreach {section count} $unit_counts {
    if {$section ne "c2" && $count % 2} { fail "$section needs an even unit count" }
}

# grid: odd x odd, fewest spare units with sides (at the widest pitch) within 30 %
set widest [column_pitch [llength $channel_order]]
set grid {}
for {set columns 1} {$columns <= 41} {incr columns 2} {
    set rows [expr {int(ceil(double($active)/$columns))}]
    if {$rows % 2 == 0} { incr rows }
    set sides [expr {double($columns*$widest)/($rows*$pitch_y)}]
    if {$sides > 1.3 || $sides < 1/1.3} continue
    set spare [expr {$columns*$rows - $active}]
    if {$grid eq "" || $spare < [lindex $grid 2]} { set grid [list $columns $rows $spare] }
}
if {$grid eq ""} { fail "no near-square grid for $active units" }
lassign $grid columns rows
set centre_column [expr {($columns-1)/2}] ; set centre_row [expr {($rows-1)/2}]

# point reflection through the centre pairs every unit but the centre one
proc assign {i j section} {
    global at columns rows remaining
    set at($i,$j) $section
    set at([expr {$columns-1-$i}],[expr {$rows-1-$j}]) $section
    dict incr remaining $section -2
}
set remaining [dict merge $unit_counts [list dummy [expr {$columns*$rows - $active}]]]
# C2 in the centre column about the centre unit, dummies on from it
set at($centre_column,$centre_row) c2
dict incr remaining c2 -1
for {set j [expr {$centre_row-1}]} {$j >= 0} {incr j -1} {
    if {[dict get $remaining c2] > 0} {
        assign $centre_column $j c2
    } elseif {[dict get $remaining dummy] > 0} {
        assign $centre_column $j dummy
    }
}
# the rest dealt in proportion (largest n/(2k+1) first) along a serpentine
# through the left half, so that each section spreads over the array
set order {}
for {set j 0} {$j < $rows} {incr j} {
    set line {}
    for {set i 0} {$i < $centre_column} {incr i} { lappend line [list $i $j] }
    if {$j % 2} { set line [lreverse $line] }
    lappend order {*}$line
}
for {set j 0} {$j < $centre_row} {incr j} {
    if {![info exists at($centre_column,$j)]} { lappend order [list $centre_column $j] }
}
set dealt {}
dict for {section count} $remaining {
    if {$count > 0} { dict set dealt $section [list [expr {$count/2}] 0] }
}
foreach position $order {
    set pick "" ; set best -1
    dict for {section state} $dealt {
        lassign $state want given
        if {$given >= $want} continue
        set priority [expr {double($want)/(2*$given + 1)}]
        if {$priority > $best} { set best $priority ; set pick $section }
    }
    if {$pick eq ""} { fail "placement ran out of units at $position" }
    assign {*}$position $pick
    dict set dealt $pick [list [lindex [dict get $dealt $pick] 0] [expr {[lindex [dict get $dealt $pick] 1] + 1}]]
}
dict for {section count} $remaining {
    if {$count != 0} { fail "section $section placed [expr {-$count}] units off its count" }
}

# channel lines: the bottom nets of each column, in channel order
for {set i 0} {$i < $columns} {incr i} {
    set present {}
    for {set j 0} {$j < $rows} {incr j} { lappend present [lindex [dict get $plates $at($i,$j)] 1] }
    set lines($i) [lmap net $channel_order {expr {$net in $present ? $net : [continue]}}]
}
set most 1
for {set i 0} {$i < $columns} {incr i} { set most [expr {max($most, [llength $lines($i)])}] }
set pitch_x [column_pitch $most]

# ---- floorplan, bottom up: x bus, plate buses, array; devices on the right ----
proc on_grid {value} { expr {round($value*200)/200.0} }
set xc2_end_y 3.0 ; set x_bus_y 6.0 ; set bus_space 0.4
set y [expr {$x_bus_y + 2.0}]
foreach net [lreverse [dict keys $bus_widths]] {
    set width [dict get $bus_widths $net]
    set bus_y($net) [expr {$y + $width/2}]
    set y [expr {$y + $width + $bus_space}]
}
set array_y [on_grid [expr {$y - $bus_space + $plate_gap + $plate_y + $pitch_y}]]
set array_x [on_grid [expr {2.0 + $plate_x + $pitch_x}]]
proc unit_x {i} { global array_x pitch_x; on_grid [expr {$array_x + $i*$pitch_x}] }
proc unit_y {j} { global array_y pitch_y; on_grid [expr {$array_y + $j*$pitch_y}] }
proc inner {i j} { global columns rows; expr {$i >= 0 && $i < $columns && $j >= 0 && $j < $rows} }
set vss_bus_y [expr {[unit_y $rows] + $plate_y + 1.15}]
set vss_bus_top [expr {$vss_bus_y + 1.25}]
set in_bus_y [expr {$vss_bus_top + 2.7}]

# every section's centroid on the array's
foreach key {all c2 s0 s1 s2 s3 s4 dummy} { set sum($key) {0.0 0.0 0} }
proc add {key x y} {
    global sum
    lassign $sum($key) sx sy n
    set sum($key) [list [expr {$sx+$x}] [expr {$sy+$y}] [incr n]]
}
for {set i -1} {$i <= $columns} {incr i} {
    for {set j -1} {$j <= $rows} {incr j} {
        add all [unit_x $i] [unit_y $j]
        if {[inner $i $j]} { add $at($i,$j) [unit_x $i] [unit_y $j] }
    }
}
proc centroid {key} { global sum; lassign $sum($key) sx sy n; list [expr {$sx/$n}] [expr {$sy/$n}] }
lassign [centroid all] centre_x centre_y
foreach {section count} $unit_counts {
    if {$count == 0} continue
    if {[lindex $sum($section) 2] != $count} { fail "$section has [lindex $sum($section) 2] units, not $count" }
    lassign [centroid $section] cx cy
    if {abs($cx-$centre_x) > 1e-6 || abs($cy-$centre_y) > 1e-6} {
        fail [format "centroid of %s at (%.4f, %.4f), the array's at (%.4f, %.4f)" $section $cx $cy $centre_x $centre_y]
    }
}
puts [format "array %d x %d units (%d spare) in the dummy ring, pitch %.2f x %.2f um, centroid (%.3f, %.3f)" \
    $columns $rows [expr {$columns*$rows - $active}] $pitch_x $pitch_y $centre_x $centre_y]

# ---- array ----
proc line_x {i k} {
    global contact_x line_space line_width line_pitch
    expr {[unit_x $i] + $contact_x + $line_space + $line_width/2 + $k*$line_pitch}
}
for {set i 0} {$i < $columns} {incr i} {
    set tops {}
    for {set j 0} {$j < $rows} {incr j} { lappend tops [lindex [dict get $plates $at($i,$j)] 0] }
    set track($i,x) [expr {[unit_x $i] + $capm_x}]
    set track($i,in) [expr {$track($i,x) + ("x" in $tops ? 4.0 : 0)}]
}
for {set i -1} {$i <= $columns} {incr i} {
    set x [unit_x $i]
    for {set j -1} {$j <= $rows} {incr j} {
        set y [unit_y $j]
        place $unit $x $y
        set section [expr {[inner $i $j] ? $at($i,$j) : "dummy"}]
        lassign [dict get $plates $section] top bottom
        if {$section eq "dummy"} {
            # dummy: top plate to its own bottom-plate contact, in the gap below
            set t [expr {$x + $capm_x}]
            rect m4 [expr {$t-1}] [expr {$y-8.75}] [expr {$t+1}] [expr {$y-7.5}]
            rect m4 [expr {$t-1}] [expr {$y-8.75}] [expr {$x+$contact_x}] [expr {$y-8.15}]
            rect m4 [expr {$x+$contact_x-0.48}] [expr {$y-8.75}] [expr {$x+$contact_x}] [expr {$y-7.9}]
        } else {
            # top plate to its column's m5 track by a via4 in the gap below
            # (no via4 over the capacitor)
            set t $track($i,$top)
            rect m4 [expr {$t-0.59}] [expr {$y-8.2}] [expr {$t+0.59}] [expr {$y-7.5}]
            via 4 $t [expr {$y-8.75}]
            lappend reach($i,$top) [expr {$y-8.75}]
        }
        if {[inner $i $j]} {
            # bottom plate: m3 tab under the channel to its net's line
            set lx [line_x $i [lsearch $lines($i) $bottom]]
            rect m3 [expr {$x+$plate_x-0.2}] [expr {$y-0.2}] [expr {$lx+0.21}] [expr {$y+0.2}]
            via 3 $lx $y
            lappend tabs($i,$bottom) $y
        }
    }
}
# ring: plates joined in m3, to the vss bus along the top
for {set i -1} {$i < $columns} {incr i} {
    set x [unit_x $i] ; set y [unit_y -1]
    rect m3 [expr {$x+$plate_x-0.1}] [expr {$y-1}] [expr {$x+$pitch_x-$plate_x+0.1}] [expr {$y+1}]
}
foreach i [list -1 $columns] {
    set x [unit_x $i]
    for {set j -1} {$j < $rows} {incr j} {
        set y [unit_y $j]
        rect m3 [expr {$x-1}] [expr {$y+$plate_y-0.1}] [expr {$x+1}] [expr {$y+$pitch_y-$plate_y+0.1}]
    }
}

# channel lines: vss up to its bus, the others down to theirs
set bus_left {}
for {set i 0} {$i < $columns} {incr i} {
    foreach net $lines($i) {
        set lx [line_x $i [lsearch $lines($i) $net]]
        set low [expr {[tcl::mathfunc::min {*}$tabs($i,$net)] - 0.2}]
        set high [expr {[tcl::mathfunc::max {*}$tabs($i,$net)] + 0.2}]
        switch $net {
            vss { set high $vss_bus_y ; via 3 $lx $vss_bus_y }
            xc2 { set low $xc2_end_y ; set xc2_x $lx }
            default {
                set low $bus_y($net)
                via 3 $lx $low
                if {![dict exists $bus_left $net]} { dict set bus_left $net $lx }
            }
        }
        rect m4 [expr {$lx-$line_width/2}] $low [expr {$lx+$line_width/2}] $high
    }
}

# top-plate tracks: x down to its bus, in up and over
set x_left {}
for {set i 0} {$i < $columns} {incr i} {
    if {[info exists reach($i,x)]} {
        set t $track($i,x)
        if {$x_left eq ""} { set x_left [expr {$t-0.8}] }
        rect m5 [expr {$t-0.8}] [expr {$x_bus_y-1}] [expr {$t+0.8}] [expr {[tcl::mathfunc::max {*}$reach($i,x)]+0.71}]
    }
    if {[info exists reach($i,in)]} {
        set t $track($i,in) ; set in_x $t
        rect m5 [expr {$t-0.8}] [expr {[tcl::mathfunc::min {*}$reach($i,in)]-0.71}] [expr {$t+0.8}] [expr {$in_bus_y+0.8}]
    }
}

# ---- devices beside the array: trunks and rows relative to the in track and the vss bus ----
set in_track_x [expr {[unit_x $columns] + $plate_x + 2.75}]
set vss_trunk_x [expr {$in_track_x + 2.75}]
set x_track_x [expr {$in_track_x + 39.5}]
set d1_trunk_x [expr {$in_track_x + 48.5}]
set vdd_trunk_x [expr {$in_track_x + 54.5}]
set cc_x [expr {$in_track_x + 32.5}] ; set cc_y [expr {$vss_bus_y - 30.25}]
set row_a_y [expr {$vss_bus_y - 63.75}]
set row_b_y [expr {$vss_bus_y - 79.75}]
set row_c_y [expr {$vss_bus_y - 98.75}]
set r1_x [expr {$in_track_x + 51.5}] ; set r2_x [expr {$in_track_x + 57.5}]

# buses: vss (m3, the ring's top row), x and in (m5), plate buses (m3)
rect m3 [expr {[unit_x -1]-$plate_x}] [expr {[unit_y $rows]+$plate_y-0.1}] [expr {$vss_trunk_x+0.75}] $vss_bus_top
rect m5 $x_left [expr {$x_bus_y-1}] [expr {$x_track_x+0.8}] [expr {$x_bus_y+1}]
rect m5 [expr {$x_track_x-0.8}] [expr {$x_bus_y-1}] [expr {$x_track_x+0.8}] [expr {$row_c_y+1.9}]
rect m5 [expr {$in_x-0.8}] [expr {$in_bus_y-0.8}] [expr {$in_track_x+0.8}] [expr {$in_bus_y+0.8}]
rect m5 [expr {$in_track_x-0.8}] [expr {$row_b_y+4.6}] [expr {$in_track_x+0.8}] [expr {$in_bus_y+0.8}]
stack $in_track_x [expr {$row_b_y+5.36}] 2 5
stack $x_track_x [expr {$row_c_y+1.2}] 2 5
set switch_x [expr {$in_track_x + 10}]
dict for {net width} $bus_widths {
    rect m3 [expr {[dict get $bus_left $net]-0.3}] [expr {$bus_y($net)-$width/2}] $switch_x [expr {$bus_y($net)+$width/2}]
}

# ---- Cc: top plate g2, bottom plate d1 ----
place [gen cap_mim_m3_1 w 50 l 50] $cc_x $cc_y

# ---- trunks ----
rect m3 [expr {$vss_trunk_x-0.75}] [expr {$row_c_y-3.1}] [expr {$vss_trunk_x+0.75}] $vss_bus_top
# d1 up into Cc's bottom plate
rect m3 [expr {$d1_trunk_x-0.5}] [expr {$row_b_y-3.2}] [expr {$d1_trunk_x+0.5}] [expr {$cc_y-24.7}]
rect m3 [expr {$vdd_trunk_x-0.5}] [expr {$row_c_y+12.8}] [expr {$vdd_trunk_x+0.5}] [expr {$row_a_y+4.5}]

# ---- row A: M3 (pfet, 8 fingers, sources down to its n-tap ring) + R1 ----
set m3_x [expr {$in_track_x + 26.5}] ; set y $row_a_y ; set m3_pitch 2.29 ; set m3_fingers 8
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
set m1_x [expr {$in_track_x + 23.5}] ; set m1_pitch 0.79 ; set m1_fingers 40
set m4_x [expr {$in_track_x + 44}] ; set m4_pitch 0.48 ; set m4_fingers 10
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
set m5_x [expr {$in_track_x + 23.5}] ; set m5c_x [expr {$in_track_x + 33.5}] ; set m2_x [expr {$in_track_x + 46.5}] ; set m2_y [expr {$y+0.5}]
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
pin x m5 [expr {($x_left+$x_track_x)/2}] $x_bus_y
pin xc2 m4 $xc2_x [expr {$xc2_end_y+1}]
pin out1 m2 $r2_x [expr {$row_c_y-5}]

select top cell
puts "tia_core bbox (um): [lmap v [box values] {expr {$v*0.005}}]"
gds write build/layout/tia_core.gds
quit -noprompt
