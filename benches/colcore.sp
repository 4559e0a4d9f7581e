Read current of the drawn column core, code 14 uA into a bitline held at 0.55 V

.include benches/common.sp
.include build/xschem/nr_bias.spice

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
Xsink ibias 0 nr_sink

* DRIVERS
* Code 14 uA turns on the first two thermometer units. The read pulse runs from 10 ns
* to 30 ns, and the discharge is released 1 ns before it and applied 1 ns after it.
* RP and RPB are made as in nr_ctrl, so the bitline switches close before the dump
* switches open and open after they close.
Ven en_in 0 {vdd}
Vrp rp_in 0 pwl(0 0 10n 0 10.1n {vdd} 30n {vdd} 30.1n 0)
Vdis dis_in 0 pwl(0 {vdd} 9n {vdd} 9.1n 0 31n 0 31.1n {vdd})
Vt1 t1_in 0 pwl(0 {vdd})
Vt2 t2_in 0 pwl(0 {vdd})
Vt3 t3_in 0 pwl(0 0)
Vt4 t4_in 0 pwl(0 0)
Xen en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_4
Xenb en_in 0 0 vdd vdd enb sky130_fd_sc_hd__inv_4
Xrpi rp_in vdd 0 0 vdd vdd rpi sky130_fd_sc_hd__and2_4
Xrpdel rpi 0 0 vdd vdd rpid sky130_fd_sc_hd__buf_2
Xrpdel2 rpid 0 0 vdd vdd rpid2 sky130_fd_sc_hd__buf_2
Xrp rpid2 0 0 vdd vdd rp sky130_fd_sc_hd__buf_8
Xrpbor rpi rp 0 0 vdd vdd rpbn sky130_fd_sc_hd__or2_4
Xrpb rpbn 0 0 vdd vdd rpb sky130_fd_sc_hd__clkinv_16
Xrpgor rpi rp 0 0 vdd vdd rpgn sky130_fd_sc_hd__or2_4
Xrpb6 rpgn t1 0 0 vdd vdd rpb6 sky130_fd_sc_hd__nand2_4
Xrpb7 rpgn t2 0 0 vdd vdd rpb7 sky130_fd_sc_hd__nand2_4
Xrpb8 rpgn t3 0 0 vdd vdd rpb8 sky130_fd_sc_hd__nand2_4
Xrpb9 rpgn t4 0 0 vdd vdd rpb9 sky130_fd_sc_hd__nand2_4
Xdis dis_in 0 0 vdd vdd dis sky130_fd_sc_hd__buf_4
Xt1 t1_in 0 0 vdd vdd t1 sky130_fd_sc_hd__buf_4
Xt2 t2_in 0 0 vdd vdd t2 sky130_fd_sc_hd__buf_4
Xt3 t3_in 0 0 vdd vdd t3 sky130_fd_sc_hd__buf_4
Xt4 t4_in 0 0 vdd vdd t4 sky130_fd_sc_hd__buf_4
Xtb1 t1_in 0 0 vdd vdd tb1 sky130_fd_sc_hd__inv_4
Xtb2 t2_in 0 0 vdd vdd tb2 sky130_fd_sc_hd__inv_4
Xtb3 t3_in 0 0 vdd vdd tb3 sky130_fd_sc_hd__inv_4
Xtb4 t4_in 0 0 vdd vdd tb4 sky130_fd_sc_hd__inv_4

* BIAS AND CORE
* Every wordline is low, so the cells on F0 to F15 carry no current
Xbias ibias en enb vbp vbc vcl vbnd vdd 0 nr_bias
Xcore vbp vbc vcl rp rpb t1 t2 t3 t4 tb1 tb2 tb3 tb4 rpb6 rpb7 rpb8 rpb9 dis
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ bl so vdd 0 nr_colcore
Vbl bl 0 0.55

.control
set num_threads=1
save v(vdd) v(rp) i(vbl) v(vcl)
tran 10p 40n

* The window ends as RP falls through mid-supply. The least and largest values come
* from its last 0.3 ns, where RPI and then RP fall and kick the held bitline through
* the switch gates, and the current between is flat.
let half = v(vdd)[0] / 2
meas tran t_rise when v(rp)=$&half rise=1
meas tran t_fall when v(rp)=$&half fall=1
let t_start = t_rise + 1n
meas tran i_avg avg i(vbl) from=$&t_start to=$&t_fall
meas tran i_min min i(vbl) from=$&t_start to=$&t_fall
meas tran i_max max i(vbl) from=$&t_start to=$&t_fall
meas tran vcl_min min v(vcl) from=$&t_rise to=$&t_fall
let i_read_ua = i_avg * 1e6
let i_min_ua = i_min * 1e6
let i_max_ua = i_max * 1e6
print i_read_ua i_min_ua i_max_ua vcl_min
.endc
.end
