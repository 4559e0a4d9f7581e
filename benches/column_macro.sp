* SUPPLIES
VDD vdd 0 {vdd}
VDDM vddm 0 {vdd}

* BIAS SINK
xsink ibias_sink 0 nr_sink
Vibias ibias_sink ibias 0

* PIN DRIVERS
* Each deck sets the sources at the _in nodes
xdclk clk_in clk vdd 0 nr_drive
xdre re_in re vdd 0 nr_drive
xden en_in en vdd 0 nr_drive
xda0 a0_in a0 vdd 0 nr_drive
xda1 0 a1 vdd 0 nr_drive
xda2 0 a2 vdd 0 nr_drive
xda3 0 a3 vdd 0 nr_drive
xdi0 icode0_in icode0 vdd 0 nr_drive
xdi1 icode1_in icode1 vdd 0 nr_drive
xdi2 icode2_in icode2 vdd 0 nr_drive
xdp0 psel0_in psel0 vdd 0 nr_drive
xdp1 psel1_in psel1 vdd 0 nr_drive

* MACRO
* Column 0 holds the cells under test in rows 0 and 1. Every other select source is
* grounded, as a programmed cell, so the other 15 columns load RP, DIS, the capture
* clock, the wordlines and VBP as they do in the array.
xmacro vddm 0 ibias en clk re a0 a1 a2 a3 icode0 icode1 icode2 psel0 psel1
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ f_row0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ f_row1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ nouread

* OUTPUT LOADS
xqload0 q0 0 0 vdd vdd qs0 sky130_fd_sc_hd__buf_1
xqload1 q1 0 0 vdd vdd qs1 sky130_fd_sc_hd__buf_1
xqload2 q2 0 0 vdd vdd qs2 sky130_fd_sc_hd__buf_1
xqload3 q3 0 0 vdd vdd qs3 sky130_fd_sc_hd__buf_1
xqload4 q4 0 0 vdd vdd qs4 sky130_fd_sc_hd__buf_1
xqload5 q5 0 0 vdd vdd qs5 sky130_fd_sc_hd__buf_1
xqload6 q6 0 0 vdd vdd qs6 sky130_fd_sc_hd__buf_1
xqload7 q7 0 0 vdd vdd qs7 sky130_fd_sc_hd__buf_1
xqload8 q8 0 0 vdd vdd qs8 sky130_fd_sc_hd__buf_1
xqload9 q9 0 0 vdd vdd qs9 sky130_fd_sc_hd__buf_1
xqload10 q10 0 0 vdd vdd qs10 sky130_fd_sc_hd__buf_1
xqload11 q11 0 0 vdd vdd qs11 sky130_fd_sc_hd__buf_1
xqload12 q12 0 0 vdd vdd qs12 sky130_fd_sc_hd__buf_1
xqload13 q13 0 0 vdd vdd qs13 sky130_fd_sc_hd__buf_1
xqload14 q14 0 0 vdd vdd qs14 sky130_fd_sc_hd__buf_1
xqload15 q15 0 0 vdd vdd qs15 sky130_fd_sc_hd__buf_1

* CELLS UNDER TEST
xrow0 f_row0 0 nr_cell r={r_row0}
xrow1 f_row1 0 nr_cell r={r_row1}
