v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=M1 W=6 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l1 lab=ref_mid}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l2 lab=VBP}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l4 lab=VDD}
T {Reference source, same as a DAC unit} 140 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 -200 0 0 {name=M2 W=8 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 480 -170 0 0 {name=l5 lab=VBP}
C {devices/lab_pin.sym} 440 -200 0 0 {name=l6 lab=VBC}
C {devices/lab_pin.sym} 480 -230 0 0 {name=l7 lab=ref_mid}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l8 lab=VDD}
T {VBP at cascode drain matches unit Vds} 400 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -200 0 0 {name=M3 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 -230 0 0 {name=l9 lab=IBIAS}
C {devices/lab_pin.sym} 700 -200 0 0 {name=l10 lab=EN}
C {devices/lab_pin.sym} 740 -170 0 0 {name=l11 lab=VBP}
C {devices/lab_pin.sym} 740 -200 0 0 {name=l12 lab=VSS}
T {Long, so the open switch leaks under 10 nA at ff and 100 C} 660 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 -200 0 0 {name=M4 W=1 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1000 -170 0 0 {name=l13 lab=IBIAS}
C {devices/lab_pin.sym} 960 -200 0 0 {name=l14 lab=ENB}
C {devices/lab_pin.sym} 1000 -230 0 0 {name=l15 lab=VBP}
C {devices/lab_pin.sym} 1000 -200 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -200 0 0 {name=M5 W=6 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1260 -170 0 0 {name=l17 lab=mirror_gate}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l18 lab=VBP}
C {devices/lab_pin.sym} 1260 -230 0 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 1260 -200 0 0 {name=l20 lab=VDD}
T {No cascode here, so the loop starts from VBC at VDD} 1180 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -200 0 0 {name=M6 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 -230 0 0 {name=l21 lab=mirror_gate}
C {devices/lab_pin.sym} 1480 -200 0 0 {name=l22 lab=mirror_gate}
C {devices/lab_pin.sym} 1520 -170 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1520 -200 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -380 0 0 {name=M7 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -410 0 0 {name=l25 lab=mirror_gate}
C {devices/lab_pin.sym} 180 -380 0 0 {name=l26 lab=mirror_gate}
C {devices/lab_pin.sym} 220 -350 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 220 -380 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 460 -380 0 0 {name=M8 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 480 -410 0 0 {name=l29 lab=VBC}
C {devices/lab_pin.sym} 440 -380 0 0 {name=l30 lab=mirror_gate}
C {devices/lab_pin.sym} 480 -350 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 480 -380 0 0 {name=l32 lab=VSS}
T {2 uA sink, for a stiff VBC} 400 -335 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 -380 0 0 {name=M9 W=0.84 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 -350 0 0 {name=l33 lab=VBC}
C {devices/lab_pin.sym} 700 -380 0 0 {name=l34 lab=VBC}
C {devices/lab_pin.sym} 740 -410 0 0 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 740 -380 0 0 {name=l36 lab=VDD}
T {Source Vds 50 mV beyond Vdsat at fs} 660 -335 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 -380 0 0 {name=M10 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1000 -410 0 0 {name=l37 lab=VCL}
C {devices/lab_pin.sym} 960 -380 0 0 {name=l38 lab=mirror_gate}
C {devices/lab_pin.sym} 1000 -350 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1000 -380 0 0 {name=l40 lab=VSS}
T {1 uA sink} 920 -335 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -380 0 0 {name=M11 W=0.42 L=2.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1260 -350 0 0 {name=l41 lab=VCL}
C {devices/lab_pin.sym} 1220 -380 0 0 {name=l42 lab=VCL}
C {devices/lab_pin.sym} 1260 -410 0 0 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 1260 -380 0 0 {name=l44 lab=VDD}
T {Clamp onset about 0.5 V below VDD} 1180 -335 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -380 0 0 {name=M12 W=6 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 -350 0 0 {name=l45 lab=bnd_mid}
C {devices/lab_pin.sym} 1480 -380 0 0 {name=l46 lab=VBP}
C {devices/lab_pin.sym} 1520 -410 0 0 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 1520 -380 0 0 {name=l48 lab=VDD}
T {Two sources give 4 uA, 1 uA in each of four diodes} 1440 -335 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -560 0 0 {name=M13 W=6 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -530 0 0 {name=l49 lab=bnd_mid}
C {devices/lab_pin.sym} 180 -560 0 0 {name=l50 lab=VBP}
C {devices/lab_pin.sym} 220 -590 0 0 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 220 -560 0 0 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 460 -560 0 0 {name=M14 W=8 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 480 -530 0 0 {name=l53 lab=VBND}
C {devices/lab_pin.sym} 440 -560 0 0 {name=l54 lab=VBC}
C {devices/lab_pin.sym} 480 -590 0 0 {name=l55 lab=bnd_mid}
C {devices/lab_pin.sym} 480 -560 0 0 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 720 -560 0 0 {name=M15 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 -590 0 0 {name=l57 lab=VBND}
C {devices/lab_pin.sym} 700 -560 0 0 {name=l58 lab=VBND}
C {devices/lab_pin.sym} 740 -530 0 0 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 740 -560 0 0 {name=l60 lab=VSS}
T {Each diode matches a starving device. Four of them hold VBND against the reset kicks} 660 -515 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 -560 0 0 {name=M16 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1000 -530 0 0 {name=l61 lab=VBP}
C {devices/lab_pin.sym} 960 -560 0 0 {name=l62 lab=EN}
C {devices/lab_pin.sym} 1000 -590 0 0 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 1000 -560 0 0 {name=l64 lab=VDD}
T {Long to cut leakage into VBP} 920 -515 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -560 0 0 {name=M17 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1260 -530 0 0 {name=l65 lab=VBC}
C {devices/lab_pin.sym} 1220 -560 0 0 {name=l66 lab=EN}
C {devices/lab_pin.sym} 1260 -590 0 0 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 1260 -560 0 0 {name=l68 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -560 0 0 {name=M18 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 -530 0 0 {name=l69 lab=VCL}
C {devices/lab_pin.sym} 1480 -560 0 0 {name=l70 lab=EN}
C {devices/lab_pin.sym} 1520 -590 0 0 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 1520 -560 0 0 {name=l72 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 -740 0 0 {name=M19 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -770 0 0 {name=l73 lab=mirror_gate}
C {devices/lab_pin.sym} 180 -740 0 0 {name=l74 lab=ENB}
C {devices/lab_pin.sym} 220 -710 0 0 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 220 -740 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 460 -740 0 0 {name=M20 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 480 -770 0 0 {name=l77 lab=VBND}
C {devices/lab_pin.sym} 440 -740 0 0 {name=l78 lab=ENB}
C {devices/lab_pin.sym} 480 -710 0 0 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 480 -740 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 720 -740 0 0 {name=M21 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 -710 0 0 {name=l81 lab=timer}
C {devices/lab_pin.sym} 700 -740 0 0 {name=l82 lab=ENB}
C {devices/lab_pin.sym} 740 -770 0 0 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 740 -740 0 0 {name=l84 lab=VDD}
T {Charges the timer to the gate threshold in about 1 us at ss and 0.3 us at ff} 660 -695 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 -740 0 0 {name=M22 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1000 -710 0 0 {name=l85 lab=VSS}
C {devices/lab_pin.sym} 960 -740 0 0 {name=l86 lab=ENB}
C {devices/lab_pin.sym} 1000 -770 0 0 {name=l87 lab=timer}
C {devices/lab_pin.sym} 1000 -740 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 -740 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1240 -770 0 0 {name=l89 lab=timer}
C {devices/lab_pin.sym} 1240 -710 0 0 {name=l90 lab=VSS}
C {sky130_stdcells/nor2_1.sym} 1500 -740 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1440 -760 0 0 {name=l91 lab=ENB}
C {devices/lab_pin.sym} 1440 -720 0 0 {name=l92 lab=timer}
C {devices/lab_pin.sym} 1560 -740 0 0 {name=l93 lab=boost}
T {Boost is high from EN rising until the timer reaches the gate threshold} 1400 -695 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -920 0 0 {name=M23 W=0.42 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -890 0 0 {name=l94 lab=VSS}
C {devices/lab_pin.sym} 180 -920 0 0 {name=l95 lab=boost}
C {devices/lab_pin.sym} 220 -950 0 0 {name=l96 lab=VBP}
C {devices/lab_pin.sym} 220 -920 0 0 {name=l97 lab=VSS}
T {Long, so VBP settles near the reference diode level under the boost} 140 -875 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 -920 0 0 {name=M24 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 480 -890 0 0 {name=l98 lab=VSS}
C {devices/lab_pin.sym} 440 -920 0 0 {name=l99 lab=boost}
C {devices/lab_pin.sym} 480 -950 0 0 {name=l100 lab=VBC}
C {devices/lab_pin.sym} 480 -920 0 0 {name=l101 lab=VSS}
T {Long to cut leakage from VBC in standby} 400 -875 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 -920 0 0 {name=M25 W=8 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 -890 0 0 {name=l102 lab=VBND}
C {devices/lab_pin.sym} 700 -920 0 0 {name=l103 lab=VBC}
C {devices/lab_pin.sym} 740 -950 0 0 {name=l104 lab=bnd_mid}
C {devices/lab_pin.sym} 740 -920 0 0 {name=l105 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 980 -920 0 0 {name=M26 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1000 -890 0 0 {name=l106 lab=VSS}
C {devices/lab_pin.sym} 960 -920 0 0 {name=l107 lab=VBND}
C {devices/lab_pin.sym} 1000 -950 0 0 {name=l108 lab=VBND}
C {devices/lab_pin.sym} 1000 -920 0 0 {name=l109 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -920 0 0 {name=M27 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1260 -890 0 0 {name=l110 lab=VSS}
C {devices/lab_pin.sym} 1220 -920 0 0 {name=l111 lab=VBND}
C {devices/lab_pin.sym} 1260 -950 0 0 {name=l112 lab=VBND}
C {devices/lab_pin.sym} 1260 -920 0 0 {name=l113 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -920 0 0 {name=M28 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 -890 0 0 {name=l114 lab=VSS}
C {devices/lab_pin.sym} 1480 -920 0 0 {name=l115 lab=VBND}
C {devices/lab_pin.sym} 1520 -950 0 0 {name=l116 lab=VBND}
C {devices/lab_pin.sym} 1520 -920 0 0 {name=l117 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -1100 0 0 {name=C10 model=cap_mim_m3_1 W=30 L=29.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -1130 0 0 {name=l300 lab=VBC}
C {devices/lab_pin.sym} 1500 -1070 0 0 {name=l301 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 -1100 0 0 {name=C11 model=cap_mim_m3_1 W=30 L=29.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1760 -1130 0 0 {name=l302 lab=VCL}
C {devices/lab_pin.sym} 1760 -1070 0 0 {name=l303 lab=VSS}
T {Hold VBC and VCL while 135 steer nodes rise} 1440 -1055 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -1280 0 0 {name=C12 model=cap_mim_m3_1 W=30 L=29.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -1310 0 0 {name=l304 lab=VBC}
C {devices/lab_pin.sym} 1500 -1250 0 0 {name=l305 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 -1280 0 0 {name=C13 model=cap_mim_m3_1 W=30 L=29.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1760 -1310 0 0 {name=l306 lab=VCL}
C {devices/lab_pin.sym} 1760 -1250 0 0 {name=l307 lab=VSS}
T {Two plates each, 30 um at most a side for the MIM generator} 1440 -1235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 -1100 0 0 {name=M29 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1000 -1070 0 0 {name=l310 lab=VSS}
C {devices/lab_pin.sym} 960 -1100 0 0 {name=l311 lab=boost}
C {devices/lab_pin.sym} 1000 -1130 0 0 {name=l312 lab=VCL}
C {devices/lab_pin.sym} 1000 -1100 0 0 {name=l313 lab=VSS}
T {Pulls VCL and its capacitor down after EN rises; the diode restores it} 920 -1055 0 0 0.2 0.2 {}
C {devices/iopin.sym} 50 -3000 0 0 {name=p1 lab=IBIAS}
C {devices/ipin.sym} 50 -2980 0 0 {name=p2 lab=EN}
C {devices/ipin.sym} 50 -2960 0 0 {name=p3 lab=ENB}
C {devices/iopin.sym} 50 -2940 0 0 {name=p4 lab=VBP}
C {devices/iopin.sym} 50 -2920 0 0 {name=p5 lab=VBC}
C {devices/iopin.sym} 50 -2900 0 0 {name=p6 lab=VCL}
C {devices/iopin.sym} 50 -2880 0 0 {name=p7 lab=VBND}
C {devices/iopin.sym} 50 -2860 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} 50 -2840 0 0 {name=p9 lab=VSS}
