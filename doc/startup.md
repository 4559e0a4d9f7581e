# Start-up on transistors

The sequencer and the macro are simulated together on transistors at tt, from reset through the whole walk. The sequencer is its routed gate netlist, each cell being the kit's transistor-level subcircuit of sky130_fd_sc_hd. The macro is spice/nouread.sp with sixteen extracted column cores, built as the array benches build it. At its steps of up to 0.1 ns the run takes about three and a half hours of CPU time, so CI does not run it. `make startup` routes the netlist, converts it, runs the bench and checks the words.

## Bench

benches/startup.sp (bench startup in signoff/nouread.toml, with no row) holds:

- the macro on its own supply, the bias sink of benches/common.sp and one cell model for each of the 256 bits, written by tools/cells.py from tests/cases/seq_pattern.txt, the pattern of the sequencer's Icarus bench
- ICODE = 2 (14 uA) and PSEL = 1 as static straps through kit buffers
- a 20 MHz clock and rst_n through kit buffers, rst_n released after the third rising edge
- the converted sequencer, wired to EN, CLK, RE, A and Q of the macro, with a kit buffer loading each of sdo, sdo_valid and done

The operating point is standby: rst_n is low, so EN is low and the bias is off. Steps are held to 0.1 ns, half the limit of the array benches, because at 0.2 ns a capture flop lost its state (below). A trial run at 1 ns steps, on an interim sequencer netlist, launched the first read four cycles early and read a wrong word, so the shorter step is needed for the logic and not only for the analog figures.

benches/startupcheck.py reads the waveforms, takes sdo 1 ns before every rising clock edge at which sdo_valid is high, groups the bits into words of 16, MSB first, and compares them in order with the pattern. It also requires done to rise after the last bit and stay high, and EN to be low at the end. It prints `words_checked` and `failures` and exits non-zero on any failure or on a missing or short waveform file.

## Netlist

tools/verilog_spice.py turns the flat gate-level Verilog into the subcircuit nouread_seq. Each instance gets its pins in the order of the cell's .subckt line in the kit's SPICE files, with VPWR and VPB on VDD and VGND and VNB on VSS. Cells with no devices (fill and tap) are dropped and decap cells are kept. Assigns join nets, a constant on a cell pin goes to the supply and a constant on a port gets a conb_1. An unknown cell or pin, an open input, two ports joined by an assign or a line that does not parse stops it with a non-zero exit. We wrote our own converter rather than use Yosys's write_spice or OpenROAD's write_cdl, so that the pin order is read from the kit's subcircuits themselves and every case above is covered by unit tests (tests/test_verilog_spice.py).

At N_WAKE = 256 the walk ends 263 + N_WAKE cycles after reset, 26.1 us into the run. A 40-cycle piece of the bench took 771 CPU seconds for 2 us (with an interim Yosys netlist of a stand-in sequencer with N_WAKE = 8), which puts the whole run near 170 CPU minutes. We therefore route a copy of the sequencer with N_WAKE = 120, the least multiple of ten above the 117 cycles that N_WAKE's rule asks at 20 MHz, so the walk ends at 19.15 us.

The macro wakes in 1.9 us at fs and 2.9 us at ss (wake_time, CI run of commit d0b70a3). 120 cycles (6 us) cover twice the ss figure. An earlier run of the wake bench's deck at tt, with steps of up to 0.2 ns, could not settle, because the pulse width then moved by up to 3% from read to read; with the wake bench's present steps it reads 1.91 us at tt (doc/failures.md, "Wake bench not settled at ss").

| Item | Value |
|---|---|
| RTL | rtl/nouread_seq.sv, N_WAKE = 120 |
| Flow | flow/run.sh with `VERILOG_TOP_PARAMS="N_WAKE 120"` into build/startup/flow |
| Route | 0 violations; worst slack 8.00 ns setup (slow), 0.095 ns hold (fast), with Q's input delay of 15.92 ns |
| Cells | 219 after conversion, of which 42 flops |
| Wiring | none; the gate netlist carries no extracted parasitics |

## Result

The run of `make startup` on a clean clone of commit bedaefa read all sixteen words right. The macro, the sequencer and the bench have not changed since that commit.

| Figure | Value |
|---|---|
| words checked | 16 |
| failures | 0 |
| EN rising | 0.201 us |
| done rising, EN falling | 19.151 us |
| CPU time | 12608 s (210.1 minutes), one thread, beside other runs on the machine |

The words shifted out are those of tests/cases/seq_pattern.txt in order, from 1110101101100010 (word 0) to 1111010110100001 (word 15).

### Earlier run at 0.2 ns steps

The run of `make startup` on a clean clone of commit d0b70a3, with steps of up to 0.2 ns, read fifteen of the sixteen words right and word 4 wrong (1110111100111111 read, 1110110100111010 stored), in 7642 CPU s. The first read pulse came at 6.302 us.

Columns 0, 2 and 9 gave 1 where word 4 stores 0. Each of them had read a 1 in word 3 and kept it: their capture flops did not change at word 4's capture edge. Columns 7 and 12, which also went from 1 in word 3 to 0 in word 4, were captured right, and so were the four columns that went from 0 to 1.

We looked at the saved waveforms of the run. VBP leaves VDD when EN rises and holds at 0.651 V through the walk. There are exactly 16 read pulses and 16 capture edges, one for each RE, the first 6.1 us after EN, and done rises on the same edge on which EN falls. The read pulses are 10.15 to 10.39 ns wide, and CAPCLK rises 10.01 to 10.31 ns after RP. At every capture edge the bitlines of columns 0 and 5, the two that the run saves, were 0.016 or 0.017 V for a 0 and 1.41 to 1.45 V for a 1, each as stored. At word 4 the bitline of column 0 stayed between -0.02 and 0.05 V through the whole pulse and was 0.017 V when CAPCLK rose through mid-supply, yet Q0 stayed at 1.80 V; at word 5, with the same bitline and an edge of the same shape, Q0 fell to 0 within 0.2 ns of the edge. The run saves neither SO nor the flop's internal nodes, so the deck was run again, with the same spinit as signoff's run, up to 9.535 us, saving SO and the internal nodes of column 0's flop (sky130_fd_sc_hd__dfxtp_1), in 3712 CPU s. It gave the same waveforms and the same failure. SO of column 0 was low through the whole of word 4's pulse, and while CAPCLK was low the master latch took it: its inverted node (a_466_413) rose to 1.80 V. In the single time step in which CAPCLK rose, from 9.891 to 10.075 ns after RP, 0.18 ns long, CAPCLK went from 0.19 to 1.15 V, the flop's inner clocks switched, and the master node fell from 1.80 to 0.29 V while the input stage still drove it from 1.80 V (a_381_47). The latch then held the 1 of word 3. No path in the cell pulls that node low while D is low. The suspect was therefore the solver's step across the clock edge (steps of up to 0.2 ns, trapezoidal with xmu = 0.4, as in the array benches) rather than the circuit. The same deck with steps of up to 0.1 ns, run to 9.6 us in 5841 CPU s, took 0.092 ns steps across every capture edge and captured word 4 right in column 0 (Q0 fell from 1.80 to 0.00 V), and columns 0 and 5 read as stored in words 0 to 4. The bench now takes steps of up to 0.1 ns (doc/failures.md, "Capture flop lost its state in one time step"). A first run of the whole walk at that step was stopped by the bench's old time-out of 180 minutes of wall time, so the time-out is now 360 minutes, and the run above is the whole walk at 0.1 ns.

The earlier run of this bench, on the one-shot before its clear was held past the tap's fall and with N_WAKE = 100, read all sixteen words right in 98.9 CPU minutes.

## Netlist conversion

We also wrote the routed netlist of this copy to SPICE with Yosys's `write_spice`, with the kit's powered cell Verilog (sky130_fd_sc_hd__blackbox_pp.v) read as blackboxes. The 219 cell instances came out with their pins in the order of the cells' Verilog ports, which is not the order of the kit's SPICE subcircuits (dfrtp_1 is Q CLK D RESET_B VPWR VGND VPB VNB in Verilog and CLK D RESET_B VGND VNB VPB VPWR Q in SPICE). Every instance also had its four supply pins left open, because the routed netlist holds no supply connections. The connectivity is therefore not the same, so tools/verilog_spice.py, which takes each cell's pins from the kit's SPICE and ties the supplies, stays with its tests.

## Not run

- Other corners, supplies and temperatures, and mismatch.
- The routed netlist at N_WAKE = 256 in build/flow, which is the same RTL with a longer wait counter.
- The parasitics of the sequencer's routing.
