# Stand-in columns

The lot bench reads cells in column 0 only, yet the other fifteen columns load every line that the control drives. We keep the control's timing core and column 0 whole and replace columns 1 to 15 with one stand-in, nr_colload (benches/column_loads.sp). The lot macro, nr_lotmacro (benches/lot_macro.sp), wires them together as spice/nouread.sp wires the whole macro, and benches/standin_macro.sp places it on the bench as benches/column_macro.sp places the whole macro. The lot, access, pulse and wake benches use it, and the model's access run too.

The one-column benches also read only rows 0 and 1, with A1 to A3 held low. nr_ctrl is therefore split into its timing core (nr_ctrlcore: clock gate, input registers, bias, pulse generator, line drivers and code decoder) and sixteen rows (nr_row: one decoder and one wordline driver). The lot macro holds the core and rows 0 and 1 whole and takes rows 2 to 15 from one of two definitions of nr_idlerows. benches/row_loads.sp stands in for them: the decoders and the driver input stages of the seven even rows and of the seven odd rows are each one lump of their transistors with m=7, so WLEN, AQ0 and AN0 carry the gates of all fourteen rows, and every idle wordline keeps its own output stage. benches/row_whole.sp holds the fourteen rows themselves, and the standby bench uses it, because its row counts leakage. The dac bench, which reads row 0 on three extracted cores beside thirteen stand-in columns, takes its control in the same way, with rows 0 and 1 whole and rows 2 to 15 from benches/row_loads.sp.

## The stand-in

In the macro benches every select source outside column 0 is grounded, so the fifteen columns sit at the same voltages throughout a read. A column's devices can therefore be lumped into one device with m=15 without changing any node:

- the five DAC units with their sources on VBP are one unit with m=75, and each coded unit keeps its own gate switch and pull-up on its T and TB lines, with m=15
- every unit carries its source, cascode, bitline switch, clamp and dump switch, so the clamp gates on VCL and the dump gates on RP see a steer node that moves as it does in the columns
- the sixteen select devices, the discharge device and the sense stage have m=15 on one lumped bitline
- the capture flops are the 24 transistors of sky130_fd_sc_hd__dfxtp_1 with m=15, because ngspice drops m on an instance of a standard cell (five flops under one m=5 instance drew a fifth of the clock charge of five separate flops)

The DAC, select and sense devices keep the junction areas that xschem gives the column's devices, and the flop's transistors have none, as in the kit's cell. mult gives those lumps the mismatch of the average of their devices. The wiring of the columns comes from one extracted nr_colcore. tools/standin_wiring.py reads the extraction and writes the COLUMN WIRING section of benches/column_loads.sp, keeping every capacitance between two lines that the stand-in carries (VCL to TB4 is 3.0 fF a column, for example) and every capacitance to a steer node, times fifteen, and putting the rest on VSS. The wiring of the shared lines outside the cores stays in nr_ctrl.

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

## Idle rows

With the idle rows stood in, the bench also times the edges of WLEN and the delays of AQ0 and AN0 from the clock (A0 rises before read 2 and falls before read 3), and takes the excursions of the idle wordlines WL2 and WL3 in the same way as those of VCL and VBP. It now steps at 0.05 ns, because at 0.2 ns a wordline's 0.4 ns fall spans two steps: the same whole macro read a fall of 386.6 ps in one run and 398.3 ps in another whose stand-in differed. The same commands, on the working tree of this change before it was committed (stand-in columns of commit 656476f, idle rows of benches/row_loads.sp, wiring of commit 56cbfd2), gave:

| Corner | Quantities outside the bounds | Largest edge or delay difference | Largest excursion difference | WL2 excursion, read 2, whole / stand-in | WL3 excursion, read 1, whole / stand-in |
|---|---|---|---|---|---|
| tt | 0 | 3.3% (WLEN fall, read 1) | 0.39 mV | 77.88 / 78.27 mV | 2.45 / 2.13 mV |
| ss | 0 | 0.56% | 0.31 mV | 65.07 / 65.29 mV | 1.89 / 2.03 mV |
| ff | 1 | 2.3% | 0.57 mV | 93.93 / 93.42 mV | 3.18 / 2.61 mV |

The one quantity outside is the excursion of WL3 in read 1 at ff, 0.07 mV beyond the floor of the count. WL3 sits low while row 0 is read, and its select gates are 0.4 V or more below their threshold, so a difference of 0.6 mV does not reach any bitline. The same deck with every idle row's driver whole and only the decoders lumped gave the same 3.18 and 2.61 mV, so the difference does not come from the lumped driver stages, and it was not traced further.

A first stand-in tied the seven even idle wordlines to one node and the seven odd ones to another, each held by one lumped driver. Its edges matched within 1.2%, but the wordline next to the read row (WL2 in read 2) moved by 10.6 mV against 74 mV in the whole macro at tt (0.2 ns steps), because the kick of one row was shared among seven drivers. Each idle wordline now keeps its own output stage.

Before RP was moved, VCL moved by 20 to 30 mV at each RP edge in the whole macro, because RP coupled 3.4 fF into VCL in every column. A first stand-in that put all of its wiring on VSS missed this: at commit 6256a04 it counted 9 (ss) and 10 (ff) quantities outside, with VCL moving by about 1 mV instead of 24 mV and some edges 5.5 to 6.7% off. The stand-in now carries the coupling, and the figures above come from it.
