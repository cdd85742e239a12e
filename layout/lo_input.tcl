# Run by Magic from the build folder. The left half holds C1 and R1 and is placed once as drawn
# and once flipped about x = 0, so C2 and R2 on LOBN and LON are its mirror image.

drc off
units microns
snap internal

# SIZES
set cap_size 20
set resistor_length 8
set base_x -15.0                  ;# LOBP pad, below the core's LO bus
set via_gap 2.4                   ;# plate edge to the top plate's via

# DRAWING
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via {layer x y {width 0.4} {height 0.4}} {
    set dx [expr {$width / 2.0}]
    set dy [expr {$height / 2.0}]
    rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}

proc vline {layer x y1 y2 {half 0.2}} {rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2}
proc hline {layer y x1 x2 {half 0.2}} {rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]}

proc stack {x y} {
    via via2 $x $y
    via via3 $x $y
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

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

# HALF
# C1 beside the gap, R1 in it under the LOBP pad. The top plate reaches the LOBP line through
# a TopMetal1 tab into the gap, the bottom plate the LOP line through a column of via4 in its
# own margin.
load lo_input_half -silent
set plate [expr {$cap_size / 2.0 + 0.6}]
set top_plate [expr {$cap_size / 2.0 - 0.2}]
set cap_x [expr {$base_x - $via_gap - $plate}]
set terminal [expr {$resistor_length / 2.0 + 0.24}]
set base_via [expr {$plate - 2.3}]
set left [expr {$cap_x - $plate - 1.4}]

device C1 cap_cmim $cap_x 0 w $cap_size l $cap_size
device R1 rppd $base_x 0 w 0.5 l $resistor_length bar 0

# LOBP: top plate tab, via stack, line up to the pad past R1's upper end. The tab overlaps
# the via by 0.2 um, because Magic's via5 leaves less TopMetal1 round its cuts than TV1.d asks.
rect metal6 [expr {$cap_x + $top_plate - 1}] [expr {$base_via - 1.2}] [expr {$base_x + 1.2}] [expr {$base_via + 1.2}]
via via5 $base_x $base_via 2.0 2.0
via via4 $base_x $base_via 1.6 1.6
vline metal4 $base_x [expr {$terminal - 0.5}] $plate 0.5
stack $base_x $terminal

# LOP
via via4 [expr {$cap_x - $plate + 0.3}] 0 0.4 4.0
hline metal4 0 $left [expr {$cap_x - $plate + 0.6}] 2.0
save lo_input_half

# BLOCK
# VBQ joins the resistors' lower ends across the axis, VSS their rings.
load lo_input -silent
mirrored lo_input_half
set supply_x -3.5

hline metal2 -$terminal $base_x [expr {-$base_x}]
via via2 0 -$terminal
vline metal3 0 -$plate -$terminal
hline metal1 0 [expr {$base_x + 0.8}] [expr {-$base_x - 0.8}]
via via1 $supply_x 0
via via2 $supply_x 0
vline metal3 $supply_x -$plate 0

# PORTS
set edge [expr {$left + 1.1}]
pin lop metal4 $left -2 $edge 2
pin lon metal4 [expr {-$edge}] -2 [expr {-$left}] 2
pin lobp metal4 [expr {$base_x - 0.5}] [expr {$plate - 1}] [expr {$base_x + 0.5}] $plate
pin lobn metal4 [expr {-$base_x - 0.5}] [expr {$plate - 1}] [expr {-$base_x + 0.5}] $plate
pin vbq metal3 -0.5 -$plate 0.5 [expr {1 - $plate}]
pin vss metal3 [expr {$supply_x - 0.5}] -$plate [expr {$supply_x + 0.5}] [expr {1 - $plate}]
save lo_input
gds write lo_input.gds

quit -noprompt
