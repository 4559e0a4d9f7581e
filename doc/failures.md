# Design failures

Each entry gives what failed, its cause and its fix. Every figure here comes from the schematic view, on the bench that the entry names.

## DAC codes low at fs and 100 C

On the dac bench, the codes read up to 18% low at fs, 1.62 V and 100 C. The code transmission gates and the gate pull-ups were minimum-length devices, and their subthreshold leakage pulled about 0.35 uA into VBP when hot. They are now 0.5 um (gates) and 1 um (pull-ups) long, and the worst code error at fs is 5.2%.

## Discharge raced the capture edge

The array bench read 16 wrong bits at tt: a whole word of 0s and a word of 1s where the checkerboard was expected. DIS rose a delay cell after RP fell, but the kit's delay cells give only 0.2 to 0.4 ns on a falling edge, and the capture clock, loaded by 16 flops, rose about as late. The flops then saw SO falling with the bitline. DIS now rises three delay cells after RP falls, and the wordline is held two cells longer again.

## Trapezoidal ringing hid the timing

With the trapezoidal method and 0.5 ns steps, the control signals rang by about 50 mV from step to step and edges were resolved only to 0.5 ns. On the lot bench, the 20 kohm bitline read 0.09 V at capture against 0.20 V with the Gear method. Every bench with the macro now uses Gear integration and steps of 0.2 ns or less.

## Standby current with the address toggling

The first run of the standby bench read 131 nA at tt against the 100 nA row. Splitting the supply showed 6 nA in nr_bias, 7 nA in the wordline drivers, 17 nA in the columns and about 100 nA in the control logic. The bench toggled A0 at 10 MHz, and each toggle switches the input stage of its address register, which is clocked by the gated clock but not isolated from its pin. With the address and RE held, as a sequencer leaves them in standby, the macro draws 34 nA. The input registers are not gated by EN, so the datasheet states that the standby figure holds with the inputs static.

## Reference switch leaked at ff

On the standby bench at ff and 100 C, the bench's mirror drew 85 nA through IBIAS. The series switch that opens IBIAS was a minimum-length pair, and its NMOS leaked from the tied-high VBP to the pin. Both devices of the switch are now 1 um long, and the standby current through IBIAS is 4 pA at ff.

## Pulse widths drift within a burst at 40 MHz

On the pulse bench at 40 MHz, the first pulse of a burst came out up to 4.6% shorter than the next ones. Each reset of the delay line kicks the starving bias VBND through the starving devices, and the node, held only by a 1 uA diode, had not recovered by the next read. A 0.5 pF MIM capacitor on VBND in nr_pulse brought the spread at tt from 4.3% to 3.2% in CI.

## Pulse widths read through a coarse time step

After the capacitor on VBND, the pulse bench still read a 3.2% spread at tt. The ramps of the three reads agreed within 5 mV, but with 0.2 ns steps the tap and the clear of a read could fall within a single step, which moved the end of the pulse by up to 0.25 ns and shortened every pulse by about 0.3 ns. With 0.05 ns steps the same circuit spreads by 1.35% at tt, and the bench now uses those steps.

## VBND held by one diode

The remaining spread came from the first read of a burst, which was about 1% shorter than the next ones. Each reset of the line left VBND about 1 mV low, and the 1 uA diode took about 50 ns to restore it. The VBND branch of nr_bias now runs 4 uA into four W=1 L=2 diodes, so each diode still matches a starving device and the node recovers four times faster. On the pulse bench the spread is now 0.83% at tt, 1.19% at ss, 0.69% at fs, 0.99% at ff and 1.17% at sf, and the branch adds 3 uA at tt.

## Wake-up held by the reference alone

On the wake bench, the bias took 11.4 us to wake at ss and 5.4 us at fs. The waveforms at ss showed VBP falling from VDD at about 0.4 V/us on the 2 uA reference, while the mirror branch, VBC, VCL and VBND stayed where standby left them until VBP had fallen by about 1.1 V, 2.7 us after EN rose. VBP then fell 0.1 V below its final value, because the reference cascode stayed off until VBC came down, and the read current settled at about 6 us. The rest of the figure came from the bench. With 1 ns steps the width of a settled read wandered by up to 3%, so the run never looked settled and the bench printed its run length.

A timed boost now follows EN rising. A long PMOS charges a 0.8 pF MIM capacitor from EN rising, and until the capacitor reaches the threshold of a NOR gate (about 1 us at ss, 0.3 us at ff) the gate turns on a long NMOS from VBP and a switch from VBC to VSS. VBP settles under the boost near the level that the reference diode would give at a few times its current, and the diode sets the final value after release. While the boost is on, the units carry a few times their current, and the macro draws about 0.7 mA at ss. The wake bench now steps at 0.2 ns and runs for 6 us. The wake time is 2.41 us at ss and at fs, counted in steps of the 0.5 us between reads. At ff, where the timer is shortest, the boost releases VBP about 50 mV above its final value and the reference finishes the slew. A 5 us run of the same deck at ff, which is not a corner of the row, also gave 2.41 us.

## CPU-time test failed by rounding

The unit test of the CPU-time probe failed once in CI with a 1.02 s difference against a 1 s bound. ps gives whole seconds, truncated, and the children's total also counts ps itself. The test now runs a busier loop and allows for the truncation, which still catches a factor of 2.

## Delay steps too long at 1 uA

On the delay bench, the smallest MIM capacitor plus about 3 fF of gate and junction capacitance gave about 4 ns per stage at 1 uA, against the 2 ns and 3 ns steps between taps 1, 2 and 3. Stages 2 and 3 now have two starving devices each, both W=1 L=2 so that they match the VBND diode.

## Starving device above the switch kicked VBND

On the delay bench, with the starving device placed above the switch, their shared node swung and coupled into VBND by -80 to +160 mV, and the first tap came out near 14 ns instead of 8 ns. The switch is now above the starving device, whose source stays at VSS.

## Read current collapsed at the start of each pulse

The first whole circuit switched the dump gates of all 144 units (W=8 L=0.5) from VSS onto VCL, a 1 uA diode node, at every read. VCL fell to about -0.2 V and took tens of ns to recover, and the dumps took a third of each unit's current in the pulse, while the DC operating points of the dac bench still read 5.3% worst. The clamp gates now stay at VCL and a separate dump switch on RP steers each unit, so no analog node is swung at a read. The dac bench now measures each code's current into held bitlines on the last of eight reads at 40 MHz through the real control.

## Clamp let the bitlines run to VDD

With the clamp gates held at VCL, open bitlines on the dac bench rose to 1.9 V at sf and VBP moved by 23 mV (attempt 1 on bias_kick, row limit 2 mV). The old clamp had only engaged because VCL collapsed. The waveforms showed 135 steer nodes rising by about 0.8 V and pulling VCL up by 100 mV through the clamp gates and VBC up by 70 to 120 mV through the cascodes, which pushed the unit sources out of saturation. A 1.8 pF MIM capacitor on each of VCL and VBC and clamps of W=2 brought the kick to 4.5 to 6.7 mV over the corners (attempt 2), and 3.5 pF on each with the VBC branch at 2 uA gave 1.2 mV at tt on the 40 MHz burst (attempt 3), but 2.4 mV at fs once VCL was raised for the clamp leakage below. The row stays open with that figure.

## Steering charge in the current window

On the first in-pulse run, code 10 read +40% 1 ns after RP rose and -9% at RP falling. RPB led RP at both edges, so the dump switch opened before the bitline switch closed, each steer node charged up for a few hundred ps and then dumped that charge into the bitline, and at the end of the pulse the bitline switch opened before RP had fallen. RPB is now the NOR of RPI and RP, so the bitline switch closes first and opens last, and the dump switch is W=0.42 so that little channel charge reaches the bitline. The worst in-pulse error at tt fell to 1.8% on the schematic.

## Disabled units took current from the bitline

On the spread and dac benches at fs, code 10 lost about 1 uA at 1.1 V in DC and up to 15% in the pulse at 0.55 V. The bitline switches of the four disabled units still closed on every read, so their clamps leaked from the bitline, and their steer nodes, left at about 0.3 V by the dump switches, charged from the bitline for several ns. Each thermometer unit now has a static code switch on TBk in series with its bitline switch, and VCL is back on its 1 uA branch with a W=0.42 L=2.5 diode, which puts the clamp about 100 mV higher at fs. The worst error at fs on the schematic is 1.4% in DC and 6.6% in the pulse.

## VCL still falling after wake-up

In the CI run of commit 6256a04 the wake bench read 5.4 us at ss against the 4 us row, flagged as not settled. Saving the bias nodes showed VBP and VBC settled by 3 us, but VCL, which standby ties to VDD and which now carries 3.5 pF, was still falling on its 1 uA branch at the end of the 6 us run, from 1.63 V towards 0.26 V. While VCL is high the clamps cannot hold an open bitline. The boost of nr_bias now also pulls VCL down, and its diode restores the level after release. With the stand-in wiring of commit 52d489b and this change, the wake bench reads 2.91 us at ss and 1.91 us at fs.

## Charge from the falling RP at the end of the window

In the CI run of commit 7ef4b27 the dac bench read up to 15.4% at fs in the pulse, against 7.9% in the run before it. The stand-in columns of that run carry the coupling of the extracted core, so the thirteen lumped columns now move VCL and the steer nodes as the whole macro does. At fs, code 10 into a bitline held at 1.1 V delivers 10.0 uA flat through the pulse, but in the last 0.2 ns before RP crosses mid-supply the held bitline's current falls to about 1.5 uA. The falling RP couples about 1.3 fC through the dump-switch overlap and the RP wiring onto the steer nodes and the bitline. The 1 ns window that ends at RP's crossing takes that charge whole.

A copy of the dac deck at fs on commit 3385621, saving more nodes, showed where the charge came from. The column's own RP wiring to its steer nodes was worth about 4 points at code 18. Most of the rest came through the shared lines: in each column RP ran beside TB4 (2.8 fF) on metal2 and between the VCL and RPB crossings (3.4 and 1.9 fF) on metal3, so the falling RP pulled TB4, VCL and RPB in all sixteen columns at once, and each of them reached the bitline through its switches. With that coupling taken out of the thirteen stand-in columns alone, code 10 at fs read -5.9% instead of -15.2%. In the drawing, RP now runs between the VDD2 and VSS trunks, the dump switch has its gate contact on that side, TB3 and TB4 take the tracks next to VCL, and the RP crossing lies between two VDD lines. RP couples 0.10 fF to TB4, 0.27 fF to VCL and 0.10 fF to RPB in each column; its coupling to the steer nodes rose from 1.05 to 1.38 fF, because the trunk now crosses their metal1. The core grew by 1.6 um to 104.6 um.

## Array runs over their CPU row

In the CI run of commit 7ef4b27 the array runs took 550 to 693 CPU s against the 600 s of array_cpu, once they held sixteen extracted cores. Three changes were tried at tt:

1. A step limit of 1 ns in place of 0.2 ns cut the run on commit 3385621 from 527 to 463 s, but pattern_pulse read 9.0% and wordline_hold 0.61 ns, against 1.6% and at least 1.8 ns in CI. The ramps of the pulse generator need the short steps, so this was not kept.
2. The first read now comes 10 ns after the edge that flushes the one-shot, instead of 50 ns, which takes 7% off the simulated time of the array bench and 5% off array40.
3. Trapezoidal integration in place of gear, at the same 0.2 ns limit, ran the tt array in 454 s against 551 s for gear beside it, but the supply current rang from step to step around its mean (about 180 and 290 uA on alternate steps between reads). With the damping option xmu=0.4 the ringing is gone and the tt run took 374 s. The pulse widths at 0.2 ns depend on the method: gear read 10.39 to 10.47 ns at setting 1 and code 14 uA, undamped trapezoidal 10.55 to 10.57 ns and damped 10.32 to 10.37 ns, against 10.59 to 10.68 ns on the pulse bench, which takes 0.05 ns steps. No row of the array benches takes an absolute width; pattern_pulse compares the words' widths within one run. The array and array40 benches use the damped method.

In the CI run of commit 656476f the array runs took 404 to 478 s, and in that of commit e7a17a5, with the same array bench, 494 to 615 s. In a third CI run, of commit 2188010, the array bench took 448 to 562 s. The figure moves by about a quarter with the load of the machine, and three runs of the same bench passed the row twice.

## CI over its CPU budget

The CI run of commit 7ef4b27 took 248.8 CPU minutes in the nouread benches, against the budget of 200, and that of commit 3385621 took 231. The stand-in columns of the lot, access, pulse, standby and wake benches had already cut the lot runs from 160 to about 70 CPU minutes. Three more changes were made:

1. The delay bench held every step under 10 ps and took about 3 CPU minutes a corner. With steps of up to 50 ps the run at tt took 52 s in place of 206 s, the pulse widths moved by under 0.1% and the release time by 1 ps.
2. The lot bench flushed the one-shot at 10 ns and made its first read at 60 ns. The first read is now at 15 ns, 10 ns after the flushing edge, so each of the 205 runs simulates 165 ns instead of 215 ns. Its 40 samples at tt read without an error.
3. The array benches changed as in the entry above, and array40 now takes steps of up to 0.2 ns like the array bench, not 0.1 ns. With that limit its five corners read without a bit error and took 28% less CPU time a run.

The CI run of commit 656476f, before the array40 step limit, took 238.4 CPU minutes in the nouread benches. The benches that had not changed (spread, wake, pulse, trip, tripmm, access and standby) took 31% more CPU time than in the CI run of commit 7ef4b27, so the machine was more loaded, and the total stays over the budget. The CI run of commit e7a17a5, with it, took 253.5 CPU minutes, with lot and array about a quarter slower than in the run before on the same benches. Damped trapezoidal steps were also tried on the other long benches and not kept:

- dac at fs: 163 s in place of about 370 s, but current_accuracy read 10.3% against 8.74% with gear. Gear with 0.1 ns steps read 8.67%, so gear at 0.4 ns is close to the answer and the trapezoidal figure is not.
- spread at fs: 22% less CPU time, but sample 2 read 11.70% against 9.60% with gear.
- lot at every corner: 12% less CPU time at tt, but read 3 of sf sample 12 captured a 1 with its bitline 400 mV below the trip voltage, where gear reads right. The failure was not reproduced in a rerun of that deck with more nodes saved, which drew other values, so its cause is not known.
- wake: no gain, and the fs wake time moved from 1.91 to 2.41 us, one read later.

With the lot clock built as in the array benches, the CI run of commit 2798cff took 175.8 CPU minutes in the nouread benches, 25:17 of wall time on 8 cores, within the budget; the run of commit b4b791b, with the same benches, had taken 216.3. The CI run of commit c54c2b1, which adds the model, flow and sequencer benches (about 4 CPU minutes) and the one-shot repair, took 205.5 CPU minutes with nothing else running on the machine, lot alone 62.3 against 48.9 in the run of 2798cff. The budget is therefore missed again, and the run of 2798cff was the low end of the spread rather than the usual figure.

After these runs the waveforms of the two benches whose steps had changed were read at tt. The delay bench gives three pulses at each setting, its tap clears each one, and no pulse follows the clock edge with RE low. With steps of up to 50 ps the supply current of the pulse generator rings from step to step for about 20 ns after each edge of RE and EN, which it did only faintly with 10 ps steps; the average read current moved by 0.6% and the standby current by 1.5%, and neither is a row of that bench. The array40 bench at tt reads the checkerboard with each 1 bitline at 1.4 V when RP falls and each 0 bitline near ground, and its supply current shows a few steps of ringing at each RP edge that die out within 2 ns.

## One-shot cleared by a runt

In the CI run of commit 2798cff the access bench at sf read a 17.3 ns pulse at code 18 uA on setting 0, where code 16 uA on the same setting read 10.0 ns. The waveforms showed the tap of the delay line high for only about 0.2 ns: it cleared RP0, RP0 reset the delay line at once, and the tap fell again before both latches of the one-shot flop (sky130_fd_sc_hd__dfrtp_1) had reset. With CLK still high the slave followed the master back to 1, the line ran a second time, and its second tap ended the pulse. The same deck run without signoff's `ngbehavior=hsa` gave 10.0 ns, so the case sat on a knife edge. The clear now goes through an AND gate with a delayed copy of itself (sky130_fd_sc_hd__dlygate4sd3_1), so the flop's reset stays low about 0.4 ns past the tap's fall, for 0.93 ns in all at that corner. The code 18 pulse at sf now reads 10.1 ns, the pulse widths of the delay bench moved by about 0.1 ns, and clear_after_line, clear_release, width_repeat and pulse_fit are still met at every corner (1.02 ns, 9.13 ns, 1.09% and 28.8 ns at their worst).

## Flow timed Q against a fixed budget

The flow gave every input of the sequencer, Q among them, an input delay of a fifth of the 25 ns clock (5 ns). On the array40 bench at ss (PSEL 1, code 14 uA, run of this branch at 06ee67e) the last Q output crosses mid-supply 15.92 ns after the clock edge that registers the read, so the setup check on Q was about 11 ns optimistic. The array benches now print that time as q_valid_ns, and flow/constraint.sdc takes it as the setup-side input delay of Q. The hold side keeps 5 ns, because Q holds its old word until RP falls, 7.7 ns after the edge at the earliest (PSEL 0 at fs on the access bench). A run of `make flow` on this branch at 31e72a6 gave no route violation, a setup slack of 8.04 ns at the slow corner, on the path from q[2] to the shift register, and a hold slack of 0.093 ns at the fast corner, on a path from the shift register to itself.

## Planted sense slip inside the row

The first slip planted in nr_sense for sense_trip was its PMOS at minimum length (W=0.42 L=0.15). The trip bench read 0.72 V at tt and 0.69 V at sf, inside the 0.40 to 0.80 V of the row, because the W=2 NMOS still outweighs the narrow PMOS. The planted slip is now the PMOS drawn at the size of its NMOS (W=2 L=0.15), which reads 0.81 V at tt, 0.88 V at ff and 0.83 V at fs. For the delay line, the first capacitor at half its area (1.69 by 0.845 um) took setting 0 at fs to 1.07 times the access time, and a quarter of its area to 0.78, so the half-area slip was kept.

## CI over its CPU budget on a slower machine

On another machine the CI run of commit 6d13cfb took 308.8 CPU minutes in the nouread benches, where the runs of the same commits here gave 167.8 to 205.5, and array_cpu failed. The budget is now 120 CPU minutes for everything that `make test` runs, in the slower of two runs. A copy of each long deck with `rusage all` after every transient, run at tt on commit 6d13cfb, showed that device evaluation takes about 70% of every run and that the benches at 0.2 ns steps are bound by that step limit: the lot bench's 165 ns took 1283 time points, 25 in every 5 ns of the run and about 40 more around each edge. The changes below were each compared with the same deck at half its step limit, at tt and at the bench's slowest corner.

1. The lot bench (and the access, pulse and wake benches, which use the same macro) held all sixteen rows of the control, though rows 2 to 15 never rise. They now stand in as lumps of their decoders and driver input stages, with an output stage for each idle wordline (doc/standin.md). The lot deck fell from 5489 to 4433 equations and, run beside the old one, from 20.7 to 16.4 s of analysis. A first stand-in that shared one node among seven idle wordlines was not kept, since the wordline next to the read row moved by a seventh of what it does in the whole macro.
2. The lot bench now bypasses devices whose terminal voltages have not moved (`option bypass=1`) and takes a relative tolerance of 2e-3 in place of 1e-3. On an otherwise idle machine the nominal run at tt took 22.4 CPU s before this change, 17.4 s with the stand-in rows, 9.7 s with the bypass as well and 8.3 s with the tolerance too. With both settings the figures at tt were 412.82 mV, 836.94 mV and 0.62942 V (zero margin, one margin and replica trip), against 411.24 mV, 840.37 mV and 0.62942 V with the same settings at 0.1 ns steps (0.4% at most) and 412.91 mV, 837.16 mV and 0.62947 V without either setting. At ss they were 422.51, 750.94 and 0.63983 against 424.12, 749.24 and 0.63986 at 0.1 ns steps and 424.88, 751.43 and 0.63990 without the settings. The same option was tried on other benches and not kept: on the access bench it moved the access time at 10 uA by 1.0% and the width at setting 1 by 1.3%, on the pulse bench it moved width_repeat from 0.51% to 1.44%, on the dac bench current_accuracy from 6.07% to 6.58%, on the spread bench the in-pulse error from 5.35% to 5.59% with no gain, and on the array bench the supply current by 2.4%. Bypassed devices keep their last currents, so currents and sharp timing move.
3. Larger steps on the lot bench were tried and not kept. With a 0.5 ns limit and the bypass the run took 935 points in place of 1305, but the one margin read 828.8 mV against 842.0 mV at 0.25 ns (1.6%), because the capture edge moved by 0.47 ns with the pulse generator's ramps while the 300 kohm bitline still rose at about 28 mV/ns. A lower truncation tolerance with 1 ns steps (trtol 1, 2 or 3) took 1211 to 2032 points and more iterations, so it saved nothing.
4. The trip bench swept BL in 1 mV steps and took 5 ps transient steps, 64 to 88 CPU s a corner. It now sweeps in 10 mV steps and takes 20 ps steps. At tt every figure was within 0.45% of the same deck at 5 mV and 10 ps, and at ss within 0.15%, apart from the select device's off current per device (1.2 to 1.3 fA), which lies below the simulator's absolute current tolerance of 1 pA and moves by up to 6% between any two step settings. The run took 16 to 19 CPU s.
5. The tripmm bench swept BL from 0 to 1.2 V in 0.5 mV steps. It now finds the trip in a 10 mV sweep and resolves the transition in a 0.25 mV sweep 30 mV either side of it. At tt the trip reads 0.60969 V as before and the transition width 4.476 mV against 4.468 mV in the old sweep and 4.461 mV in a whole sweep at 0.25 mV; a whole sweep at 1 mV would have read 4.66 mV. At fs the new sweep reads 0.5962 V and 4.838 mV, and with a 0.125 mV fine sweep 0.5962 V and 4.834 mV.

## Wiring counted twice

spice/nr_ctrl.sp added 50 fF to RP, RPB, DIS, T1 to T4, TB1 to TB4 and every wordline, an estimate of sixteen 20 um crossings, after the extracted cores already carried those crossings (RP 263 fF and each wordline 40 to 43 fF over sixteen cores). Each wordline carried about twice its drawn load, and the wordline-ready replica carried none, so RP could rise before the addressed wordline was fully up. nr_ctrl now keeps only the wiring outside the cores, 6 fF on each line from the control to column 0 (about 40 um) and 50 fF on CAPCLK along the row of flops (about 330 um), and the replica carries 42 fF, one extracted wordline. The trip bench's wordline carries the same 42 fF in place of a 20 fF estimate. The rows that moved, from runs of every corner on commit 6d13cfb (before) and commit 56cbfd2 (after), with the array, dac, access, pulse and trip benches as they stood then:

| Row | Before, tt / ss / ff / sf / fs | After, tt / ss / ff / sf / fs |
|---|---|---|
| access_time (ns) | 2.963 / 3.138 / 2.839 / 2.155 / 4.033 | 3.010 / 3.206 / 2.890 / 2.148 / 4.081 |
| pulse_pairing (ratio) | 3.331 / 4.350 / 2.973 / 5.793 / 1.928 | 3.344 / 4.080 / 2.824 / 5.452 / 1.839 |
| pulse_fit (ns) | 22.63 / 28.82 / 20.18 / 27.95 / 17.58 | 22.47 / 28.58 / 20.09 / 27.83 / 17.44 |
| read_power (mW) | 0.5521 / 0.4730 / 0.6596 / 0.6281 / 0.4872 | 0.5432 / 0.4653 / 0.6493 / 0.6176 / 0.4799 |
| supply_current (uA, row at tt) | 306.7 / 292.0 / 333.1 / 317.2 / 300.7 | 301.8 / 287.2 / 327.9 / 311.9 / 296.3 |
| current_accuracy (%) | 6.072 / 7.170 / 7.848 / 6.174 / 9.016 | 6.146 / 6.887 / 6.975 / 5.876 / 8.443 |
| bias_kick (mV) | 3.801 / 3.788 / 2.975 / 4.071 / 2.224 | 3.801 / 3.788 / 2.900 / 4.071 / 2.109 |
| pattern_pulse (%) | 0.538 / 0.045 / 0.284 / 0.291 / 0.038 | 0.460 / 0.004 / 1.169 / 0.174 / 0.113 |
| wordline_hold (ns) | 2.108 / 2.758 / 1.673 / 1.913 / 2.744 | 1.937 / 2.588 / 1.530 / 1.775 / 2.470 |
| wordline_rise (ns) | 0.339 / 0.456 / 0.286 / 0.348 / 0.336 | 0.530 / 0.719 / 0.445 / 0.542 / 0.526 |

The supply falls by about 5 uA, the share of the 50 fF lines' charge. The trip bench's wordline rise grows with its doubled wire. In the macro each wordline now carries half the load it did, so it falls sooner after the capture edge and wordline_hold shrinks by 0.14 to 0.27 ns. Every row is still met, and bias_kick stays open.

## Model fitted to the run it was compared with

The model bench took the bitline capacitance of the model from the chord of one core run (its current times the time from RP rising to the trip crossing, over the trip) and the sense delay from the same run's SO edge. The model's access time at code 10 was therefore that run's, whatever the current, capacitance or trip, and model_access (1.6% at tt) compared one transistor run with another. With the capacitance from the slope of the same run (49.4 fF) the model read 3.75 ns against 2.96 ns at tt. The cause is in the circuit. Each PMOS bitline switch, its gate at 0 V, holds its steer node near 0.9 V until the bitline passes it, so the open bitline takes a step when RPB falls, holds 53 to 62 fF below the knee and 130 to 210 fF above it, and the knee lies between 0.62 V (fs) and 1.08 V (sf).

The model now has a step, two capacitances and a knee for each code, fitted to the open bitline of the core run, a sense delay for each code from a ramp on the sense stage, and RP's widths and delay from the control. It is compared with access runs of the macro at every code and with a threshold sweep at tt, which none of its parameters use. Its worst access error is 14.75% at fs and code 10, where the trip lies in the bend of the knee, and the thresholds of codes 10 and 18 are within 1.7% at tt (commit 5b61aa1). Five changes to the benches were tried along the way:

1. RP's widths and delay from nr_ctrl with the stand-in columns took 26 CPU s at tt with 50 ps steps. With 0.1 ns steps the run took 15 s and the widths moved by under 0.5%. Kept.
2. The widths from nr_pulse alone, shortened by what RP loses against RP0 in a short run of nr_ctrl, took 13 CPU s and came within 1.1% of the direct run. Not kept, because the direct run gives RP itself.
3. The core run with 0.1 ns steps in place of 0.05 ns took 15.6 CPU s in place of 20.4 s at tt, and moved the capacitances by 0.4% and the step by 2 mV. Kept.
4. The threshold sweep inside the model bench at tt only. `signoff sim` at the other corners reported model_threshold as not measured, so the sweep has its own bench, which repeats the block runs at tt.
5. A sweep grid of 25 points (0.70 to 1.43 times the model's threshold, five reads a code). The grid now has 15 points (0.81 to 1.23 times) and takes four reads a code.

## Sequencer bench on a committed parameter file

The seq bench ran the sequencer on the model with a parameter file committed in tests/cases, so seq_bench and seq_walk would have passed whatever the circuit's current or wake time became. It now runs the model's block simulations at tt in its own run folder and uses the file that they write. It also counts a failure when N_WAKE is below twice the measured wake time at 40 MHz (138 cycles at tt, against the 256 that the sequencer waits). The committed file stays as the input of the model's unit tests.

## CPU row judged in seconds

The own row array_cpu held one array run to 600 CPU s. The same commit read 466 to 554 s on one machine and 545 to 661 s on a slower one, so CI failed there on the machine rather than on the design, and `make read` stopped before its word tables. The row is replaced by array_points, a count that holds the bench's size: the time points of its three runs (`length(time)` after each transient). The runs of commit 62d0fd4 gave 9685 (ss) to 10273 (ff) over the corners, and the row allows at most 11500. The CPU time is still printed as cpu_s and summed by `make test`, but no row reads it. `make read` now prints the word tables whatever the rows say and then names each row that missed.

## CPU time of the array benches

Two changes were tried at tt on commit 56cbfd2, and neither was kept.

1. Skipping the evaluation of devices whose terminals have not moved (`option bypass=1`) cut the load time of each Newton iteration by about a fifth on the whole bench, but the supply current then climbed from read to read, from 300 to 314 uA over the checkerboard, where it stays between 300 and 303 uA without it. idd_ua read 307.5 uA against 301.8 uA (1.9%), power_mw with it, and the other figures moved by up to 0.7%, apart from rp_spread_pct, a difference of two widths (0.17% against 0.46%).
2. Steps and tolerances were compared on the all-ones and all-zeros run alone (120 ns, two reads). The table gives the time points, Newton iterations, the widths of the two read pulses, the least wordline hold after capture and the mean supply current.

| Setting | Points | Iterations | Widths (ns) | Hold (ns) | Supply (uA) |
|---|---|---|---|---|---|
| damped trapezoidal, 0.2 ns (the bench) | 707 | 2750 | 10.313, 10.266 | 1.95 | 291.3 |
| damped trapezoidal, 0.1 ns | 1269 | 3999 | 10.539, 10.553 | 2.30 | 290.7 |
| damped trapezoidal, 0.05 ns | 2454 | 6683 | 10.517, 10.534 | 2.22 | 290.5 |
| damped trapezoidal, 0.4 ns | 450 | 2145 | 9.561, 9.671 | 1.71 | 289.7 |
| damped trapezoidal, 0.4 ns, trtol=1 | 851 | 4788 | 10.526, 10.514 | 2.21 | 290.4 |
| damped trapezoidal, 1 ns, trtol=1 | 724 | 4748 | 10.600, 10.253 | 2.21 | 290.5 |
| damped trapezoidal, 0.2 ns, reltol=2e-3, bypass | 682 | 2557 | 10.446, 10.254 | 2.05 | 291.4 |
| undamped trapezoidal, 0.2 ns | 713 | 3200 | 10.404, 10.538 | 2.28 | 291.3 |
| undamped trapezoidal, 1 ns, trtol=1 | 746 | 4766 | 10.536, 10.560 | 2.25 | 290.3 |
| gear, 0.2 ns | 835 | 3629 | 10.368, 10.261 | 2.27 | 290.1 |
| gear, 0.1 ns | 1353 | 4687 | 10.567, 10.569 | 2.29 | 290.4 |
| gear, 1 ns, trtol=1 | 1117 | 6911 | 10.478, 10.481 | 2.23 | 290.0 |

Without bypass, no setting took fewer iterations than the bench without moving a width by more than 1%. The settings that agree with the 0.05 ns run within 1% take 1.7 and 2.5 times the iterations (damped trapezoidal at 0.4 ns and gear at 1 ns, both with trtol=1). Beside bypass, abstol=1e-10 and vntol=1e-5 moved no figure by more than 0.1% and changed the iterations by -1% and +7%. Note that the bench itself is not within 1% of its half-step rerun: at 0.2 ns its widths read 2% short and the wordline hold 0.3 ns short. Both errors are on the safe side of their rows (pattern_pulse compares two widths from the same run, and at tt the hold is longer with finer steps), so the array and array40 benches keep damped trapezoidal steps of 0.2 ns. The CPU time of a run on this machine moved by up to 30% with the load of the other runs (the same all-ones run took 18 and 25 s), so the comparison uses iterations.

## Fewer reads in the dac bench

Each code of the dac bench is read eight times back to back at 40 MHz and measured on the last read. Three reads would take the in-pulse runs from 200 to about 70 ns. We compared the worst 1 ns window of the third read with that of the eighth in the same run of commit 56cbfd2, at every corner. They do not agree within 0.2%, so the bench keeps its eight reads.

| Corner | Largest difference of a code's current, read 3 against read 8 | current_accuracy from read 3 | current_accuracy from read 8 |
|---|---|---|---|
| tt | 1.04% (code 10, 1.1 V) | 6.16% | 6.15% |
| ss | 5.98% (code 16, 0.55 V) | 6.46% | 6.89% |
| ff | 0.80% (code 10, 1.1 V) | 7.08% | 6.98% |
| sf | 0.48% | 6.10% | 5.88% |
| fs | 0.59% | 8.73% | 8.44% |

At 0 and 0.55 V the current of code 10 falls by 0.17% from the third read to the fourth and still by 0.05% a read at the eighth, so it has not settled by the third read (0.45% above the eighth at tt). At 1.1 V the window current moves by up to 1% from one read to the next in either direction, and at ss the worst window of code 16 at 0.55 V lies 2.9% high in the third read and 3.0% low in the eighth. Two step settings were also tried on the code 10 run at tt and not kept. `itl4=30` changed nothing, so the rejected steps (24% of them) fail on their truncation error and not on Newton's iteration limit. trtol=14 took 25% fewer points and 16% fewer iterations but moved the 1.1 V current by 0.6%, which is about ten times as much on the error figure. Halving the step limit to 0.2 ns moved the same current by 0.75% and the pulse width by 3%.

## CPU time of the spread bench

Four changes were tried on two samples at tt on commit 56cbfd2. Two are kept, and they leave every figure of both samples unchanged in all printed digits.

1. Steps of up to 0.2 ns in place of 0.1 ns took 38% fewer points, but the worst code error of sample 1 read 8.00% against 6.95%. Not kept.
2. The pulse runs now stop at 42 ns instead of 45 ns, since the second pulse falls at 40.5 ns at tt. This takes about 6% of the points. Kept.
3. One DC sweep of the bitline per code in place of three operating points gave the same DC currents and saved nothing measurable. Not kept.
4. Every operating point of the bench, the fifteen DC points and the start of each of the fifteen pulse runs, failed its direct Newton iterations and ended in dynamic gmin stepping. With `option noopiter` the direct iterations are skipped. The DC points come out the same to every printed digit, and a sample takes 11% fewer Newton iterations. Kept.

With both changes, the spread bench at commit 8dc9daa gave the same range, sigma and worst sample of code_spread over its 80 samples as the CI run of commit 91e7d5d: from 2.60 to 11.65% at tt (sigma 2.01, worst 11.6536% in sample 17) and from 3.35 to 9.60% at fs (sigma 1.45). Sample 1 at tt takes 7470 time points in place of 7920 and 24939 Newton iterations in place of 29107, 14% fewer. Its CPU time on this machine, shared with other runs, was 13 to 20 s a sample.

The bench was rerun at half its step limit (0.05 ns) on samples 1 and 2 at tt and at fs. The worst code errors read 6.82, 7.78, 5.50 and 9.50% against 6.95, 7.70, 5.52 and 9.60%, so they move by up to 1.9%, as they did before these changes (6.82 and 7.78% at 0.05 ns on commit 56cbfd2). The worst current of code 14 in fs sample 1 moved by 4.4%, because the worst of its six values changed from a low one to a high one of about the same size. The figures of the spread bench are therefore within about 2% of a half-step run, not 1%, with or without these changes.

## Wake bench not settled at ss

In the CI run of commit c69e1d2 the wake bench read 5.41 us at ss against the 4 us of wake_time, with the note that the run had not settled. The read current had settled to 0.01%, but the widths of the last seven reads wandered between 9.860 and 9.910 ns, and the last two differed by 0.27%, more than the 0.2% of the bench's settling check, so the bench printed the run's end as a lower bound. The same deck with the idle rows whole gave the same 5.41 us, so the stand-in rows were not the cause. The wander comes from the 0.2 ns step limit: at 0.1 ns the last five widths lie within 0.04% (9.908 to 9.911 ns) and the wake time reads 2.91 us, as in earlier CI runs. A truncation tolerance of 1 in place of 7 with steps of up to 0.5 ns gives the same smooth widths (9.889 to 9.893 ns) and 2.91 us, in 116 CPU s against 155 s for the 0.2 ns bench and 429 s at 0.1 ns, so the bench now takes those settings. Rerun at a 0.25 ns limit with the same tolerance, the settled width and current moved by 0.10% and 0.02% at ss and by 0.14% and 0.00% at tt. The wake time itself moved by one read at ss (2.41 us against 2.91 us), because the read at 2.5 us lies 1.0% from the settled width, at the edge of the row's 1% criterion; at tt it read 1.91 us in both. At 0.05 ns steps the wake time at ss also reads 2.41 us.

## Capture flop lost its state in one time step

The transistor start-up run of commit d0b70a3 read word 4 with three bits wrong: the capture flops of columns 0, 2 and 9 kept the 1 of word 3. A rerun of the same deck up to word 4, saving the nodes of column 0's flop, showed SO low through the whole pulse and the master latch holding it while CAPCLK was low. In the one 0.18 ns step in which CAPCLK rose, the master node fell from 1.80 to 0.29 V while its input stage drove it high, and the latch kept the old 1. The bench took trapezoidal steps of up to 0.2 ns with xmu = 0.4, the settings of the array benches. No device of the cell pulls that node low while D is low: the clocked feedback would pull it low only through an inverter output that was itself low, so the solver found the latch's other stable state across a step in which both its loops switched. The same deck with steps of up to 0.1 ns, run to 9.6 us in 5841 CPU s, took 0.092 ns steps across every capture edge, and at word 4 Q0 fell from 1.80 to 0.00 V as stored. The two columns that the run saves, 0 and 5, read as stored in words 0 to 4. The start-up bench now takes steps of up to 0.1 ns. The array benches keep their 0.2 ns limit: a flop that keeps its old state reads wrong in the checkerboard, whose neighbouring words differ in every bit, so the same slip there would show as a bit error and cannot hide one, and none has occurred in their runs. The whole start-up walk at 0.1 ns, on a clean clone of commit bedaefa, read all sixteen words right in 12608 CPU s.


## CPU budget out of reach of the benches

Two more trials were made on commit f81b043, and neither was kept.

1. The array bench's all-ones and all-zeros run (120 ns, two reads) at tt was taken with steps chosen by the truncation error alone, with a charge tolerance low enough to hold the flops' femtofarad nodes. With the default charge tolerance of 1e-14 C, larger than the whole charge of such a node, only the 0.2 ns step limit holds the steps at their edges. The table gives the width of the second read pulse and its capture edge, the fall of wordline 0 after the first read, and the mean supply current.

| Setting | Points | Iterations | Width (ns) | Capture at (ns) | WL0 falls at (ns) | Supply (uA) | CPU s |
|---|---|---|---|---|---|---|---|
| damped trapezoidal, 0.2 ns (the bench) | 707 | 2750 | 10.27 | 76.68 | 28.65 | 302.1 | 48 |
| damped trapezoidal, 0.05 ns | 2456 | 6687 | 10.53 | 76.97 | 29.19 | 301.5 | 103 |
| damped trapezoidal, 1 ns, chgtol=1e-16 | 1021 | 5485 | 9.06 | 75.75 | 28.62 | 300.0 | 82 |
| damped trapezoidal, 1 ns, chgtol=1e-17 | 1730 | 8653 | 9.92 | 76.36 | 29.06 | 301.0 | 126 |
| gear, 1 ns, chgtol=1e-16 | 2047 | 10159 | 10.53 | 76.97 | 29.21 | 300.9 | 145 |

Gear with the lower charge tolerance matches the 0.05 ns run, but takes 3.7 times the bench's iterations; no setting took fewer. The CPU seconds were read with up to eight runs on the machine.

2. The lot deck at tt took 7.4 CPU s when run alone, 9.0 to 11.6 s for each of seven copies run at once beside one other run, and 6.5 to 7.7 s for each of three. Each device of the kit's models carries its own copy of its model cards (they sit inside the device's subcircuit with parameters taken from the instance), and each adds three body nodes, so the lot deck holds 600 MB and the runs share the machine's cache and memory. This is why the same benches take 1.2 to 1.6 times as long from one CI run to the next. Running fewer benches at once would lower the total by up to about a quarter, not to the budget, and lengthen CI's wall time, so CI keeps one bench on each core.

The budget therefore stays out of reach with these benches. In the quietest CI run (commit c69e1d2) the array, array40, lot, dac and spread benches alone took 159.2 CPU minutes, more than the 120 of the whole budget. The array and array40 benches (73.7 of those minutes) hold read_pattern, read_power and read_40mhz on all sixteen extracted columns at five corners, and their steps cannot be lengthened (above). The lot bench makes the 205 runs that lot_mismatch and lot_tracking ask for. The dac and spread benches could not be shortened without moving their figures by more than 1% (the entries above).

## Idle rows of the dac bench

The dac bench reads row 0 alone, yet it held all sixteen rows of the control. It now takes rows 2 to 15 from the stand-in of the one-column benches (benches/row_loads.sp, doc/standin.md), which drops about 170 of its 1408 transistors. Run at tt and at fs on commit 78e70d2, each corner's two decks side by side:

| Corner | CPU s, whole rows / stand-in | error_pct | vbp_kick_mv | Margins and switch drop |
|---|---|---|---|---|
| tt | 345 / 290 (not side by side) | 6.14801 / 6.14285 | 3.8014 / 3.7974 | the same |
| fs | 300 / 253 | 8.46549 / 8.53242 | 2.1087 / 2.1087 | the same |

Every figure moved by less than 1% (0.79% for error_pct at fs), and the DC figures, which the rows do not reach, not at all. The change is kept.

## Model early on a read after a 0

The model bench timed only the first read after wake-up. A 1 read right after a 0 in the same column is slower on the transistors, because the node between the code switch and the bitline switch of each disabled unit (sel6 to sel9) floats between reads and keeps the bitline level of that column's last read. After a 0 those nodes hold the bitline near ground when RPB falls, where a first read starts about 0.19 V higher at code 10. The model started every read from the step of the first read. The model bench now also reads a programmed cell on row 1 and then the unprogrammed cell on row 0 a period later at 20 MHz, each code on its paired setting, and row model_after_zero holds the model's access time of that second read within 15%. With the model as it was, the row read 39.2% at sf (code 10, model 2.20 ns against 3.62 ns), and 29.7, 27.5, 35.6 and 32.3% at tt, ss, ff and fs, all at code 10.

The model now keeps what each column read last, and takes the step and the capacitance below the knee of each code from three reads of the block run: the first read after EN rises, a read right after a 1 and a read right after a 0 in the same column. A read right after a 1 also starts lower than the first read after wake-up (0.13 against 0.18 V at tt and code 10). With the model so changed, runs of the model bench at every corner on commit 8762ae9 gave model_after_zero 0.72 to 13.22% (worst at fs) and model_access 1.08 to 14.79%. The model's threshold bisection now wakes the model before each read, as each transistor read starts from the operating point.

## Code 10 high at the start of the pulse at ss and 100 C

The sign-off ss corner is at 0 C, so no bench read the code currents at slow devices and the hot end of the range. signoff/slowhot.toml now does so at ss, 1.62 V and 100 C (res and cap high), with the window of current_accuracy, on the whole macro with sixteen extracted cores, every bitline held at 0 V, in the first read on PSEL 3 after the operating point (benches/hotread.sp, row current_accuracy_hot). It reads 13.07% against 12%, in the second nanosecond of the pulse. The 1 ns averages from 1 ns after RP rises are +13.07, +6.10, +4.91 and +4.15%, falling to +1.96% by the end of the pulse. The figure depends on the time step: 11.30, 12.56 and 13.07% at steps of at most 100, 50 and 25 ps, so the bench takes 25 ps. On a trial deck with three extracted cores and the stand-in columns, the first read gave 11.8% and the second of two reads at 20 MHz 4.0% in the same window, so the first read after a long idle is the worst. A rerun of the bench at 50 ps steps that saves the nodes of column 0 shows the cause. The steer node of an enabled unit falls from 0.89 to 0.74 V when RPB falls and holds 0.74 V from 1 ns on, and VBP moves by about 1.6 mV. The sel node of each disabled unit (sel6 to sel9 at code 10) floats at 1.40 V before the read. When its bitline switch closes, it discharges into the bitline, quickly down to 0.64 V at 1 ns and then through the switch in subthreshold: 0.59 V at 2 ns and 0.45 V at the end of the pulse. With those nodes parked or kept off the bitline (the changes below), the second nanosecond reads 2.2 to 4.4% instead of 13.07%, so the four nodes add about 0.9 uA there.

The first four changes below were simulated at ss_hot, on the extracted core with devices added or gates swapped in the netlist, and on the dac bench at tt and sf and the spread bench, against the CI run of commit 6c110f6. Two of them were also drawn. None of the four is kept. The fifth, the fourth with its lines drawn elsewhere, is the design now.

1. An NMOS on DIS from each of sel6 to sel9 to VSS, W=0.42 L=0.15. The row read 4.2% at 50 ps steps, but the enabled thermometer units lost current in the window, because their sel nodes had to charge from 0 V at every read. Code 18 gave 13.9 uA into a bitline at 0 V, and the dac bench's pulse error was 29.3% at tt and 36.2% at sf.
2. A PMOS on RP from each of sel6 to sel9 to VSS, a copy of the dump switch, drawn beside each bitline switch. DRC, LVS and the colcore row were clean, and the row read 4.32%. On the dac bench the pulse error was 6.36% at tt and 5.87% at sf, and bias_kick 3.81 and 4.09 mV, against 6.14%, 5.87%, 3.79 and 4.06 mV. But code_spread read up to 19.68% at fs (17 of its 40 samples there above 12%), against 9.97% in the CI run. A sel node parked near 0.2 V charges from a bitline held at 0.55 V through its switch in subthreshold.
3. The code switch moved next to the bitline, with the bitline switch on the steer node. The row read 2.19%, and the dac bench 5.80% at tt and 5.20% at sf. But the spread bench's worst samples read 13.94% (fs, sample 2) and 15.99% (tt, sample 35), against 8.57% and 11.90%, because the enabled units' sel nodes then charge from the bitline at every read.
4. Each disabled unit's bitline switch kept off. Simulated first with a pass gate on Tk and TBk and a pull-up on Tk for each switch gate in the netlist, as the unit source gates have them, the row read 3.59%, the same spread samples 5.95% and 7.00%, and the dac bench 7.20% at tt with bias_kick 3.80 mV. It was then drawn as four gated lines, RPB6 to RPB9, each a NAND of RPBN and Tk in nr_ctrl, crossing the core on metal3 at its unit's bitline switch. DRC, LVS and the colcore row were clean, the row read 3.56%, model_access 8.54% at fs, and a 1 read right after a 0 took as long as the first read after wake-up (4.56 ns at fs, 4.04 ns at tt). But bias_kick read 8.09 mV at sf, current_accuracy 11.54% at tt and code_spread 15.17% at tt, with 5 of its 80 samples above 12%. Each line crosses the source poly of the fixed unit below it: the extraction puts 0.30 to 0.33 fF from each line to VBP in every column, and 0.13 to 0.19 fF to the unit gates, against 0.28 fF from RPB. The lines fall with RPB, and on the spread bench's worst sample VBP fell by 8 mV as RP rose and stayed there through the pulse. On the spread bench the lines switched within 15 ps of RPB, so their timing is not the cause. A gated switch whose lines keep away from the source gates, or gating inside the core from the RPB trunk, is the next step.

5. The gated lines of 4, routed clear of the unit sources and of the coded units' switches (commit 559b86a). The NANDs take the OR of RPI and RP from their own or2_4: hung on RPBN, their four inputs made RPB fall 30 ps after RP rose, where it had fallen 29 ps before, on a copy of the spread deck at fs. The lines cross the core at the top, above RPB. They first came down on metal2 over the switches, between RPB and BL, where each added 0.06 to 0.17 fF to the sel and steer nodes of every coded unit it passed or fed. At fs, with the bitline held at 0.55 V, code 18 then lay 8.3 points below its late-pulse level in the second nanosecond, as a mean over the 40 samples, against 3.8 on the core of commit c2c4033, and code_spread read 13.76% at fs. With those couplings moved to VSS in a copy of the deck without mismatch, the second nanosecond came within 0.1 uA of the earlier core's. The lines now come down on 0.14 um metal2 between the unit gates and RPB, which moved left to make room, so a coded unit's sel node sees 0.09 fF of switching lines, as before. The track nearest the unit sources puts 0.30 fF on VBP through the source gate beside it, so RPB9, the shortest line, takes it; the others put 0.04 to 0.05 fF on VBP. DRC and LVS are clean. A new instance in the spread deck changes every sample's mismatch draw, so the spread runs were compared by their means over the samples, not sample by sample. Runs of the benches on the commit, one corner each, gave current_accuracy_hot 4.68% (+5.1% in the second nanosecond and +0.2 to +0.3% from the third on), the dac bench 5.86% at tt and 4.84% at sf with bias_kick 3.59 and 3.86 mV, code_spread 9.01% at tt and 10.91% at fs, and model_access 9.32% and model_after_zero 8.71% at fs.

## Two bench figures moved by the mismatch draws and the step

The CI run of commit 559b86a failed on two rows that its circuit change does not explain. lot_mismatch read one wrong bit, at sf sample 36. There the capture flop of column 0 kept the 1 of the read before while SO stayed low through the whole pulse, the slip of "Capture flop lost its state in one time step". A new instance in a deck changes every sample's mismatch draw, so this draw is new. The same deck at a relative tolerance of 1e-3, ngspice's default, in place of 2e-3, read the bit right, and so did all 205 runs of the lot bench. It takes about a quarter more CPU time (511 against 412 CPU s for the 41 runs at sf, run one after the other).

pattern_pulse read 2.16% at ff against 2%. On a copy of the rows run of the array deck at ff, the two pulse widths were 9.381 and 9.182 ns at steps of at most 0.2 ns, 9.427 and 9.362 ns at 0.1 ns, 9.371 and 9.351 ns at 0.05 ns, and 9.358 and 9.347 ns at 0.025 ns, so the row had measured the step. The rows run now takes steps of at most 0.05 ns and ends at 90 ns, 9 ns after the second pulse falls at ss. At 120 ns it took 11989 time points at ff, beyond array_points' 11500.
