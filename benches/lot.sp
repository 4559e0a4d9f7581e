Lot tracking: 20 kohm and 300 kohm cells at code 10 uA, consecutive reads in both orders

.param r_row0=20k r_row1=300k
.include benches/common.sp
.include spice/nr_ctrl.sp
.include spice/nr_column.sp
.include benches/column_loads.sp
.include benches/lot_macro.sp
.include benches/row_loads.sp
.include benches/standin_macro.sp

* STIMULUS
* Code 0 (10 uA) with pulse setting 3. The edge at 5 ns registers RE low from the
* operating point, and the edges at 15, 65 and 115 ns read rows 0, 1 and 0, so the
* 300 kohm cell follows the 20 kohm cell and the other way round.
Vclk0 clk_in clk_reads pwl(0 0 5n 0 5.1n {vdd} 10n {vdd} 10.1n 0)
Vclk clk_reads 0 pulse(0 {vdd} 15n 100p 100p 24.9n 50n)
Vre re_in 0 pwl(0 0 8n 0 8.1n {vdd})
Ven en_in 0 {vdd}
Va0 a0_in 0 pwl(0 0 40n 0 40.1n {vdd} 90n {vdd} 90.1n 0)
Vi0 icode0_in 0 0
Vi1 icode1_in 0 0
Vi2 icode2_in 0 0
Vp0 psel0_in 0 {vdd}
Vp1 psel1_in 0 {vdd}

* TRIP REPLICA
* The margins are taken against the trip of this schematic sense stage, which draws its
* own mismatch, not against column 0's, since the drawn core is extracted flat. They are
* printed beside the error count and judge nothing.
.include build/xschem/nr_sense.spice
Vramp ramp 0 pwl(0 0 165n 1.4)
xreplica ramp so_replica vdd 0 nr_sense

.control
set num_threads=1
option klu
option method=gear
* Bypassing unchanged devices, with a relative tolerance of 2e-3, moved no figure by more
* than 0.5% against 0.1 ns steps. At that tolerance a capture flop kept its old 1 across
* its clock edge in one mismatch sample at sf, so the tolerance is ngspice's default.
option bypass=1 reltol=1e-3
save v(vdd) v(clk) v(q0) v(xmacro.capclk) v(xmacro.xcol0.bl) v(ramp) v(so_replica)
tran 0.2n 165n

let half = v(vdd)[0] / 2
let failures = 0
let vt_replica = -1
meas tran t_trip when v(so_replica)=half rise=1
if t_trip > 0
  meas tran vt_replica find v(ramp) at=t_trip
else
  let failures = failures + 1
end

* READS
let errors = 0
let zero_margin_replica_mv = 1e6
let one_margin_replica_mv = 1e6
let k = 1
dowhile k <= 3
  let t_cap = -1
  let t_edge = 15n + (k - 1) * 50n
  meas tran t_cap when v(xmacro.capclk)=half rise=1 td=$&t_edge
  let t_sample = t_edge + 50n - 0.3n
  if t_cap < t_edge | t_cap > t_sample
    echo "error: read $&k not captured"
    let failures = failures + 1
  else
    meas tran bl_cap find v(xmacro.xcol0.bl) at=t_cap
    meas tran q_read find v(q0) at=t_sample
    let bit = 0
    if q_read > half
      let bit = 1
    end
    if k = 1 | k = 3
      let margin = (vt_replica - bl_cap) * 1000
      if margin < zero_margin_replica_mv
        let zero_margin_replica_mv = margin
      end
      let errors = errors + bit
    else
      let margin = (bl_cap - vt_replica) * 1000
      if margin < one_margin_replica_mv
        let one_margin_replica_mv = margin
      end
      let errors = errors + 1 - bit
    end
    echo "read $&k: bitline $&bl_cap V, q $&q_read V"
  end
  let k = k + 1
end

* FIGURES
if failures = 0
  print errors zero_margin_replica_mv one_margin_replica_mv vt_replica
else
  print failures
end
shell sh $ROOT/benches/cputime.sh
.endc
.end
