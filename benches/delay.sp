nouread read pulse: tap delay, pulse width, clear margin and supply current

.include benches/common.sp

.param sel0=0 sel1=0 period=25n
.param start=100n edge=50p

* SUPPLY
VDD vdd 0 {vdd}
VDDP vdd_pulse 0 {vdd}

* BIAS
xsink ibias 0 nr_sink
Xbias ibias en enb vbp vbc vcl vbnd vdd 0 nr_bias

* DRIVERS
* EN drops after the third read and the clock stops. Standby is read 200 ns later, once the
* sink feet, pulled below ground as VBND falls, have leaked back.
Ven en_in 0 pwl(0 {vdd} {start+3.5*period} {vdd} {start+3.5*period+edge} 0)
Xen en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
Xenb en_in 0 0 vdd vdd enb sky130_fd_sc_hd__inv_2

Vclk clk_in 0 pwl(0 0 {start} 0 {start+edge} {vdd}
+ {start+0.5*period} {vdd} {start+0.5*period+edge} 0 {start+period} 0 {start+period+edge} {vdd}
+ {start+1.5*period} {vdd} {start+1.5*period+edge} 0 {start+2*period} 0 {start+2*period+edge} {vdd}
+ {start+2.5*period} {vdd} {start+2.5*period+edge} 0 {start+3*period} 0 {start+3*period+edge} {vdd}
+ {start+3.5*period} {vdd} {start+3.5*period+edge} 0)
Xclk clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

Vre re_in 0 pwl(0 0 {start-0.5*period} 0 {start-0.5*period+edge} {vdd}
+ {start+2.5*period} {vdd} {start+2.5*period+edge} 0)
Xre re_in 0 0 vdd vdd re sky130_fd_sc_hd__buf_2

Vpsel0 psel0_in 0 {vdd*sel0}
Vpsel1 psel1_in 0 {vdd*sel1}
Xpsel0 psel0_in 0 0 vdd vdd psel0 sky130_fd_sc_hd__buf_2
Xpsel1 psel1_in 0 0 vdd vdd psel1 sky130_fd_sc_hd__buf_2

* PULSE GENERATOR
Xpulse clk re en psel0 psel1 vbnd rp0 tap vdd_pulse 0 nr_pulse

* RP0 LOAD
Xload_or rp0 0 0 0 vdd vdd load_or sky130_fd_sc_hd__or2_2
Xload_and rp0 vdd 0 0 vdd vdd load_and sky130_fd_sc_hd__and2_1
Xload_nor rp0 0 0 0 vdd vdd load_nor sky130_fd_sc_hd__nor2_1
Xload_dly rp0 0 0 vdd vdd load_dly sky130_fd_sc_hd__dlygate4sd1_1
Cwire rp0 0 20f

.control
set num_threads=1
save v(clk) v(rp0) v(tap) v(vbnd) i(VDDP)
set failures = 0
set worst_release = 0

foreach sel 0 1 2 3
  let high = floor($sel / 2)
  let low = $sel - 2 * high
  alterparam sel0 = $&low
  alterparam sel1 = $&high
  if $sel < 2
    alterparam period = 25e-9
    set period = 25e-9
  else
    alterparam period = 50e-9
    set period = 50e-9
  end
  reset
  let stop = 100e-9 + 3.5 * $period + 300e-9
  * Steps of up to 50 ps put the widths within 0.1% of a run with 10 ps steps at tt
  tran 10p $&stop 0 50p

  let half = v(vdd_pulse)[0] / 2
  let read1 = 100e-9 + $period
  let read2 = 100e-9 + 2 * $period
  let idle_end = 100e-9 - 0.5 * $period
  let standby_start = stop - 100e-9

  * MEASURES
  * The operating point can leave the flop half set. The one-shot clears itself within a pulse,
  * so every edge measure starts at 90 ns and the idle figures at 50 ns.
  let tp_a = -1
  let tp_b = -1
  let tp_c = -1
  let td = -1
  let clear_a = -1
  let clear_b = -1
  let clear_c = -1
  let release_a = -1
  let release_b = -1
  let release_c = -1
  let idd = 0
  let idle = 0
  let standby = 0
  let vbnd_idle = -1
  let vbnd_read = -1
  meas tran tp_a trig v(rp0) val=$&half td=90n rise=1 targ v(rp0) val=$&half td=90n fall=1
  meas tran tp_b trig v(rp0) val=$&half td=90n rise=2 targ v(rp0) val=$&half td=90n fall=2
  meas tran tp_c trig v(rp0) val=$&half td=90n rise=3 targ v(rp0) val=$&half td=90n fall=3
  meas tran td trig v(rp0) val=$&half td=90n rise=1 targ v(tap) val=$&half td=90n rise=1
  meas tran clear_a trig v(tap) val=$&half td=90n fall=1 targ v(clk) val=$&half td=90n rise=2
  meas tran clear_b trig v(tap) val=$&half td=90n fall=2 targ v(clk) val=$&half td=90n rise=3
  meas tran clear_c trig v(tap) val=$&half td=90n fall=3 targ v(clk) val=$&half td=90n rise=4
  meas tran release_a trig v(rp0) val=$&half td=90n fall=1 targ v(tap) val=$&half td=90n fall=1
  meas tran release_b trig v(rp0) val=$&half td=90n fall=2 targ v(tap) val=$&half td=90n fall=2
  meas tran release_c trig v(rp0) val=$&half td=90n fall=3 targ v(tap) val=$&half td=90n fall=3
  meas tran idd avg i(VDDP) from=$&read1 to=$&read2
  meas tran idle avg i(VDDP) from=50n to=$&idle_end
  meas tran standby avg i(VDDP) from=$&standby_start to=$&stop
  meas tran vbnd_idle find v(vbnd) at=50n
  meas tran vbnd_read find v(vbnd) at=$&idle_end

  * CHECKS
  let bad = 0
  if tp_a < 0 | tp_b < 0 | tp_c < 0 | td < 0
    echo "error: psel $sel: read pulse incomplete"
    let bad = bad + 1
  end
  if clear_a < 0 | clear_b < 0 | clear_c < 0 | release_a < 0 | release_b < 0 | release_c < 0
    echo "error: psel $sel: tap never cleared before the next clock"
    let bad = bad + 1
  end
  if idd = 0 | idle = 0 | standby = 0 | vbnd_idle < 0 | vbnd_read < 0
    echo "error: psel $sel: current or bias measure failed"
    let bad = bad + 1
  end
  let total = $failures + bad
  set failures = "$&total"

  * FIGURES
  if bad = 0
    let tp_ns = tp_a * 1e9
    compose widths values $&tp_a $&tp_b $&tp_c
    let tp_spread_pct = (vecmax(widths) - vecmin(widths)) / tp_a * 100
    let td_ns = td * 1e9
    compose margins values $&clear_a $&clear_b $&clear_c
    let clear_ns = vecmin(margins) * 1e9
    compose releases values $&release_a $&release_b $&release_c
    let release_ns = vecmax(releases) * 1e9
    let idd_ua = -idd * 1e6
    let idle_na = -idle * 1e9
    let standby_na = -standby * 1e9
    let vbnd_drift_mv = (vbnd_read - vbnd_idle) * 1000
    echo "td{$sel}_ns = $&td_ns"
    echo "tp{$sel}_ns = $&tp_ns"
    echo "tp{$sel}_spread_pct = $&tp_spread_pct"
    echo "clear{$sel}_ns = $&clear_ns"
    echo "release{$sel}_ns = $&release_ns"
    echo "idd{$sel}_ua = $&idd_ua"
    echo "idle{$sel}_na = $&idle_na"
    echo "standby{$sel}_na = $&standby_na"
    echo "vbnd{$sel}_drift_mv = $&vbnd_drift_mv"
    if $sel = 3
      echo "idd_ua = $&idd_ua"
    end
    if release_ns > $worst_release
      set worst_release = "$&release_ns"
    end
  end
end

echo "failures = $failures"
echo "release_ns = $worst_release"
shell sh $ROOT/benches/cputime.sh
.endc
.end
