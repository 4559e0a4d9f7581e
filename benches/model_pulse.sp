Model parameters of the read pulse: RP width at each setting and its delay from CLK

.include benches/common.sp
.include spice/nr_ctrl.sp
.include benches/column_loads.sp

* SUPPLY AND BIAS SINK
VDD vdd 0 {vdd}
Xsink ibias 0 nr_sink

* DRIVERS
* The edge at 5 ns registers RE low from the operating point. The edges at 10, 45, 80 and
* 115 ns read at settings 0, 1, 2 and 3, and PSEL changes between reads.
Vclk clk_in 0 pwl(0 0 5n 0 5.05n {vdd} 7n {vdd} 7.05n 0
+ 10n 0 10.05n {vdd} 20n {vdd} 20.05n 0 45n 0 45.05n {vdd} 55n {vdd} 55.05n 0
+ 80n 0 80.05n {vdd} 90n {vdd} 90.05n 0 115n 0 115.05n {vdd} 125n {vdd} 125.05n 0)
Vre re_in 0 pwl(0 0 8n 0 8.05n {vdd})
Ven en_in 0 {vdd}
Vpsel0 psel0_in 0 pwl(0 0 35n 0 35.05n {vdd} 70n {vdd} 70.05n 0 105n 0 105.05n {vdd})
Vpsel1 psel1_in 0 pwl(0 0 70n 0 70.05n {vdd})
Xdclk clk_in clk vdd 0 nr_drive
Xdre re_in re vdd 0 nr_drive
Xden en_in en vdd 0 nr_drive
Xdp0 psel0_in psel0 vdd 0 nr_drive
Xdp1 psel1_in psel1 vdd 0 nr_drive

* CONTROL
* The macro's own control at code 10 uA, reading row 0, so RP has the gates and the
* wordline-ready replica of the macro
Xctrl ibias en clk re 0 0 0 0 0 0 0 psel0 psel1
+ vbp vbc vcl rp rpb dis capclk t1 t2 t3 t4 tb1 tb2 tb3 tb4 rpb6 rpb7 rpb8 rpb9
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vdd 0 nr_ctrl

* COLUMNS
* The stand-in carries all sixteen columns, with every select source grounded
Xcolumns vbp vbc vcl rp rpb t1 t2 t3 t4 tb1 tb2 tb3 tb4 rpb6 rpb7 rpb8 rpb9 dis capclk
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ 0 vdd 0 nr_colload cols=16

.control
set num_threads=1
option klu
option method=gear
save v(vdd) v(clk) v(rp)
* Steps of up to 0.1 ns. The widths are within 0.5% of those with 50 ps steps at tt.
tran 20p 155n 0 100p

let half = v(vdd)[0] / 2
let failures = 0
let t_rp = 0
let k = 0
dowhile k < 4
  let start = 10n + k * 35n - 1n
  let t_clock = -1
  let t_rise = -1
  let t_fall = -1
  meas tran t_clock when v(clk)=half rise=1 td=$&start
  meas tran t_rise when v(rp)=half rise=1 td=$&start
  meas tran t_fall when v(rp)=half fall=1 td=$&start
  if t_clock < 0 | t_rise < t_clock | t_fall < t_rise | t_fall > start + 34n
    echo "error: setting $&k: no complete read pulse"
    let failures = failures + 1
  else
    let width_ns = (t_fall - t_rise) * 1e9
    let delay_ns = (t_rise - t_clock) * 1e9
    set setting = "$&k"
    echo "tp{$setting}_ns = $&width_ns"
    echo "t_rp{$setting}_ns = $&delay_ns"
  end
  let k = k + 1
end
echo "failures = $&failures"
.endc
.end
