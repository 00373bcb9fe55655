# vanth_core layout

# Skip live DRC while drawing
drc off
set top vanth_core

# Paint rectangles and wires in microns
proc rect {layer x1 y1 x2 y2} {
    set corners [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
    box values {*}[lmap value $corners {format %.3fum $value}]
    paint $layer
}

proc hwire {layer y x1 x2 {w 0.3}} {
    rect $layer $x1 [expr {$y - $w/2.0}] $x2 [expr {$y + $w/2.0}]
}

proc vwire {layer x y1 y2 {w 0.3}} {
    rect $layer [expr {$x - $w/2.0}] $y1 [expr {$x + $w/2.0}] $y2
}

proc square {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# List each via's cut and metal pads (width, height), from m1 up.
# Via1's m1 pad is narrow to fit on a 0.23 um stripe, and via3's pads meet
# the 0.24 um2 area rule of m3 where a stack passes through it.
set vias {
    via1 {m1 m2 0.26 {0.26 0.32} {0.32 0.32}}
    via2 {m2 m3 0.28 {0.38 0.38} {0.38 0.38}}
    via3 {m3 m4 0.32 {0.5 0.5} {0.5 0.5}}
}

# Stack vias from one metal level to another at a point
proc via {x y from to} {
    global vias
    for {set n $from} {$n <= $to} {incr n} {
        lassign [dict get $vias via$n] below above cut lower upper
        square $below $x $y {*}$lower
        square $above $x $y {*}$upper
        square via$n $x $y $cut $cut
    }
}

# Draw a tap strip with contacts up to m1 (diff is psd or nsd)
proc tap {diff x1 y1 x2 y2} {
    set contact [string map {sd sc} $diff]
    rect $diff $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set center [expr {($y1 + $y2) / 2.0}]
        rect li [expr {$x1 + 0.12}] [expr {$center - 0.085}] [expr {$x2 - 0.12}] [expr {$center + 0.085}]
        rect m1 $x1 [expr {$center - 0.2}] $x2 [expr {$center + 0.2}]
        rect $contact [expr {$x1 + 0.2}] [expr {$center - 0.085}] [expr {$x2 - 0.2}] [expr {$center + 0.085}]
        rect mcon [expr {$x1 + 0.2}] [expr {$center - 0.085}] [expr {$x2 - 0.2}] [expr {$center + 0.085}]
    } else {
        set center [expr {($x1 + $x2) / 2.0}]
        rect li [expr {$center - 0.085}] [expr {$y1 + 0.12}] [expr {$center + 0.085}] [expr {$y2 - 0.12}]
        rect m1 [expr {$center - 0.2}] $y1 [expr {$center + 0.2}] $y2
        rect $contact [expr {$center - 0.085}] [expr {$y1 + 0.2}] [expr {$center + 0.085}] [expr {$y2 - 0.2}]
        rect mcon [expr {$center - 0.085}] [expr {$y1 + 0.2}] [expr {$center + 0.085}] [expr {$y2 - 0.2}]
    }
}

# Draw a ring of four tap strips
proc ring {diff x1 y1 x2 y2 {w 0.6}} {
    tap $diff $x1 $y1 $x2 [expr {$y1 + $w}]
    tap $diff $x1 [expr {$y2 - $w}] $x2 $y2
    tap $diff $x1 $y1 [expr {$x1 + $w}] $y2
    tap $diff [expr {$x2 - $w}] $y1 $x2 $y2
}

# Draw a device cell with the kit's generator and place its origin
proc cell {name type params x y {orient ""}} {
    set name ${::top}_$name
    load $name -silent
    box values 0 0 0 0
    sky130::${type}_draw [dict merge [sky130::${type}_defaults] $params]
    load $::top -silent
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    if {$orient eq ""} { getcell $name child 0 0 } else { getcell $name $orient child 0 0 }
}

# Place a MOS by the center of its stripes and keep its geometry.
# A missing top or bottom row of gate contacts moves the generator's
# origin away from the remaining row, by 0.155 um (n) or 0.18 um (p).
proc mos {name type w l nf x y args} {
    global devices
    set pmos [string match *pfet* $type]
    set shift [expr {$pmos ? 0.18 : 0.155}]
    set dy 0
    if {[dict exists $args topc] && ![dict get $args topc]} { set dy $shift }
    if {[dict exists $args botc] && ![dict get $args botc]} { set dy -$shift }
    cell $name $type [dict merge [list w $w l $l nf $nf guard 0] $args] $x [expr {$y - $dy}]
    set half [expr {$nf > 1 ? max($l, 0.185) / 2.0 : $l / 2.0}]
    set width [expr {2 * ceil(($half + 0.29) / 0.005 - 1e-6) * 0.005}]
    set devices($name) [dict create x $x y $y w $w l $l nf $nf pitch [expr {$width - 0.29}] \
        pad [expr {$w / 2.0 + ($pmos ? 0.32 : 0.275)}] padw [expr {max($l - 0.04, 0.29) / 2.0}]]
}

# Look up a device's stripe i, finger j, edges and gate contact rows
proc d {name key} { dict get $::devices($name) $key }
proc stripe {name i} { expr {[d $name x] + ($i - [d $name nf] / 2.0) * [d $name pitch]} }
proc finger {name j} { expr {[d $name x] + ($j - ([d $name nf] - 1) / 2.0) * [d $name pitch]} }
proc top {name} { expr {[d $name y] + [d $name w] / 2.0} }
proc bottom {name} { expr {[d $name y] - [d $name w] / 2.0} }
proc padrow {name side} { expr {[d $name y] + ($side eq "top" ? 1 : -1) * [d $name pad]} }

# Join stripes to an m2 track at height y
proc taps {name y args} {
    foreach i $args { via [stripe $name $i] $y 1 1 }
}

# Join the gate contacts of one side with an m1 bar, from x1 if given
proc gatebar {name side {x1 ""}} {
    set y [padrow $name $side]
    set h [d $name padw]
    set left [expr {$x1 eq "" ? [finger $name 0] - $h : $x1}]
    rect m1 $left [expr {$y - 0.115}] [expr {[finger $name [expr {[d $name nf] - 1}]] + $h}] [expr {$y + 0.115}]
}

# Build a gate rail: m1 left of stripe 0, joined to both rows of gate
# contacts, which m2 tracks tap like a stripe; returns its x
proc gaterail {name} {
    set x0 [expr {[stripe $name 0] - 0.565}]
    set y1 [expr {[padrow $name bottom] - 0.115}]
    set y2 [expr {[padrow $name top] + 0.115}]
    rect m1 $x0 $y1 [expr {$x0 + 0.26}] $y2
    set h [d $name padw]
    if {[d $name l] < 0.26} {
        # The generator alternates short gates' contacts between bottom and top
        set last [expr {[d $name nf] - 1}]
        set even [expr {$last - $last % 2}]
        set odd [expr {$last - ($last + 1) % 2}]
        rect m1 $x0 $y1 [expr {[finger $name $even] + $h}] [expr {$y1 + 0.23}]
        rect m1 $x0 [expr {$y2 - 0.23}] [expr {[finger $name $odd] + $h}] $y2
    } else {
        gatebar $name top $x0
        gatebar $name bottom $x0
    }
    expr {$x0 + 0.13}
}

# Contact a gate pad through an m1 tab beyond it; returns the via's y
proc gatevia {name j side {to 1}} {
    set x [finger $name $j]
    set sign [expr {$side eq "top" ? 1 : -1}]
    set y0 [expr {[padrow $name $side] - $sign * 0.115}]
    set y [expr {$y0 + $sign * 0.4}]
    rect m1 [expr {$x - 0.16}] $y0 [expr {$x + 0.16}] [expr {$y + $sign * 0.16}]
    via $x $y 1 $to
    return $y
}

# Extend stripes of a device to height y (to reach a tap strip)
proc extend {name y args} {
    foreach i $args {
        set x [stripe $name $i]
        set edge [expr {$y > [d $name y] ? [top $name] : [bottom $name]}]
        rect m1 [expr {$x - 0.115}] $edge [expr {$x + 0.115}] $y
    }
}

# Tie a one-finger dummy: gate contact to stripe 0, stripes to the rail at y
proc dummy {name side rail} {
    set x [d $name x]
    set y [padrow $name $side]
    set edge [expr {$side eq "top" ? [top $name] - 0.1 : [bottom $name] + 0.1}]
    rect m1 [expr {[stripe $name 0] - 0.115}] $edge $x [expr {$y + ($side eq "top" ? 0.115 : -0.115)}]
    extend $name $rail 0 1
}

# Label a port on metal
proc pin {name layer x y} {
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c $layer
}

# Place the capacitors, flipped so that both plates reach the right-hand edge
load $top -silent
cell cb sky130_fd_pr__cap_mim_m3_1 {w 70.5 l 70.5} 38.18 37.45 h
cell cref sky130_fd_pr__cap_mim_m3_1 {w 50 l 50} 27.93 100.2 h
cell chold sky130_fd_pr__cap_mim_m3_1 {w 31.5 l 31.5} 93.68 17.95 h

# Draw the substrate ring
set width 112.4
set height 127.4
ring psd 0 0 $width $height

# Place the sampling switch in its own n-well, source and drain alternating
mos xsw sky130_fd_pr__pfet_01v8_lvt 8 0.35 10 89.5 41.5 botc 0
gatebar xsw top
hwire m2 43.0 [expr {[stripe xsw 0] - 0.16}] [expr {[stripe xsw 10] + 0.16}] 0.4
hwire m2 40.0 [expr {[stripe xsw 1] - 0.16}] [expr {[stripe xsw 9] + 0.16}] 0.4
taps xsw 43.0 0 2 4 6 8 10
taps xsw 40.0 1 3 5 7 9
ring nsd 84.6 35.8 94.4 47.3 0.5
rect nwell 84.4 35.6 94.6 47.5

# Drop the drain bar to the hold capacitor
via 89.5 40.0 1 3
vwire m4 89.5 33.3 40.2 0.4
pin out m4 89.5 36.0

# Draw the src-to-xout comb right of the switch
# The level above ties xout to the other half's output, where the comb's
# coupling cancels the switch's own src-to-out feedthrough in the differential
# output. Trim comb_length until the extracted src-xout capacitance equals
# src-out. The comb sits high, out of the hold capacitor's extraction halo,
# and its outer fingers are src to keep xout away from the well.
set comb_x 96.5
set comb_y 42.85
set comb_pairs 10
set comb_length 4.22
set comb_top [expr {$comb_y + 0.58 + $comb_length}]
set comb_right [expr {$comb_x + (2 * $comb_pairs + 1) * 0.28 - 0.14}]

# Run src along the bottom and xout along the top
hwire m2 [expr {$comb_y + 0.15}] $comb_x $comb_right
hwire m2 [expr {$comb_top + 0.15}] [expr {$comb_x + 0.28}] [expr {$comb_right - 0.28}]
pin xout m2 [expr {($comb_x + $comb_right) / 2.0}] [expr {$comb_top + 0.15}]

# Interleave minimum-width fingers, src outermost
for {set k 0} {$k <= 2 * $comb_pairs} {incr k} {
    set x [expr {$comb_x + 0.07 + $k * 0.28}]
    if {$k % 2 == 0} {
        vwire m2 $x $comb_y [expr {$comb_top - 0.14}] 0.14
    } else {
        vwire m2 $x [expr {$comb_y + 0.44}] $comb_top 0.14
    }
}

# Feed src to the comb's first finger
hwire m2 43.0 [expr {[stripe xsw 10] + 0.16}] [expr {$comb_x + 0.14}] 0.4

# Place the bootstrap's NMOS row
set y 53.5
mos s5n sky130_fd_pr__nfet_01v8_lvt 5 0.15 2 80.5 $y
mos s3 sky130_fd_pr__nfet_01v8 5 0.15 2 86.62 $y
mos s7n sky130_fd_pr__nfet_01v8_lvt 5 0.15 2 92.7 $y
foreach m {s5n s3 s7n} { set rail($m) [gaterail $m] }
tap psd 77.5 48.7 $width 49.3

# Join the NMOS row: boot_lo, hld, trk, boot_hi
hwire m2 [expr {$y + 1.8}] 76.4 [expr {[stripe s3 2] + 0.16}]
taps s5n [expr {$y + 1.8}] 0 2
taps s3 [expr {$y + 1.8}] 0 2
hwire m2 [expr {$y + 0.6}] 77.4 [expr {$rail(s5n) + 0.16}]
via $rail(s5n) [expr {$y + 0.6}] 1 1
pin hld m2 77.6 [expr {$y + 0.6}]
hwire m2 [expr {$y + 0.6}] [expr {$rail(s3) - 0.16}] 104.66
via $rail(s3) [expr {$y + 0.6}] 1 1
via $rail(s7n) [expr {$y + 0.6}] 1 1
via 104.5 [expr {$y + 0.6}] 2 2
hwire m2 [expr {$y - 1.8}] 75.4 [expr {[stripe s7n 2] + 0.16}]
taps s7n [expr {$y - 1.8}] 0 2

# Place the bootstrap's PMOS row
set y 63.5
mos s5p sky130_fd_pr__pfet_01v8_lvt 5 0.35 2 80.5 $y
mos s4 sky130_fd_pr__pfet_01v8 5 0.15 2 86.62 $y
mos s7p sky130_fd_pr__pfet_01v8_lvt 6 0.35 2 92.7 $y
mos s6 sky130_fd_pr__pfet_01v8 5 0.15 4 98.5 $y
foreach m {s5p s4 s7p s6} { set rail($m) [gaterail $m] }
rect nwell 78.0 57.8 100.5 68.3
tap nsd 78.5 67.3 100.0 67.9
rect m1 99.0 67.4 107.7 67.8
via 107.5 67.6 1 2

# Join the PMOS row: vdd, hld_b, boot_lo, trk_b, boot_hi
hwire m2 [expr {$y + 1.8}] [expr {[stripe s4 0] - 0.16}] 107.69
taps s4 [expr {$y + 1.8}] 0 2
taps s6 [expr {$y + 1.8}] 0 2 4
via 107.5 [expr {$y + 1.8}] 2 2
hwire m2 [expr {$y + 0.6}] [expr {$rail(s5p) - 0.16}] [expr {$rail(s6) + 0.16}]
foreach m {s5p s4 s6} { via $rail($m) [expr {$y + 0.6}] 1 1 }
pin hld_b m2 83.0 [expr {$y + 0.6}]
hwire m2 [expr {$y - 0.6}] 76.4 [expr {[stripe s5p 2] + 0.16}]
taps s5p [expr {$y - 0.6}] 0 2
hwire m2 [expr {$y - 0.6}] [expr {$rail(s7p) - 0.16}] 106.16
via $rail(s7p) [expr {$y - 0.6}] 1 1
via 106.0 [expr {$y - 0.6}] 2 2
hwire m2 [expr {$y - 1.8}] 75.4 [expr {[stripe s6 3] + 0.16}]
taps s7p [expr {$y - 1.8}] 0 2
taps s6 [expr {$y - 1.8}] 1 3

# Place S7's high-frequency fingers above the PMOS row, in the same n-well
set y 71.5
mos s7h sky130_fd_pr__pfet_01v8_lvt 5 0.35 4 92.7 $y
set rail(s7h) [gaterail s7h]
rect nwell 88.0 67.9 97.6 75.2

# Join s7h: src to its trunk, boot_hi down to the PMOS row, trk_hf_b to the gate rail
hwire m2 [expr {$y + 1.8}] [expr {[stripe s7h 0] - 0.16}] [expr {[stripe s7h 4] + 0.16}]
taps s7h [expr {$y + 1.8}] 0 2 4
via 92.7 [expr {$y + 1.8}] 2 2
hwire m2 [expr {$y - 1.8}] [expr {[stripe s7h 1] - 0.16}] 96.16
taps s7h [expr {$y - 1.8}] 1 3
via 96.0 [expr {$y - 1.8}] 2 2
vwire m3 96.0 61.7 [expr {$y - 1.8}]
via 96.0 61.7 2 2
hwire m2 $y 88.4 [expr {$rail(s7h) + 0.16}]
via $rail(s7h) $y 1 1
pin trk_hf_b m2 88.6 $y

# Bring boot_lo on m4 and boot_hi on m3 from the bootstrap capacitor
foreach y {55.3 62.9} {
    hwire m4 $y 73.8 76.6 0.4
    via 76.4 $y 2 3
}
foreach y {51.7 61.7} {
    hwire m3 $y 74.2 75.8 0.4
    via 75.6 $y 2 2
}
pin boot_lo m2 83.3 55.3
pin boot_hi m2 83.3 51.7

# Run the ref, gate and src trunks through the middle stripes
foreach {net x y1 y2 at} {ref 80.5 53.5 85.0 70.0 gate 86.62 46.05 63.5 48.0 src 92.7 43.0 84.05 70.0} {
    vwire m3 $x $y1 $y2
    pin $net m3 $x $at
}
foreach y {53.5 63.5} {
    foreach x {80.5 86.62 92.7} { via $x $y 1 2 }
}
via 86.62 46.05 1 2
rect m1 86.46 45.8 86.78 46.21
via 92.7 43.0 2 2

# Tie the switch's well ring to the well trunk
hwire m2 38.0 94.15 103.16
via 94.15 38.0 1 1
via 103.0 38.0 2 2

# Place the well buffer's NMOS row: tail, dummies, input pair, S1's NMOS half
set base 78.5
mos m5 sky130_fd_pr__nfet_01v8 4 1 6 84.38 [expr {$base + 2}] botc 0
mos d1 sky130_fd_pr__nfet_01v8_lvt 5 0.5 1 89.935 [expr {$base + 2.5}] botc 0
mos pair sky130_fd_pr__nfet_01v8_lvt 5 0.5 4 92.7 [expr {$base + 2.5}]
mos d2 sky130_fd_pr__nfet_01v8_lvt 5 0.5 1 95.465 [expr {$base + 2.5}] botc 0
mos m6n sky130_fd_pr__nfet_01v8_lvt 4 0.15 1 99.6 [expr {$base + 2}] botc 0
tap psd 79.5 76.7 $width 77.3
extend m5 77.0 0 2 4 6
dummy d1 top 77.0
dummy d2 top 77.0

# Join the tail's gates and drains
gatebar m5 top
pin vbn m1 84.38 [padrow m5 top]
hwire m2 80.3 [expr {[stripe m5 1] - 0.16}] [expr {[stripe pair 3] + 0.16}]
taps m5 80.3 1 3 5
taps pair 80.3 1 3

# Connect the pair's gates: src on the inner fingers, sense on the outer ones
rect m1 [expr {[finger pair 1] - 0.23}] [expr {[padrow pair top] - 0.115}] [expr {[finger pair 2] + 0.23}] [expr {[padrow pair top] + 0.115}]
rect m1 92.54 [padrow pair top] 92.86 84.21
via 92.7 84.05 1 2
set sense_y [gatevia pair 0 bottom]
gatevia pair 3 bottom
hwire m2 $sense_y [finger pair 0] [finger pair 3]
pin sense m2 92.7 $sense_y

# Join the pair's drains: mirror and buf
hwire m2 82.7 [expr {[stripe pair 2] - 0.16}] 97.39
taps pair 82.7 2
via 97.2 82.7 2 2
hwire m2 81.5 [expr {[stripe pair 0] - 0.16}] [expr {[stripe m6n 0] + 0.16}]
taps pair 81.5 0 4
taps m6n 81.5 0
via 98.0 81.5 2 2
pin buf m2 96.5 81.5

# Connect S1's NMOS half: well and trk
hwire m2 80.3 [expr {[stripe m6n 1] - 0.16}] 103.16
taps m6n 80.3 1
via 103.0 80.3 2 2
set trk_y [gatevia m6n 0 top]
hwire m2 $trk_y 99.6 104.66
via 104.5 $trk_y 2 2

# Place the well buffer's PMOS row: reference diode, mirror with dummies, S1's PMOS half, S2
set roof 92.5
mos mref sky130_fd_pr__pfet_01v8_lvt 10 0.5 6 66.0 [expr {$roof - 5}] topc 0
mos d3 sky130_fd_pr__pfet_01v8_lvt 5 0.5 1 88.355 [expr {$roof - 2.5}] topc 0
mos mirror sky130_fd_pr__pfet_01v8_lvt 5 0.5 8 92.7 [expr {$roof - 2.5}] topc 0
mos d4 sky130_fd_pr__pfet_01v8_lvt 5 0.5 1 97.045 [expr {$roof - 2.5}] topc 0
mos m6p sky130_fd_pr__pfet_01v8_lvt 4 0.35 2 100.2 [expr {$roof - 2}] topc 0
mos m7 sky130_fd_pr__pfet_01v8 2 0.15 1 101.8 [expr {$roof - 1}] topc 0
rect nwell 62.8 81.6 69.2 94.1
rect nwell 57.6 86.6 103.9 94.1
tap nsd 58.0 93.3 103.5 93.9
rect m1 103.0 93.4 107.7 93.8
via 107.5 93.6 1 2
pin vdd m1 60.0 93.75
extend mref 93.6 0 2 4 6
extend mirror 93.6 1 3 5 7
extend m7 93.6 0
dummy d3 bottom 93.6
dummy d4 bottom 93.6

# Run a drain stripe of each diode into its gate bar
gatebar mref bottom
extend mref [padrow mref bottom] 3
gatebar mirror bottom
extend mirror [padrow mirror bottom] 4

# Join ref on m4: MREF's drains, CREF's top plate and the ref trunk
hwire m2 85.0 [expr {[stripe mref 1] - 0.16}] [expr {[stripe mref 5] + 0.16}]
taps mref 85.0 1 5
via 66.0 85.0 1 3
hwire m4 85.0 53.2 80.7 0.4
via 80.5 85.0 3 3

# Tie CREF's bottom plate to vdd
hwire m3 93.6 53.7 58.6 0.4
via 58.4 93.6 1 2

# Join the mirror's drains and take mirror and buf down to the pair
hwire m2 91.5 [expr {[stripe mirror 0] - 0.16}] 97.39
taps mirror 91.5 0 4 8
via 97.2 91.5 2 2
vwire m3 97.2 82.7 91.5
hwire m2 89.0 [expr {[stripe mirror 2] - 0.16}] [expr {[stripe m6p 2] + 0.16}]
taps mirror 89.0 2 6
via 98.0 89.0 2 2
vwire m3 98.0 81.5 89.0
taps m6p 89.0 0 2

# Connect S1's PMOS half and S2: well, trk_b and well_b
hwire m2 91.0 [expr {[stripe m6p 1] - 0.16}] 103.16
taps m6p 91.0 1
taps m7 91.0 1
via 103.0 91.0 2 2
gatebar m6p bottom
set trk_b_y [gatevia m6p 0 bottom]
hwire m2 $trk_b_y [finger m6p 0] 106.16
via 106.0 $trk_b_y 2 2
set well_b_y [gatevia m7 0 bottom]
hwire m2 $well_b_y [finger m7 0] [expr {[finger m7 0] + 1.0}]
pin well_b m2 [expr {[finger m7 0] + 0.8}] $well_b_y

# Run the well, trk, trk_b and vdd trunks on the right, labels staggered
foreach {net x y1 y2 at} [list well 103.0 38.0 91.0 70.0 trk 104.5 54.1 $trk_y 73.5 \
        trk_b 106.0 62.9 $trk_b_y 77.0 vdd 107.5 65.3 93.6 {}] {
    vwire m3 $x $y1 $y2
    if {$at ne ""} { pin $net m3 $x $at }
}

# Tie the hold capacitor's bottom plate to the ring
rect m3 80.0 0.11 108.0 2.1
foreach x {82 88 94 100 106} { via $x 0.3 1 2 }
pin vss m1 56.0 0.45

# Write the GDS
puts "vanth_core: writing $top.gds"
gds write $top.gds
quit -noprompt
