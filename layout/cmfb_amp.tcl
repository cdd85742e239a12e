# Run by Magic from the build folder. The sense resistor, the sense capacitor and C3 of OUTP are
# drawn as the left half, a cell placed once as drawn and once flipped about the axis x = 0 for
# OUTN. The transistors sit between the halves in three rows centred on the axis: the diode
# loads under VDD at the top, the input pair, the tail at the bottom.

drc off
units microns
snap internal

# SIZES
set pair_units {{M1A 6} {M2A 12} {M1B 12} {M2B 12} {M1C 6}}   ;# 24 fingers each, common centroid
set pair_length 0.5
set load_units {{M14A 2} {M15 4} {M14B 2}}
set tail_units {{M3A 5} {M13 1} {M3B 5}}                       ;# M3 to M12 either side of M13
set sense_segments 4              ;# R1 in series pieces no taller than the transistor rows
set sense_length 19
set sense_cap 15                  ;# C1 and C2, um a side
set miller_cap 13                 ;# C3 and C4, um a side
array set row_y {load 10.6 pair 0 tail -5.6}
array set track {VCMFB 3.6 BALANCE 4.6 VCMREF -3.4 SENSE -4.4 OUT -6.1}
array set riser {VCMREF -25.3 VBCM -26.9 VSS 25.3}

# DRAWING
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# a via of 0.4 um square unless given, centred
proc via {layer x y {width 0.4} {height 0.4}} {
    set dx [expr {$width / 2.0}]
    set dy [expr {$height / 2.0}]
    rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}

proc vline {layer x y1 y2 {half 0.2}} {rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2}
proc hline {layer y x1 x2 {half 0.2}} {rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]}

# metal2 up to metal4 (or down) at one point
proc stack {x y} {
    via via2 $x $y
    via via3 $x $y
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# places a generated device with its bounding box centred on x y
proc centre {inst x y} {
    select cell $inst
    set bbox [box values]
    set width [expr {[lindex $bbox 2] - [lindex $bbox 0]}]
    set height [expr {[lindex $bbox 3] - [lindex $bbox 1]}]
    move to [expr {$x - $width / 2.0}]um [expr {$y - $height / 2.0}]um
    select clear
}

proc device {inst type x y args} {
    box values -500um -500um -500um -500um
    eval magic::gencell sg13g2::$type $inst $args
    centre $inst $x $y
}

# a cell with its origin at x y, flipped about its own x = 0 when asked
proc place {cell name x y {flip ""}} {
    box values 0 0 0 0
    eval getcell $cell $flip child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
}

proc mirrored {half {y 0}} {
    place $half ${half}_left 0 $y
    place $half ${half}_right 0 $y h
}

# MOS ROWS
# Units of a row share guard rings, each ring drawn on its neighbour's, and the row is centred
# on the axis. Strips alternate from the left. Gates are joined on the generator's bars and
# reach metal2 through a via at each unit's centre. Returns name, fingers and centre of each unit.
proc finger_pitch {length} {expr {$length + 0.38}}
proc unit_width {fingers length} {expr {$fingers * [finger_pitch $length] + 1.02}}

proc mos_row {type width length y units viasrc viadrn} {
    set total 0
    foreach unit $units {set total [expr {$total + [unit_width [lindex $unit 1] $length]}]}
    set x [expr {-$total / 2.0}]
    set placed {}
    foreach unit $units {
        lassign $unit name fingers
        set centre [expr {$x + [unit_width $fingers $length] / 2.0}]
        device $name $type $centre $y w $width l $length nf $fingers guard 1 conn_gates 1 \
            viagate 0 viasrc $viasrc viadrn $viadrn
        lappend placed [list $name $fingers $centre]
        set x [expr {$x + [unit_width $fingers $length]}]
    }
    return $placed
}

proc strips {centre fingers length parity} {
    set xs {}
    for {set i $parity} {$i <= $fingers} {incr i 2} {
        lappend xs [expr {$centre + ($i - $fingers / 2.0) * [finger_pitch $length]}]
    }
    return $xs
}

proc unit_edges {unit length} {
    lassign $unit name fingers centre
    set half [expr {[unit_width $fingers $length] / 2.0}]
    list [expr {$centre - $half}] [expr {$centre + $half}]
}

proc row_edges {units length} {
    list [lindex [unit_edges [lindex $units 0] $length] 0] [lindex [unit_edges [lindex $units end] $length] 1]
}

# strap over the even strips of the whole row, tied to every ring edge when the ring is its net
proc source_strap {units length y1 y2 tied} {
    lassign [row_edges $units $length] left right
    rect metal2 $left $y1 $right $y2
    if {!$tied} return
    foreach unit $units {
        foreach x [unit_edges $unit $length] {via via1 $x [expr {($y1 + $y2) / 2.0}] 0.3 [expr {$y2 - $y1}]}
    }
}

# strap over the odd strips of one unit
proc drain_strap {unit length y1 y2} {
    lassign $unit name fingers centre
    set odd [strips $centre $fingers $length 1]
    rect metal2 [expr {[lindex $odd 0] - 0.1}] $y1 [expr {[lindex $odd end] + 0.1}] $y2
}

# gate piece on metal2 beyond the gate bar at bar_y, over the unit less its ring
proc gate_piece {unit length bar_y side} {
    lassign [unit_edges $unit $length] left right
    via via1 [lindex $unit 2] $bar_y 0.29 0.21
    set near [expr {$bar_y - $side * 0.105}]
    set far [expr {$bar_y + $side * 0.38}]
    rect metal2 [expr {$left + 0.3}] [expr {min($near, $far)}] [expr {$right - 0.3}] [expr {max($near, $far)}]
    expr {($near + $far) / 2.0}
}

# SENSE HALF
# R1 in four pieces on shared rings, OUTP at the outer piece's foot and the sense node at the
# inner piece's foot, C1 outside them. The top plate drops to the OUTP line below the capacitor,
# the bottom plate reaches the sense line through a metal5 tab at its inner corner.
load cmfb_sense_half -silent
set resistor_pitch 1.62
set resistor_x -29.0
set head [expr {$sense_length / 2.0 + 0.24}]
set resistor_y [expr {$track(SENSE) + $head}]
set resistor_xs {}
for {set i 0} {$i < $sense_segments} {incr i} {
    set x [expr {$resistor_x - $i * $resistor_pitch}]
    device R1$i rppd $x $resistor_y w 0.5 l $sense_length bar 0
    lappend resistor_xs $x
}

# pieces joined head to head, alternately at the top and the foot
for {set i 1} {$i < $sense_segments} {incr i} {
    set y [expr {$i % 2 ? $resistor_y + $head : $track(SENSE)}]
    hline metal2 $y [lindex $resistor_xs [expr {$i - 1}]] [lindex $resistor_xs $i] 0.185
}
set inner [lindex $resistor_xs 0]
set outer [lindex $resistor_xs end]
stack $inner $track(SENSE)
via via2 $outer $track(SENSE)
vline metal3 $outer [expr {$track(OUT) - 0.2}] $track(SENSE)
via via3 $outer $track(OUT)

# ring to the input pair's ring, which carries VSS
set ring [expr {$inner + 0.81}]
set pair_ring 0
foreach unit $pair_units {set pair_ring [expr {$pair_ring - [unit_width [lindex $unit 1] $pair_length] / 2.0}]}
hline metal2 0 $ring [expr {$pair_ring + 0.15}]
foreach x [list $ring $pair_ring] {via via1 $x 0 0.3 0.4}

# the capacitor grows outwards and upwards from its inner lower corner
set cap_half [expr {$sense_cap / 2.0 + 0.6}]
set cap_x [expr {-35.5 - $cap_half}]
set cap_y [expr {$track(OUT) + 2.4 + $cap_half}]
# the kit allows a MIM up to 75 um square, the generator only 30 um unless told
device C1 cap_cmim $cap_x $cap_y w $sense_cap l $sense_cap wmax $sense_cap lmax $sense_cap
set tab_x [expr {$cap_x - 4.0}]
rect metal6 [expr {$tab_x - 1.5}] [expr {$track(OUT) - 1.45}] [expr {$tab_x + 1.5}] $cap_y
via via5 $tab_x $track(OUT) 2.0 2.0
via via4 $tab_x $track(OUT) 1.0 1.0

set corner [expr {$cap_x + $cap_half}]
rect metal5 [expr {$corner - 1.2}] [expr {$track(SENSE) - 0.5}] $corner [expr {$cap_y - $cap_half + 0.1}]
via via4 [expr {$corner - 0.6}] $track(SENSE) 0.6 0.6
hline metal4 $track(SENSE) [expr {$corner - 1.0}] $inner 0.25

# C3 outside C1 on the same baseline. Its bottom plate drops to the OUTP line at its inner
# corner, and its top plate rises to a TopMetal1 line above C1 and across the cell, which meets
# its mirror image on the axis.
set miller_line [expr {$cap_y + $cap_half + 2.1}]
set miller_half [expr {$miller_cap / 2.0 + 0.6}]
set miller_x [expr {$cap_x - $cap_half - 1.0 - $miller_half}]
set miller_y [expr {$cap_y - $cap_half + $miller_half}]
device C3 cap_cmim $miller_x $miller_y w $miller_cap l $miller_cap wmax $miller_cap lmax $miller_cap
set miller_corner [expr {$miller_x + $miller_half}]
rect metal5 [expr {$miller_corner - 1.2}] [expr {$track(OUT) - 0.5}] $miller_corner [expr {$miller_y - $miller_half + 0.1}]
via via4 [expr {$miller_corner - 0.6}] $track(OUT) 0.6 0.6
rect metal6 [expr {$miller_x - 1.0}] $miller_y [expr {$miller_x + 1.0}] [expr {$miller_line + 0.9}]
hline metal6 $miller_line [expr {$miller_x - 1.0}] 0.5 0.9

set cap_left [expr {$miller_x - $miller_half}]
hline metal4 $track(OUT) $cap_left [expr {$outer + 0.2}] 0.3
save cmfb_sense_half

# TOP CELL
load cmfb_amp -silent
mirrored cmfb_sense_half

# INPUT PAIR
# M1 (A units) and M2 (B units) alternate A6 B12 A12 B12 A6 about the axis. Drains rise on
# metal3 to the BALANCE and VCMFB tracks above, gates drop to the SENSE and VCMREF tracks below,
# the sources meet on one strap over the lower third.
set pair [mos_row sg13_hv_nmos 5 $pair_length $row_y(pair) $pair_units -30 +30]
source_strap $pair $pair_length [expr {$row_y(pair) - 2.37}] [expr {$row_y(pair) - 0.825}] 0
set pair_source [expr {$row_y(pair) - 1.6}]
foreach unit $pair {
    lassign $unit name fingers centre
    drain_strap $unit $pair_length [expr {$row_y(pair) + 0.825}] [expr {$row_y(pair) + 2.37}]
    set gate_y [gate_piece $unit $pair_length [expr {$row_y(pair) - 2.72}] -1]
    if {[string match M1* $name]} {
        lassign {BALANCE SENSE} drain gate
    } else {
        lassign {VCMFB VCMREF} drain gate
    }
    set xs $centre
    if {$fingers > 6} {set xs [list [expr {$centre - 2.64}] [expr {$centre + 2.64}]]}
    foreach x $xs {
        set y [expr {$row_y(pair) + 1.6}]
        via via2 $x $y
        vline metal3 $x [expr {$y - 0.2}] [expr {$track($drain) + 0.2}]
        via via3 $x $track($drain)
        via via2 $x $gate_y
        vline metal3 $x [expr {$track($gate) - 0.2}] [expr {$gate_y + 0.2}]
        via via3 $x $track($gate)
    }
}

# TAIL
# M13 in the middle of the ten tail units, gates on one metal2 line above the row that runs out
# to the VBCM riser. The tail rises on metal3 to the pair's source strap.
set tail_length 1
set tail [mos_row sg13_hv_nmos 2 $tail_length $row_y(tail) $tail_units -30 +30]
set tail_drain [expr {$row_y(tail) + 0.55}]
set tail_source [expr {$row_y(tail) - 0.55}]
source_strap $tail $tail_length [expr {$row_y(tail) - 0.87}] [expr {$row_y(tail) - 0.225}] 1
foreach unit $tail {
    lassign $unit name fingers centre
    drain_strap $unit $tail_length [expr {$row_y(tail) + 0.225}] [expr {$row_y(tail) + 0.87}]
    via via1 $centre [expr {$row_y(tail) + 1.22}] 0.29 0.21
}
lassign [row_edges $tail $tail_length] tail_left tail_right
rect metal2 [expr {$riser(VBCM) - 0.2}] [expr {$row_y(tail) + 1.115}] [expr {$tail_right - 0.3}] [expr {$row_y(tail) + 1.6}]
via via2 $riser(VBCM) [expr {$row_y(tail) + 1.36}]
foreach x {-4.47 4.47} {
    via via2 $x $pair_source
    vline metal3 $x [expr {$tail_drain - 0.2}] [expr {$pair_source + 0.2}]
    via via2 $x $tail_drain
}

# M13's drain strap reaches over to the axis, where VCMFB drops to the bottom edge
rect metal2 -0.2 [expr {$row_y(tail) + 0.225}] 0.79 [expr {$row_y(tail) + 0.87}]
via via2 0 $tail_drain

# VSS from the tail strap and the pair's ring
rect metal2 $tail_right [expr {$row_y(tail) - 0.87}] [expr {$riser(VSS) + 0.2}] [expr {$row_y(tail) - 0.225}]
via via2 $riser(VSS) $tail_source
via via2 $riser(VSS) 0

# DIODE LOADS
# M14 either side of M15 under one VDD strap. Each unit's gate piece and drain strap meet on a
# metal3 riser that runs down to its track.
set load_length 1
set load [mos_row sg13_hv_pmos 10 $load_length $row_y(load) $load_units +30 -30]
set load_source [expr {$row_y(load) + 3.35}]
source_strap $load $load_length [expr {$row_y(load) + 1.825}] [expr {$row_y(load) + 4.87}] 1
lassign [row_edges $load $load_length] load_left load_right
foreach unit $load {
    lassign $unit name fingers centre
    drain_strap $unit $load_length [expr {$row_y(load) - 4.87}] [expr {$row_y(load) - 1.825}]
    set gate_y [gate_piece $unit $load_length [expr {$row_y(load) + 5.22}] 1]
    set net [expr {[string match M14* $name] ? "VCMFB" : "BALANCE"}]
    foreach x [strips $centre $fingers $load_length 1] {
        via via2 $x $gate_y
        via via2 $x [expr {$row_y(load) - 3.35}]
        vline metal3 $x [expr {$track($net) - 0.2}] [expr {$gate_y + 0.2}]
        via via3 $x $track($net)
    }
}

# PULL-UP
# M16 beside the loads on the same well, source and ring on VDD, gate to the VSS riser
set weak_x [expr {$load_right + 0.77 + 6.47}]
set weak_y [expr {$row_y(load) - 5.59 - 0.77 + 1.51}]
device M16 sg13_hv_pmos $weak_x $weak_y w 0.3 l 10 nf 1 guard 1 conn_gates 1 viagate 0
set weak_source [expr {$weak_x - 5.19}]
set weak_drain [expr {$weak_x + 5.19}]
rect metal1 [expr {$weak_x - 5.86}] [expr {$weak_y - 0.105}] $weak_source [expr {$weak_y + 0.105}]
via via2 $weak_source $weak_y
vline metal3 $weak_source [expr {$weak_y - 0.2}] [expr {$load_source + 0.2}]
rect metal2 $load_right [expr {$row_y(load) + 1.825}] [expr {$weak_source + 0.2}] [expr {$row_y(load) + 4.87}]
via via2 $weak_source $load_source
# the drain strip alone is under the metal1 area rule, so it grows inwards over the gate
rect metal1 [expr {$weak_drain - 0.45}] [expr {$weak_y - 0.105}] $weak_drain [expr {$weak_y + 0.105}]
via via2 $weak_drain $weak_y
vline metal3 $weak_drain [expr {$track(VCMFB) - 0.2}] [expr {$weak_y + 0.2}]
via via3 $weak_drain $track(VCMFB)
via via1 $weak_x [expr {$weak_y + 0.37}] 0.29 0.21
set weak_gate [expr {$weak_y + 1.4}]
rect metal2 [expr {$weak_x - 0.145}] [expr {$weak_y + 0.265}] [expr {$weak_x + 0.145}] [expr {$weak_gate + 0.2}]
hline metal2 $weak_gate [expr {$weak_x - 0.145}] [expr {$riser(VSS) + 0.2}]
via via2 $riser(VSS) $weak_gate

# TRACKS
lassign [row_edges $pair $pair_length] pair_left pair_right
hline metal4 $track(VCMFB) -14.42 [expr {$weak_drain + 0.2}] 0.25
hline metal4 $track(BALANCE) -20.72 20.72 0.25
hline metal4 $track(VCMREF) [expr {$riser(VCMREF) - 0.2}] 14.42 0.25
hline metal4 $track(SENSE) $resistor_x [expr {-$resistor_x}] 0.25
via via3 $riser(VCMREF) $track(VCMREF)

# RISERS AND PORTS
set top [expr {$row_y(load) + 5.59 + 0.77}]
set bottom [expr {$row_y(tail) - 1.59 - 0.42}]
vline metal3 $riser(VCMREF) [expr {$track(VCMREF) - 0.2}] $top
vline metal3 $riser(VBCM) [expr {$row_y(tail) + 1.16}] $top
vline metal3 $riser(VSS) [expr {$tail_source - 0.2}] $top
vline metal3 0 $load_source $top
via via2 0 $load_source
vline metal3 0 $bottom [expr {$track(VCMFB) + 0.2}]
via via3 0 $track(VCMFB)

# The top plates of C3 and C4 drop to the VCMFB track on the axis. Magic's via5 leaves less
# TopMetal1 round its cuts than TV1.d asks, so the pad is wider.
via metal6 0 $miller_line 2.6 2.6
via via5 0 $miller_line 1.8 1.8
vline metal5 0 [expr {$track(VCMFB) - 0.5}] [expr {$miller_line + 1.0}] 0.5
via via4 0 $track(VCMFB) 0.6 0.6
rect metal4 -0.5 [expr {$track(VCMFB) - 0.5}] 0.5 [expr {$track(VCMFB) + 0.5}]

foreach {name x} [list vcmref $riser(VCMREF) vbcm $riser(VBCM) vss $riser(VSS) vdd 0] {
    via via3 $x [expr {$top - 0.5}]
    pin $name metal4 [expr {$x - 0.5}] [expr {$top - 1.0}] [expr {$x + 0.5}] $top
}
pin vcmfb metal3 -0.5 $bottom 0.5 [expr {$bottom + 1.0}]
pin outp metal4 $cap_left [expr {$track(OUT) - 0.5}] [expr {$cap_left + 1.0}] [expr {$track(OUT) + 0.5}]
pin outn metal4 [expr {-$cap_left - 1.0}] [expr {$track(OUT) - 0.5}] [expr {-$cap_left}] [expr {$track(OUT) + 0.5}]
save cmfb_amp
gds write cmfb_amp.gds

quit -noprompt
