nouread bitline cells: sense trip, select, discharge and wordline driver

* The drawn core's leaf cells, as schematics
.include build/xschem/nr_colsel.spice
.include build/xschem/nr_sense.spice

* SUPPLY
VDD vdd 0 {vdd}
VDDT vdd_trip 0 {vdd}
VDDL vdd_leak 0 {vdd}

* STATIC INPUT LEVELS
Xtie_low 0 0 0 vdd vdd wl_off sky130_fd_sc_hd__buf_2
Xtie_high vdd 0 0 vdd vdd wl_on sky130_fd_sc_hd__buf_2

* BENCH CURRENT MIRROR
* The 14 uA reference only feeds this PMOS mirror. Each output is read through its own ammeter.
IREF mirror 0 14u
XMref mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsense charge_sense mirror vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcap charge_cap mirror vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
VAsense charge_sense bl_sense 0
VAcap charge_cap bl_cap 0

* TRIP AND CROWBAR
VBT bl_trip 0 0
Xtrip bl_trip so_trip vdd_trip 0 nr_sense

* SENSE DELAY COLUMN
* Row 0 is selected onto an open cell. Even rows hold programmed cells behind off selects.
Vdis_sense dis_sense_in 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
Xdis_sense dis_sense_in 0 0 vdd vdd dis_sense sky130_fd_sc_hd__buf_2
Vwl_sense wl_sense_in 0 {vdd}
Xwl_sense wl_sense_in 0 0 vdd vdd wl_sense sky130_fd_sc_hd__buf_2
Xcol_sense wl_sense wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ fs0 fs1 fs2 fs3 fs4 fs5 fs6 fs7 fs8 fs9 fs10 fs11 fs12 fs13 fs14 fs15
+ bl_sense dis_sense 0 nr_colsel
Rs0 fs0 0 1G
Rs1 fs1 0 1G
Rs2 fs2 0 150
Rs3 fs3 0 1G
Rs4 fs4 0 150
Rs5 fs5 0 1G
Rs6 fs6 0 150
Rs7 fs7 0 1G
Rs8 fs8 0 150
Rs9 fs9 0 1G
Rs10 fs10 0 150
Rs11 fs11 0 1G
Rs12 fs12 0 150
Rs13 fs13 0 1G
Rs14 fs14 0 150
Rs15 fs15 0 1G
Cramp bl_sense 0 45f
Xsense bl_sense so_sense vdd 0 nr_sense
Xflop_sense 0 so_sense 0 0 vdd vdd q_sense sky130_fd_sc_hd__dfxtp_1

* BITLINE CAPACITANCE COLUMN
Vdis_cap dis_cap_in 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
Xdis_cap dis_cap_in 0 0 vdd vdd dis_cap sky130_fd_sc_hd__buf_2
Xcol_cap wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ fc0 fc1 fc2 fc3 fc4 fc5 fc6 fc7 fc8 fc9 fc10 fc11 fc12 fc13 fc14 fc15
+ bl_cap dis_cap 0 nr_colsel
Rc0 fc0 0 150
Rc1 fc1 0 1G
Rc2 fc2 0 150
Rc3 fc3 0 1G
Rc4 fc4 0 150
Rc5 fc5 0 1G
Rc6 fc6 0 150
Rc7 fc7 0 1G
Rc8 fc8 0 150
Rc9 fc9 0 1G
Rc10 fc10 0 150
Rc11 fc11 0 1G
Rc12 fc12 0 150
Rc13 fc13 0 1G
Rc14 fc14 0 150
Rc15 fc15 0 1G
Xsense_cap bl_cap so_cap vdd 0 nr_sense
Xflop_cap 0 so_cap 0 0 vdd vdd q_cap sky130_fd_sc_hd__dfxtp_1

* SELECT ON-RESISTANCE
VBR bl_ron 0 0.1
VFR fr0 0 0
Xcol_ron wl_on wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ fr0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ bl_ron wl_off 0 nr_colsel

* OFF LEAKAGE WITH BITLINE HIGH
VBO bl_off 0 {vdd}
VFO f_off 0 0
Xcol_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ f_off f_off f_off f_off f_off f_off f_off f_off
+ f_off f_off f_off f_off f_off f_off f_off f_off
+ bl_off wl_off 0 nr_colsel

* DISCHARGE
* The bitline starts at 1.2 V from .ic and floats until DIS rises at 5 ns.
Vdis_fall dis_fall_in 0 pwl(0 0 5n 0 5.1n {vdd})
Xdis_fall dis_fall_in 0 0 vdd vdd dis_fall sky130_fd_sc_hd__buf_2
Xcol_fall wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ fd0 fd1 fd2 fd3 fd4 fd5 fd6 fd7 fd8 fd9 fd10 fd11 fd12 fd13 fd14 fd15
+ bl_fall dis_fall 0 nr_colsel
Rd0 fd0 0 1G
Rd1 fd1 0 1G
Rd2 fd2 0 1G
Rd3 fd3 0 1G
Rd4 fd4 0 1G
Rd5 fd5 0 1G
Rd6 fd6 0 1G
Rd7 fd7 0 1G
Rd8 fd8 0 1G
Rd9 fd9 0 1G
Rd10 fd10 0 1G
Rd11 fd11 0 1G
Rd12 fd12 0 1G
Rd13 fd13 0 1G
Rd14 fd14 0 1G
Rd15 fd15 0 1G
Cfall bl_fall 0 150f
Xsense_fall bl_fall so_fall vdd 0 nr_sense
.ic v(bl_fall)=1.2

* WORDLINE DRIVER
Vsel sel_in 0 {vdd}
Xsel sel_in 0 0 vdd vdd sel sky130_fd_sc_hd__buf_2
Vwlen wlen_in 0 pwl(0 0 5n 0 5.1n {vdd} 20n {vdd} 20.1n 0)
Xwlen wlen_in 0 0 vdd vdd wlen sky130_fd_sc_hd__buf_2
Xdriver sel wlen wl vdd 0 nr_wldrv
Cwire wl 0 42f   $ extracted wordline over sixteen cores, 40 to 43 fF
Xload0 wl wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 bl_load0 wl_on 0 nr_colsel
Xload1 wl wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 bl_load1 wl_on 0 nr_colsel
Xload2 wl wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 bl_load2 wl_on 0 nr_colsel
Xload3 wl wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 bl_load3 wl_on 0 nr_colsel
Xload4 wl wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 bl_load4 wl_on 0 nr_colsel
Xload5 wl wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 bl_load5 wl_on 0 nr_colsel
Xload6 wl wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 bl_load6 wl_on 0 nr_colsel
Xload7 wl wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 bl_load7 wl_on 0 nr_colsel
Xload8 wl wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 bl_load8 wl_on 0 nr_colsel
Xload9 wl wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 bl_load9 wl_on 0 nr_colsel
Xload10 wl wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 bl_load10 wl_on 0 nr_colsel
Xload11 wl wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 bl_load11 wl_on 0 nr_colsel
Xload12 wl wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 bl_load12 wl_on 0 nr_colsel
Xload13 wl wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 bl_load13 wl_on 0 nr_colsel
Xload14 wl wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 bl_load14 wl_on 0 nr_colsel
Xload15 wl wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 bl_load15 wl_on 0 nr_colsel

* STANDBY COLUMN
Xcol_leak wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ fl0 fl1 fl2 fl3 fl4 fl5 fl6 fl7 fl8 fl9 fl10 fl11 fl12 fl13 fl14 fl15
+ bl_leak wl_on 0 nr_colsel
Rl0 fl0 0 150
Rl1 fl1 0 1G
Rl2 fl2 0 150
Rl3 fl3 0 1G
Rl4 fl4 0 150
Rl5 fl5 0 1G
Rl6 fl6 0 150
Rl7 fl7 0 1G
Rl8 fl8 0 150
Rl9 fl9 0 1G
Rl10 fl10 0 150
Rl11 fl11 0 1G
Rl12 fl12 0 150
Rl13 fl13 0 1G
Rl14 fl14 0 150
Rl15 fl15 0 1G
Xsense_leak bl_leak so_leak vdd_leak 0 nr_sense
Xflop_leak 0 so_leak 0 0 vdd vdd q_leak sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
save v(vdd_trip) v(bl_trip) v(xtrip.blb) i(VDDT) v(bl_sense) v(so_sense) i(VAsense) v(bl_cap) i(VAcap)
+ i(VFR) i(VBO) i(VFO) v(dis_fall) v(bl_fall) v(wl) v(wlen) i(VDDL)
let failures = 0

* DC TRIP
* Steps of 10 mV and 20 ps moved no figure by more than 0.5% against 5 mV and 10 ps
dc VBT 0 1.2 10m
let half = v(vdd_trip)[0] / 2
let vt_v = -1
meas dc vt_v find v(bl_trip) when v(xtrip.blb)=half
let crowbar_low = 0
let crowbar_high = 0
meas dc crowbar_low find i(VDDT) at=0.25
meas dc crowbar_high find i(VDDT) at=1.15
if vt_v < 0
  echo "error: no trip found"
  let failures = failures + 1
end
let crowbar_ua = 1e6 * max(abs(crowbar_low), abs(crowbar_high))
set vtrip = "$&vt_v"
set vhalf = "$&half"
set vcrow = "$&crowbar_ua"

* TRANSIENT
tran 20p 40n
let vt_v = $vtrip
let crowbar_ua = $vcrow

let t_sense = -1
meas tran t_sense trig v(bl_sense) val=$vtrip rise=1 targ v(so_sense) val=$vhalf rise=1
let t_ramp_low = -1
let t_ramp_high = -1
meas tran t_ramp_low when v(bl_sense)=0.4 rise=1
meas tran t_ramp_high when v(bl_sense)=0.8 rise=1
let slope_v_ns = 0.4 / (t_ramp_high - t_ramp_low) * 1e-9

let t_cap_low = -1
let t_cap_high = -1
meas tran t_cap_low when v(bl_cap)=0.2 rise=1
meas tran t_cap_high when v(bl_cap)=0.8 rise=1
let i_cap = 0
meas tran i_cap avg i(VAcap) from=$&t_cap_low to=$&t_cap_high
let c_bl_ff = abs(i_cap) * (t_cap_high - t_cap_low) / 0.6 * 1e15

let i_ron = 0
meas tran i_ron find i(VFR) at=30n
let ron_kohm = 0.1 / abs(i_ron) / 1000

let i_off_bl = 0
let i_off_f = 0
meas tran i_off_bl find i(VBO) at=30n
meas tran i_off_f find i(VFO) at=30n
let ioff_select_pa = abs(i_off_f) / 16 * 1e12
let ioff_discharge_pa = (abs(i_off_bl) - abs(i_off_f)) * 1e12

let t_dis = -1
meas tran t_dis trig v(dis_fall) val=$vhalf rise=1 targ v(bl_fall) val=0.1 fall=1

let wl_low = 0.1 * v(vdd_trip)[0]
let wl_high = 0.9 * v(vdd_trip)[0]
let t_wl = -1
let t_wl_fall = -1
meas tran t_wl trig v(wl) val=$&wl_low rise=1 targ v(wl) val=$&wl_high rise=1
meas tran t_wl_fall trig v(wl) val=$&wl_high fall=1 targ v(wl) val=$&wl_low fall=1

let i_leak = 0
meas tran i_leak avg i(VDDL) from=30n to=40n
let leak_na = abs(i_leak) * 1e9

* CHECKS
if t_sense < 0
  echo "error: sense output never crossed"
  let failures = failures + 1
end
if t_ramp_low < 0 | t_ramp_high < 0
  echo "error: sense bitline ramp incomplete"
  let failures = failures + 1
end
if t_cap_low < 0 | t_cap_high < 0 | i_cap = 0
  echo "error: capacitance bitline ramp incomplete"
  let failures = failures + 1
end
if i_ron = 0 | i_off_bl = 0 | i_leak = 0
  echo "error: current measure failed"
  let failures = failures + 1
end
if t_dis < 0
  echo "error: bitline not discharged"
  let failures = failures + 1
end
if t_wl < 0 | t_wl_fall < 0
  echo "error: wordline edge not found"
  let failures = failures + 1
end

* FIGURES
if failures = 0
  let t_sense_ns = t_sense * 1e9
  let t_dis_ns = t_dis * 1e9
  let t_wl_ns = t_wl * 1e9
  let t_wl_fall_ns = t_wl_fall * 1e9
  print vt_v t_sense_ns crowbar_ua ron_kohm t_dis_ns t_wl_ns t_wl_fall_ns c_bl_ff leak_na
  print slope_v_ns ioff_select_pa ioff_discharge_pa
else
  print failures
end
shell sh $ROOT/benches/cputime.sh
.endc
.end
