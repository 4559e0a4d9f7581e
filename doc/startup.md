# Start-up on transistors

The sequencer and the macro are simulated together on transistors at tt, from reset through the whole walk. The sequencer is its routed gate netlist, each cell being the kit's transistor-level subcircuit of sky130_fd_sc_hd. The macro is spice/nouread.sp with sixteen extracted column cores, built as the array benches build it. The run takes over an hour and a half of CPU time, so CI does not run it. `make startup` routes the netlist, converts it, runs the bench and checks the words.

## Bench

benches/startup.sp (bench startup in signoff/nouread.toml, with no row) holds:

- the macro on its own supply, the bias sink of benches/common.sp and one cell model for each of the 256 bits, written by tools/cells.py from tests/cases/seq_pattern.txt, the pattern of the sequencer's Icarus bench
- ICODE = 2 (14 uA) and PSEL = 1 as static straps through kit buffers
- a 20 MHz clock and rst_n through kit buffers, rst_n released after the third rising edge
- the converted sequencer, wired to EN, CLK, RE, A and Q of the macro, with a kit buffer loading each of sdo, sdo_valid and done

The operating point is standby: rst_n is low, so EN is low and the bias is off. Steps are held to 0.2 ns as in the array benches. A trial run at 1 ns steps, on an interim sequencer netlist, launched the first read four cycles early and read a wrong word, so the shorter step is needed for the logic and not only for the analog figures.

benches/startupcheck.py reads the waveforms, takes sdo 1 ns before every rising clock edge at which sdo_valid is high, groups the bits into words of 16, MSB first, and compares them in order with the pattern. It also requires done to rise after the last bit and stay high, and EN to be low at the end. It prints `words_checked` and `failures` and exits non-zero on any failure or on a missing or short waveform file.

## Netlist

tools/verilog_spice.py turns the flat gate-level Verilog into the subcircuit nouread_seq. Each instance gets its pins in the order of the cell's .subckt line in the kit's SPICE files, with VPWR and VPB on VDD and VGND and VNB on VSS. Cells with no devices (fill and tap) are dropped and decap cells are kept. Assigns join nets, a constant on a cell pin goes to the supply and a constant on a port gets a conb_1. An unknown cell or pin, an open input, two ports joined by an assign or a line that does not parse stops it with a non-zero exit. We wrote our own converter rather than use Yosys's write_spice or OpenROAD's write_cdl, so that the pin order is read from the kit's subcircuits themselves and every case above is covered by unit tests (tests/test_verilog_spice.py).

At N_WAKE = 256 the walk ends 263 + N_WAKE cycles after reset, 26.1 us into the run. A 40-cycle piece of the bench took 771 CPU seconds for 2 us (with an interim Yosys netlist of a stand-in sequencer with N_WAKE = 8), which puts the whole run near 170 CPU minutes. We therefore route a copy of the sequencer with N_WAKE = 100, so the walk ends at 18.15 us.

The macro wakes in 1.9 us at fs and 2.9 us at ss (wake_time). At tt we ran the wake bench's deck for 12 us, longer than its own 6 us. The column current was within 1% of its final 18.30 uA from the read 1.9 us after EN. From then on the pulse width moved between 7.95 and 8.21 ns from read to read with no trend, so the bench's settling test (0.2% between the last two reads) never holds at tt and the bench gives only a lower bound there. 100 cycles (5 us) cover twice the tt figure and 1.7 times the ss one.

| Item | Value |
|---|---|
| RTL | rtl/nouread_seq.sv, N_WAKE = 100 |
| Flow | flow/run.sh with `VERILOG_TOP_PARAMS="N_WAKE 100"` into build/startup/flow |
| Route | 0 violations; worst slack 17.88 ns setup (slow), 0.095 ns hold (fast) |
| Cells | 211, of which 42 flops, 5 clkbuf_16 of the clock tree and 25 clkdlybuf4s15_1 of the hold repair |
| Wiring | none; the gate netlist carries no extracted parasitics |

## Result

The run of `signoff sim signoff/nouread.toml startup --corner tt --out build/startup/sim` read every word right.

| Figure | Value |
|---|---|
| words checked | 16 |
| failures | 0 |
| EN rising | 0.201 us |
| first read pulse | 5.302 us |
| done rising, EN falling | 18.151 us |
| CPU time | 5936 s (98.9 minutes), one thread |

We looked at the saved waveforms before taking the result. VBP leaves VDD when EN rises and holds at 0.651 V from about 2 us, and the macro then draws 234 uA between reads. The first read comes 5.1 us after EN, and the three first reads give read pulses of 10.28 to 10.32 ns. At their capture edges the bitlines of columns 0 and 5 were 0.017 V for a 0 and 1.41 to 1.44 V for a 1, each as stored. There are exactly 16 read pulses and 16 capture edges, one for each RE, and done rises on the same edge on which EN falls.

## Not run

- The run was made on the one-shot as it was before its clear was held past the tap's fall (doc/failures.md, "One-shot cleared by a runt"), because it had started before that change. It has not been repeated with the change, which adds two gates on the one-shot's clear path and moved the pulse widths by about 0.1 ns.
- Other corners, supplies and temperatures, and mismatch.
- The routed netlist at N_WAKE = 256 in build/flow, which is the same RTL with a longer wait counter.
- The parasitics of the sequencer's routing.
- `make startup` in one go: the netlist was built by its rule, and the simulation and the check were run by the same commands as its recipe.
