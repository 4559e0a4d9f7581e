# nouread

nouread is the read path of a 256-bit one-time-programmable store on SKY130 (sky130A, 1.8 V devices only). The array holds 16 words of 16 bits, and a whole word is read in each clock cycle. The target is a correct word every 50 ns at under 0.7 mW, over 1.62 to 1.98 V and 0 to 100 C.

Each bitline is charged by a programmable current through the selected antifuse cell while the read pulse is high. An unprogrammed cell (above 100 Mohm) lets the bitline rise through the trip point of a skewed inverter and reads 1. A programmed cell (130 to 170 ohm) holds the bitline near ground and reads 0. The current code sets the cell resistance at which a read turns from 0 to 1, and a delay line of starved inverters on MIM capacitors sets the pulse width to match. The word is captured on the falling edge of the pulse, and a discharge device then clears every bitline before the next read.

SKY130 has no antifuse, so the cell is a bench model (benches/common.sp), a resistor from the select device's source to ground.

## Block diagram

```
            CLK   RE  A[3:0]          ICODE[2:0]         PSEL[1:0]   IBIAS  EN
             |     |    |                 |                  |         |     |
          +--v-----v----v--+        +-----v------+     +-----v-----+ +-v-----v--+
          | AND clock gate |        | code       |     | nr_pulse  | | nr_bias  |
          | input registers|        | decoder    |     | one-shot, | | VBP VBC  |
          | row decoder    |        | T1-4 TB1-4 |     | delay line| | VCL VBND |
          +-------+--------+        +-----+------+     +-----+-----+ +----+-----+
                  |                       |             RP0  |            |
          16 x nr_wldrv           RP, RPB, DIS, CAPCLK  <----+            |
                  | WL0-15                |                               |
   +--------------v-----------------------v-------------------------------v----+
   | 16 x nr_column                                                              |
   |   nr_colcore: nr_dac (9 cascoded 2 uA units, steered) -> BL                 |
   |               nr_colsel (16 select NMOS to F[16r+c], discharge NMOS)        |
   |               nr_sense (skewed inverter and restoring inverter) -> SO       |
   |   capture flop (sky130_fd_sc_hd__dfxtp_1), clocked by CAPCLK -> Q[c]        |
   +-----------------------------------------------------------------------------+
```

## Results

Every figure below comes from the schematic view (xschem netlists with junction areas and estimated wire loads), simulated in ngspice by `signoff run signoff/nouread.toml` in the CI run of commit caa2368 on a clean clone, whose verdict was SIGNOFF OPEN. The circuits have not changed since. Nothing is drawn or extracted yet, so no figure comes from a layout. The worst figure over the corners of each row is shown, with its corner.

| Row | Figure | Limit | Worst | Corner | Bench |
|---|---|---|---|---|---|
| read_tt | wrong bits of 512, checkerboard and inverse, 20 MHz, code 14 uA, PSEL 1 | 0 | 0 | tt | array |
| read_pattern | the same at every corner | 0 | 0 | all five | array |
| read_power | average supply power over those reads | 0.7 mW | 0.574 mW | ff | array |
| supply_current | average supply current over those reads | 350 uA | 268 uA | tt | array |
| lot_tracking | wrong reads, 20 kohm and 300 kohm cells at code 10 uA, both orders | 0 | 0 | all five | lot |
| lot_mismatch | the same over 40 mismatch samples at each corner | 0 | 0 | all five | lot |
| current_accuracy | worst code error, bitline 0 to 1.1 V | 12% | 5.3% | fs | dac |
| access_time | pulse start to SO at mid-supply, code 10 uA | 35 ns | 3.08 ns | ss | access |
| pulse_fit | clock edge to bitline below 0.1 V, PSEL 3 | 50 ns | 28.9 ns | ss | pulse |
| standby | supply current with EN low, clock running | 100 nA | 34 nA | tt | standby |
| standby_hot (stretch) | the same at ff and 100 C | 1000 nA | 3253 nA, missed | ff | standby |
| read_40mhz (stretch) | wrong bits at 40 MHz | 0 | 0 | all five | array40 |
| pulse_pairing | least pulse width over access time, codes 10 to 18 uA on their settings | at least 1.3 | 3.35 | fs | access |
| width_repeat | spread of back-to-back pulse widths | 2% | 3.2%, open | tt | pulse |
| wake_time | EN rising to current and pulse width within 1%, code 18 uA | 4 us | 11.4 us, open | ss | wake |
| switch_drop | steering switch drop, bitline 1.1 V | 30 mV | 57 mV, open | sf | dac |

The full list of rows that are not met yet, with their figures, is `signoff/pending`, and the project's own rows for the design review are in doc/design_review.rst. A whole CI run took about 51 minutes on 8 cores, against the 30-minute aim, and the 200 mismatch runs of lot_mismatch on the whole macro took most of it. The lot bench now runs on the control and column 0 with stand-in loads for the other fifteen columns, at about a quarter of the CPU time per run (doc/standin.md). A whole CI run has not been timed since.

## Ports

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| IBIAS | input | the system sinks I_REF = 2 uA from this pin through an NMOS mirror; a series switch opens it in standby |
| EN | input | 1 enables the read path, 0 is standby; clears the one-shot and resets the delay line |
| CLK | input | read clock, 20 MHz (40 MHz stretch); gated by EN in a plain AND cell |
| RE | input | read request, registered on CLK rising |
| A[3:0] | input | word address, registered on CLK rising |
| ICODE[2:0] | input | static; 0 to 4 give 10, 12, 14, 16 and 18 uA, 5 to 7 give 18 uA; may change only while EN is low |
| PSEL[1:0] | input | static; pulse width setting; may change only while no read is in flight |
| Q[15:0] | output | read data, 1 for an unprogrammed cell, held until the next capture |
| F[255:0] | inout | source of the select device of row r and column c at F[16r+c]; the cell connects it to VSS |

ICODE may change only while EN is low. A change with EN high switches parked unit gates onto the shared VBP, which then needs the full wake-up time to settle, so the wake-up wait must follow every code change. A read that EN interrupts leaves Q undefined, and the delay line parks with every node at VDD.

The macro works like a synchronous memory with one cycle of latency. A and RE are registered on a rising edge of CLK, the word is read during that cycle, and Q is valid before the next rising edge. After EN rises, the bias needs the wake-up time before the first read.

The standby current is stated with the address and RE held. The input registers are not isolated from their pins in standby, and a toggling address input adds about 100 nA at 10 MHz.

## Pulse settings

| PSEL | Paired code | Rule |
|---|---|---|
| 0 | 16 and 18 uA | pulse at least 1.3 times the access time |
| 1 | 14 uA | pulse at least 1.3 times the access time |
| 2 | 12 uA | pulse at least 1.3 times the access time |
| 3 | 10 uA | pulse at least 1.3 times the access time, whole cycle within 50 ns |

## Building and testing

The project needs the sky130A kit in `$PDK_ROOT`, xschem, ngspice, Python 3 and make, and the sign-off command `signoff`, which is installed on the design machines and is not part of this repository. Only a run whose last line reads SIGNOFF PASS is signed off. While rows stay in `signoff/pending`, the verdict is SIGNOFF OPEN.

- `make read` netlists the schematics, writes the cell models of the checkerboard (tools/cells.py from tests/cases/checkerboard.txt), reads the checkerboard and its inverse on transistors at the typical corner, and prints the 16 words of each.
- `signoff sim signoff/nouread.toml standin --corner tt` compares the lot macro's edges and bias excursions with the whole macro's. No row uses it, so CI does not run it.
- `make test` runs the unit tests of the project's measurement scripts, prints `signoff/pending`, and runs `signoff run signoff/nouread.toml` whole. CI (`.ci/run`) runs the same with an empty HOME.

| Path | Contents |
|---|---|
| xschem/ | leaf cells: nr_bias, nr_dac, nr_pulse, nr_wldrv, nr_colsel, nr_sense |
| spice/ | nr_colcore, nr_column, nr_ctrl and the macro nouread |
| benches/ | ngspice benches, the cell model, the read check, the CPU-time probe, and the lot macro with its stand-in columns |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | unit tests, test cases and the planted fault |
| doc/ | the design review table, the design failures and the stand-in columns |
