# nouread datasheet

nouread is the read path of a 256-bit one-time-programmable store on SKY130 (sky130A, 1.8 V devices only), organised as 16 words of 16 bits. A read charges all sixteen bitlines of the addressed word with a programmable current through the selected antifuse cells during a read pulse of programmable width, senses each bitline with a skewed inverter, and captures the word on the pulse's falling edge. The current code sets the cell resistance at which a read turns from 0 to 1, so the threshold can follow each lot's cells. The macro delivers a word every 50 ns at 20 MHz, at under 0.7 mW at code 14 uA, over 1.62 to 1.98 V and 0 to 100 C. Codes 16 and 18 draw more, and exceed 0.7 mW at 1.98 V.

SKY130 has no antifuse layer, so the cell is a bench model: a resistor from the source of the row's select device (pin F) to VSS. A programmed cell is 130 to 170 ohm and reads 0, and an unprogrammed cell is above 100 Mohm and reads 1.

## Operating conditions

| Quantity | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 1.62 | 1.8 | 1.98 | V |
| Temperature | 0 | 27 | 100 | C |
| Bias current sunk from IBIAS | | 2 | | uA |
| CLK | | 20 | 40 (stretch) | MHz |

The code current is held against the bias current that the system sinks from IBIAS, so the code current scales with it.

## Ports

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| IBIAS | input | the system sinks 2 uA from this pin through an NMOS mirror; opened in standby |
| EN | input | 1 enables the read path, 0 is standby |
| CLK | input | read clock, gated by EN |
| RE | input | read request, registered on CLK rising |
| A[3:0] | input | word address, registered on CLK rising |
| ICODE[2:0] | input | static; 0 to 4 give 10, 12, 14, 16 and 18 uA, 5 to 7 give 18 uA; changes only while EN is low |
| PSEL[1:0] | input | static; pulse width setting; changes only while no read is in flight |
| Q[15:0] | output | read data, 1 for an unprogrammed cell, held until the next capture |
| F[255:0] | inout | source of the select device of word r and bit c at F[16r+c]; the cell connects it to VSS |

## Timing

The macro works like a synchronous memory with one cycle of latency. A and RE are registered on a rising edge of CLK. The read pulse RP rises once the wordline is up, about 1.2 to 2.5 ns after the edge, and lasts the width of the PSEL setting. Each bitline charges during the pulse, the capture flops take the sense outputs as the pulse falls, and DIS then clears the bitlines before the wordline falls. Q is valid before the next rising edge of CLK.

A 1 read right after a 0 in the same column takes about as long as the first read after wake-up, because the bitline switch of each disabled unit stays open and no node of a disabled unit meets the bitline. In the CI run of commit 6a79a06, at code 10 uA on PSEL 3 with unprogrammed cells, such a read took 4.03 ns at tt and 4.55 ns at fs, against 4.00 and 4.55 ns for the first read after wake-up.

| Event | Figure | Row |
|---|---|---|
| RP rising to the sense output at mid-supply, code 10 uA, unprogrammed cell, first read after wake-up | at most 35 ns | access_time |
| clock edge to bitline cleared after the longest pulse | at most 50 ns | pulse_fit |
| one-shot clear released before the next clock edge | at least 2 ns | clear_release |
| pulse width over access time on the paired setting, first read after wake-up | at least 1.3 | pulse_pairing |

After EN rises, the bias needs the wake time (row wake_time, at most 4 us) before the first read. The start-up sequencer waits N_WAKE cycles, at least twice that. Q is undefined after a read that EN interrupts. A change of ICODE with EN high needs a new wake time.

## Pulse settings

Each setting is paired with the codes whose access time it covers by at least 1.3 times. The widths below are RP0 of nr_pulse on its schematic, from the delay bench (`signoff sim signoff/nouread.toml delay --corner tt,ss,ff,sf,fs` after the clear fix of doc/failures.md, run outside CI). In the macro RP is 0.4 to 0.9 ns shorter than RP0.

| PSEL | Paired code | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| 0 | 16 and 18 uA | 8.9 ns | 11.2 ns | 7.5 ns | 10.8 ns | 7.0 ns |
| 1 | 14 uA | 11.3 ns | 14.4 ns | 10.2 ns | 14.1 ns | 8.6 ns |
| 2 | 12 uA | 15.3 ns | 19.6 ns | 13.7 ns | 19.2 ns | 11.4 ns |
| 3 | 10 uA | 20.5 ns | 25.9 ns | 18.8 ns | 26.1 ns | 15.1 ns |

## Figures

Every row of the specification and of the project's own configuration, with the view that it is simulated on. "extraction" means the drawn column core as Magic extracts it, capacitance only and from one corner, so the extracted wiring is the same at every corner; the control, bias and pulse generator are schematics. "Stand-in columns and idle rows" means that columns 1 to 15 and the decoders and driver input stages of rows 2 to 15 are lumps of their own kit devices (doc/standin.md). "model" means the real-valued model of model/nouread_model.sv.

<!-- figures: begin -->
Written by tools/figures.py from the values of the CI run of commit 6a79a06. Min and max are taken over every corner and mismatch sample that the row runs; typ is the value at tt, or the median of the tt samples.

| Row | Figure | Limit | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|---|
| read_tt | checkerboard and inverse, 16 words each, 20 MHz, code 14 uA, wrong bits of 512 | at most 0 | 0 | 0 | 0 | bits | extraction, 16 cores, array bench |
| read_pattern | checkerboard and inverse, 16 words each, 20 MHz, code 14 uA, wrong bits of 512 | at most 0 | 0 | 0 | 0 | bits | extraction, 16 cores, array bench |
| read_power | average supply power over the reads of read_pattern | at most 0.7 | 0.4683 | 0.5475 | 0.6538 | mW | extraction, 16 cores, array bench |
| lot_tracking | code 10 uA: a 20 kohm cell reads 0 and a 300 kohm cell reads 1 | at most 0 | 0 | 0 | 0 | reads | extraction of column 0, stand-in columns and idle rows, lot bench |
| lot_mismatch | lot_tracking over 40 fixed-seed mismatch samples at each corner | at most 0 | 0 | 0 | 0 | reads | extraction of column 0, stand-in columns and idle rows, lot bench |
| current_accuracy | worst error of each code against its nominal current, bitline 0 to 1.1 V, untrimmed | at most 12 | 4.841 | 5.86 | 8.869 | % | extraction, 3 cores, stand-in columns and idle rows, dac bench |
| access_time | pulse start to sense output at mid-supply, code 10 uA, unprogrammed cell, first read after wake-up | at most 35 | 3.395 | 4.001 | 4.547 | ns | extraction of column 0, stand-in columns and idle rows, access bench |
| pulse_fit | clock edge to bitline cleared below 0.1 V after the longest pulse | at most 50 | 17.46 | 22.55 | 28.7 | ns | extraction of column 0, stand-in columns and idle rows, pulse bench |
| supply_current | average supply current over the reads of read_pattern | at most 350 | 304.1 | 304.1 | 304.1 | uA | extraction, 16 cores, array bench |
| standby | supply current of the read path with reads disabled | at most 100 | 52.54 | 52.54 | 52.54 | nA | extraction of column 0, stand-in columns, standby bench |
| standby_hot | standby current at the fast corner and 100 C (stretch) | at most 1000 | 3273 |  | 3273 | nA | extraction of column 0, stand-in columns, standby bench |
| read_40mhz | read_pattern at 40 MHz, code 14 uA (stretch) | at most 0 | 0 | 0 | 0 | bits | extraction, 16 cores, array40 bench |
| model_access | the model's access time against the transistors', parameters from block simulations at the same corner | at most 15 | 1.134 | 1.39 | 9.317 | % | model against the extraction, model bench |
| seq_bench | failed checks of the self-checking sequencer bench | at most 0 | 0 | 0 | 0 | checks | model and RTL, seq bench |
| seq_walk | words shifted out and compared after reset | at least 16 | 16 | 16 | 16 | words | model and RTL, seq bench |
| seq_reset | sequencer outputs that are unknown after reset | at most 0 | 0 | 0 | 0 | outputs | RTL, reset bench |
| flow_route | router violations after the stock OpenROAD flow | at most 0 | 0 | 0 | 0 | violations | routed netlist, flow bench |
| flow_setup | worst setup slack at the slow and fast corners with a 5% derate | at least 0 | 8.041 | 8.041 | 8.041 | ns | routed netlist, flow bench |
| flow_hold | worst hold slack at the slow and fast corners with a 5% derate | at least 0 | 0.0932 | 0.0932 | 0.0932 | ns | routed netlist, flow bench |
| model_after_zero | the model's access time of a 1 read right after a 0 in the same column against the transistors', each code on its paired setting at 20 MHz | at most 15 | 0.7908 | 2.257 | 8.706 | % | model against the extraction, model bench |
| model_threshold | threshold resistance of codes 10 and 18 uA on their settings, the model against the first cell that reads 1 in a 3% sweep on the transistors | at most 10 | 2.206 | 2.206 | 2.206 | % | model against the extraction, threshold bench |
| sense_trip | sense trip voltage, DC | at least 0.4, at most 0.8 | 0.5807 | 0.6092 | 0.6092 | V | schematic leaf cells, trip bench |
| select_resistance | select device on-resistance, 0.1 V across it | at most 2 | 1.116 | 1.356 | 1.935 | kohm | schematic leaf cells, trip bench |
| discharge_time | DIS rising to a 150 fF bitline below 0.1 V from 1.2 V | at most 2 | 0.4748 | 0.6113 | 0.9186 | ns | schematic leaf cells, trip bench |
| wordline_rise | wordline 10% to 90% on the gates of 16 columns | at most 1 | 0.4446 | 0.5298 | 0.7193 | ns | schematic leaf cells, trip bench |
| clear_after_line | RP0 falling to the selected tap falling, worst setting | at most 1.5 | 0.2994 | 0.5152 | 1.024 | ns | schematic, delay bench |
| delay_bench | edges and currents of the delay bench that were not measured | at most 0 | 0 | 0 | 0 | checks | schematic, delay bench |
| code_spread | worst code error of one column, DC and 1 ns averages in the second of two 40 MHz pulses, bitline 0 to 1.1 V, every sample | at most 12 | 3.008 | 5.291 | 10.91 | % | extraction, 1 core, spread bench |
| trip_spread | BL voltage where SO crosses mid-supply, capture flop on SO, every sample | at least 0.4, at most 0.8 | 0.5713 | 0.6093 | 0.6273 | V | schematic leaf cells, tripmm bench |
| trip_sigma | sample standard deviation of the trip voltage over 40 samples, at most 10 mV, so 3 sigma within 30 mV (the 3sigma statistic holds the mean plus and minus 3 sigma to the limits, not 3 sigma alone) | at most 0.01 | 0.00935 | 0.009539 | 0.009539 | V | schematic leaf cells, tripmm bench |
| clear_release | one-shot clear released before the next clock edge, settings 3 at 20 MHz and 0, 1 at 40 MHz | at least 2 | 9.082 | 12.82 | 15.46 | ns | extraction of column 0, stand-in columns and idle rows, pulse bench |
| width_repeat | spread of three back-to-back pulse widths at each of those settings | at most 2 | 0.698 | 0.9192 | 1.21 | % | extraction of column 0, stand-in columns and idle rows, pulse bench |
| wake_time | EN rising to one column's current and the pulse width within 1%, code 18 uA | at most 4 | 1.912 |  | 2.913 | us | extraction of column 0, stand-in columns and idle rows, wake bench |
| standby_reference | current drawn through IBIAS by the bench's mirror in standby | at most 10 | 0.003887 | 0.004018 | 0.004018 | nA | extraction of column 0, stand-in columns, standby bench |
| line_parked | delay-line nodes not at VDD after EN falls in the middle of a pulse | at most 0 | 0 | 0 | 0 | nodes | extraction of column 0, stand-in columns, standby bench |
| pattern_pulse | read pulse of an all-ones word against an all-zeros word | at most 2 | 0.0165 | 0.1066 | 0.3596 | % | extraction, 16 cores, array bench |
| bias_kick | VBP movement while 15 bitlines rise at code 18 uA | at most 2 | 1.897 | 3.587 | 3.855 | mV | extraction, 3 cores, stand-in columns and idle rows, dac bench |
| wordline_hold | wordline fall after the capture edge, least over the reads | at least 1 | 1.522 | 2.048 | 2.6 | ns | extraction, 16 cores, array bench |
| zero_margin | least margin of a 0 bitline below the trip voltage at capture | at least 200 | 577.8 | 598.2 | 598.2 | mV | extraction, 16 cores, array bench |
| source_headroom | unit source Vds beyond Vdsat, bitline 1.1 V, code 18 uA | at least 50 | 138.7 | 152.2 | 177.1 | mV | schematic DAC, dac bench |
| cascode_headroom | unit cascode Vds beyond Vdsat, bitline 1.1 V, code 18 uA | at least 0 | 94 | 325 | 515.4 | mV | schematic DAC, dac bench |
| switch_drop | steering switch drop, bitline 1.1 V, code 18 uA | at most 30 | 5.362 | 9.338 | 23.63 | mV | schematic DAC, dac bench |
| array_points | time points of the three array runs | at most 11500 | 1.081e+04 | 1.106e+04 | 1.138e+04 | points | extraction, 16 cores, array bench |
| pulse_pairing | least pulse width over access time, codes 10 to 18 uA on their settings, first read after wake-up | at least 1.3 | 1.757 | 2.925 | 4.73 | ratio | extraction of column 0, stand-in columns and idle rows, access bench |
<!-- figures: end -->

The sign-off ss corner is at 0 C. At ss, 1.62 V and 100 C, code 10 uA into bitlines held at 0 V reads 4.68% high in the window of current_accuracy, on the whole macro with sixteen extracted cores (signoff/slowhot.toml, row current_accuracy_hot, CI run of commit 6a79a06).

## Curves

The curves come from `make plots` and `make model-records` on the commit that this datasheet describes.

- doc/code_current.png: each code's mean current in the pulse against the bitline voltage, at tt on the extracted core.
- doc/access_time.png: access time of each code on its paired setting, at every corner, on the extracted column 0 with stand-in columns.
- doc/pulse_width.png: pulse width of each setting at every corner, nr_pulse on its schematic.
- doc/threshold.png: the cell resistance at which a read turns from 0 to 1, for each code on its paired setting, from the model at every corner.
- doc/nr_colcore.png: the drawn column core.

![code current](code_current.png)
![access time](access_time.png)
![pulse width](pulse_width.png)
![threshold](threshold.png)

## Model

The model reads like the circuit. During the pulse each bitline follows dv/dt = (I - v / R) / C(v) from the step that the enabled units' steer and sel nodes give it when RP rises, with a capacitance of 54 to 61 fF below the knee (0.64 V at fs to 1.08 V at sf) and 100 to 210 fF above it, held at the DAC's clamp. A bit reads 1 when the bitline is above the trip voltage a sense delay before RP falls. The current, capacitances, knee and sense delay are taken for each code. The step and the capacitance below the knee are taken for each code and for what the column read last (nothing since EN rose, a 1 or a 0); at code 10 the three steps lie within 0.015 V of each other. Every parameter comes from its own block run at the same corner (doc/model_records.md).

The model's access error of each code on its paired setting, against access runs of the macro (control, extracted column 0 and stand-in columns) that no parameter comes from, is below, for the first read after wake-up and for a read right after a word of programmed cells. Rows model_access and model_after_zero take the worst of each at each corner and must stay within 15%.

| Corner | Read | 10 uA, PSEL 3 | 12 uA, PSEL 2 | 14 uA, PSEL 1 | 16 uA, PSEL 0 | 18 uA, PSEL 0 |
|---|---|---|---|---|---|---|
| tt | first | 0.74% | 0.45% | 0.07% | 0.68% | 1.39% |
| tt | after a 0 | 0.25% | 0.25% | 0.74% | 0.51% | 2.26% |
| ss | first | 1.09% | 0.45% | 1.13% | 0.97% | 0.07% |
| ss | after a 0 | 0.40% | 0.21% | 0.79% | 0.50% | 0.77% |
| ff | first | 4.15% | 3.31% | 4.52% | 4.54% | 1.64% |
| ff | after a 0 | 1.49% | 2.57% | 2.60% | 1.17% | 1.77% |
| sf | first | 2.22% | 2.18% | 1.26% | 0.39% | 2.36% |
| sf | after a 0 | 0.71% | 1.81% | 3.25% | 1.03% | 6.16% |
| fs | first | 6.58% | 7.57% | 8.40% | 9.32% | 9.02% |
| fs | after a 0 | 5.99% | 6.99% | 7.95% | 8.64% | 8.71% |

| Row | Model | Transistors | Error | Limit |
|---|---|---|---|---|
| model_threshold, code 10 on setting 3, tt | 61.3 kohm | 58.9 to 60.7 kohm | 0.99% | 10% |
| model_threshold, code 18 on setting 0, tt | 33.8 kohm | 33.6 to 34.6 kohm | 2.21% | 10% |

The access errors and the thresholds come from the model and threshold benches in the CI run of commit 6a79a06. The model is early where the trip lies in the soft knee of the bitline (fs and ff).
