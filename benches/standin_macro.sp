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
* Column 0 holds the cells under test in rows 0 and 1, and nr_colload stands in for the
* other 15 columns with every select source grounded, as column_macro.sp has them.
xmacro vddm 0 ibias en clk re a0 a1 a2 a3 icode0 icode1 icode2 psel0 psel1
+ q0 f_row0 f_row1 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ nr_lotmacro

* OUTPUT LOAD
xqload0 q0 0 0 vdd vdd qs0 sky130_fd_sc_hd__buf_1

* CELLS UNDER TEST
xrow0 f_row0 0 nr_cell r={r_row0}
xrow1 f_row1 0 nr_cell r={r_row1}
