Code 10 uA into bitlines held at 0 V, first read after wake-up on PSEL 3, whole macro

.include benches/common.sp
.include spice/nr_ctrl.sp
.include spice/nr_column.sp
.include spice/nouread.sp

* SUPPLIES AND BIAS SINK
VDD vdd 0 {vdd}
VDDM vddm 0 {vdd}
* A meter in the IBIAS pin reads the bias current that the code is held against
xsink ibias_sink 0 nr_sink
Vibias ibias_sink ibias 0

* PIN DRIVERS
* The edge at 5 ns registers RE low from the operating point, and the edge at 15 ns reads
* row 0 with code 10 uA on setting 3
Vclk clk_in 0 pwl(0 0 5n 0 5.1n {vdd} 10n {vdd} 10.1n 0 15n 0 15.1n {vdd})
Vre re_in 0 pwl(0 0 8n 0 8.1n {vdd})
xdclk clk_in clk vdd 0 nr_drive
xdre re_in re vdd 0 nr_drive
xda0 0 a0 vdd 0 nr_drive
xda1 0 a1 vdd 0 nr_drive
xda2 0 a2 vdd 0 nr_drive
xda3 0 a3 vdd 0 nr_drive
xden vdd en vdd 0 nr_drive
xdi0 0 icode0 vdd 0 nr_drive
xdi1 0 icode1 vdd 0 nr_drive
xdi2 0 icode2 vdd 0 nr_drive
xdp0 vdd psel0 vdd 0 nr_drive
xdp1 vdd psel1 vdd 0 nr_drive

* MACRO
* Every select source is grounded, since each bitline is held
xmacro vddm 0 ibias en clk re a0 a1 a2 a3 icode0 icode1 icode2 psel0 psel1
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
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

* HELD BITLINES
* Every bitline sits at 0 V, column 0's through a 1 ohm meter
Rhold0 xmacro.xcol0.bl hold0 1
Vbl hold0 0 0
Vbl1 xmacro.xcol1.bl 0 0
Vbl2 xmacro.xcol2.bl 0 0
Vbl3 xmacro.xcol3.bl 0 0
Vbl4 xmacro.xcol4.bl 0 0
Vbl5 xmacro.xcol5.bl 0 0
Vbl6 xmacro.xcol6.bl 0 0
Vbl7 xmacro.xcol7.bl 0 0
Vbl8 xmacro.xcol8.bl 0 0
Vbl9 xmacro.xcol9.bl 0 0
Vbl10 xmacro.xcol10.bl 0 0
Vbl11 xmacro.xcol11.bl 0 0
Vbl12 xmacro.xcol12.bl 0 0
Vbl13 xmacro.xcol13.bl 0 0
Vbl14 xmacro.xcol14.bl 0 0
Vbl15 xmacro.xcol15.bl 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option klu
option method=gear
save v(xmacro.rp) i(vbl) i(vibias)
* Steps of at most 25 ps. The window reads 11.3, 12.6 and 13.1% at 100, 50 and 25 ps at
* ss_hot, so longer steps understate the switch-on transient.
tran 0.025n 45n 0 0.025n
let rp = v(xmacro.rp)
wrdata hotread.txt rp i(vbl) i(vibias)
let points = length(time)
echo "time_points = $&points"
shell sh $ROOT/benches/cputime.sh
.endc
.end
