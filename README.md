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

Every figure below comes from the schematic view (xschem netlists with junction areas and estimated wire loads), simulated in ngspice by `signoff run signoff/nouread.toml`. The run and corner are named in each row. Nothing is drawn or extracted yet, so no figure comes from a layout.

RESULTS_TABLE

The full list of rows that are not met yet, with their best figures, is `signoff/pending`.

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
- `make test` runs the unit tests of the project's measurement scripts, prints `signoff/pending`, and runs `signoff run signoff/nouread.toml` whole. CI (`.ci/run`) runs the same with an empty HOME.

| Path | Contents |
|---|---|
| xschem/ | leaf cells: nr_bias, nr_dac, nr_pulse, nr_wldrv, nr_colsel, nr_sense |
| spice/ | nr_colcore, nr_column, nr_ctrl and the macro nouread |
| benches/ | ngspice benches, the cell model, the read check and the CPU-time probe |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | unit tests, test cases and the planted fault |
| doc/ | the design review table and the design failures |
