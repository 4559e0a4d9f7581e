Model parameters of the column core: trip voltage of the sense stage

* The sense stage of the extracted core, its bitline swept with every switch open
VDD vdd 0 {vdd}
Vvbp vbp 0 {vdd}
Vvbc vbc 0 {vdd}
Vvcl vcl 0 {vdd}
Vrp rp 0 0
Vrpb rpb 0 {vdd}
Vdis dis 0 0
Vtb tb 0 {vdd}
Xcore vbp vbc vcl rp rpb 0 0 0 0 tb tb tb tb rpb rpb rpb rpb dis
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ bl so vdd 0 nr_colcore
Vbl bl 0 0
Xflop 0 so 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
let failures = 0
* The trip is where SO crosses mid-supply, as on the tripmm bench. A coarse sweep finds it
* and a fine one around it reads it.
dc vbl 0.2 1.0 10m
let half = v(vdd)[0] / 2
let v_coarse = -1
meas dc v_coarse find v(bl) when v(so)=half
if v_coarse < 0
  echo "error: the sense output never crossed mid-supply"
  let failures = failures + 1
else
  let low = v_coarse - 0.02
  let high = v_coarse + 0.02
  dc vbl $&low $&high 0.5m
  let half = v(vdd)[0] / 2
  let v_trip = -1
  meas dc v_trip find v(bl) when v(so)=half
  if v_trip < 0
    echo "error: the sense output never crossed mid-supply in the fine sweep"
    let failures = failures + 1
  else
    echo "v_trip_v = $&v_trip"
  end
end
echo "failures = $&failures"
.endc
.end
