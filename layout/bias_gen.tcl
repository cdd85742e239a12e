# Run by Magic from the build folder, which holds npn13G2.gds (layout/kit_npn.py).
# Devices sit in rows on M1 and M2, nets run on M4 tracks over the rows and on M3 trunks in the
# two side channels. The capacitors lie on M5 and TopMetal1 over the MOS rows and resistors.

drc off
units microns
snap internal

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

proc vline {layer x y1 y2 {half 0.2}} {
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}
proc hline {layer y x1 x2 {half 0.2}} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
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

# ROUTING
# A net leaves a device on M3 to one of its M4 tracks, and each track runs to the net's M3
# trunk in a side channel. Tracks and trunks are drawn last, once their extents are known.
array set trunk {}
array set track_span {}

# M3 at x from a pad or track to the net's M4 track at height to
proc riser {net x from to} {
    global track_span
    vline metal3 $x $from $to
    via via3 $x $to
    set key $net,[format %.3f $to]
    if {[info exists track_span($key)]} {
        lassign $track_span($key) low high
        set track_span($key) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        set track_span($key) [list $x $x]
    }
}

# the same from an M2 strap or pad
proc tap {net x from to} {
    via via2 $x $from
    riser $net $x $from $to
}

proc draw_tracks {} {
    global trunk track_span
    array set ends {}
    foreach key [array names track_span] {
        lassign [split $key ,] net y
        lassign $track_span($key) low high
        if {[info exists trunk($net)]} {
            set x $trunk($net)
            set low [expr {min($low, $x)}]
            set high [expr {max($high, $x)}]
            via via3 $x $y
            lappend ends($net) $y
        }
        hline metal4 $y [expr {$low - 0.2}] [expr {$high + 0.2}] 0.15
    }
    foreach net [array names ends] {
        set ys [lsort -real $ends($net)]
        vline metal3 $trunk($net) [expr {[lindex $ys 0] - 0.2}] [expr {[lindex $ys end] + 0.2}]
    }
}

# MOS ROWS
# Units of a row share guard rings, each ring drawn on its neighbour's. Even strips carry vias
# in the top third of the finger (sources) and odd strips in the bottom third (drains); the
# gates of a unit join on a short M2 line above its top gate bar. A unit is
# {name fingers length drain gate}, and a placed unit has its centre appended.
proc finger_pitch {length} {expr {$length + 0.38}}
proc unit_width {fingers length} {expr {$fingers * [finger_pitch $length] + 1.02}}

proc mos_row {type width y left units {vias {+30 -30}}} {
    set x $left
    set placed {}
    foreach unit $units {
        lassign $unit name fingers length
        set span [unit_width $fingers $length]
        set centre [expr {$x + $span / 2.0}]
        device $name $type $centre $y w $width l $length nf $fingers guard 1 conn_gates 1 \
            viagate 0 viasrc [lindex $vias 0] viadrn [lindex $vias 1]
        lappend placed [concat $unit $centre]
        set x [expr {$x + $span}]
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

proc unit_edges {unit} {
    set centre [lindex $unit end]
    lassign $unit name fingers length
    set half [expr {[unit_width $fingers $length] / 2.0}]
    list [expr {$centre - $half}] [expr {$centre + $half}]
}

# strap heights for a finger width, from the row's centre line
proc source_band {width} {list [expr {$width * 0.2 - 0.1}] [expr {$width / 2.0 - 0.15}]}
proc drain_band {width} {list [expr {-$width / 2.0 + 0.15}] [expr {-$width * 0.2 + 0.1}]}
proc gate_level {width} {expr {$width / 2.0 + 0.36}}

# source strap over the whole row, tied to the ring at every ring edge
proc tied_sources {units width y} {
    lassign [source_band $width] low high
    set edges {}
    foreach unit $units {set edges [concat $edges [unit_edges $unit]]}
    set edges [lsort -unique -real $edges]
    rect metal2 [lindex $edges 0] [expr {$y + $low}] [lindex $edges end] [expr {$y + $high}]
    foreach x $edges {via via1 $x [expr {$y + ($low + $high) / 2.0}] 0.3 [expr {$high - $low}]}
}

proc drain_strap {unit width y} {
    lassign $unit name fingers length
    set odd [strips [lindex $unit end] $fingers $length 1]
    lassign [drain_band $width] low high
    rect metal2 [expr {[lindex $odd 0] - 0.1}] [expr {$y + $low}] [expr {[lindex $odd end] + 0.1}] [expr {$y + $high}]
    return [lindex $odd end]
}

proc gate_strap {unit width y} {
    lassign [unit_edges $unit] left right
    set centre [lindex $unit end]
    via via1 $centre [expr {$y + $width / 2.0 + 0.22}] 0.29 0.21
    rect metal2 [expr {$left + 0.3}] [expr {$y + $width / 2.0 + 0.115}] [expr {$right - 0.3}] [expr {$y + $width / 2.0 + 0.6}]
    return [expr {$left + 0.55}]
}

# Straps of a row, each drain and gate tapped to its net's track. Sources are tied to the
# ring unless asked otherwise, when each unit's source strap is tapped to its own net.
proc wire_row {units width y level_name {tied 1}} {
    upvar #0 $level_name level
    if {$tied} {tied_sources $units $width $y}
    lassign [drain_band $width] low high
    set drain_y [expr {$y + ($low + $high) / 2.0}]
    lassign [source_band $width] low high
    set source_y [expr {$y + ($low + $high) / 2.0}]
    foreach unit $units {
        lassign $unit name fingers length drain gate source centre
        set x [drain_strap $unit $width $y]
        tap $drain $x $drain_y [expr {$y + $level($drain)}]
        set x [gate_strap $unit $width $y]
        tap $gate $x [expr {$y + [gate_level $width]}] [expr {$y + $level($gate)}]
        if {$tied} continue
        set even [strips $centre $fingers $length 0]
        rect metal2 [expr {[lindex $even 0] - 0.1}] [expr {$y + $low}] [expr {[lindex $even end] + 0.1}] [expr {$y + $high}]
        tap $source [lindex $even end] $source_y [expr {$y + $level($source)}]
    }
}

# via1 on a guard ring, tapped to a power track
proc ring_tap {net x y level} {
    via via1 $x $y 0.3 0.4
    tap $net $x $y $level
}

# SIDE CHANNELS
# Trunks on M3, VDD and VSS outermost on the left. The power reaches the right end along the
# port channel.
set core_left -60.5
set trunk_pitch 0.7
set index 0
foreach net {VDD VSS VBQ VWELL VBQ_SENSE VCMREF ctat_gate VBCM VBL VBP shunt_gate vbn_lift} {
    set trunk($net) [expr {-68.6 + $trunk_pitch * $index}]
    incr index
}
set index 2
foreach net {IBIAS VBN VBN_SENSE ptat_gate vbe replica_base stack_collector sink_gate bias_on bias_lost bias_ok ibias_copy} {
    set trunk($net) [expr {68.6 - $trunk_pitch * $index}]
    incr index
}
# M2 from a strap or ring at the left end of a row to a power trunk
proc to_power {net y {half 0.2}} {
    global trunk core_left
    hline metal2 $y $trunk($net) $core_left $half
    via via2 $trunk($net) $y
}

load bias_gen -silent

# PMOS MIRRORS
# Six rows of 4 um fingers, 2 um long. Each CTAT/PTAT pair sits side by side, the references
# M2, M3 and M4 amid the mirrors of the top two rows, and M6P fills the rest.
set mirror_base 70.0
set mirror_pitch 6.2
set mirror_rows {
    {{M28 4 2 bias_on ctat_gate} {M9C 2 2 sink_gate ctat_gate} {M9P 18 2 sink_gate ptat_gate}
     {M18C 1 2 VBCM ctat_gate} {M18P 11 2 VBCM ptat_gate} {M20C 1 2 VCMREF ctat_gate}
     {M21C 1 2 VWELL ctat_gate}}
    {{M6C 2 2 VBN ctat_gate} {M6PA 22 2 VBN ptat_gate} {M6PB 22 2 VBN ptat_gate}}
    {{M6PC 23 2 VBN ptat_gate} {M6PD 23 2 VBN ptat_gate}}
    {{M6PE 18 2 VBN ptat_gate} {M6PF 17 2 VBN ptat_gate}}
    {{M6PG 14 2 VBN ptat_gate} {M27C 8 2 replica_base ctat_gate} {M2 4 2 ctat_gate ctat_gate}
     {M4 4 2 ptat_gate ptat_gate} {M27P 16 2 replica_base ptat_gate}}
    {{M6PH 14 2 VBN ptat_gate} {M17C 8 2 stack_collector ctat_gate} {M3 4 2 vbe ctat_gate}
     {M17P 16 2 stack_collector ptat_gate}}
}
set mirror_levels {
    {ctat_gate 2.35 ptat_gate 1.65 sink_gate -1.5 bias_on -0.8 VBCM 0.25 VCMREF -2.55 VWELL 0.95}
    {ctat_gate 2.35 ptat_gate 1.65 VBN -1.5}
    {ptat_gate 2.35 VBN -1.5}
    {ptat_gate 2.35 VBN -1.5}
    {ctat_gate 2.35 ptat_gate 1.65 VBN -1.5 replica_base -0.8}
    {ctat_gate 2.35 ptat_gate 1.65 VBN -1.5 stack_collector -0.8 vbe 0.25}
}
proc rows {type width base pitch rows levels {power ""}} {
    set row 0
    foreach units $rows row_levels $levels {
        set y [expr {$base + $row * $pitch}]
        array unset ::level
        array set ::level $row_levels
        set placed [mos_row $type $width $y $::core_left $units]
        wire_row $placed $width $y ::level
        if {$power ne ""} {to_power $power [expr {$y + [tcl::mathop::+ {*}[source_band $width]] / 2.0}]}
        if {$row > 0} {vline metal1 $::core_left [expr {$y - $pitch + $width / 2.0 + 0.6}] [expr {$y - $width / 2.0 - 0.6}] 0.15}
        incr row
    }
}
rows sg13_hv_pmos 4 $mirror_base $mirror_pitch $mirror_rows $mirror_levels VDD

# NMOS SINKS
# Two rows of 2 um fingers on sink_gate, with the VBCM diode at the end of the lower row
set sink_rows {
    {{M12B 13 2 VBL sink_gate} {M10B 19 2 sink_gate sink_gate} {M23 8 2 shunt_gate sink_gate}
     {M19 1 1 VBCM VBCM}}
    {{M12A 14 2 VBL sink_gate} {M10A 20 2 sink_gate sink_gate} {M11 15 2 VBP sink_gate}}
}
set sink_levels {
    {sink_gate 1.35 VBL -0.6 shunt_gate -1.6 VBCM 0.45}
    {sink_gate 1.35 VBL -0.6 VBP -1.6}
}
rows sg13_hv_nmos 2 57.8 4.2 $sink_rows $sink_levels VSS

# SMALL DEVICES
# A row of one-finger units in series, joined on M2 across the shared rings. Returns the
# placed units and their strips; the caller wires the ends.
proc chain {type y left units {width 0.3}} {
    set placed [mos_row $type $width $y $left $units {100 100}]
    foreach unit $placed {
        set centre [lindex $unit end]
        set pitch [finger_pitch [lindex $unit 2]]
        set half [expr {max(0.35, $pitch / 2.0 - 0.6)}]
        lassign [strips $centre 1 [lindex $unit 2] 0] first
        via via1 $centre [expr {$y + $width / 2.0 + 0.22}] 0.29 0.21
        rect metal2 [expr {$centre - $half}] [expr {$y + $width / 2.0 + 0.115}] [expr {$centre + $half}] [expr {$y + $width / 2.0 + 0.6}]
        if {$width < 0.5} {
            # a 0.3 um strip alone is below the M1 area rule, so it reaches into the gate
            rect metal1 [expr {$first - 0.15}] [expr {$y - 0.105}] [expr {$first + 0.45}] [expr {$y + 0.105}]
            rect metal1 [expr {$first + $pitch - 0.45}] [expr {$y - 0.105}] [expr {$first + $pitch + 0.15}] [expr {$y + 0.105}]
        }
        lappend ends [list $first [expr {$first + $pitch}]]
    }
    return [list $placed $ends]
}

proc join_chain {ends from to y} {
    for {set i $from} {$i < $to} {incr i} {
        hline metal2 $y [expr {[lindex $ends $i 1] - 0.1}] [expr {[lindex $ends [expr {$i + 1}] 0] + 0.1}] 0.145
    }
}

# strip to the ring beside it on M1
proc strip_to_ring {x y side} {
    rect metal1 [expr {min($x, $x + $side * 0.51)}] [expr {$y - 0.105}] [expr {max($x, $x + $side * 0.51)}] [expr {$y + 0.105}]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# PMOS MISC
# M25, M30 and the diodes M13 and M14 on VDD, M15 beside them, M24 in its own well on VBQ, then
# the IBIAS loss devices in a well of their own on VDD
set y 49.6
array unset level
array set level {ctat_gate 2.85 bias_on 3.6 shunt_gate 4.3 VBQ -1.6 vbn_lift -2.4 VBP -0.8 VBL 0.0 VSS 0.75
    ptat_gate 1.45 bias_ok 2.15 bias_lost 5.0 VDD 5.7 ibias_copy -3.1}
set placed [mos_row sg13_hv_pmos 5 $y $core_left {
    {M25 12 1 VBQ ctat_gate} {M30 4 0.45 vbn_lift bias_on} {M13 2 2 VBP VBP} {M14 2 1 VBL VBL}}]
wire_row $placed 5 $y level
to_power VDD [expr {$y + 1.625}]
set edge [lindex [unit_edges [lindex $placed end]] 1]
set left [expr {$edge + 1.2}]
lassign [chain sg13_hv_pmos $y $left {{M15 1 1 VBP bias_on}} 1] placed ends
set unit [lindex $placed 0]
hline metal1 $y $edge $left 0.15
strip_to_ring [lindex $ends 0 0] $y -1
tap VBP [lindex $ends 0 1] $y [expr {$y + $level(VBP)}]
tap bias_on [lindex $unit end] [expr {$y + [gate_level 1]}] [expr {$y + $level(bias_on)}]
set left [expr {[lindex [unit_edges $unit] 1] + 4.0}]
set placed [mos_row sg13_hv_pmos 5 $y $left {{M24 16 0.45 VSS shunt_gate VBQ}}]
wire_row $placed 5 $y level 0
tied_sources $placed 5 $y
# from x = 2 on, so that their tracks to the right trunks leave the capacitor lanes free
set placed [mos_row sg13_hv_pmos 2 $y 2.0 {
    {M33 1 2 ibias_copy ibias_copy} {M34 1 2 bias_ok ibias_copy} {M36 1 0.45 bias_lost bias_ok}
    {M38 1 0.45 ptat_gate bias_ok} {M39 1 0.45 VBL bias_ok}}]
wire_row $placed 2 $y level
# the VDD riser leaves from a stub left of the ring, clear of the first gate's riser
set x [expr {[lindex [unit_edges [lindex $placed 0]] 0] - 1.0}]
rect metal2 [expr {$x - 0.3}] [expr {$y + 0.3}] [expr {$x + 1.0}] [expr {$y + 0.85}]
tap VDD $x [expr {$y + 0.575}] [expr {$y + $level(VDD)}]

# NMOS MISC
# M26 and M31 at the left end on VSS, then M22 and M32, whose sources are not VSS, then the
# IBIAS loss pull-downs
set y 40.4
array unset level
array set level {VBQ -2.4 vbn_lift 3.6 bias_on -3.1 VDD -1.6 stack_collector 4.3 shunt_gate 5.0 VBN 1.6
    sink_gate -0.9 VBCM -0.2 bias_ok 0.5 bias_lost 2.3}
set placed [mos_row sg13_hv_nmos 4 $y $core_left {{M26 1 1 VBQ vbn_lift} {M31 1 0.45 vbn_lift bias_on}}]
wire_row $placed 4 $y level
to_power VSS [expr {$y + 1.275}]
set edge [lindex [unit_edges [lindex $placed end]] 1]
set left [expr {$edge + 1.2}]
set placed [mos_row sg13_hv_nmos 5 $y $left {{M22 8 0.45 VDD stack_collector shunt_gate} {M32 2 0.45 VDD vbn_lift VBN}}]
wire_row $placed 5 $y level 0
hline metal1 $y $edge $left 0.15
set edge [lindex [unit_edges [lindex $placed end]] 1]
set left [expr {$edge + 1.2}]
set placed [mos_row sg13_hv_nmos 2 $y $left {
    {M37 1 0.45 bias_lost bias_ok} {M40 1 0.45 sink_gate bias_lost} {M41 1 0.45 VBCM bias_lost}
    {M42 1 0.45 stack_collector bias_lost} {M43 1 0.45 shunt_gate bias_lost}}]
wire_row $placed 2 $y level
# below the ring vias of the 2 um row, which leave too narrow a notch at the centre line
hline metal1 [expr {$y - 0.6}] $edge $left 0.15
set edge [lindex [unit_edges [lindex $placed end]] 1]
set left [expr {$edge + 1.2}]
lassign [chain sg13_hv_nmos $y $left {{M35 1 10 bias_ok VDD}}] placed ends
set unit [lindex $placed 0]
strip_to_ring [lindex $ends 0 0] $y -1
tap bias_ok [lindex $ends 0 1] $y [expr {$y + $level(bias_ok)}]
tap VDD [lindex $unit end] [expr {$y + [gate_level 0.3]}] [expr {$y + $level(VDD)}]
hline metal1 [expr {$y - 0.6}] $edge $left 0.15

# CHAINS
# The long pull-downs on VDD gates, and the VBL pull-up on a VSS gate
set y 34.6
array unset level
array set level {VDD 0.51 VBN -0.9 bias_on -1.5 IBIAS 1.2 VSS 2.0}
set units {}
foreach name {M8A M8B M8C M8D M29A M29B M5A M5B M5C M5D} {lappend units [list $name 1 10]}
lassign [chain sg13_hv_nmos $y $core_left $units] placed ends
join_chain $ends 0 3 $y
join_chain $ends 4 5 $y
join_chain $ends 6 9 $y
foreach unit $placed {tap VDD [lindex $unit end] [expr {$y + 0.51}] [expr {$y + $level(VDD)}]}
foreach last {3 5 9} first {0 4 6} net {VBN bias_on IBIAS} {
    strip_to_ring [lindex $ends $last 1] $y 1
    tap $net [lindex $ends $first 0] $y [expr {$y + $level($net)}]
}
ring_tap VSS [lindex [unit_edges [lindex $placed 4]] 0] [expr {$y + 0.74}] [expr {$y + $level(VSS)}]

set y 30.4
array unset level
array set level {VSS 0.51 VBL -0.9 VDD 1.5}
set units {}
foreach name {M16A M16B M16C M16D} {lappend units [list $name 1 10]}
lassign [chain sg13_hv_pmos $y $core_left $units] placed ends
join_chain $ends 0 3 $y
foreach unit $placed {tap VSS [lindex $unit end] [expr {$y + 0.51}] [expr {$y + $level(VSS)}]}
strip_to_ring [lindex $ends 0 0] $y -1
tap VBL [lindex $ends 3 1] $y [expr {$y + $level(VBL)}]
ring_tap VDD [lindex [unit_edges [lindex $placed 1]] 0] [expr {$y + 0.74}] [expr {$y + $level(VDD)}]

# DIVIDERS AND R1
# Magic's snake leaves a gap under one terminal head, so each bent resistor is drawn as its
# stripes side by side in one ring, joined on M1 at alternate ends. Each lies along x with its
# terminals at the left end, upper terminal to the track above its centre line and lower
# terminal to the track below; R1 turns the other way.
proc bent {inst length stripes x y turn} {
    device $inst rppd $x $y w 0.5 l $length nx $stripes bar 0
    select cell $inst
    clockwise $turn
    select clear
    centre $inst $x $y
    set head [expr {$length / 2.0 + 0.24}]
    set side [expr {$turn == 90 ? 1 : -1}]
    for {set i 0} {$i < $stripes - 1} {incr i} {
        set end [expr {$i % 2 ? -$side : $side}]
        set low [expr {$y + $side * (($stripes - 1) / 2.0 - $i) * 0.98}]
        set high [expr {$low - $side * 0.98}]
        foreach layer {metal1 metal2} {
            rect $layer [expr {$x + $end * $head - 0.145}] [expr {min($low, $high) - 0.23}] \
                [expr {$x + $end * $head + 0.145}] [expr {max($low, $high) + 0.23}]
        }
    }
    return [expr {$x - $side * $head}]
}
set divider_x -6.5
foreach {name y upper lower} {R8 5.5 VWELL VSS R7 10.7 VDD VWELL R6 15.9 VCMREF VSS R5 21.1 VDD VCMREF} {
    set x [bent $name 104.1 4 $divider_x $y 90]
    tap $upper $x [expr {$y + 1.47}] [expr {$y + 0.7}]
    tap $lower $x [expr {$y - 1.47}] [expr {$y - 0.7}]
    if {$lower eq "VSS"} {rect metal1 [expr {$x - 0.12}] [expr {$y - 2.25}] [expr {$x + 0.12}] [expr {$y - 1.5}]}
}
set y 25.6
set x [bent R1 104.8 2 $divider_x $y 270]
tap vbe $x [expr {$y + 0.49}] [expr {$y + 0.9}]
tap VSS $x [expr {$y - 0.49}] [expr {$y - 0.9}]

# BIPOLARS
# Kit npn13G2 cells with their emitter at x y: collector up on M1 at x + 0.65, base down on
# M1 at x - 0.65, both to M2 pads, the emitter on its own M2.
gds readonly true
gds read npn13G2.gds
load bias_gen

proc npn {inst x y} {
    kit_cell $inst npn13G2 $x [expr {$y + 0.225}]
    vline metal1 [expr {$x + 0.65}] [expr {$y + 1.1}] [expr {$y + 2.6}] 0.15
    via via1 [expr {$x + 0.65}] [expr {$y + 2.4}]
    vline metal1 [expr {$x - 0.65}] [expr {$y - 1.1}] [expr {$y - 2.41}] 0.15
    via via1 [expr {$x - 0.65}] [expr {$y - 2.21}]
}
proc npn_taps {x y collector base emitter} {
    global level
    tap $collector [expr {$x + 0.65}] [expr {$y + 2.4}] $level($collector)
    tap $base [expr {$x - 0.65}] [expr {$y - 2.21}] $level($base)
    tap $emitter $x $y $level($emitter)
}

# GM REPLICA
# Q20A-D interleaved with M7A-D, R3 after them; Q21 and Q23 at the left end, Q22 and Q24 at the
# right
set y 112.5
array set level {
    VBQ_SENSE 104.0 replica_base 104.7 replica_drain 105.4 VSS 106.1 replica_emitter 106.8
    ibias_copy 117.3 stack_collector 118.0 VBN 118.7 VBN_SENSE 119.4 IBIAS 120.1 vbe 120.8 stack_emitter 121.5
    replica_stack_emitter 122.2
}
npn Q21 -44.0 $y
npn_taps -44.0 $y stack_collector VBQ_SENSE stack_emitter
npn Q23 -37.3 $y
npn_taps -37.3 $y replica_base replica_base replica_stack_emitter
array set row_level [list replica_drain [expr {$level(replica_drain) - $y}] VBN_SENSE [expr {$level(VBN_SENSE) - $y}]]
set x -27.0
foreach suffix {A B C D} {
    npn Q20$suffix $x $y
    npn_taps $x $y VBN replica_base replica_emitter
    set placed [mos_row sg13_lv_nmos 2 $y [expr {$x + 3.35 + 0.835}] [list [list M7$suffix 1 0.13 replica_drain VBN_SENSE]]]
    wire_row $placed 2 $y row_level
    lassign [unit_edges [lindex $placed 0]] left
    tap VSS $left [expr {$y + 0.575}] $level(VSS)
    # the lower gate bar of one short finger is below the M1 area rule
    set centre [lindex $placed 0 end]
    rect metal1 [expr {$centre - 0.4}] [expr {$y - 1.3}] [expr {$centre + 0.4}] [expr {$y - 1.14}]
    set x [expr {$x + 9.9}]
}
set x [expr {[lindex [unit_edges [lindex $placed 0]] 1] + 0.15 + 0.6 + 2.74}]
device R3 rppd $x $y w 4 l 3.7 bar 0
tap replica_emitter [expr {$x - 1.2}] [expr {$y - 2.09}] $level(replica_emitter)
tap replica_drain [expr {$x + 1.2}] [expr {$y + 2.09}] $level(replica_drain)
npn Q22 [expr {$x + 6.5}] $y
npn_taps [expr {$x + 6.5}] $y IBIAS IBIAS vbe
npn Q24 [expr {$x + 13.2}] $y
npn_taps [expr {$x + 13.2}] $y ibias_copy vbe VSS

# R4 and R9 along x above the replica, their VSS ends at the right beside the ring
set level(VSS_upper) 122.9
foreach {name y net x} {R4 125.0 stack_emitter -44.0 R9 128.5 replica_stack_emitter -43.0} {
    device $name rppd $x $y w 1 l 30.85 bar 0
    select cell $name
    clockwise 90
    select clear
    centre $name $x $y
    set end [expr {30.85 / 2.0 + 0.24}]
    tap $net [expr {$x - $end}] $y $level($net)
    tap VSS [expr {$x + $end}] $y $level(VSS_upper)
    rect metal1 [expr {$x + $end}] [expr {$y - 0.12}] [expr {$x + $end + 0.85}] [expr {$y + 0.12}]
}

# PTAT CORE
# Nine rows of eight kit cells, abutted. Q1 takes the middle four cells of rows 3 and 5, the
# PTAT units the other 64. In each row the collectors rise on M1 to their M2 track above the
# row (PTAT at 2.4, IBIAS at 3.1), the bases drop to the vbe track below it, and the emitters
# join on M2 along the row, in runs of PTAT, Q1 and PTAT cells where Q1 sits. M3 risers
# between the columns join the rows.
set array_y 142.4
set pitch_x 6.7
set pitch_y 7.11
set level(ptat_gate) 123.6
array set emitter_runs {3 {0 1 2 5 6 7} 5 {0 1 2 5 6 7}}
set column_x {}
for {set column 0} {$column < 8} {incr column} {lappend column_x [expr {($column - 3.5) * $pitch_x}]}
set first [lindex $column_x 0]
set last [lindex $column_x end]
for {set row 0} {$row < 9} {incr row} {
    set y [expr {$array_y + $row * $pitch_y}]
    set runs [expr {[info exists emitter_runs($row)] ? $emitter_runs($row) : {0 7}}]
    foreach x $column_x column {0 1 2 3 4 5 6 7} {
        set q1 [expr {[llength $runs] > 2 && $column >= [lindex $runs 2] && $column <= [lindex $runs 3]}]
        kit_cell QA$row$column npn13G2 $x [expr {$y + 0.225}]
        set top [expr {$y + ($q1 ? 3.1 : 2.4)}]
        vline metal1 $x [expr {$y + 1.1}] [expr {$top + 0.2}] 0.15
        via via1 $x $top
        vline metal1 $x [expr {$y - 1.1}] [expr {$y - 2.41}] 0.15
        via via1 $x [expr {$y - 2.21}]
    }
    hline metal2 [expr {$y + 2.4}] [expr {$first - 0.2}] [expr {$last + 0.2}] 0.15
    hline metal2 [expr {$y - 2.21}] [expr {$first - 0.2}] [expr {$last + 0.2}] 0.15
    foreach {from to} $runs {
        hline metal2 $y [expr {[lindex $column_x $from] - 0.9}] [expr {[lindex $column_x $to] + 0.9}] 0.3
    }
    if {[llength $runs] > 2} {
        hline metal2 [expr {$y + 3.1}] [expr {[lindex $column_x 2] - 0.2}] [expr {[lindex $column_x 5] + 0.2}] 0.15
        via via2 0 [expr {$y + 3.1}]
        via via2 [expr {-$pitch_x}] $y
    }
    foreach x [list $first $last] {via via2 $x $y}
    via via2 [expr {-3 * $pitch_x}] [expr {$y - 2.21}]
    via via2 [expr {3 * $pitch_x}] [expr {$y + 2.4}]
}
set top_row [expr {$array_y + 8 * $pitch_y}]
foreach x [list $first $last] {vline metal3 $x $array_y $top_row}
riser vbe [expr {-3 * $pitch_x}] [expr {$top_row - 2.21}] $level(vbe)
riser ptat_gate [expr {3 * $pitch_x}] [expr {$top_row + 2.4}] $level(ptat_gate)
riser VSS [expr {-$pitch_x}] [expr {$array_y + 5 * $pitch_y}] $level(VSS_upper)

# R2 beside the array: upper end on the top row's emitters, lower end to VSS beside its ring
set x -31.0
set y [expr {$array_y + 4 * $pitch_y}]
device R2 rppd $x $y w 1 l 63.1 bar 0
set end [expr {63.1 / 2.0 + 0.24}]
hline metal2 $top_row $x [expr {$first - 0.9}] 0.3
rect metal2 [expr {$x - 0.43}] $top_row [expr {$x + 0.43}] [expr {$y + $end + 0.185}]
tap VSS $x [expr {$y - $end}] $level(VSS_upper)
rect metal1 [expr {$x - 0.12}] [expr {$y - $end - 0.85}] [expr {$x + 0.12}] [expr {$y - $end}]

# M1 beside the top rows, its gate up to IBIAS_SENSE on the top edge beside IBIAS
set top_edge 206.0
set y 196.0
array unset row_level
array set row_level {ctat_gate -1.5 IBIAS_SENSE 8.5 VSS -3.4}
set placed [mos_row sg13_hv_nmos 4 $y 28.6 {{M1 2 2 ctat_gate IBIAS_SENSE}}]
wire_row $placed 4 $y row_level
lassign [unit_edges [lindex $placed 0]] left
tap VSS $left [expr {$y + 1.275}] [expr {$y + $row_level(VSS)}]
riser IBIAS_SENSE 1.5 $top_edge [expr {$y + $row_level(IBIAS_SENSE)}]
riser IBIAS 0 $top_edge $level(IBIAS)

# PORTS
# Every port but IBIAS and IBIAS_SENSE is a pad on the bottom edge, fed from its trunk along a
# level of its own in the channel under the dividers. VDD and VSS run the whole width there
# to their pads at the right end.
set bottom_edge -5.5
set pad_y [expr {$bottom_edge + 0.5}]
foreach {name net x y} {
    vdd VDD -58.5 -5.0 vss VSS -56.5 -4.3 vbq VBQ -54.5 -3.6 vbq_sense VBQ_SENSE -52.5 -2.9
    vwell VWELL -50.5 -2.2 vcmref VCMREF -10.0 -1.5 vbcm VBCM -7.0 -0.8 vbn VBN -4.0 1.3
    vbn_sense VBN_SENSE -2.5 2.0 vbp VBP 1.0 0.6 vbl VBL 4.0 -0.1 vss VSS 56.5 -4.3 vdd VDD 58.5 -5.0
} {
    riser $net $x $pad_y $y
    pin $name metal3 [expr {$x - 0.5}] $bottom_edge [expr {$x + 0.5}] [expr {$bottom_edge + 1.0}]
}
foreach net {VDD VSS} {vline metal3 $trunk($net) -5.2 $top_edge}
pin ibias metal3 -0.5 [expr {$top_edge - 1.0}] 0.5 $top_edge
pin ibias_sense metal3 1.0 [expr {$top_edge - 1.0}] 2.0 $top_edge

# CAPACITORS
# MIM units of at most 29 um on a grid of four columns and six rows, over the MOS rows, the
# dividers and the replica; the two upper rows keep to the outer columns beside the PTAT core.
# A top plate leaves on a TopMetal1 tab to a Metal5 island in the gap right of its last unit,
# a bottom plate on a Metal5 tab in the gap left of its first unit, and each drops to M4 on a
# lane of its own, found clear of the tracks, to its net's trunk.
set cap_pitch 34.2
set cap_bottom -3.0
proc cap_x {column} {expr {($column - 1.5) * $::cap_pitch}}
proc cap_y {row} {expr {$::cap_bottom + ($row + 0.5) * $::cap_pitch - 2.0}}

# Lanes keep 0.75 um from other tracks and 1.3 um from other lanes, whose Metal5 pads may
# share a gap.
array set lanes {}
proc free_lane {ranges x1 x2} {
    global track_span trunk lanes
    foreach {low high} $ranges {
        for {set y $low} {$y <= $high} {set y [expr {$y + 0.05}]} {
            set clear 1
            foreach key [array names track_span] {
                lassign [split $key ,] net level
                set room [expr {[info exists lanes($key)] ? 1.3 : 0.75}]
                if {abs($y - $level) >= $room} continue
                lassign $track_span($key) a b
                if {[info exists trunk($net)]} {
                    set a [expr {min($a, $trunk($net))}]
                    set b [expr {max($b, $trunk($net))}]
                }
                if {$b + 0.2 > min($x1, $x2) - 0.8 && $a - 0.2 < max($x1, $x2) + 0.8} {set clear 0; break}
            }
            if {$clear} {return [format %.2f $y]}
        }
    }
    error "no free lane in $ranges from $x1 to $x2"
}

proc lane {net x y} {
    global track_span lanes
    set track_span($net,[format %.3f $y]) [list $x $x]
    set lanes($net,[format %.3f $y]) 1
    via via4 $x $y 0.6 0.6
}

proc capacitor {name side top bottom units} {
    set half [expr {$side / 2.0}]
    set index 0
    set previous {}
    foreach unit $units {
        lassign $unit row column
        set x [cap_x $column]
        set y [cap_y $row]
        device ${name}_$index cap_cmim $x $y w $side l $side
        if {$previous ne ""} {
            lassign $previous px py
            if {$py == $y} {
                rect metal6 [expr {$px + $half - 1.0}] [expr {$y - 2.0}] [expr {$x - $half + 1.0}] [expr {$y + 2.0}]
                rect metal5 [expr {$px + $half}] [expr {$y - 2.0}] [expr {$x - $half}] [expr {$y + 2.0}]
            } else {
                rect metal6 [expr {$x - 2.0}] [expr {min($py, $y) + $half - 1.0}] [expr {$x + 2.0}] [expr {max($py, $y) - $half + 1.0}]
                rect metal5 [expr {$x - 2.0}] [expr {min($py, $y) + $half}] [expr {$x + 2.0}] [expr {max($py, $y) - $half}]
            }
        }
        set previous [list $x $y]
        incr index
    }

    # top plate: TopMetal1 tab right to an island in the gap
    lassign [lindex $units end] row column
    set x [cap_x $column]
    set y [cap_y $row]
    set island [expr {$x + $::cap_pitch / 2.0}]
    set ranges [list [expr {$y - $half + 1.5}] [expr {$y + $half - 1.5}]]
    set level [free_lane $ranges $island $::trunk($top)]
    rect metal6 [expr {$x + $half - 1.5}] [expr {$level - 0.9}] [expr {$island + 0.9}] [expr {$level + 0.9}]
    via via5 $island $level 1.0 1.0
    lane $top $island $level

    # bottom plate: Metal5 tab left into the gap
    lassign [lindex $units 0] row column
    set x [cap_x $column]
    set y [cap_y $row]
    if {$row == 0} {
        # the lowest row drops straight onto the VSS line of the port channel
        set x [expr {$x + 3.0}]
        rect metal5 [expr {$x - 0.5}] -4.6 [expr {$x + 0.5}] [expr {$y - $half}]
        via via4 $x -4.3 0.6 0.6
        return
    }
    set tab [expr {$x - $::cap_pitch / 2.0}]
    set ranges [list [expr {$y - $half + 1.5}] [expr {$y + $half - 1.5}]]
    set level [free_lane $ranges $tab $::trunk($bottom)]
    rect metal5 [expr {$tab - 0.5}] [expr {$level - 0.5}] [expr {$x - $half}] [expr {$level + 0.5}]
    lane $bottom $tab $level
}

capacitor C4 26 VCMREF VSS {{0 0}}
capacitor C5 26 VWELL VSS {{0 1}}
capacitor C8 18 bias_on VSS {{0 2}}
capacitor C7 26 shunt_gate VSS {{0 3}}
capacitor C3 25.46 VBQ VSS {{1 0} {1 1}}
capacitor C6 26.56 stack_collector VSS {{1 2} {1 3} {2 3}}
capacitor C2 26.56 VBN VSS {{2 0} {2 1} {2 2}}
capacitor C9 28.87 VBN VDD {{3 0} {3 1} {3 2}}
capacitor C1A 27.73 IBIAS vbe {{3 3} {4 3} {5 3}}
capacitor C1B 27.73 IBIAS vbe {{4 0} {5 0}}

draw_tracks
save bias_gen
gds write bias_gen.gds

quit -noprompt
