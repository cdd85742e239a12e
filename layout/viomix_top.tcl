# Run by Magic from the build folder, with every leaf's GDS one folder up. Every wire of a paired
# net is drawn with its mirror image, crossings included.

drc off
units microns
snap internal

# FLOORPLAN
# The leaves are stacked on the core's axis. A corridor on each side holds VDD, the output and
# VSS, and the bias lines run in the outer part of the left one, behind the VSS rail and away
# from the LO at the bottom. Vertical runs are Metal5, horizontal ones Metal4.
set half_width 89.0
set axis $half_width
set channel(bottom) 5.0           ;# VSS and VBQ under lo_input
set channel(att) 8.0              ;# gain pins between lo_input and the core
set channel(core) 7.0             ;# VBL, VBP and VDD above the core
set channel(rf) 6.0               ;# VBN and VSS above rf_input
set channel(bias) 13.0            ;# bias_gen's ports to cmfb_amp and the left corridor

# corridor tracks, from the core's edge outwards
array set track {VDD -71.0 OUT -74.0 VSS -77.0 VBN -79.5 VBP -81.5 VBL -83.5 VWELL -85.5 VBQ -87.5}

# DRAWING
proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

proc via {layer x y {width 0.4} {height 0.4}} {
    set dx [expr {$width / 2.0}]
    set dy [expr {$height / 2.0}]
    rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}

# everything below takes x from the axis
proc ax {x} {
    global axis
    expr {$axis + $x}
}
proc vline {layer x y1 y2 {half 0.5}} {rect $layer [ax [expr {$x - $half}]] $y1 [ax [expr {$x + $half}]] $y2}
proc hline {layer y x1 x2 {half 0.3}} {rect $layer [ax $x1] [expr {$y - $half}] [ax $x2] [expr {$y + $half}]}
proc cut {layer x y {width 0.4} {height 0.4}} {via $layer [ax $x] $y $width $height}

# a wire and its mirror image
proc both_vline {layer x y1 y2 {half 0.5}} {
    vline $layer $x $y1 $y2 $half
    vline $layer [expr {-$x}] $y1 $y2 $half
}
proc both_hline {layer y x1 x2 {half 0.3}} {
    hline $layer $y $x1 $x2 $half
    hline $layer $y [expr {-$x2}] [expr {-$x1}] $half
}
proc both_cut {layer x y {width 0.4} {height 0.4}} {
    cut $layer $x $y $width $height
    cut $layer [expr {-$x}] $y $width $height
}

# from the given metal up to Metal5
proc riser {x y from} {
    foreach {layer level size} {via2 2 0.4 via3 3 0.6 via4 4 0.6} {
        if {$level >= $from} {cut $layer $x $y $size $size}
    }
}
proc both_riser {x y from} {
    riser $x $y $from
    riser [expr {-$x}] $y $from
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer [ax $x1] $y1 [ax $x2] $y2
    label $name c $layer
    port make
}

# a leaf with its own point (0, y0) at the axis and height y
proc place {cell y0 y} {
    box values 0 0 0 0
    getcell $cell child 0 ${y0}um parent [ax 0]um ${y}um
    identify x$cell
    select clear
}
proc outline {cell} {
    select cell x$cell
    set bbox [box values]
    select clear
    return $bbox
}

# LEAVES
gds readonly true
foreach leaf {mixer_core lo_input rf_input cmfb_amp bias_gen} {gds read ../$leaf.gds}
load viomix_top -silent

set lo_half 10.6
set lo_y [expr {$channel(bottom) + $lo_half}]
place lo_input 0 $lo_y
set core_y [expr {$lo_y + $lo_half + $channel(att)}]
box values 0 0 0 0
getcell mixer_core child 70um 0 parent [ax 0]um ${core_y}um
identify xmixer_core
select clear
set core_top [expr {$core_y + 140.74}]
proc core {y} {
    global core_y
    expr {$core_y + $y}
}
set rf_half 18.6
set rf_y [expr {$core_top + $channel(core) + $rf_half}]
place rf_input 0 $rf_y
set rf_top [expr {$rf_y + $rf_half}]
set cmfb_bottom [expr {$rf_top + $channel(rf)}]
set cmfb_y [expr {$cmfb_bottom + 7.61}]
place cmfb_amp 0 $cmfb_y
set cmfb_top [expr {$cmfb_y + 16.96}]
set bias_bottom [expr {$cmfb_top + $channel(bias)}]
set bias_y [expr {$bias_bottom + 5.5}]
place bias_gen 0 $bias_y
set bias_top [expr {$bias_y + 206.0}]
set macro_top [expr {$bias_top + 2.0}]

# LO
# From lo_input's via pads up the central channel onto the quad's LO buses
set lo_pad [expr {$lo_y + 8.3}]
# They land at the buses' lower ends, below the quad's emitter tracks.
both_vline metal5 -15 [expr {$lo_pad - 0.8}] [expr {[core 52.3] + 0.3}]
both_riser -15 [core 52.3] 3

# LOP and LON drop from lo_input's side pads to the macro's bottom edge
both_cut via4 -39.45 $lo_y 0.6 3.0
both_hline metal5 $lo_y -39.95 -38.3 1.5
both_vline metal5 -39.45 0 $lo_y
pin lop metal5 -39.95 0 -38.95 1.0
pin lon metal5 38.95 0 39.95 1.0

# RF
# GP and GN from rf_input's via pads down onto the gm gate tracks
set rf_pad [expr {$rf_y - 15.5}]
both_vline metal5 -8 [core 87.5] [expr {$rf_pad + 0.8}]
both_cut via4 -8 [core 88] 0.6 0.6

# RFP and RFN enter on TopMetal1 clear of the top plates, then step down onto the side pads.
# A Metal5 plate from the VSS rail to the edge shields RFP from the bias lines that it crosses,
# and its mirror image gives RFN the same load. Magic's via5 leaves less TopMetal1 round its
# cuts than TV1.d asks, so the pad is wider.
both_hline metal6 $rf_y [expr {-$half_width}] -51.0 1.0
both_hline metal5 $rf_y [expr {-$half_width}] [expr {$track(VSS) + 0.5}] 2.0
both_cut metal6 -51.0 $rf_y 2.6 2.6
both_cut via5 -51.0 $rf_y 1.8 1.8
both_hline metal5 $rf_y -51.9 -48.0 0.5
both_cut via4 -48.45 $rf_y 0.6 3.0
pin rfp metal6 [expr {-$half_width}] [expr {$rf_y - 1.0}] [expr {1.0 - $half_width}] [expr {$rf_y + 1.0}]
pin rfn metal6 [expr {$half_width - 1.0}] [expr {$rf_y - 1.0}] $half_width [expr {$rf_y + 1.0}]

# OUTPUTS
# From the core's output trunks out to the corridor, where IFP and IFN run down to the bottom
# edge and up to cmfb_amp
set out_y [core 60.5]
both_cut via3 -69.2 $out_y
both_hline metal4 $out_y -69.4 [expr {$track(OUT) - 0.3}]
both_cut via4 $track(OUT) $out_y 0.6 0.6
pin ifp metal5 [expr {$track(OUT) - 0.5}] 0 [expr {$track(OUT) + 0.5}] 1.0
pin ifn metal5 [expr {-$track(OUT) - 0.5}] 0 [expr {-$track(OUT) + 0.5}] 1.0

# GAIN PINS
# Each switch gate line rises at a mirrored pair of points and leaves on Metal4 for the right
# edge. The lines start past the left output, so both outputs and both LO buses cross them.
set att_y {41.42 27.74 14.06}
set att_x {10 6 4}
foreach number {1 2 3} y $att_y x $att_x {
    set line [expr {$core_y - 1.2 - 1.8 * $number}]
    both_riser $x [core $y] 2
    both_vline metal5 $x [expr {$line - 0.3}] [expr {[core $y] + 0.3}] 0.3
    both_cut via4 $x $line 0.6 0.6
    hline metal4 $line [expr {$track(OUT) - 1.0}] $half_width
    pin att${number}_n metal4 [expr {$half_width - 1.0}] [expr {$line - 0.3}] $half_width [expr {$line + 0.3}]
}

# SUPPLIES
# VSS reaches lo_input under it, the core's bottom line and rf_input from above; VDD the core's
# load risers from the channel above the core.
both_vline metal5 $track(VSS) 1.0 $macro_top
both_vline metal5 $track(VDD) [expr {$core_top + 4.5}] $macro_top
set vss_line 1.5
hline metal4 $vss_line $track(VSS) [expr {-$track(VSS)}]
both_cut via4 $track(VSS) $vss_line 0.6 0.6
cut via3 -3.5 $vss_line
vline metal3 -3.5 $vss_line [expr {$lo_y - $lo_half + 0.5}] 0.2
both_hline metal4 [core 0.3] $track(VSS) -68.6
both_cut via4 $track(VSS) [core 0.3] 0.6 0.6
set vdd_line [expr {$core_top + 5.0}]
hline metal4 $vdd_line $track(VDD) [expr {-$track(VDD)}]
both_cut via4 $track(VDD) $vdd_line 0.6 0.6
both_cut via4 -54 $vdd_line 0.6 0.6
both_vline metal5 -54 [core 120.7] $vdd_line 0.3
both_riser -54 [core 121] 3
set rf_vss [expr {$rf_top + 3.5}]
hline metal4 $rf_vss $track(VSS) [expr {1.0 - $track(OUT)}]
cut via4 $track(VSS) $rf_vss 0.6 0.6
cut via3 -3.5 $rf_vss
vline metal3 -3.5 [expr {$rf_top - 0.5}] $rf_vss 0.2

# BIAS LINES
# Each line leaves the corridor on Metal4 and runs on across the axis past OUTN, so that both
# outputs cross it. VWELL gets a piece beyond the core's own line for the same reason.
set vbq_line 3.5
hline metal4 $vbq_line $track(VBQ) [expr {1.0 - $track(OUT)}]
cut via3 0 $vbq_line
vline metal3 0 $vbq_line [expr {$lo_y - $lo_half + 0.5}] 0.2
hline metal4 [core 1.5] $track(VWELL) -51.0
hline metal4 [core 1.5] 51.0 [expr {1.0 - $track(OUT)}]
array set bias_line [list VBQ [expr {$vbq_line - 0.3}] VWELL [core 1.2]]

set vbl_line [expr {$core_top + 1.0}]
hline metal4 $vbl_line $track(VBL) [expr {1.0 - $track(OUT)}]
both_vline metal4 -35 [expr {$core_top - 0.3}] $vbl_line 0.3
set vbp_line [expr {$core_top + 3.0}]
hline metal4 $vbp_line $track(VBP) [expr {1.0 - $track(OUT)}]
both_cut via4 -30 $vbp_line 0.6 0.6
both_vline metal5 -30 [core 114.46] $vbp_line 0.3
both_riser -30 [core 114.76] 2

set vbn_line [expr {$rf_top + 1.5}]
array set bias_line [list VBL [expr {$vbl_line - 0.3}] VBP [expr {$vbp_line - 0.3}] VBN [expr {$vbn_line - 0.3}]]
hline metal4 $vbn_line $track(VBN) [expr {1.0 - $track(OUT)}]
cut via3 0 $vbn_line
vline metal3 0 [expr {$rf_top - 0.5}] $vbn_line 0.2

# VCMFB drops from cmfb_amp past rf_input onto the load's control line
riser 0 [core 127.6] 3
set vcmfb_pad [expr {$cmfb_bottom + 0.5}]
riser 0 $vcmfb_pad 3
vline metal5 0 [core 127.3] [expr {$vcmfb_pad + 0.3}] 0.3

# CMFB SENSE
# OUTP and OUTN rise in the corridor and turn in onto cmfb_amp's side pads
set sense_y [expr {$cmfb_y - 6.0}]
both_vline metal5 $track(OUT) 0 [expr {$sense_y + 0.3}]
both_cut via4 $track(OUT) $sense_y 0.6 0.6
both_hline metal4 $sense_y [expr {$track(OUT) - 0.3}] -66.4

# BIAS CHANNEL
# bias_gen's bottom pads drop on Metal3 to one Metal4 line each. Lines to the corridor are
# stacked with the outermost track on top, so no two of them cross; the sense ports join their
# partners on the same line.
array set bias_pad {vbq -54.5 vbq_sense -52.5 vwell -50.5 vcmref -10 vbcm -7 vbn -4 vbn_sense -2.5 vbp 1 vbl 4}
array set cmfb_pad {vcmref -25.3 vbcm -26.9 vss 25.3 vdd 0}
set pad_y [expr {$bias_bottom + 0.5}]
set cmfb_pad_y [expr {$cmfb_top - 0.5}]
set line_y [expr {$bias_bottom - 1.0}]
proc drop {x from to} {
    cut via3 $x $to
    vline metal3 $x $to $from 0.2
}
foreach {net pads corridor} {VBQ {vbq vbq_sense} VBQ VWELL vwell VWELL VBL vbl VBL VBP vbp VBP VBN {vbn vbn_sense} VBN} {
    set xs {}
    foreach pad $pads {
        drop $bias_pad($pad) $pad_y $line_y
        lappend xs $bias_pad($pad)
    }
    hline metal4 $line_y $track($corridor) [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
    vline metal4 $track($corridor) $bias_line($corridor) [expr {$line_y + 0.3}] 0.3
    set line_y [expr {$line_y - 1.4}]
}
foreach net {vcmref vbcm} {
    drop $bias_pad($net) $pad_y $line_y
    drop $cmfb_pad($net) $cmfb_pad_y $line_y
    hline metal4 $line_y [expr {min($bias_pad($net), $cmfb_pad($net)) - 0.3}] \
        [expr {max($bias_pad($net), $cmfb_pad($net)) + 0.3}]
    set line_y [expr {$line_y - 1.4}]
}

# supplies of bias_gen and cmfb_amp from the rails
foreach {net pad cmfb} {VDD 58.5 vdd VSS 56.5 vss} {
    hline metal4 $line_y $track($net) [expr {-$track($net)}]
    both_cut via4 $track($net) $line_y 0.6 0.6
    drop -$pad $pad_y $line_y
    drop $pad $pad_y $line_y
    drop $cmfb_pad($cmfb) $cmfb_pad_y $line_y
    set line_y [expr {$line_y - 1.4}]
}

# IBIAS joins its sense port at the top edge
rect metal3 [ax -0.5] [expr {$bias_top - 0.5}] [ax 2.0] $macro_top
pin ibias metal3 -0.5 [expr {$macro_top - 1.0}] 2.0 $macro_top
pin vss metal5 [expr {$track(VSS) - 0.5}] [expr {$macro_top - 1.0}] [expr {$track(VSS) + 0.5}] $macro_top
pin vdd metal5 [expr {-$track(VDD) - 0.5}] [expr {$macro_top - 1.0}] [expr {-$track(VDD) + 0.5}] $macro_top

save viomix_top
gds write viomix_top.gds
lef write viomix_top -hide

quit -noprompt
