* nr_colload: stand-in for the columns that hold no cell under test
* Each device is one column's device with m set to the number of columns it stands for, so the
* lump carries their current and loads every shared line as they do. mult gives the lump the
* mismatch of the average of those devices. The select sources meet at F, which the macro
* benches ground, and the wiring outside the cores stays in nr_ctrl.
.subckt nr_colload VBP VBC VCL RP RPB T1 T2 T3 T4 TB1 TB2 TB3 TB4 DIS CAPCLK
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ F VDD VSS cols=15

* UNITS ON VBP
* The five units whose source gates sit on VBP, all columns together
xsrc mid VBP VDD VDD sky130_fd_pr__pfet_01v8 l=2 w=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 m={5*cols} mult={5*cols}
xcas steer VBC mid VDD sky130_fd_pr__pfet_01v8 l=0.5 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0363 nrs=0.0363 m={5*cols} mult={5*cols}
xsw BL RPB steer VDD sky130_fd_pr__pfet_01v8 l=0.15 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 m={5*cols} mult={5*cols}
xclamp VSS VCL steer VDD sky130_fd_pr__pfet_01v8 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 m={5*cols} mult={5*cols}
xdump VSS RP steer VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 m={5*cols} mult={5*cols}

* CODED UNITS
xunit6 VBP VBC VCL RP RPB T1 TB1 BL VDD VSS nr_colload_unit cols={cols}
xunit7 VBP VBC VCL RP RPB T2 TB2 BL VDD VSS nr_colload_unit cols={cols}
xunit8 VBP VBC VCL RP RPB T3 TB3 BL VDD VSS nr_colload_unit cols={cols}
xunit9 VBP VBC VCL RP RPB T4 TB4 BL VDD VSS nr_colload_unit cols={cols}

* SELECT AND DISCHARGE
xsel0 BL WL0 F VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.8 ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0.3625 nrs=0.3625 m={cols} mult={cols}
xsel1 BL WL1 F VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.8 ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0.3625 nrs=0.3625 m={cols} mult={cols}
xsel2 BL WL2 F VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.8 ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0.3625 nrs=0.3625 m={cols} mult={cols}
xsel3 BL WL3 F VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.8 ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0.3625 nrs=0.3625 m={cols} mult={cols}
xsel4 BL WL4 F VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.8 ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0.3625 nrs=0.3625 m={cols} mult={cols}
xsel5 BL WL5 F VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.8 ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0.3625 nrs=0.3625 m={cols} mult={cols}
xsel6 BL WL6 F VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.8 ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0.3625 nrs=0.3625 m={cols} mult={cols}
xsel7 BL WL7 F VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.8 ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0.3625 nrs=0.3625 m={cols} mult={cols}
xsel8 BL WL8 F VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.8 ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0.3625 nrs=0.3625 m={cols} mult={cols}
xsel9 BL WL9 F VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.8 ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0.3625 nrs=0.3625 m={cols} mult={cols}
xsel10 BL WL10 F VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.8 ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0.3625 nrs=0.3625 m={cols} mult={cols}
xsel11 BL WL11 F VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.8 ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0.3625 nrs=0.3625 m={cols} mult={cols}
xsel12 BL WL12 F VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.8 ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0.3625 nrs=0.3625 m={cols} mult={cols}
xsel13 BL WL13 F VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.8 ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0.3625 nrs=0.3625 m={cols} mult={cols}
xsel14 BL WL14 F VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.8 ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0.3625 nrs=0.3625 m={cols} mult={cols}
xsel15 BL WL15 F VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.8 ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0.3625 nrs=0.3625 m={cols} mult={cols}
xdis BL DIS VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 m={cols} mult={cols}

* SENSE
xsp1 BLB BL VDD VDD sky130_fd_pr__pfet_01v8 l=1 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 m={cols} mult={cols}
xsn1 BLB BL VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 m={cols} mult={cols}
xsp2 SO BLB VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 m={cols} mult={cols}
xsn2 SO BLB VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 m={cols} mult={cols}

* CAPTURE
xcap CAPCLK SO VSS VDD nr_colload_flop cols={cols}

* COLUMN WIRING
* Written by tools/standin_wiring.py from one extracted nr_colcore. Coupling between
* carried lines and to the steer nodes is kept, everything else goes to VSS.
cwire0 BL DIS {0.18f*cols}
cwire2 BL RPB {1.27f*cols}
cwire4 BL T1 {0.10f*cols}
cwire5 BL T2 {0.10f*cols}
cwire6 BL T3 {0.10f*cols}
cwire7 BL T4 {0.11f*cols}
cwire8 BL TB1 {0.10f*cols}
cwire9 BL TB2 {0.10f*cols}
cwire10 BL TB3 {0.10f*cols}
cwire11 BL TB4 {0.10f*cols}
cwire14 BL VSS {15.69f*cols}
cwire15 BL WL0 {0.16f*cols}
cwire16 BL WL1 {0.13f*cols}
cwire17 BL WL10 {0.13f*cols}
cwire18 BL WL11 {0.13f*cols}
cwire19 BL WL12 {0.13f*cols}
cwire20 BL WL13 {0.13f*cols}
cwire21 BL WL14 {0.13f*cols}
cwire22 BL WL15 {0.13f*cols}
cwire23 BL WL2 {0.13f*cols}
cwire24 BL WL3 {0.13f*cols}
cwire25 BL WL4 {0.13f*cols}
cwire26 BL WL5 {0.13f*cols}
cwire27 BL WL6 {0.13f*cols}
cwire28 BL WL7 {0.13f*cols}
cwire29 BL WL8 {0.13f*cols}
cwire30 BL WL9 {0.13f*cols}
cwire31 BL steer {4.27f*cols}
cwire33 DIS VSS {2.58f*cols}
cwire34 DIS WL0 {0.28f*cols}
cwire35 RP RPB {0.10f*cols}
cwire36 RP TB1 {0.09f*cols}
cwire37 RP TB2 {0.09f*cols}
cwire38 RP TB3 {0.10f*cols}
cwire39 RP TB4 {0.10f*cols}
cwire41 RP VBP {0.06f*cols}
cwire42 RP VCL {0.27f*cols}
cwire43 RP VSS {14.22f*cols}
cwire44 RP steer {1.38f*cols}
cwire50 RPB VBC {0.07f*cols}
cwire51 RPB VBP {0.28f*cols}
cwire52 RPB VCL {0.06f*cols}
cwire53 RPB VSS {8.73f*cols}
cwire54 RPB steer {1.29f*cols}
cwire55 SO VSS {0.54f*cols}
cwire58 T1 TB1 {1.79f*cols}
cwire59 T1 TB2 {1.00f*cols}
cwire60 T1 VBP {0.15f*cols}
cwire61 T1 VSS {1.44f*cols}
cwire64 T2 TB1 {0.06f*cols}
cwire65 T2 TB2 {1.78f*cols}
cwire66 T2 TB3 {1.00f*cols}
cwire67 T2 VBP {0.14f*cols}
cwire68 T2 VSS {1.45f*cols}
cwire70 T3 TB1 {0.05f*cols}
cwire71 T3 TB2 {0.05f*cols}
cwire72 T3 TB3 {1.78f*cols}
cwire73 T3 TB4 {1.00f*cols}
cwire74 T3 VBP {0.13f*cols}
cwire75 T3 VSS {1.48f*cols}
cwire76 T4 TB1 {0.06f*cols}
cwire77 T4 TB2 {0.06f*cols}
cwire78 T4 TB3 {0.05f*cols}
cwire79 T4 TB4 {1.78f*cols}
cwire81 T4 VBP {0.14f*cols}
cwire83 T4 VSS {2.20f*cols}
cwire85 TB1 TB2 {0.12f*cols}
cwire86 TB1 TB3 {1.00f*cols}
cwire87 TB1 TB4 {0.05f*cols}
cwire88 TB1 VBP {0.10f*cols}
cwire90 TB1 VSS {3.26f*cols}
cwire91 TB1 WL15 {0.65f*cols}
cwire92 TB1 steer {0.32f*cols}
cwire93 TB2 TB3 {0.20f*cols}
cwire94 TB2 TB4 {0.45f*cols}
cwire95 TB2 VBP {0.14f*cols}
cwire96 TB2 VCL {1.16f*cols}
cwire97 TB2 VSS {3.05f*cols}
cwire98 TB2 steer {0.21f*cols}
cwire99 TB3 TB4 {2.55f*cols}
cwire100 TB3 VBP {0.14f*cols}
cwire101 TB3 VCL {0.38f*cols}
cwire102 TB3 VSS {2.80f*cols}
cwire103 TB3 steer {0.30f*cols}
cwire104 TB4 VBP {0.14f*cols}
cwire105 TB4 VCL {3.01f*cols}
cwire106 TB4 VSS {2.53f*cols}
cwire107 TB4 steer {0.24f*cols}
cwire108 VBC VBP {2.26f*cols}
cwire109 VBC VCL {1.91f*cols}
cwire110 VBC VSS {9.36f*cols}
cwire111 VBC steer {2.70f*cols}
cwire112 VBP VCL {0.07f*cols}
cwire113 VBP VSS {21.33f*cols}
cwire117 VBP steer {0.66f*cols}
cwire118 VCL VSS {8.00f*cols}
cwire119 VCL steer {0.68f*cols}
cwire120 WL0 VSS {1.29f*cols}
cwire121 WL0 WL1 {0.78f*cols}
cwire122 WL1 VSS {1.01f*cols}
cwire123 WL1 WL2 {0.78f*cols}
cwire124 WL10 VSS {1.01f*cols}
cwire125 WL10 WL11 {0.78f*cols}
cwire126 WL10 WL9 {0.78f*cols}
cwire127 WL11 VSS {1.01f*cols}
cwire128 WL11 WL12 {0.78f*cols}
cwire129 WL12 VSS {1.01f*cols}
cwire130 WL12 WL13 {0.78f*cols}
cwire131 WL13 VSS {1.01f*cols}
cwire132 WL13 WL14 {0.78f*cols}
cwire133 WL14 VSS {1.01f*cols}
cwire134 WL14 WL15 {0.78f*cols}
cwire135 WL15 VSS {1.07f*cols}
cwire136 WL2 VSS {1.01f*cols}
cwire137 WL2 WL3 {0.78f*cols}
cwire138 WL3 VSS {1.01f*cols}
cwire139 WL3 WL4 {0.78f*cols}
cwire140 WL4 VSS {1.01f*cols}
cwire141 WL4 WL5 {0.78f*cols}
cwire142 WL5 VSS {1.01f*cols}
cwire143 WL5 WL6 {0.78f*cols}
cwire144 WL6 VSS {1.01f*cols}
cwire145 WL6 WL7 {0.78f*cols}
cwire146 WL7 VSS {1.01f*cols}
cwire147 WL7 WL8 {0.78f*cols}
cwire148 WL8 VSS {1.01f*cols}
cwire149 WL8 WL9 {0.78f*cols}
cwire150 WL9 VSS {1.01f*cols}
cwire151 steer VSS {27.95f*cols}
.ends nr_colload

* One coded unit of every column: gate switch, pull-up and the steered source
.subckt nr_colload_unit VBP VBC VCL RP RPB T TB BL VDD VSS cols=15
xpass gate T VBP VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 m={cols} mult={cols}
xpassb gate TB VBP VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 m={cols} mult={cols}
xpark gate T VDD VDD sky130_fd_pr__pfet_01v8 l=1 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 m={cols} mult={cols}
xsrc mid gate VDD VDD sky130_fd_pr__pfet_01v8 l=2 w=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 m={cols} mult={cols}
xcas steer VBC mid VDD sky130_fd_pr__pfet_01v8 l=0.5 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0363 nrs=0.0363 m={cols} mult={cols}
xcode sel TB steer VDD sky130_fd_pr__pfet_01v8 l=0.15 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 m={cols} mult={cols}
xsw BL RPB sel VDD sky130_fd_pr__pfet_01v8 l=0.15 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 m={cols} mult={cols}
xclamp VSS VCL steer VDD sky130_fd_pr__pfet_01v8 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 m={cols} mult={cols}
xdump VSS RP steer VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 m={cols} mult={cols}
.ends nr_colload_unit

* The capture flop of every column, sky130_fd_sc_hd__dfxtp_1 device for device
* ngspice drops m on an instance of a standard cell, so the cell's own transistors are
* repeated here with m on each. They keep the kit cell's netlist, without junction areas.
.subckt nr_colload_flop CLK D VSS VDD cols=15
X0 n891_413 n193_47 n975_413 VDD sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u m={cols}
X1 n1059_315 n891_413 VSS VSS sky130_fd_pr__nfet_01v8 w=650000u l=150000u m={cols}
X2 n466_413 n27_47 n561_413 VDD sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u m={cols}
X3 n634_159 n27_47 n891_413 VDD sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u m={cols}
X4 n381_47 n193_47 n466_413 VDD sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u m={cols}
X5 VDD D n381_47 VDD sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u m={cols}
X6 VDD n466_413 n634_159 VDD sky130_fd_pr__pfet_01v8_hvt w=750000u l=150000u m={cols}
X7 VSS n466_413 n634_159 VSS sky130_fd_pr__nfet_01v8 w=640000u l=150000u m={cols}
X8 n1017_47 n1059_315 VSS VSS sky130_fd_pr__nfet_01v8 w=420000u l=150000u m={cols}
X9 n1059_315 n891_413 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u m={cols}
X10 n561_413 n634_159 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u m={cols}
X11 VDD n1059_315 Q VDD sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u m={cols}
X12 n891_413 n27_47 n1017_47 VSS sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u m={cols}
X13 n634_159 n193_47 n891_413 VSS sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u m={cols}
X14 n592_47 n634_159 VSS VSS sky130_fd_pr__nfet_01v8 w=420000u l=150000u m={cols}
X15 n466_413 n193_47 n592_47 VSS sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u m={cols}
X16 VSS n27_47 n193_47 VSS sky130_fd_pr__nfet_01v8 w=420000u l=150000u m={cols}
X17 n381_47 n27_47 n466_413 VSS sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u m={cols}
X18 n27_47 CLK VSS VSS sky130_fd_pr__nfet_01v8 w=420000u l=150000u m={cols}
X19 n27_47 CLK VDD VDD sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u m={cols}
X20 VDD n27_47 n193_47 VDD sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u m={cols}
X21 VSS D n381_47 VSS sky130_fd_pr__nfet_01v8 w=420000u l=150000u m={cols}
X22 n975_413 n1059_315 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u m={cols}
X23 VSS n1059_315 Q VSS sky130_fd_pr__nfet_01v8 w=650000u l=150000u m={cols}
.ends nr_colload_flop
