v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -200 0 0 {name=M3 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 -230 0 0 {name=l9 lab=gate6}
C {devices/lab_pin.sym} 700 -200 0 0 {name=l10 lab=T1}
C {devices/lab_pin.sym} 740 -170 0 0 {name=l11 lab=VBP}
C {devices/lab_pin.sym} 740 -200 0 0 {name=l12 lab=VSS}
T {Long to cut leakage into VBP at 100 C} 660 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 -200 0 0 {name=M4 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1000 -170 0 0 {name=l13 lab=gate6}
C {devices/lab_pin.sym} 960 -200 0 0 {name=l14 lab=TB1}
C {devices/lab_pin.sym} 1000 -230 0 0 {name=l15 lab=VBP}
C {devices/lab_pin.sym} 1000 -200 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -380 0 0 {name=M5 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -350 0 0 {name=l17 lab=gate6}
C {devices/lab_pin.sym} 180 -380 0 0 {name=l18 lab=T1}
C {devices/lab_pin.sym} 220 -410 0 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 220 -380 0 0 {name=l20 lab=VDD}
T {Long to cut leakage into VBP at 100 C} 140 -335 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 -380 0 0 {name=M6 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 480 -410 0 0 {name=l21 lab=gate7}
C {devices/lab_pin.sym} 440 -380 0 0 {name=l22 lab=T2}
C {devices/lab_pin.sym} 480 -350 0 0 {name=l23 lab=VBP}
C {devices/lab_pin.sym} 480 -380 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 720 -380 0 0 {name=M7 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 -350 0 0 {name=l25 lab=gate7}
C {devices/lab_pin.sym} 700 -380 0 0 {name=l26 lab=TB2}
C {devices/lab_pin.sym} 740 -410 0 0 {name=l27 lab=VBP}
C {devices/lab_pin.sym} 740 -380 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 980 -380 0 0 {name=M8 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1000 -350 0 0 {name=l29 lab=gate7}
C {devices/lab_pin.sym} 960 -380 0 0 {name=l30 lab=T2}
C {devices/lab_pin.sym} 1000 -410 0 0 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 1000 -380 0 0 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 -560 0 0 {name=M9 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -590 0 0 {name=l33 lab=gate8}
C {devices/lab_pin.sym} 180 -560 0 0 {name=l34 lab=T3}
C {devices/lab_pin.sym} 220 -530 0 0 {name=l35 lab=VBP}
C {devices/lab_pin.sym} 220 -560 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 460 -560 0 0 {name=M10 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 480 -530 0 0 {name=l37 lab=gate8}
C {devices/lab_pin.sym} 440 -560 0 0 {name=l38 lab=TB3}
C {devices/lab_pin.sym} 480 -590 0 0 {name=l39 lab=VBP}
C {devices/lab_pin.sym} 480 -560 0 0 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 720 -560 0 0 {name=M11 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 -530 0 0 {name=l41 lab=gate8}
C {devices/lab_pin.sym} 700 -560 0 0 {name=l42 lab=T3}
C {devices/lab_pin.sym} 740 -590 0 0 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 740 -560 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 980 -560 0 0 {name=M12 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1000 -590 0 0 {name=l45 lab=gate9}
C {devices/lab_pin.sym} 960 -560 0 0 {name=l46 lab=T4}
C {devices/lab_pin.sym} 1000 -530 0 0 {name=l47 lab=VBP}
C {devices/lab_pin.sym} 1000 -560 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -740 0 0 {name=M13 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -710 0 0 {name=l49 lab=gate9}
C {devices/lab_pin.sym} 180 -740 0 0 {name=l50 lab=TB4}
C {devices/lab_pin.sym} 220 -770 0 0 {name=l51 lab=VBP}
C {devices/lab_pin.sym} 220 -740 0 0 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 460 -740 0 0 {name=M14 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 480 -710 0 0 {name=l53 lab=gate9}
C {devices/lab_pin.sym} 440 -740 0 0 {name=l54 lab=T4}
C {devices/lab_pin.sym} 480 -770 0 0 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 480 -740 0 0 {name=l56 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 720 -740 0 0 {name=M15 W=6 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 -710 0 0 {name=l57 lab=mid1}
C {devices/lab_pin.sym} 700 -740 0 0 {name=l58 lab=VBP}
C {devices/lab_pin.sym} 740 -770 0 0 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 740 -740 0 0 {name=l60 lab=VDD}
T {Vdsat 0.15 V at fs, long for matching} 660 -695 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 -740 0 0 {name=M16 W=8 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1000 -710 0 0 {name=l61 lab=steer1}
C {devices/lab_pin.sym} 960 -740 0 0 {name=l62 lab=VBC}
C {devices/lab_pin.sym} 1000 -770 0 0 {name=l63 lab=mid1}
C {devices/lab_pin.sym} 1000 -740 0 0 {name=l64 lab=VDD}
T {Wide, Vdsat 0.09 V leaves room for the dump} 920 -695 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -920 0 0 {name=M17 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -890 0 0 {name=l65 lab=BL}
C {devices/lab_pin.sym} 180 -920 0 0 {name=l66 lab=RPB}
C {devices/lab_pin.sym} 220 -950 0 0 {name=l67 lab=steer1}
C {devices/lab_pin.sym} 220 -920 0 0 {name=l68 lab=VDD}
T {Wide for the drop at sf, body at VDD} 140 -875 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 -920 0 0 {name=M18 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 480 -890 0 0 {name=l69 lab=VSS}
C {devices/lab_pin.sym} 440 -920 0 0 {name=l70 lab=VCL}
C {devices/lab_pin.sym} 480 -950 0 0 {name=l71 lab=steer1}
C {devices/lab_pin.sym} 480 -920 0 0 {name=l72 lab=VDD}
T {Clamp, gate held at VCL; small, so little charge couples into VCL} 400 -875 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 -920 0 0 {name=M19 W=6 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 -890 0 0 {name=l73 lab=mid2}
C {devices/lab_pin.sym} 700 -920 0 0 {name=l74 lab=VBP}
C {devices/lab_pin.sym} 740 -950 0 0 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 740 -920 0 0 {name=l76 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 980 -920 0 0 {name=M20 W=8 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1000 -890 0 0 {name=l77 lab=steer2}
C {devices/lab_pin.sym} 960 -920 0 0 {name=l78 lab=VBC}
C {devices/lab_pin.sym} 1000 -950 0 0 {name=l79 lab=mid2}
C {devices/lab_pin.sym} 1000 -920 0 0 {name=l80 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -1100 0 0 {name=M21 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -1070 0 0 {name=l81 lab=BL}
C {devices/lab_pin.sym} 180 -1100 0 0 {name=l82 lab=RPB}
C {devices/lab_pin.sym} 220 -1130 0 0 {name=l83 lab=steer2}
C {devices/lab_pin.sym} 220 -1100 0 0 {name=l84 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 460 -1100 0 0 {name=M22 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 480 -1070 0 0 {name=l85 lab=VSS}
C {devices/lab_pin.sym} 440 -1100 0 0 {name=l86 lab=VCL}
C {devices/lab_pin.sym} 480 -1130 0 0 {name=l87 lab=steer2}
C {devices/lab_pin.sym} 480 -1100 0 0 {name=l88 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 720 -1100 0 0 {name=M23 W=6 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 -1070 0 0 {name=l89 lab=mid3}
C {devices/lab_pin.sym} 700 -1100 0 0 {name=l90 lab=VBP}
C {devices/lab_pin.sym} 740 -1130 0 0 {name=l91 lab=VDD}
C {devices/lab_pin.sym} 740 -1100 0 0 {name=l92 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 980 -1100 0 0 {name=M24 W=8 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1000 -1070 0 0 {name=l93 lab=steer3}
C {devices/lab_pin.sym} 960 -1100 0 0 {name=l94 lab=VBC}
C {devices/lab_pin.sym} 1000 -1130 0 0 {name=l95 lab=mid3}
C {devices/lab_pin.sym} 1000 -1100 0 0 {name=l96 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -1280 0 0 {name=M25 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -1250 0 0 {name=l97 lab=BL}
C {devices/lab_pin.sym} 180 -1280 0 0 {name=l98 lab=RPB}
C {devices/lab_pin.sym} 220 -1310 0 0 {name=l99 lab=steer3}
C {devices/lab_pin.sym} 220 -1280 0 0 {name=l100 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 460 -1280 0 0 {name=M26 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 480 -1250 0 0 {name=l101 lab=VSS}
C {devices/lab_pin.sym} 440 -1280 0 0 {name=l102 lab=VCL}
C {devices/lab_pin.sym} 480 -1310 0 0 {name=l103 lab=steer3}
C {devices/lab_pin.sym} 480 -1280 0 0 {name=l104 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 720 -1280 0 0 {name=M27 W=6 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 -1250 0 0 {name=l105 lab=mid4}
C {devices/lab_pin.sym} 700 -1280 0 0 {name=l106 lab=VBP}
C {devices/lab_pin.sym} 740 -1310 0 0 {name=l107 lab=VDD}
C {devices/lab_pin.sym} 740 -1280 0 0 {name=l108 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 980 -1280 0 0 {name=M28 W=8 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1000 -1250 0 0 {name=l109 lab=steer4}
C {devices/lab_pin.sym} 960 -1280 0 0 {name=l110 lab=VBC}
C {devices/lab_pin.sym} 1000 -1310 0 0 {name=l111 lab=mid4}
C {devices/lab_pin.sym} 1000 -1280 0 0 {name=l112 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -1460 0 0 {name=M29 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -1430 0 0 {name=l113 lab=BL}
C {devices/lab_pin.sym} 180 -1460 0 0 {name=l114 lab=RPB}
C {devices/lab_pin.sym} 220 -1490 0 0 {name=l115 lab=steer4}
C {devices/lab_pin.sym} 220 -1460 0 0 {name=l116 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 460 -1460 0 0 {name=M30 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 480 -1430 0 0 {name=l117 lab=VSS}
C {devices/lab_pin.sym} 440 -1460 0 0 {name=l118 lab=VCL}
C {devices/lab_pin.sym} 480 -1490 0 0 {name=l119 lab=steer4}
C {devices/lab_pin.sym} 480 -1460 0 0 {name=l120 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 720 -1460 0 0 {name=M31 W=6 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 -1430 0 0 {name=l121 lab=mid5}
C {devices/lab_pin.sym} 700 -1460 0 0 {name=l122 lab=VBP}
C {devices/lab_pin.sym} 740 -1490 0 0 {name=l123 lab=VDD}
C {devices/lab_pin.sym} 740 -1460 0 0 {name=l124 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 980 -1460 0 0 {name=M32 W=8 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1000 -1430 0 0 {name=l125 lab=steer5}
C {devices/lab_pin.sym} 960 -1460 0 0 {name=l126 lab=VBC}
C {devices/lab_pin.sym} 1000 -1490 0 0 {name=l127 lab=mid5}
C {devices/lab_pin.sym} 1000 -1460 0 0 {name=l128 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -1640 0 0 {name=M33 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -1610 0 0 {name=l129 lab=BL}
C {devices/lab_pin.sym} 180 -1640 0 0 {name=l130 lab=RPB}
C {devices/lab_pin.sym} 220 -1670 0 0 {name=l131 lab=steer5}
C {devices/lab_pin.sym} 220 -1640 0 0 {name=l132 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 460 -1640 0 0 {name=M34 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 480 -1610 0 0 {name=l133 lab=VSS}
C {devices/lab_pin.sym} 440 -1640 0 0 {name=l134 lab=VCL}
C {devices/lab_pin.sym} 480 -1670 0 0 {name=l135 lab=steer5}
C {devices/lab_pin.sym} 480 -1640 0 0 {name=l136 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 720 -1640 0 0 {name=M35 W=6 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 -1610 0 0 {name=l137 lab=mid6}
C {devices/lab_pin.sym} 700 -1640 0 0 {name=l138 lab=gate6}
C {devices/lab_pin.sym} 740 -1670 0 0 {name=l139 lab=VDD}
C {devices/lab_pin.sym} 740 -1640 0 0 {name=l140 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 980 -1640 0 0 {name=M36 W=8 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1000 -1610 0 0 {name=l141 lab=steer6}
C {devices/lab_pin.sym} 960 -1640 0 0 {name=l142 lab=VBC}
C {devices/lab_pin.sym} 1000 -1670 0 0 {name=l143 lab=mid6}
C {devices/lab_pin.sym} 1000 -1640 0 0 {name=l144 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -1820 0 0 {name=M37 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -1790 0 0 {name=l145 lab=sel6}
C {devices/lab_pin.sym} 180 -1820 0 0 {name=l146 lab=TB1}
C {devices/lab_pin.sym} 220 -1850 0 0 {name=l147 lab=steer6}
C {devices/lab_pin.sym} 220 -1820 0 0 {name=l148 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 460 -1820 0 0 {name=M38 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 480 -1790 0 0 {name=l149 lab=VSS}
C {devices/lab_pin.sym} 440 -1820 0 0 {name=l150 lab=VCL}
C {devices/lab_pin.sym} 480 -1850 0 0 {name=l151 lab=steer6}
C {devices/lab_pin.sym} 480 -1820 0 0 {name=l152 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 720 -1820 0 0 {name=M39 W=6 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 -1790 0 0 {name=l153 lab=mid7}
C {devices/lab_pin.sym} 700 -1820 0 0 {name=l154 lab=gate7}
C {devices/lab_pin.sym} 740 -1850 0 0 {name=l155 lab=VDD}
C {devices/lab_pin.sym} 740 -1820 0 0 {name=l156 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 980 -1820 0 0 {name=M40 W=8 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1000 -1790 0 0 {name=l157 lab=steer7}
C {devices/lab_pin.sym} 960 -1820 0 0 {name=l158 lab=VBC}
C {devices/lab_pin.sym} 1000 -1850 0 0 {name=l159 lab=mid7}
C {devices/lab_pin.sym} 1000 -1820 0 0 {name=l160 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -2000 0 0 {name=M41 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -1970 0 0 {name=l161 lab=sel7}
C {devices/lab_pin.sym} 180 -2000 0 0 {name=l162 lab=TB2}
C {devices/lab_pin.sym} 220 -2030 0 0 {name=l163 lab=steer7}
C {devices/lab_pin.sym} 220 -2000 0 0 {name=l164 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 460 -2000 0 0 {name=M42 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 480 -1970 0 0 {name=l165 lab=VSS}
C {devices/lab_pin.sym} 440 -2000 0 0 {name=l166 lab=VCL}
C {devices/lab_pin.sym} 480 -2030 0 0 {name=l167 lab=steer7}
C {devices/lab_pin.sym} 480 -2000 0 0 {name=l168 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 720 -2000 0 0 {name=M43 W=6 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 -1970 0 0 {name=l169 lab=mid8}
C {devices/lab_pin.sym} 700 -2000 0 0 {name=l170 lab=gate8}
C {devices/lab_pin.sym} 740 -2030 0 0 {name=l171 lab=VDD}
C {devices/lab_pin.sym} 740 -2000 0 0 {name=l172 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 980 -2000 0 0 {name=M44 W=8 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1000 -1970 0 0 {name=l173 lab=steer8}
C {devices/lab_pin.sym} 960 -2000 0 0 {name=l174 lab=VBC}
C {devices/lab_pin.sym} 1000 -2030 0 0 {name=l175 lab=mid8}
C {devices/lab_pin.sym} 1000 -2000 0 0 {name=l176 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -2180 0 0 {name=M45 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -2150 0 0 {name=l177 lab=sel8}
C {devices/lab_pin.sym} 180 -2180 0 0 {name=l178 lab=TB3}
C {devices/lab_pin.sym} 220 -2210 0 0 {name=l179 lab=steer8}
C {devices/lab_pin.sym} 220 -2180 0 0 {name=l180 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 460 -2180 0 0 {name=M46 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 480 -2150 0 0 {name=l181 lab=VSS}
C {devices/lab_pin.sym} 440 -2180 0 0 {name=l182 lab=VCL}
C {devices/lab_pin.sym} 480 -2210 0 0 {name=l183 lab=steer8}
C {devices/lab_pin.sym} 480 -2180 0 0 {name=l184 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 720 -2180 0 0 {name=M47 W=6 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 -2150 0 0 {name=l185 lab=mid9}
C {devices/lab_pin.sym} 700 -2180 0 0 {name=l186 lab=gate9}
C {devices/lab_pin.sym} 740 -2210 0 0 {name=l187 lab=VDD}
C {devices/lab_pin.sym} 740 -2180 0 0 {name=l188 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 980 -2180 0 0 {name=M48 W=8 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1000 -2150 0 0 {name=l189 lab=steer9}
C {devices/lab_pin.sym} 960 -2180 0 0 {name=l190 lab=VBC}
C {devices/lab_pin.sym} 1000 -2210 0 0 {name=l191 lab=mid9}
C {devices/lab_pin.sym} 1000 -2180 0 0 {name=l192 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -2360 0 0 {name=M49 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -2330 0 0 {name=l193 lab=sel9}
C {devices/lab_pin.sym} 180 -2360 0 0 {name=l194 lab=TB4}
C {devices/lab_pin.sym} 220 -2390 0 0 {name=l195 lab=steer9}
C {devices/lab_pin.sym} 220 -2360 0 0 {name=l196 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 460 -2360 0 0 {name=M50 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 480 -2330 0 0 {name=l197 lab=VSS}
C {devices/lab_pin.sym} 440 -2360 0 0 {name=l198 lab=VCL}
C {devices/lab_pin.sym} 480 -2390 0 0 {name=l199 lab=steer9}
C {devices/lab_pin.sym} 480 -2360 0 0 {name=l200 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -920 0 0 {name=M51 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1260 -890 0 0 {name=l201 lab=VSS}
C {devices/lab_pin.sym} 1220 -920 0 0 {name=l202 lab=RP}
C {devices/lab_pin.sym} 1260 -950 0 0 {name=l203 lab=steer1}
C {devices/lab_pin.sym} 1260 -920 0 0 {name=l204 lab=VDD}
T {Dump switch, small so little channel charge reaches the bitline} 1180 -875 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -1100 0 0 {name=M52 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1260 -1070 0 0 {name=l205 lab=VSS}
C {devices/lab_pin.sym} 1220 -1100 0 0 {name=l206 lab=RP}
C {devices/lab_pin.sym} 1260 -1130 0 0 {name=l207 lab=steer2}
C {devices/lab_pin.sym} 1260 -1100 0 0 {name=l208 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -1280 0 0 {name=M53 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1260 -1250 0 0 {name=l209 lab=VSS}
C {devices/lab_pin.sym} 1220 -1280 0 0 {name=l210 lab=RP}
C {devices/lab_pin.sym} 1260 -1310 0 0 {name=l211 lab=steer3}
C {devices/lab_pin.sym} 1260 -1280 0 0 {name=l212 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -1460 0 0 {name=M54 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1260 -1430 0 0 {name=l213 lab=VSS}
C {devices/lab_pin.sym} 1220 -1460 0 0 {name=l214 lab=RP}
C {devices/lab_pin.sym} 1260 -1490 0 0 {name=l215 lab=steer4}
C {devices/lab_pin.sym} 1260 -1460 0 0 {name=l216 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -1640 0 0 {name=M55 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1260 -1610 0 0 {name=l217 lab=VSS}
C {devices/lab_pin.sym} 1220 -1640 0 0 {name=l218 lab=RP}
C {devices/lab_pin.sym} 1260 -1670 0 0 {name=l219 lab=steer5}
C {devices/lab_pin.sym} 1260 -1640 0 0 {name=l220 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -1820 0 0 {name=M56 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1260 -1790 0 0 {name=l221 lab=VSS}
C {devices/lab_pin.sym} 1220 -1820 0 0 {name=l222 lab=RP}
C {devices/lab_pin.sym} 1260 -1850 0 0 {name=l223 lab=steer6}
C {devices/lab_pin.sym} 1260 -1820 0 0 {name=l224 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -2000 0 0 {name=M57 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1260 -1970 0 0 {name=l225 lab=VSS}
C {devices/lab_pin.sym} 1220 -2000 0 0 {name=l226 lab=RP}
C {devices/lab_pin.sym} 1260 -2030 0 0 {name=l227 lab=steer7}
C {devices/lab_pin.sym} 1260 -2000 0 0 {name=l228 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -2180 0 0 {name=M58 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1260 -2150 0 0 {name=l229 lab=VSS}
C {devices/lab_pin.sym} 1220 -2180 0 0 {name=l230 lab=RP}
C {devices/lab_pin.sym} 1260 -2210 0 0 {name=l231 lab=steer8}
C {devices/lab_pin.sym} 1260 -2180 0 0 {name=l232 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -2360 0 0 {name=M59 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1260 -2330 0 0 {name=l233 lab=VSS}
C {devices/lab_pin.sym} 1220 -2360 0 0 {name=l234 lab=RP}
C {devices/lab_pin.sym} 1260 -2390 0 0 {name=l235 lab=steer9}
C {devices/lab_pin.sym} 1260 -2360 0 0 {name=l236 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -1790 0 0 {name=M60 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 -1760 0 0 {name=l240 lab=BL}
C {devices/lab_pin.sym} 1480 -1790 0 0 {name=l241 lab=RPB6}
C {devices/lab_pin.sym} 1520 -1820 0 0 {name=l242 lab=sel6}
C {devices/lab_pin.sym} 1520 -1790 0 0 {name=l243 lab=VDD}
T {Bitline switch of a coded unit, after its code switch, on its own gated RPB} 1440 -1745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -1970 0 0 {name=M61 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 -1940 0 0 {name=l244 lab=BL}
C {devices/lab_pin.sym} 1480 -1970 0 0 {name=l245 lab=RPB7}
C {devices/lab_pin.sym} 1520 -2000 0 0 {name=l246 lab=sel7}
C {devices/lab_pin.sym} 1520 -1970 0 0 {name=l247 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -2150 0 0 {name=M62 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 -2120 0 0 {name=l248 lab=BL}
C {devices/lab_pin.sym} 1480 -2150 0 0 {name=l249 lab=RPB8}
C {devices/lab_pin.sym} 1520 -2180 0 0 {name=l250 lab=sel8}
C {devices/lab_pin.sym} 1520 -2150 0 0 {name=l251 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -2330 0 0 {name=M63 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 -2300 0 0 {name=l252 lab=BL}
C {devices/lab_pin.sym} 1480 -2330 0 0 {name=l253 lab=RPB9}
C {devices/lab_pin.sym} 1520 -2360 0 0 {name=l254 lab=sel9}
C {devices/lab_pin.sym} 1520 -2330 0 0 {name=l255 lab=VDD}
C {devices/ipin.sym} 50 -3000 0 0 {name=p1 lab=VBP}
C {devices/ipin.sym} 50 -2980 0 0 {name=p2 lab=VBC}
C {devices/ipin.sym} 50 -2960 0 0 {name=p3 lab=VCL}
C {devices/ipin.sym} 50 -2940 0 0 {name=p4 lab=RP}
C {devices/ipin.sym} 50 -2920 0 0 {name=p5 lab=RPB}
C {devices/ipin.sym} 50 -2900 0 0 {name=p6 lab=T1}
C {devices/ipin.sym} 50 -2880 0 0 {name=p7 lab=T2}
C {devices/ipin.sym} 50 -2860 0 0 {name=p8 lab=T3}
C {devices/ipin.sym} 50 -2840 0 0 {name=p9 lab=T4}
C {devices/ipin.sym} 50 -2820 0 0 {name=p10 lab=TB1}
C {devices/ipin.sym} 50 -2800 0 0 {name=p11 lab=TB2}
C {devices/ipin.sym} 50 -2780 0 0 {name=p12 lab=TB3}
C {devices/ipin.sym} 50 -2760 0 0 {name=p13 lab=TB4}
C {devices/ipin.sym} 250 -2820 0 0 {name=p17 lab=RPB6}
C {devices/ipin.sym} 250 -2800 0 0 {name=p18 lab=RPB7}
C {devices/ipin.sym} 250 -2780 0 0 {name=p19 lab=RPB8}
C {devices/ipin.sym} 250 -2760 0 0 {name=p20 lab=RPB9}
C {devices/opin.sym} 50 -2740 0 0 {name=p14 lab=BL}
C {devices/iopin.sym} 50 -2720 0 0 {name=p15 lab=VDD}
C {devices/iopin.sym} 50 -2700 0 0 {name=p16 lab=VSS}
