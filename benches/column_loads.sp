* nr_colload: stand-in for the columns that hold no cell under test
* Each device is one column's device with m set to the number of columns it stands for, so the
* lump carries their current and loads every shared line as they do. mult gives the lump the
* mismatch of the average of those devices. The select sources meet at F, which the macro
* benches ground, and the wiring outside the cores stays in nr_ctrl.
.subckt nr_colload VBP VBC VCL RP RPB T1 T2 T3 T4 TB1 TB2 TB3 TB4 RPB6 RPB7 RPB8 RPB9 DIS CAPCLK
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
xunit6 VBP VBC VCL RP RPB6 T1 TB1 BL VDD VSS nr_colload_unit cols={cols}
xunit7 VBP VBC VCL RP RPB7 T2 TB2 BL VDD VSS nr_colload_unit cols={cols}
xunit8 VBP VBC VCL RP RPB8 T3 TB3 BL VDD VSS nr_colload_unit cols={cols}
xunit9 VBP VBC VCL RP RPB9 T4 TB4 BL VDD VSS nr_colload_unit cols={cols}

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
cwire2 BL RPB {1.07f*cols}
cwire3 BL RPB6 {0.06f*cols}
cwire4 BL RPB7 {0.06f*cols}
cwire5 BL RPB8 {0.06f*cols}
cwire6 BL RPB9 {0.06f*cols}
cwire8 BL T1 {0.10f*cols}
cwire9 BL T2 {0.10f*cols}
cwire10 BL T3 {0.10f*cols}
cwire11 BL T4 {0.11f*cols}
cwire12 BL TB1 {0.10f*cols}
cwire13 BL TB2 {0.10f*cols}
cwire14 BL TB3 {0.10f*cols}
cwire15 BL TB4 {0.10f*cols}
cwire18 BL VSS {15.67f*cols}
cwire19 BL WL0 {0.16f*cols}
cwire20 BL WL1 {0.13f*cols}
cwire21 BL WL10 {0.13f*cols}
cwire22 BL WL11 {0.13f*cols}
cwire23 BL WL12 {0.13f*cols}
cwire24 BL WL13 {0.13f*cols}
cwire25 BL WL14 {0.13f*cols}
cwire26 BL WL15 {0.13f*cols}
cwire27 BL WL2 {0.13f*cols}
cwire28 BL WL3 {0.13f*cols}
cwire29 BL WL4 {0.13f*cols}
cwire30 BL WL5 {0.13f*cols}
cwire31 BL WL6 {0.13f*cols}
cwire32 BL WL7 {0.13f*cols}
cwire33 BL WL8 {0.13f*cols}
cwire34 BL WL9 {0.13f*cols}
cwire35 BL steer {4.26f*cols}
cwire37 DIS VSS {2.58f*cols}
cwire38 DIS WL0 {0.28f*cols}
cwire39 RP RPB {0.08f*cols}
cwire44 RP TB1 {0.09f*cols}
cwire45 RP TB2 {0.09f*cols}
cwire46 RP TB3 {0.10f*cols}
cwire47 RP TB4 {0.10f*cols}
cwire49 RP VBP {0.06f*cols}
cwire50 RP VCL {0.27f*cols}
cwire51 RP VSS {14.20f*cols}
cwire52 RP steer {1.38f*cols}
cwire53 RPB RPB6 {6.39f*cols}
cwire54 RPB RPB7 {0.09f*cols}
cwire55 RPB RPB8 {0.08f*cols}
cwire56 RPB RPB9 {0.10f*cols}
cwire62 RPB VBC {0.06f*cols}
cwire63 RPB VBP {0.07f*cols}
cwire65 RPB VSS {4.65f*cols}
cwire66 RPB steer {1.16f*cols}
cwire67 RPB6 RPB7 {5.72f*cols}
cwire68 RPB6 RPB8 {0.05f*cols}
cwire69 RPB6 RPB9 {0.06f*cols}
cwire74 RPB6 VSS {1.32f*cols}
cwire75 RPB6 steer {0.28f*cols}
cwire76 RPB7 RPB8 {4.91f*cols}
cwire77 RPB7 RPB9 {0.06f*cols}
cwire82 RPB7 VSS {1.35f*cols}
cwire83 RPB7 steer {0.23f*cols}
cwire84 RPB8 RPB9 {4.12f*cols}
cwire89 RPB8 VSS {1.50f*cols}
cwire90 RPB8 steer {0.19f*cols}
cwire92 RPB9 VBC {0.05f*cols}
cwire93 RPB9 VBP {0.31f*cols}
cwire95 RPB9 VSS {2.83f*cols}
cwire96 RPB9 steer {0.15f*cols}
cwire97 SO VSS {0.54f*cols}
cwire100 T1 TB1 {1.79f*cols}
cwire101 T1 TB2 {1.00f*cols}
cwire102 T1 VBP {0.16f*cols}
cwire103 T1 VSS {1.44f*cols}
cwire106 T2 TB1 {0.06f*cols}
cwire107 T2 TB2 {1.78f*cols}
cwire108 T2 TB3 {1.00f*cols}
cwire109 T2 VBP {0.14f*cols}
cwire110 T2 VSS {1.45f*cols}
cwire112 T3 TB1 {0.05f*cols}
cwire113 T3 TB2 {0.05f*cols}
cwire114 T3 TB3 {1.78f*cols}
cwire115 T3 TB4 {1.00f*cols}
cwire116 T3 VBP {0.14f*cols}
cwire117 T3 VSS {1.48f*cols}
cwire118 T4 TB1 {0.06f*cols}
cwire119 T4 TB2 {0.06f*cols}
cwire120 T4 TB3 {0.05f*cols}
cwire121 T4 TB4 {1.79f*cols}
cwire123 T4 VBP {0.14f*cols}
cwire125 T4 VSS {2.19f*cols}
cwire127 TB1 TB2 {0.12f*cols}
cwire128 TB1 TB3 {1.00f*cols}
cwire129 TB1 TB4 {0.05f*cols}
cwire130 TB1 VBP {0.10f*cols}
cwire132 TB1 VSS {3.26f*cols}
cwire133 TB1 WL15 {0.65f*cols}
cwire134 TB1 steer {0.32f*cols}
cwire135 TB2 TB3 {0.20f*cols}
cwire136 TB2 TB4 {0.45f*cols}
cwire137 TB2 VBP {0.14f*cols}
cwire138 TB2 VCL {1.16f*cols}
cwire139 TB2 VSS {3.04f*cols}
cwire140 TB2 steer {0.21f*cols}
cwire141 TB3 TB4 {2.55f*cols}
cwire142 TB3 VBP {0.13f*cols}
cwire143 TB3 VCL {0.38f*cols}
cwire144 TB3 VSS {2.79f*cols}
cwire145 TB3 steer {0.30f*cols}
cwire146 TB4 VBP {0.13f*cols}
cwire147 TB4 VCL {3.01f*cols}
cwire148 TB4 VSS {2.51f*cols}
cwire149 TB4 steer {0.24f*cols}
cwire150 VBC VBP {2.24f*cols}
cwire151 VBC VCL {1.91f*cols}
cwire152 VBC VSS {9.34f*cols}
cwire153 VBC steer {2.70f*cols}
cwire154 VBP VCL {0.07f*cols}
cwire155 VBP VSS {21.92f*cols}
cwire159 VBP steer {0.64f*cols}
cwire160 VCL VSS {7.99f*cols}
cwire161 VCL steer {0.68f*cols}
cwire162 WL0 VSS {1.29f*cols}
cwire163 WL0 WL1 {0.78f*cols}
cwire164 WL1 VSS {1.01f*cols}
cwire165 WL1 WL2 {0.78f*cols}
cwire166 WL10 VSS {1.01f*cols}
cwire167 WL10 WL11 {0.78f*cols}
cwire168 WL10 WL9 {0.78f*cols}
cwire169 WL11 VSS {1.01f*cols}
cwire170 WL11 WL12 {0.78f*cols}
cwire171 WL12 VSS {1.01f*cols}
cwire172 WL12 WL13 {0.78f*cols}
cwire173 WL13 VSS {1.01f*cols}
cwire174 WL13 WL14 {0.78f*cols}
cwire175 WL14 VSS {1.01f*cols}
cwire176 WL14 WL15 {0.78f*cols}
cwire177 WL15 VSS {1.07f*cols}
cwire178 WL2 VSS {1.01f*cols}
cwire179 WL2 WL3 {0.78f*cols}
cwire180 WL3 VSS {1.01f*cols}
cwire181 WL3 WL4 {0.78f*cols}
cwire182 WL4 VSS {1.01f*cols}
cwire183 WL4 WL5 {0.78f*cols}
cwire184 WL5 VSS {1.01f*cols}
cwire185 WL5 WL6 {0.78f*cols}
cwire186 WL6 VSS {1.01f*cols}
cwire187 WL6 WL7 {0.78f*cols}
cwire188 WL7 VSS {1.01f*cols}
cwire189 WL7 WL8 {0.78f*cols}
cwire190 WL8 VSS {1.01f*cols}
cwire191 WL8 WL9 {0.78f*cols}
cwire192 WL9 VSS {1.01f*cols}
cwire193 steer VSS {27.73f*cols}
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
