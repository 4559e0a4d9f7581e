Array read of the checkerboard and its inverse at 20 MHz

.param period=50n
.include benches/common.sp
.include spice/nr_ctrl.sp
.include spice/nr_column.sp
.include spice/nouread.sp
.include benches/array_macro.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* CHECKERBOARD
* Damped trapezoidal steps take about a third less CPU time than gear at the same limit.
* Undamped, the supply current rings from step to step.
option klu
option method=trap
option xmu=0.4
save v(clk) v(xmacro.rp) v(xmacro.capclk) v(xmacro.dis) i(VDDM) v(so_replica) v(ramp)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(xmacro.xcol0.bl) v(xmacro.xcol1.bl) v(xmacro.xcol2.bl) v(xmacro.xcol3.bl) v(xmacro.xcol4.bl) v(xmacro.xcol5.bl) v(xmacro.xcol6.bl) v(xmacro.xcol7.bl) v(xmacro.xcol8.bl) v(xmacro.xcol9.bl) v(xmacro.xcol10.bl) v(xmacro.xcol11.bl) v(xmacro.xcol12.bl) v(xmacro.xcol13.bl) v(xmacro.xcol14.bl) v(xmacro.xcol15.bl)
+ v(xmacro.wl0) v(xmacro.wl1) v(xmacro.wl2) v(xmacro.wl3) v(xmacro.wl4) v(xmacro.wl5) v(xmacro.wl6) v(xmacro.wl7) v(xmacro.wl8) v(xmacro.wl9) v(xmacro.wl10) v(xmacro.wl11) v(xmacro.wl12) v(xmacro.wl13) v(xmacro.wl14) v(xmacro.wl15)
tran 0.2n 820n
let points = length(time)
set pattern_points = "$&points"
wrdata array_pattern.txt v(clk) v(xmacro.rp) v(xmacro.capclk) v(xmacro.dis) i(VDDM) v(so_replica) v(ramp) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xmacro.xcol0.bl) v(xmacro.xcol1.bl) v(xmacro.xcol2.bl) v(xmacro.xcol3.bl) v(xmacro.xcol4.bl) v(xmacro.xcol5.bl) v(xmacro.xcol6.bl) v(xmacro.xcol7.bl) v(xmacro.xcol8.bl) v(xmacro.xcol9.bl) v(xmacro.xcol10.bl) v(xmacro.xcol11.bl) v(xmacro.xcol12.bl) v(xmacro.xcol13.bl) v(xmacro.xcol14.bl) v(xmacro.xcol15.bl) v(xmacro.wl0) v(xmacro.wl1) v(xmacro.wl2) v(xmacro.wl3) v(xmacro.wl4) v(xmacro.wl5) v(xmacro.wl6) v(xmacro.wl7) v(xmacro.wl8) v(xmacro.wl9) v(xmacro.wl10) v(xmacro.wl11) v(xmacro.wl12) v(xmacro.wl13) v(xmacro.wl14) v(xmacro.wl15)

* INVERSE
alterparam inv=1
reset
option klu
option method=trap
option xmu=0.4
save v(clk) v(xmacro.rp) v(xmacro.capclk) v(xmacro.dis) i(VDDM) v(so_replica) v(ramp)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(xmacro.xcol0.bl) v(xmacro.xcol1.bl) v(xmacro.xcol2.bl) v(xmacro.xcol3.bl) v(xmacro.xcol4.bl) v(xmacro.xcol5.bl) v(xmacro.xcol6.bl) v(xmacro.xcol7.bl) v(xmacro.xcol8.bl) v(xmacro.xcol9.bl) v(xmacro.xcol10.bl) v(xmacro.xcol11.bl) v(xmacro.xcol12.bl) v(xmacro.xcol13.bl) v(xmacro.xcol14.bl) v(xmacro.xcol15.bl)
+ v(xmacro.wl0) v(xmacro.wl1) v(xmacro.wl2) v(xmacro.wl3) v(xmacro.wl4) v(xmacro.wl5) v(xmacro.wl6) v(xmacro.wl7) v(xmacro.wl8) v(xmacro.wl9) v(xmacro.wl10) v(xmacro.wl11) v(xmacro.wl12) v(xmacro.wl13) v(xmacro.wl14) v(xmacro.wl15)
tran 0.2n 820n
let points = length(time)
set inverse_points = "$&points"
wrdata array_inverse.txt v(clk) v(xmacro.rp) v(xmacro.capclk) v(xmacro.dis) i(VDDM) v(so_replica) v(ramp) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xmacro.xcol0.bl) v(xmacro.xcol1.bl) v(xmacro.xcol2.bl) v(xmacro.xcol3.bl) v(xmacro.xcol4.bl) v(xmacro.xcol5.bl) v(xmacro.xcol6.bl) v(xmacro.xcol7.bl) v(xmacro.xcol8.bl) v(xmacro.xcol9.bl) v(xmacro.xcol10.bl) v(xmacro.xcol11.bl) v(xmacro.xcol12.bl) v(xmacro.xcol13.bl) v(xmacro.xcol14.bl) v(xmacro.xcol15.bl) v(xmacro.wl0) v(xmacro.wl1) v(xmacro.wl2) v(xmacro.wl3) v(xmacro.wl4) v(xmacro.wl5) v(xmacro.wl6) v(xmacro.wl7) v(xmacro.wl8) v(xmacro.wl9) v(xmacro.wl10) v(xmacro.wl11) v(xmacro.wl12) v(xmacro.wl13) v(xmacro.wl14) v(xmacro.wl15)

* ALL-ONES AND ALL-ZEROS WORDS
* The two pulse widths lie a few tenths of a percent apart, which steps of 0.2 ns do not
* resolve: at ff they gave 2.16% against 0.21% at 0.05 ns and 0.12% at 0.025 ns. The
* second pulse has fallen by 81 ns at every corner, so the run ends at 90 ns.
alterparam inv=0
alterparam rows=1
reset
option klu
option method=trap
option xmu=0.4
save v(clk) v(xmacro.rp) v(xmacro.capclk) v(xmacro.dis) i(VDDM) v(so_replica) v(ramp)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(xmacro.xcol0.bl) v(xmacro.xcol1.bl) v(xmacro.xcol2.bl) v(xmacro.xcol3.bl) v(xmacro.xcol4.bl) v(xmacro.xcol5.bl) v(xmacro.xcol6.bl) v(xmacro.xcol7.bl) v(xmacro.xcol8.bl) v(xmacro.xcol9.bl) v(xmacro.xcol10.bl) v(xmacro.xcol11.bl) v(xmacro.xcol12.bl) v(xmacro.xcol13.bl) v(xmacro.xcol14.bl) v(xmacro.xcol15.bl)
+ v(xmacro.wl0) v(xmacro.wl1) v(xmacro.wl2) v(xmacro.wl3) v(xmacro.wl4) v(xmacro.wl5) v(xmacro.wl6) v(xmacro.wl7) v(xmacro.wl8) v(xmacro.wl9) v(xmacro.wl10) v(xmacro.wl11) v(xmacro.wl12) v(xmacro.wl13) v(xmacro.wl14) v(xmacro.wl15)
tran 0.05n 90n
let points = length(time)
set rows_points = "$&points"
wrdata array_rows.txt v(clk) v(xmacro.rp) v(xmacro.capclk) v(xmacro.dis) i(VDDM) v(so_replica) v(ramp) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xmacro.xcol0.bl) v(xmacro.xcol1.bl) v(xmacro.xcol2.bl) v(xmacro.xcol3.bl) v(xmacro.xcol4.bl) v(xmacro.xcol5.bl) v(xmacro.xcol6.bl) v(xmacro.xcol7.bl) v(xmacro.xcol8.bl) v(xmacro.xcol9.bl) v(xmacro.xcol10.bl) v(xmacro.xcol11.bl) v(xmacro.xcol12.bl) v(xmacro.xcol13.bl) v(xmacro.xcol14.bl) v(xmacro.xcol15.bl) v(xmacro.wl0) v(xmacro.wl1) v(xmacro.wl2) v(xmacro.wl3) v(xmacro.wl4) v(xmacro.wl5) v(xmacro.wl6) v(xmacro.wl7) v(xmacro.wl8) v(xmacro.wl9) v(xmacro.wl10) v(xmacro.wl11) v(xmacro.wl12) v(xmacro.wl13) v(xmacro.wl14) v(xmacro.wl15)

* BENCH SIZE
let time_points = $pattern_points + $inverse_points + $rows_points
print time_points
shell sh $ROOT/benches/cputime.sh
.endc
.end
