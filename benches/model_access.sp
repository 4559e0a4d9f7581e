Access time of the macro for the model: code 10 uA, setting 3, one unprogrammed cell

.param period=50n r_row0=1G r_row1=1G
.param p={period}
.include benches/common.sp
.include spice/nr_ctrl.sp
.include spice/nr_column.sp
.include benches/column_loads.sp
.include benches/lot_macro.sp
.include benches/row_loads.sp
.include benches/standin_macro.sp

* STIMULUS
* As the first run of the access bench: edge 0 flushes the one-shot and edge 1 reads row 0
Vclk clk_in 0 pulse(0 {vdd} {0.2*p} 100p 100p {0.5*p-100p} {p})
Vre re_in 0 pwl(0 0 {0.7*p} 0 {0.7*p+100p} {vdd})
Ven en_in 0 {vdd}
Va0 a0_in 0 0
Vi0 icode0_in 0 0
Vi1 icode1_in 0 0
Vi2 icode2_in 0 0
Vp0 psel0_in 0 {vdd}
Vp1 psel1_in 0 {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option klu
option method=gear
save v(vdd) v(clk) v(xmacro.xctrl.rp0) v(xmacro.rp) v(xmacro.xcol0.bl) v(xmacro.xcol0.so)
tran 0.2n 115n

let half = v(vdd)[0] / 2
let failures = 0
let t_clock = -1
let t_rise = -1
let t_fall = -1
let t_so = -1
let tp_rp0 = -1
meas tran t_clock when v(clk)=half rise=2
meas tran t_rise when v(xmacro.rp)=half rise=1 td=55n
if t_rise > 0
  meas tran t_fall when v(xmacro.rp)=half fall=1 td=$&t_rise
  meas tran t_so when v(xmacro.xcol0.so)=half rise=1 td=$&t_rise
end
if t_clock > 0
  meas tran tp_rp0 trig v(xmacro.xctrl.rp0) val=$&half td=$&t_clock rise=1 targ v(xmacro.xctrl.rp0) val=$&half td=$&t_clock fall=1
end
if t_clock < 0 | t_rise < t_clock | t_fall < t_rise | t_so < t_rise | tp_rp0 <= 0
  echo "error: clock, pulse or sense edge missing"
  let failures = failures + 1
else
  let access_ns = (t_so - t_rise) * 1e9
  let t_rp_ns = (t_rise - t_clock) * 1e9
  let tp_ns = (t_fall - t_rise) * 1e9
  let tp_rp0_ns = tp_rp0 * 1e9
  echo "access_10ua_ns = $&access_ns"
  echo "t_rp_ns = $&t_rp_ns"
  echo "tp_10ua_ns = $&tp_ns"
  echo "tp_rp0_ns = $&tp_rp0_ns"
  wrdata model_access_bitline.txt v(xmacro.rp) v(xmacro.xcol0.bl) v(xmacro.xcol0.so)
end
echo "failures = $&failures"
.endc
.end
