* nr_ctrl: clock gate, input registers, decoders, bias, pulse and line drivers
.subckt nr_ctrl IBIAS EN CLK RE A0 A1 A2 A3 ICODE0 ICODE1 ICODE2 PSEL0 PSEL1
+ VBP VBC VCL RP RPB DIS CAPCLK T1 T2 T3 T4 TB1 TB2 TB3 TB4 RPB6 RPB7 RPB8 RPB9
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDD VSS

* TIMING AND BIAS
xcore IBIAS EN CLK RE A0 A1 A2 A3 ICODE0 ICODE1 ICODE2 PSEL0 PSEL1
+ VBP VBC VCL RP RPB DIS CAPCLK T1 T2 T3 T4 TB1 TB2 TB3 TB4 RPB6 RPB7 RPB8 RPB9
+ AQ0 AQ1 AQ2 AQ3 AN0 AN1 AN2 AN3 WLEN VDD VSS nr_ctrlcore

* ROWS
xrow0 AN0 AN1 AN2 AN3 WLEN WL0 VDD VSS nr_row
xrow1 AQ0 AN1 AN2 AN3 WLEN WL1 VDD VSS nr_row
xrow2 AN0 AQ1 AN2 AN3 WLEN WL2 VDD VSS nr_row
xrow3 AQ0 AQ1 AN2 AN3 WLEN WL3 VDD VSS nr_row
xrow4 AN0 AN1 AQ2 AN3 WLEN WL4 VDD VSS nr_row
xrow5 AQ0 AN1 AQ2 AN3 WLEN WL5 VDD VSS nr_row
xrow6 AN0 AQ1 AQ2 AN3 WLEN WL6 VDD VSS nr_row
xrow7 AQ0 AQ1 AQ2 AN3 WLEN WL7 VDD VSS nr_row
xrow8 AN0 AN1 AN2 AQ3 WLEN WL8 VDD VSS nr_row
xrow9 AQ0 AN1 AN2 AQ3 WLEN WL9 VDD VSS nr_row
xrow10 AN0 AQ1 AN2 AQ3 WLEN WL10 VDD VSS nr_row
xrow11 AQ0 AQ1 AN2 AQ3 WLEN WL11 VDD VSS nr_row
xrow12 AN0 AN1 AQ2 AQ3 WLEN WL12 VDD VSS nr_row
xrow13 AQ0 AN1 AQ2 AQ3 WLEN WL13 VDD VSS nr_row
xrow14 AN0 AQ1 AQ2 AQ3 WLEN WL14 VDD VSS nr_row
xrow15 AQ0 AQ1 AQ2 AQ3 WLEN WL15 VDD VSS nr_row
.ends nr_ctrl

* nr_row: one row's address decoder and wordline driver
.subckt nr_row A0 A1 A2 A3 WLEN WL VDD VSS
xdec A0 A1 A2 A3 VSS VSS VDD VDD SEL sky130_fd_sc_hd__and4_1
xdrv SEL WLEN WL VDD VSS nr_wldrv
.ends nr_row

* nr_ctrlcore: clock gate, input registers, bias, pulse, line drivers and code decoder
.subckt nr_ctrlcore IBIAS EN CLK RE A0 A1 A2 A3 ICODE0 ICODE1 ICODE2 PSEL0 PSEL1
+ VBP VBC VCL RP RPB DIS CAPCLK T1 T2 T3 T4 TB1 TB2 TB3 TB4 RPB6 RPB7 RPB8 RPB9
+ AQ0 AQ1 AQ2 AQ3 AN0 AN1 AN2 AN3 WLEN VDD VSS

* CLOCK GATE
* A plain AND cell, because a latch-based clock gate draws clock power in standby
xclkg CLK EN VSS VSS VDD VDD CLKG sky130_fd_sc_hd__and2_1
xenb EN VSS VSS VDD VDD ENB sky130_fd_sc_hd__inv_1

* BIAS
xbias IBIAS EN ENB VBP VBC VCL VBND VDD VSS nr_bias

* ONE-SHOT AND DELAY LINE
xpulse CLKG RE EN PSEL0 PSEL1 VBND RP0 TAP VDD VSS nr_pulse

* ADDRESS REGISTERS
xareg0 CLKG A0 VSS VSS VDD VDD AQ0 AN0 sky130_fd_sc_hd__dfxbp_1
xareg1 CLKG A1 VSS VSS VDD VDD AQ1 AN1 sky130_fd_sc_hd__dfxbp_1
xareg2 CLKG A2 VSS VSS VDD VDD AQ2 AN2 sky130_fd_sc_hd__dfxbp_1
xareg3 CLKG A3 VSS VSS VDD VDD AQ3 AN3 sky130_fd_sc_hd__dfxbp_1

* WORDLINE TIMING
* The wordline is held for two delay cells after DIS rises, so DIS clears the bitline first.
* The kit's delay cells give only 0.2 to 0.4 ns each on a falling edge at tt.
xrpd1 RPI VSS VSS VDD VDD RPD1 sky130_fd_sc_hd__dlygate4sd1_1
xrpd2 RPD1 VSS VSS VDD VDD RPD2 sky130_fd_sc_hd__dlygate4sd3_1
xrpd3 RPD2 VSS VSS VDD VDD RPD3 sky130_fd_sc_hd__dlygate4sd3_1
xrpd4 RPD3 VSS VSS VDD VDD RPD4 sky130_fd_sc_hd__dlygate4sd3_1
xrpd5 RPD4 VSS VSS VDD VDD RPD5 sky130_fd_sc_hd__dlygate4sd3_1
xwlen RP0 RPD5 VSS VSS VDD VDD WLEN sky130_fd_sc_hd__or2_2

* WORDLINE-READY REPLICA
* A dummy driver with one row's gate load, sixteen select devices as in the columns,
* and one wordline's wiring, so RP rises only once a real wordline is up
xwldummy VDD WLEN WLD VDD VSS nr_wldrv
xwlload0 VSS WLD VSS VSS sky130_fd_pr__nfet_01v8 W=0.8 L=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
xwlload1 VSS WLD VSS VSS sky130_fd_pr__nfet_01v8 W=0.8 L=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
xwlload2 VSS WLD VSS VSS sky130_fd_pr__nfet_01v8 W=0.8 L=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
xwlload3 VSS WLD VSS VSS sky130_fd_pr__nfet_01v8 W=0.8 L=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
xwlload4 VSS WLD VSS VSS sky130_fd_pr__nfet_01v8 W=0.8 L=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
xwlload5 VSS WLD VSS VSS sky130_fd_pr__nfet_01v8 W=0.8 L=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
xwlload6 VSS WLD VSS VSS sky130_fd_pr__nfet_01v8 W=0.8 L=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
xwlload7 VSS WLD VSS VSS sky130_fd_pr__nfet_01v8 W=0.8 L=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
xwlload8 VSS WLD VSS VSS sky130_fd_pr__nfet_01v8 W=0.8 L=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
xwlload9 VSS WLD VSS VSS sky130_fd_pr__nfet_01v8 W=0.8 L=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
xwlload10 VSS WLD VSS VSS sky130_fd_pr__nfet_01v8 W=0.8 L=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
xwlload11 VSS WLD VSS VSS sky130_fd_pr__nfet_01v8 W=0.8 L=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
xwlload12 VSS WLD VSS VSS sky130_fd_pr__nfet_01v8 W=0.8 L=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
xwlload13 VSS WLD VSS VSS sky130_fd_pr__nfet_01v8 W=0.8 L=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
xwlload14 VSS WLD VSS VSS sky130_fd_pr__nfet_01v8 W=0.8 L=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
xwlload15 VSS WLD VSS VSS sky130_fd_pr__nfet_01v8 W=0.8 L=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
cwire_wld WLD VSS 42f   $ extracted wordline over sixteen cores, 40 to 43 fF
xwlrdy WLD VSS VSS VDD VDD WLRDY sky130_fd_sc_hd__buf_1

* READ PULSE DRIVERS
* RPB is low while RPI or the delayed RP is high, so each unit's bitline switch closes
* before its dump switch opens and opens after the dump switch closes. A steer node left
* open for a few hundred ps charges up and dumps that charge into the bitline later. Both
* lines carry sixteen columns (about 0.3 pF on RP and 1 pF on RPB), so each is driven by
* a large final stage to keep its edges short at fs.
xrp RP0 WLRDY VSS VSS VDD VDD RPI sky130_fd_sc_hd__and2_4
xrpdel RPI VSS VSS VDD VDD RPID sky130_fd_sc_hd__buf_2
xrpdel2 RPID VSS VSS VDD VDD RPID2 sky130_fd_sc_hd__buf_2
xrpbuf RPID2 VSS VSS VDD VDD RP sky130_fd_sc_hd__buf_8
xrpbor RPI RP VSS VSS VDD VDD RPBN sky130_fd_sc_hd__or2_4
xrpb RPBN VSS VSS VDD VDD RPB sky130_fd_sc_hd__clkinv_16
xcapclk RPI VSS VSS VDD VDD CAPCLK sky130_fd_sc_hd__clkinv_4

* GATED BITLINE SWITCHES
* The bitline switch of coded unit k+5 follows RPB while Tk is high and stays open while
* it is low, so a disabled unit's sel node never meets the bitline. Each line carries
* sixteen switch gates, a sixth of RPB's load. The NANDs have their own OR, since on
* RPBN they would delay RPB past the rise of RP.
xrpgor RPI RP VSS VSS VDD VDD RPGN sky130_fd_sc_hd__or2_4
xrpb6 RPGN T1 VSS VSS VDD VDD RPB6 sky130_fd_sc_hd__nand2_4
xrpb7 RPGN T2 VSS VSS VDD VDD RPB7 sky130_fd_sc_hd__nand2_4
xrpb8 RPGN T3 VSS VSS VDD VDD RPB8 sky130_fd_sc_hd__nand2_4
xrpb9 RPGN T4 VSS VSS VDD VDD RPB9 sky130_fd_sc_hd__nand2_4

* DISCHARGE
* DIS falls as RP0 rises and rises three delay cells after RP falls, well behind the
* capture edge, because the capture clock is slowed by its 16 flops
xdisn RP0 RPD3 VSS VSS VDD VDD DISN sky130_fd_sc_hd__nor2_1
xdis DISN VSS VSS VDD VDD DIS sky130_fd_sc_hd__buf_4

* CODE DECODER
xtb4 ICODE2 VSS VSS VDD VDD TB4 sky130_fd_sc_hd__inv_2
xtb3 ICODE1 ICODE0 ICODE2 VSS VSS VDD VDD TB3 sky130_fd_sc_hd__a21oi_1
xtb2 ICODE1 ICODE2 VSS VSS VDD VDD TB2 sky130_fd_sc_hd__nor2_1
xtb1 ICODE0 ICODE1 ICODE2 VSS VSS VDD VDD TB1 sky130_fd_sc_hd__nor3_1
xt1 TB1 VSS VSS VDD VDD T1 sky130_fd_sc_hd__inv_2
xt2 TB2 VSS VSS VDD VDD T2 sky130_fd_sc_hd__inv_2
xt3 TB3 VSS VSS VDD VDD T3 sky130_fd_sc_hd__inv_2
xt4 TB4 VSS VSS VDD VDD T4 sky130_fd_sc_hd__inv_2

* WIRING OUTSIDE THE CORES
* The extracted cores carry every line across the array, so only the runs from the control
* to column 0's edge (about 40 um of metal3 at 0.15 fF/um) and the capture clock along the
* row of flops under the cores (about 330 um) are estimated here. The wordline drivers abut
* column 0, so the wordlines carry no wiring outside the cores.
cwire_rp RP VSS 6f
cwire_rpb RPB VSS 6f
cwire_rpb6 RPB6 VSS 6f
cwire_rpb7 RPB7 VSS 6f
cwire_rpb8 RPB8 VSS 6f
cwire_rpb9 RPB9 VSS 6f
cwire_dis DIS VSS 6f
cwire_capclk CAPCLK VSS 50f
cwire_t1 T1 VSS 6f
cwire_t2 T2 VSS 6f
cwire_t3 T3 VSS 6f
cwire_t4 T4 VSS 6f
cwire_tb1 TB1 VSS 6f
cwire_tb2 TB2 VSS 6f
cwire_tb3 TB3 VSS 6f
cwire_tb4 TB4 VSS 6f
.ends nr_ctrlcore
