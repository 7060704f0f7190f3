# tia_core in Magic (sky130A): devices from the kit's generators, wiring painted.
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/tia_core.tcl
# Writes build/layout/tia_core.gds. Coordinates in um.
#
# Floorplan: the C1/C2 array of equal MIM units in its dummy ring on the
# left, with the plate buses and the x bus below it; Cc at top right, below
# it M3 + R1, M1 + M4, then M5 M5c M2 + R2, the follower resistor with its
# bypass, the ramp bias (Mrb, Mrd), and the four gain slices down to the
# plate buses.
# Layers: m1/m2 device wiring, m3 cap bottom plates and their tabs, plate and
# vss buses, trunks, sg; m4 channel lines, risers, gate lines, vbn_x, rd and
# g2; m5 cap top plates (x, in).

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
# via of the kit's draw procs on a box centred at (x, y); length for long vias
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
# high-po resistor centred at (x, y), its top end strapped in m1 to the vdd
# trunk; returns the y of its bottom end, brought up to m2
proc load_resistor {x y length} {
    global vdd_trunk_x
    set end [expr {$length/2.0 + 1.0}]
    place [gen res_high_po_0p35 w 0.35 l $length guard 0] $x $y
    rect m1 [expr {min($x,$vdd_trunk_x)-0.125}] [expr {$y+$end-0.3}] [expr {max($x,$vdd_trunk_x)+0.125}] [expr {$y+$end+0.3}]
    stack $vdd_trunk_x [expr {$y+$end}] 1 3
    stack $x [expr {$y-$end}] 1 2
    expr {$y-$end}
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
set unit_counts {c2 7 s0 0 s1 10 s2 22 s3 44 s4 138}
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
set wanted {} ; set given {}
dict for {section count} $remaining {
    if {$count > 0} { dict set wanted $section [expr {$count/2}] ; dict set given $section 0 }
}
foreach position $order {
    set pick "" ; set best -1
    dict for {section pairs} $wanted {
        set placed [dict get $given $section]
        if {$placed >= $pairs} continue
        set priority [expr {double($pairs)/(2*$placed + 1)}]
        if {$priority > $best} { set best $priority ; set pick $section }
    }
    if {$pick eq ""} { fail "placement ran out of units at $position" }
    assign {*}$position $pick
    dict incr given $pick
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
set x_track_x [expr {$in_track_x + 5.5}]
set xs_track_x [expr {$in_track_x + 39.5}]
set d1_trunk_x [expr {$in_track_x + 48.5}]
set vdd_trunk_x [expr {$in_track_x + 54.5}]
set cc_x [expr {$in_track_x + 32.5}] ; set cc_y [expr {$vss_bus_y - 30.25}]
set row_a_y [expr {$vss_bus_y - 63.75}]
set row_b_y [expr {$vss_bus_y - 79.75}]
set row_c_y [expr {$vss_bus_y - 98.75}]
set r1_x [expr {$in_track_x + 51.5}] ; set r2_x [expr {$in_track_x + 57.5}]
# follower resistor group under row C, gain slices from the plate buses up
set group_y [expr {$row_c_y - 15.0}]
set slice_pitch 24.0
set slice_bottom [expr {$bus_y([lindex [dict keys $bus_widths] 0]) + 3.0}]
# plate risers (m4) from the buses up to their slices, left of the vss trunk
foreach k {1 2 3 4} { set riser_x($k) [expr {$in_track_x - 2.0 + 0.9*($k-1)}] }

# buses: vss (m3, the ring's top row), x and in (m5), plate buses (m3)
rect m3 [expr {[unit_x -1]-$plate_x}] [expr {[unit_y $rows]+$plate_y-0.1}] [expr {$vss_trunk_x+0.75}] $vss_bus_top
rect m5 $x_left [expr {$x_bus_y-1}] [expr {$x_track_x+0.8}] [expr {$x_bus_y+1}]
rect m5 [expr {$x_track_x-0.8}] [expr {$x_bus_y-1}] [expr {$x_track_x+0.8}] [expr {$group_y-0.45}]
rect m5 [expr {$in_x-0.8}] [expr {$in_bus_y-0.8}] [expr {$in_track_x+0.8}] [expr {$in_bus_y+0.8}]
rect m5 [expr {$in_track_x-0.8}] [expr {$row_b_y+4.6}] [expr {$in_track_x+0.8}] [expr {$in_bus_y+0.8}]
stack $in_track_x [expr {$row_b_y+5.36}] 2 5
foreach k {1 2 3 4} {
    set net p$k
    set width [dict get $bus_widths $net]
    rect m3 [expr {[dict get $bus_left $net]-0.3}] [expr {$bus_y($net)-$width/2}] [expr {$riser_x($k)+0.25}] [expr {$bus_y($net)+$width/2}]
    via 3 $riser_x($k) $bus_y($net)
}

# ---- Cc: top plate g2, bottom plate d1 ----
place [gen cap_mim_m3_1 w 50 l 50] $cc_x $cc_y

# ---- trunks ----
rect m3 [expr {$vss_trunk_x-0.75}] $slice_bottom [expr {$vss_trunk_x+0.75}] $vss_bus_top
# d1 up into Cc's bottom plate
rect m3 [expr {$d1_trunk_x-0.5}] [expr {$row_b_y-3.2}] [expr {$d1_trunk_x+0.5}] [expr {$cc_y-24.7}]
rect m3 [expr {$vdd_trunk_x-0.5}] $slice_bottom [expr {$vdd_trunk_x+0.5}] [expr {$row_a_y+4.5}]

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
set r1_end [load_resistor $r1_x $y 5.3]
rect m2 [expr {$d1_trunk_x-0.4}] [expr {$r1_end-0.3}] [expr {$r1_x+0.2}] [expr {$r1_end+0.3}]
stack $d1_trunk_x $r1_end 2 3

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
# M5c: source s5, drain xs
via 1 [strip $m5c_x 1 0.79 0] [expr {$y-1}] 1.4
via 1 [strip $m5c_x 1 0.79 1] [expr {$y+1.2}] 0.8
rect m2 [expr {[strip $m5_x 1 4.29 1]-0.2}] [expr {$y-1.7}] [expr {[strip $m5c_x 1 0.79 0]+0.2}] [expr {$y-0.3}]
pin s5 m2 [expr {($m5_x+$m5c_x)/2}] [expr {$y-1}]
# M2: sources xs (upper band), drains out1 (lower band)
foreach k {0 2 4} { via 1 [strip $m2_x 4 0.79 $k] [expr {$y+1.2}] 0.8 }
foreach k {1 3} { via 1 [strip $m2_x 4 0.79 $k] [expr {$m2_y-1.3}] 1.4 }
rect m2 [expr {[strip $m5c_x 1 0.79 1]-0.2}] [expr {$y+0.8}] [expr {[strip $m2_x 4 0.79 4]+0.2}] [expr {$y+1.6}]
pin xs m2 [expr {([strip $m5c_x 1 0.79 1]+[strip $m2_x 4 0.79 4])/2}] [expr {$y+1.2}]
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
set r2_end [load_resistor $r2_x $y 19.5]
rect m2 [expr {$r2_x-0.3}] [expr {$r2_end-0.3}] [expr {$r2_x+0.3}] [expr {$m2_y-0.6}]

# ---- gain devices: sizes (W, L, fingers; W of all fingers) ----
set switch_sizes {1 {8 2} 2 {12 2} 3 {20 4} 4 {40 8}}
set soft_start {1 {0.42 16} 2 {0.42 10} 3 {0.42 5} 4 {1 4}}
set hold {1 1} ; set soft_pass {0.42 0.15} ; set soft_pull {0.42 0.15}
set inverter_p {1 0.15} ; set inverter_n {0.5 0.15}
set ramp_source {0.42 20} ; set ramp_p {0.42 1} ; set ramp_n {0.42 0.15}
set gate_cap {14 14}
set ramp_sink {0.42 4} ; set ramp_diode {2 1}
set rsa_length 6 ; set rsb_length 18
set bypass_a {120 0.15 24} ; set bypass_b {20 0.15 4}
set bypass_a_nmos {20 0.15 4} ; set bypass_b_nmos {8 0.15 2}

# kit MOS centred at (x, y) with w per finger; without bottom gate contacts
# the generator centres the ring, not the device
proc mos {type x y w l nf args} {
    set shift [expr {$type eq "n" ? 0.155 : 0.18}]
    set offset [expr {[dict exists $args botc] && [dict get $args botc] == 0 ? $shift : 0}]
    place [gen ${type}fet_01v8 w $w l $l nf $nf guard 1 {*}$args] $x [expr {$y+$offset}]
}
proc finger_pitch {l nf} { expr {$l == 0.15 && $nf > 1 ? 0.48 : $l + 0.29} }
# gate bar and guard bar centres below or above the device centre
proc gate_offset {type w} { expr {$w/2.0 + ($type eq "n" ? 0.275 : 0.32)} }
proc guard_offset {type w} { expr {$w/2.0 + ($type eq "n" ? 0.785 : 0.83)} }
proc hwire {layer x1 x2 y {width 0.32}} {
    rect $layer [expr {min($x1,$x2)}] [expr {$y-$width/2}] [expr {max($x1,$x2)}] [expr {$y+$width/2}]
}
proc vwire {layer x y1 y2 {width 0.3}} {
    rect $layer [expr {$x-$width/2}] [expr {min($y1,$y2)}] [expr {$x+$width/2}] [expr {max($y1,$y2)}]
}
# via1 on a narrow S/D strip, its m2 leaving sideways to x2 (close strips
# leave no room for the kit's via1 pads)
proc strip_via {x y x2} {
    box values [expr {$x-0.13}]um [expr {$y-0.13}]um [expr {$x+0.13}]um [expr {$y+0.13}]um
    paint via1
    rect m1 [expr {$x-0.13}] [expr {$y-0.18}] [expr {$x+0.13}] [expr {$y+0.18}]
    hwire m2 [expr {min($x-0.13, $x2)}] [expr {max($x+0.13, $x2)}] $y
}
# gate bars of an L 0.15 multi-finger device: contacts alternate top and
# bottom, so both bars are joined at the right
proc join_gates {x y w nf} {
    set left [strip $x $nf 0.48 0] ; set right [strip $x $nf 0.48 $nf]
    rect m1 [expr {$left+0.095}] [expr {$y+$w/2+0.16}] [expr {$right+1.2}] [expr {$y+$w/2+0.56}]
    rect m1 [expr {$left+0.095}] [expr {$y-$w/2-0.39}] [expr {$right+0.6}] [expr {$y-$w/2-0.16}]
    rect m1 [expr {$right+0.35}] [expr {$y-$w/2-0.39}] [expr {$right+0.6}] [expr {$y+$w/2+0.56}]
}
# S/D strips of an L 0.15 multi-finger device: even ones to a band in the
# lower half, odd ones to a band in the upper half
proc split_strips {x y w nf} {
    for {set k 0} {$k <= $nf} {incr k} {
        set sx [strip $x $nf 0.48 $k]
        via 1 $sx [expr {$k % 2 ? $y+$w/4 : $y-$w/4}] [expr {$w/2-0.8}]
    }
}

# multi-finger L 0.15 device centred at (x, y), spec {W L fingers}: strips
# split, gates joined and stacked up to m4 at the right; returns finger
# width, gate stack x and y, last strip x
proc split_device {type x y spec} {
    lassign $spec width length fingers
    set finger [expr {double($width)/$fingers}]
    mos $type $x $y $finger $length $fingers viagb 100
    split_strips $x $y $finger $fingers
    join_gates $x $y $finger $fingers
    set right [strip $x $fingers 0.48 $fingers]
    set gate_x [expr {$right+0.9}] ; set gate_y [expr {$y+$finger/2+0.36}]
    stack $gate_x $gate_y 1 4
    list $finger $gate_x $gate_y $right
}

# ---- follower series resistor and its bypass, under row C ----
# x: Rsb, the bypasses' even strips and their wells; xs: Rsa, Mba's odd
# strips, M2 and M5c; xm: Rsa, Rsb, Mbb's odd strips. Gates come up from
# the slices.
set y $group_y
set rsb_x [expr {$in_track_x + 8.0}]
set mbb_x [expr {$in_track_x + 11.44}]
set rsa_x [expr {$in_track_x + 15.5}]
set mba_x [expr {$in_track_x + 27.72}]
foreach {x spec} [list $mbb_x $bypass_b $mba_x $bypass_a] {
    lassign [split_device p $x $y $spec] finger gate_x($x) - right($x)
    # well ring to the x band
    via 1 $x [expr {$y-[guard_offset p $finger]}]
    vwire m2 $x [expr {$y-[guard_offset p $finger]}] [expr {$y-$finger/4}] 0.26
}
# x band across both, xs band over Mba, xm band over Mbb
set half [expr {$finger/2}]
rect m2 [expr {$x_track_x-0.3}] [expr {$y-$half+0.3}] [expr {$right($mba_x)+0.2}] [expr {$y-0.3}]
stack $x_track_x [expr {$y-$half/2}] 2 5
rect m2 [expr {$rsa_x-0.3}] [expr {$y+0.3}] [expr {$xs_track_x+0.3}] [expr {$y+$half-0.3}]
set xm_x [strip $mbb_x 4 0.48 1]
rect m2 [expr {$xm_x-0.2}] [expr {$y+0.3}] [expr {$right($mbb_x)-0.28}] [expr {$y+$half-0.3}]
# xs from row C's M2/M5c band
via 2 $xs_track_x [expr {$y+$half/2}]
via 2 $xs_track_x [expr {$row_c_y+1.2}]
vwire m3 $xs_track_x [expr {$y+$half/2}] [expr {$row_c_y+1.2}]
# resistors: Rsb x (bottom) to xm (top); Rsa xs (bottom) to xm (top), tops level
place [gen res_high_po_0p35 w 0.35 l $rsb_length guard 0] $rsb_x $y
set rsb_end [expr {$rsb_length/2.0 + 1.0}]
set rsa_y [expr {$y + $rsb_end - $rsa_length/2.0 - 1.0}]
place [gen res_high_po_0p35 w 0.35 l $rsa_length guard 0] $rsa_x $rsa_y
stack $rsb_x [expr {$y-$rsb_end}] 1 2
hwire m2 $rsb_x $x_track_x [expr {$y-$rsb_end}]
stack $x_track_x [expr {$y-$rsb_end}] 2 5
stack $rsb_x [expr {$y+$rsb_end}] 1 2
stack $rsa_x [expr {$y+$rsb_end}] 1 2
hwire m2 $rsb_x $rsa_x [expr {$y+$rsb_end}]
vwire m2 $xm_x [expr {$y+$half-0.4}] [expr {$y+$rsb_end}] 0.4
via 1 $rsa_x [expr {$y+$half/2}]
set gb1_x $gate_x($mbb_x) ; set gb2_x $gate_x($mba_x)

# NMOS beside the bypass, below it: Mbm (x, xm; gate gain1), Mbn (x, xs;
# gate gain2), each in its p-tap ring to vss. Even strips x (lower band,
# from the x track), odd strips up (xm to Mbb's band, xs to the xs line);
# gates down on m4 to the gain bands of slices 1 and 2.
set nmos_y [expr {$group_y - 16.0}]
set mbm_x [expr {$in_track_x + 9.78}]
set mbn_x [expr {$in_track_x + 17.58}]
set nmos_vss_y [expr {$nmos_y - 4.2}]
foreach {x spec} [list $mbm_x $bypass_b_nmos $mbn_x $bypass_a_nmos] {
    lassign [split_device n $x $nmos_y $spec] finger gate_x($x) nmos_gate_y($x) right($x)
    set nmos_half($x) [expr {$finger/2}]
    # p-tap ring down to the vss line
    via 1 $x [expr {$nmos_y-[guard_offset n $finger]}]
    vwire m2 $x [expr {$nmos_y-[guard_offset n $finger]}] $nmos_vss_y 0.26
}
hwire m2 [expr {$vss_trunk_x-0.3}] [expr {$mbn_x+0.2}] $nmos_vss_y 0.4
via 2 $vss_trunk_x $nmos_vss_y
# x band across both, from the x track
rect m2 [expr {$x_track_x-0.3}] [expr {$nmos_y-$nmos_half($mbn_x)+0.3}] [expr {$right($mbn_x)+0.2}] [expr {$nmos_y-0.3}]
stack $x_track_x [expr {$nmos_y-1.25}] 2 5
# xs band over Mbn to the xs line, the line down to it
set xs_band_y [expr {$nmos_y+$nmos_half($mbn_x)/2}]
rect m2 [expr {[strip $mbn_x [lindex $bypass_a_nmos 2] 0.48 1]-0.2}] [expr {$nmos_y+0.3}] [expr {$xs_track_x+0.3}] [expr {$nmos_y+$nmos_half($mbn_x)-0.3}]
via 2 $xs_track_x $xs_band_y
vwire m3 $xs_track_x $xs_band_y [expr {$y+$half/2}]
# xm: Mbm's odd strip up on m3, over its gate stack, to Mbb's xm band
set xm_low_x [strip $mbm_x [lindex $bypass_b_nmos 2] 0.48 1]
set xm_band_y [expr {$nmos_y+$nmos_half($mbm_x)/2}]
set xm_jog_y [expr {$nmos_y+$nmos_half($mbm_x)+1.6}]
rect m2 [expr {$xm_low_x-0.2}] [expr {$nmos_y+0.3}] [expr {$xm_low_x+0.2}] [expr {$nmos_y+$nmos_half($mbm_x)-0.3}]
via 2 $xm_low_x $xm_band_y
vwire m3 $xm_low_x $xm_band_y $xm_jog_y
hwire m3 [expr {$xm_low_x-0.15}] [expr {$mbb_x+0.15}] $xm_jog_y 0.3
vwire m3 $mbb_x $xm_jog_y [expr {$y+$half/2}]
via 2 $mbb_x [expr {$y+$half/2}]
set gain1_x $gate_x($mbm_x) ; set gain2_x $gate_x($mbn_x)

# ---- gain slices, section 4 lowest: switch, soft start and its gate pair,
# hold, inverter, ramp and gate capacitor; bands gon, gb, gain between the
# nfet row and the pfet row, vdd band above it, vss band along the bottom.
# vbn_x comes down on m4 to each soft start's gate pair, rd on m4 to each
# ramp source ----
set slice_left [expr {$in_track_x + 4.2}]
set switch_span 0.0
dict for {k size} $switch_sizes {
    lassign $size width fingers
    set switch_span [expr {max($switch_span, 2*($fingers*0.24 + 0.655))}]
}
set jumper_x [expr {$slice_left + $switch_span + 0.8}]
# soft starts left-aligned on their p strip; the row after them is set by the longest
set ss_left [expr {$jumper_x + 1.455}]
set ss_longest [tcl::mathfunc::max {*}[lmap {k size} $soft_start {lindex $size 1}]]
set in_x [expr {$ss_left + $ss_longest + 0.145 + 0.8 + 1.6 + 0.875}]
set rn_x [expr {$in_x + 3.35}]
set pd_x [expr {$rn_x + 3.35}]
set pa_x [expr {$pd_x + 3.35}]
set vbn_x_line [expr {$pa_x + 1.2}]
set hd_x [expr {$in_track_x + 8.0}]
set ip_x [expr {$jumper_x + 1.7}]
set rp_x [expr {$in_track_x + 16.0}]
set rd_x [expr {$in_track_x + 31.5}]
lassign $ramp_source rs_w rs_l
set rs_x [expr {$rp_x + 0.645 + 0.6 + $rs_l/2.0 + 0.145}]
lassign $gate_cap cd_w cd_l
set cd_x [expr {max($vbn_x_line + 1.0, $rs_x + $rs_l/2.0 + 0.98) + 1.0 + $cd_l/2.0 + 0.8}]
lassign $hold hd_w hd_l ; lassign $inverter_p ip_w ip_l ; lassign $inverter_n in_w in_l
lassign $ramp_p rp_w rp_l ; lassign $ramp_n rn_w rn_l
lassign $soft_pass pa_w pa_l ; lassign $soft_pull pd_w pd_l
set hd_s [expr {$hd_l/2.0 + 0.145}] ; set rp_s [expr {$rp_l/2.0 + 0.145}]
set rs_s [expr {$rs_l/2.0 + 0.145}] ; set cd_s [expr {$cd_l/2.0 + 0.145}]

foreach k {4 3 2 1} {
    set base [expr {$slice_bottom + (4-$k)*$slice_pitch}]
    lassign [dict get $switch_sizes $k] width fingers
    set h [expr {double($width)/$fingers}]
    lassign [dict get $soft_start $k] ss_w ss_l
    set ss_s [expr {$ss_l/2.0 + 0.145}]
    set ss_x [expr {$ss_left + $ss_s}]

    # Msw: sources to the vss trunk (lower band), drains to p (upper band)
    set sw_x [expr {$slice_left + $switch_span - ($fingers*0.24 + 0.655)}]
    set sw_y [expr {$base + 1.87 + $h/2}]
    mos n $sw_x $sw_y $h 0.15 $fingers viagb 100
    split_strips $sw_x $sw_y $h $fingers
    join_gates $sw_x $sw_y $h $fingers
    set sw_right [strip $sw_x $fingers 0.48 $fingers]
    rect m2 [expr {$vss_trunk_x-0.3}] [expr {$sw_y-$h/2+0.3}] [expr {$sw_right+0.2}] [expr {$sw_y-0.3}]
    via 2 $vss_trunk_x [expr {$sw_y-$h/4}]
    rect m2 [expr {[strip $sw_x $fingers 0.48 1]-0.2}] [expr {$sw_y+0.3}] [expr {$sw_right+0.2}] [expr {$sw_y+$h/2-0.3}]
    set row_y [expr {$sw_y + $h/4}]
    hwire m2 $riser_x($k) $ss_left $row_y
    stack $riser_x($k) $row_y 2 4
    vwire m4 $riser_x($k) $bus_y(p$k) $row_y 0.5

    # nfet row: Mss (p, vss; gate sg), Min (vss, gb), Mrn (vss, gon; gate
    # gb), Mpd (vss, sg; gate gb), Mpa (sg, vbn_x; gate gain)
    mos n $ss_x $row_y $ss_w $ss_l 1 viagb 100
    mos n $in_x $row_y $in_w $in_l 1 viagb 100
    mos n $rn_x $row_y $rn_w $rn_l 1 viagb 100
    mos n $pd_x $row_y $pd_w $pd_l 1 viagb 100
    mos n $pa_x $row_y $pa_w $pa_l 1 viagb 100
    strip_via $ss_left $row_y $ss_left
    strip_via [expr {$ss_x+$ss_s}] $row_y [expr {$in_x-0.22}]
    strip_via [expr {$in_x-0.22}] $row_y [expr {$in_x-0.22}]
    vwire m2 [expr {$ss_x+$ss_s+0.9}] $row_y [expr {$base+0.45}] 0.26
    set gb_x [expr {$in_x+1.1}] ; set up_y [expr {$row_y+1.1}]
    strip_via [expr {$in_x+0.22}] $row_y $gb_x
    vwire m2 $gb_x $row_y $up_y 0.26
    hwire m2 $gb_x $rn_x $up_y
    strip_via [expr {$rn_x-0.22}] $row_y [expr {$rn_x-1.05}]
    vwire m2 [expr {$rn_x-1.05}] $row_y [expr {$base+0.45}] 0.26
    strip_via [expr {$rn_x+0.22}] $row_y [expr {$rn_x+1.2}]
    strip_via [expr {$pd_x-0.22}] $row_y [expr {$pd_x-1.05}]
    vwire m2 [expr {$pd_x-1.05}] $row_y [expr {$base+0.45}] 0.26
    # sg: Mpd and Mpa joined, then on m3 under the row to Mss's bottom gate
    set sg_x [expr {($pd_x+$pa_x)/2}]
    set sg_gate_y [expr {$row_y-[gate_offset n $ss_w]}]
    set sg_y [expr {$row_y-1.1}]
    set sg_tap [expr {$ss_x+$ss_l/4.0}]
    strip_via [expr {$pd_x+0.22}] $row_y [expr {$pa_x-0.22}]
    strip_via [expr {$pa_x-0.22}] $row_y [expr {$pa_x-0.22}]
    via 2 $sg_x $row_y
    vwire m3 $sg_x [expr {$sg_y-0.15}] $row_y
    hwire m3 [expr {$sg_tap-0.2}] [expr {$sg_x+0.15}] $sg_y 0.3
    rect m3 [expr {$sg_tap-0.2}] [expr {$sg_y-0.15}] [expr {$sg_tap+0.2}] [expr {$sg_gate_y+0.2}]
    via 1 $sg_tap $sg_gate_y
    via 2 $sg_tap $sg_gate_y
    strip_via [expr {$pa_x+0.22}] $row_y $vbn_x_line
    stack $vbn_x_line $row_y 2 4
    if {$k == 4} { set vbn_x_low $row_y }
    foreach {x w} [list $in_x $in_w $rn_x $rn_w $pd_x $pd_w $pa_x $pa_w] {
        via 1 $x [expr {$row_y+[gate_offset n $w]}]
        vwire m2 $x [expr {$row_y+[gate_offset n $w]}] $up_y 0.26
        via 2 $x $up_y
    }
    # the unused gate contacts of the short devices: m1 up to minimum area
    foreach x [list $in_x $rn_x $pd_x $pa_x] w [list $in_w $rn_w $pd_w $pa_w] {
        rect m1 [expr {$x-0.18}] [expr {$row_y-[gate_offset n $w]-0.13}] [expr {$x+0.18}] [expr {$row_y-[gate_offset n $w]+0.13}]
    }
    # nfet rings to the vss band
    rect m2 [expr {$vss_trunk_x-0.3}] [expr {$base+0.2}] [expr {$pa_x+0.3}] [expr {$base+0.7}]
    via 2 $vss_trunk_x [expr {$base+0.45}]
    foreach {x y} [list $sw_x [expr {$sw_y-[guard_offset n $h]}] \
                        [expr {$ss_x-$ss_l/4.0}] [expr {$row_y-[guard_offset n $ss_w]}] \
                        $in_x [expr {$row_y-[guard_offset n $in_w]}] \
                        $rn_x [expr {$row_y-[guard_offset n $rn_w]}] \
                        $pd_x [expr {$row_y-[guard_offset n $pd_w]}] \
                        $pa_x [expr {$row_y-[guard_offset n $pa_w]}]] {
        via 1 $x $y
        vwire m2 $x $y [expr {$base+0.45}] 0.26
    }

    # bands
    set gon_y [expr {max($sw_y+$h/2+0.9, $row_y+1.9)}]
    set gb_y [expr {$gon_y+1.0}] ; set gain_y [expr {$gon_y+2.0}]
    hwire m2 [expr {$sw_x-0.3}] [expr {$cd_x+0.3}] $gon_y 0.4
    hwire m2 [expr {$gb1_x-0.3}] [expr {$pd_x+0.3}] $gb_y 0.4
    hwire m2 [expr {$hd_x-0.3}] [expr {$pa_x+0.3}] $gain_y 0.4
    pin gain$k m2 [expr {$hd_x+1.0}] $gain_y
    # switch gate and Mrn's gon strip up to gon
    via 1 $sw_x [expr {$sw_y+$h/2+0.36}]
    vwire m2 $sw_x [expr {$sw_y+$h/2+0.36}] $gon_y 0.26
    vwire m2 [expr {$rn_x+1.2}] $row_y $gon_y 0.26
    # m3 up from the nfet row: gain (Min, Mpa), gb (Mrn, Mpd)
    foreach {x band} [list $in_x $gain_y $rn_x $gb_y $pd_x $gb_y $pa_x $gain_y] {
        vwire m3 $x $up_y $band
        via 2 $x $band
    }

    # pfet row: Mhd (x, p; well on x), Mip (vdd, gb), Mrp (gon, rs)
    set pfet_y [expr {$gain_y + 1.6}]
    mos p $hd_x $pfet_y $hd_w $hd_l 1 viagt 100
    mos p $ip_x $pfet_y $ip_w $ip_l 1 viagt 100
    mos p $rp_x $pfet_y $rp_w $rp_l 1 viagt 100
    strip_via [expr {$hd_x-$hd_s}] $pfet_y $x_track_x
    stack $x_track_x $pfet_y 2 5
    set hd_ring [expr {$pfet_y+[guard_offset p $hd_w]}]
    via 1 $hd_x $hd_ring
    hwire m2 $x_track_x $hd_x $hd_ring
    vwire m2 $x_track_x $pfet_y $hd_ring
    strip_via [expr {$hd_x+$hd_s}] $pfet_y $jumper_x
    via 2 $jumper_x $pfet_y
    vwire m3 $jumper_x $row_y $pfet_y
    via 2 $jumper_x $row_y
    foreach x [list $hd_x $ip_x] w [list $hd_w $ip_w] {
        via 1 $x [expr {$pfet_y-[gate_offset p $w]}]
        vwire m2 $x [expr {$pfet_y-[gate_offset p $w]}] $gain_y 0.26
    }
    rect m1 [expr {$ip_x-0.18}] [expr {$pfet_y+[gate_offset p $ip_w]-0.13}] [expr {$ip_x+0.18}] [expr {$pfet_y+[gate_offset p $ip_w]+0.13}]
    set vdd_y [expr {$pfet_y + 2.1}]
    strip_via [expr {$ip_x-0.22}] $pfet_y [expr {$ip_x-0.7}]
    vwire m2 [expr {$ip_x-0.7}] $pfet_y $vdd_y 0.26
    strip_via [expr {$ip_x+0.22}] $pfet_y $gb1_x
    via 2 $gb1_x $pfet_y
    vwire m3 $gb1_x $gb_y $pfet_y
    via 2 $gb1_x $gb_y
    via 1 $rp_x [expr {$pfet_y-[gate_offset p $rp_w]}]
    via 2 $rp_x [expr {$pfet_y-[gate_offset p $rp_w]}]
    vwire m3 $rp_x $gb_y [expr {$pfet_y-[gate_offset p $rp_w]}]
    via 2 $rp_x $gb_y
    set gon_drop [expr {$rp_x-$rp_s-1.05}]
    strip_via [expr {$rp_x-$rp_s}] $pfet_y $gon_drop
    via 2 $gon_drop $pfet_y
    vwire m3 $gon_drop $gon_y $pfet_y
    via 2 $gon_drop $gon_y
    foreach {x w} [list $ip_x $ip_w $rp_x $rp_w] {
        via 1 $x [expr {$pfet_y+[guard_offset p $w]}]
        vwire m2 $x [expr {$pfet_y+[guard_offset p $w]}] $vdd_y 0.26
    }
    hwire m2 [expr {$ip_x-0.9}] [expr {$cd_x+$cd_s+0.2}] $vdd_y 0.4
    via 2 $vdd_trunk_x $vdd_y

    # Mrs above the vdd band: rs down to Mrp, vdd, gate on the rd line
    set rs_y [expr {$vdd_y + 1.8}]
    mos p $rs_x $rs_y $rs_w $rs_l 1 viagb 100
    set rs_left [expr {$rs_x-$rs_s}]
    strip_via [expr {$rp_x+$rp_s}] $pfet_y $rs_left
    via 2 $rs_left $pfet_y
    vwire m3 $rs_left $pfet_y $rs_y
    strip_via $rs_left $rs_y $rs_left
    via 2 $rs_left $rs_y
    strip_via [expr {$rs_x+$rs_s}] $rs_y [expr {$rs_x+$rs_s+0.8}]
    vwire m2 [expr {$rs_x+$rs_s+0.8}] $rs_y $vdd_y 0.26
    via 1 [expr {$rs_x-5}] [expr {$rs_y-[guard_offset p $rs_w]}]
    vwire m2 [expr {$rs_x-5}] [expr {$rs_y-[guard_offset p $rs_w]}] $vdd_y 0.26
    stack $rd_x [expr {$rs_y+[gate_offset p $rs_w]}] 1 4
    if {$k == 4} { set rd_low [expr {$rs_y+[gate_offset p $rs_w]}] }

    # Mcd: gate on gon; strips and ring on vdd (strips strapped down to the
    # ring, up to the vdd band)
    set cd_y [expr {$base + 1.5 + $cd_w/2.0}]
    mos p $cd_x $cd_y $cd_w $cd_l 1 viagb 100 botc 0
    foreach side {-1 1} {
        set x [expr {$cd_x + $side*$cd_s}]
        rect m1 [expr {$x-0.115}] [expr {$cd_y-$cd_w/2.0-0.59}] [expr {$x+0.115}] [expr {$cd_y-$cd_w/2.0+0.1}]
        via 1 $x $vdd_y
    }
    stack $cd_x [expr {$cd_y+[gate_offset p $cd_w]}] 1 3
    vwire m3 $cd_x $gon_y [expr {$cd_y+[gate_offset p $cd_w]}]
    via 2 $cd_x $gon_y

    # gates of the bypass: gb1 from slice 1, gb2 from slice 2
    if {$k == 1} {
        stack $gb1_x $gb_y 2 4
        vwire m4 $gb1_x $gb_y [expr {$group_y+2.86}] 0.5
        set slices_top [expr {$base + $slice_pitch}]
    }
    # gates of the NMOS beside it: gain1 from slice 1, gain2 from slice 2
    if {$k == 1} {
        stack $gain1_x $gain_y 2 4
        vwire m4 $gain1_x $gain_y $nmos_gate_y($mbm_x) 0.5
    }
    if {$k == 2} {
        stack $gain2_x $gain_y 2 4
        vwire m4 $gain2_x $gain_y $nmos_gate_y($mbn_x) 0.5
    }
    if {$k == 2} {
        stack $gb2_x $gb_y 2 4
        vwire m4 $gb2_x $gb_y [expr {$group_y+2.86}] 0.5
    }
}

# ---- ramp bias above the slices: Mrb (rd, vss; gate vbn_x), Mrd diode (rd, vdd) ----
set y [expr {$slices_top + 1.0}]
lassign $ramp_sink rb_w rb_l ; lassign $ramp_diode rd_w rd_l
set rb_s [expr {$rb_l/2.0 + 0.145}] ; set rd_s [expr {$rd_l/2.0 + 0.145}]
set mrd_x [expr {$rd_x + 1.2}]
set mrb_x [expr {$rd_x - $rb_s - 2.5}]
mos n $mrb_x $y $rb_w $rb_l 1 viagb 100
mos p $mrd_x $y $rd_w $rd_l 1 viagt 100
# vss: source and ring to the vss trunk
strip_via [expr {$mrb_x-$rb_s}] $y $vss_trunk_x
via 2 $vss_trunk_x $y
set ring_y [expr {$y-[guard_offset n $rb_w]}]
via 1 $mrb_x $ring_y
hwire m2 $vss_trunk_x $mrb_x $ring_y
via 2 $vss_trunk_x $ring_y
# rd: Mrb drain, Mrd drain and gate, the rd line
strip_via [expr {$mrb_x+$rb_s}] $y [expr {$mrd_x-$rd_s}]
strip_via [expr {$mrd_x-$rd_s}] $y [expr {$mrd_x-$rd_s}]
set gate_y [expr {$y-[gate_offset p $rd_w]}]
via 1 $mrd_x $gate_y
hwire m2 $rd_x $mrd_x $gate_y
vwire m2 $rd_x $gate_y $y
stack $rd_x $y 2 4
vwire m4 $rd_x $rd_low $y 0.5
# vdd: Mrd source and ring to the vdd trunk
strip_via [expr {$mrd_x+$rd_s}] $y $vdd_trunk_x
via 2 $vdd_trunk_x $y
set ring_y [expr {$y+[guard_offset p $rd_w]}]
via 1 $mrd_x $ring_y
hwire m2 $mrd_x $vdd_trunk_x $ring_y
via 2 $vdd_trunk_x $ring_y
# Mrb's gate to the vbn_x line (m3 over Mrd), the line up to M5's gate
set gate_y [expr {$y+[gate_offset n $rb_w]}]
set vbn_x_y [expr {$y + 2.4}]
via 1 $mrb_x $gate_y
vwire m2 $mrb_x $gate_y $vbn_x_y 0.26
stack $mrb_x $vbn_x_y 2 3
hwire m3 $mrb_x $vbn_x_line $vbn_x_y 0.3
stack $vbn_x_line $vbn_x_y 3 4
set m5_gate_y [expr {$row_c_y+2.36}]
vwire m4 $vbn_x_line $vbn_x_low $m5_gate_y 0.5
hwire m4 $m5_x $vbn_x_line $m5_gate_y 0.5
stack $m5_x $m5_gate_y 2 4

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
puts "tia_core bbox (um): [lmap v [box values] {format %.3f [expr {$v*0.005}]}]"
gds write build/layout/tia_core.gds
quit -noprompt
