Pulse fit and one-shot re-arm, three back-to-back reads per setting in a loaded column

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
* Edge 0 flushes the one-shot and edges 1 to 3 read rows 0, 1 and 0, both unprogrammed
Vclk clk_in 0 pulse(0 {vdd} {0.2*p} 100p 100p {0.5*p-100p} {p})
Vre re_in 0 pwl(0 0 {0.7*p} 0 {0.7*p+100p} {vdd})
Ven en_in 0 {vdd}
Va0 a0_in 0 pulse(0 {vdd} {1.7*p} 100p 100p {p-100p} {2*p})
Vi0 icode0_in 0 {ic0*vdd}
Vi1 icode1_in 0 {ic1*vdd}
Vi2 icode2_in 0 {ic2*vdd}
Vp0 psel0_in 0 {ps0*vdd}
Vp1 psel1_in 0 {ps1*vdd}

.control
set num_threads=1
let failures = 0
let clear_margin_ns = 1e6
let width_spread_pct = 0
let cycle_ns = 0
let n = 0
dowhile n < 3

* SETTINGS
* Setting 3 with code 10 uA at 20 MHz, then settings 0 (18 uA) and 1 (14 uA) at 40 MHz
  if n = 0
    alterparam period = 50n
    alterparam ps0 = 1
    alterparam ps1 = 1
    alterparam ic2 = 0
    let period = 50n
  end
  if n = 1
    alterparam period = 25n
    alterparam ps0 = 0
    alterparam ps1 = 0
    alterparam ic2 = 1
    let period = 25n
  end
  if n = 2
    alterparam ps0 = 1
    alterparam ic1 = 1
    alterparam ic2 = 0
  end
  reset
  option klu
  option method=gear
  save v(vdd) v(clk) v(xmacro.rp) v(xmacro.xctrl.tap) v(xmacro.xcol0.bl)
  let t_stop = 4.3 * period
* Steps of 0.2 ns let the clear edge fall within one step and moved it by up to 0.25 ns,
* a 3% error on the shortest pulse
  tran 0.05n $&t_stop
  let half = v(vdd)[0] / 2

* READS
  let widest = 0
  let narrowest = 1
  let k = 1
  dowhile k <= 3
    let t_edge = -1
    let t_next = -1
    let t_rise = -1
    let t_fall = -1
    let t_clear = -1
    let t_low = -1
    let k_edge = k + 1
    let k_next = k + 2
    meas tran t_edge when v(clk)=half rise=$&k_edge
    meas tran t_next when v(clk)=half rise=$&k_next
    if t_edge > 0
      meas tran t_rise when v(xmacro.rp)=half rise=1 td=$&t_edge
    end
    if t_rise > 0
      meas tran t_fall when v(xmacro.rp)=half fall=1 td=$&t_rise
      meas tran t_clear when v(xmacro.xctrl.tap)=half fall=1 td=$&t_rise
    end
    if t_fall > 0
      meas tran t_low when v(xmacro.xcol0.bl)=0.1 fall=1 td=$&t_fall
    end
    if t_edge < 0 | t_next < t_edge | t_rise < t_edge | t_fall < t_rise | t_clear < t_rise | t_low < t_fall
      echo "error: setting $&n read $&k: an edge is missing ($&t_edge $&t_next $&t_rise $&t_fall $&t_clear $&t_low)"
      let failures = failures + 1
    else
      let width = t_fall - t_rise
      if width > widest
        let widest = width
      end
      if width < narrowest
        let narrowest = width
      end
      let margin = (t_next - t_clear) * 1e9
      if margin < clear_margin_ns
        let clear_margin_ns = margin
      end
      if n = 0
        let cycle = (t_low - t_edge) * 1e9
        if cycle > cycle_ns
          let cycle_ns = cycle
        end
        echo "cycle_read{$&k}_ns = $&cycle"
      end
      echo "setting{$&n}_read{$&k}: width $&width s, clear released $&margin ns before the next edge"
    end
    let k = k + 1
  end
  let spread = (widest - narrowest) / narrowest * 100
  if spread > width_spread_pct
    let width_spread_pct = spread
  end
  let n = n + 1
end

* FIGURES
if failures = 0
  print cycle_ns clear_margin_ns width_spread_pct
else
  print failures
end
shell sh $ROOT/benches/cputime.sh
.endc
.end
