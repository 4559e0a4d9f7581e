Model parameters of the bias: wake time from EN rising

.include benches/common.sp
.include benches/column_loads.sp

* SUPPLY AND BIAS SINK
VDD vdd 0 {vdd}
Xsink ibias 0 nr_sink

* ENABLE
* The operating point is standby, and EN rises at 100 ns
Ven en_in 0 pwl(0 0 100n 0 100.1n {vdd})
Xen en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
Xenb en 0 0 vdd vdd enb sky130_fd_sc_hd__inv_1

* CODE AND READ LINES
* Code 18 uA, as on the wake bench. RP rises with EN and stays high, so the units steer
* their current into the bitlines for the whole run, and DIS and the wordlines stay low.
Vcode code_in 0 {vdd}
Xt code_in 0 0 vdd vdd t sky130_fd_sc_hd__buf_4
Xtb code_in 0 0 vdd vdd tb sky130_fd_sc_hd__inv_2
Xrp en 0 0 vdd vdd rp sky130_fd_sc_hd__buf_8
Xrpb en 0 0 vdd vdd rpb sky130_fd_sc_hd__clkinv_16

* BIAS AND COLUMNS
* The stand-in carries all sixteen columns. Row 0 is selected and its select sources sit
* on a source at 0 V, so every bitline is held low as by a programmed cell.
Xbias ibias en enb vbp vbc vcl vbnd vdd 0 nr_bias
Xcolumns vbp vbc vcl rp rpb t t t t tb tb tb tb rpb rpb rpb rpb 0 0
+ vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ f vdd 0 nr_colload cols=16
Vcells f 0 0

* STARVING REPLICA
* One starving device of the delay line, W=1 L=2 on VBND, with its drain held at
* mid-supply. Its current sets the pulse widths.
Xstarve starve vbnd 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vstarve starve_drain 0 {vdd/2}
Vmeter starve_drain starve 0

.control
set num_threads=1
option klu
option method=gear
save v(vdd) v(en) i(vcells) i(vmeter)
* The bias has no fast edges after the boost releases, so steps of up to 5 ns follow it
tran 1n 6u 0 5n

let half = v(vdd)[0] / 2
let failures = 0
let t_en = -1
meas tran t_en when v(en)=half rise=1
let i_end = 0
let i_before = 0
let s_end = 0
let s_before = 0
meas tran i_end find i(vcells) at=6u
meas tran i_before find i(vcells) at=5.5u
meas tran s_end find i(vmeter) at=6u
meas tran s_before find i(vmeter) at=5.5u

* SETTLING
* Each current is settled from the last step at which it lies more than 1% off its value at
* the end of the run. The run must end settled, within 0.2% over its last 0.5 us.
if t_en < 0 | i_end = 0 | s_end = 0
  echo "error: EN edge or bias currents missing"
  let failures = failures + 1
else
  if abs(i_before / i_end - 1) > 0.002 | abs(s_before / s_end - 1) > 0.002
    echo "error: the bias is not settled at the end of the run"
    let failures = failures + 1
  end
  let t_column = vecmax(time * (abs(i(vcells) / i_end - 1) gt 0.01))
  let t_starve = vecmax(time * (abs(i(vmeter) / s_end - 1) gt 0.01))
  if t_column < t_en | t_starve < t_en
    echo "error: a bias current was never off its final value"
    let failures = failures + 1
  else
    let wake_column_us = (t_column - t_en) * 1e6
    let wake_starve_us = (t_starve - t_en) * 1e6
    let wake_us = wake_column_us
    if wake_starve_us > wake_us
      let wake_us = wake_starve_us
    end
    let i_column_ua = abs(i_end) / 16 * 1e6
    let i_starve_ua = abs(s_end) * 1e6
    echo "wake_column_us = $&wake_column_us"
    echo "wake_starve_us = $&wake_starve_us"
    echo "wake_us = $&wake_us"
    echo "i_column_ua = $&i_column_ua"
    echo "i_starve_ua = $&i_starve_ua"
  end
end
echo "failures = $&failures"
.endc
.end
