Access and threshold runs of the macro for the model, each code on its setting

* The model bench gives the run length of each code (stop10 to stop18). With access = 1 the
* deck reads an unprogrammed cell at every code, as the first read after wake-up and as a read
* right after a programmed cell in the same column, and with sweep = 1 it searches each swept
* code's threshold grid, given by its least resistance (base10, base18), the ratio between
* steps and the number of points.
.param r_row0=1G r_row1=1G first_row=0 period=50n
.param ic0=0 ic1=0 ic2=0 ps0=1 ps1=1
.include benches/common.sp
.include spice/nr_ctrl.sp
.include spice/nr_column.sp
.include benches/column_loads.sp
.include benches/lot_macro.sp
.include benches/row_loads.sp
.include benches/standin_macro.sp

* STIMULUS
* The edge at 3 ns registers RE low from the operating point and the edge at 10 ns reads
* first_row. A run that reads row 1 first reads row 0 on the edge a period later. The clock
* then stays high, so each run ends after its last capture.
Vclk clk_in 0 pwl(0 0 3n 0 3.1n {vdd} 6n {vdd} 6.1n 0 10n 0 10.1n {vdd}
+ {10n+period/2} {vdd} {10.1n+period/2} 0 {10n+period} 0 {10.1n+period} {vdd})
Vre re_in 0 pwl(0 0 6n 0 6.1n {vdd})
Ven en_in 0 {vdd}
Va0 a0_in 0 pwl(0 {first_row*vdd} {10n+period/2} {first_row*vdd} {10.1n+period/2} 0)
Vi0 icode0_in 0 {ic0*vdd}
Vi1 icode1_in 0 {ic1*vdd}
Vi2 icode2_in 0 {ic2*vdd}
Vp0 psel0_in 0 {ps0*vdd}
Vp1 psel1_in 0 {ps1*vdd}
.csparam supply={vdd}
.csparam period={period}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let failures = 0
let half = supply / 2

* ACCESS
* An unprogrammed cell at every code on its paired setting, pulse start to SO at mid-supply
if access = 1
  foreach code 10 12 14 16 18
    let n = ($code - 10) / 2
    let b0 = n - 2 * floor(n / 2)
    let b1 = floor(n / 2) - 2 * floor(n / 4)
    let b2 = floor(n / 4)
    let s = 3 - n
    if s < 0
      let s = 0
    end
    let s0 = s - 2 * floor(s / 2)
    let s1 = floor(s / 2)
    let stop = stop{$code}
    alterparam ic0 = $&b0
    alterparam ic1 = $&b1
    alterparam ic2 = $&b2
    alterparam ps0 = $&s0
    alterparam ps1 = $&s1
    alterparam r_row0 = 1e9
    reset
    option klu
    option method=gear
    save v(xmacro.rp) v(xmacro.capclk) v(xmacro.xcol0.bl) v(xmacro.xcol0.so) v(q0)
    tran 0.2n $&stop
    let t_rise = -1
    let t_cap = -1
    let t_so = -1
    meas tran t_rise when v(xmacro.rp)=half rise=1 td=9n
    if t_rise > 0
      meas tran t_cap when v(xmacro.capclk)=half rise=1 td=$&t_rise
      meas tran t_so when v(xmacro.xcol0.so)=half rise=1 td=$&t_rise
    end
    let t_q = t_cap + 1n
    if t_rise < 0 | t_so < t_rise | t_cap < t_rise | t_q > stop
      echo "error: code $code: pulse, sense or capture edge missing"
      let failures = failures + 1
    else
      meas tran q_read find v(q0) at=$&t_q
      if q_read < half
        echo "error: code $code: the unprogrammed cell read 0"
        let failures = failures + 1
      end
      let access_ns = (t_so - t_rise) * 1e9
      echo "access{$code}_ns = $&access_ns"
      wrdata model_access_code{$code}.txt v(xmacro.rp) v(xmacro.xcol0.bl)
    end
    destroy all

    * AFTER A ZERO
    * A programmed cell on row 1, then the unprogrammed cell on row 0 a period later
    let stop = stop{$code} + period
    alterparam r_row1 = 170
    alterparam first_row = 1
    reset
    option klu
    option method=gear
    save v(xmacro.rp) v(xmacro.capclk) v(xmacro.xcol0.bl) v(xmacro.xcol0.so) v(q0)
    tran 0.2n $&stop
    let t_first = -1
    let t_rise = -1
    let t_cap = -1
    let t_so = -1
    let t_next = 9n + period
    meas tran t_first when v(xmacro.capclk)=half rise=1 td=9n
    meas tran t_rise when v(xmacro.rp)=half rise=1 td=$&t_next
    if t_rise > 0
      meas tran t_cap when v(xmacro.capclk)=half rise=1 td=$&t_rise
      meas tran t_so when v(xmacro.xcol0.so)=half rise=1 td=$&t_rise
    end
    let t_q0 = t_first + 1n
    let t_q = t_cap + 1n
    if t_first < 0 | t_first > t_next | t_rise < 0 | t_so < t_rise | t_cap < t_rise | t_q > stop
      echo "error: code $code: pulse, sense or capture edge missing after a zero"
      let failures = failures + 1
    else
      meas tran q_zero find v(q0) at=$&t_q0
      meas tran q_read find v(q0) at=$&t_q
      if q_zero > half
        echo "error: code $code: the programmed cell read 1"
        let failures = failures + 1
      end
      if q_read < half
        echo "error: code $code: the unprogrammed cell read 0 after a zero"
        let failures = failures + 1
      end
      let access_ns = (t_so - t_rise) * 1e9
      echo "after{$code}_ns = $&access_ns"
      wrdata model_after_code{$code}.txt v(xmacro.rp) v(xmacro.xcol0.bl)
    end
    alterparam r_row1 = 1e9
    alterparam first_row = 0
    destroy all
  end
end

* THRESHOLD SWEEP
* Bisection on each code's grid for the first resistance that reads 1. The bench checks
* from the printed reads that the grid reads 0 below it and 1 from it.
if sweep = 1
  foreach code 10 18
    let n = ($code - 10) / 2
    let b0 = n - 2 * floor(n / 2)
    let b1 = floor(n / 2) - 2 * floor(n / 4)
    let b2 = floor(n / 4)
    let s = 3 - n
    if s < 0
      let s = 0
    end
    let s0 = s - 2 * floor(s / 2)
    let s1 = floor(s / 2)
    let stop = stop{$code}
    let base = base{$code}
    alterparam ic0 = $&b0
    alterparam ic1 = $&b1
    alterparam ic2 = $&b2
    alterparam ps0 = $&s0
    alterparam ps1 = $&s1
    let low = -1
    let high = points
    dowhile high - low > 1
      let middle = floor((low + high) / 2)
      let ohms = base * ratio ^ middle
      alterparam r_row0 = $&ohms
      reset
      option klu
      option method=gear
      save v(xmacro.rp) v(xmacro.capclk) v(q0)
      tran 0.2n $&stop
      let t_rise = -1
      let t_cap = -1
      meas tran t_rise when v(xmacro.rp)=half rise=1 td=9n
      if t_rise > 0
        meas tran t_cap when v(xmacro.capclk)=half rise=1 td=$&t_rise
      end
      let t_q = t_cap + 1n
      if t_rise < 0 | t_cap < t_rise | t_q > stop
        echo "error: code $code, point $&middle: pulse or capture edge missing"
        let failures = failures + 1
        let low = high
      else
        meas tran q_read find v(q0) at=$&t_q
        let bit = 0
        if q_read > half
          let bit = 1
          let high = middle
        else
          let low = middle
        end
        set point = "$&middle"
        echo "sweep{$code}_point{$point}_ohm = $&ohms"
        echo "sweep{$code}_point{$point}_bit = $&bit"
      end
      destroy all
    end
  end
end

echo "failures = $&failures"
.endc
.end
