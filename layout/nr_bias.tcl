# DEVICE SIZES (um), from build/xschem/nr_bias.spice
# The reference source and cascode are drawn as a column's DAC unit in nr_colcore.tcl.
set src_w 6
set src_l 2
set cas_w 8
set cas_l 0.5

# Each row of a ladder: name, type, W, L, gate, bottom contact, top contact. A gate
# named "top" or "bottom" is tied to that contact, as in a diode.
set nmos_ladder {
    M28 nfet 1    2    top VSS VBND
    M27 nfet 1    2    top VSS VBND
    M26 nfet 1    2    top VSS VBND
    M15 nfet 1    2    top VSS VBND
    M10 nfet 1    2    mirror_gate VSS VCL
    M8  nfet 2    2    mirror_gate VSS VBC
    M7  nfet 1    2    top VSS mirror_gate
    M6  nfet 1    2    top VSS mirror_gate
    M3  nfet 1    1    EN VBP IBIAS
    M20 nfet 0.42 0.15 ENB VSS VBND
    M19 nfet 0.42 0.15 ENB VSS mirror_gate
    M22 nfet 0.42 0.5  ENB VSS timer
    M29 nfet 0.42 1    boost VSS VCL
    M24 nfet 0.42 1    boost VSS VBC
    M23 nfet 0.42 4    boost VSS VBP
}
set pmos_ladder {
    M21 pfet 0.42 8    ENB timer VDD
    M4  pfet 1    1    ENB IBIAS VBP
    M16 pfet 0.42 1    EN VBP VDD
    M17 pfet 0.42 0.15 EN VBC VDD
    M18 pfet 0.42 0.15 EN VCL VDD
    M9  pfet 0.84 2    bottom VBC VDD
    M11 pfet 0.42 2.5  bottom VCL VDD
}

# The unit line, bottom to top. Each row gives the source drain, the cascode drain and
# the gates of source and cascode, and D marks a dummy. The reference sits between the
# two VBND sources, and the mirror_gate source stands over a dummy cascode.
set unit_rows {
    D      D    D    D
    mirror_gate D VBP D
    bnd_mid VBND VBP VBC
    ref_mid VBP  VBP VBC
    bnd_mid VBND VBP VBC
    D      D    D    D
}

# MIM plates: top plate net, plate W and L, plates side by side
set mim_bands {
    timer 20 20   1
    VCL   30 29.4 2
    VBC   30 29.4 2
}

# FLOORPLAN (um)
set x_c 7.6          ;# device centres
set unit_pitch 4.5   ;# as a column's DAC units
set gap 0.32         ;# diffusion gap between ladder rows
set x_tap 12.2       ;# taps on the supply stubs
set x_mim 19.8
set mim_pitch 33.06  ;# plate to plate, as the generator's own arrays
set strip_w 19.0

# Vertical wires on metal2. Each left track serves gates; each right track, drains and
# sources. Two nets share a left track where their spans do not meet.
set left_track {ENB 0.5 EN 1.1 VBP 1.7 boost 1.7 VBC 2.3 mirror_gate 2.3}
set right_track {bnd_mid 13.0 VBND 13.6 VBP 14.2 IBIAS 14.8 mirror_gate 15.4
    VDD 16.0 VCL 16.6 VBC 17.2 timer 17.8 VSS 18.4}
set wire 0.3

# HELPERS
file delete -force nr_bias.mag nr_bias.gds
units internal
snap internal
addpath $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag
load nr_bias

source [file join [file dirname [info script]] lib draw.tcl]

proc via3 {x y} {
    box values [i [expr {$x - 0.2}]] [i [expr {$y - 0.2}]] [i [expr {$x + 0.2}]] [i [expr {$y + 0.2}]]
    sky130::via3_draw
}

# Tap pads 0.29 um square
set tap_pad 0.145

# The bias draws its pins and devices in its own way, so these replace the shared ones
set ports {IBIAS EN ENB VBP VBC VCL VBND VDD VSS}
proc pin {name layer x1 y1 x2 y2} {
    global ports
    box values [i $x1] [i $y1] [i $x2] [i $y2]
    label $name c $layer
    port make [expr {[lsearch -exact $ports $name] + 1}]
}

# One generated cell for each device size, as in nr_colcore.tcl: turned by 270
# degrees, gate along x, contacts below and above it, gate contact on the left.
proc device {type w l} {
    global devcells
    set key "$type $w $l"
    if {[info exists devcells($key)]} {return $devcells($key)}
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 devtmp w $w l $l nf 1 m 1 \
        guard 0 topc 1 botc 0
    select cell devtmp
    set devcells($key) [cellname list self]
    delete
    select clear
    return $devcells($key)
}

proc place {type w l x y} {
    set cell [device $type $w $l]
    if {$type eq "pfet"} {set shift 0.18} else {set shift 0.155}
    box values 0 0 0 0
    getcell $cell 270 child 0 0 parent [i [expr {$x - $shift}]] [i $y]
    select clear
}

# Track spans, drawn at the end from the lowest to the highest point met
proc touch {side net y} {
    global span
    set key "$side $net"
    if {![info exists span($key)]} {
        set span($key) [list $y $y]
    } else {
        lassign $span($key) lo hi
        set span($key) [list [expr {min($lo, $y)}] [expr {max($hi, $y)}]]
    }
}
proc track {side net} {
    global left_track right_track
    if {$side eq "left"} {set table $left_track} else {set table $right_track}
    return [dict get $table $net]
}

# Metal1 from x to a track, with its via
proc stub {side net x y} {
    set t [track $side $net]
    if {$side eq "left"} {
        rect m1 [expr {$t - 0.18}] [expr {$y - 0.13}] $x [expr {$y + 0.13}]
    } else {
        rect m1 $x [expr {$y - 0.13}] [expr {$t + 0.18}] [expr {$y + 0.13}]
    }
    via1 $t $y
    touch $side $net $y
}

# Metal3 between a left and a right track of one net
proc jumper {net y} {
    set x1 [track left $net]
    set x2 [track right $net]
    via2 $x1 $y
    via2 $x2 $y
    rect m3 [expr {$x1 - 0.15}] [expr {$y - 0.15}] [expr {$x2 + 0.15}] [expr {$y + 0.15}]
    touch left $net $y
    touch right $net $y
}

# A supply stub gets a tap unless one lies within 1 um below it
proc supply_tap {kind y} {
    global x_tap last_tap
    if {[info exists last_tap] && $y - $last_tap < 1.0} {return}
    tap $kind $x_tap $y
    set last_tap $y
}

# Gate pad tied to a contact: up or down beside the diffusion, then across to it
proc tie {type w l x y dir} {
    set pad [expr {$x - [padx $type $w]}]
    set yc [expr {$y + $dir * [strip $l]}]
    rect m1 [expr {$pad - 0.115}] [expr {min($y, $yc) - 0.115}] [expr {$pad + 0.115}] [expr {max($y, $yc) + 0.115}]
    rect m1 [expr {$pad - 0.115}] [expr {$yc - 0.115}] [expr {$x - $w / 2.0 + 0.1}] [expr {$yc + 0.115}]
}

# One ladder row centred at y: gate to the left, contacts to the right
proc ladder_device {type w l y gate bottom top} {
    global x_c
    place $type $w $l $x_c $y
    set s [strip $l]
    if {$gate eq "top"} {
        tie $type $w $l $x_c $y 1
    } elseif {$gate eq "bottom"} {
        tie $type $w $l $x_c $y -1
    } else {
        stub left $gate [expr {$x_c - [padx $type $w] + 0.115}] $y
    }
    if {$type eq "pfet"} {set supply VDD; set kind n} else {set supply VSS; set kind p}
    foreach {net yc} [list $bottom [expr {$y - $s}] $top [expr {$y + $s}]] {
        stub right $net $x_c $yc
        if {$net eq $supply} {supply_tap $kind $yc}
    }
}

# Rows from a diffusion edge upwards; returns the top diffusion edge
proc ladder {rows y_from} {
    global gap devices
    set y $y_from
    foreach {name type w l gate bottom top} $rows {
        set yc [expr {$y + [halfdiff $l]}]
        ladder_device $type $w $l $yc $gate $bottom $top
        set devices($name) $yc
        set y [expr {$yc + [halfdiff $l] + $gap}]
    }
    return [expr {$y - $gap}]
}

# GROUND RAIL AND SUBSTRATE TAPS
rect m1 0 0 $strip_w 0.6
foreach x {1.0 3.0 5.0 7.0 9.0 11.0 13.0 15.0 17.0} {
    tap p $x 0.3
}
via1 [track right VSS] 0.3
touch right VSS 0.3
pin VSS m1 0 0 0.6 0.6

# NMOS LADDER
set last_tap 0.3
set nmos_top [ladder $nmos_ladder 1.2]

# NOR2 AND ITS PINS
# The kit's cell is flipped left to right, so A faces the gate tracks and B and Y the
# drain tracks. Its rails run out to VSS and VDD.
set y_nor [expr {$nmos_top + 0.9}]
set x_nor [expr {$x_c - 0.69}]
box values 0 0 0 0
getcell sky130_fd_sc_hd__nor2_1 h child 0 0 parent [i [expr {$x_nor + 1.38}]] [i $y_nor]
select clear
# writeall force would otherwise write the cell back into the kit, which CI runs as root
cellname writeable sky130_fd_sc_hd__nor2_1 false
proc cellpin {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
}
set x_a [expr {$x_nor + 0.26}]
set x_b [expr {$x_nor + 1.12}]
cellpin $x_a [expr {$y_nor + 1.2}]
cellpin $x_b [expr {$y_nor + 1.2}]
cellpin $x_b [expr {$y_nor + 2.0}]
stub left ENB [expr {$x_a + 0.1}] [expr {$y_nor + 1.2}]
stub right timer [expr {$x_b - 0.1}] [expr {$y_nor + 1.2}]
stub left boost [expr {$x_b + 0.1}] [expr {$y_nor + 2.0}]
set last_tap -10
stub right VSS [expr {$x_nor + 1.2}] $y_nor
supply_tap p $y_nor
stub right VDD [expr {$x_nor + 1.2}] [expr {$y_nor + 2.72}]
set last_tap -10
supply_tap n [expr {$y_nor + 2.72}]

# PMOS LADDER
set pmos_top [ladder $pmos_ladder [expr {$y_nor + 3.6}]]

# UNIT LINE
# Source over cascode on two diffusions, as in a column's unit
set off_c 1.0
set off_s [expr {$off_c + [halfdiff $cas_l] + 0.28 + [halfdiff $src_l]}]
set y_units [expr {$pmos_top + $gap + 0.3 - ($off_c - [halfdiff $cas_l])}]
set pad_s [expr {$x_c - [padx pfet $src_w]}]
set pad_c [expr {$x_c - [padx pfet $cas_w]}]
set row 0
foreach {mid drain src_gate cas_gate} $unit_rows {
    set y0 [expr {$y_units + $row * $unit_pitch}]
    set yc [expr {$y0 + $off_c}]
    set ys [expr {$y0 + $off_s}]
    set c_top [expr {$yc + [strip $cas_l]}]
    set s_bottom [expr {$ys - [strip $src_l]}]
    set y_mid [expr {($c_top + $s_bottom) / 2.0}]
    place pfet $src_w $src_l $x_c $ys
    place pfet $cas_w $cas_l $x_c $yc
    set unit_y($row) $y_mid

    # Source to the supply, with a well tap
    stub right VDD $x_c [expr {$ys + [strip $src_l]}]
    set last_tap -10
    supply_tap n [expr {$ys + [strip $src_l]}]

    # Source gate
    if {$src_gate eq "D"} {
        tie pfet $src_w $src_l $x_c $ys 1
    } else {
        stub left $src_gate [expr {$pad_s + 0.115}] $ys
    }

    if {$cas_gate eq "D"} {
        # Dummy cascode: gate to its upper contact, both contacts to VDD
        tie pfet $cas_w $cas_l $x_c $yc 1
        stub right VDD $x_c [expr {$yc - [strip $cas_l]}]
        stub right VDD $x_c $c_top
    } else {
        stub left $cas_gate [expr {$pad_c + 0.115}] $yc
        stub right $drain $x_c [expr {$yc - [strip $cas_l]}]
    }

    if {$mid eq "D" || $cas_gate ne "D"} {
        # Source drain joined to the cascode source
        rect m1 [expr {$x_c - $src_w / 2.0}] [expr {$c_top - 0.115}] [expr {$x_c + $src_w / 2.0}] [expr {$s_bottom + 0.115}]
        if {$mid eq "bnd_mid"} {
            stub right bnd_mid $x_c $c_top
        }
    } else {
        # Mirror source alone above a dummy cascode
        stub right $mid $x_c $s_bottom
    }
    incr row
}
set units_top [expr {$y_units + $row * $unit_pitch}]

# Gates of the unit line to their drain tracks
jumper VBP $unit_y(3)
jumper VBC $unit_y(5)
jumper mirror_gate $devices(M8)

# SUPPLY RAIL AND WELL TAPS
set height [expr {$units_top + 1.0}]
rect m1 0 [expr {$height - 0.7}] $strip_w $height
foreach x {4.0 6.0 8.0 10.0 12.0} {
    tap n $x [expr {$height - 0.4}]
}
via1 [track right VDD] [expr {$height - 0.4}]
touch right VDD [expr {$height - 0.4}]
pin VDD m1 0 [expr {$height - 0.7}] 0.6 $height
rect nwell [expr {$x_c - 4.6}] [expr {$y_nor + 1.305}] 12.7 $height

# MIM CAPACITORS
# Bottom plates (metal3) to VSS on one sheet, top plates (metal4) joined by a bar above
# the plates and brought to their track through a via stack
set y_band 1.0
foreach {net w l count} $mim_bands {
    for {set k 0} {$k < $count} {incr k} {
        set x [expr {$x_mim + $k * $mim_pitch}]
        box values [i $x] [i $y_band] [i $x] [i $y_band]
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 mim_${net}_$k w $w l $l nx 1 ny 1
        select clear
        set mid_x [expr {$x + 0.2 + $w / 2.0}]
        rect m4 [expr {$mid_x - 1.0}] [expr {$y_band + $l}] [expr {$mid_x + 1.0}] [expr {$y_band + $l + 1.3}]
        if {$k > 0} {
            rect m3 [expr {$x - $mim_pitch + $w + 1.86}] $y_band $x [expr {$y_band + $l + 0.4}]
        }
    }
    set t [track right $net]
    set y_bar [expr {$y_band + $l + 1.0}]
    rect m4 [expr {$t - 0.2}] [expr {$y_bar - 0.3}] [expr {$mid_x + 1.0}] [expr {$y_bar + 0.3}]
    via2 $t $y_bar
    via3 $t $y_bar
    rect m3 [expr {$t - 0.25}] [expr {$y_bar - 0.25}] [expr {$t + 0.25}] [expr {$y_bar + 0.25}]
    touch right $net $y_bar

    # Bottom plates to VSS
    set s [track right VSS]
    set y_vss [expr {$y_band + $l / 2.0}]
    via2 $s $y_vss
    rect m3 [expr {$s - 0.15}] [expr {$y_vss - 0.5}] [expr {$x_mim + 0.1}] [expr {$y_vss + 0.5}]
    touch right VSS $y_vss
    set y_band [expr {$y_bar + 0.3 + 0.8}]
}
set width [expr {$x_mim + $mim_pitch + 31.86}]

# PORTS ON THE EDGES
foreach net {EN ENB} {
    touch left $net 0
    set x [track left $net]
    pin $net m2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.4
}
touch right IBIAS 0
set x [track right IBIAS]
pin IBIAS m2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.4
foreach net {VBP VBC VCL VBND} {
    touch right $net $height
    set x [track right $net]
    pin $net m2 [expr {$x - 0.15}] [expr {$height - 0.4}] [expr {$x + 0.15}] $height
}

# TRACKS
foreach key [array names span] {
    lassign $key side net
    lassign $span($key) lo hi
    set x [track $side $net]
    rect m2 [expr {$x - $wire / 2.0}] [expr {max(0, $lo - 0.2)}] [expr {$x + $wire / 2.0}] [expr {min($height, $hi + 0.2)}]
}

# WRITE
select top cell
puts "nr_bias: [format %.2f $width] x [format %.2f $height] um"
writeall force
gds write nr_bias.gds
quit -noprompt
