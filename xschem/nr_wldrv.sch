v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 50 -400 0 0 {name=p1 lab=SEL}
C {devices/ipin.sym} 50 -380 0 0 {name=p2 lab=WLEN}
C {devices/opin.sym} 50 -360 0 0 {name=p3 lab=WL}
C {devices/iopin.sym} 50 -340 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} 50 -320 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l2 lab=SEL}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l3 lab=WLB}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=M2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l6 lab=WLEN}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l7 lab=WLB}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=M3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l9 lab=WLB}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l10 lab=SEL}
C {devices/lab_pin.sym} 220 -70 0 0 {name=l11 lab=STACK}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l13 lab=STACK}
C {devices/lab_pin.sym} 180 0 0 0 {name=l14 lab=WLEN}
C {devices/lab_pin.sym} 220 30 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 220 0 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=M5 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l18 lab=WLB}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l19 lab=WL}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l20 lab=VDD}
T {16 select gates and 20 fF of wire} 640 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=M6 W=0.75 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -130 0 0 {name=l21 lab=WL}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l22 lab=WLB}
C {devices/lab_pin.sym} 620 -70 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 620 -100 0 0 {name=l24 lab=VSS}
