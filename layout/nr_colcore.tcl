# DEVICE SIZES (um), from build/xschem/nr_dac.spice, nr_colsel.spice and nr_sense.spice
# The unit rows are laid out from these values, so a small change in a DAC size needs
# no other edit. The select, code switch and sense areas have fixed positions.
set src_w 6       ;# unit source, 2 uA at the VBP of nr_bias
set src_l 2       ;# long, for matching between the units
set cas_w 8       ;# cascode on VBC
set cas_l 0.5
set sw_w 3        ;# bitline switch on RPB, widened for its drop at the sf corner
set sw_l 0.15
set ser_w 3       ;# code switch on TBk in series with the bitline switch, as wide for the same drop
set ser_l 0.15
set cl_w 2        ;# compliance clamp to VSS, gate held at VCL, small for little charge on VCL
set cl_l 0.5
set dp_w 0.42     ;# dump switch to VSS on RP, small for little charge into the bitline
set dp_l 0.15
set cn_w 0.42     ;# code switch, NMOS pass gate on Tk
set cn_l 0.5
set cp_w 0.42     ;# code switch, PMOS pass gate on TBk
set cp_l 0.5
set cu_w 0.42     ;# code switch, pull-up on Tk
set cu_l 1
set sel_w 0.8     ;# select device
set sel_l 0.15
set dis_w 1       ;# bitline discharge
set dis_l 0.15
set sp1_w 0.42    ;# skewed sense inverter, weak PMOS
set sp1_l 1
set sn1_w 2
set sn1_l 0.15
set sp2_w 0.84    ;# restoring inverter
set sp2_l 0.15
set sn2_w 0.42
set sn2_l 0.15

# FLOORPLAN (um)
set width 20.0
set sel_y0 6.6      ;# first wordline
set sel_pitch 2.0   ;# wordline pitch
set code_y0 39.8    ;# first code switch row
set code_pitch 2.4
set dac_y0 48.0     ;# base of the lower dummy unit
# Fixed (F) and thermometer (T) units alternate along the line, with a dummy at each end
set unit_order {D 1 6 2 7 3 8 4 9 5 D}

# Vertical wires on metal2
set x_vbc 0.4
set x_vdd 2.2
set x_vss2 3.5
set x_vbp 6.15
set x_gate {6.6 7.05 7.5 7.95}   ;# unit gates 6 to 9
# Gated RPB lines of units 6 to 9, 0.14 um wide, between the unit gates and RPB. Over the
# switches they would couple into the sel and steer nodes of the coded units they pass, and
# next to a source gate into VBP, so RPB9, the shortest, takes the track nearest the sources.
set x_rpbk {9.6 9.25 8.9 8.55}
set x_rpb 10.05
set x_bl 12.6
set x_vdd2 15.0
set x_vss 16.2
set x_rp 15.6       ;# between the supply trunks, away from VCL and the TB lines
set x_vcl 18.9
# TB1 to TB4 rise to the series code switches. TB4 runs highest, so it takes the track
# next to VCL, which holds still during a read.
set x_tb {16.95 19.5 17.7 18.3}
set wire 0.3

# HELPERS
# Start from an empty cell, since load would read an earlier drawing from disk
file delete -force nr_colcore.mag nr_colcore.gds
units internal
snap internal
load nr_colcore

source [file join [file dirname [info script]] lib draw.tcl]

set ports {VBP VBC VCL RP RPB T1 T2 T3 T4 TB1 TB2 TB3 TB4 RPB6 RPB7 RPB8 RPB9 DIS
    WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
    F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 BL SO VDD VSS}
proc crossing {name y} {
    global width
    rect m3 0 [expr {$y - 0.2}] $width [expr {$y + 0.2}]
    pin $name m3 0 [expr {$y - 0.2}] 0.4 [expr {$y + 0.2}] [portindex $name]
}

# GROUND RAIL AND SUBSTRATE TAPS
rect m1 0 0 $width 0.6
rect m2 0 0 $width 0.6
for {set x 0.5} {$x < $width} {set x [expr {$x + 1.0}]} {
    via1 $x 0.3
}
foreach x {1.0 3.0 7.0 11.0 13.0 17.0 19.0} {
    tap p $x 0.3
}
pin VSS m2 0 0 0.6 0.6 [portindex VSS]

# DISCHARGE AND SENSE
set yn 1.3
set yp 3.6
set x_sn2 5.0
set x_sn1 9.0
set x_dis 15.0
place nfet $sn2_w $sn2_l right $x_sn2 $yn
place nfet $sn1_w $sn1_l right $x_sn1 $yn
place nfet $dis_w $dis_l right $x_dis $yn
place pfet $sp2_w $sp2_l right $x_sn2 $yp
place pfet $sp1_w $sp1_l right $x_sn1 $yp

# Sources onto the rail
foreach {x w l} [list $x_sn2 $sn2_w $sn2_l $x_sn1 $sn1_w $sn1_l $x_dis $dis_w $dis_l] {
    rect m1 [expr {$x - $w / 2.0}] 0.5 [expr {$x + $w / 2.0}] [expr {$yn - [strip $l] + 0.115}]
}

# Bitline into the inverter gates and from the discharge drain
set pad [expr {$x_sn1 + [padx nfet $sn1_w]}]
rect m1 [expr {$pad - 0.115}] [expr {$yn - 0.1}] [expr {$x_bl + 0.2}] [expr {$yn + 0.15}]
set top [expr {$yn + [strip $dis_l]}]
rect m1 [expr {$x_bl - 0.2}] [expr {$top - 0.115}] [expr {$x_dis - $dis_w / 2.0}] [expr {$top + 0.115}]
via1 $x_bl [expr {$yn + 0.12}]
set pad [expr {$x_sn1 + [padx pfet $sp1_w]}]
rect m1 [expr {$pad - 0.115}] [expr {$yp - 0.1}] [expr {$x_bl + 0.18}] [expr {$yp + 0.1}]
via1 $x_bl $yp

# Discharge gate
set pad [expr {$x_dis + [padx nfet $dis_w]}]
rect m1 [expr {$pad - 0.115}] [expr {$yn - 0.13}] 17.38 [expr {$yn + 0.13}]
via12 17.2 $yn
crossing DIS $yn

# BLB between the inverters
set pad [expr {$x_sn2 + [padx nfet $sn2_w]}]
rect m1 [expr {$pad - 0.115}] [expr {$yn - 0.1}] 6.4 [expr {$yn + 0.1}]
set pad [expr {$x_sn2 + [padx pfet $sp2_w]}]
rect m1 [expr {$pad - 0.115}] [expr {$yp - 0.1}] 6.4 [expr {$yp + 0.1}]
rect m1 6.2 [expr {$yn - 0.1}] 6.4 [expr {$yp + 0.1}]
rect m1 6.2 2.3 [expr {$x_sn1 + $sp1_w / 2.0}] 2.5
rect m1 [expr {$x_sn1 - $sp1_w / 2.0}] [expr {$yn + [strip $sn1_l] - 0.115}] \
    [expr {$x_sn1 + $sp1_w / 2.0}] [expr {$yp - [strip $sp1_l] + 0.115}]

# Sense output
rect m1 [expr {$x_sn2 - $sn2_w / 2.0}] [expr {$yn + [strip $sn2_l] - 0.115}] \
    [expr {$x_sn2 + $sn2_w / 2.0}] [expr {$yp - [strip $sp2_l] + 0.115}]
pin SO m1 [expr {$x_sn2 - $sn2_w / 2.0}] 2.0 [expr {$x_sn2 + $sn2_w / 2.0}] 2.4 [portindex SO]

# Supply of the inverters, well and tap
rect m1 [expr {$x_sn2 - $sp2_w / 2.0}] [expr {$yp + [strip $sp2_l] - 0.115}] [expr {$x_sn2 + $sp2_w / 2.0}] 4.9
rect m1 [expr {$x_sn1 - $sp1_w / 2.0}] [expr {$yp + [strip $sp1_l] - 0.115}] [expr {$x_sn1 + $sp1_w / 2.0}] 4.9
rect m1 2.0 4.6 [expr {$x_sn1 + $sp1_w / 2.0}] 4.9
via1 $x_vdd 4.75
tap n 7.2 3.9
rect m1 7.05 3.9 7.35 4.9
rect nwell 3.9 2.3 10.3 5.2

# SELECT DEVICES
for {set r 0} {$r < 16} {incr r} {
    set y [expr {$sel_y0 + $r * $sel_pitch}]
    place nfet $sel_w $sel_l left $x_bl $y
    set pad [expr {$x_bl - [padx nfet $sel_w]}]
    rect m1 11.17 [expr {$y - 0.13}] [expr {$pad + 0.115}] [expr {$y + 0.13}]
    via12 11.35 $y
    crossing WL$r $y
    via1 $x_bl [expr {$y - [strip $sel_l]}]
    set top [expr {$y + [strip $sel_l]}]
    rect m1 [expr {$x_bl - $sel_w / 2.0}] [expr {$top - 0.115}] $width [expr {$top + 0.115}]
    pin F$r m1 [expr {$width - 0.4}] [expr {$top - 0.115}] $width [expr {$top + 0.115}] [portindex F$r]
    foreach x [list $x_vss2 $x_vss] {
        tap p $x [expr {$y + $sel_pitch / 2.0}]
        via1 $x [expr {$y + $sel_pitch / 2.0}]
    }
}

# CODE SWITCHES
# Unit gate k+5 is parked at VDD by the pull-up while Tk is low and joins VBP while Tk is high
set x_cn 5.8
set x_cp 10.0
set x_cu 14.1
for {set k 1} {$k <= 4} {incr k} {
    set y [expr {$code_y0 + ($k - 1) * $code_pitch}]
    place nfet $cn_w $cn_l left $x_cn $y
    place pfet $cp_w $cp_l right $x_cp $y
    place pfet $cu_w $cu_l left $x_cu $y
    set sn [strip $cn_l]
    set su [strip $cu_l]

    # Unit gate
    rect m1 [expr {$x_cn - $cn_w / 2.0}] [expr {$y + $sn - 0.115}] [expr {$x_cp + $cp_w / 2.0}] [expr {$y + $sn + 0.115}]
    rect m1 [expr {$x_cp - $cp_w / 2.0}] [expr {$y + $sn - 0.115}] [expr {$x_cp + $cp_w / 2.0}] [expr {$y + 0.9}]
    rect m1 [expr {$x_cp - $cp_w / 2.0}] [expr {$y + 0.65}] [expr {$x_cu + $cu_w / 2.0}] [expr {$y + 0.9}]
    via1 [lindex $x_gate [expr {$k - 1}]] [expr {$y + $sn}]

    # Bias side
    rect m1 [expr {$x_cn - $cn_w / 2.0}] [expr {$y - $sn - 0.115}] [expr {$x_cp + $cp_w / 2.0}] [expr {$y - $sn + 0.115}]
    via1 $x_vbp [expr {$y - $sn}]

    # Pull-up supply
    rect m1 [expr {$x_cu - $cu_w / 2.0}] [expr {$y - $su - 0.115}] [expr {$x_vdd2 + 0.18}] [expr {$y - $su + 0.115}]
    via1 $x_vdd2 [expr {$y - $su}]

    # Tk to the NMOS pass gate and the pull-up, TBk to the PMOS pass gate
    set pad [expr {$x_cn - [padx nfet $cn_w]}]
    rect m1 4.62 [expr {$y - 0.13}] [expr {$pad + 0.115}] [expr {$y + 0.13}]
    via12 4.8 $y
    set pad [expr {$x_cu - [padx pfet $cu_w]}]
    rect m1 [expr {$pad - 0.33}] [expr {$y - 0.13}] [expr {$pad + 0.115}] [expr {$y + 0.13}]
    via12 [expr {$pad - 0.15}] $y
    crossing T$k $y
    set pad [expr {$x_cp + [padx pfet $cp_w]}]
    rect m1 [expr {$pad - 0.115}] [expr {$y - 0.9}] [expr {$pad + 0.115}] $y
    via12 $pad [expr {$y - 0.9}]
    crossing TB$k [expr {$y - 0.9}]

    # Taps
    tap p $x_vss2 [expr {$y - 1.2}]
    via1 $x_vss2 [expr {$y - 1.2}]
    tap n $x_vdd2 [expr {$y + 1.2}]
    via1 $x_vdd2 [expr {$y + 1.2}]
}
set code_top [expr {$code_y0 + 3 * $code_pitch}]

# DAC UNITS
# Each row holds one unit: the source over its cascode on the left, and the bitline
# switch (the code switch in units 6 to 9), the dump switch and the clamp on the right,
# all on one steer node.
set x_src [expr {0.9 + $cas_w / 2.0}]
set x_sw [expr {10.5 + $sw_w / 2.0}]
# The dump switch and the clamp are centred on the VSS wire, so their sources drop
# straight onto it. A clamp too wide for that keeps its right edge at 18.4 um to leave
# room for its gate contact, and still reaches under the wire.
set x_dp $x_vss
set x_cl [expr {min($x_vss, 18.4 - $cl_w / 2.0)}]
set lo [expr {max([halfdiff $sw_l], [halfdiff $ser_l], [halfdiff $dp_l])}]
set off_sw [expr {$lo + 0.135}]
set off_cl [expr {$off_sw + $lo + 0.28 + [halfdiff $cl_l]}]
set steer_lo [expr {$off_sw + max([padhalf $sw_l], [padhalf $ser_l], [padhalf $dp_l]) + 0.145}]
set steer_hi [expr {$off_cl - [strip $cl_l] + 0.115}]
set off_cs [expr {$steer_lo + 0.21}]
set off_c [expr {$off_cs + [strip $cas_l]}]
set off_s [expr {$off_c + [halfdiff $cas_l] + 0.28 + [halfdiff $src_l]}]
# The next unit's cascode clears this unit's source by the diffusion spacing and a margin
set unit_pitch [expr {ceil(($off_s + [halfdiff $src_l] + 0.28 - $off_c + [halfdiff $cas_l] + 0.25) / 0.05) * 0.05}]
# In units 6 to 9 the bitline switch clears the code switch above it by the diffusion
# spacing and a margin
set off_ser [expr {$off_sw - [halfdiff $ser_l] - 0.32 - [halfdiff $sw_l]}]
set off_tap [expr {($off_cl + [halfdiff $cl_l] + $unit_pitch + $off_sw - $lo) / 2.0}]

set row 0
foreach unit $unit_order {
    set y0 [expr {$dac_y0 + $row * $unit_pitch}]
    set ys [expr {$y0 + $off_s}]
    set yc [expr {$y0 + $off_c}]
    set ycs [expr {$y0 + $off_cs}]
    set ysw [expr {$y0 + $off_sw}]
    set ycl [expr {$y0 + $off_cl}]
    place pfet $src_w $src_l left $x_src $ys
    place pfet $cas_w $cas_l left $x_src $yc
    set pad_s [expr {$x_src - [padx pfet $src_w]}]
    set pad_c [expr {$x_src - [padx pfet $cas_w]}]

    # Source drain to cascode source
    rect m1 [expr {$x_src - $src_w / 2.0}] [expr {$yc + [strip $cas_l] - 0.115}] \
        [expr {$x_src + $src_w / 2.0}] [expr {$ys - [strip $src_l] + 0.115}]
    via1 $x_vdd [expr {$ys + [strip $src_l]}]

    if {$unit eq "D"} {
        # Dummy: gates, drain and the mid node all to VDD
        rect m1 [expr {$pad_c - 0.115}] [expr {$ycs - 0.115}] [expr {$pad_c + 0.115}] [expr {$yc + 0.1}]
        rect m1 [expr {$pad_c - 0.115}] [expr {$ycs - 0.115}] [expr {$x_src - $cas_w / 2.0 + 0.1}] [expr {$ycs + 0.115}]
        via1 $x_vdd $ycs
        via1 $x_vdd [expr {($yc + [strip $cas_l] + $ys - [strip $src_l]) / 2.0}]
        set x_g $x_vdd
    } else {
        if {$unit <= 5} {
            set x_g $x_vbp
            lassign [list $sw_w $sw_l left] top_w top_l top_side
        } else {
            set x_g [lindex $x_gate [expr {$unit - 6}]]
            lassign [list $ser_w $ser_l right] top_w top_l top_side
        }
        place pfet $top_w $top_l $top_side $x_sw $ysw
        place pfet $dp_w $dp_l left $x_dp $ysw
        place pfet $cl_w $cl_l right $x_cl $ycl

        # Cascode gate
        via1 $x_vbc $yc

        # Steer node
        rect m1 [expr {$x_src + $cas_w / 2.0 - 0.1}] [expr {$ycs - 0.115}] [expr {$x_sw - $sw_w / 2.0 + 0.1}] [expr {$ycs + 0.115}]
        set left [expr {min($x_sw - $top_w / 2.0, $x_cl - $cl_w / 2.0)}]
        set right [expr {max($x_dp + $dp_w / 2.0, $x_cl + $cl_w / 2.0)}]
        rect m1 $left [expr {$y0 + $steer_lo}] $right [expr {$y0 + $steer_hi}]
        foreach {x w l} [list $x_sw $top_w $top_l $x_dp $dp_w $dp_l] {
            rect m1 [expr {$x - $w / 2.0}] [expr {$ysw + [strip $l] - 0.115}] [expr {$x + $w / 2.0}] [expr {$y0 + $steer_lo + 0.05}]
        }

        # Bitline, ground and the switch gates
        if {$unit <= 5} {
            via1 $x_bl [expr {$ysw - [strip $sw_l]}]
            set y_rpb $ysw
        } else {
            # The bitline switch sits below the code switch, in the gap above the lower
            # row's clamp, with its top contact on the code switch drain (selk).
            set tb [lindex $x_tb [expr {$unit - 6}]]
            set yser [expr {$y0 + $off_ser}]
            place pfet $sw_w $sw_l left $x_sw $yser
            set half [expr {min($sw_w, $ser_w) / 2.0}]
            rect m1 [expr {$x_sw - $half}] [expr {$yser + [strip $sw_l] - 0.115}] \
                [expr {$x_sw + $half}] [expr {$ysw - [strip $ser_l] + 0.115}]
            via1 $x_bl [expr {$yser - [strip $sw_l]}]
            set y_rpb $yser

            # The dump switch blocks metal1 to the right of the code switch gate, so TBk
            # comes in on a metal3 jog from its own track.
            set pad [expr {$x_sw + [padx pfet $ser_w]}]
            set x_jog [expr {$pad + 0.45}]
            rect m1 [expr {$pad - 0.115}] [expr {$ysw - 0.13}] [expr {$x_jog + 0.18}] [expr {$ysw + 0.13}]
            via12 $x_jog $ysw
            rect m3 [expr {$x_jog - 0.17}] [expr {$ysw - 0.17}] [expr {$tb + 0.17}] [expr {$ysw + 0.17}]
            via2 $tb $ysw
            set tb_y($unit) $ysw
        }
        via1 $x_vss [expr {$ysw - [strip $dp_l]}]
        via1 $x_vss [expr {$ycl + [strip $cl_l]}]
        set pad [expr {$x_sw - [padx pfet $sw_w]}]
        if {$unit <= 5} {
            rect m1 [expr {$x_rpb - 0.18}] [expr {$y_rpb - 0.13}] [expr {$pad + 0.115}] [expr {$y_rpb + 0.13}]
            via1 $x_rpb $y_rpb
        } else {
            # A coded unit's bitline switch takes its own gated RPB line, which comes down
            # from the top crossings.
            set x_line [lindex $x_rpbk [expr {$unit - 6}]]
            rect m1 [expr {$x_line - 0.18}] [expr {$y_rpb - 0.13}] [expr {$pad + 0.115}] [expr {$y_rpb + 0.13}]
            via1 $x_line $y_rpb
            set rpb_y($unit) $y_rpb
        }
        set pad [expr {$x_dp - [padx pfet $dp_w]}]
        rect m1 [expr {$x_rp - 0.18}] [expr {$ysw - 0.13}] [expr {$pad + 0.115}] [expr {$ysw + 0.13}]
        via1 $x_rp $ysw
        set pad [expr {$x_cl + [padx pfet $cl_w]}]
        rect m1 [expr {$pad - 0.115}] [expr {$ycl - 0.13}] [expr {$x_vcl + 0.18}] [expr {$ycl + 0.13}]
        via1 $x_vcl $ycl
        set rows($unit) [list $ys $yc $ysw $ycl]
    }

    # Source gate
    rect m1 [expr {$pad_s - 0.115}] [expr {$ys - 0.1}] [expr {$x_g + 0.18}] [expr {$ys + 0.1}]
    via1 $x_g $ys

    # Well tap
    tap n $x_vdd2 [expr {$y0 + $off_tap}]
    via1 $x_vdd2 [expr {$y0 + $off_tap}]
    incr row
}
set dac_top [expr {$dac_y0 + $row * $unit_pitch}]

# WELLS
rect nwell 7.2 [expr {$code_y0 - 1.4}] $width [expr {$dac_top + 0.2}]
rect nwell 0 [expr {$code_top + [halfdiff $cn_l] + 0.4}] 7.2 [expr {$dac_top + 0.2}]

# BIAS AND CONTROL CROSSINGS
# RP lies between two VDD lines, so its edges reach neither VCL nor RPB
set y_bus [expr {$dac_top + 0.8}]
foreach {name x} [list VBP $x_vbp VBC $x_vbc VCL $x_vcl shield $x_vdd RP $x_rp shield $x_vdd RPB $x_rpb \
        RPB6 [lindex $x_rpbk 0] RPB7 [lindex $x_rpbk 1] RPB8 [lindex $x_rpbk 2] RPB9 [lindex $x_rpbk 3]] {
    via2 $x $y_bus
    if {$name eq "shield"} {
        rect m3 0 [expr {$y_bus - 0.2}] $width [expr {$y_bus + 0.2}]
    } else {
        crossing $name $y_bus
        set busy($name) $y_bus
    }
    set y_bus [expr {$y_bus + 0.8}]
}
set height [expr {$y_bus + 0.7}]

# SUPPLY RAIL
rect m2 0 [expr {$height - 0.6}] $width $height
pin VDD m2 0 [expr {$height - 0.6}] 0.6 $height [portindex VDD]

# VERTICAL WIRES
set first [lindex $unit_order 1]
set last [lindex $unit_order end-1]
trunk $x_vdd 4.55 $height
trunk $x_vdd2 [expr {$code_y0 - [strip $cu_l] - 0.2}] $height
trunk $x_vss 0 [expr {[lindex $rows($last) 3] + [strip $cl_l] + 0.2}]
trunk $x_vss2 0 [expr {$code_top - 1.0}]
trunk $x_bl [expr {$yn - 0.1}] [expr {[lindex $rows($last) 2] - [strip $sw_l] + 0.2}]
pin BL m2 [expr {$x_bl - 0.15}] 20.0 [expr {$x_bl + 0.15}] 20.4 [portindex BL]
trunk $x_vbp [expr {$code_y0 - [strip $cn_l] - 0.2}] [expr {$busy(VBP) + 0.2}]
for {set k 1} {$k <= 4} {incr k} {
    set y [expr {$code_y0 + ($k - 1) * $code_pitch + [strip $cn_l]}]
    trunk [lindex $x_gate [expr {$k - 1}]] [expr {$y - 0.2}] [expr {[lindex $rows([expr {$k + 5}]) 0] + 0.2}]
}
for {set k 1} {$k <= 4} {incr k} {
    set x [lindex $x_tb [expr {$k - 1}]]
    set y [expr {$code_y0 + ($k - 1) * $code_pitch - 0.9}]
    via2 $x $y
    trunk $x [expr {$y - 0.2}] [expr {$tb_y([expr {$k + 5}]) + 0.2}]
}
trunk $x_vbc [expr {[lindex $rows($first) 1] - 0.2}] [expr {$busy(VBC) + 0.2}]
trunk $x_vcl [expr {[lindex $rows($first) 3] - 0.2}] [expr {$busy(VCL) + 0.2}]
trunk $x_rp [expr {[lindex $rows($first) 2] - 0.2}] [expr {$busy(RP) + 0.2}]
trunk $x_rpb [expr {[lindex $rows($first) 2] - 0.2}] [expr {$busy(RPB) + 0.2}]
for {set k 1} {$k <= 4} {incr k} {
    set u [expr {$k + 5}]
    set x [lindex $x_rpbk [expr {$k - 1}]]
    rect m2 [expr {$x - 0.07}] [expr {$rpb_y($u) - 0.13}] [expr {$x + 0.07}] [expr {$busy(RPB$u) + 0.14}]
}

# WRITE
select top cell
puts "nr_colcore: [format %.2f $width] x [format %.2f $height] um, unit pitch [format %.2f $unit_pitch] um"
writeall force
gds write nr_colcore.gds
quit -noprompt
