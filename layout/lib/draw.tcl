# DRAWING HELPERS

proc i {v} { return [expr {int(round($v * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    box values [i $x1] [i $y1] [i $x2] [i $y2]
    paint $layer
}

proc via1 {x y} {
    box values [i [expr {$x - 0.13}]] [i [expr {$y - 0.13}]] [i [expr {$x + 0.13}]] [i [expr {$y + 0.13}]]
    sky130::via1_draw
}

proc via2 {x y} {
    box values [i [expr {$x - 0.14}]] [i [expr {$y - 0.14}]] [i [expr {$x + 0.14}]] [i [expr {$y + 0.14}]]
    sky130::via2_draw
}

proc via12 {x y} {
    via1 $x $y
    via2 $x $y
}

# Tap: diffusion, contact, local interconnect and a metal1 pad
proc tap {kind x y} {
    global tap_pad
    if {![info exists tap_pad]} {set tap_pad 0.175}
    if {$kind eq "n"} {set diff nsd; set cont nsc} else {set diff psd; set cont psc}
    rect $diff [expr {$x - 0.205}] [expr {$y - 0.205}] [expr {$x + 0.205}] [expr {$y + 0.205}]
    rect $cont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect li [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - $tap_pad}] [expr {$y - $tap_pad}] [expr {$x + $tap_pad}] [expr {$y + $tap_pad}]
}

proc pin {name layer x1 y1 x2 y2 index} {
    box values [i $x1] [i $y1] [i $x2] [i $y2]
    label $name c $layer
    port make $index
}

# One generated cell for each device size and gate contact side. Every device is
# placed turned by 270 degrees, so the gate runs along x, the first contact column
# lies below the gate, the second above it, and the top gate contact is on the left.
proc device {type w l side} {
    global devcells
    set key "$type $w $l $side"
    if {[info exists devcells($key)]} {return $devcells($key)}
    if {$side eq "left"} {set topc 1; set botc 0} else {set topc 0; set botc 1}
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 devtmp w $w l $l nf 1 m 1 \
        guard 0 topc $topc botc $botc
    select cell devtmp
    set devcells($key) [cellname list self]
    delete
    select clear
    return $devcells($key)
}

# A cell with one gate contact is centred on its bounding box, so its gate sits off
# the cell origin, away from the contact. place puts the gate centre at x y.
proc place {type w l side x y} {
    set cell [device $type $w $l $side]
    if {$type eq "pfet"} {set shift 0.18} else {set shift 0.155}
    if {$side eq "left"} {set x [expr {$x - $shift}]} else {set x [expr {$x + $shift}]}
    box values 0 0 0 0
    getcell $cell 270 child 0 0 parent [i $x] [i $y]
    select clear
}

# Offsets of a turned device from its centre
proc strip {l} { return [expr {$l / 2.0 + 0.145}] }
proc halfdiff {l} { return [expr {$l / 2.0 + 0.29}] }
proc padx {type w} {
    if {$type eq "pfet"} {set g 0.32} else {set g 0.275}
    return [expr {$w / 2.0 + $g}]
}
proc padhalf {l} {
    set c [expr {$l - 0.16}]
    if {$c < 0.17} {set c 0.17}
    return [expr {($c + 0.12) / 2.0}]
}

proc portindex {name} {
    global ports
    return [expr {[lsearch -exact $ports $name] + 1}]
}
proc trunk {x y1 y2} {
    global wire
    rect m2 [expr {$x - $wire / 2.0}] $y1 [expr {$x + $wire / 2.0}] $y2
}
