Current of one DAC unit biased from nr_bias, against the reference current in IBIAS

.include benches/common.sp

* SUPPLY AND REFERENCE
* Vibias carries the reference current from the IBIAS pin into the bench's sink
VDD vdd 0 {vdd}
Vibias ibias_pin ibias 0
Xsink ibias 0 nr_sink

* ENABLE
Ven en_in 0 {vdd}
Xen en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_4
Xenb en_in 0 0 vdd vdd enb sky130_fd_sc_hd__inv_4

* BIAS
Xbias ibias_pin en enb vbp vbc vcl vbnd vdd 0 nr_bias

* DAC UNIT
* A column's unit: source on VBP under a cascode on VBC, drain held at 0.55 V
XMsrc mid vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
+ nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 mult=1 m=1
XMcas drain vbc mid vdd sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
+ nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1
Vdrain drain 0 0.55

.control
set num_threads=1
op

* MEASURE
* The unit copies the reference source and cascode one to one, so its nominal current is
* the one that IBIAS carries. The sink's own error stays out of the figure.
let i_unit = i(vdrain)
let i_ref = i(vibias)
let i_unit_ua = i_unit * 1e6
let i_ref_ua = i_ref * 1e6
let unit_error_signed_pct = (i_unit / i_ref - 1) * 100
let unit_error_pct = abs(unit_error_signed_pct)
let vbp_v = v(vbp)
let vbc_v = v(vbc)
let mid_v = v(mid)
print i_unit_ua i_ref_ua unit_error_signed_pct unit_error_pct vbp_v vbc_v mid_v
.endc
.end
