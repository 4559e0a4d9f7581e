v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 50 -1200 0 0 {name=p1 lab=WL0}
C {devices/ipin.sym} 50 -1180 0 0 {name=p2 lab=WL1}
C {devices/ipin.sym} 50 -1160 0 0 {name=p3 lab=WL2}
C {devices/ipin.sym} 50 -1140 0 0 {name=p4 lab=WL3}
C {devices/ipin.sym} 50 -1120 0 0 {name=p5 lab=WL4}
C {devices/ipin.sym} 50 -1100 0 0 {name=p6 lab=WL5}
C {devices/ipin.sym} 50 -1080 0 0 {name=p7 lab=WL6}
C {devices/ipin.sym} 50 -1060 0 0 {name=p8 lab=WL7}
C {devices/ipin.sym} 50 -1040 0 0 {name=p9 lab=WL8}
C {devices/ipin.sym} 50 -1020 0 0 {name=p10 lab=WL9}
C {devices/ipin.sym} 50 -1000 0 0 {name=p11 lab=WL10}
C {devices/ipin.sym} 50 -980 0 0 {name=p12 lab=WL11}
C {devices/ipin.sym} 50 -960 0 0 {name=p13 lab=WL12}
C {devices/ipin.sym} 50 -940 0 0 {name=p14 lab=WL13}
C {devices/ipin.sym} 50 -920 0 0 {name=p15 lab=WL14}
C {devices/ipin.sym} 50 -900 0 0 {name=p16 lab=WL15}
C {devices/iopin.sym} 50 -880 0 0 {name=p17 lab=F0}
C {devices/iopin.sym} 50 -860 0 0 {name=p18 lab=F1}
C {devices/iopin.sym} 50 -840 0 0 {name=p19 lab=F2}
C {devices/iopin.sym} 50 -820 0 0 {name=p20 lab=F3}
C {devices/iopin.sym} 50 -800 0 0 {name=p21 lab=F4}
C {devices/iopin.sym} 50 -780 0 0 {name=p22 lab=F5}
C {devices/iopin.sym} 50 -760 0 0 {name=p23 lab=F6}
C {devices/iopin.sym} 50 -740 0 0 {name=p24 lab=F7}
C {devices/iopin.sym} 50 -720 0 0 {name=p25 lab=F8}
C {devices/iopin.sym} 50 -700 0 0 {name=p26 lab=F9}
C {devices/iopin.sym} 50 -680 0 0 {name=p27 lab=F10}
C {devices/iopin.sym} 50 -660 0 0 {name=p28 lab=F11}
C {devices/iopin.sym} 50 -640 0 0 {name=p29 lab=F12}
C {devices/iopin.sym} 50 -620 0 0 {name=p30 lab=F13}
C {devices/iopin.sym} 50 -600 0 0 {name=p31 lab=F14}
C {devices/iopin.sym} 50 -580 0 0 {name=p32 lab=F15}
C {devices/iopin.sym} 50 -560 0 0 {name=p33 lab=BL}
C {devices/ipin.sym} 50 -540 0 0 {name=p34 lab=DIS}
C {devices/iopin.sym} 50 -520 0 0 {name=p35 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -600 0 0 {name=M1 W=0.8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -630 0 0 {name=l1 lab=BL}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l2 lab=WL0}
C {devices/lab_pin.sym} 220 -570 0 0 {name=l3 lab=F0}
C {devices/lab_pin.sym} 220 -600 0 0 {name=l4 lab=VSS}
T {Ron 1.7 kohm at fs, 1.62 V, 100 C} 240 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -600 0 0 {name=M2 W=0.8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -630 0 0 {name=l5 lab=BL}
C {devices/lab_pin.sym} 380 -600 0 0 {name=l6 lab=WL1}
C {devices/lab_pin.sym} 420 -570 0 0 {name=l7 lab=F1}
C {devices/lab_pin.sym} 420 -600 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -600 0 0 {name=M3 W=0.8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -630 0 0 {name=l9 lab=BL}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l10 lab=WL2}
C {devices/lab_pin.sym} 620 -570 0 0 {name=l11 lab=F2}
C {devices/lab_pin.sym} 620 -600 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -600 0 0 {name=M4 W=0.8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -630 0 0 {name=l13 lab=BL}
C {devices/lab_pin.sym} 780 -600 0 0 {name=l14 lab=WL3}
C {devices/lab_pin.sym} 820 -570 0 0 {name=l15 lab=F3}
C {devices/lab_pin.sym} 820 -600 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -600 0 0 {name=M5 W=0.8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 -630 0 0 {name=l17 lab=BL}
C {devices/lab_pin.sym} 980 -600 0 0 {name=l18 lab=WL4}
C {devices/lab_pin.sym} 1020 -570 0 0 {name=l19 lab=F4}
C {devices/lab_pin.sym} 1020 -600 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -600 0 0 {name=M6 W=0.8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -630 0 0 {name=l21 lab=BL}
C {devices/lab_pin.sym} 1180 -600 0 0 {name=l22 lab=WL5}
C {devices/lab_pin.sym} 1220 -570 0 0 {name=l23 lab=F5}
C {devices/lab_pin.sym} 1220 -600 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -600 0 0 {name=M7 W=0.8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 -630 0 0 {name=l25 lab=BL}
C {devices/lab_pin.sym} 1380 -600 0 0 {name=l26 lab=WL6}
C {devices/lab_pin.sym} 1420 -570 0 0 {name=l27 lab=F6}
C {devices/lab_pin.sym} 1420 -600 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -600 0 0 {name=M8 W=0.8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 -630 0 0 {name=l29 lab=BL}
C {devices/lab_pin.sym} 1580 -600 0 0 {name=l30 lab=WL7}
C {devices/lab_pin.sym} 1620 -570 0 0 {name=l31 lab=F7}
C {devices/lab_pin.sym} 1620 -600 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -400 0 0 {name=M9 W=0.8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -430 0 0 {name=l33 lab=BL}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l34 lab=WL8}
C {devices/lab_pin.sym} 220 -370 0 0 {name=l35 lab=F8}
C {devices/lab_pin.sym} 220 -400 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -400 0 0 {name=M10 W=0.8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -430 0 0 {name=l37 lab=BL}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l38 lab=WL9}
C {devices/lab_pin.sym} 420 -370 0 0 {name=l39 lab=F9}
C {devices/lab_pin.sym} 420 -400 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -400 0 0 {name=M11 W=0.8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -430 0 0 {name=l41 lab=BL}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l42 lab=WL10}
C {devices/lab_pin.sym} 620 -370 0 0 {name=l43 lab=F10}
C {devices/lab_pin.sym} 620 -400 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -400 0 0 {name=M12 W=0.8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -430 0 0 {name=l45 lab=BL}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l46 lab=WL11}
C {devices/lab_pin.sym} 820 -370 0 0 {name=l47 lab=F11}
C {devices/lab_pin.sym} 820 -400 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -400 0 0 {name=M13 W=0.8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 -430 0 0 {name=l49 lab=BL}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l50 lab=WL12}
C {devices/lab_pin.sym} 1020 -370 0 0 {name=l51 lab=F12}
C {devices/lab_pin.sym} 1020 -400 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -400 0 0 {name=M14 W=0.8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -430 0 0 {name=l53 lab=BL}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l54 lab=WL13}
C {devices/lab_pin.sym} 1220 -370 0 0 {name=l55 lab=F13}
C {devices/lab_pin.sym} 1220 -400 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -400 0 0 {name=M15 W=0.8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 -430 0 0 {name=l57 lab=BL}
C {devices/lab_pin.sym} 1380 -400 0 0 {name=l58 lab=WL14}
C {devices/lab_pin.sym} 1420 -370 0 0 {name=l59 lab=F14}
C {devices/lab_pin.sym} 1420 -400 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -400 0 0 {name=M16 W=0.8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 -430 0 0 {name=l61 lab=BL}
C {devices/lab_pin.sym} 1580 -400 0 0 {name=l62 lab=WL15}
C {devices/lab_pin.sym} 1620 -370 0 0 {name=l63 lab=F15}
C {devices/lab_pin.sym} 1620 -400 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=M17 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l65 lab=BL}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l66 lab=DIS}
C {devices/lab_pin.sym} 220 -70 0 0 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l68 lab=VSS}
T {clears 200 fF from 1.2 V in 2 ns at ss} 240 -110 0 0 0.2 0.2 {}
