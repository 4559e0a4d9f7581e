* SUPPLY AND BIAS SINK
VDD vdd 0 {vdd}
* A meter in the IBIAS pin reads the bias current that each code is held against
Xsink ibias_sink 0 nr_sink
Vibias ibias_sink ibias 0

* ENABLE
Ven en_in 0 {vdd}
Xen en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
Xenb en 0 0 vdd vdd enb sky130_fd_sc_hd__inv_1

* CODE LINES
Vt1 t1_in 0 0
Vt2 t2_in 0 0
Vt3 t3_in 0 0
Vt4 t4_in 0 0
Xt1 t1_in 0 0 vdd vdd t1 sky130_fd_sc_hd__buf_2
Xt2 t2_in 0 0 vdd vdd t2 sky130_fd_sc_hd__buf_2
Xt3 t3_in 0 0 vdd vdd t3 sky130_fd_sc_hd__buf_2
Xt4 t4_in 0 0 vdd vdd t4 sky130_fd_sc_hd__buf_2
Xtb1 t1_in 0 0 vdd vdd tb1 sky130_fd_sc_hd__inv_2
Xtb2 t2_in 0 0 vdd vdd tb2 sky130_fd_sc_hd__inv_2
Xtb3 t3_in 0 0 vdd vdd tb3 sky130_fd_sc_hd__inv_2
Xtb4 t4_in 0 0 vdd vdd tb4 sky130_fd_sc_hd__inv_2

* READ PULSE
* Two 10 ns pulses at 40 MHz in the transient. The DC value holds RP high for the
* operating points.
Vrp0 rp0_in 0 dc {vdd} pwl(0 0 5n 0 5.1n {vdd} 15n {vdd} 15.1n 0 30n 0 30.1n {vdd} 40n {vdd} 40.1n 0)
Vrdy rdy_in 0 {vdd}
Xrdy rdy_in 0 0 vdd vdd wlrdy sky130_fd_sc_hd__buf_1
Xrp rp0_in wlrdy 0 0 vdd vdd rpi sky130_fd_sc_hd__and2_4
Xrpdel rpi 0 0 vdd vdd rpid sky130_fd_sc_hd__buf_2
Xrpdel2 rpid 0 0 vdd vdd rpid2 sky130_fd_sc_hd__buf_2
Xrpbuf rpid2 0 0 vdd vdd rp sky130_fd_sc_hd__buf_8
Xrpbor rpi rp 0 0 vdd vdd rpbn sky130_fd_sc_hd__or2_4
Xrpb rpbn 0 0 vdd vdd rpb sky130_fd_sc_hd__clkinv_16
Xrpgor rpi rp 0 0 vdd vdd rpgn sky130_fd_sc_hd__or2_4
Xrpb6 rpgn t1 0 0 vdd vdd rpb6 sky130_fd_sc_hd__nand2_4
Xrpb7 rpgn t2 0 0 vdd vdd rpb7 sky130_fd_sc_hd__nand2_4
Xrpb8 rpgn t3 0 0 vdd vdd rpb8 sky130_fd_sc_hd__nand2_4
Xrpb9 rpgn t4 0 0 vdd vdd rpb9 sky130_fd_sc_hd__nand2_4

* RPI LOADS
* The capture clock inverter and the first wordline delay cell, as in nr_ctrl
Xcapclk rpi 0 0 vdd vdd capclk sky130_fd_sc_hd__clkinv_4
Xrpd1 rpi 0 0 vdd vdd rpd1 sky130_fd_sc_hd__dlygate4sd1_1

* BIAS AND COLUMN CORE
* The extracted core with its wordlines and discharge low
Xbias ibias en enb vbp vbc vcl vbnd vdd 0 nr_bias
Xcore vbp vbc vcl rp rpb t1 t2 t3 t4 tb1 tb2 tb3 tb4 rpb6 rpb7 rpb8 rpb9 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ bl so vdd 0 nr_colcore
Vbl bl 0 0
