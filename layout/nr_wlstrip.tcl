# nr_wlstrip: the sixteen wordline drivers (xschem/nr_wldrv.sch), drawn as one strip that
# abuts the left edge of nr_colcore. Each driver stands in one 2 um row, centred on its
# wordline, and its output leaves on metal3 at the y of the core's wordline track.

# DEVICE SIZES (um), from build/xschem/nr_wldrv.spice
set nand_pw 0.84   ;# M1 (SEL) and M2 (WLEN), PMOS in parallel
set nand_nw 1      ;# M3 (SEL) and M4 (WLEN), NMOS in series
set inv_pw 1.5     ;# M5, output PMOS
set inv_nw 0.75    ;# M6, output NMOS
set len 0.15

# FLOORPLAN (um)
# The wordline tracks are the core's (layout/nr_colcore.tcl)
set sel_y0 6.6
set sel_pitch 2.0
# The strip is as tall as the core, so its VDD rail meets the core's. The core's script is
# drawn first (the Makefile draws the scripts in name order) and prints its size.
set core_log ../nr_colcore/magic.log
if {![file exists $core_log]} {
    puts "nr_wlstrip: no $core_log, draw nr_colcore first"
    quit -noprompt
}
set height ""
set fh [open $core_log]
foreach line [split [read $fh] "\n"] {
    if {[regexp {^nr_colcore: [0-9.]+ x ([0-9.]+) um} $line -> h]} {set height $h}
}
close $fh
if {$height eq ""} {
    puts "nr_wlstrip: no size of nr_colcore in $core_log"
    quit -noprompt
}

# Device centres along x, from the left edge. From left to right: M3 and M4 in series (the
# node between them on their lower contacts), the WLEN trunk between the gate contacts of M4
# and M2, then in the well M2 and M1 side by side (VDD below, WLB above) and M5, and last M6.
# Neighbouring devices without a gate contact between them are 0.5 um apart in diffusion,
# which keeps their gate ends 0.24 um apart.
set x_m3 1.7
set x_m4 [expr {$x_m3 + $nand_nw + 0.5}]
set x_m2 [expr {$x_m4 + 2.1}]
set x_m1 [expr {$x_m2 + $nand_pw + 0.5}]
set x_m5 [expr {$x_m1 + 2.45}]
set x_m6 [expr {$x_m5 + 1.8}]
set width [expr {$x_m6 + 1.2}]

# Vertical wires on metal2
set x_vss1 $x_m4                                   ;# over M4, its upper contact is VSS
set x_vss2 $x_m6                                   ;# over M6, its lower contact is VSS
set x_vdd1 [expr {($x_m2 + $x_m1) / 2.0}]          ;# between M2 and M1, on their lower contacts
set x_vdd2 [expr {$x_m5 - 0.35}]                   ;# over M5's lower contact
set wire 0.3

# Wires on metal1 in each row, from the row's centre
set y_wlb 0.65      ;# WLB, above the devices
set y_tap 1.1       ;# well and substrate taps between rows

# HELPERS
# Start from an empty cell, since load would read an earlier drawing from disk
file delete -force nr_wlstrip.mag nr_wlstrip.gds
units internal
snap internal
load nr_wlstrip

source [file join [file dirname [info script]] lib draw.tcl]

set ports {SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
    WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS}

# A contact strip of a turned device, dy below (-1) or above (+1) its gate, from x1 to x2
proc sd {x1 x2 y dy} {
    global len
    set c [expr {$y + $dy * [strip $len]}]
    rect m1 $x1 [expr {$c - 0.115}] $x2 [expr {$c + 0.115}]
}

# GROUND RAIL AND SUBSTRATE TAPS
rect m1 0 0 $width 0.6
rect m2 0 0 $width 0.6
for {set x 0.5} {$x < $width} {set x [expr {$x + 1.0}]} {
    via1 $x 0.3
}
for {set x 1.0} {$x < $width - 0.5} {set x [expr {$x + 2.0}]} {
    tap p $x 0.3
}
pin VSS m2 0 0 0.6 0.6 [portindex VSS]

# DRIVERS
set last_y [expr {$sel_y0 + 15 * $sel_pitch}]
for {set r 0} {$r < 16} {incr r} {
    set y [expr {$sel_y0 + $r * $sel_pitch}]
    place nfet $nand_nw $len left $x_m3 $y
    place nfet $nand_nw $len right $x_m4 $y
    place pfet $nand_pw $len left $x_m2 $y
    place pfet $nand_pw $len right $x_m1 $y
    place pfet $inv_pw $len left $x_m5 $y
    place nfet $inv_nw $len right $x_m6 $y

    # Contact strips. M3 and M4 share the series node below their gates; M2 and M1 share
    # VDD below and WLB above; M5 and M6 share WL above.
    sd [expr {$x_m3 - $nand_nw / 2.0}] [expr {$x_m4 + $nand_nw / 2.0}] $y -1
    sd [expr {$x_m2 - $nand_pw / 2.0}] [expr {$x_m1 + $nand_pw / 2.0}] $y -1
    sd [expr {$x_m2 - $nand_pw / 2.0}] [expr {$x_m1 + $nand_pw / 2.0}] $y 1
    sd [expr {$x_m5 - $inv_pw / 2.0}] [expr {$x_m6 + $inv_nw / 2.0}] $y 1

    # SELk comes in on metal3 at the left edge, on the wordline's y, and drops to the gates
    # of M3 and M1. The via to M3 stands off its gate contact, away from its diffusion.
    set pad3 [expr {$x_m3 - [padx nfet $nand_nw]}]
    set pad1 [expr {$x_m1 + [padx pfet $nand_pw]}]
    rect m1 [expr {$pad3 - 0.38}] [expr {$y - 0.13}] [expr {$pad3 + 0.115}] [expr {$y + 0.13}]
    via12 [expr {$pad3 - 0.2}] $y
    via12 $pad1 $y
    rect m3 0 [expr {$y - 0.2}] [expr {$pad1 + 0.17}] [expr {$y + 0.2}]
    pin SEL$r m3 0 [expr {$y - 0.2}] 0.4 [expr {$y + 0.2}] [portindex SEL$r]

    # WLEN to the gates of M4 and M2
    set pad4 [expr {$x_m4 + [padx nfet $nand_nw]}]
    set pad2 [expr {$x_m2 - [padx pfet $nand_pw]}]
    rect m1 [expr {$pad4 - 0.115}] [expr {$y - 0.13}] [expr {$pad2 + 0.115}] [expr {$y + 0.13}]
    set x_wlen [expr {($pad4 + $pad2) / 2.0}]
    via1 $x_wlen $y

    # WLB from the drains of M3, M2 and M1 over the devices to the gates of M5 and M6
    set pad5 [expr {$x_m5 - [padx pfet $inv_pw]}]
    set pad6 [expr {$x_m6 + [padx nfet $inv_nw]}]
    set top [expr {$y + [strip $len]}]
    rect m1 [expr {$x_m3 - 0.115}] $top [expr {$x_m3 + 0.115}] [expr {$y + $y_wlb + 0.1}]
    rect m1 [expr {$x_m2 - 0.115}] $top [expr {$x_m2 + 0.115}] [expr {$y + $y_wlb + 0.1}]
    rect m1 [expr {$x_m3 - 0.115}] [expr {$y + $y_wlb - 0.1}] [expr {$pad6 + 0.115}] [expr {$y + $y_wlb + 0.1}]
    rect m1 [expr {$pad5 - 0.115}] $y [expr {$pad5 + 0.115}] [expr {$y + $y_wlb + 0.1}]
    rect m1 [expr {$pad6 - 0.115}] $y [expr {$pad6 + 0.115}] [expr {$y + $y_wlb + 0.1}]

    # Supplies: VSS on M4's upper and M6's lower contact, VDD on the lower contacts of M2,
    # M1 and M5
    set bot [expr {$y - [strip $len]}]
    via1 $x_vss1 $top
    via1 $x_vss2 $bot
    via1 $x_vdd1 $bot
    via1 $x_vdd2 $bot

    # WLk leaves between M5 and M6 on metal3, on the wordline's y, to the right edge
    set x_wl [expr {($x_m5 + $inv_pw / 2.0 + $x_m6 - $inv_nw / 2.0) / 2.0}]
    via1 $x_wl [expr {$top - 0.02}]
    via2 $x_wl $y
    rect m2 [expr {$x_wl - 0.14}] [expr {$y - 0.14}] [expr {$x_wl + 0.14}] [expr {$top + 0.11}]
    rect m3 [expr {$x_wl - 0.17}] [expr {$y - 0.2}] $width [expr {$y + 0.2}]
    pin WL$r m3 [expr {$width - 0.4}] [expr {$y - 0.2}] $width [expr {$y + 0.2}] [portindex WL$r]

    # Taps between this row and the next
    set yt [expr {$y + $y_tap}]
    foreach {kind x} [list p $x_vss1 n $x_vdd1 p $x_vss2] {
        tap $kind $x $yt
        via1 $x $yt
    }
}

# WELL
# From 0.34 um right of M4's diffusion to 0.31 um beyond M5's, as the kit's cell draws it
rect nwell [expr {$x_m4 + $nand_nw / 2.0 + 0.34}] [expr {$sel_y0 - 1.0}] \
    [expr {$x_m5 + $inv_pw / 2.0 + 0.31}] [expr {$last_y + $y_tap + 0.6}]

# ENABLE
# WLEN comes in on metal3 at the left edge, below the first row
set y_wlen [expr {$sel_y0 - $sel_pitch}]
set x_wlen [expr {($x_m4 + [padx nfet $nand_nw] + $x_m2 - [padx pfet $nand_pw]) / 2.0}]
via2 $x_wlen $y_wlen
rect m3 0 [expr {$y_wlen - 0.2}] [expr {$x_wlen + 0.17}] [expr {$y_wlen + 0.2}]
pin WLEN m3 0 [expr {$y_wlen - 0.2}] 0.4 [expr {$y_wlen + 0.2}] [portindex WLEN]
trunk $x_wlen [expr {$y_wlen - 0.2}] [expr {$last_y + 0.2}]

# SUPPLY RAIL
rect m2 0 [expr {$height - 0.6}] $width $height
pin VDD m2 0 [expr {$height - 0.6}] 0.6 $height [portindex VDD]

# VERTICAL WIRES
set top_row [expr {$last_y + $y_tap + 0.2}]
trunk $x_vss1 0 $top_row
trunk $x_vss2 0 $top_row
trunk $x_vdd1 [expr {$sel_y0 - 0.4}] $height
trunk $x_vdd2 [expr {$sel_y0 - 0.4}] $height

# WRITE
select top cell
puts "nr_wlstrip: [format %.2f $width] x [format %.2f $height] um"
writeall force
gds write nr_wlstrip.gds
quit -noprompt
