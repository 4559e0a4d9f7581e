# Stand-in columns

The lot bench reads cells in column 0 only, yet the other fifteen columns load every line that the control drives. We keep nr_ctrl and column 0 whole and replace columns 1 to 15 with one stand-in, nr_colload (benches/column_loads.sp). The lot macro, nr_lotmacro (benches/lot_macro.sp), wires the three together as spice/nouread.sp wires the whole macro, and benches/standin_macro.sp places it on the bench as benches/column_macro.sp places the whole macro.

## The stand-in

In the macro benches every select source outside column 0 is grounded, so the fifteen columns sit at the same voltages throughout a read. A column's devices can therefore be lumped into one device with m=15 without changing any node:

- the five DAC units with their sources on VBP are one unit with m=75, and each coded unit keeps its own gate switch and pull-up on its T and TB lines, with m=15
- every unit carries its source, cascode, bitline switch, clamp and dump switch, so the clamp gates on VCL and the dump gates on RP see a steer node that moves as it does in the columns
- the sixteen select devices, the discharge device and the sense stage have m=15 on one lumped bitline
- the capture flops are the 24 transistors of sky130_fd_sc_hd__dfxtp_1 with m=15, because ngspice drops m on an instance of a standard cell (five flops under one m=5 instance drew a fifth of the clock charge of five separate flops)

The DAC, select and sense devices keep the junction areas that xschem gives the column's devices, and the flop's transistors have none, as in the kit's cell. mult gives those lumps the mismatch of the average of their devices. The wiring of the columns comes from one extracted nr_colcore. tools/standin_wiring.py reads the extraction and writes the COLUMN WIRING section of benches/column_loads.sp, keeping every capacitance between two lines that the stand-in carries (VCL to TB4 is 3.0 fF a column, for example) and every capacitance to a steer node, times fifteen, and putting the rest on VSS. The wire estimates of the shared lines outside the columns stay in nr_ctrl, unchanged.

## Comparison with the whole macro

The bench standin (benches/standin_check.sp) holds the whole macro and the lot macro in one deck, each with its own pin drivers and bias sink, fed from stimulus sources that read rows 0, 1 and 0 as the lot bench does, after a longer lead-in. Both simulate the extraction of the drawn core. For each of the three reads it measures the 10% to 90% edges of RP, RPB, DIS, CAPCLK and the selected wordline, the delay of each of their edges from the clock edge at mid-supply, and the largest excursion of VCL and VBP from their level at the clock edge until the next clock edge. It counts every edge or delay more than 5% away from the whole macro's, and every excursion more than 5% and 0.5 mV away. No row uses the bench, so CI does not run it. We ran it at commit 52d489b with

```
signoff sim signoff/nouread.toml standin --corner tt
signoff sim signoff/nouread.toml standin --corner ss,ff
```

| Corner | Lines outside the bounds | Largest edge or delay difference | Largest excursion difference | VCL excursion, read 2, whole / stand-in | VBP excursion, read 2, whole / stand-in |
|---|---|---|---|---|---|
| tt | 0 | 0.55% | 3.9% (0.08 mV) | 24.16 / 24.09 mV | 1.73 / 1.78 mV |
| ss | 0 | 0.24% | 5.1% (0.10 mV) | 19.10 / 19.01 mV | 1.40 / 1.47 mV |
| ff | 0 | 1.23% | 4.5% (0.15 mV) | 29.63 / 29.59 mV | 2.09 / 2.13 mV |

RP was then moved between the supply trunks of the drawn core, with its crossing between two VDD lines, and the stand-in's wiring was written again from the new extraction. The same two commands on that layout (the layout and stand-in wiring of commit 656476f, run outside CI from the working tree before that commit was made) gave:

| Corner | Lines outside the bounds | Largest edge or delay difference | Largest excursion difference | VCL excursion, read 2, whole / stand-in | VBP excursion, read 2, whole / stand-in |
|---|---|---|---|---|---|
| tt | 0 | 1.95% | 7.1% (0.12 mV) | 1.68 / 1.56 mV | 1.58 / 1.65 mV |
| ss | 0 | 0.53% | 6.3% (0.10 mV) | 1.26 / 1.19 mV | 1.40 / 1.39 mV |
| ff | 0 | 2.41% | 6.7% (0.11 mV) | 1.49 / 1.53 mV | 1.87 / 1.94 mV |

VCL now moves by under 2 mV at a read, so its excursions differ by more than 5% but by less than the 0.5 mV floor of the count.

Before RP was moved, VCL moved by 20 to 30 mV at each RP edge in the whole macro, because RP coupled 3.4 fF into VCL in every column. A first stand-in that put all of its wiring on VSS missed this: at commit 6256a04 it counted 9 (ss) and 10 (ff) quantities outside, with VCL moving by about 1 mV instead of 24 mV and some edges 5.5 to 6.7% off. The stand-in now carries the coupling, and the figures above come from it.
