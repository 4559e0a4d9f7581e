Model parameters of the read pulse: one pulse at each setting

.include benches/common.sp

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
xsink ibias 0 nr_sink
Xbias ibias en enb vbp vbc vcl vbnd vdd 0 nr_bias
Ven en_in 0 {vdd}
Xen en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
Xenb en_in 0 0 vdd vdd enb sky130_fd_sc_hd__inv_2

* DRIVERS
* The edge at 5 ns registers RE low from the operating point. The edges at 10, 45, 80 and
* 115 ns read at settings 0, 1, 2 and 3, and PSEL changes between reads.
Vclk clk_in 0 pwl(0 0 5n 0 5.05n {vdd} 7n {vdd} 7.05n 0
+ 10n 0 10.05n {vdd} 20n {vdd} 20.05n 0 45n 0 45.05n {vdd} 55n {vdd} 55.05n 0
+ 80n 0 80.05n {vdd} 90n {vdd} 90.05n 0 115n 0 115.05n {vdd} 125n {vdd} 125.05n 0)
Xclk clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
Vre re_in 0 pwl(0 0 8n 0 8.05n {vdd})
Xre re_in 0 0 vdd vdd re sky130_fd_sc_hd__buf_2
Vpsel0 psel0_in 0 pwl(0 0 35n 0 35.05n {vdd} 70n {vdd} 70.05n 0 105n 0 105.05n {vdd})
Vpsel1 psel1_in 0 pwl(0 0 70n 0 70.05n {vdd})
Xpsel0 psel0_in 0 0 vdd vdd psel0 sky130_fd_sc_hd__buf_2
Xpsel1 psel1_in 0 0 vdd vdd psel1 sky130_fd_sc_hd__buf_2

* PULSE GENERATOR
Xpulse clk re en psel0 psel1 vbnd rp0 tap vdd 0 nr_pulse

* RP0 LOAD
* As on the delay bench
Xload_or rp0 0 0 0 vdd vdd load_or sky130_fd_sc_hd__or2_2
Xload_and rp0 vdd 0 0 vdd vdd load_and sky130_fd_sc_hd__and2_1
Xload_nor rp0 0 0 0 vdd vdd load_nor sky130_fd_sc_hd__nor2_1
Xload_dly rp0 0 0 vdd vdd load_dly sky130_fd_sc_hd__dlygate4sd1_1
Cwire rp0 0 20f

.control
set num_threads=1
option klu
option method=gear
save v(vdd) v(rp0)
* Steps of up to 50 ps, as on the delay bench
tran 10p 155n 0 50p

let half = v(vdd)[0] / 2
let failures = 0
let k = 0
dowhile k < 4
  let n = k + 1
  let start = 10n + k * 35n - 1n
  let width = -1
  meas tran width trig v(rp0) val=$&half td=$&start rise=1 targ v(rp0) val=$&half td=$&start fall=1
  if width <= 0 | width > 34n
    echo "error: setting $&k: no complete read pulse"
    let failures = failures + 1
  else
    let width_ns = width * 1e9
    set setting = "$&k"
    echo "tp{$setting}_ns = $&width_ns"
  end
  let k = k + 1
end
echo "failures = $&failures"
.endc
.end
