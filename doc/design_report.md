# Design report

nouread reads a 256-bit one-time-programmable store (16 words of 16 bits) on SKY130 with 1.8 V devices only. The read technique comes from the readout circuit of a metal-to-metal antifuse configuration chip, described in "Design of programming and readout circuits for antifuse configuration chips" (Cao Zhengzhou and Li Guangming, section 2.3). That design pulls up the top plate of the selected antifuse with a current source chosen from 10, 12, 14, 16 and 18 uA, so that the read threshold can follow each lot's cell resistance, and sets the width of the read pulse with a delay line of inverters and capacitors behind a 4:1 multiplexer. We kept that technique and changed nearly everything around it to fit the process and the system. This note lists each change and its reason.

## The read as built

A read registers the address and the read request on a rising edge of CLK. The one-shot in nr_pulse raises RP0, the addressed wordline rises, and RP steers each column's DAC current from its dump to the bitline. An unprogrammed cell lets the bitline charge through the trip point of a skewed inverter, and SO rises. A programmed cell holds the bitline near ground. The selected delay tap clears the one-shot, RP falls, the capture flops take SO, and DIS clears every bitline before the wordline falls. The README gives the timing, the ports and the results, and doc/datasheet.md the figures over the corners.

## Changes from the original design

| Part | Original design | nouread | Reason |
|---|---|---|---|
| Supply | 3.0 to 3.6 V | 1.62 to 1.98 V | The 1.8 V devices of SKY130 are used throughout, so the read path needs no level shifters. |
| Process | 0.18 um, one poly and six metals, with a metal-to-metal antifuse between metal 3 and metal 4 | SKY130 (sky130A) | The target process has no antifuse layer. |
| Cell | MTM antifuse, 130 to 170 ohm programmed and above 100 Mohm unprogrammed (section 2.1) | a bench model with the same resistances, from the source of a 1.8 V select NMOS to VSS | The cell cannot be drawn in SKY130, so the benches stand in for it. The select device adds up to 2 kohm, which the read margin includes. |
| Current and pulse selection | programmed into antifuses of the read control circuit and decoded by AND logic (section 2.3) | the pins ICODE[2:0] and PSEL[1:0] | The settings of a lot are written by the system, which keeps the read path free of a programming path. That path, a 5 V charge pump beside each array, is later work. |
| Pull-up current source | a current source switched in per code | a cascoded PMOS current-steering DAC of nine 2 uA units in each column, five always in the code and four added by a thermometer code, mirrored from the current that the system sinks from IBIAS | Steering keeps every enabled unit running, so the current is settled before the pulse starts. The cascodes hold the current within 12% for a bitline from 0 to 1.1 V at 1.62 V, and a compliance switch hands the current to the dump above 1.1 V so that no unit leaves saturation and disturbs the shared bias. |
| Pulse generator | inverter and capacitor delay units, a 4:1 multiplexer and a NAND gate (section 2.3) | a one-shot flop set by CLK and cleared by a tap of a delay line of current-starved inverters on MIM capacitors, chosen by a 4:1 multiplexer | The width does not depend on the clock's duty cycle, and the starving currents are mirrored from IBIAS, so the width scales as a capacitance over the bias current, like the bitline charge. |
| Sense stage | a read amplifier behind the pull-up (section 2.3) | a skewed inverter (strong NMOS, weak long PMOS) and a restoring inverter | The trip point of 0.57 to 0.63 V lies well above the highest bitline of a programmed cell and needs no reference. |
| Capture | the data is read at the rising edge of the read pulse into registers with triple modular redundancy, and the discharge transistor clears the node at the falling edge (section 2.3) | a kit flop (sky130_fd_sc_hd__dfxtp_1) in each column takes SO on the falling edge of the pulse, and DIS clears the bitline after that edge | Sampling at the end of the pulse gives the bitline the whole pulse to charge, which the 10 uA code needs at the slow corner. The store holds boot and repair fuses, not a space application, so the radiation hardening of the original (enclosed gates, guard rings against latch-up, triple modular redundancy) is not carried over. |
| Read rate | up to 50 MHz (section 2) | a word every 50 ns at 20 MHz, with 40 MHz as a stretch row | The longest pulse at 10 uA and the slow corner, plus the discharge, takes 28.7 ns of the 50 ns cycle. |
| Start-up | not described | a synthesised sequencer, nouread_seq, that raises EN, waits for the bias and reads and shifts out all sixteen words | The accelerator needs the whole store after reset without software. |

## What was not carried over

- The dual-mode high-voltage programming circuit and its distributed charge pumps (section 2.2) are not part of the read path. Programming is later work.
- The radiation hardening of the original design, as stated above.
