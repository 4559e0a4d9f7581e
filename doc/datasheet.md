# nouread datasheet

nouread is the read path of a 256-bit one-time-programmable store on SKY130 (sky130A, 1.8 V devices only), organised as 16 words of 16 bits. A read charges all sixteen bitlines of the addressed word with a programmable current through the selected antifuse cells during a read pulse of programmable width, senses each bitline with a skewed inverter, and captures the word on the pulse's falling edge. The current code sets the cell resistance at which a read turns from 0 to 1, so the threshold can follow each lot's cells. The macro delivers a word every 50 ns at 20 MHz, at under 0.7 mW, over 1.62 to 1.98 V and 0 to 100 C.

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

| Event | Figure | Row |
|---|---|---|
| RP rising to the sense output at mid-supply, code 10 uA, unprogrammed cell | at most 35 ns | access_time |
| clock edge to bitline cleared after the longest pulse | at most 50 ns | pulse_fit |
| one-shot clear released before the next clock edge | at least 2 ns | clear_release |
| pulse width over access time on the paired setting | at least 1.3 | pulse_pairing |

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

Every row of the specification and of the project's own configuration, with the view that it is simulated on. "extraction" means the drawn column core as Magic extracts it (capacitance only), with the control, bias and pulse generator as schematics. "model" means the real-valued model of model/nouread_model.sv.

<!-- figures: begin -->
<!-- figures: end -->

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

The model reads like the circuit: during the pulse each bitline follows v(t) = I R (1 - exp(-t / (R C))), held at the DAC's clamp, and the sense output flips a sense delay after v crosses the trip voltage. Its parameters come from block runs on the extracted core at the same corner (doc/model_records.md). Its access time matches the transistors' within the 15% of row model_access.
