Wordline rise of the drawn driver strip into sixteen abutted extracted column cores

.include benches/common.sp

* SUPPLY
VDD vdd 0 {vdd}

* DRIVERS
* Row 8 is selected, and its select and the enable come through kit buffers as the pins of
* the macro do (benches/common.sp). The other fifteen selects are held low by one kit buffer,
* so their drivers hold their wordlines low. WLEN rises at 1 ns, as it does with RP0 in nr_ctrl.
Vsel sel_in 0 {vdd}
Xsel sel_in sel vdd 0 nr_drive
Xidle 0 sel_off vdd 0 nr_drive
Vwlen wlen_in 0 pwl(0 0 1n 0 1.05n {vdd})
Xwlen wlen_in wlen vdd 0 nr_drive

* STRIP
Xstrip sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off
+ sel sel_off sel_off sel_off sel_off sel_off sel_off sel_off
+ wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 nr_wlstrip

* LOAD
* Sixteen cores abutted to the strip carry each wordline through their select gates and its
* metal3 track. Every other pin is held at its idle level between reads: VBP, VBC and VCL
* parked at VDD as nr_bias parks them, RP and T1 to T4 low, RPB, TB1 to TB4 and RPB6 to RPB9 high, DIS
* high so each bitline is held at ground, and every F pin at ground, as behind a programmed
* cell, so each select device sees the most gate capacitance.
Xcore0 vdd vdd vdd 0 vdd 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ bl0 so0 vdd 0 nr_colcore
Xcore1 vdd vdd vdd 0 vdd 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ bl1 so1 vdd 0 nr_colcore
Xcore2 vdd vdd vdd 0 vdd 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ bl2 so2 vdd 0 nr_colcore
Xcore3 vdd vdd vdd 0 vdd 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ bl3 so3 vdd 0 nr_colcore
Xcore4 vdd vdd vdd 0 vdd 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ bl4 so4 vdd 0 nr_colcore
Xcore5 vdd vdd vdd 0 vdd 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ bl5 so5 vdd 0 nr_colcore
Xcore6 vdd vdd vdd 0 vdd 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ bl6 so6 vdd 0 nr_colcore
Xcore7 vdd vdd vdd 0 vdd 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ bl7 so7 vdd 0 nr_colcore
Xcore8 vdd vdd vdd 0 vdd 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ bl8 so8 vdd 0 nr_colcore
Xcore9 vdd vdd vdd 0 vdd 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ bl9 so9 vdd 0 nr_colcore
Xcore10 vdd vdd vdd 0 vdd 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ bl10 so10 vdd 0 nr_colcore
Xcore11 vdd vdd vdd 0 vdd 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ bl11 so11 vdd 0 nr_colcore
Xcore12 vdd vdd vdd 0 vdd 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ bl12 so12 vdd 0 nr_colcore
Xcore13 vdd vdd vdd 0 vdd 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ bl13 so13 vdd 0 nr_colcore
Xcore14 vdd vdd vdd 0 vdd 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ bl14 so14 vdd 0 nr_colcore
Xcore15 vdd vdd vdd 0 vdd 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ bl15 so15 vdd 0 nr_colcore

.control
set num_threads=1
save v(vdd) v(wlen) v(wl8)
tran 5p 4n

let wl_low = 0.1 * v(vdd)[0]
let wl_high = 0.9 * v(vdd)[0]
let t_wl = -1
meas tran t_wl trig v(wl8) val=$&wl_low rise=1 targ v(wl8) val=$&wl_high rise=1
if t_wl < 0
  echo "error: wordline edge not found"
else
  let t_wl_ns = t_wl * 1e9
  print t_wl_ns
end
shell sh $ROOT/benches/cputime.sh
.endc
.end
