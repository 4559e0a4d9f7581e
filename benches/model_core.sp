Model parameters of the column core: code currents, clamp and the open bitlines of each code

.include benches/common.sp
.include benches/column_loads.sp
.csparam supply={vdd}

* SUPPLY AND BIAS SINK
VDD vdd 0 {vdd}
* A meter in the IBIAS pin reads the bias current that the code currents are scaled by
Xsink ibias_sink 0 nr_sink
Vibias ibias_sink ibias 0

* ENABLE
Ven en_in 0 {vdd}
Xen en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
Xenb en 0 0 vdd vdd enb sky130_fd_sc_hd__inv_1

* CODE LINES
Vt1 t1_in 0 0
Vt2 t2_in 0 0
Vt3 t3_in 0 0
Vt4 t4_in 0 0
Xt1 t1_in 0 0 vdd vdd t1 sky130_fd_sc_hd__buf_2
Xt2 t2_in 0 0 vdd vdd t2 sky130_fd_sc_hd__buf_2
Xt3 t3_in 0 0 vdd vdd t3 sky130_fd_sc_hd__buf_2
Xt4 t4_in 0 0 vdd vdd t4 sky130_fd_sc_hd__buf_2
Xtb1 t1_in 0 0 vdd vdd tb1 sky130_fd_sc_hd__inv_2
Xtb2 t2_in 0 0 vdd vdd tb2 sky130_fd_sc_hd__inv_2
Xtb3 t3_in 0 0 vdd vdd tb3 sky130_fd_sc_hd__inv_2
Xtb4 t4_in 0 0 vdd vdd tb4 sky130_fd_sc_hd__inv_2

* READ PULSES
* A 20 ns pulse on RP0 and a second one 50 ns later, as at 20 MHz, followed through the gates
* of nr_ctrl: the wordline rises through its driver, RP waits for the wordline-ready replica,
* DIS falls with RP0 and rises three delay cells after RP falls, and the wordline is held two
* cells longer. The run ends 7 ns into the second pulse, past the window of its fit.
Vrp0 rp0_in 0 pwl(0 0 5n 0 5.1n {vdd} 25n {vdd} 25.1n 0 55n 0 55.1n {vdd})
Xrp0 rp0_in 0 0 vdd vdd rp0 sky130_fd_sc_hd__buf_2
Xrpd1 rpi 0 0 vdd vdd rpd1 sky130_fd_sc_hd__dlygate4sd1_1
Xrpd2 rpd1 0 0 vdd vdd rpd2 sky130_fd_sc_hd__dlygate4sd3_1
Xrpd3 rpd2 0 0 vdd vdd rpd3 sky130_fd_sc_hd__dlygate4sd3_1
Xrpd4 rpd3 0 0 vdd vdd rpd4 sky130_fd_sc_hd__dlygate4sd3_1
Xrpd5 rpd4 0 0 vdd vdd rpd5 sky130_fd_sc_hd__dlygate4sd3_1
Xwlen rp0 rpd5 0 0 vdd vdd wlen sky130_fd_sc_hd__or2_2
Xwl vdd wlen wl vdd 0 nr_wldrv
Xwldummy vdd wlen wld vdd 0 nr_wldrv
Xwlload 0 wld 0 0 sky130_fd_pr__nfet_01v8 W=0.8 L=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=16 mult=16
Xwlrdy wld 0 0 vdd vdd wlrdy sky130_fd_sc_hd__buf_1
Xrp rp0 wlrdy 0 0 vdd vdd rpi sky130_fd_sc_hd__and2_4
Xrpdel rpi 0 0 vdd vdd rpid sky130_fd_sc_hd__buf_2
Xrpdel2 rpid 0 0 vdd vdd rpid2 sky130_fd_sc_hd__buf_2
Xrpbuf rpid2 0 0 vdd vdd rp sky130_fd_sc_hd__buf_8
Xrpbor rpi rp 0 0 vdd vdd rpbn sky130_fd_sc_hd__or2_4
Xrpb rpbn 0 0 vdd vdd rpb sky130_fd_sc_hd__clkinv_16
Xrpgor rpi rp 0 0 vdd vdd rpgn sky130_fd_sc_hd__or2_4
Xrpb6 rpgn t1 0 0 vdd vdd rpb6 sky130_fd_sc_hd__nand2_4
Xrpb7 rpgn t2 0 0 vdd vdd rpb7 sky130_fd_sc_hd__nand2_4
Xrpb8 rpgn t3 0 0 vdd vdd rpb8 sky130_fd_sc_hd__nand2_4
Xrpb9 rpgn t4 0 0 vdd vdd rpb9 sky130_fd_sc_hd__nand2_4
Xcapclk rpi 0 0 vdd vdd capclk sky130_fd_sc_hd__clkinv_4
Xdisn rp0 rpd3 0 0 vdd vdd disn sky130_fd_sc_hd__nor2_1
Xdis disn 0 0 vdd vdd dis sky130_fd_sc_hd__buf_4

* BIAS AND CORES
* The held core's bitline sits on a source at 0.3 V, halfway to the trip, where the code
* current is taken. The open core reads an unprogrammed cell on row 0 in both pulses. Its
* first ramp gives the step, the capacitances below and above the knee and the clamp, and
* its second the step after a 1. The zero core reads a programmed cell on row 1 and then an
* unprogrammed cell on row 0, and its second ramp gives the step after a 0.
Xbias ibias en enb vbp vbc vcl vbnd vdd 0 nr_bias
Xheld vbp vbc vcl rp rpb t1 t2 t3 t4 tb1 tb2 tb3 tb4 rpb6 rpb7 rpb8 rpb9 dis
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ bl_held so_held vdd 0 nr_colcore
Vheld bl_held 0 0.3
Xopen vbp vbc vcl rp rpb t1 t2 t3 t4 tb1 tb2 tb3 tb4 rpb6 rpb7 rpb8 rpb9 dis
+ wl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ f_open 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ bl_open so_open vdd 0 nr_colcore
Xcell f_open 0 nr_cell r=1G
Xzero vbp vbc vcl rp rpb t1 t2 t3 t4 tb1 tb2 tb3 tb4 rpb6 rpb7 rpb8 rpb9 dis
+ wlz0 wlz1 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ f_zero0 f_zero1 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ bl_zero so_zero vdd 0 nr_colcore
Xcellz0 f_zero0 0 nr_cell r=1G
Xcellz1 f_zero1 0 nr_cell r=170
Vselz1 selz1_in 0 pwl(0 {vdd} 40n {vdd} 40.1n 0)
Vselz0 selz0_in 0 pwl(0 0 40n 0 40.1n {vdd})
Xselz1 selz1_in 0 0 vdd vdd selz1 sky130_fd_sc_hd__buf_1
Xselz0 selz0_in 0 0 vdd vdd selz0 sky130_fd_sc_hd__buf_1
Xwlz1 selz1 wlen wlz1 vdd 0 nr_wldrv
Xwlz0 selz0 wlen wlz0 vdd 0 nr_wldrv
Xflop_zero capclk so_zero 0 0 vdd vdd q_zero sky130_fd_sc_hd__dfxtp_1
Xflop_held capclk so_held 0 0 vdd vdd q_held sky130_fd_sc_hd__dfxtp_1
Xflop_open capclk so_open 0 0 vdd vdd q_open sky130_fd_sc_hd__dfxtp_1

* OTHER COLUMNS
* The stand-in loads the shared lines with the other thirteen columns, as in the macro
* benches, so RP and RPB have the macro's edges. Its select sources are grounded.
Xloads vbp vbc vcl rp rpb t1 t2 t3 t4 tb1 tb2 tb3 tb4 rpb6 rpb7 rpb8 rpb9 dis capclk
+ wl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 vdd 0 nr_colload cols=13

* WIRING OUTSIDE THE CORES
* As in nr_ctrl: the runs from the control to column 0 (about 40 um of metal3), the capture
* clock along the row of flops (about 330 um) and one wordline across sixteen cores (320 um)
* on the ready replica. The extracted cores carry every line across the array.
Cwire_rp rp 0 6f
Cwire_rpb rpb 0 6f
Cwire_dis dis 0 6f
Cwire_capclk capclk 0 50f
Cwire_t1 t1 0 6f
Cwire_t2 t2 0 6f
Cwire_t3 t3 0 6f
Cwire_t4 t4 0 6f
Cwire_tb1 tb1 0 6f
Cwire_tb2 tb2 0 6f
Cwire_tb3 tb3 0 6f
Cwire_tb4 tb4 0 6f
Cwire_wld wld 0 42f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option klu
option method=gear
let failures = 0
let half = supply / 2

* CODES
* Each code's transient starts from its own operating point, as after EN rises
foreach code 10 12 14 16 18
  let bits = ($code - 10) / 2
  let k = 1
  dowhile k <= 4
    if bits >= k
      alter vt$&k dc = supply
    else
      alter vt$&k dc = 0
    end
    let k = k + 1
  end
  save v(vdd) v(rp) v(bl_open) v(bl_zero) i(vheld) i(vibias)
  * Steps of up to 0.1 ns move the step by 2 mV and the capacitances by 0.4% against
  * 0.05 ns at tt
  tran 0.05n 62n 0 0.1n
  let t_rise = -1
  let t_fall = -1
  meas tran t_rise when v(rp)=half rise=1
  meas tran t_fall when v(rp)=half fall=1
  if t_rise < 0 | t_fall < t_rise
    echo "error: code $code: no read pulse"
    let failures = failures + 1
  else
    * The current window starts 1 ns into the pulse and ends where RP falls, as on the
    * colcore bench
    let t_start = t_rise + 1n
    meas tran i_read avg i(vheld) from=$&t_start to=$&t_fall
    meas tran i_bias avg i(vibias) from=$&t_start to=$&t_fall
    meas tran v_clamp max v(bl_open) from=$&t_rise to=$&t_fall
    let i_read_ua = i_read * 1e6
    let i_bias_ua = abs(i_bias) * 1e6
    let v_clamp_v = v_clamp
    echo "i_code{$code}_ua = $&i_read_ua"
    echo "i_bias{$code}_ua = $&i_bias_ua"
    echo "v_clamp{$code}_v = $&v_clamp_v"

    * OPEN BITLINES
    * The steps and the slopes below and above the knee are read from this trace
    wrdata model_core_code{$code}.txt v(rp) v(bl_open) v(bl_zero)
  end
  destroy all
end

echo "failures = $&failures"
.endc
.end
