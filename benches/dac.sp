DAC current accuracy and VBP disturbance

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
Iref 0 ref_gate 2u
XMref ref_gate ref_gate 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsink ibias ref_gate 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DRIVERS
Ven en_in 0 {vdd}
Vrp rp_in 0 pwl(0 {vdd})
Vt1 t1_in 0 {vdd}
Vt2 t2_in 0 {vdd}
Vt3 t3_in 0 {vdd}
Vt4 t4_in 0 {vdd}
Xen en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
Xenb en_in 0 0 vdd vdd enb sky130_fd_sc_hd__inv_2
Xrp rp_in 0 0 vdd vdd rp sky130_fd_sc_hd__buf_4
Xrpb rp_in 0 0 vdd vdd rpb sky130_fd_sc_hd__inv_4
Xdis rp_in 0 0 vdd vdd dis sky130_fd_sc_hd__inv_4
Xt1 t1_in 0 0 vdd vdd t1 sky130_fd_sc_hd__buf_2
Xt2 t2_in 0 0 vdd vdd t2 sky130_fd_sc_hd__buf_2
Xt3 t3_in 0 0 vdd vdd t3 sky130_fd_sc_hd__buf_2
Xt4 t4_in 0 0 vdd vdd t4 sky130_fd_sc_hd__buf_2
Xtb1 t1_in 0 0 vdd vdd tb1 sky130_fd_sc_hd__inv_2
Xtb2 t2_in 0 0 vdd vdd tb2 sky130_fd_sc_hd__inv_2
Xtb3 t3_in 0 0 vdd vdd tb3 sky130_fd_sc_hd__inv_2
Xtb4 t4_in 0 0 vdd vdd tb4 sky130_fd_sc_hd__inv_2

* BIAS AND COLUMNS
Xbias ibias en enb vbp vbc vcl vbnd vdd 0 nr_bias
Xdac0 vbp vbc vcl rp rpb t1 t2 t3 t4 tb1 tb2 tb3 tb4 bl0 vdd 0 nr_dac
Xdac1 vbp vbc vcl rp rpb t1 t2 t3 t4 tb1 tb2 tb3 tb4 bl1 vdd 0 nr_dac
Xdac2 vbp vbc vcl rp rpb t1 t2 t3 t4 tb1 tb2 tb3 tb4 bl2 vdd 0 nr_dac
Xdac3 vbp vbc vcl rp rpb t1 t2 t3 t4 tb1 tb2 tb3 tb4 bl3 vdd 0 nr_dac
Xdac4 vbp vbc vcl rp rpb t1 t2 t3 t4 tb1 tb2 tb3 tb4 bl4 vdd 0 nr_dac
Xdac5 vbp vbc vcl rp rpb t1 t2 t3 t4 tb1 tb2 tb3 tb4 bl5 vdd 0 nr_dac
Xdac6 vbp vbc vcl rp rpb t1 t2 t3 t4 tb1 tb2 tb3 tb4 bl6 vdd 0 nr_dac
Xdac7 vbp vbc vcl rp rpb t1 t2 t3 t4 tb1 tb2 tb3 tb4 bl7 vdd 0 nr_dac
Xdac8 vbp vbc vcl rp rpb t1 t2 t3 t4 tb1 tb2 tb3 tb4 bl8 vdd 0 nr_dac
Xdac9 vbp vbc vcl rp rpb t1 t2 t3 t4 tb1 tb2 tb3 tb4 bl9 vdd 0 nr_dac
Xdac10 vbp vbc vcl rp rpb t1 t2 t3 t4 tb1 tb2 tb3 tb4 bl10 vdd 0 nr_dac
Xdac11 vbp vbc vcl rp rpb t1 t2 t3 t4 tb1 tb2 tb3 tb4 bl11 vdd 0 nr_dac
Xdac12 vbp vbc vcl rp rpb t1 t2 t3 t4 tb1 tb2 tb3 tb4 bl12 vdd 0 nr_dac
Xdac13 vbp vbc vcl rp rpb t1 t2 t3 t4 tb1 tb2 tb3 tb4 bl13 vdd 0 nr_dac
Xdac14 vbp vbc vcl rp rpb t1 t2 t3 t4 tb1 tb2 tb3 tb4 bl14 vdd 0 nr_dac
Xdac15 vbp vbc vcl rp rpb t1 t2 t3 t4 tb1 tb2 tb3 tb4 bl15 vdd 0 nr_dac

* COLUMN 0 METER
Vbl bl0 0 0

* OPEN BITLINES WITH DISCHARGE
C1 bl1 0 60f
XMdis1 bl1 dis 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
C2 bl2 0 60f
XMdis2 bl2 dis 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
C3 bl3 0 60f
XMdis3 bl3 dis 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
C4 bl4 0 60f
XMdis4 bl4 dis 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
C5 bl5 0 60f
XMdis5 bl5 dis 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
C6 bl6 0 60f
XMdis6 bl6 dis 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
C7 bl7 0 60f
XMdis7 bl7 dis 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
C8 bl8 0 60f
XMdis8 bl8 dis 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
C9 bl9 0 60f
XMdis9 bl9 dis 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
C10 bl10 0 60f
XMdis10 bl10 dis 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
C11 bl11 0 60f
XMdis11 bl11 dis 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
C12 bl12 0 60f
XMdis12 bl12 dis 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
C13 bl13 0 60f
XMdis13 bl13 dis 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
C14 bl14 0 60f
XMdis14 bl14 dis 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
C15 bl15 0 60f
XMdis15 bl15 dis 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
op
let vsup = v(vdd)
set supply = "$&vsup"
set worst = 0

* CODE SWEEP AT BL 0, 0.55, 1.1 AND 1.25 V
foreach code 10 12 14 16 18
  let bits = ($code - 10) / 2
  if bits >= 1
    alter vt1 dc = $supply
  else
    alter vt1 dc = 0
  end
  if bits >= 2
    alter vt2 dc = $supply
  else
    alter vt2 dc = 0
  end
  if bits >= 3
    alter vt3 dc = $supply
  else
    alter vt3 dc = 0
  end
  if bits >= 4
    alter vt4 dc = $supply
  else
    alter vt4 dc = 0
  end
  foreach level 0 550 1100
    let blv = $level / 1000
    alter vbl dc = blv
    op
    let current = i(vbl) * 1e6
    let error = abs(current / $code - 1) * 100
    if error > $worst
      set worst = "$&error"
    end
    echo "i_code{$code}_bl{$level}_ua = $&current"
  end
  alter vbl dc = 1.25
  op
  let current = i(vbl) * 1e6
  echo "i_code{$code}_bl1250_ua = $&current"
end

* MARGINS AT CODE 18, BL 1.1 V
alter vbl dc = 1.1
op
let src_vds = v(vdd) - v(xdac0.mid1)
let cas_vds = v(xdac0.mid1) - v(xdac0.steer1)
let src_margin_mv = (src_vds - @m.xdac0.xm15.msky130_fd_pr__pfet_01v8[vdsat]) * 1000
let cas_margin_mv = (cas_vds - @m.xdac0.xm16.msky130_fd_pr__pfet_01v8[vdsat]) * 1000
let sw_drop_mv = (v(xdac0.steer1) - v(bl0)) * 1000
print src_margin_mv cas_margin_mv sw_drop_mv
let dump_share_pct = -@m.xdac0.xm18.msky130_fd_pr__pfet_01v8[id] / (-@m.xdac0.xm15.msky130_fd_pr__pfet_01v8[id]) * 100
print dump_share_pct
alter vbl dc = 1.25
op
let dump_share_125_pct = -@m.xdac0.xm18.msky130_fd_pr__pfet_01v8[id] / (-@m.xdac0.xm15.msky130_fd_pr__pfet_01v8[id]) * 100
print dump_share_125_pct

* VBP DISTURBANCE, 20 NS PULSE AT CODE 18
alter vbl dc = 0
alter @vrp[pwl] = [ 0 0 10n 0 10.1n $supply 30.1n $supply 30.2n 0 ]
save v(vbp) v(vbc) v(bl1) v(bl15)
tran 20p 50n
meas tran vbp_rest find v(vbp) at=9n
meas tran vbp_max max v(vbp) from=10n to=45n
meas tran vbp_min min v(vbp) from=10n to=45n
meas tran bl1_end find v(bl1) at=30n
let vbp_kick_mv = max(vbp_max - vbp_rest, vbp_rest - vbp_min) * 1000

* FIGURES
let error_pct = $worst
print error_pct
print vbp_kick_mv bl1_end
echo "vbp_rest_v = $&vbp_rest"
shell sh $ROOT/benches/cputime.sh
.endc
.end
