Access time and pulse pairing, one unprogrammed cell in a loaded column

.param period=50n r_row0=1G r_row1=1G
.param p={period}
.param ic0=0 ic1=0 ic2=0 ps0=1 ps1=1
.include benches/common.sp
.include spice/nr_ctrl.sp
.include spice/nr_column.sp
.include benches/column_loads.sp
.include benches/lot_macro.sp
.include benches/row_loads.sp
.include benches/standin_macro.sp

* STIMULUS
* Edge 0 flushes the one-shot and edge 1 reads row 0
Vclk clk_in 0 pulse(0 {vdd} {0.2*p} 100p 100p {0.5*p-100p} {p})
Vre re_in 0 pwl(0 0 {0.7*p} 0 {0.7*p+100p} {vdd})
Ven en_in 0 {vdd}
Va0 a0_in 0 0
Vi0 icode0_in 0 {ic0*vdd}
Vi1 icode1_in 0 {ic1*vdd}
Vi2 icode2_in 0 {ic2*vdd}
Vp0 psel0_in 0 {ps0*vdd}
Vp1 psel1_in 0 {ps1*vdd}

.control
set num_threads=1
let failures = 0
let pairing_ratio = 1e6
let n = 0
dowhile n < 5
  let b0 = n - 2 * floor(n / 2)
  let b1 = floor(n / 2) - 2 * floor(n / 4)
  let b2 = floor(n / 4)
  let s = 3 - n
  if s < 0
    let s = 0
  end
  let code = 10 + 2 * n
  let s0 = s - 2 * floor(s / 2)
  let s1 = floor(s / 2)
  alterparam ic0 = $&b0
  alterparam ic1 = $&b1
  alterparam ic2 = $&b2
  alterparam ps0 = $&s0
  alterparam ps1 = $&s1
  reset
  option klu
  option method=gear
  save v(vdd) v(xmacro.rp) v(xmacro.xcol0.so)
  tran 0.2n 115n
  let half = v(vdd)[0] / 2
  let t_rise = -1
  let t_fall = -1
  let t_so = -1
  meas tran t_rise when v(xmacro.rp)=half rise=1 td=55n
  if t_rise > 0
    meas tran t_fall when v(xmacro.rp)=half fall=1 td=$&t_rise
    meas tran t_so when v(xmacro.xcol0.so)=half rise=1 td=$&t_rise
  end
  if t_rise < 0 | t_fall < t_rise | t_so < t_rise
    echo "error: code $&code uA, setting $&s: pulse or sense edge missing"
    let failures = failures + 1
  else
    let access = (t_so - t_rise) * 1e9
    let width = (t_fall - t_rise) * 1e9
    let ratio = width / access
    if ratio < pairing_ratio
      let pairing_ratio = ratio
    end
    set code = "$&code"
    echo "access_{$code}ua_ns = $&access"
    echo "tp_{$code}ua_ns = $&width"
    echo "ratio_{$code}ua = $&ratio"
    if n = 0
      set access_main = "$&access"
    end
  end
  let n = n + 1
end

* FIGURES
if failures = 0
  echo "t_access_ns = $access_main"
  echo "pairing_ratio = $&pairing_ratio"
else
  print failures
end
shell sh $ROOT/benches/cputime.sh
.endc
.end
