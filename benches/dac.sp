DAC current in DC and during the read pulse, sixteen columns

.include benches/common.sp
.include spice/nr_ctrl.sp
.include build/xschem/nr_dac.spice
.include benches/column_loads.sp
.include benches/row_loads.sp

* SUPPLY AND BIAS SINKS
VDD vdd 0 {vdd}
* Meters in the IBIAS pins read the bias current that each code is held against
xsink ibias_sink 0 nr_sink
Vibias ibias_sink ibias 0
xsinkdc ibiasdc_sink 0 nr_sink
Vibiasdc ibiasdc_sink ibiasdc 0

* DC METER
* One extracted core on its own bias, steered to the bitline by static drivers. A
* schematic DAC beside it, its bitline at 1.1 V, gives the devices' saturation margins.
Vdcrp dcrp_in 0 {vdd}
Vdct1 dct1_in 0 0
Vdct2 dct2_in 0 0
Vdct3 dct3_in 0 0
Vdct4 dct4_in 0 0
xdcen dcrp_in dcen vdd 0 nr_drive
xdcrp dcrp_in dcrp vdd 0 nr_drive
xdcdis 0 dcdis vdd 0 nr_drive
Xdcrpb dcrp_in 0 0 vdd vdd dcrpb sky130_fd_sc_hd__inv_2
Xdcenb dcrp_in 0 0 vdd vdd dcenb sky130_fd_sc_hd__inv_2
xdct1 dct1_in dct1 vdd 0 nr_drive
xdct2 dct2_in dct2 vdd 0 nr_drive
xdct3 dct3_in dct3 vdd 0 nr_drive
xdct4 dct4_in dct4 vdd 0 nr_drive
Xdctb1 dct1_in 0 0 vdd vdd dctb1 sky130_fd_sc_hd__inv_2
Xdctb2 dct2_in 0 0 vdd vdd dctb2 sky130_fd_sc_hd__inv_2
Xdctb3 dct3_in 0 0 vdd vdd dctb3 sky130_fd_sc_hd__inv_2
Xdctb4 dct4_in 0 0 vdd vdd dctb4 sky130_fd_sc_hd__inv_2
Xdcrpb6 dcrp_in dct1 0 0 vdd vdd dcrpb6 sky130_fd_sc_hd__nand2_1
Xdcrpb7 dcrp_in dct2 0 0 vdd vdd dcrpb7 sky130_fd_sc_hd__nand2_1
Xdcrpb8 dcrp_in dct3 0 0 vdd vdd dcrpb8 sky130_fd_sc_hd__nand2_1
Xdcrpb9 dcrp_in dct4 0 0 vdd vdd dcrpb9 sky130_fd_sc_hd__nand2_1
Xdcbias ibiasdc dcen dcenb dcvbp dcvbc dcvcl dcvbnd vdd 0 nr_bias
Xdccore dcvbp dcvbc dcvcl dcrp dcrpb dct1 dct2 dct3 dct4 dctb1 dctb2 dctb3 dctb4 dcrpb6 dcrpb7 dcrpb8 dcrpb9 dcdis
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ dcbl dcso vdd 0 nr_colcore
Vdc dcbl 0 0
Xdcdac dcvbp dcvbc dcvcl dcrp dcrpb dct1 dct2 dct3 dct4 dctb1 dctb2 dctb3 dctb4 dcrpb6 dcrpb7 dcrpb8 dcrpb9 dcblm vdd 0 nr_dac
Vdcm dcblm 0 1.1

* READ STIMULUS
* Reads of row 0 on every edge at 40 MHz and setting 0
Vclk clk_in 0 pulse(0 {vdd} 5n 100p 100p 12.4n 25n)
Vre re_in 0 {vdd}
Ven en_in 0 {vdd}
Vi0 icode0_in 0 0
Vi1 icode1_in 0 0
Vi2 icode2_in 0 0
Vp0 psel0_in 0 0
Vp1 psel1_in 0 0
xdclk clk_in clk vdd 0 nr_drive
xdre re_in re vdd 0 nr_drive
xden en_in en vdd 0 nr_drive
xda0 0 a0 vdd 0 nr_drive
xda1 0 a1 vdd 0 nr_drive
xda2 0 a2 vdd 0 nr_drive
xda3 0 a3 vdd 0 nr_drive
xdi0 icode0_in icode0 vdd 0 nr_drive
xdi1 icode1_in icode1 vdd 0 nr_drive
xdi2 icode2_in icode2 vdd 0 nr_drive
xdp0 psel0_in psel0 vdd 0 nr_drive
xdp1 psel1_in psel1 vdd 0 nr_drive

* CONTROL
* Rows 0 and 1 are whole; rows 2 to 15 never rise and stand in (benches/row_loads.sp)
xctrl ibias en clk re a0 a1 a2 a3 icode0 icode1 icode2 psel0 psel1
+ vbp vbc vcl rp rpb dis capclk t1 t2 t3 t4 tb1 tb2 tb3 tb4 rpb6 rpb7 rpb8 rpb9
+ aq0 aq1 aq2 aq3 an0 an1 an2 an3 wlen vdd 0 nr_ctrlcore
xrow0 an0 an1 an2 an3 wlen wl0 vdd 0 nr_row
xrow1 aq0 an1 an2 an3 wlen wl1 vdd 0 nr_row
xidle aq0 aq1 aq2 aq3 an0 an1 an2 an3 wlen
+ wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 nr_idlerows

* COLUMNS
* Columns 0 to 2 are extracted cores. The other thirteen stand in as one lump of their
* devices and extracted wiring (benches/column_loads.sp), since they are alike. Row 0 is
* read onto unprogrammed cells, so every open bitline rises as in a word of ones.
Xcol0 vbp vbc vcl rp rpb t1 t2 t3 t4 tb1 tb2 tb3 tb4 rpb6 rpb7 rpb8 rpb9 dis
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ f0 f0 f0 f0 f0 f0 f0 f0 f0 f0 f0 f0 f0 f0 f0 f0
+ bl0 so0 vdd 0 nr_colcore
xcell0 f0 0 nr_cell r=1G
Xcol1 vbp vbc vcl rp rpb t1 t2 t3 t4 tb1 tb2 tb3 tb4 rpb6 rpb7 rpb8 rpb9 dis
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ f1 f1 f1 f1 f1 f1 f1 f1 f1 f1 f1 f1 f1 f1 f1 f1
+ bl1 so1 vdd 0 nr_colcore
xcell1 f1 0 nr_cell r=1G
Xcol2 vbp vbc vcl rp rpb t1 t2 t3 t4 tb1 tb2 tb3 tb4 rpb6 rpb7 rpb8 rpb9 dis
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ f2 f2 f2 f2 f2 f2 f2 f2 f2 f2 f2 f2 f2 f2 f2 f2
+ bl2 so2 vdd 0 nr_colcore
xcell2 f2 0 nr_cell r=1G
xloads vbp vbc vcl rp rpb t1 t2 t3 t4 tb1 tb2 tb3 tb4 rpb6 rpb7 rpb8 rpb9 dis capclk
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ fload vdd 0 nr_colload cols=13
xcellload fload 0 nr_cell r=1G

* HELD BITLINES
* Columns 0, 1 and 2 are held at 0, 0.55 and 1.1 V through 1 ohm meters. The kick run
* opens two of them, so that fifteen bitlines rise.
Rhold0 bl0 hold0 1
Rhold1 bl1 hold1 1
Rhold2 bl2 hold2 1
Vbl0 hold0 0 0
Vbl1 hold1 0 0.55
Vbl2 hold2 0 1.1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option klu
option method=gear
op
let vsup = v(vdd)
set supply = "$&vsup"
shell rm -f dac_dc.txt

* DC SWEEP
foreach code 10 12 14 16 18
  let bits = ($code - 10) / 2
  let k = 1
  dowhile k <= 4
    if bits >= k
      alter vdct$&k dc = $supply
    else
      alter vdct$&k dc = 0
    end
    let k = k + 1
  end
  foreach level 0 550 1100
    let blv = $level / 1000
    alter vdc dc = blv
    op
    let current = i(vdc) * 1e6
    let bias = abs(i(vibiasdc)) * 1e6
    echo "i_code{$code}_bl{$level}_ua = $&current"
    echo "$code $level $&current $&bias" >> dac_dc.txt
    destroy all
  end
end

* MARGINS AT CODE 18, BL 1.1 V
op
let src_vds = v(vdd) - v(xdcdac.mid1)
let cas_vds = v(xdcdac.mid1) - v(xdcdac.steer1)
let src_margin_mv = (src_vds - @m.xdcdac.xm15.msky130_fd_pr__pfet_01v8[vdsat]) * 1000
let cas_margin_mv = (cas_vds - @m.xdcdac.xm16.msky130_fd_pr__pfet_01v8[vdsat]) * 1000
let sw_drop_mv = (v(xdcdac.steer1) - v(dcblm)) * 1000
print src_margin_mv cas_margin_mv sw_drop_mv
let clamp_share_pct = -@m.xdcdac.xm18.msky130_fd_pr__pfet_01v8[id] / (-@m.xdcdac.xm15.msky130_fd_pr__pfet_01v8[id]) * 100
print clamp_share_pct

* READS AT 40 MHZ
* ICODE changes only while EN is low, so each code starts from its own operating point
foreach code 10 12 14 16 18
  let n = ($code - 10) / 2
  let b0 = n - 2 * floor(n / 2)
  let b1 = floor(n / 2) - 2 * floor(n / 4)
  let b2 = floor(n / 4)
  alter vi0 dc = b0 * $supply
  alter vi1 dc = b1 * $supply
  alter vi2 dc = b2 * $supply
  save v(rp) v(vcl) v(vbp) i(vbl0) i(vbl1) i(vbl2) i(vibias)
  tran 0.1n 200n 0 0.4n
  wrdata dac_code{$code}.txt v(rp) v(vcl) v(vbp) i(vbl0) i(vbl1) i(vbl2) i(vibias)
  destroy all
end

* KICK
* Code 18 with setting 3 at 20 MHz, two reads; column 0 stays held and fifteen bitlines rise
alter rhold1 = 1e12
alter rhold2 = 1e12
alter vp0 dc = $supply
alter vp1 dc = $supply
alter @vclk[pulse] = [ 0 $supply 5n 100p 100p 24.9n 50n ]
save v(rp) v(vbp) v(bl1)
tran 0.1n 110n 0 0.25n
let half = $supply / 2
meas tran t_first when v(rp)=half rise=1
meas tran vbp_rest find v(vbp) at=4n
meas tran vbp_max max v(vbp) from=$&t_first to=110n
meas tran vbp_min min v(vbp) from=$&t_first to=110n
meas tran bl1_max max v(bl1) from=$&t_first to=110n
let vbp_kick_mv = max(vbp_max - vbp_rest, vbp_rest - vbp_min) * 1000
print vbp_kick_mv bl1_max
shell sh $ROOT/benches/cputime.sh
.endc
.end
