# Run by Magic from the build folder, which holds npn13G2.gds (layout/kit_npn.py).
# Each block is drawn as its left half, a cell placed once as drawn and once flipped about the
# core's vertical axis, so every P net has its N net as its mirror image.

drc off
units microns
snap internal

# SIZES
set gm_units {5 5 5 5}           ;# fingers of each gm unit a side, 20 in all
set boost_units {4 4 4 4}        ;# 16 a side
set load_fixed {4 4 4 4}         ;# each of the two rows, 32 a side
set load_cmfb {8 7}              ;# top and bottom row, 15 a side
set gain_steps {22 8.0 34 5.1 54 3.2}  ;# switch fingers a half, resistor length, step 1 to 3
set centre_length 5.2            ;# R1 and R2
set cap_unit 22                  ;# two units a column, four a side
set quad_pitch_x 6.7             ;# kit npn13G2 cell, abutted
set quad_pitch_y 7.11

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

# places a generated device or kit cell with its bounding box centred on x y
proc centre {inst x y} {
    select cell $inst
    set bbox [box values]
    set width [expr {[lindex $bbox 2] - [lindex $bbox 0]}]
    set height [expr {[lindex $bbox 3] - [lindex $bbox 1]}]
    move to [expr {$x - $width / 2.0}]um [expr {$y - $height / 2.0}]um
    select clear
}

proc substrate_tap {x1 y1 x2 y2} {
    rect psubdiff [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    rect psubdiffcont $x1 $y1 $x2 $y2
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

# a cell with its origin at x y, flipped about its own x = 0 when asked
proc place {cell name x y {flip ""}} {
    box values 0 0 0 0
    eval getcell $cell $flip child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
}

# the left half as drawn and its mirror image, both on the block's axis x = 0
proc mirrored {half {y 0}} {
    place $half ${half}_left 0 $y
    place $half ${half}_right 0 $y h
}

# Two nets swap tracks at x: one runs from (x - near, from) to (x + far, to) on metal3, and its
# mirror image from (x + near, from) to (x - far, to) on metal4, both landing on metal2. The
# two layers differ slightly, so neighbouring crossings alternate them with flip.
proc crossing {x from to near far flip} {
    set layers [expr {$flip ? {metal4 metal3} : {metal3 metal4}}]
    foreach sign {-1 1} layer $layers {
        set start [expr {$x + $sign * $near}]
        set end [expr {$x - $sign * $far}]
        vline $layer $start [expr {min($from, $to) - 0.2}] [expr {max($from, $to) + 0.2}]
        hline $layer $to [expr {min($start, $end) - 0.2}] [expr {max($start, $end) + 0.2}]
        foreach {px py} [list $start $from $end $to] {
            via via2 $px $py
            if {$layer eq "metal4"} {via via3 $px $py}
        }
    }
}

# MOS ROWS
# Units of a row share guard rings, each ring drawn on its neighbour's, and the row ends at
# x = 0 on the ring that its mirror image shares. Strips alternate from the left, even strips
# carry vias in the top third of the finger and odd strips in the bottom third. Returns name,
# fingers and centre of each unit.
proc finger_pitch {length} {expr {$length + 0.38}}
proc unit_width {fingers length} {expr {$fingers * [finger_pitch $length] + 1.02}}

proc mos_row {type width length y units {viagate 100}} {
    set x 0
    foreach unit $units {set x [expr {$x - [unit_width [lindex $unit 1] $length]}]}
    set placed {}
    foreach unit $units {
        lassign $unit name fingers
        set centre [expr {$x + [unit_width $fingers $length] / 2.0}]
        device $name $type $centre $y w $width l $length nf $fingers guard 1 conn_gates 1 \
            viagate $viagate viasrc +30 viadrn -30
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

proc ring_edges {units length} {
    set edges {}
    foreach unit $units {
        lassign $unit name fingers centre
        set half [expr {[unit_width $fingers $length] / 2.0}]
        lappend edges [format %.4f [expr {$centre - $half}]] [format %.4f [expr {$centre + $half}]]
    }
    return [lsort -unique -real $edges]
}

# source strap over the even strips, tied to the ring at every ring edge but the axis, whose
# via the block draws whole
proc source_strap {units length y1 y2} {
    set edges [ring_edges $units $length]
    rect metal2 [lindex $edges 0] $y1 0 $y2
    foreach x [lrange $edges 0 end-1] {via via1 $x [expr {($y1 + $y2) / 2.0}] 0.3 [expr {$y2 - $y1}]}
}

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

# SWITCH QUAD
# Left half: Q1 and Q2 in a 2 x 4 checkerboard on EP, mirrored into Q3 and Q4 on EN. Each
# channel above a row holds the emitter track and the two output tracks, OUTP below OUTN on the
# left; the outputs cross at the axis. Each channel below a row holds LOBP and LOBN, whose order
# alternates from row to row so that both see the same neighbours. Collectors rise on M1, bases
# drop on M1, emitters rise on M3.
gds readonly true
gds read npn13G2.gds
load quad_half -silent

array set level {E 1.7 OUTP 2.4 OUTN 3.1 LOW -2.91 HIGH -2.21}
array set bus {EP -15.8 OUTP -14.2}
set quad_top [expr {4 * $quad_pitch_y + $level(HIGH) + 0.6}]
set lo_bottom [expr {$level(LOW) - 0.2}]

proc lo_level {row net} {
    global level quad_pitch_y
    set low [expr {$row % 2 ? "LOBN" : "LOBP"}]
    expr {$row * $quad_pitch_y + ($net eq $low ? $level(LOW) : $level(HIGH))}
}

for {set row 0} {$row < 4} {incr row} {
    set y [expr {$row * $quad_pitch_y}]
    foreach column {0 1} {
        set x [expr {($column - 2 + 0.5) * $quad_pitch_x}]
        set group [expr {($row + $column) % 2 ? 2 : 1}]
        kit_cell Q$group$row$column npn13G2 $x [expr {$y + 0.225}]
        set out [expr {$group == 1 ? "OUTP" : "OUTN"}]
        set lo [expr {$group == 1 ? "LOBP" : "LOBN"}]

        # collector up, base down, emitter up on M3
        set cy [expr {$y + $level($out)}]
        vline metal1 $x [expr {$y + 1.1}] [expr {$cy + 0.2}] 0.15
        via via1 $x $cy
        set by [lo_level $row $lo]
        vline metal1 $x [expr {$by - 0.2}] [expr {$y - 1.1}] 0.15
        via via1 $x $by
        set ey [expr {$y + $level(E)}]
        via via2 $x $y
        vline metal3 $x $y $ey
        via via2 $x $ey
    }

    # channel above: emitter and OUTP tracks from their buses, OUTN from the outer column
    hline metal2 [expr {$y + $level(E)}] [expr {$bus(EP) - 0.2}] -0.6 0.15
    via via2 $bus(EP) [expr {$y + $level(E)}]
    hline metal2 [expr {$y + $level(OUTP)}] [expr {$bus(OUTP) - 0.2}] -0.25 0.15
    via via2 $bus(OUTP) [expr {$y + $level(OUTP)}]
    hline metal2 [expr {$y + $level(OUTN)}] [expr {-2 * $quad_pitch_x}] -1.05 0.15

}

# LO tracks run on across the axis. The channel above the top row holds a pair without bases,
# so that each LO net has the output tracks of a row below it in two channels.
for {set row 0} {$row <= 4} {incr row} {
    foreach net {LOBP LOBN} {hline metal2 [lo_level $row $net] -16.8 0 0.15}
}
vline metal3 $bus(EP) [expr {$level(E) - 0.2}] $quad_top
vline metal3 $bus(OUTP) [expr {$level(OUTP) - 0.2}] $quad_top
substrate_tap [expr {-2 * $quad_pitch_x + 0.2}] [expr {$quad_top - 0.1}] -0.3 [expr {$quad_top + 0.2}]
save quad_half

load switch_quad -silent
mirrored quad_half
for {set row 0} {$row < 4} {incr row} {
    set y [expr {$row * $quad_pitch_y}]
    crossing 0 [expr {$y + $level(OUTP)}] [expr {$y + $level(OUTN)}] 0.45 1.25 [expr {$row % 2}]
}

# LO buses: LOBP inner on the left and outer on the right, LOBN the other way round. The
# emitter bus runs between them, so that the RF on it reaches both LO nets alike.
array set lo_bus {LOBP {-15.0 16.6} LOBN {15.0 -16.6}}
set lo_top [expr {4 * $quad_pitch_y + $level(HIGH) + 0.2}]
foreach net {LOBP LOBN} {
    foreach x $lo_bus($net) {
        vline metal3 $x $lo_bottom $lo_top
        for {set row 0} {$row <= 4} {incr row} {via via2 $x [lo_level $row $net]}
    }
}
save switch_quad

# GM PAIR
# Left half M1 between a dummy and the axis, mirrored into M2. Drains drop on M3 to the EP
# track below, gates rise on M3 to the GP track above, both tracks on M4.
load gm_half -silent
set gm_length 0.13
set units {{DL 1}}
foreach fingers $gm_units {lappend units [list M1[llength $units] $fingers]}
set gm_placed [mos_row sg13_lv_nmos 2 $gm_length 0 $units]
set gm_left [lindex [ring_edges $gm_placed $gm_length] 0]
array set gm_track {EP -2.5 GP 2.5}
source_strap $gm_placed $gm_length 0.4 0.75
foreach unit $gm_placed {
    lassign $unit name fingers centre
    if {$name eq "DL"} {
        # dummy: gate, source and drain on the source strap
        rect metal2 [expr {$centre - 0.355}] -1.365 [expr {$centre + 0.355}] 1.365
        continue
    }
    set odd [strips $centre $fingers $gm_length 1]
    rect metal2 [expr {[lindex $odd 0] - 0.1}] -0.8 [expr {[lindex $odd end] + 0.1}] -0.35
    set x [lindex $odd 1]
    via via2 $x -0.575
    vline metal3 $x $gm_track(EP) -0.575
    via via3 $x $gm_track(EP)
    via via2 $centre 1.22
    vline metal3 $centre 1.22 $gm_track(GP)
    via via3 $centre $gm_track(GP)
}
foreach net {EP GP} {hline metal4 $gm_track($net) $gm_left -0.5 0.25}
save gm_half

load gm_pair -silent
mirrored gm_half
via via1 0 0.575 0.3 0.35
save gm_pair

# BOOST SOURCES
# Left half M1 on EP, mirrored into M2 on EN, gates joined along the top bar.
load boost_half -silent
set boost_length 2
set units {}
foreach fingers $boost_units {lappend units [list M1[llength $units] $fingers]}
set boost_placed [mos_row sg13_hv_pmos 20 $boost_length 0 $units 0]
set boost_left [expr {[lindex [ring_edges $boost_placed $boost_length] 0] - 1.0}]
set boost_track -6.875
source_strap $boost_placed $boost_length 4 9.75
foreach unit $boost_placed {drain_strap $unit $boost_length -9.75 -4 $boost_track 1.0}
hline metal3 $boost_track $boost_left -0.6 0.6
gate_line $boost_placed 0 10 $boost_left 0
save boost_half

load boost_sources -silent
mirrored boost_half
via via1 0 6.875 0.3 5.75
save boost_sources

# ACTIVE LOAD
# Two rows a side, the fixed part outside and the CMFB part beside the axis, with their own
# rings. Drains run on M3 tracks to an M4 riser at the outer end, VBL joins the rows at the
# outer end and crosses above the load on M4, VCMFB joins them on the axis.
load load_half -silent
set load_length 1
set load_gap 1.3                  ;# between the rows' rings
set load_row [expr {5.59 + $load_gap / 2.0}]
set load_left 0
foreach cmfb $load_cmfb {
    set width [unit_width $cmfb $load_length]
    foreach fingers $load_fixed {set width [expr {$width + [unit_width $fingers $load_length]}]}
    set load_left [expr {min($load_left, -$width - 1.5)}]
}
foreach y [list $load_row -$load_row] cmfb $load_cmfb row {A B} {
    set units {}
    foreach fingers $load_fixed {lappend units [list M1$row[llength $units] $fingers]}
    lappend units [list M3$row $cmfb]
    set placed [mos_row sg13_hv_pmos 10 $load_length $y $units 0]
    set edges [ring_edges $placed $load_length]
    set left [lindex $edges 0]
    source_strap $placed $load_length [expr {$y + 2}] [expr {$y + 4.75}]
    foreach unit $placed {
        drain_strap $unit $load_length [expr {$y - 4.75}] [expr {$y - 2}] [expr {$y - 3.375}] 0.8
    }
    hline metal3 [expr {$y - 3.375}] $left -0.6 0.4
    set split [lindex $edges end-1]
    gate_line [lrange $placed 0 end-1] $y 5 $load_left [expr {$split - 0.51}]
    gate_line [lrange $placed end end] $y 5 [expr {$split + 0.51}] 0
    set load_edge($y) $left
}
set load_top [expr {$load_row + 5.6}]
set load_bottom [expr {-$load_row - 3.375 - 0.4}]

# outputs: M4 riser through both tracks, down to the core's output line
set load_out [expr {$load_edge(-$load_row) + 1.0}]
set load_out_bottom [expr {$load_bottom - 2.5}]
vline metal4 $load_out $load_out_bottom [expr {$load_row - 3.375 + 0.4}] 0.4
foreach y [list $load_row -$load_row] {via via3 $load_out [expr {$y - 3.375}] 0.6 0.6}

# VBL at the outer end, VDD riser beside it
set vbl_x [expr {$load_left + 0.3}]
vline metal3 $vbl_x [expr {-$load_row + 5.115}] [expr {$load_top + 1.2}]
foreach y [list $load_row -$load_row] {via via2 $vbl_x [expr {$y + 5.36}]}
via via3 $vbl_x [expr {$load_top + 1.0}]
hline metal4 [expr {$load_top + 1.0}] [expr {$vbl_x - 0.2}] 0 0.3
set load_vdd [expr {$load_edge(-$load_row) + 2.5}]
vline metal4 $load_vdd [expr {-$load_row + 3.375}] [expr {$load_row + 3.375}] 0.3
foreach y [list $load_row -$load_row] {stack $load_vdd [expr {$y + 3.375}]}
save load_half

load active_load -silent
mirrored load_half
foreach y [list $load_row -$load_row] {
    via via1 0 [expr {$y + 3.375}] 0.3 2.75
    via via2 0 [expr {$y + 5.36}]
}
vline metal3 0 [expr {-$load_row + 5.115}] [expr {$load_row + 5.6}]
save active_load

# GAIN NETWORK
# One row a step, step 3 at the bottom. Each half holds OUTP, its resistor, the STEPkP strap on
# top of the switch half and the STEPkN strap below it; the straps cross at the axis into the
# mirror half. Wells and resistor rings drop on M3 to the VWELL and VSS lines at the bottom.
load gain_half -silent
set gain_length 0.45
set gain_gap 2.5                  ;# between the rows' rings
set gain_rows {}
array set gain_line {VWELL -7.2 VSS -8.4}

proc resistor {inst length x y} {
    device $inst rppd $x $y w 2 l $length bar 0
    return [expr {$length / 2.0 + 0.24}]
}

# stacked vias from a resistor's guard ring down to the VSS line
proc ring_to_vss {x y length} {
    global gain_line
    set ring [expr {$y - $length / 2.0 - 1.15}]
    rect metal1 [expr {$x - 0.3}] [expr {$ring - 0.25}] [expr {$x + 0.3}] [expr {$ring + 0.1}]
    via via1 $x [expr {$ring - 0.05}]
    via via2 $x [expr {$ring - 0.05}]
    vline metal3 $x $gain_line(VSS) [expr {$ring - 0.05}]
    via via3 $x $gain_line(VSS)
}

set y 0
set gain_left 0
foreach number {3 2 1} {
    lassign [lrange $gain_steps [expr {2 * $number - 2}] end] fingers length
    set unit [lindex [mos_row sg13_hv_pmos 10 $gain_length $y [list [list M$number $fingers]] 0] 0]
    set edge [expr {-[unit_width $fingers $gain_length]}]
    set even [strips [lindex $unit 2] $fingers $gain_length 0]
    set odd [strips [lindex $unit 2] $fingers $gain_length 1]
    set x_p [expr {$edge - 1.0}]
    set x_well [expr {$edge - 2.4}]
    set x_resistor [expr {$edge - 3.66}]
    set gain_left [expr {min($gain_left, $x_resistor - 1.5)}]

    # straps: STEPkP on top from the resistor's riser, STEPkN below, both to the crossing
    rect metal2 [expr {$x_p - 0.2}] [expr {$y + 2}] -0.35 [expr {$y + 4.75}]
    rect metal2 [expr {[lindex $odd 0] - 0.1}] [expr {$y - 4.75}] -1.15 [expr {$y - 2}]
    gate_line [list $unit] $y 5 [expr {$edge + 0.3}] 0

    # resistor: outer end to the output line, inner end up to the STEPkP strap
    set pad [resistor R[expr {2 * $number + 1}] $length $x_resistor $y]
    stack $x_resistor [expr {$y + $pad}]
    rect metal2 $x_resistor [expr {$y - $pad - 0.2}] [expr {$x_p + 0.2}] [expr {$y - $pad + 0.2}]
    via via2 $x_p [expr {$y - $pad}]
    vline metal3 $x_p [expr {$y - $pad - 0.2}] [expr {$y + 3.375}]
    via via2 $x_p [expr {$y + 3.375}]
    ring_to_vss $x_resistor $y $length

    # well from the ring's outer edge
    via via1 $edge $y 0.3 0.4
    rect metal2 [expr {$x_well - 0.2}] [expr {$y - 0.2}] $edge [expr {$y + 0.2}]
    via via2 $x_well $y
    vline metal3 $x_well $gain_line(VWELL) $y
    via via3 $x_well $gain_line(VWELL)

    lappend gain_rows [list $number $y [expr {$y + $pad}] $x_resistor]
    set y [expr {$y + 11.18 + $gain_gap}]
}
set gain_top [expr {$y - 11.18 - $gain_gap + 5.6}]
foreach net {VWELL VSS} {hline metal4 $gain_line($net) $gain_left 0 0.3}
save gain_half

load gain_network -silent
mirrored gain_half
foreach row $gain_rows {
    set y [lindex $row 1]
    crossing 0 [expr {$y + 3.375}] [expr {$y - 3.375}] 0.6 1.4 [expr {[lindex $row 0] % 2}]
}
save gain_network

# OUTPUT CAPACITORS
# Two columns of two MIM units a side. Bottom plates (M5) are joined into VSS, top plates
# (TopMetal1) run up each column and drop to the output line on M4.
load caps_half -silent
set cap_pitch [expr {$cap_unit + 2.6}]
set cap_half [expr {$cap_unit / 2.0 + 0.6}]
set cap_inner [expr {-18.3 - $cap_half}]
array set cap_line [list OUTP [expr {$cap_pitch + $cap_half + 4.0}] VSS [expr {$cap_pitch + $cap_half + 5.4}]]
set cap_columns [list $cap_inner [expr {$cap_inner - $cap_pitch}]]
foreach x $cap_columns column {0 1} {
    foreach row {0 1} {
        device C$column$row cap_cmim $x [expr {$row * $cap_pitch}] w $cap_unit l $cap_unit
    }
    rect metal6 [expr {$x - 5}] 0 [expr {$x + 5}] [expr {$cap_pitch + $cap_half + 3.6}]
    set y [expr {$cap_pitch + $cap_half + 2.4}]
    via via5 $x $y 2.0 2.0
    via via4 $x $y 1.0 1.0
    via via3 $x $y
    vline metal3 $x $y $cap_line(OUTP)
    via via3 $x $cap_line(OUTP)
}
set outer [lindex $cap_columns 1]
foreach row {0 1} {
    set y [expr {$row * $cap_pitch}]
    rect metal5 [expr {$outer + $cap_half - 0.1}] [expr {$y - 3}] [expr {$cap_inner - $cap_half + 0.1}] [expr {$y + 3}]
}
foreach x $cap_columns {
    rect metal5 [expr {$x - 8}] [expr {$cap_half - 0.1}] [expr {$x - 3}] [expr {$cap_pitch - $cap_half + 0.1}]
}

# plate to the VSS line on M3 beside the outer column
set x [expr {$outer - $cap_half - 1.2}]
rect metal5 [expr {$x - 0.6}] -3 [expr {$outer - $cap_half + 0.1}] 3
via via4 $x 0 1.0 1.0
via via3 $x 0
vline metal3 $x 0 $cap_line(VSS)
via via3 $x $cap_line(VSS)
set cap_left [expr {$x - 0.6}]
foreach net {OUTP VSS} {hline metal4 $cap_line($net) -69.4 [expr {$cap_inner + $cap_half}] 0.4}

# tab for the gm pair's VSS on the inner plate
set cap_tab_y 34.9
rect metal5 [expr {$cap_inner + $cap_half - 0.1}] [expr {$cap_tab_y - 0.6}] -17.0 [expr {$cap_tab_y + 0.6}]
via via4 -17.4 $cap_tab_y 0.6 0.6
save caps_half

load output_caps -silent
mirrored caps_half
save output_caps

# BLEEDERS
# drain on the output at the outer end, gate on VDD, source and body on VSS. A substrate tap at
# each end of the 25 um channel keeps every part of it within 20 um of a tap (LU.b); both taps
# reach the core's VSS line, which runs on M2 above the bleeder.
load bleeder_half -silent
set bleeder_x -54.0
device MLP sg13_hv_nmos $bleeder_x 0 w 0.3 l 25 nf 1 guard 0 conn_gates 1 viagate 0
set drain [expr {$bleeder_x - 12.69}]
set source [expr {$bleeder_x + 12.69}]
rect metal1 [expr {$drain - 0.6}] -0.105 $drain 0.105
stack $drain 0
rect metal1 $source -0.105 [expr {$source + 0.6}] 0.105
rect metal1 [expr {$bleeder_x - 0.3}] 0.29 [expr {$bleeder_x + 0.3}] 0.9
via via1 $bleeder_x 0.7
substrate_tap [expr {$source - 1.5}] 1.3 [expr {$source + 0.15}] 1.6
via via1 $source 1.45 0.3 0.3
rect metal2 [expr {$source - 0.2}] -0.2 [expr {$source + 0.2}] 1.6
substrate_tap [expr {$drain - 0.15}] 1.3 [expr {$drain + 1.5}] 1.6
via via1 $drain 1.45 0.3 0.3
save bleeder_half

# CORE
# Bottom up: gain network, output capacitors beside the quad and gm pair, boost sources,
# active load, every block centred on the axis. The outputs and VSS rise on trunks at the
# core's edges.
load mixer_core -silent
set axis 70.0
array set origin {
    gain_network 8.7 switch_quad 55.0 gm_pair 85.5 output_caps 50.6 boost_sources 104.4
    active_load 127.6 bleeder_half 118.0
}
foreach cell {gain_network switch_quad gm_pair output_caps boost_sources active_load} {
    place $cell x$cell $axis $origin($cell)
}
place bleeder_half xbleeder_left $axis $origin(bleeder_half)
place bleeder_half xbleeder_right $axis $origin(bleeder_half) h
proc at {cell y} {
    global origin
    expr {$origin($cell) + $y}
}

# everything below is drawn on the left and mirrored with P and N swapped
proc both {layer x1 y1 x2 y2} {
    global axis
    rect $layer [expr {$axis + $x1}] $y1 [expr {$axis + $x2}] $y2
    rect $layer [expr {$axis - $x2}] $y1 [expr {$axis - $x1}] $y2
}
proc both_via {layer x y {width 0.4} {height 0.4}} {
    global axis
    via $layer [expr {$axis + $x}] $y $width $height
    via $layer [expr {$axis - $x}] $y $width $height
}
proc both_vline {layer x y1 y2 {half 0.2}} {both $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2}
proc both_hline {layer y x1 x2 {half 0.2}} {both $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]}

set trunk -69.2
set vss_trunk -68.4
set gain_vss [at gain_network $gain_line(VSS)]
set caps_vss [at output_caps $cap_line(VSS)]
set caps_out [at output_caps $cap_line(OUTP)]
set load_line [at active_load $load_out_bottom]
set centre_y [expr {[at switch_quad $lo_bottom] - 4.4}]
set centre_top [expr {$centre_y + $centre_length / 2.0 + 0.24}]

# OUTP trunk: gain rows, capacitor line, bleeder drain and load riser
both_vline metal3 $trunk [expr {[at gain_network [lindex $gain_rows 0 2]] - 0.3}] [expr {$load_line + 0.4}]
foreach row $gain_rows {
    set y [at gain_network [lindex $row 2]]
    both_hline metal4 $y [expr {$trunk - 0.2}] [lindex $row 3] 0.3
    both_via via3 $trunk $y
}
both_via via3 $trunk $caps_out
both_hline metal4 $load_line [expr {$trunk - 0.2}] [expr {$load_out + 0.4}] 0.4
both_via via3 $trunk $load_line
set y [at bleeder_half 0]
both_vline metal4 [expr {$bleeder_x - 12.69}] $y $load_line

# quad OUTP bus up to the capacitor line, EP bus up through the gm track to the boost track
both_vline metal3 $bus(OUTP) [expr {$centre_top - 0.2}] [expr {$caps_out + 0.4}]
both_via via3 $bus(OUTP) $caps_out
both_hline metal4 $caps_out [expr {$cap_inner + $cap_half - 0.2}] [expr {$bus(OUTP) + 0.2}] 0.4
both_vline metal3 $bus(EP) [at switch_quad $quad_top] [expr {[at boost_sources $boost_track] + 0.6}]
both_via via3 $bus(EP) [at gm_pair $gm_track(EP)]

# centre pair below the quad, joined at MID across the axis, outer ends on the quad's buses
set y $centre_y
set x -2.6
device R1 rppd [expr {$axis + $x}] $y w 2 l $centre_length bar 0
device R2 rppd [expr {$axis - $x}] $y w 2 l $centre_length bar 0
set pad [expr {$centre_length / 2.0 + 0.24}]
rect metal2 [expr {$axis + $x}] [expr {$y - $pad - 0.2}] [expr {$axis - $x}] [expr {$y - $pad + 0.2}]
both_via via2 $x [expr {$y + $pad}]
both_via via3 $x [expr {$y + $pad}]
both_hline metal4 [expr {$y + $pad}] [expr {$bus(OUTP) - 0.2}] $x 0.3
both_via via3 $bus(OUTP) [expr {$y + $pad}]
set ring [expr {$y - $centre_length / 2.0 - 1.2}]
both metal1 [expr {$x - 0.3}] [expr {$ring - 0.2}] [expr {$x + 0.3}] [expr {$ring + 0.15}]
both_via via1 $x $ring
both_via via2 $x $ring
both_vline metal3 $x $gain_vss $ring
both_via via3 $x $gain_vss

# VSS trunk: gain line, capacitor line, bleeder source; gm pair to the inner plate
both_vline metal3 $vss_trunk [expr {$gain_vss - 0.3}] [expr {[at bleeder_half 1.45] + 0.2}]
foreach y [list $gain_vss $caps_vss] {both_via via3 $vss_trunk $y}
both_hline metal4 $gain_vss [expr {$vss_trunk - 0.2}] -50 0.3
set y [at bleeder_half 1.45]
both_hline metal2 $y $vss_trunk [expr {$bleeder_x + 12.69}]
both_via via2 $vss_trunk $y
set y [at gm_pair 0.575]
both metal2 -17.3 [at gm_pair 0.4] $gm_left [at gm_pair 0.75]
both_via via2 -17.0 $y
both_via via3 -17.0 $y
both_hline metal4 $y -17.8 -16.8 0.3

# quad substrate tap on M1 up to the gm pair's guard ring, which the source strap holds at VSS
both_vline metal1 -12.0 [at switch_quad [expr {$quad_top - 0.4}]] [at gm_pair -1.54] 0.25

# VDD: bleeder gates and the load's riser, boost strap to the load strap on the axis
set y [at bleeder_half 0.7]
both_vline metal3 $bleeder_x $y [at active_load [expr {-$load_row + 3.375}]]
both_via via2 $bleeder_x $y
set y [at active_load [expr {-$load_row + 3.375}]]
both_via via2 $bleeder_x $y
both_hline metal2 $y $bleeder_x [expr {$load_vdd}]
vline metal4 $axis [at boost_sources 6.875] $y
stack $axis [at boost_sources 6.875]
stack $axis $y

# PORTS
set y [at switch_quad $lo_bottom]
pin lobp metal3 [expr {$axis - 15.2}] $y [expr {$axis - 14.8}] [expr {$y + 0.4}]
pin lobn metal3 [expr {$axis + 14.8}] $y [expr {$axis + 15.2}] [expr {$y + 0.4}]
set y [at gm_pair $gm_track(GP)]
pin gp metal4 [expr {$axis + $gm_left}] [expr {$y - 0.25}] [expr {$axis + $gm_left + 1}] [expr {$y + 0.25}]
pin gn metal4 [expr {$axis - $gm_left - 1}] [expr {$y - 0.25}] [expr {$axis - $gm_left}] [expr {$y + 0.25}]
set y [at switch_quad $quad_top]
pin outp metal3 [expr {$axis + $trunk - 0.2}] 60 [expr {$axis + $trunk + 0.2}] 61
pin outn metal3 [expr {$axis - $trunk - 0.2}] 60 [expr {$axis - $trunk + 0.2}] 61
pin vss metal3 [expr {$axis + $vss_trunk - 0.2}] 60 [expr {$axis + $vss_trunk + 0.2}] 61
set y [at active_load 0]
pin vdd metal4 [expr {$axis - 0.2}] [expr {$y - 6}] [expr {$axis + 0.2}] [expr {$y - 5}]
pin vcmfb metal3 [expr {$axis - 0.2}] [expr {$y - 0.5}] [expr {$axis + 0.2}] [expr {$y + 0.5}]
set y [at active_load [expr {$load_top + 1.0}]]
pin vbl metal4 [expr {$axis - 0.5}] [expr {$y - 0.3}] [expr {$axis + 0.5}] [expr {$y + 0.3}]
set y [at boost_sources 10.115]
pin vbp metal2 [expr {$axis - 0.5}] $y [expr {$axis + 0.5}] [expr {$y + 0.485}]
set y [at gain_network $gain_line(VWELL)]
pin vwell metal4 [expr {$axis - 0.5}] [expr {$y - 0.3}] [expr {$axis + 0.5}] [expr {$y + 0.3}]
foreach row $gain_rows {
    set y [at gain_network [expr {[lindex $row 1] + 5.115}]]
    pin att[lindex $row 0]_n metal2 [expr {$axis - 0.3}] $y [expr {$axis + 0.3}] [expr {$y + 0.485}]
}
save mixer_core
gds write mixer_core.gds

quit -noprompt
