Standby current with the clock running, entered by EN falling in the middle of a read

.param period=50n r_row0=1G r_row1=150
.param p={period}
.include benches/common.sp
.include spice/nr_ctrl.sp
.include spice/nr_column.sp
.include benches/column_loads.sp
.include benches/lot_macro.sp
.include benches/row_whole.sp
.include benches/standin_macro.sp

* STIMULUS
* Edge 1 starts a read of row 0 at code 14 uA and setting 3, and EN falls 5 ns later.
* CLK keeps running and the bench's mirror keeps sinking at IBIAS. The address and RE are
* held, as a sequencer leaves them in standby. A toggling address input adds about 100 nA
* at 10 MHz, drawn by the input stage of its register.
Vclk clk_in 0 pulse(0 {vdd} {0.2*p} 100p 100p {0.5*p-100p} {p})
Vre re_in 0 pwl(0 0 {0.7*p} 0 {0.7*p+100p} {vdd})
Ven en_in 0 pwl(0 {vdd} {1.2*p+5n} {vdd} {1.2*p+5.1n} 0)
Va0 a0_in 0 0
Vi0 icode0_in 0 0
Vi1 icode1_in 0 {vdd}
Vi2 icode2_in 0 0
Vp0 psel0_in 0 {vdd}
Vp1 psel1_in 0 {vdd}

.control
set num_threads=1
option klu
option method=gear
save v(vdd) i(VDDM) i(Vibias) v(xmacro.rp) v(xmacro.xctrl.xpulse.ramp1) v(xmacro.xctrl.xpulse.ramp2)
+ v(xmacro.xctrl.xpulse.ramp3) v(xmacro.xctrl.xpulse.ramp4) v(xmacro.xcol0.bl)
tran 1n 2u

let failures = 0
let idd = 0
let ibias = 0
meas tran idd avg i(VDDM) from=1.5u to=2u
meas tran ibias avg i(Vibias) from=1.5u to=2u
* The pin current is a few pA at tt and may flow either way, so its magnitude is taken
let idd_na = -idd * 1e9
let ibias_na = abs(ibias) * 1e9

* DELAY LINE PARKED
* Every MIM node must sit at VDD once the interrupted pulse is cleared
let supply = v(vdd)[0]
let unparked_nodes = 0
let lowest_ramp_v = supply
foreach node ramp1 ramp2 ramp3 ramp4
  let level = 0
  meas tran level find v(xmacro.xctrl.xpulse.$node) at=2u
  if level < lowest_ramp_v
    let lowest_ramp_v = level
  end
  if level < 0.9 * supply
    let unparked_nodes = unparked_nodes + 1
  end
end
let bl_end = 1
meas tran bl_end find v(xmacro.xcol0.bl) at=2u
let bitline_mv = bl_end * 1000

if idd = 0 | ibias = 0
  echo "error: supply current not measured"
  let failures = failures + 1
end

* FIGURES
if failures = 0
  print idd_na ibias_na unparked_nodes lowest_ramp_v bitline_mv
else
  print failures
end
shell sh $ROOT/benches/cputime.sh
.endc
.end
