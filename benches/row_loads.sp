* nr_idlerows: stand-in for rows 2 to 15 while A1 to A3 are held low
* The decoders and the input stages of the drivers of the seven even rows and of the seven
* odd rows each become one lump of their transistors with m=7, so WLEN, AN0 and AQ0 carry the
* gates of all fourteen rows. Each idle wordline keeps its own output stage, so a kick from
* a neighbouring line meets the same driver as in nr_ctrl. The lumps take the static inputs
* of rows 2 and 3, so A1 to A3 carry fewer gates than in nr_ctrl, which does not matter
* while they are held.
.subckt nr_idlerows AQ0 AQ1 AQ2 AQ3 AN0 AN1 AN2 AN3 WLEN
+ WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS

* INPUT STAGES
xeven AN0 AQ1 AN2 AN3 WLEN WLBE VDD VSS nr_rowlump rows=7
xodd AQ0 AQ1 AN2 AN3 WLEN WLBO VDD VSS nr_rowlump rows=7

* OUTPUT STAGES
XP2 WL2 WLBE VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933
XN2 WL2 WLBE VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.75 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nrd=0.3867 nrs=0.3867
XP3 WL3 WLBO VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933
XN3 WL3 WLBO VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.75 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nrd=0.3867 nrs=0.3867
XP4 WL4 WLBE VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933
XN4 WL4 WLBE VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.75 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nrd=0.3867 nrs=0.3867
XP5 WL5 WLBO VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933
XN5 WL5 WLBO VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.75 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nrd=0.3867 nrs=0.3867
XP6 WL6 WLBE VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933
XN6 WL6 WLBE VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.75 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nrd=0.3867 nrs=0.3867
XP7 WL7 WLBO VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933
XN7 WL7 WLBO VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.75 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nrd=0.3867 nrs=0.3867
XP8 WL8 WLBE VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933
XN8 WL8 WLBE VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.75 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nrd=0.3867 nrs=0.3867
XP9 WL9 WLBO VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933
XN9 WL9 WLBO VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.75 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nrd=0.3867 nrs=0.3867
XP10 WL10 WLBE VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933
XN10 WL10 WLBE VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.75 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nrd=0.3867 nrs=0.3867
XP11 WL11 WLBO VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933
XN11 WL11 WLBO VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.75 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nrd=0.3867 nrs=0.3867
XP12 WL12 WLBE VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933
XN12 WL12 WLBE VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.75 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nrd=0.3867 nrs=0.3867
XP13 WL13 WLBO VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933
XN13 WL13 WLBO VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.75 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nrd=0.3867 nrs=0.3867
XP14 WL14 WLBE VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933
XN14 WL14 WLBE VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.75 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nrd=0.3867 nrs=0.3867
XP15 WL15 WLBO VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933
XN15 WL15 WLBO VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.75 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nrd=0.3867 nrs=0.3867
.ends nr_idlerows

* nr_rowlump: decoder and driver input stage of several rows with the same inputs
.subckt nr_rowlump A B C D WLEN WLB VDD VSS rows=7

* DECODER
* The transistors of sky130_fd_sc_hd__and4_1
X0 n197_47 C n303_47 VSS sky130_fd_pr__nfet_01v8 w=420000u l=150000u m={rows}
X1 n303_47 D VSS VSS sky130_fd_pr__nfet_01v8 w=420000u l=150000u m={rows}
X2 VSS n27_47 SEL VSS sky130_fd_pr__nfet_01v8 w=650000u l=150000u m={rows}
X3 n27_47 D VDD VDD sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u m={rows}
X4 VDD C n27_47 VDD sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u m={rows}
X5 n109_47 B n197_47 VSS sky130_fd_pr__nfet_01v8 w=420000u l=150000u m={rows}
X6 VDD n27_47 SEL VDD sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u m={rows}
X7 VDD A n27_47 VDD sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u m={rows}
X8 n27_47 B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u m={rows}
X9 n27_47 A n109_47 VSS sky130_fd_pr__nfet_01v8 w=420000u l=150000u m={rows}

* DRIVER INPUT STAGE
* M1 to M4 of nr_wldrv
XM1 WLB SEL VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 m={rows} mult={rows}
XM2 WLB WLEN VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 m={rows} mult={rows}
XM3 WLB SEL STACK VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 m={rows} mult={rows}
XM4 STACK WLEN VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 m={rows} mult={rows}
.ends nr_rowlump
