v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 50 -400 0 0 {name=p1 lab=BL}
C {devices/opin.sym} 50 -380 0 0 {name=p2 lab=SO}
C {devices/iopin.sym} 50 -360 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} 50 -340 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=M1 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l2 lab=BL}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l3 lab=BLB}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l4 lab=VDD}
T {long PMOS keeps crowbar under 0.2 uA at ff} 240 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=M2 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l5 lab=BLB}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l6 lab=BL}
C {devices/lab_pin.sym} 220 -70 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l8 lab=VSS}
T {trip 0.58 to 0.61 V over corners} 240 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -200 0 0 {name=M3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 -230 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l10 lab=BLB}
C {devices/lab_pin.sym} 520 -170 0 0 {name=l11 lab=SO}
C {devices/lab_pin.sym} 520 -200 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 -100 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 -130 0 0 {name=l13 lab=SO}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l14 lab=BLB}
C {devices/lab_pin.sym} 520 -70 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 520 -100 0 0 {name=l16 lab=VSS}
