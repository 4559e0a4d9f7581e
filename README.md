# nouread

nouread is the read path of a 256-bit one-time-programmable store on SKY130 (sky130A, 1.8 V devices only). The array holds 16 words of 16 bits, and a whole word is read in each clock cycle. The target is a correct word every 50 ns at under 0.7 mW at code 14 uA, over 1.62 to 1.98 V and 0 to 100 C. Codes 16 and 18 draw more, and exceed 0.7 mW at 1.98 V.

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

The figures below come from `.ci/run` on a clean clone of commit 6a79a06, which ended in SIGNOFF OPEN for nouread and SIGNOFF PASS for colcore, wlstrip, bias and slowhot, with every planted fault caught. bias_kick is the only row of the specification in `signoff/pending`, beside the CI-time budget (ci_cpu_time). The macro benches simulate the drawn column core as Magic extracts it, capacitance only and from one corner, so the extracted wiring is the same at every corner of a run. The array benches hold sixteen extracted cores, the dac bench three extracted cores beside one stand-in for the other thirteen columns, and the lot, access, pulse, standby and wake benches an extracted column 0 beside the stand-in for columns 1 to 15 (doc/standin.md). The lot, access, pulse, wake and dac benches also stand in for the decoders and driver input stages of rows 2 to 15, which they never read, and the standby bench holds those rows whole. The control, bias and pulse generator are schematics, and the rows of the trip, tripmm and delay benches and the saturation margins of the dac bench are taken on schematics of the leaf cells. Each result gives the worst figure over the corners, the corner, and the range over all runs. signoff labels every row of a configuration of kind models "on the schematic", also where the netlist it simulates for nr_colcore is the extraction.

| Row | Result | Status | Bench | View |
|---|---|---|---|---|
| read_tt | 0 bits (at most 0) at tt | pass | array | extraction, 16 cores |
| read_pattern | 0 bits (at most 0) at tt; 5 values from 0 to 0 | pass | array | extraction, 16 cores |
| read_power | 0.653799 mW (at most 0.7) at ff; 5 values from 0.46831 to 0.6538 | pass | array | extraction, 16 cores |
| lot_tracking | 0 reads (at most 0) at tt; 5 values from 0 to 0 | pass | lot | extraction of column 0, stand-in columns and idle rows |
| lot_mismatch | 0 reads (at most 0) at tt sample 1; 200 values from 0 to 0 | pass | lot | extraction of column 0, stand-in columns and idle rows |
| current_accuracy | 8.8694 % (at most 12) at fs; 5 values from 4.8415 to 8.8694 | pass | dac | extraction, 3 cores, stand-in columns and idle rows |
| access_time | 4.54723 ns (at most 35) at fs; 5 values from 3.3953 to 4.5472 | pass | access | extraction of column 0, stand-in columns and idle rows, first read after wake-up |
| pulse_fit | 28.6967 ns (at most 50) at ss; 5 values from 17.456 to 28.697 | pass | pulse | extraction of column 0, stand-in columns and idle rows |
| supply_current | 304.148 uA (at most 350) at tt | pass | array | extraction, 16 cores |
| standby | 52.53983 nA (at most 100) at tt | 0.9 | pass | standby | extraction of column 0, stand-in columns |
| model_access | 9.317 % (at most 15) at fs; 5 values from 1.134 to 9.317 | pass | model | model against the extraction |
| model_after_zero | 8.706 % (at most 15) at fs; 5 values from 0.7908 to 8.706 | pass | model | model against the extraction, a 1 read right after a 0 |
| seq_bench | 0 checks (at most 0) at tt | pass | seq | model and RTL |
| seq_walk | 16 words (at least 16) at tt | pass | seq | model and RTL |
| seq_reset | 0 outputs (at most 0) at tt | pass | reset | RTL |
| flow_route | 0 violations (at most 0) at tt | pass | flow | routed netlist |
| flow_setup | 8.0406 ns (at least 0) at tt | pass | flow | routed netlist |
| flow_hold | 0.0932 ns (at least 0) at tt | pass | flow | routed netlist |
| model_threshold | 2.206 % (at most 10) at tt | pass | threshold | model against the extraction |
| sense_trip | 0.580692 V (at least 0.4, at most 0.8) at ss; 8 values from 0.58069 to 0.60917 | pass | trip | schematic leaf cells |
| select_resistance | 1.934632 kohm (at most 2) at fs; 5 values from 1.1163 to 1.9346 | pass | trip | schematic leaf cells |
| discharge_time | 0.9186014 ns (at most 2) at fs; 5 values from 0.47478 to 0.9186 | pass | trip | schematic leaf cells |
| wordline_rise | 0.7193437 ns (at most 1) at ss; 5 values from 0.44459 to 0.71934 | pass | trip | schematic leaf cells |
| clear_after_line | 1.02372 ns (at most 1.5) at ss; 5 values from 0.29937 to 1.0237 | pass | delay | schematic |
| delay_bench | 0 checks (at most 0) at tt; 5 values from 0 to 0 | pass | delay | schematic |
| code_spread | 10.9133 % (at most 12) at fs sample 36; 80 values from 3.0082 to 10.913 | pass | spread | extraction, 1 core |
| trip_spread | 0.5713477 V (at least 0.4, at most 0.8) at fs sample 18; 80 values from 0.57135 to 0.62732 | pass | tripmm | schematic leaf cells |
| trip_sigma | 0.00953895 V (at most 0.01) at tt, sigma of 40 samples; 2 values from 0.0093495 to 0.0095389 | pass | tripmm | schematic leaf cells |
| clear_release | 9.08249 ns (at least 2) at ss; 5 values from 9.0825 to 15.463 | pass | pulse | extraction of column 0, stand-in columns and idle rows |
| width_repeat | 1.209798 % (at most 2) at ff; 5 values from 0.698 to 1.2098 | pass | pulse | extraction of column 0, stand-in columns and idle rows |
| wake_time | 2.912796 us (at most 4) at ss; 2 values from 1.9121 to 2.9128 | pass | wake | extraction of column 0, stand-in columns and idle rows |
| standby_reference | 0.004018465 nA (at most 10) at tt; 2 values from 0.0038865 to 0.0040185 | pass | standby | extraction of column 0, stand-in columns |
| line_parked | 0 nodes (at most 0) at tt; 2 values from 0 to 0 | pass | standby | extraction of column 0, stand-in columns |
| pattern_pulse | 0.359566 % (at most 2) at ss; 5 values from 0.016496 to 0.35957 | pass | array | extraction, 16 cores |
| bias_kick | 3.8551 mV (at most 2) at sf; 5 values from 1.897 to 3.8551, 4 outside | open | dac | extraction, 3 cores, stand-in columns and idle rows |
| wordline_hold | 1.522 ns (at least 1) at ff; 5 values from 1.522 to 2.5997 | pass | array | extraction, 16 cores |
| zero_margin | 577.825 mV (at least 200) at fs; 5 values from 577.83 to 598.19 | pass | array | extraction, 16 cores |
| source_headroom | 138.6989 mV (at least 50) at sf; 5 values from 138.7 to 177.06 | pass | dac | schematic DAC |
| cascode_headroom | 93.99828 mV (at least 0) at fs; 5 values from 93.998 to 515.36 | pass | dac | schematic DAC |
| switch_drop | 23.63394 mV (at most 30) at sf; 5 values from 5.3619 to 23.634 | pass | dac | schematic DAC |
| array_points | 11376 points (at most 11500) at ff; 5 values from 10808 to 11376 | pass | array | extraction, 16 cores |
| pulse_pairing | 1.75654 ratio (at least 1.3) at fs; 5 values from 1.7565 to 4.7302 | pass | access | extraction of column 0, stand-in columns and idle rows, first read after wake-up |

The stretch row standby_hot is missed (3.27 uA at ff, mostly wordline-driver and column leakage) and gates nothing, and the stretch row read_40mhz is met at every corner. model_access and model_after_zero are the worst over every code on its paired setting, from parameters that no access run fits (see Model). The margins that the lot bench prints beside its error count are taken against a replica sense stage with its own mismatch draw, not against column 0's own trip. seq_bench, seq_walk and seq_reset run in Icarus, and the flow rows come from the OpenROAD flow's slow and fast corners. The stability and start-up checks have nothing to judge (see Bias, stability and start-up).

### CI time

The budget is 120 CPU minutes for everything that `make test` runs (the build, the unit tests, both configurations and their planted faults), in the slower of two CI runs, which `make test` prints as its last line. It is not met, and ci_cpu_time stands open in `signoff/pending`. The CI run of commit c69e1d2 took 198.6 CPU minutes and 29:23 of wall time on 8 cores, and failed on the wake bench, which commit d0b70a3 mended (doc/failures.md). The CI run of commit d0b70a3 took 278.0 CPU minutes and 41:04 with nothing else running on the machine, every bench 1.2 to 1.6 times slower than in the run before. The CI run of commit c54c2b1, before the stand-in rows and the shorter sweeps, took 205.5 CPU minutes in its benches alone. The CI run of commit 988f73b, whose circuits and benches are those of d0b70a3, took 263.9 CPU minutes and 42:35 of wall time, with a transistor run of the start-up bench on one thread beside it, and ended as the run of d0b70a3 did. The CI run of commit 6353516, whose dac bench stands in for the idle rows of the control (doc/failures.md, "Idle rows of the dac bench"), took 172.97 CPU minutes and 32:10 of wall time on a freshly started machine of the same kind, with CI held to six cores by `taskset` and two transistor runs of the start-up bench on the other two, and ended as the run of d0b70a3 did. The CI run of commit 2c9c705, with the same circuits and benches, took 178.30 CPU minutes and 32:12 in the same way, with one transistor run of the start-up bench beside it; it is the slower of the two runs on that machine. The CI run of commit bedaefa, with the same circuits and benches, took 176.89 CPU minutes and 25:29 on all eight cores. The CI run of commit 600481f, which adds the wordline driver strip's configuration, took 184.46 CPU minutes and 31:45 on eight cores, beside a transistor run of the start-up bench and two sign-off runs of the layout configurations. Both ended in SIGNOFF PASS for colcore and wlstrip and SIGNOFF OPEN for nouread, with every planted fault caught. The CI run of commit eafc081, with the bias's configuration added, took 196.61 CPU minutes and 34:20 on eight cores. The CI run of commit 6c110f6, which adds the model's read after a 0 and the slow corner at 100 C, took 198.12 CPU minutes and 30:39 on eight cores, and ended in SIGNOFF PASS for colcore, wlstrip and bias and SIGNOFF OPEN for slowhot and nouread, with every planted fault caught. The CI run of commit c2c4033, with the same circuits and benches, took 196.70 CPU minutes and 31:05. The CI run of commit 559b86a, which adds the gated bitline switches, took 192.60 CPU minutes and 29:38, and failed on lot_mismatch and pattern_pulse, two bench artefacts that commit 6a79a06 mended (doc/failures.md). The CI run of commit 6a79a06 took 186.43 CPU minutes and 28:41 on eight cores, and ended in SIGNOFF PASS for colcore, wlstrip, bias and slowhot and SIGNOFF OPEN for nouread, with every planted fault caught.

| Bench | Runs | CPU minutes, 6a79a06 | CPU minutes, 6c110f6 | CPU minutes, 600481f | CPU minutes, bedaefa | CPU minutes, 2c9c705 | CPU minutes, 6353516 | CPU minutes, 988f73b | CPU minutes, d0b70a3 | CPU minutes, c69e1d2 | CPU minutes, c54c2b1 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| array | 5 | 37.8 | 41.8 | 39.4 | 39.8 | 42.3 | 38.6 | 50.4 | 51.2 | 40.3 | 43.8 |
| dac | 5 | 20.8 | 22.8 | 25.1 | 25.9 | 27.0 | 23.9 | 42.3 | 47.1 | 29.2 | 21.4 |
| lot | 205 | 33.7 | 33.6 | 34.5 | 32.2 | 32.1 | 30.0 | 44.2 | 45.1 | 30.8 | 62.3 |
| array40 | 5 | 27.6 | 30.5 | 30.4 | 28.9 | 31.1 | 30.1 | 41.7 | 44.2 | 33.4 | 26.4 |
| spread | 80 | 23.7 | 23.1 | 16.1 | 16.0 | 13.4 | 16.2 | 30.5 | 30.6 | 25.5 | 21.1 |
| pulse | 5 | 4.7 | 5.0 | 5.2 | 5.2 | 5.4 | 4.8 | 9.3 | 9.6 | 4.4 | 5.0 |
| model | 5 | 8.6 | 8.9 | 6.2 | 4.1 | 4.5 | 4.7 | 7.9 | 7.4 | 5.6 | 2.6 |
| wake | 2 | 3.7 | 3.2 | 3.8 | 3.5 | 2.3 | 3.7 | 5.5 | 7.3 | 5.3 | 6.6 |
| access | 5 | 2.6 | 2.7 | 2.8 | 3.0 | 2.7 | 2.4 | 4.1 | 4.7 | 2.5 | 2.7 |
| delay | 5 | 3.1 | 4.3 | 2.5 | 2.6 | 2.5 | 2.7 | 4.6 | 4.3 | 3.8 | 3.0 |
| standby | 2 | 0.9 | 1.2 | 1.2 | 1.2 | 1.2 | 1.2 | 1.9 | 2.1 | 1.1 | 0.8 |
| flow | 1 | 1.4 | 1.8 | 1.4 | 1.4 | 1.4 | 1.5 | 2.0 | 2.0 | 1.7 | 1.5 |
| threshold | 1 | 1.4 | 1.5 | 1.3 | 1.0 | 1.1 | 1.2 | 1.9 | 1.8 | 1.1 |  |
| trip | 5 | 0.9 | 1.0 | 0.9 | 0.7 | 0.9 | 0.9 | 1.6 | 1.6 | 1.2 | 5.4 |
| seq, reset | 2 | 1.1 | 0.9 | 0.9 | 0.5 | 0.6 | 0.6 | 0.9 | 1.3 | 0.8 | 0.0 |
| tripmm | 80 | 0.0 | 0.1 | 0.0 | 0.0 | 0.0 | 0.0 | 0.5 | 0.4 | 0.1 | 2.8 |
| benches |  | 172.0 | 182.4 | 171.6 | 166.1 | 168.4 | 162.5 | 249.3 | 260.8 | 186.7 | 205.5 |
| everything that `make test` ran |  | 186.4 | 198.1 | 184.5 | 176.9 | 178.3 | 173.0 | 263.9 | 278.0 | 198.6 |  |

The lot bench fell to about half, with the idle rows stood in and unchanged devices bypassed, and the trip and tripmm benches to a fifth, with shorter sweeps. The dac bench took about a sixth less with its idle rows stood in. The array, array40, dac and spread benches, two thirds of the total, could not be shortened by their step or tolerance settings: their figures are not within 1% of a rerun at half their step limit even at their present steps, and bypass moves their currents by 2 to 8% (doc/failures.md, "CPU time of the array benches", "Fewer reads in the dac bench" and "CPU time of the spread bench"). The budget is out of reach of these benches: in the quietest run, that of c69e1d2, the array, array40, lot, dac and spread benches alone took 159.2 CPU minutes, and the two array benches, which hold read_pattern, read_power and read_40mhz on all sixteen extracted columns at five corners, 73.7. Steps set by the truncation error with a charge tolerance low enough to follow the flops' nodes take 2.0 to 3.7 times the iterations of the array bench's 0.2 ns limit, and the same deck takes about a third more CPU time when eight runs share the machine than when it runs alone, which is why the same benches vary from one CI run to the next (doc/failures.md, "CPU budget out of reach of the benches"). The profile below comes from copies of the decks of the CI run of d0b70a3 with `rusage all` after each transient, run at tt beside the transistor start-up run, and from the same copies of commit 6d13cfb run at tt; devices are the MOSFETs that `show m` lists at the operating point.

| Bench, one run at tt | Devices | Equations | Time points (rejected) | Newton iterations | CPU s | Before: devices, time points, iterations, CPU s |
|---|---|---|---|---|---|---|
| array | 2644 | 37.8 | 41.8 | 14355 | 10263 (354) | 38326 | 560 | 2644, 10542, 39706, 453 |
| array40 | 2644 | 27.6 | 30.5 | 14355 | 5950 (337) | 28091 | 402 | 2644, 6260, 30177, 337 |
| dac | 1408 | 20.8 | 22.8 | 7583 | 11012 (2551) | 59967 | 450 | 1408, 10762, 58759, 323 |
| lot, nominal | 852 | 4565 | 1105 (85) | 4390 | 12 | 1020, 1283, 5215, 22 |
| spread, sample 1 | 289 | 1543 | 7930 (460) | 21660 | 19 | 289, 8520, 22947, 15 |
| wake (fs; before, tt) | 848 | 4539 | 17286 (1658) | 47528 | 136 | 1016, 31581, 71645, 238 |
| pulse | 848 | 4.7 | 5.0 | 4539 | 9229 (248) | 19688 | 69 | 1016, 9155, 26714, 67 |
| access | 848 | 2.6 | 2.7 | 4539 | 2486 (235) | 11434 | 47 | |
| delay | 196 | 3.1 | 4.3 | 1075 | 23140 (4) | 52065 | 46 | 196, 23140, 52065, 37 |
| standby | 1016 | 0.9 | 1.2 | 5463 | 3256 (103) | 9249 | 37 | |
| trip | 523 | 0.9 | 1.0 | 2774 | 2020 (0) | 5299 | 13 | 523, 8020, 18154, 64 |

Device evaluation takes about 70% of every run. The array benches are bound by their 0.2 ns step limit, and the dac bench rejects a quarter of its steps on their truncation error. The CPU seconds of the two columns come from different loads of the machine (the lot figure before was taken alone, on an idle machine), so the counts compare the work and the seconds only roughly.

### Mismatch of one column

Two light benches hold the mismatch of a single column over 40 fixed-seed samples at tt and fs. The spread bench drives nr_bias and one extracted nr_colcore through kit cells as nr_ctrl does, and reads each code at the bitline held at 0, 0.55 and 1.1 V, in DC and as the worst 1 ns average in the second of two pulses at 40 MHz, against the bias current that the bench sinks from IBIAS. The tripmm bench sweeps BL on one nr_sense schematic with a capture flop on SO. The figures come from the CI run of commit 6a79a06.

| Row | Figure | Limit | tt, least to largest (sigma) | fs, least to largest (sigma) |
|---|---|---|---|---|
| code_spread | worst code error, every sample | 12% | 3.01 to 9.01% (1.45) | 3.54 to 10.91% (1.33) |
| trip_spread | trip voltage, every sample | 0.40 to 0.80 V | 0.584 to 0.627 V | 0.571 to 0.614 V |
| trip_sigma | sample sigma of the trip voltage | 10 mV | 9.54 mV | 9.35 mV |

The worst code error lies in the pulse, not in DC (at most 6.9% in DC over the samples). The one-column bench carries no wiring on RP and RPB, so its edges are faster than in the macro and its kicks at the ends of the window are larger.

### Slow devices at 100 C

The sign-off ss corner is at 0 C. signoff/slowhot.toml reads code 10 uA at ss, 1.62 V and 100 C (res and cap high) in the window of current_accuracy, on the whole macro with sixteen extracted cores and every bitline held at 0 V, in the first read on PSEL 3 after the operating point (benches/hotread.sp, row current_accuracy_hot). In the CI run of commit 6a79a06 it read 4.68% against 12%, in the second nanosecond of the pulse, and within 0.3% from the third nanosecond on. Between reads the sel node of a disabled coded unit floats near 1.4 V. Its bitline switch stays open while the unit is disabled (see Column core layout), so that node never meets the bitline. With the switches on RPB, as in commit c2c4033, the nodes discharged into the bitline through most of the pulse, in subthreshold from about 0.6 V on, and the row read 13.07% (doc/failures.md).

## Column core layout

The column core nr_colcore is drawn by one Magic script, layout/nr_colcore.tcl, which places the kit's generated devices and wires them by hand. The strip is 20 um wide and 107.8 um tall, so sixteen cores abut side by side. From the bottom it holds the VSS rail with its substrate taps, the discharge device and the sense inverters, the sixteen select devices at a 2 um wordline pitch, the four code switches, eleven unit rows at a 4.5 um pitch, and the crossings of VBP, VBC, VCL, RP, RPB and RPB6 to RPB9 under the VDD rail, with a VDD line on each side of RP's. Each unit row has the source over its cascode on the left and the bitline switch, the dump switch and the clamp on the right, all on one steer node. In units 6 to 9 the code switch on TBk sits on the steer node and the bitline switch is placed right below it, next to BL, so the node between them (sel6 to sel9) rests at the steer level between reads. The bitline switch of unit k+5 takes its gate from RPBk, the NAND of Tk and the read pulse in nr_ctrl, so it stays open while the unit is disabled. The dump switch and the clamp are centred on the VSS wire, so their sources drop straight onto it. The rows run D 1 6 2 7 3 8 4 9 5 D from the bottom, so the thermometer units alternate with the fixed ones, and a dummy unit tied to VDD closes each end.

The wordlines, DIS, T1 to T4 and TB1 to TB4 cross the strip on metal3 and are labelled at its left edge. F0 to F15 leave on metal1 at the right edge. The bias lines, the bitline, the unit gates of units 6 to 9, RPB6 to RPB9 and TB1 to TB4 run along the strip on metal2. RPB6 to RPB9 come down from their crossings on 0.14 um tracks between the unit gates and RPB, where they pass no switch of another coded unit, and RPB9, the shortest, takes the track nearest the unit sources, which puts 0.30 fF on VBP through the source gate of unit 5. RP runs between the VDD2 and VSS trunks, so that its edges reach neither VCL nor the TB lines, and each dump switch has its gate contact on that side. Each TB line reaches its code switch gate on a short metal3 jog, because the dump switch blocks metal1 on that side. The code switches sit in one block between the select devices and the units rather than beside each unit, because their NMOS pass gates need substrate outside the unit well.

signoff/colcore.toml checks the core's DRC, LVS and capacitance extraction and simulates the read current on the extraction (benches/colcore.sp, with nr_bias and kit cells). The bench makes RP and RPB from kit gates as nr_ctrl does, so each bitline switch closes before its dump switch opens and opens after it closes. The current is averaged from 1 ns after RP rises through mid-supply to RP falling through mid-supply. Its run on this layout in the CI run of commit 6a79a06 ended in SIGNOFF PASS. Three planted faults are caught: a missing bitline via and a DAC unit gate tied to VBP in the schematic by LVS, and a unit source drawn 1 um long instead of 2 um by read_current (about 34 uA at code 14).

| Row | Figure | Limit | tt | ss | ff |
|---|---|---|---|---|---|
| read_current | code 14 uA into a bitline held at 0.55 V, read pulse average | 12.32 to 15.68 uA | 13.98 uA | 13.67 uA | 14.31 uA |

At tt the current is 13.5 uA at the start of the window, 14.1 uA 3 ns into the pulse and 14.25 uA from 8 ns on. With the bitline switches of the disabled units on RPB, their sel nodes discharged into the bitline at the start of each read, and the same window began at 14.3 uA and settled to 14.0 uA. The least value in the window (10.8 uA at tt) comes from its last 0.2 ns, where RP falls and kicks the held bitline through the dump switch gates and the RP wiring; it was 8.3 uA before RP was moved between the supply trunks.

The extracted wiring of one core is listed below, with the total over sixteen columns for the lines that cross the macro. The SPICE levels hold no estimate of any of it. spice/nr_ctrl.sp adds only the wiring outside the cores: 6 fF on each line from the control to column 0 (about 40 um), 50 fF on CAPCLK along the row of flops, and one extracted wordline (42 fF) on the wordline-ready replica.

| Net | Per column | Of which to the supplies | Sixteen columns |
|---|---|---|---|
| BL | 24.4 fF | 9.0 fF | |
| VBP | 26.5 fF | 11.3 fF | 425 fF |
| VBC | 16.5 fF | 6.4 fF | 264 fF |
| VCL | 15.7 fF | 8.0 fF | 251 fF |
| RP | 16.5 fF | 14.2 fF | 264 fF |
| RPB | 13.8 fF | 4.4 fF | 221 fF |
| RPB6 | 14.0 fF | 1.0 fF | 224 fF |
| RPB7 | 12.5 fF | 0.9 fF | 201 fF |
| RPB8 | 11.1 fF | 0.9 fF | 177 fF |
| RPB9 | 7.8 fF | 2.3 fF | 125 fF |
| DIS | 3.1 fF | | 49 fF |
| WL0 | 2.5 fF | | 40 fF |
| TB1 | 7.7 fF | 3.1 fF | 123 fF |
| TB2 | 8.4 fF | 2.8 fF | 135 fF |
| TB3 | 10.4 fF | 2.5 fF | 167 fF |
| TB4 | 11.9 fF | 2.2 fF | 191 fF |

The bitline couples mainly to the nine steer nodes (4.3 fF), the F pins (3.6 fF), the four sel nodes (2.5 fF) and the wordlines (2.1 fF). RP and RPB carry about five times the 50 fF that nr_ctrl once estimated for sixteen crossings, because each column adds a trunk along the unit rows and the gate wires of nine switches to its 20 um crossing. VCL couples 3.0 fF to TB4 and 0.27 fF to RP in each column, and RP couples 1.38 fF to the nine steer nodes, where its trunk crosses their metal1. Most of the wiring of RPB6 to RPB9 is to each other and to RPB, 4.1 to 6.4 fF between neighbouring lines. doc/nr_colcore.png shows the drawing (`make png`).

## Wordline driver strip

The sixteen wordline drivers (nr_wldrv) are drawn as one strip, nr_wlstrip, by layout/nr_wlstrip.tcl, with spice/nr_wlstrip.sp as its SPICE level. The strip is 12.09 um wide and as tall as the core (107.8 um), and it abuts the core's left edge. Each driver stands in one 2 um row centred on its wordline, with the NAND of SELk and WLEN and the output inverter side by side, and WLk leaves on metal3 at the y of the core's wordline track. SELk comes in on metal3 at the left edge on the same y, and WLEN on metal3 below the first row. The strip keeps the schematic's sizes.

signoff/wlstrip.toml checks the strip's DRC, LVS and capacitance extraction, and benches/wlstrip.sp drives wordline 8 from its extracted driver into sixteen abutted extracted cores, with every other core pin at its level between reads. A planted fault, the via from driver 5's output up to its metal3 track left out (tests/faults/wordline_via_missing.patch), is caught by LVS. A run of `signoff run signoff/wlstrip.toml` on the files of the commit that added the strip ended in SIGNOFF PASS, with the bench at 33 to 35 CPU s a corner, and gave the figures below. The schematic drivers of the trip bench give 0.530, 0.719 and 0.445 ns at tt, ss and ff.

| Row | Figure | Limit | tt | ss | ff |
|---|---|---|---|---|---|
| wordline_rise | wordline 8, 10% to 90%, extracted driver into sixteen extracted cores | at most 1 ns | 0.508 ns | 0.701 ns | 0.424 ns |

The macro benches still simulate the schematic drivers with the wordline wiring that the extracted cores carry, and nr_pulse is not drawn yet (signoff/pending). doc/nr_wlstrip.png shows the drawing.

## Bias layout

nr_bias is drawn by layout/nr_bias.tcl, 84.72 by 91.62 um. The reference source and cascode, the VBND sources and the mirror source stand in one line of units at the columns' 4.5 um pitch, each a W=6 L=2 source over a W=8 L=0.5 cascode drawn as in the column core, with dummies tied to VDD at both ends and between them. The other devices stand in two ladders below that line, with the kit's nor2_1 cell between them. The VBC, VCL and timer MIM capacitors stand beside the devices and never over them. VBC's and VCL's 3.5 pF are each two plates of 30 by 29.4 um in the schematic too, because the kit's generator clamps a plate to 30 um. In runs of the dac bench at tt on the commit that split the plates and on its parent, current_accuracy read 6.142% and 6.143%, and bias_kick 3.791 and 3.797 mV.

signoff/bias.toml checks the drawing's DRC, LVS and capacitance extraction. Its bench (benches/bias.sp) biases one DAC unit from the extracted nr_bias, with the unit's drain at 0.55 V, and compares its current with the current in IBIAS at the DC operating point with EN high, since the figure is a DC one. A run of `signoff run signoff/bias.toml` on the files of the commit that added the drawing ended in SIGNOFF PASS.

| Row | Figure | Limit | tt | ss | ff |
|---|---|---|---|---|---|
| unit_current | one unit's current against IBIAS | at most 3% | 0.113% | 0.129% | 0.089% |

The kit's rule that a MIM plate must not straddle n-well, diffusion, tap, poly, li or metal1 (capm.10) is not in the decks that signoff runs, so `make test` runs those lines of the kit's KLayout deck on every drawn layout (tools/capm_check.py) and fails on any marker. doc/nr_bias.png shows the drawing. The macro benches still simulate the schematic nr_bias.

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

## Bias, stability and start-up

Every bias of the macro is mirrored from the current that the system sinks from IBIAS. The macro contains no feedback amplifier and no self-biased node, so there is no loop whose stability could be checked and no state from which a start-up circuit would have to kick it. After EN rises, a timed boost in nr_bias pulls VBP and VBC towards their levels for about 1 us (ss) and then releases them to the reference diode. The boost is a switch timed by a MIM capacitor and a NOR gate, not a loop, and the wake bench shows the bias settling from EN (row wake_time).

The code current is held against the bias current that the bench actually sinks from IBIAS, so the dac and spread benches read that current through a meter in the IBIAS pin and take each code's nominal as code times I_IBIAS / 2 uA. The bench's own mirror is not part of the macro, and its mismatch does not count against the code current.

## Pulse settings

| PSEL | Paired code | Rule |
|---|---|---|
| 0 | 16 and 18 uA | pulse at least 1.3 times the access time |
| 1 | 14 uA | pulse at least 1.3 times the access time |
| 2 | 12 uA | pulse at least 1.3 times the access time |
| 3 | 10 uA | pulse at least 1.3 times the access time, whole cycle within 50 ns |

## Model

model/nouread_model.sv is a real-valued SystemVerilog model of the macro for system simulation in Icarus Verilog. It has the macro's pins, with the cells set by resistance through the task `set_cell(row, column, ohms)` in place of the F pins, and it reads its parameters for one corner from a file given as `+params=FILE`. While RP is high, each bitline of the addressed word follows

    dv/dt = (I - v / R) / C(v),   v = V_0 when RP rises

with C = C_lo below the knee V_knee and C_hi above it, held at the DAC's clamp. I, V_knee, C_hi and the sense delay are those of the code being read. V_0 and C_lo are those of the code and of what the column read last: nothing since EN rose, a 1 or a 0. Since the bitline switch of a disabled unit stays open, the three steps lie within 0.015 V of each other at code 10 at every corner (0.038, 0.033 and 0.030 V at tt), and a 1 read right after a 0 takes about as long as the first read after wake-up. A bit reads 1 when v is above the trip voltage a sense delay before RP falls, Q is captured when the pulse falls, and the discharge clears the bitline. Q is unknown for the wake time after EN rises and after an ICODE change with EN high, and after a read that EN interrupts.

| Parameter | Block run |
|---|---|
| I_k | current into a bitline held at 0.3 V during a pulse, extracted core with nr_bias and the control's RP gates |
| V_0, C_lo (each code and last read) | the line fitted to an open bitline from 1 to 2 ns after RP rises: its value at RP's mid-supply crossing, and I_k over its slope; in the first read after EN rises, in a read 50 ns after a 1, and in a read 50 ns after a programmed cell in the same column |
| C_hi, V_knee (each code) | I_k over the slope of the line fitted 0.55 to 0.25 V below the clamp, and where the two lines meet |
| V_clamp | highest open bitline in a 20 ns pulse |
| V_T | DC trip of the core's sense stage |
| t_sense (each code) | the core's sense stage on a ramp at I_k / C_lo, from the trip to SO at mid-supply |
| T_P, t_rp | RP width at each setting and CLK to RP, nr_ctrl with the stand-in columns |
| t_wake | EN rising to the bias within 1%, nr_bias with the stand-in columns |

No parameter comes from a run that the model is compared with. The model bench (`benches/model.py`, bench `model`) runs the block simulations at each corner, writes the parameter file, and reads a word of unprogrammed cells at every code on its paired setting, with the model and with the macro (control, extracted column 0 and stand-in columns). It reads that word as the first read after wake-up (row model_access) and right after a word of programmed cells at 20 MHz (row model_after_zero), and each row is the worst access-time error over the five codes. The threshold bench (bench `threshold`, row model_threshold, tt only) runs the same block simulations and compares the model's threshold resistance at codes 10 and 18, each read taken as the first after wake-up, with a bisection on the macro over a 3% grid. In the CI run of commit 6a79a06 the access errors of each code on its setting were:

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

model_access (9.32% at fs, code 16) and model_after_zero (8.71% at fs, code 18) lie 5.7 and 6.3 points inside their limit. At fs and ff the trip lies in the soft knee of the bitline, which the model draws as two straight segments, so the model is early there (doc/model_records.md). At tt a 1 read right after a 0 took 4.03 ns on the transistors against 4.00 ns for the first read after wake-up, at code 10. The threshold bench gave 61.3 kohm (model) against 60.7 kohm (transistors) at code 10 and 33.8 against 34.6 kohm at code 18, 2.21% at worst. The model bench took 94 to 110 CPU s a corner with five corners running at once, and the threshold bench 85 CPU s. doc/model_records.md describes each parameter, its run, the model's limits and the long records.

- `signoff sim signoff/nouread.toml model --corner tt --out build/model/tt` writes build/model/tt/spec/model/tt/model.params and prints the access times.
- `make model-records` runs the model bench at every corner that has no parameter file yet, then the threshold resistance of every code at every pulse setting and a random 256-bit pattern in Icarus at every corner, and prints the tables that doc/model_records.md holds.

## Start-up sequencer

rtl/nouread_seq.sv reads the whole store after reset and shifts it out to the accelerator. It raises EN on the first clock edge after reset, waits N_WAKE cycles, reads words 0 to 15 in order and shifts each word out MSB first on SDO with SDO_VALID high for its 16 bits. The next read is launched while the previous word is being shifted, so SDO_VALID stays high for 256 cycles. Then DONE rises and EN falls. ICODE and PSEL are straps of the system, not outputs of the sequencer.

| Port | Direction | Function |
|---|---|---|
| clk | input | the read clock, also the macro's CLK |
| rst_n | input | asynchronous reset, active low |
| en | output | the macro's EN |
| re | output | the macro's RE, launched on a rising edge |
| a[3:0] | output | the macro's A, launched with re |
| q[15:0] | input | the macro's Q, taken two rising edges after re was launched |
| sdo | output | serial data, MSB first |
| sdo_valid | output | high for each bit of a word |
| done | output | high once all sixteen words are out, with en low |

N_WAKE (256 by default) must be at least twice the worst wake time that the wake bench measures, 2.91 us at ss, so at least 117 cycles at 20 MHz and 233 at 40 MHz.

- The seq bench (benches/tb_seq.sv) runs the model's block simulations at tt, writes the model's parameters in its own run folder, then runs the sequencer on the model with a pseudo-random pattern (tests/cases/seq_pattern.txt) and compares every word shifted out (rows seq_bench and seq_walk). It counts a failure when N_WAKE is below twice the measured wake time at 40 MHz (138 cycles at tt in the CI run of commit d0b70a3, against 256 given). The reset bench (benches/tb_reset.sv) counts unknown outputs from reset to past EN rising (row seq_reset). `make seq` and `make reset` run them.
- `make flow` runs the stock OpenROAD flow of $FLOW_HOME on the sequencer (flow/config.mk, platform sky130hd, corners slow and fast, a 25 ns clock and a 5% derate) into build/flow, and benches/flow.py reads the route violations and the worst setup and hold slack of each corner (rows flow_route, flow_setup and flow_hold). The routed netlist is build/flow/results/sky130hd/nouread_seq/base/6_final.v. Q arrives with the macro's Q-valid time as its setup-side input delay, 15.92 ns, which the array40 bench prints as q_valid_ns at ss (PSEL 1, the slowest setting at 40 MHz). The other inputs and the outputs keep a budget of a fifth of the clock.
- `make startup` routes a copy of the sequencer with N_WAKE = 120, the least multiple of ten that keeps N_WAKE's rule at 20 MHz, converts its routed netlist to kit cells (tools/verilog_spice.py) and runs it with the macro on transistors at tt from standby through the walk (doc/startup.md). Its run on commit d0b70a3, with steps of up to 0.2 ns, read word 4 wrong, because in the 0.18 ns time step across the capture edge the solver put the master latch of column 0's flop in its other state. The bench now takes steps of up to 0.1 ns, and its run on a clean clone of commit bedaefa read all sixteen words right in 210 CPU minutes.

## Building and testing

The project needs the sky130A kit in `$PDK_ROOT`, xschem, ngspice, Magic, Netgen, Icarus Verilog, Yosys, OpenROAD with its flow scripts in `$FLOW_HOME`, Python 3 and make, and the sign-off command `signoff`, which is installed on the design machines and is not part of this repository. Only a run whose last line reads SIGNOFF PASS is signed off. While rows stay in `signoff/pending`, the verdict is SIGNOFF OPEN.

- `make read` netlists the schematics, writes the cell models of the checkerboard (tools/cells.py from tests/cases/checkerboard.txt), reads the checkerboard and its inverse on transistors at the typical corner, and prints the 16 words of each whatever the rows say, followed by each row that missed. It takes about 9 CPU minutes.
- `make layout` draws the column core, the wordline driver strip and the bias into build/layout and writes their schematics for LVS. `signoff run signoff/colcore.toml` signs the core off in under a minute, `signoff run signoff/wlstrip.toml` the strip in about two CPU minutes, and `signoff run signoff/bias.toml` the bias in under a minute.
- `signoff sim signoff/nouread.toml standin --corner tt` compares the stand-in macro's edges and bias excursions, and those of its stand-in idle rows, with the whole macro's. No row uses it, so CI does not run it. `python3 tools/standin_wiring.py EXTRACTED.spice` writes the stand-in's wiring from an extracted core.
- `signoff sim crossings/nouread_crossings.toml BENCH --corner C` runs a bench at the crossing corners that the sign-off corners leave out (doc/crossings.md).
- `make plots` runs the curves bench at tt and the access and delay benches at every corner into build/plots, and draws doc/code_current.png, doc/access_time.png, doc/pulse_width.png and, from the thresholds of `make model-records`, doc/threshold.png (tools/plots.py, which needs matplotlib).
- `make test` runs the unit tests of the project's measurement scripts, runs the MIM straddle check on every drawn layout, prints `signoff/pending`, runs `signoff run signoff/colcore.toml`, `signoff/wlstrip.toml`, `signoff/bias.toml`, `signoff/slowhot.toml` and `signoff/nouread.toml` whole, prints the CPU time of each bench of nouread over all its runs, and ends with the CPU time of everything that it ran (tools/cputotal.py). CI (`.ci/run`) runs the same with an empty HOME.

### Planted faults

Each planted fault is a patch in tests/faults/ whose first lines say what it breaks. signoff applies it to a copy of the project, runs the build step of its entry and reruns the named row or check at every corner of that row, and the fault must make it fail.

| Patch | Configuration | Slip | Caught by |
|---|---|---|---|
| select_via_missing | colcore | the via from the select drains up to the bitline left out of the drawing | lvs |
| unit_always_on | colcore | the sixth DAC unit's gate on VBP in the schematic | lvs |
| unit_source_short | colcore | the unit source drawn 1 um long instead of 2 um | read_current, about 34 uA at code 14 |
| wordline_via_missing | wlstrip | the via from wordline driver 5's output up to its metal3 track left out | lvs |
| delay_cap_half | nouread | the first delay-line MIM capacitor of nr_pulse at half its area (1.69 by 0.845 um) | pulse_pairing, 1.07 at fs |
| sense_skew_lost | nouread | the sense PMOS drawn at the size of its NMOS (W=2 L=0.15) | sense_trip, 0.81 V at tt, 0.88 V at ff and 0.83 V at fs |
| seq_last_word | nouread | the walk ends after fifteen words | seq_walk |

The delay-line slip shortens every read pulse by 2.2 to 3.6 ns over the corners, so it also moves the pulse widths that the model takes as its parameters. The figures of the two schematic slips come from the access and trip benches on a patched copy of commit 56cbfd2, where the same benches read 1.84 and 0.58 to 0.61 V without them. On a machine loaded by other runs, signoff's own run of delay_cap_half took 334 CPU s over the five corners of the access bench, and the trip bench took 84 to 120 CPU s a corner under sense_skew_lost.

| Path | Contents |
|---|---|
| xschem/ | leaf cells: nr_bias, nr_dac, nr_pulse, nr_wldrv, nr_colsel, nr_sense |
| rtl/ | the start-up sequencer nouread_seq |
| model/ | the real-valued model and its Icarus benches |
| flow/ | the OpenROAD flow settings and constraints of the sequencer |
| spice/ | nr_colcore, nr_column, nr_ctrl, the wordline driver strip nr_wlstrip and the macro nouread |
| benches/ | ngspice benches, the cell model, the read check, the CPU-time probe, the lot macro with its stand-in columns, the model bench, the sequencer's Icarus benches and the flow's report reader |
| signoff/ | the configurations of the macro, of the drawn blocks and of the slow corner at 100 C, the locked limits and the pending list |
| crossings/ | the configuration of the crossing corners, run by hand |
| tools/ | the cell-model writer, the MIM straddle check, the layout picture, the stand-in wiring, the netlist converter, the model records, the plots and the datasheet's table |
| tests/ | unit tests, test cases and the planted faults |
| layout/ | the Magic scripts of the drawn column core, wordline driver strip and bias, and their shared drawing helpers |
| doc/ | the datasheet, the design report, the design review table, the design failures, the stand-in columns, the crossing runs, the model records, the start-up run and the plots |
