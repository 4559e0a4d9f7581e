Wake-up from standby: one column's read current and the pulse width settling after EN rises

.param period=50n r_row0=150 r_row1=150
.param p={period}
.include benches/common.sp
.include spice/nr_ctrl.sp
.include spice/nr_column.sp
.include benches/column_loads.sp
.include benches/lot_macro.sp
.include benches/row_loads.sp
.include benches/standin_macro.sp

* STIMULUS
* The operating point is standby, so the bench's mirror starts with its drain at 0 V.
* EN rises at 100 ns, and row 0 of column 0, a programmed cell, is read every 500 ns at
* code 18 uA and setting 0. The clock has one 20 MHz cycle per read, because the wake-up
* does not depend on the idle edges and each one costs simulation time. The cell current
* in the middle of each pulse is the column's current.
Vclk clk_in 0 pulse(0 {vdd} {0.2*p} 100p 100p {0.5*p-100p} {10*p})
Vre re_in 0 {vdd}
Ven en_in 0 pwl(0 0 100n 0 100.1n {vdd})
Va0 a0_in 0 0
Vi0 icode0_in 0 0
Vi1 icode1_in 0 0
Vi2 icode2_in 0 {vdd}
Vp0 psel0_in 0 0
Vp1 psel1_in 0 0

.control
set num_threads=1
option klu
option method=gear
save v(vdd) v(xmacro.rp) v(f_row0)
* Steps of up to 0.2 ns moved the width of a settled read by up to 0.3% from read to read,
* more than the 0.2% of the settling check. A truncation tolerance of 1 in place of 7 holds
* the widths within 0.05% of each other at half the cost of 0.1 ns steps. The boost in
* nr_bias settles the bias within 3 us.
option trtol=1
tran 1n 6u 0 0.5n

let half = v(vdd)[0] / 2
let most = 30
let current = vector(most)
let width = vector(most)
let start = vector(most)
let failures = 0
let reads = 0
let k = 0
dowhile k < most
  let n = k + 1
  let t_rise = -1
  let t_fall = -1
  meas tran t_rise when v(xmacro.rp)=half rise=$&n
  if t_rise > 0
    meas tran t_fall when v(xmacro.rp)=half fall=1 td=$&t_rise
  end
  if t_rise < 0 | t_fall < t_rise
    let k = most
  else
    let t_mid = (t_rise + t_fall) / 2
    meas tran v_mid find v(f_row0) at=t_mid
    let current[k] = v_mid / 150
    let width[k] = t_fall - t_rise
    let start[k] = t_rise
    let reads = reads + 1
  end
  let k = k + 1
end

* A pulse does not end until the delay line's bias is up, so the first reads after EN rises
* merge into one long pulse. Fewer than five complete reads cannot show settling.
if reads < 5
  echo "error: only $&reads complete reads"
  let failures = failures + 1
end

* SETTLING
* The wake time runs from EN rising to the first read from which every later read is
* within 1% of the last one in both current and width. If the last two reads still differ
* by more than 0.2%, the run was too short and the run length is printed as a lower bound.
if failures = 0
  let last = reads - 1
  let i_final = current[last]
  let w_final = width[last]
  let settled = 1
  if abs(current[last - 1] / i_final - 1) > 0.002 | abs(width[last - 1] / w_final - 1) > 0.002
    echo "note: not settled at the end of the run; wake_us is a lower bound"
    let settled = 0
  end
  let first_good = last
  let k = last
  dowhile k >= 0
    if abs(current[k] / i_final - 1) > 0.01 | abs(width[k] / w_final - 1) > 0.01
      let k = -1
    else
      let first_good = k
      let k = k - 1
    end
  end
  if settled = 1
    let wake_us = (start[first_good] - 100n) * 1e6
  else
    let wake_us = (start[last] - 100n) * 1e6
  end
  let i_final_ua = i_final * 1e6
  let tp_final_ns = w_final * 1e9
  let i_first_ua = current[0] * 1e6
  print wake_us i_final_ua tp_final_ns i_first_ua
else
  print failures
end
shell sh $ROOT/benches/cputime.sh
.endc
.end
