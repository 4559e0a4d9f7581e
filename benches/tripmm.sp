Sense trip voltage over mismatch, one sense stage loaded by its capture flop

* The drawn core's sense stage, as a schematic
.include build/xschem/nr_sense.spice

* SUPPLY
VDD vdd 0 {vdd}

* SENSE AND CAPTURE FLOP
Vbl bl 0 0
Xsense bl so vdd 0 nr_sense
Xflop 0 so 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
save v(vdd) v(bl) v(so)

* COARSE SWEEP
* A 10 mV sweep finds the trip, and a 0.25 mV sweep 30 mV either side of it resolves the
* 4 to 5 mV transition
dc Vbl 0 1.2 10m
let supply = v(vdd)[0]
let half = supply / 2
let bl_coarse = -1
meas dc bl_coarse when v(so)=$&half rise=1
if bl_coarse < 0
  echo "error: sense output never crossed in the coarse sweep"
  let bl_coarse = 0.6
end
let bl_from = bl_coarse - 0.03
let bl_to = bl_coarse + 0.03
dc Vbl $&bl_from $&bl_to 0.25m

* TRIP AND TRANSITION
let supply = v(vdd)[0]
let half = supply / 2
let low = supply / 10
let high = supply * 0.9
let bl_mid = -1
let bl_low = -1
let bl_high = -1
meas dc bl_mid when v(so)=$&half rise=1
meas dc bl_low when v(so)=$&low rise=1
meas dc bl_high when v(so)=$&high rise=1

* FIGURES
if bl_mid < 0 | bl_low < 0 | bl_high < 0
  echo "error: sense output never crossed"
else
  let vt_v = bl_mid
  let margin_mv = (vt_v - 0.40) * 1000
  if 0.80 - vt_v < vt_v - 0.40
    let margin_mv = (0.80 - vt_v) * 1000
  end
  let width_mv = (bl_high - bl_low) * 1000
  print vt_v margin_mv width_mv
end
shell sh $ROOT/benches/cputime.sh
.endc
.end
