# Stand-in columns

The lot bench reads cells in column 0 only, yet the other fifteen columns load every line that the control drives. We keep nr_ctrl and column 0 whole and replace columns 1 to 15 with one stand-in, nr_colload (benches/column_loads.sp). The lot macro, nr_lotmacro (benches/lot_macro.sp), wires the three together as spice/nouread.sp wires the whole macro, and benches/standin_macro.sp places it on the bench as benches/column_macro.sp places the whole macro.

## The stand-in

In the macro benches every select source outside column 0 is grounded, so the fifteen columns sit at the same voltages throughout a read. A column's devices can therefore be lumped into one device with m=15 without changing any node:

- the five DAC units with their sources on VBP are one unit with m=75, and each coded unit keeps its own gate switch and pull-up on its T and TB lines, with m=15
- every unit carries its source, cascode, bitline switch, clamp and dump switch, so the clamp gates on VCL and the dump gates on RP see a steer node that moves as it does in the columns
- the sixteen select devices, the discharge device and the sense stage have m=15 on one lumped bitline, which carries fifteen times the column's own bitline and SO wire estimates
- the capture flops are the 24 transistors of sky130_fd_sc_hd__dfxtp_1 with m=15, because ngspice drops m on an instance of a standard cell (five flops under one m=5 instance drew a fifth of the clock charge of five separate flops)

The DAC, select and sense devices keep the junction areas that xschem gives the column's devices, and the flop's transistors have none, as in the kit's cell. mult gives those lumps the mismatch of the average of their devices. The wire estimates of the shared lines stay in nr_ctrl, unchanged.

## Comparison with the whole macro

The bench standin (benches/standin_check.sp) holds the whole macro and the lot macro in one deck, each with its own pin drivers and bias sink, fed from the lot bench's stimulus sources. For each of the three reads it measures the 10% to 90% edges of RP, RPB, DIS, CAPCLK and the selected wordline, the delay of each of their edges from the clock edge at mid-supply, and the largest excursion of VCL and VBP from their level at the clock edge until the next clock edge. It counts every edge or delay more than 5% away from the whole macro's, and every excursion more than 5% and 0.5 mV away. No row uses the bench, so CI does not run it. We ran it at commit 5097870 with

```
signoff sim signoff/nouread.toml standin --corner tt
```

and the same at ss and ff. All three runs counted no line outside those bounds. The largest difference over the three reads was 0.11% at tt and 0.38% at ff, both on the CAPCLK fall of the first read, and below 0.001% at ss. No excursion differed by more than 0.001 mV. The tables give the second read, which reads the 300 kohm cell, so that column 0's bitline rises and VCL moves most.

### tt

| Line | Whole macro | Stand-in | Difference |
|---|---|---|---|
| RP rise, 10% to 90% | 0.858 ns | 0.858 ns | +0.00% |
| RP fall, 90% to 10% | 0.370 ns | 0.370 ns | +0.00% |
| RP clock to rising edge | 1.600 ns | 1.600 ns | +0.00% |
| RP clock to falling edge | 21.423 ns | 21.423 ns | +0.00% |
| RPB rise, 10% to 90% | 0.808 ns | 0.808 ns | +0.00% |
| RPB fall, 90% to 10% | 0.795 ns | 0.795 ns | +0.00% |
| RPB clock to rising edge | 21.514 ns | 21.514 ns | +0.00% |
| RPB clock to falling edge | 1.585 ns | 1.585 ns | +0.00% |
| DIS rise, 10% to 90% | 0.306 ns | 0.306 ns | +0.00% |
| DIS fall, 90% to 10% | 0.162 ns | 0.162 ns | +0.00% |
| DIS clock to rising edge | 22.305 ns | 22.305 ns | +0.00% |
| DIS clock to falling edge | 0.622 ns | 0.622 ns | +0.00% |
| CAPCLK rise, 10% to 90% | 0.230 ns | 0.230 ns | +0.00% |
| CAPCLK fall, 90% to 10% | 0.255 ns | 0.255 ns | +0.00% |
| CAPCLK clock to rising edge | 21.216 ns | 21.216 ns | +0.00% |
| CAPCLK clock to falling edge | 1.250 ns | 1.250 ns | +0.00% |
| WL1 rise, 10% to 90% | 0.604 ns | 0.604 ns | +0.00% |
| WL1 fall, 90% to 10% | 0.437 ns | 0.437 ns | +0.00% |
| WL1 clock to rising edge | 0.949 ns | 0.949 ns | +0.00% |
| WL1 clock to falling edge | 23.509 ns | 23.509 ns | +0.00% |
| VCL excursion | 16.520 mV | 16.520 mV | +0.000 mV |
| VBP excursion | 0.226 mV | 0.226 mV | +0.000 mV |

### ss

| Line | Whole macro | Stand-in | Difference |
|---|---|---|---|
| RP rise, 10% to 90% | 1.326 ns | 1.326 ns | +0.00% |
| RP fall, 90% to 10% | 0.488 ns | 0.488 ns | +0.00% |
| RP clock to rising edge | 2.574 ns | 2.574 ns | +0.00% |
| RP clock to falling edge | 27.536 ns | 27.536 ns | +0.00% |
| RPB rise, 10% to 90% | 1.240 ns | 1.240 ns | +0.00% |
| RPB fall, 90% to 10% | 1.124 ns | 1.124 ns | +0.00% |
| RPB clock to rising edge | 27.752 ns | 27.752 ns | +0.00% |
| RPB clock to falling edge | 2.477 ns | 2.477 ns | +0.00% |
| DIS rise, 10% to 90% | 0.449 ns | 0.449 ns | +0.00% |
| DIS fall, 90% to 10% | 0.215 ns | 0.215 ns | +0.00% |
| DIS clock to rising edge | 28.549 ns | 28.549 ns | +0.00% |
| DIS clock to falling edge | 0.954 ns | 0.954 ns | +0.00% |
| CAPCLK rise, 10% to 90% | 0.347 ns | 0.347 ns | +0.00% |
| CAPCLK fall, 90% to 10% | 0.346 ns | 0.346 ns | +0.00% |
| CAPCLK clock to rising edge | 27.259 ns | 27.259 ns | +0.00% |
| CAPCLK clock to falling edge | 1.998 ns | 1.998 ns | +0.00% |
| WL1 rise, 10% to 90% | 0.823 ns | 0.823 ns | +0.00% |
| WL1 fall, 90% to 10% | 0.548 ns | 0.548 ns | +0.00% |
| WL1 clock to rising edge | 1.507 ns | 1.507 ns | +0.00% |
| WL1 clock to falling edge | 29.947 ns | 29.947 ns | +0.00% |
| VCL excursion | 28.005 mV | 28.005 mV | +0.000 mV |
| VBP excursion | 0.479 mV | 0.479 mV | +0.000 mV |

### ff

| Line | Whole macro | Stand-in | Difference |
|---|---|---|---|
| RP rise, 10% to 90% | 0.728 ns | 0.728 ns | +0.00% |
| RP fall, 90% to 10% | 0.327 ns | 0.327 ns | +0.00% |
| RP clock to rising edge | 1.291 ns | 1.291 ns | +0.00% |
| RP clock to falling edge | 19.239 ns | 19.239 ns | +0.00% |
| RPB rise, 10% to 90% | 0.682 ns | 0.682 ns | +0.00% |
| RPB fall, 90% to 10% | 0.678 ns | 0.678 ns | +0.00% |
| RPB clock to rising edge | 19.325 ns | 19.325 ns | +0.00% |
| RPB clock to falling edge | 1.258 ns | 1.258 ns | +0.00% |
| DIS rise, 10% to 90% | 0.261 ns | 0.261 ns | +0.00% |
| DIS fall, 90% to 10% | 0.138 ns | 0.138 ns | +0.00% |
| DIS clock to rising edge | 19.898 ns | 19.898 ns | +0.00% |
| DIS clock to falling edge | 0.472 ns | 0.472 ns | +0.00% |
| CAPCLK rise, 10% to 90% | 0.201 ns | 0.201 ns | +0.00% |
| CAPCLK fall, 90% to 10% | 0.228 ns | 0.228 ns | -0.00% |
| CAPCLK clock to rising edge | 19.067 ns | 19.067 ns | +0.00% |
| CAPCLK clock to falling edge | 0.990 ns | 0.990 ns | +0.00% |
| WL1 rise, 10% to 90% | 0.507 ns | 0.507 ns | +0.00% |
| WL1 fall, 90% to 10% | 0.373 ns | 0.373 ns | +0.00% |
| WL1 clock to rising edge | 0.744 ns | 0.744 ns | +0.00% |
| WL1 clock to falling edge | 20.786 ns | 20.786 ns | +0.00% |
| VCL excursion | 10.915 mV | 10.915 mV | +0.000 mV |
| VBP excursion | 0.132 mV | 0.132 mV | +0.000 mV |

With both macros in one deck the solver takes the same time steps for both, which keeps the numerical noise out of the comparison. To show that the bench detects a wrong load, we ran it once at tt with nr_colload standing in for 7 columns instead of 15. It then counted 39 quantities outside the bounds, with edges up to 40% and the VCL excursion 11 mV (67%) away from the whole macro's.

## Lot bench

The lot bench now runs on nr_lotmacro with its stimulus, reads and measures unchanged. The whole-macro figures were taken at commit 64baf5b and the stand-in figures at commit e8de53b, each with `signoff sim signoff/nouread.toml lot --corner C --samples 0`.

| Corner | 0 margin, whole | 0 margin, stand-in | 1 margin, whole | 1 margin, stand-in | Errors | CPU s, whole | CPU s, stand-in |
|---|---|---|---|---|---|---|---|
| tt | 410.61 mV | 410.40 mV | 723.86 mV | 721.87 mV | 0 | 65 | 14 |
| ss | 427.74 mV | 426.71 mV | 720.69 mV | 720.69 mV | 0 | 60 | 12 |
| ff | 380.18 mV | 379.96 mV | 636.83 mV | 636.88 mV | 0 | 49 | 14 |
| sf | 402.31 mV | 401.07 mV | 982.43 mV | 982.67 mV | 0 | 59 | 18 |
| fs | 392.07 mV | 391.16 mV | 401.69 mV | 401.59 mV | 0 | 51 | 14 |

The margins move by at most 2 mV, which is the effect of the different time steps of a separate run.

The 40 mismatch samples at tt (`signoff sim signoff/nouread.toml lot --corner tt --samples 40`) gave no wrong read, with the 0 margin from 379.9 to 433.6 mV and the 1 margin from 647.0 to 802.2 mV. The other four corners of lot_mismatch were not run.

The CPU time was measured on a machine loaded by other jobs, which inflates it. Run side by side at tt, the whole-macro deck took 62 CPU seconds and the stand-in deck 16, a ratio of 0.26. From the 48 CPU seconds of a whole-macro run in the earlier CI run, a stand-in run should take about 12.5 CPU seconds. The 41 runs of the samples command took 652 CPU seconds together.

## Other macro benches

The access, pulse, standby and wake benches also place the whole macro with grounded select sources outside column 0, so the same stand-in would serve them. We ran each once on the whole macro and once on the lot macro, changing only the included macro, to see the gain. They still run on the whole macro.

| Bench | Corner | Figure | Whole macro | Stand-in | CPU s, whole | CPU s, stand-in |
|---|---|---|---|---|---|---|
| access | tt | t_access_ns | 3.719 | 3.726 | 131 | 33 |
| access | tt | pairing_ratio | 3.379 | 3.398 | | |
| pulse | tt | cycle_ns | 22.808 | 22.786 | 107 | 29 |
| pulse | tt | clear_margin_ns | 13.041 | 12.868 | | |
| pulse | tt | width_spread_pct | 3.00 | 2.46 | | |
| standby | tt | idd_na | 51.933 | 51.932 | 83 | 17 |
| standby | tt | ibias_na | 0.0041 | 0.0041 | | |
| wake | ss | wake_us | 11.413 | 11.413 | 394 | 103 |
| wake | ss | i_final_ua | 17.691 | 17.647 | | |
| wake | ss | tp_final_ns | 9.76 | 9.72 | | |

Over the corners that CI runs, the stand-in would save about 8 CPU minutes on access, 6 on pulse, 2 on standby and 10 on wake. The pulse widths move by up to 1.4% between the two runs of access, and width_spread_pct of pulse by 0.5 points, although the loads are the same circuit. These figures therefore follow the time steps of a run, and moving pulse would shift the figure of the open row width_repeat for no reason in the circuit. Wake and standby agree within 0.4%, so they are the next candidates, once the comparison has been run at their other corners.
