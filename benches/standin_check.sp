Stand-in check: edges and bias excursions of the whole macro and the lot macro, lot stimulus

.param period=50n r_row0=20k r_row1=300k
.param p={period}
.include benches/common.sp
.include spice/nr_ctrl.sp
.include spice/nr_column.sp
.include spice/nouread.sp
.include benches/column_macro.sp
.include benches/column_loads.sp
.include benches/lot_macro.sp
.include benches/row_loads.sp

* STIMULUS
* The lot bench's: code 0 (10 uA), pulse setting 3, edges 1, 2 and 3 read rows 0, 1 and 0
Vclk clk_in 0 pulse(0 {vdd} {0.2*p} 100p 100p {0.5*p-100p} {p})
Vre re_in 0 pwl(0 0 {0.7*p} 0 {0.7*p+100p} {vdd} {3.7*p} {vdd} {3.7*p+100p} 0)
Ven en_in 0 {vdd}
Va0 a0_in 0 pulse(0 {vdd} {1.7*p} 100p 100p {p-100p} {2*p})
Vi0 icode0_in 0 0
Vi1 icode1_in 0 0
Vi2 icode2_in 0 0
Vp0 psel0_in 0 {vdd}
Vp1 psel1_in 0 {vdd}

* LOT MACRO
* Driven from the same sources through its own pin drivers and bias sink
xssink sibias_sink 0 nr_sink
Vsibias sibias_sink sibias 0
xsdclk clk_in sclk vdd 0 nr_drive
xsdre re_in sre vdd 0 nr_drive
xsden en_in sen vdd 0 nr_drive
xsda0 a0_in sa0 vdd 0 nr_drive
xsda1 0 sa1 vdd 0 nr_drive
xsda2 0 sa2 vdd 0 nr_drive
xsda3 0 sa3 vdd 0 nr_drive
xsdi0 icode0_in sicode0 vdd 0 nr_drive
xsdi1 icode1_in sicode1 vdd 0 nr_drive
xsdi2 icode2_in sicode2 vdd 0 nr_drive
xsdp0 psel0_in spsel0 vdd 0 nr_drive
xsdp1 psel1_in spsel1 vdd 0 nr_drive
xstandin vddm 0 sibias sen sclk sre sa0 sa1 sa2 sa3 sicode0 sicode1 sicode2 spsel0 spsel1
+ sq0 sf_row0 sf_row1 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ nr_lotmacro
xsqload0 sq0 0 0 vdd vdd sqs0 sky130_fd_sc_hd__buf_1
xsrow0 sf_row0 0 nr_cell r={r_row0}
xsrow1 sf_row1 0 nr_cell r={r_row1}

.control
set num_threads=1
option klu
option method=gear
save v(vdd) v(clk) v(sclk) v(q0) v(sq0)
save v(xmacro.rp) v(xmacro.rpb) v(xmacro.dis) v(xmacro.capclk) v(xmacro.wl0) v(xmacro.wl1)
save v(xstandin.rp) v(xstandin.rpb) v(xstandin.dis) v(xstandin.capclk) v(xstandin.wl0) v(xstandin.wl1)
save v(xmacro.vcl) v(xmacro.vbp) v(xstandin.vcl) v(xstandin.vbp)
save v(xmacro.xcol0.bl) v(xstandin.xcol0.bl) v(xmacro.xcol1.bl) v(xstandin.xloads.bl)
save v(xmacro.xctrl.wlen) v(xstandin.wlen) v(xmacro.xctrl.aq0) v(xstandin.aq0) v(xmacro.xctrl.an0) v(xstandin.an0)
save v(xmacro.wl2) v(xstandin.wl2) v(xmacro.wl3) v(xstandin.wl3)
* Steps of 0.05 ns, because an edge of 0.4 ns spans only two steps of 0.2 ns
tran 0.05n 215n
wrdata standin_waves.txt v(clk) v(xmacro.rp) v(xstandin.rp) v(xmacro.capclk) v(xstandin.capclk) v(xmacro.wl0) v(xstandin.wl0) v(xmacro.vcl) v(xstandin.vcl) v(xmacro.vbp) v(xstandin.vbp) v(xmacro.xcol1.bl) v(xstandin.xloads.bl) v(xmacro.xcol0.bl) v(xstandin.xcol0.bl)

let half = v(vdd)[0] / 2
let low = 0.1 * v(vdd)[0]
let high = 0.9 * v(vdd)[0]
let failures = 0
let worst_edge_pct = 0
let worst_bias_pct = 0
let worst_bias_mv = 0
let outside = 0

* EDGES AND DELAYS
let k = 1
dowhile k <= 3
  let t_edge = (0.2 + k) * 50n - 2n
  let t_end = t_edge + 50n
  let whole_clock = -1
  let standin_clock = -1
  meas tran whole_clock when v(clk)=half rise=1 td=$&t_edge
  meas tran standin_clock when v(sclk)=half rise=1 td=$&t_edge
  if whole_clock < t_edge | standin_clock < t_edge
    echo "error: read $&k: clock edge missing"
    let failures = failures + 1
  end
  set wordline = wl0
  if k = 2
    set wordline = wl1
  end
  foreach line rp rpb dis capclk $wordline wlen
    set whole_node = xmacro.$line
    strcmp inner $line wlen
    if $inner = 0
      set whole_node = xmacro.xctrl.$line
    end
    let whole_rise = -1
    let whole_fall = -1
    let whole_up = -1
    let whole_down = -1
    let standin_rise = -1
    let standin_fall = -1
    let standin_up = -1
    let standin_down = -1
    meas tran whole_rise trig v($whole_node) val=$&low rise=1 td=$&t_edge targ v($whole_node) val=$&high rise=1 td=$&t_edge
    meas tran whole_fall trig v($whole_node) val=$&high fall=1 td=$&t_edge targ v($whole_node) val=$&low fall=1 td=$&t_edge
    meas tran whole_up when v($whole_node)=half rise=1 td=$&t_edge
    meas tran whole_down when v($whole_node)=half fall=1 td=$&t_edge
    meas tran standin_rise trig v(xstandin.$line) val=$&low rise=1 td=$&t_edge targ v(xstandin.$line) val=$&high rise=1 td=$&t_edge
    meas tran standin_fall trig v(xstandin.$line) val=$&high fall=1 td=$&t_edge targ v(xstandin.$line) val=$&low fall=1 td=$&t_edge
    meas tran standin_up when v(xstandin.$line)=half rise=1 td=$&t_edge
    meas tran standin_down when v(xstandin.$line)=half fall=1 td=$&t_edge
    let found = 1
    if whole_rise <= 0 | whole_fall <= 0 | standin_rise <= 0 | standin_fall <= 0
      let found = 0
    end
    if whole_up < t_edge | whole_down < t_edge | standin_up < t_edge | standin_down < t_edge
      let found = 0
    end
    if whole_up > t_end | whole_down > t_end | standin_up > t_end | standin_down > t_end
      let found = 0
    end
    if found = 0
      echo "error: read $&k: an edge of $line missing"
      let failures = failures + 1
    else
      let whole_rise = whole_rise * 1e12
      let whole_fall = whole_fall * 1e12
      let whole_up = (whole_up - whole_clock) * 1e12
      let whole_down = (whole_down - whole_clock) * 1e12
      let standin_rise = standin_rise * 1e12
      let standin_fall = standin_fall * 1e12
      let standin_up = (standin_up - standin_clock) * 1e12
      let standin_down = (standin_down - standin_clock) * 1e12
      foreach quantity rise fall up down
        let whole = whole_$quantity
        let standin = standin_$quantity
        let ratio = standin / whole
        let deviation = 100 * abs(ratio - 1)
        if deviation > worst_edge_pct
          let worst_edge_pct = deviation
        end
        if deviation > 5
          let outside = outside + 1
        end
        echo "read $&k $line $quantity ps: $&whole $&standin ratio $&ratio"
      end
    end
  end

* ADDRESS LINES
* A0 rises before read 2 and falls before read 3, so each line has one edge in each
  if k > 1
    foreach line aq0 an0
      let whole_cross = -1
      let standin_cross = -1
      let whole_edge = -1
      let standin_edge = -1
      set direction = rise
      strcmp falling $line an0
      if k = 3
        set direction = fall
      end
      if $falling = 0 & k = 2
        set direction = fall
      end
      if $falling = 0 & k = 3
        set direction = rise
      end
      meas tran whole_cross when v(xmacro.xctrl.$line)=half $direction=1 td=$&t_edge
      meas tran standin_cross when v(xstandin.$line)=half $direction=1 td=$&t_edge
      if whole_cross < t_edge | standin_cross < t_edge | whole_cross > t_end | standin_cross > t_end
        echo "error: read $&k: the edge of $line missing"
        let failures = failures + 1
      else
        let whole_edge = (whole_cross - whole_clock) * 1e12
        let standin_edge = (standin_cross - standin_clock) * 1e12
        let ratio = standin_edge / whole_edge
        let deviation = 100 * abs(ratio - 1)
        if deviation > worst_edge_pct
          let worst_edge_pct = deviation
        end
        if deviation > 5
          let outside = outside + 1
        end
        echo "read $&k $line delay ps: $&whole_edge $&standin_edge ratio $&ratio"
      end
    end
  end

* BIAS EXCURSIONS
* Largest departure from the level at the clock edge, up to the next edge
  foreach line vcl vbp wl2 wl3
    meas tran whole_start find v(xmacro.$line) at=$&whole_clock
    meas tran whole_top max v(xmacro.$line) from=$&whole_clock to=$&t_end
    meas tran whole_bottom min v(xmacro.$line) from=$&whole_clock to=$&t_end
    meas tran standin_start find v(xstandin.$line) at=$&standin_clock
    meas tran standin_top max v(xstandin.$line) from=$&standin_clock to=$&t_end
    meas tran standin_bottom min v(xstandin.$line) from=$&standin_clock to=$&t_end
    let whole_mv = 1000 * max(whole_top - whole_start, whole_start - whole_bottom)
    let standin_mv = 1000 * max(standin_top - standin_start, standin_start - standin_bottom)
    let ratio = standin_mv / whole_mv
    let difference_mv = abs(standin_mv - whole_mv)
    let deviation = 100 * abs(ratio - 1)
    if deviation > worst_bias_pct
      let worst_bias_pct = deviation
    end
    if difference_mv > worst_bias_mv
      let worst_bias_mv = difference_mv
    end
    if deviation > 5 & difference_mv > 0.5
      let outside = outside + 1
    end
    echo "read $&k $line excursion_mv $&whole_mv $&standin_mv ratio $&ratio"
  end
  let k = k + 1
end

* COLUMN 0
let k = 1
dowhile k <= 3
  let t_cap = (1.2 + k) * 50n - 0.3n
  meas tran whole_q find v(q0) at=$&t_cap
  meas tran standin_q find v(sq0) at=$&t_cap
  echo "read $&k q0 $&whole_q $&standin_q"
  let k = k + 1
end

* FIGURES
if failures = 0
  print outside worst_edge_pct worst_bias_pct worst_bias_mv
else
  print failures
end
shell sh $ROOT/benches/cputime.sh
.endc
.end
