v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 50 -3000 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} 50 -2980 0 0 {name=p2 lab=RE}
C {devices/ipin.sym} 50 -2960 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} 50 -2940 0 0 {name=p4 lab=PSEL0}
C {devices/ipin.sym} 50 -2920 0 0 {name=p5 lab=PSEL1}
C {devices/ipin.sym} 50 -2900 0 0 {name=p6 lab=VBND}
C {devices/opin.sym} 50 -2880 0 0 {name=p7 lab=RP0}
C {devices/opin.sym} 50 -2860 0 0 {name=p8 lab=TAP}
C {devices/iopin.sym} 50 -2840 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} 50 -2820 0 0 {name=p10 lab=VSS}
C {sky130_stdcells/dfrtp_1.sym} 300 -1000 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 210 -1020 0 0 {name=l1 lab=CLK}
C {devices/lab_pin.sym} 210 -1000 0 0 {name=l2 lab=RE}
C {devices/lab_pin.sym} 210 -980 0 0 {name=l3 lab=clear_b}
C {devices/lab_pin.sym} 390 -1020 0 0 {name=l4 lab=RP0}
C {sky130_stdcells/and2b_1.sym} 600 -1000 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 540 -1020 0 0 {name=l5 lab=TAP}
C {devices/lab_pin.sym} 540 -980 0 0 {name=l6 lab=EN}
C {devices/lab_pin.sym} 660 -1000 0 0 {name=l7 lab=clear_raw}
T {Holds the clear for a gate delay after the tap falls, so that both latches of x1 reset} 540 -940 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 800 -1000 0 0 {name=x4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 760 -1000 0 0 {name=l301 lab=clear_raw}
C {devices/lab_pin.sym} 840 -1000 0 0 {name=l302 lab=clear_late}
C {sky130_stdcells/and2_1.sym} 1000 -1000 0 0 {name=x5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 940 -1020 0 0 {name=l303 lab=clear_raw}
C {devices/lab_pin.sym} 940 -980 0 0 {name=l304 lab=clear_late}
C {devices/lab_pin.sym} 1060 -1000 0 0 {name=l305 lab=clear_b}
C {sky130_fd_pr/pfet_01v8.sym} 200 -740 0 0 {name=M1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -710 0 0 {name=l8 lab=ramp1}
C {devices/lab_pin.sym} 180 -740 0 0 {name=l9 lab=RP0}
C {devices/lab_pin.sym} 220 -770 0 0 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 220 -740 0 0 {name=l11 lab=VDD}
T {Resets every ramp as RP0 falls} 140 -695 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -560 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -590 0 0 {name=l12 lab=ramp1}
C {devices/lab_pin.sym} 180 -560 0 0 {name=l13 lab=RP0}
C {devices/lab_pin.sym} 220 -530 0 0 {name=l14 lab=foot1}
C {devices/lab_pin.sym} 220 -560 0 0 {name=l15 lab=VSS}
T {Switch above the sink, so no source swing couples into VBND} 140 -515 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -380 0 0 {name=M3 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -410 0 0 {name=l16 lab=foot1}
C {devices/lab_pin.sym} 180 -380 0 0 {name=l17 lab=VBND}
C {devices/lab_pin.sym} 220 -350 0 0 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 220 -380 0 0 {name=l19 lab=VSS}
T {Same as the VBND diode, 1 uA} 140 -335 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 -430 0 0 {name=C1 model=cap_mim_m3_1 W=1.69 L=1.69 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 -460 0 0 {name=l20 lab=ramp1}
C {devices/lab_pin.sym} 320 -400 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l22 lab=delay1}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l23 lab=ramp1}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l24 lab=VDD}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l25 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=M5 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l26 lab=delay1}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l27 lab=ramp1}
C {devices/lab_pin.sym} 220 -70 0 0 {name=l28 lab=VSS}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l29 lab=VSS}
T {Long NMOS limits crowbar on the slow ramp} 140 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 -740 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 480 -710 0 0 {name=l30 lab=ramp2}
C {devices/lab_pin.sym} 440 -740 0 0 {name=l31 lab=RP0}
C {devices/lab_pin.sym} 480 -770 0 0 {name=l32 lab=VDD}
C {devices/lab_pin.sym} 480 -740 0 0 {name=l33 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 580 -740 0 0 {name=M7 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 600 -710 0 0 {name=l34 lab=ramp2}
C {devices/lab_pin.sym} 560 -740 0 0 {name=l35 lab=delay1}
C {devices/lab_pin.sym} 600 -770 0 0 {name=l36 lab=VDD}
C {devices/lab_pin.sym} 600 -740 0 0 {name=l37 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 460 -560 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 480 -590 0 0 {name=l38 lab=ramp2}
C {devices/lab_pin.sym} 440 -560 0 0 {name=l39 lab=delay1}
C {devices/lab_pin.sym} 480 -530 0 0 {name=l40 lab=foot2}
C {devices/lab_pin.sym} 480 -560 0 0 {name=l41 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 460 -380 0 0 {name=M9 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 480 -410 0 0 {name=l42 lab=foot2}
C {devices/lab_pin.sym} 440 -380 0 0 {name=l43 lab=VBND}
C {devices/lab_pin.sym} 480 -350 0 0 {name=l44 lab=VSS}
C {devices/lab_pin.sym} 480 -380 0 0 {name=l45 lab=VSS}
T {Two sinks, 2 uA: the smallest MIM at 1 uA is slower than this step} 400 -335 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 -300 0 0 {name=M10 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 -330 0 0 {name=l46 lab=foot2}
C {devices/lab_pin.sym} 500 -300 0 0 {name=l47 lab=VBND}
C {devices/lab_pin.sym} 540 -270 0 0 {name=l48 lab=VSS}
C {devices/lab_pin.sym} 540 -300 0 0 {name=l49 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 -430 0 0 {name=C2 model=cap_mim_m3_1 W=1.3 L=1.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 580 -460 0 0 {name=l50 lab=ramp2}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l51 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 460 -200 0 0 {name=M11 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 480 -170 0 0 {name=l52 lab=delay2}
C {devices/lab_pin.sym} 440 -200 0 0 {name=l53 lab=ramp2}
C {devices/lab_pin.sym} 480 -230 0 0 {name=l54 lab=VDD}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l55 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 460 -100 0 0 {name=M12 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 480 -130 0 0 {name=l56 lab=delay2}
C {devices/lab_pin.sym} 440 -100 0 0 {name=l57 lab=ramp2}
C {devices/lab_pin.sym} 480 -70 0 0 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l59 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 720 -740 0 0 {name=M13 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 -710 0 0 {name=l60 lab=ramp3}
C {devices/lab_pin.sym} 700 -740 0 0 {name=l61 lab=RP0}
C {devices/lab_pin.sym} 740 -770 0 0 {name=l62 lab=VDD}
C {devices/lab_pin.sym} 740 -740 0 0 {name=l63 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 840 -740 0 0 {name=M14 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 -710 0 0 {name=l64 lab=ramp3}
C {devices/lab_pin.sym} 820 -740 0 0 {name=l65 lab=delay2}
C {devices/lab_pin.sym} 860 -770 0 0 {name=l66 lab=VDD}
C {devices/lab_pin.sym} 860 -740 0 0 {name=l67 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 720 -560 0 0 {name=M15 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 -590 0 0 {name=l68 lab=ramp3}
C {devices/lab_pin.sym} 700 -560 0 0 {name=l69 lab=delay2}
C {devices/lab_pin.sym} 740 -530 0 0 {name=l70 lab=foot3}
C {devices/lab_pin.sym} 740 -560 0 0 {name=l71 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 -380 0 0 {name=M16 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 -410 0 0 {name=l72 lab=foot3}
C {devices/lab_pin.sym} 700 -380 0 0 {name=l73 lab=VBND}
C {devices/lab_pin.sym} 740 -350 0 0 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 740 -380 0 0 {name=l75 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 -300 0 0 {name=M17 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 -330 0 0 {name=l76 lab=foot3}
C {devices/lab_pin.sym} 760 -300 0 0 {name=l77 lab=VBND}
C {devices/lab_pin.sym} 800 -270 0 0 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 800 -300 0 0 {name=l79 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 -430 0 0 {name=C3 model=cap_mim_m3_1 W=1.81 L=1.81 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 -460 0 0 {name=l80 lab=ramp3}
C {devices/lab_pin.sym} 840 -400 0 0 {name=l81 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 720 -200 0 0 {name=M18 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 -170 0 0 {name=l82 lab=delay3}
C {devices/lab_pin.sym} 700 -200 0 0 {name=l83 lab=ramp3}
C {devices/lab_pin.sym} 740 -230 0 0 {name=l84 lab=VDD}
C {devices/lab_pin.sym} 740 -200 0 0 {name=l85 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 720 -100 0 0 {name=M19 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 -130 0 0 {name=l86 lab=delay3}
C {devices/lab_pin.sym} 700 -100 0 0 {name=l87 lab=ramp3}
C {devices/lab_pin.sym} 740 -70 0 0 {name=l88 lab=VSS}
C {devices/lab_pin.sym} 740 -100 0 0 {name=l89 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 980 -740 0 0 {name=M20 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1000 -710 0 0 {name=l90 lab=ramp4}
C {devices/lab_pin.sym} 960 -740 0 0 {name=l91 lab=RP0}
C {devices/lab_pin.sym} 1000 -770 0 0 {name=l92 lab=VDD}
C {devices/lab_pin.sym} 1000 -740 0 0 {name=l93 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -740 0 0 {name=M21 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 -710 0 0 {name=l94 lab=ramp4}
C {devices/lab_pin.sym} 1080 -740 0 0 {name=l95 lab=delay3}
C {devices/lab_pin.sym} 1120 -770 0 0 {name=l96 lab=VDD}
C {devices/lab_pin.sym} 1120 -740 0 0 {name=l97 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 980 -560 0 0 {name=M22 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1000 -590 0 0 {name=l98 lab=ramp4}
C {devices/lab_pin.sym} 960 -560 0 0 {name=l99 lab=delay3}
C {devices/lab_pin.sym} 1000 -530 0 0 {name=l100 lab=foot4}
C {devices/lab_pin.sym} 1000 -560 0 0 {name=l101 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 980 -380 0 0 {name=M23 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1000 -410 0 0 {name=l102 lab=foot4}
C {devices/lab_pin.sym} 960 -380 0 0 {name=l103 lab=VBND}
C {devices/lab_pin.sym} 1000 -350 0 0 {name=l104 lab=VSS}
C {devices/lab_pin.sym} 1000 -380 0 0 {name=l105 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -430 0 0 {name=C4 model=cap_mim_m3_1 W=1.17 L=1.17 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -460 0 0 {name=l106 lab=ramp4}
C {devices/lab_pin.sym} 1100 -400 0 0 {name=l107 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 980 -200 0 0 {name=M24 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1000 -170 0 0 {name=l108 lab=delay4}
C {devices/lab_pin.sym} 960 -200 0 0 {name=l109 lab=ramp4}
C {devices/lab_pin.sym} 1000 -230 0 0 {name=l110 lab=VDD}
C {devices/lab_pin.sym} 1000 -200 0 0 {name=l111 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 980 -100 0 0 {name=M25 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1000 -130 0 0 {name=l112 lab=delay4}
C {devices/lab_pin.sym} 960 -100 0 0 {name=l113 lab=ramp4}
C {devices/lab_pin.sym} 1000 -70 0 0 {name=l114 lab=VSS}
C {devices/lab_pin.sym} 1000 -100 0 0 {name=l115 lab=VSS}
C {sky130_stdcells/mux4_1.sym} 1400 -200 0 0 {name=x3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1360 -260 0 0 {name=l116 lab=delay1}
C {devices/lab_pin.sym} 1360 -220 0 0 {name=l117 lab=delay2}
C {devices/lab_pin.sym} 1360 -180 0 0 {name=l118 lab=delay3}
C {devices/lab_pin.sym} 1360 -140 0 0 {name=l119 lab=delay4}
C {devices/lab_pin.sym} 1360 -100 0 0 {name=l120 lab=PSEL0}
C {devices/lab_pin.sym} 1360 -70 0 0 {name=l121 lab=PSEL1}
C {devices/lab_pin.sym} 1440 -200 0 0 {name=l122 lab=TAP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 -2800 0 0 {name=C5 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 -2830 0 0 {name=l200 lab=VBND}
C {devices/lab_pin.sym} 320 -2770 0 0 {name=l201 lab=VSS}
T {Holds VBND against the reset kick of the starving gates, so pulses at 40 MHz repeat} 360 -2810 0 0 0.2 0.2 {}
