Model parameters of the column core: sense delay on each code's bitline ramp

* Five extracted cores with every switch open, one for each code. The model bench gives
* each bitline's slope (slope10 to slope18, V/s), the code current over the capacitance
* below the knee, and the trip voltage v_trip.
VDD vdd 0 {vdd}
Vvbp vbp 0 {vdd}
Vvbc vbc 0 {vdd}
Vvcl vcl 0 {vdd}
Vrp rp 0 0
Vrpb rpb 0 {vdd}
Vdis dis 0 0
Vtb tb 0 {vdd}
.csparam supply={vdd}
.csparam trip={v_trip}

* RAMPS
* Each bitline rests at 0 V for 1 ns and then rises to VDD at its code's slope
Vbl10 bl10 0 pwl(0 0 1n 0 {1n + vdd / slope10} {vdd})
Vbl12 bl12 0 pwl(0 0 1n 0 {1n + vdd / slope12} {vdd})
Vbl14 bl14 0 pwl(0 0 1n 0 {1n + vdd / slope14} {vdd})
Vbl16 bl16 0 pwl(0 0 1n 0 {1n + vdd / slope16} {vdd})
Vbl18 bl18 0 pwl(0 0 1n 0 {1n + vdd / slope18} {vdd})

* SENSE STAGES
Xcore10 vbp vbc vcl rp rpb 0 0 0 0 tb tb tb tb rpb rpb rpb rpb dis
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ bl10 so10 vdd 0 nr_colcore
Xcore12 vbp vbc vcl rp rpb 0 0 0 0 tb tb tb tb rpb rpb rpb rpb dis
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ bl12 so12 vdd 0 nr_colcore
Xcore14 vbp vbc vcl rp rpb 0 0 0 0 tb tb tb tb rpb rpb rpb rpb dis
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ bl14 so14 vdd 0 nr_colcore
Xcore16 vbp vbc vcl rp rpb 0 0 0 0 tb tb tb tb rpb rpb rpb rpb dis
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ bl16 so16 vdd 0 nr_colcore
Xcore18 vbp vbc vcl rp rpb 0 0 0 0 tb tb tb tb rpb rpb rpb rpb dis
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ bl18 so18 vdd 0 nr_colcore

* CAPTURE FLOPS
Xflop10 0 so10 0 0 vdd vdd q10 sky130_fd_sc_hd__dfxtp_1
Xflop12 0 so12 0 0 vdd vdd q12 sky130_fd_sc_hd__dfxtp_1
Xflop14 0 so14 0 0 vdd vdd q14 sky130_fd_sc_hd__dfxtp_1
Xflop16 0 so16 0 0 vdd vdd q16 sky130_fd_sc_hd__dfxtp_1
Xflop18 0 so18 0 0 vdd vdd q18 sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
option klu
option method=gear
save v(bl10) v(so10) v(bl12) v(so12) v(bl14) v(so14) v(bl16) v(so16) v(bl18) v(so18)
tran 10p 10n 0 20p

let half = supply / 2
let failures = 0
foreach code 10 12 14 16 18
  let t_bl = -1
  let t_so = -1
  meas tran t_bl when v(bl{$code})=trip rise=1
  meas tran t_so when v(so{$code})=half rise=1
  if t_bl < 0 | t_so < t_bl
    echo "error: code $code: the sense output did not follow the ramp"
    let failures = failures + 1
  else
    let t_sense_ns = (t_so - t_bl) * 1e9
    echo "t_sense{$code}_ns = $&t_sense_ns"
  end
end
echo "failures = $&failures"
.endc
.end
