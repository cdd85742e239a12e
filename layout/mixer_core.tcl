# Run by Magic from the build folder, which holds npn13G2.gds (layout/kit_npn.py).
# Each block is a cell of its own with its ports labelled, placed and wired in mixer_core.

drc off
units microns
snap internal

# SIZES
set quad_pitch_x 6.7             ;# kit npn13G2 cell, abutted
set quad_pitch_y 7.11
set track_pitch 0.7              ;# quad channel tracks, 0.3 wide
set cap_unit 22                  ;# four units make one 44 um output capacitor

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

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# places a generated device or kit cell with its bounding box centred on x y
proc centre {inst x y} {
    select cell $inst
    set bbox [box values]
    set width [expr {[lindex $bbox 2] - [lindex $bbox 0]}]
    set height [expr {[lindex $bbox 3] - [lindex $bbox 1]}]
    move to [expr {$x - $width / 2.0}]um [expr {$y - $height / 2.0}]um
    select clear
}

# substrate tap strip on M1, joined to VSS by the level above
proc substrate_tap {x1 y1 x2 y2 {name ""}} {
    rect psubdiff [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    rect psubdiffcont $x1 $y1 $x2 $y2
    if {$name ne ""} {pin $name metal1 $x1 $y1 $x2 $y2}
}

proc device {inst type x y args} {
    box values -500um -500um -500um -500um
    eval magic::gencell sg13g2::$type $inst $args
    centre $inst $x $y
}

proc kit_cell {inst cell x y} {
    box values 0 0 0 0
    getcell $cell
    identify $inst
    centre $inst $x $y
}

# MOS ROWS
# Units of a row share guard rings, each ring drawn on its neighbour's. Strips alternate from
# the left, even strips carry vias in the top third of the finger and odd strips in the bottom
# third. Returns name, fingers and centre of each unit.
proc mos_row {type width length x0 y units {viagate 100}} {
    set pitch [expr {$length + 0.38}]
    set x $x0
    set placed {}
    foreach unit $units {
        lassign $unit name fingers
        set half [expr {$fingers * $pitch / 2.0 + 0.51}]
        set centre [expr {$x + $half}]
        device $name $type $centre $y w $width l $length nf $fingers guard 1 conn_gates 1 \
            viagate $viagate viasrc +30 viadrn -30
        lappend placed [list $name $fingers $centre]
        set x [expr {$centre + $half}]
    }
    return $placed
}

proc strips {centre fingers length parity} {
    set pitch [expr {$length + 0.38}]
    set xs {}
    for {set i $parity} {$i <= $fingers} {incr i 2} {
        lappend xs [expr {$centre + ($i - $fingers / 2.0) * $pitch}]
    }
    return $xs
}

proc ring_edges {units length} {
    set pitch [expr {$length + 0.38}]
    set edges {}
    foreach unit $units {
        lassign $unit name fingers centre
        set half [expr {$fingers * $pitch / 2.0 + 0.51}]
        lappend edges [format %.4f [expr {$centre - $half}]] [format %.4f [expr {$centre + $half}]]
    }
    return [lsort -unique -real $edges]
}

# source strap over the even strips, tied to the ring at every ring edge
proc source_strap {units length y1 y2} {
    set edges [ring_edges $units $length]
    rect metal2 [lindex $edges 0] $y1 [lindex $edges end] $y2
    foreach x $edges {via via1 $x [expr {($y1 + $y2) / 2.0}] 0.3 [expr {$y2 - $y1}]}
}

# SWITCH QUAD
# Common-centroid 4 x 4 array, every group once in each row and column. Each channel between
# rows holds six M2 tracks, bottom up EP EN OUTP OUTN LOBP LOBN: collectors rise to the OUT
# tracks on M1, bases drop to the LO tracks on M1, emitters rise on M3 to the EP and EN tracks.
gds readonly true
gds read npn13G2.gds
load switch_quad -silent

set quad_groups {{1 2 3 4} {3 4 1 2} {2 1 4 3} {4 3 2 1}}
array set collector {1 OUTP 2 OUTN 3 OUTN 4 OUTP}
array set base {1 LOBP 2 LOBN 3 LOBP 4 LOBN}
array set emitter {1 EP 2 EP 3 EN 4 EN}
set quad_tracks {EP EN OUTP OUTN LOBP LOBN}

proc track_y {row net} {
    global quad_pitch_y track_pitch quad_tracks
    expr {$row * $quad_pitch_y + 1.7 + [lsearch $quad_tracks $net] * $track_pitch}
}

set units {}
for {set row 0} {$row < 4} {incr row} {
    for {set column 0} {$column < 4} {incr column} {
        set group [lindex $quad_groups $row $column]
        set letter [string index ABCD [expr {[llength [lsearch -all $units "$group*"]]}]]
        lappend units $group$letter
        set x [expr {$column * $quad_pitch_x}]
        set y [expr {$row * $quad_pitch_y}]
        kit_cell Q$group$letter npn13G2 $x [expr {$y + 0.225}]

        # collector up, base down, emitter up on M3
        set cy [track_y $row $collector($group)]
        rect metal1 [expr {$x - 0.15}] [expr {$y + 1.1}] [expr {$x + 0.15}] [expr {$cy + 0.2}]
        via via1 $x $cy
        set by [track_y [expr {$row - 1}] $base($group)]
        rect metal1 [expr {$x - 0.15}] [expr {$by - 0.2}] [expr {$x + 0.15}] [expr {$y - 1.1}]
        via via1 $x $by
        set ey [track_y $row $emitter($group)]
        via via2 $x $y
        rect metal3 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $ey
        via via2 $x $ey
    }
}

# tracks and side buses: emitters and LO on the left, outputs on the right
set quad_left -7.0
set quad_right [expr {3 * $quad_pitch_x + 5.0}]
set quad_bottom [expr {[track_y -1 LOBP] - 0.6}]
set quad_top [expr {[track_y 3 OUTN] + 0.6}]
array set bus_x [list \
    EP [expr {$quad_left + 0.3}] EN [expr {$quad_left + 1.1}] \
    LOBP [expr {$quad_left + 1.9}] LOBN [expr {$quad_left + 2.7}] \
    OUTP [expr {$quad_right - 1.1}] OUTN [expr {$quad_right - 0.3}]]
for {set row -1} {$row < 4} {incr row} {
    foreach net $quad_tracks {
        if {$row == -1 && [lsearch {LOBP LOBN} $net] < 0} continue
        if {$row == 3 && [lsearch {LOBP LOBN} $net] >= 0} continue
        set ty [track_y $row $net]
        rect metal2 [expr {$bus_x(EP) - 0.2}] [expr {$ty - 0.15}] [expr {$bus_x(OUTN) + 0.2}] [expr {$ty + 0.15}]
        via via2 $bus_x($net) $ty
    }
}
foreach net [array names bus_x] {
    pin $net metal3 [expr {$bus_x($net) - 0.2}] $quad_bottom [expr {$bus_x($net) + 0.2}] $quad_top
}
substrate_tap -3.2 [expr {$quad_top - 0.1}] [expr {3 * $quad_pitch_x + 3.2}] [expr {$quad_top + 0.2}] VSS
save switch_quad
gds write switch_quad.gds

# GM PAIR
# Interdigitated A B B A A B B A between dummies, five fingers a unit. Drains drop on M3 to the
# EP and EN tracks below, gates rise on M3 to the GP and GN tracks above, both tracks on M4.
load gm_pair -silent
set gm_length 0.13
set gm_units [mos_row sg13_lv_nmos 2 $gm_length 0 0 {
    {DL 1} {M1A 5} {M2A 5} {M2B 5} {M1B 5} {M1C 5} {M2C 5} {M2D 5} {M1D 5} {DR 1}}]
set gm_edges [ring_edges $gm_units $gm_length]
set gm_left [expr {[lindex $gm_edges 0] - 1.0}]
set gm_right [expr {[lindex $gm_edges end] + 1.0}]
array set gm_track {EP -2.5 EN -3.3 GP 2.5 GN 3.3}
source_strap $gm_units $gm_length 0.4 0.75

foreach unit $gm_units {
    lassign $unit name fingers centre
    if {[string index $name 0] eq "D"} {
        # dummy: gate, source and drain on the source strap
        rect metal2 [expr {$centre - 0.355}] -1.365 [expr {$centre + 0.355}] 1.365
        continue
    }
    set drain [expr {[string index $name 1] == 1 ? "EP" : "EN"}]
    set gate [expr {[string index $name 1] == 1 ? "GP" : "GN"}]
    set odd [strips $centre $fingers $gm_length 1]
    rect metal2 [expr {[lindex $odd 0] - 0.1}] -0.8 [expr {[lindex $odd end] + 0.1}] -0.35
    set x [lindex $odd 1]
    via via2 $x -0.575
    rect metal3 [expr {$x - 0.2}] $gm_track($drain) [expr {$x + 0.2}] -0.575
    via via3 $x $gm_track($drain)
    via via2 $centre 1.22
    rect metal3 [expr {$centre - 0.2}] 1.22 [expr {$centre + 0.2}] $gm_track($gate)
    via via3 $centre $gm_track($gate)
}
foreach net {EP EN GP GN} {
    pin $net metal4 $gm_left [expr {$gm_track($net) - 0.25}] $gm_right [expr {$gm_track($net) + 0.25}]
}
box values [lindex $gm_edges 0]um 0.4um [lindex $gm_edges end]um 0.75um
label VSS c metal2
port make
save gm_pair
gds write gm_pair.gds

# gate line on M2 above the top gate bars, which the generator's own M2 bar would crowd
proc gate_line {units y half x1 x2} {
    foreach unit $units {
        via via1 [lindex $unit 2] [expr {$y + $half + 0.22}] 0.29 0.21
    }
    rect metal2 $x1 [expr {$y + $half + 0.115}] $x2 [expr {$y + $half + 0.6}]
}

# drain strap over the odd strips of one unit, with via2 onto its track at every odd strip
proc drain_strap {unit length y1 y2 track_y track_height} {
    lassign $unit name fingers centre
    set odd [strips $centre $fingers $length 1]
    rect metal2 [expr {[lindex $odd 0] - 0.1}] $y1 [expr {[lindex $odd end] + 0.1}] $y2
    foreach x $odd {via via2 $x $track_y 0.4 $track_height}
}

# BOOST SOURCES
# Interleaved A B B A A B B A, A on EP and B on EN, gates joined along the top bar.
load boost_sources -silent
set boost_length 2
set boost_units [mos_row sg13_hv_pmos 20 $boost_length 0 0 {
    {M1A 4} {M2A 4} {M2B 4} {M1B 4} {M1C 4} {M2C 4} {M2D 4} {M1D 4}} 0]
set boost_edges [ring_edges $boost_units $boost_length]
set boost_left [expr {[lindex $boost_edges 0] - 1.0}]
set boost_right [expr {[lindex $boost_edges end] + 1.0}]
array set boost_track {EP -8.5 EN -5.2}
source_strap $boost_units $boost_length 4 9.75
foreach unit $boost_units {
    set net [expr {[string index [lindex $unit 0] 1] == 1 ? "EP" : "EN"}]
    drain_strap $unit $boost_length -9.75 -4 $boost_track($net) 1.0
}
foreach net {EP EN} {
    pin $net metal3 $boost_left [expr {$boost_track($net) - 0.6}] $boost_right [expr {$boost_track($net) + 0.6}]
}
gate_line $boost_units 0 10 $boost_left [lindex $boost_edges end]
box values ${boost_left}um 10.115um [expr {$boost_left + 1}]um 10.6um
label VBP c metal2
port make
box values [lindex $boost_edges 0]um 4um [lindex $boost_edges end]um 9.75um
label VDD c metal2
port make
save boost_sources
gds write boost_sources.gds

# ACTIVE LOAD
# Two rows on shared rings. The fixed part is a 2 x 8 common-centroid array, the CMFB part
# three units a row, interleaved. A units (M1, M3) drive OUTP, B units (M2, M4) OUTN.
load active_load -silent
set load_length 1
set load_rows {
    {5.59 {{M1A 4} {M2A 4} {M2B 4} {M1B 4} {M1C 4} {M2C 4} {M2D 4} {M1D 4} {M3A 5} {M4A 5} {M3B 5}}}
    {-5.59 {{M2E 4} {M1E 4} {M1F 4} {M2F 4} {M2G 4} {M1G 4} {M1H 4} {M2H 4} {M4B 5} {M3C 5} {M4C 5}}}
}
foreach row $load_rows {
    lassign $row y units
    set placed [mos_row sg13_hv_pmos 10 $load_length 0 $y $units 0]
    set edges [ring_edges $placed $load_length]
    set split [lindex $edges 8]
    set load_left [expr {[lindex $edges 0] - 1.5}]
    set load_right [expr {[lindex $edges end] + 1.5}]
    set load_track(OUTP) [expr {$y - 4.1}]
    set load_track(OUTN) [expr {$y - 2.7}]
    source_strap $placed $load_length [expr {$y + 2}] [expr {$y + 4.75}]
    foreach unit $placed {
        set net [expr {[string index [lindex $unit 0] 1] % 2 ? "OUTP" : "OUTN"}]
        drain_strap $unit $load_length [expr {$y - 4.75}] [expr {$y - 2}] $load_track($net) 0.8
    }
    foreach net {OUTP OUTN} {
        rect metal3 [lindex $edges 0] [expr {$load_track($net) - 0.4}] [lindex $edges end] [expr {$load_track($net) + 0.4}]
        set x [expr {$net eq "OUTP" ? [lindex $edges 0] + 1 : [lindex $edges end] - 1}]
        via via3 $x $load_track($net) 0.6 0.6
    }

    # gate lines, fixed part to the left, CMFB part to the right
    gate_line [lrange $placed 0 7] $y 5 $load_left [expr {$split - 0.51}]
    gate_line [lrange $placed 8 end] $y 5 [expr {$split + 0.51}] $load_right
    via via2 [expr {$load_left + 0.3}] [expr {$y + 5.36}]
    via via2 [expr {$load_right - 0.3}] [expr {$y + 5.36}]
}
set load_top [expr {5.59 + 5.6}]
set load_bottom [expr {-5.59 + 5.115}]
pin VBL metal3 $load_left $load_bottom [expr {$load_left + 0.6}] $load_top
pin VCMFB metal3 [expr {$load_right - 0.6}] $load_bottom $load_right $load_top
pin OUTP metal4 [expr {[lindex $edges 0] + 0.6}] [expr {-5.59 - 4.5}] [expr {[lindex $edges 0] + 1.4}] [expr {5.59 - 2.3}]
pin OUTN metal4 [expr {[lindex $edges end] - 1.4}] [expr {-5.59 - 4.5}] [expr {[lindex $edges end] - 0.6}] [expr {5.59 - 2.3}]
box values [lindex $edges 0]um 7.59um [lindex $edges end]um 10.34um
label VDD c metal2
port make
save active_load
gds write active_load.gds

# GAIN NETWORK
# Each switch is two stacked halves on a shared VWELL ring, with its resistors on either side:
# OUTP, resistor, STEPkP strap (top of the halves), switch, STEPkN strap, resistor, OUTN.
load gain_network -silent
set gain_length 0.45
set gain_pitch [expr {$gain_length + 0.38}]
array set gain_line {OUTP 12.6 OUTN 13.6 VSS -12.6 VWELL -13.6}

proc resistor {inst length x} {
    device $inst rppd $x 0 w 2 l $length bar 0
    return [expr {$length / 2.0 + 0.24}]
}

# stacked vias from a resistor's guard ring down to the VSS line
proc ring_to_vss {x length} {
    global gain_line
    set y [expr {-$length / 2.0 - 1.15}]
    rect metal1 [expr {$x - 0.3}] [expr {$y - 0.25}] [expr {$x + 0.3}] [expr {$y + 0.1}]
    via via1 $x [expr {$y - 0.05}]
    via via2 $x [expr {$y - 0.05}]
    rect metal3 [expr {$x - 0.2}] $gain_line(VSS) [expr {$x + 0.2}] [expr {$y - 0.05}]
    via via3 $x $gain_line(VSS)
}

proc pad_to_line_caps {x y line_y} {
    via via2 $x $y
    rect metal3 [expr {$x - 0.2}] [expr {min($y, $line_y)}] [expr {$x + 0.2}] [expr {max($y, $line_y)}]
    via via3 $x $line_y
}

proc pad_to_line {x y net} {
    global gain_line
    via via2 $x $y
    rect metal3 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $gain_line($net)
    via via3 $x $gain_line($net)
}

set x 0
set number 0
set gain_gates {}
foreach {fingers length} {22 8.5 34 5.4 54 3.3} {
    incr number
    set left_resistor [expr {$x + 1.74}]
    set pad [resistor R[expr {2 * $number + 1}] $length $left_resistor]
    set x_well [expr {$x + 3.0}]
    set x_gate [expr {$x + 3.7}]
    set x_p [expr {$x + 4.4}]
    set edge [expr {$x + 5.4}]
    set halves {}
    foreach y {5.59 -5.59} half {A B} {
        set unit [lindex [mos_row sg13_hv_pmos 10 $gain_length $edge $y [list [list M$number$half $fingers]] 0] 0]
        set even [strips [lindex $unit 2] $fingers $gain_length 0]
        set odd [strips [lindex $unit 2] $fingers $gain_length 1]
        set right [expr {$edge + $fingers * $gain_pitch + 1.02}]
        set x_n [expr {$right + 1.2}]
        rect metal2 [expr {$x_p - 0.2}] [expr {$y + 2}] [expr {[lindex $even end] + 0.1}] [expr {$y + 4.75}]
        via via2 $x_p [expr {$y + 3.375}]
        rect metal2 [expr {[lindex $odd 0] - 0.1}] [expr {$y - 4.75}] [expr {$x_n + 0.2}] [expr {$y - 2}]
        via via2 $x_n [expr {$y - 3.375}]
        gate_line [list $unit] $y 5 [expr {$x_gate - 0.2}] [expr {[lindex $even end] + 0.1}]
        via via2 $x_gate [expr {$y + 5.36}]
    }

    # verticals: gate, STEPkP and STEPkN, and the well tapped from the shared ring
    rect metal3 [expr {$x_gate - 0.2}] [expr {$gain_line(VWELL) - 0.8}] [expr {$x_gate + 0.2}] [expr {5.59 + 5.6}]
    box values [expr {$x_gate - 0.2}]um [expr {$gain_line(VWELL) - 0.8}]um [expr {$x_gate + 0.2}]um [expr {$gain_line(VWELL) - 0.4}]um
    label ATT${number}_N c metal3
    port make
    lappend gain_gates $x_gate
    rect metal3 [expr {$x_p - 0.2}] [expr {-$pad - 0.2}] [expr {$x_p + 0.2}] [expr {5.59 + 4.75}]
    rect metal3 [expr {$x_n - 0.2}] [expr {-5.59 - 4.75}] [expr {$x_n + 0.2}] [expr {5.59 - 2}]
    via via1 $edge -5.59 0.3 0.4
    rect metal2 [expr {$x_well - 0.2}] -5.79 $edge -5.39
    via via2 $x_well -5.59
    rect metal3 [expr {$x_well - 0.2}] $gain_line(VWELL) [expr {$x_well + 0.2}] -5.59
    via via3 $x_well $gain_line(VWELL)

    # resistors: outer ends on the output lines, inner ends on the switch verticals
    set right_resistor [expr {$right + 3.51}]
    resistor R[expr {2 * $number + 2}] $length $right_resistor
    rect metal2 $left_resistor [expr {-$pad - 0.2}] [expr {$x_p + 0.2}] [expr {-$pad + 0.2}]
    via via2 $x_p [expr {-$pad}]
    rect metal2 [expr {$x_n - 0.2}] [expr {-$pad - 0.2}] $right_resistor [expr {-$pad + 0.2}]
    via via2 $x_n [expr {-$pad}]
    pad_to_line $left_resistor $pad OUTP
    pad_to_line $right_resistor $pad OUTN
    ring_to_vss $left_resistor $length
    ring_to_vss $right_resistor $length
    set x [expr {$right_resistor + 1.74 + 1.0}]
}

# centre tap pair R1 and R2, joined at MID
set pad [resistor R1 6 [expr {$x + 1.74}]]
resistor R2 6 [expr {$x + 5.74}]
rect metal2 [expr {$x + 1.74}] [expr {-$pad - 0.2}] [expr {$x + 5.74}] [expr {-$pad + 0.2}]
pad_to_line [expr {$x + 1.74}] $pad OUTP
pad_to_line [expr {$x + 5.74}] $pad OUTN
ring_to_vss [expr {$x + 1.74}] 6
ring_to_vss [expr {$x + 5.74}] 6
set gain_width [expr {$x + 7.48}]
foreach net {OUTP OUTN VSS VWELL} {
    pin $net metal4 0 [expr {$gain_line($net) - 0.3}] $gain_width [expr {$gain_line($net) + 0.3}]
}
save gain_network
gds write gain_network.gds

# OUTPUT CAPACITORS
# Four MIM units a side in columns P N N P, two rows, so both sides share one centroid.
# Bottom plates (M5) are joined by M5 strips into one VSS net, top plates (TopMetal1) run up each column
# and drop to the output lines. The long bleeders sit above, beside each other.
load output_caps -silent
set cap_pitch [expr {$cap_unit + 2.6}]
set cap_half [expr {$cap_unit / 2.0 + 0.6}]
array set cap_line {OUTP 41.5 OUTN 43.0 VSS 51.0 VDD 52.5}
set cap_left -14.0
set cap_right [expr {3 * $cap_pitch + 14.0}]
set column_nets {OUTP OUTN OUTN OUTP}
for {set column 0} {$column < 4} {incr column} {
    set x [expr {$column * $cap_pitch}]
    foreach row {0 1} {
        device C$column$row cap_cmim $x [expr {$row * $cap_pitch}] w $cap_unit l $cap_unit
    }
    set net [lindex $column_nets $column]
    rect metal6 [expr {$x - 5}] 0 [expr {$x + 5}] [expr {$cap_pitch + $cap_half + 3.6}]
    set y [expr {$cap_pitch + $cap_half + 2.4}]
    via via5 $x $y 2.0 2.0
    via via4 $x $y 1.0 1.0
    via via3 $x $y
    rect metal3 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $cap_line($net)
    via via3 $x $cap_line($net)
}
for {set column 0} {$column < 3} {incr column} {
    set x [expr {$column * $cap_pitch + $cap_half}]
    foreach row {0 1} {
        set y [expr {$row * $cap_pitch}]
        rect metal5 [expr {$x - 0.1}] [expr {$y - 3}] [expr {$x + $cap_pitch - 2 * $cap_half + 0.1}] [expr {$y + 3}]
    }
}
for {set column 0} {$column < 4} {incr column} {
    set x [expr {$column * $cap_pitch}]
    rect metal5 [expr {$x - 8}] [expr {$cap_half - 0.1}] [expr {$x - 3}] [expr {$cap_pitch - $cap_half + 0.1}]
}

# plate to the VSS line on M3 beside the array
set x [expr {-$cap_half - 1.2}]
rect metal5 [expr {$x - 0.6}] -3 [expr {-$cap_half + 0.1}] 3
via via4 $x 0 1.0 1.0
via via3 $x 0
rect metal3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] $cap_line(VSS)
via via3 $x $cap_line(VSS)

# bleeders: drain on the output, gate on VDD, source and body on VSS
set bleeder_y 46.0
foreach net {OUTP OUTN} x [list 18.0 [expr {3 * $cap_pitch - 18.0}]] {
    device ML$net sg13_hv_nmos $x $bleeder_y w 0.3 l 25 nf 1 guard 0 conn_gates 1 viagate 0
    set drain [expr {$x - 12.69}]
    set source [expr {$x + 12.69}]
    rect metal1 [expr {$drain - 0.6}] [expr {$bleeder_y - 0.105}] $drain [expr {$bleeder_y + 0.105}]
    pad_to_line_caps $drain $bleeder_y $cap_line($net)
    rect metal1 $source [expr {$bleeder_y - 0.105}] [expr {$source + 0.6}] [expr {$bleeder_y + 0.105}]
    pad_to_line_caps $source $bleeder_y $cap_line(VSS)
    rect metal1 [expr {$x - 0.3}] [expr {$bleeder_y + 0.29}] [expr {$x + 0.3}] [expr {$bleeder_y + 0.9}]
    via via1 $x [expr {$bleeder_y + 0.7}]
    pad_to_line_caps $x [expr {$bleeder_y + 0.7}] $cap_line(VDD)
    substrate_tap [expr {$source - 1.5}] [expr {$bleeder_y + 1.3}] [expr {$source + 0.15}] [expr {$bleeder_y + 1.6}]
    via via1 $source [expr {$bleeder_y + 1.45}] 0.3 0.3
    via via2 $source [expr {$bleeder_y + 1.45}]
}
# the supply lines stop short of the right end, where the core's OUTN riser passes
array set cap_line_end [list OUTP $cap_right OUTN $cap_right VSS 69.5 VDD 57.0]
foreach net {OUTP OUTN VSS VDD} {
    pin $net metal4 $cap_left [expr {$cap_line($net) - 0.4}] $cap_line_end($net) [expr {$cap_line($net) + 0.4}]
}
save output_caps
gds write output_caps.gds

# CORE
# Bottom up: gain network, output capacitors with the quad and gm pair beside them, boost
# sources, active load. RF nets (EP, EN, LO) stay on the right, within the quad's column;
# the outputs rise on a trunk at each side.
load mixer_core -silent
# getcell puts the cell's lower left corner at the box, so shift by the cell's own corner
proc place {cell x y} {
    load $cell
    select top cell
    lassign [box values] left bottom
    load mixer_core
    set x [expr {$x + $left}]
    set y [expr {$y + $bottom}]
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell
    identify x$cell
    select clear
}
array set origin {
    gain_network {2 14.9} output_caps {16 42.1} switch_quad {113.4 37.0}
    gm_pair {106 67.0} boost_sources {53 107.86} active_load {3.5 132.65}
}
foreach cell [array names origin] {place $cell {*}$origin($cell)}
proc at {cell x y} {
    global origin
    lassign $origin($cell) x0 y0
    list [expr {$x0 + $x}] [expr {$y0 + $y}]
}
proc vline {layer x y1 y2} {rect $layer [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2}
proc hline {layer y x1 x2 {half 0.2}} {rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]}

# block pins in core coordinates
foreach net {EP EN LOBP LOBN OUTP OUTN} {set quad($net) [lindex [at switch_quad $bus_x($net) 0] 0]}
set quad_top_y [lindex [at switch_quad 0 $quad_top] 1]
set quad_bottom_y [lindex [at switch_quad 0 $quad_bottom] 1]
foreach net {EP EN GP GN} {set gm($net) [lindex [at gm_pair 0 $gm_track($net)] 1]}
foreach net {EP EN} {set boost($net) [lindex [at boost_sources 0 $boost_track($net)] 1]}
foreach net {OUTP OUTN VSS VWELL} {set gain($net) [lindex [at gain_network 0 $gain_line($net)] 1]}
foreach net {OUTP OUTN VSS VDD} {set caps($net) [lindex [at output_caps 0 $cap_line($net)] 1]}
set core_right 140.6
set gain_right [lindex [at gain_network $gain_width 0] 0]

# EP and EN: quad buses up through the gm tracks to the boost tracks
vline metal3 $quad(EP) $quad_top_y [expr {$boost(EP) + 0.2}]
via via3 $quad(EP) $gm(EP)
vline metal3 $quad(EN) $quad_top_y 98.4
via via3 $quad(EN) $gm(EN)
via via3 $quad(EN) 98.2
vline metal4 $quad(EN) 98.0 [expr {$boost(EN) + 0.2}]
via via3 $quad(EN) $boost(EN)

# OUTP: left trunk to the gain, capacitor and load lines, quad bus up to the capacitor line
vline metal3 0.8 [expr {$gain(OUTP) - 0.3}] 124.7
hline metal4 $gain(OUTP) 0.6 2.2 0.3
via via3 0.8 $gain(OUTP)
hline metal4 $caps(OUTP) 0.6 [expr {$quad(OUTP) + 0.4}] 0.4
via via3 0.8 $caps(OUTP)
hline metal4 124.5 0.6 [lindex [at active_load [expr {[lindex $edges 0] + 1.4}] 0] 0]
via via3 0.8 124.5
vline metal3 $quad(OUTP) $quad_top_y [expr {$caps(OUTP) + 0.2}]
via via3 $quad(OUTP) $caps(OUTP)

# OUTN: quad bus down to the gain line and up to the capacitor line, riser to the load
vline metal3 $quad(OUTN) [expr {$gain(OUTN) - 0.2}] [expr {$caps(OUTN) + 0.2}]
via via3 $quad(OUTN) $gain(OUTN)
via via3 $quad(OUTN) $caps(OUTN)
hline metal4 $caps(OUTN) 100 [expr {$quad(OUTN) + 0.4}] 0.4
set load_outn [lindex [at active_load [expr {[lindex $edges end] - 1.4}] 0] 0]
vline metal4 88 [expr {$caps(OUTN) - 0.2}] 123.2
hline metal4 123.0 $load_outn 88.2

# VSS: left trunk from the gain line to the capacitor line, right riser to the gm pair
vline metal3 1.6 [expr {$gain(VSS) - 0.2}] [expr {$caps(VSS) + 0.2}]
hline metal4 $gain(VSS) 1.4 2.2 0.3
via via3 1.6 $gain(VSS)
hline metal4 $caps(VSS) 1.4 2.2 0.4
via via3 1.6 $caps(VSS)
hline metal4 $gain(VSS) $gain_right $core_right 0.3
vline metal4 140.1 [expr {$gain(VSS) - 0.3}] 67.775
set gm_vss [lindex [at gm_pair 0 0.575] 1]
via via2 120 $gm_vss
via via3 120 $gm_vss
hline metal4 $gm_vss 120 140.3

# quad substrate tap on M1 up to the gm pair's guard ring, which the gm source strap holds at VSS
set gm_ring [lindex [at gm_pair 0 -1.59] 1]
foreach x {112.0 134.0} {
    rect metal1 [expr {$x - 0.25}] [expr {$quad_top_y - 0.1}] [expr {$x + 0.25}] [expr {$gm_ring + 0.05}]
}

# VDD: one riser from the capacitor line through the boost strap to the load strap
set boost_vdd [lindex [at boost_sources 0 6.875] 1]
set load_vdd [lindex [at active_load 0 -2.215] 1]
vline metal4 60 [expr {$caps(VDD) - 0.4}] 145.0
foreach y [list $boost_vdd $load_vdd] {
    via via2 60 $y
    via via3 60 $y
}

# PORTS
pin outp metal3 0.6 60 1.0 61
pin outn metal4 139 84.7 139.6 85.5
rect metal4 $quad(OUTN) 84.7 139.6 85.5
pin vss metal4 139.9 20 140.3 21
pin vdd metal4 59.8 144.0 60.2 145.0
pin vwell metal4 0.2 [expr {$gain(VWELL) - 0.3}] 2.2 [expr {$gain(VWELL) + 0.3}]
foreach net {gp gn} {
    set y $gm([string toupper $net])
    pin $net metal4 [lindex [at gm_pair $gm_right 0] 0] [expr {$y - 0.25}] $core_right [expr {$y + 0.25}]
}
foreach net {lobp lobn} {
    set y [lindex [at switch_quad 0 [track_y -1 [string toupper $net]]] 1]
    pin $net metal2 [expr {$quad(OUTN) + 0.2}] [expr {$y - 0.15}] $core_right [expr {$y + 0.15}]
}
set y [lindex [at boost_sources 0 10.115] 1]
pin vbp metal2 0.2 $y [lindex [at boost_sources $boost_left 0] 0] [expr {$y + 0.485}]
set top [lindex [at active_load 0 $load_top] 1]
set x [lindex [at active_load $load_left 0] 0]
pin vbl metal3 $x [expr {$top - 0.5}] [expr {$x + 0.6}] 145.0
set x [lindex [at active_load $load_right 0] 0]
pin vcmfb metal3 [expr {$x - 0.6}] [expr {$top - 0.5}] $x 145.0
foreach number {1 2 3} x $gain_gates {
    set x [lindex [at gain_network $x 0] 0]
    set y [lindex [at gain_network 0 [expr {$gain_line(VWELL) - 0.8}]] 1]
    pin att${number}_n metal3 [expr {$x - 0.2}] $y [expr {$x + 0.2}] [expr {$y + 0.4}]
}
save mixer_core
gds write mixer_core.gds

quit -noprompt
