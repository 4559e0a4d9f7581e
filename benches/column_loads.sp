* nr_colload: stand-in for the columns that hold no cell under test
* Each device is one column's device with m set to the number of columns it stands for, so the
* lump carries their current and loads every shared line as they do. mult gives the lump the
* mismatch of the average of those devices. The select sources meet at F, which the macro
* benches ground, and the global wire estimates stay in nr_ctrl.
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
* Each line's wiring capacitance in one extracted nr_colcore, coupling counted to ground
cwire_bl BL VSS {24.4f*cols}
cwire_so SO VSS {0.6f*cols}
cwire_vbp VBP VSS {25.8f*cols}
cwire_vbc VBC VSS {16.4f*cols}
cwire_vcl VCL VSS {16.2f*cols}
cwire_rp RP VSS {14.7f*cols}
cwire_rpb RPB VSS {11.6f*cols}
cwire_dis DIS VSS {3.1f*cols}
cwire_t1 T1 VSS {4.5f*cols}
cwire_t2 T2 VSS {4.6f*cols}
cwire_t3 T3 VSS {4.7f*cols}
cwire_t4 T4 VSS {4.5f*cols}
cwire_tb1 TB1 VSS {7.5f*cols}
cwire_tb2 TB2 VSS {8.4f*cols}
cwire_tb3 TB3 VSS {11.6f*cols}
cwire_tb4 TB4 VSS {12.1f*cols}
cwire_wl0 WL0 VSS {2.6f*cols}
cwire_wl1 WL1 VSS {2.6f*cols}
cwire_wl2 WL2 VSS {2.6f*cols}
cwire_wl3 WL3 VSS {2.6f*cols}
cwire_wl4 WL4 VSS {2.6f*cols}
cwire_wl5 WL5 VSS {2.6f*cols}
cwire_wl6 WL6 VSS {2.6f*cols}
cwire_wl7 WL7 VSS {2.6f*cols}
cwire_wl8 WL8 VSS {2.6f*cols}
cwire_wl9 WL9 VSS {2.6f*cols}
cwire_wl10 WL10 VSS {2.6f*cols}
cwire_wl11 WL11 VSS {2.6f*cols}
cwire_wl12 WL12 VSS {2.6f*cols}
cwire_wl13 WL13 VSS {2.6f*cols}
cwire_wl14 WL14 VSS {2.6f*cols}
cwire_wl15 WL15 VSS {2.6f*cols}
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
