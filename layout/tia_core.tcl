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
proc via {n x y {h 0}} {
    set s [dict get {1 0.26 2 0.28 3 0.32 4 1.18} $n]
    if {$h < $s} {set h $s}
    box values [expr {$x-$s/2}]um [expr {$y-$h/2}]um [expr {$x+$s/2}]um [expr {$y+$h/2}]um
    sky130::via${n}_draw
}
# via stack at (x, y) from metal a to metal b, with pads for minimum area
proc stack {x y a b} {
    set pads {1 {m1 0.3} 2 {m2 0.3} 3 {m3 0.3} 4 {m4 0.3} 5 {m5 0.8}}
    for {set n $a} {$n <= $b} {incr n} {
        lassign [dict get $pads $n] l d
        rect $l [expr {$x-$d}] [expr {$y-$d}] [expr {$x+$d}] [expr {$y+$d}]
        if {$n < $b} {via $n $x $y}
    }
}
proc pin {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}
proc gen {dev args} {
    set c [magic::gencell_makecell sky130::sky130_fd_pr__$dev {*}$args]
    load tia_core
    return $c
}
# S/D contact strip x of finger edge k of a device centred at cx
proc sx {cx nf p k} { expr {$cx + ($k - $nf/2.0)*$p} }
# even S/D strips down to the source rail, odd ones up by a long via1
proc strap_fingers {cx nf p cy} {
    for {set k 0} {$k <= $nf} {incr k} {
        set x [sx $cx $nf $p $k]
        if {$k % 2 == 0} {
            rect m1 [expr {$x-0.115}] [expr {$cy-5.59}] [expr {$x+0.115}] [expr {$cy-5}]
        } else {
            via 1 $x [expr {$cy+2.5}] 4.2
        }
    }
}

# ---- capacitor array: 5 x 7 units, C2 in the centre column, dummy ring ----
set unit [gen cap_mim_m3_1 w 15.65 l 15.65]
set PX 19.0 ; set PY 17.5 ; set AX 30.0 ; set AY 40.0
set c2col 2
for {set c -1} {$c <= 5} {incr c} {
    set cx [expr {$AX + $c*$PX}]
    for {set r -1} {$r <= 7} {incr r} {
        set cy [expr {$AY + $r*$PY}]
        place $unit $cx $cy
        set tx [expr {$cx - 0.73}]
        if {$c >= 0 && $c <= 4 && $r >= 0 && $r <= 6} {
            # active unit: top plate to the column's m5 track, via4 in the
            # gap below (no via4 over the cap contact)
            rect m4 [expr {$tx-0.59}] [expr {$cy-8.2}] [expr {$tx+0.59}] [expr {$cy-7.5}]
            via 4 $tx [expr {$cy-8.75}]
        } else {
            # dummy: top plate tied to its own bottom-plate line
            rect m4 [expr {$tx-1}] [expr {$cy-8.75}] [expr {$tx+1}] [expr {$cy-7.5}]
            rect m4 [expr {$tx-1}] [expr {$cy-8.75}] [expr {$cx+8.735}] [expr {$cy-8.15}]
        }
    }
    # bottom plates of a column: one m4 line over the units' contact strips
    if {$c == $c2col} {
        rect m4 [expr {$cx+8.255}] 3.0 [expr {$cx+8.735}] [expr {$AY + 7*$PY + 7.965}]
    } else {
        rect m4 [expr {$cx+8.255}] [expr {$AY - $PY - 8.75}] [expr {$cx+8.735}] 175.0
    }
    # top plates: m5 track, x down to the bus, in up and over
    if {$c == $c2col} {
        rect m5 [expr {$cx-1.53}] [expr {$AY-9.5}] [expr {$cx+0.07}] 178.5
    } elseif {$c >= 0 && $c <= 4} {
        rect m5 [expr {$cx-1.53}] 8.5 [expr {$cx+0.07}] [expr {$AY + 6*$PY - 8.0}]
    }
}
set c2x [expr {$AX + $c2col*$PX}]
rect m4 18.5 172.5 140.0 175.0                       ;# vss bus
rect m5 28.47 8.5 176.8 10.5                         ;# x bus
rect m5 175.2 8.5 176.8 76.9
rect m5 [expr {$c2x-1.53}] 176.9 137.3 178.5          ;# in
rect m5 135.7 98.6 137.3 178.5
stack 136.5 99.36 2 5
stack 176.0 76.2 2 5

# ---- Cc: top plate g2, bottom plate d1 ----
place [gen cap_mim_m3_1 w 50 l 50] 169.0 143.5

# ---- trunks ----
rect m3 138.5 71.9 140.0 175.0                       ;# vss
stack 139.25 173.75 3 4
rect m3 184.5 90.8 185.5 118.8                       ;# d1, up into Cc's bottom plate
rect m3 190.5 87.8 191.5 114.5                       ;# vdd

# ---- row A: M3 (pfet, 8 fingers, sources down to its n-tap ring) + R1 ----
set cx 163.0 ; set cy 110.0 ; set p 2.29 ; set nf 8
# without bottom gate contacts the generator centres the ring, not the device
place [gen pfet_01v8 w 10 l 2 nf 8 guard 1 viagb 100 botc 0] $cx [expr {$cy+0.18}]
strap_fingers $cx $nf $p $cy
rect m2 [expr {[sx $cx $nf $p 1]-0.2}] [expr {$cy+0.3}] 185.5 [expr {$cy+4.7}]   ;# d1
stack 185.0 112.5 2 3
rect m1 [expr {[sx $cx $nf $p 0]+0.165}] [expr {$cy+5.205}] [expr {[sx $cx $nf $p $nf]-0.165}] [expr {$cy+5.605}]
foreach k {0 2 4 6} { via 1 [expr {[sx $cx $nf $p $k]+1.145}] [expr {$cy+5.405}] }
rect m2 [expr {[sx $cx $nf $p 0]+0.9}] [expr {$cy+5.225}] [expr {[sx $cx $nf $p 6]+1.4}] [expr {$cy+5.585}]
pin vbp_gb m2 $cx [expr {$cy+5.405}]
rect m1 [expr {$cx+9.6}] [expr {$cy-5.59}] 191.3 [expr {$cy-5.36}]   ;# n-tap ring to vdd
stack 191.0 [expr {$cy-5.475}] 1 3
set rx 188.0
place [gen res_high_po_0p35 w 0.35 l 5.3 guard 0] $rx $cy
rect m1 [expr {$rx-0.125}] [expr {$cy+3.6}] 191.3 [expr {$cy+4.2}]
stack 191.0 [expr {$cy+3.9}] 1 3
stack $rx [expr {$cy-3.9}] 1 2
rect m2 184.6 [expr {$cy-4.2}] [expr {$rx+0.2}] [expr {$cy-3.6}]
stack 185.0 [expr {$cy-3.9}] 2 3

# ---- row B: M1 (40 fingers) and its cascode M4 (10 fingers), s1 strap ----
set cy 94.0
set c1 160.0 ; set p1 0.79 ; set n1 40
set c4 180.5 ; set p4 0.48 ; set n4 10
place [gen nfet_01v8 w 10 l 0.5 nf 40 guard 1 viagb 100 botc 0] $c1 [expr {$cy+0.155}]
place [gen nfet_01v8 w 10 l 0.15 nf 10 guard 1 viagb 100] $c4 $cy
strap_fingers $c1 $n1 $p1 $cy
for {set k 0} {$k <= $n4} {incr k} {
    set x [sx $c4 $n4 $p4 $k]
    if {$k % 2 == 0} {
        via 1 $x [expr {$cy+2.5}] 4.2
    } else {
        via 1 $x [expr {$cy-2.5}] 4.2
    }
}
rect m2 [expr {[sx $c1 $n1 $p1 1]-0.2}] [expr {$cy+0.3}] [expr {[sx $c4 $n4 $p4 $n4]+0.2}] [expr {$cy+4.7}]
pin s1 m2 $c1 [expr {$cy+2.5}]
rect m2 [expr {[sx $c4 $n4 $p4 1]-0.2}] [expr {$cy-4.7}] 185.5 [expr {$cy-0.3}]   ;# d1
stack 185.0 [expr {$cy-2.5}] 2 3
# M1 gate (in): top bar
rect m1 [expr {[sx $c1 $n1 $p1 0]+0.165}] [expr {$cy+5.16}] [expr {[sx $c1 $n1 $p1 $n1]-0.165}] [expr {$cy+5.56}]
for {set j 0} {$j < $n1} {incr j 5} { via 1 [expr {[sx $c1 $n1 $p1 $j]+0.395}] [expr {$cy+5.36}] }
rect m2 136.2 [expr {$cy+5.18}] [expr {[sx $c1 $n1 $p1 $n1]}] [expr {$cy+5.54}]
# M4 gate (vbn_cas): contacts alternate top and bottom, joined at the right
set g0 [expr {[sx $c4 $n4 $p4 0]+0.095}] ; set g1 [expr {[sx $c4 $n4 $p4 $n4]-0.095}]
rect m1 $g0 [expr {$cy+5.16}] [expr {[sx $c4 $n4 $p4 $n4]+0.6}] [expr {$cy+5.56}]
rect m1 $g0 [expr {$cy-5.39}] [expr {[sx $c4 $n4 $p4 $n4]+0.6}] [expr {$cy-5.16}]
rect m1 [expr {[sx $c4 $n4 $p4 $n4]+0.35}] [expr {$cy-5.39}] [expr {[sx $c4 $n4 $p4 $n4]+0.6}] [expr {$cy+5.56}]
via 1 $c4 [expr {$cy+5.36}]
rect m2 [expr {$c4-1.5}] [expr {$cy+5.18}] [expr {$c4+1.5}] [expr {$cy+5.54}]
pin vbn_cas m2 [expr {$c4+1.0}] [expr {$cy+5.36}]
# p-tap rings to vss
rect m1 138.6 [expr {$cy-5.59}] [expr {$c1+16.4}] [expr {$cy-5.36}]
rect m1 [expr {$c1+16.3}] [expr {$cy-5.9}] [expr {$c4+2.9}] [expr {$cy-5.67}]
rect m1 [expr {$c1+16.3}] [expr {$cy-5.9}] [expr {$c4-2.9}] [expr {$cy-5.36}]
stack 139.25 [expr {$cy-5.475}] 1 3

# ---- row C: M5 (L 4), cascode M5c, follower M2 (lvt); R2 ----
set cy 75.0
set c5 160.0 ; set c5c 170.0 ; set c2 183.0 ; set cy2 75.5
place [gen nfet_01v8 w 4 l 4 nf 1 guard 1 viagb 100 botc 0] $c5 [expr {$cy+0.155}]
place [gen nfet_01v8 w 4 l 0.5 nf 1 guard 1 viagb 100] $c5c $cy
place [gen nfet_01v8_lvt w 5 l 0.5 nf 4 guard 1 viagb 100] $c2 $cy2
# M5: source down to the ring, drain s5
set x [sx $c5 1 4.29 0]
rect m1 [expr {$x-0.115}] [expr {$cy-2.59}] [expr {$x+0.115}] [expr {$cy-2}]
via 1 [sx $c5 1 4.29 1] [expr {$cy-1}] 1.4
# M5c: source s5, drain x
via 1 [sx $c5c 1 0.79 0] [expr {$cy-1}] 1.4
via 1 [sx $c5c 1 0.79 1] [expr {$cy+1.2}] 0.8
rect m2 [expr {[sx $c5 1 4.29 1]-0.2}] [expr {$cy-1.7}] [expr {[sx $c5c 1 0.79 0]+0.2}] [expr {$cy-0.3}]
pin s5 m2 [expr {($c5+$c5c)/2}] [expr {$cy-1}]
# M2: sources x (upper band), drains out1 (lower band)
foreach k {0 2 4} { via 1 [sx $c2 4 0.79 $k] [expr {$cy+1.2}] 0.8 }
foreach k {1 3} { via 1 [sx $c2 4 0.79 $k] [expr {$cy2-1.3}] 1.4 }
rect m2 [expr {[sx $c5c 1 0.79 1]-0.2}] [expr {$cy+0.8}] [expr {[sx $c2 4 0.79 4]+0.2}] [expr {$cy+1.6}]
rect m2 [expr {[sx $c2 4 0.79 1]-0.2}] [expr {$cy2-2.0}] 194.3 [expr {$cy2-0.6}]
# gates: top bars
rect m1 [expr {$c5-1.98}] [expr {$cy+2.16}] [expr {$c5+1.98}] [expr {$cy+2.56}]
via 1 $c5 [expr {$cy+2.36}]
rect m2 [expr {$c5-1.5}] [expr {$cy+2.18}] [expr {$c5+1.5}] [expr {$cy+2.54}]
pin vbn_x m2 [expr {$c5+1.0}] [expr {$cy+2.36}]
rect m1 [expr {$c5c-0.25}] [expr {$cy+2.16}] [expr {$c5c+0.25}] [expr {$cy+2.56}]
via 1 $c5c [expr {$cy+2.36}]
rect m2 [expr {$c5c-0.6}] [expr {$cy+2.18}] [expr {$c5c+0.6}] [expr {$cy+2.54}]
pin vbn_xc m2 [expr {$c5c+0.45}] [expr {$cy+2.36}]
rect m1 [expr {[sx $c2 4 0.79 0]+0.165}] [expr {$cy2+2.66}] [expr {[sx $c2 4 0.79 4]-0.165}] [expr {$cy2+3.06}]
via 1 $c2 [expr {$cy2+2.86}]
rect m2 [expr {$c2-0.3}] [expr {$cy2+2.68}] [expr {$c2+0.3}] [expr {$cy2+4.6}]
stack $c2 [expr {$cy2+4.3}] 2 4
rect m4 [expr {$c2-0.8}] [expr {$cy2+3.7}] [expr {$c2+0.8}] 119.2       ;# g2, up into Cc's top plate
# rings to vss
rect m1 138.6 [expr {$cy-2.59}] [expr {$c5+3.0}] [expr {$cy-2.36}]
rect m1 [expr {$c5+2.5}] [expr {$cy-2.9}] [expr {$c2+2.1}] [expr {$cy-2.67}]
rect m1 [expr {$c5+2.5}] [expr {$cy-2.9}] [expr {$c5+3.0}] [expr {$cy-2.36}]
stack 139.25 [expr {$cy-2.475}] 1 3
# R2: vdd on top, out1 below
set rx 194.0
place [gen res_high_po_0p35 w 0.35 l 24.3 guard 0] $rx $cy
rect m1 190.7 [expr {$cy+13.0}] [expr {$rx+0.125}] [expr {$cy+13.6}]
stack 191.0 [expr {$cy+13.3}] 1 3
stack $rx [expr {$cy-13.2}] 1 2
rect m2 [expr {$rx-0.3}] [expr {$cy-13.5}] [expr {$rx+0.3}] [expr {$cy2-0.6}]

# ---- ports (on metal, top cell) ----
pin vdd m3 191.0 100.0
pin vss m3 139.25 150.0
pin in m5 136.5 150.0
pin d1 m3 185.0 100.0
pin g2 m4 $c2 85.0
pin x m5 150.0 9.5
pin xc2 m4 [expr {$c2x+8.495}] 4.0
pin out1 m2 $rx 70.0

select top cell
puts "tia_core bbox (um): [lmap v [box values] {expr {$v*0.005}}]"
gds write build/layout/tia_core.gds
quit -noprompt
