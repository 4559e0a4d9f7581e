Design review
=============

The plan was reviewed before any circuit was drawn, and a second reading of the plan
followed. Each finding below is kept with its failing case, its severity, the fix that
the circuit carries and the bench that shows it. Rows named in the last column are rows
of ``signoff/nouread.toml``. A row that is not met yet stands in ``signoff/pending``
with its figure.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test
   * - R1
     - PSEL 3 at 20 MHz, reads on consecutive cycles. A line starved on both edges
       holds the one-shot's clear past the next clock edge, so that read is dropped.
     - Blocks a word every 50 ns
     - Each stage is starved on its falling edge only, and every MIM node is reset by
       a PMOS on RP0, so the tap falls a few gate delays after RP0. VBND runs 4 uA
       into four diodes, so the kick of each reset fades before the next read.
     - pulse bench: three back-to-back reads at PSEL 3 (20 MHz) and PSEL 0 and 1
       (40 MHz), rows ``clear_release`` and ``width_repeat``. lot bench: 20 kohm and
       300 kohm cells on consecutive cycles in both orders. standby bench: EN falls in
       the middle of a pulse, row ``line_parked``.
   * - R2
     - ss, 1.62 V, 0 C. Only the 2 uA reference pulls VBP down across up to 144 unit
       gates, so the first reads after EN rises see the DACs nearly off.
     - Blocks the start-up walk
     - A 4 us wake budget, and a sequencer wait of at least twice the measured wake
       time. A timed boost in nr_bias pulls VBP and VBC down for about 1 us after EN
       rises, and the reference diode sets the final values. The sequencer
       (rtl/nouread_seq.sv) waits N_WAKE cycles after EN rises.
     - wake bench at ss and fs, code 18 uA, row ``wake_time``.
   * - R3
     - tt, EN low. With VBP tied high while the reference still takes IBIAS, the
       bench's sink draws 2 uA from VDD.
     - Blocks standby
     - A series switch opens IBIAS in standby, VBP is tied high on the macro side of
       it, and CLK enters through a plain AND cell.
     - standby bench with the bench's mirror sinking and CLK at 20 MHz, rows
       ``standby``, ``standby_hot`` and ``standby_reference``.
   * - R4
     - Checkerboard at ss and sf. Bitlines at compliance push their units into triode
       and lift the shared VBP.
     - Risks read_pattern and pulse_fit
     - The delay line is starved from its own branch of nr_bias, and each steering
       pair hands its current to the dump above about 1.1 V.
     - array bench: all-ones and all-zeros words, row ``pattern_pulse``. dac bench:
       VBP with 15 bitlines rising, row ``bias_kick``.
   * - R5
     - ff and ss. A wordline gated by RP0 falls while the delayed RP still steers
       current, and a programmed bitline rises towards the trip.
     - Risks read_pattern
     - RP is RP0 gated by a replica wordline-ready signal. The wordline is held by
       delay cells until DIS has cleared the bitline.
     - array bench, rows ``wordline_hold`` and ``zero_margin``.
   * - R6
     - fs, 1.62 V, 100 C, bitline at 1.1 V. A stack sized at 0 C leaves the cascode
       out of saturation.
     - Blocks current_accuracy at fs
     - The stack is sized at fs and 100 C, and VBC is checked at ss and 0 C.
     - dac bench, rows ``source_headroom``, ``cascode_headroom`` and ``switch_drop``.
   * - R7
     - An array run of 32 reads on about 2,200 transistors may take 13 to 25 CPU
       minutes.
     - Risks the 30-minute aim
     - Array runs start with EN high and the bias settled from the operating point,
       save only the measured nodes, and print their CPU time.
     - ``cpu_s`` printed by every bench, row ``array_cpu``.
   * - R8
     - At 150 fF, access at 16 uA needs a PSEL 0 pulse of 13.7 ns, and 12 ns was
       planned.
     - Minor
     - The pulse table states rules, and each width is checked against measured
       access.
     - access bench at 10, 12, 14, 16 and 18 uA on their settings, row
       ``pulse_pairing``.

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test
   * - C1
     - With EN high, a change from 10 uA to 18 uA switches 64 parked unit gates onto
       VBP, which then needs microseconds to recover, while the port rules allowed a
       read on the next clock.
     - Risks reads after a code change
     - ICODE may change only while EN is low, so the wake-up wait always follows a
       code change. The port table states it. The model holds Q unknown for its wake
       time after an ICODE change with EN high.
     - The model's port-rule test (tests/cases/tb_model_rules.sv, run by
       tests/test_nouread_model.py).
   * - C2
     - fs, 1.62 V, 100 C. The plan left 40 mV for the dump to take over a unit's
       current at 1.1 V, against over 100 mV needed.
     - Risks current_accuracy
     - The dump gate sits at VCL during the pulse, sized so that the dump takes 3% of
       the unit current at 1.1 V at fs (dac bench, schematic). The current at 1.1 V is part of each code's
       error.
     - dac bench, row ``current_accuracy``.
   * - C3
     - The one-column benches drove one column's gates, while the macro's drivers
       load sixteen.
     - Risks pulse_fit
     - The one-column benches instantiate the whole macro, with the cells under test
       in column 0 and the other select sources grounded, so RP, DIS, the capture
       clock, the wordlines and VBP carry all sixteen columns. The lot bench keeps the
       control and column 0 whole and lumps the other fifteen columns' devices into
       one stand-in, and stands in for the decoders and driver input stages of the
       idle rows 2 to 15; the edges and bias excursions match the whole macro's
       (doc/standin.md).
     - lot, access, pulse, standby and wake benches.

Findings of the review of the first whole circuit
-------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test
   * - R9
     - tt, code 18 into a bitline held at 0.9 V. Every read switched 144 dump gates
       from VSS onto VCL, which fell to -0.2 V, so the dumps took a third of each
       unit's current in the pulse while the DC points passed.
     - Blocks current_accuracy as the read sees it
     - The clamp gates stay at VCL, a small dump switch on RP steers, RPB closes the
       bitline switches before the dump switches open, and a code switch keeps disabled
       units off the bitline. VBC and VCL carry 3.5 pF of MIM each.
     - dac bench: each code into bitlines held at 0, 0.55 and 1.1 V on the last of
       eight reads at 40 MHz, the worse of DC and in-pulse in ``current_accuracy``,
       VCL's least value printed. spread bench: one column over 40 mismatch samples,
       row ``code_spread``.
   * - R10
     - A burst at 40 MHz. VCL could not recover between reads from the charge of the
       swung dump gates.
     - Blocks the in-pulse rule at 40 MHz
     - No gate on VCL is swung any more. In the drawn core RP runs between the
       supply trunks and its crossing between two VDD lines, so its coupling to VCL,
       TB4 and RPB is 0.1 to 0.3 fF a column.
     - dac bench, as for R9, on the last of eight reads.
   * - R11
     - CI took 46 minutes and 320 CPU minutes, 160 of them in 200 whole-macro lot runs.
     - Risks the 30-minute aim
     - The lot bench keeps the control and column 0 whole and lumps the other fifteen
       columns' devices and extracted wiring into one stand-in (doc/standin.md). The
       lot and array runs start reading 10 ns after the flushing edge, the array
       benches take damped trapezoidal steps, and the delay bench steps of 50 ps.
     - ``standin`` bench at tt, ss and ff, and the CPU time of each run after the
       verdict: 175.8 CPU minutes in the CI run of commit 2798cff, but 205.5 in
       that of commit c54c2b1, so the budget stays open.
   * - R12
     - A DAC line across a 20 um strip leaves 1.8 um per unit.
     - Minor
     - The units run along the strip, 4.5 um apart, in the drawn core of 20 by 104.6 um.
     - signoff/colcore.toml: DRC, LVS and the read current on the extraction. The
       extracted bitline wiring is 24 fF against the 15 fF estimate.
   * - R13
     - Nothing stated that stability and start-up do not apply.
     - Minor
     - The README states that the macro has no feedback amplifier and no self-biased
       node. The boost added to nr_bias is a timed switch, not a loop.
     - wake bench, row ``wake_time``.

Findings of the review of the drawn core, model and sequencer
-------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test
   * - R14
     - tt, code 10 on setting 3. The model's capacitance was the chord of one core run
       (its current times the time to the trip, over the trip) and its sense delay that
       run's SO edge less its trip crossing, so the model's access time was that run's
       for any current, capacitance or trip. With the 49.4 fF slope of the same run it
       read 3.75 ns against 2.96 ns. The bitline switches hold the steer nodes near
       0.9 V, so the bitline takes a step when RPB falls and holds about 55 fF below the
       knee and 150 to 200 fF above it.
     - Blocks the model as evidence of the access time
     - Each parameter has its own block run, and none is taken from a run that the
       model is compared with: the code current into a held bitline, the step,
       capacitances and knee of each code from lines fitted to an open bitline, the DC
       trip, each code's sense delay on a ramp, the RP widths and delay from the
       control, and the wake time from the bias. The model follows
       dv/dt = (I - v / R) / C(v) from the step.
     - model bench: every code on its setting against access runs of the macro at
       every corner, row ``model_access`` (14.75% at fs, at most 6.5% elsewhere, on
       commit 5b61aa1). threshold bench at tt, row ``model_threshold`` (1.7%). A unit
       test doubles the capacitance of the block run and sees the model's access time
       move by more than 15%.
   * - R15
     - The seq bench ran on a parameter file committed in tests/cases, so seq_bench
       and seq_walk passed whatever the circuit's current or wake time became.
     - Major
     - The seq bench runs the model's block simulations at tt in its own run and
       reads its own parameter file. It counts a failure when N_WAKE is below twice the
       measured wake time at 40 MHz. The committed file is a unit-test input only.
     - seq bench, rows ``seq_bench`` and ``seq_walk`` (at least 138 cycles needed at
       tt, 256 given). A unit test with a 3.3 us wake time fails the seq bench.

   * - R16
     - Of the planted analog faults, two edited the drawing of the column core and one
       a schematic that only LVS saw. No slip in a circuit was caught by a bench, and
       none moved a figure of the model.
     - Blocks the specification's faults
     - Two slips in the xschem schematics are planted in ``signoff/nouread.toml`` and
       rebuilt by ``make netlists``. The first delay-line MIM capacitor of nr_pulse at
       half its area shortens every read pulse, and the pulse widths are parameters of
       the model. The sense PMOS drawn at the size of its NMOS loses the skew of
       nr_sense.
     - ``tests/faults/delay_cap_half.patch``: access bench, row ``pulse_pairing``,
       1.07 at fs against at least 1.3. ``tests/faults/sense_skew_lost.patch``: trip
       bench, row ``sense_trip``, 0.81 V at tt, 0.88 V at ff and 0.83 V at fs against
       at most 0.80 V.
   * - R17
     - spice/nr_ctrl.sp added 50 fF to RP, RPB, DIS, T1 to T4, TB1 to TB4 and each
       wordline, an estimate of sixteen 20 um crossings that the extracted cores
       already carry (RP 263 fF, each wordline 40 to 43 fF), and the wordline-ready
       replica carried no wire, so RP could rise before the addressed wordline was up.
     - Major
     - nr_ctrl keeps only the wiring outside the cores, 6 fF from the control to
       column 0 on each line and 50 fF on CAPCLK along the flops, each with its length.
       The replica carries 42 fF, one extracted wordline.
     - Rows before and after on every corner (doc/failures.md, "Wiring counted
       twice"); every row is still met.
   * - R18
     - The flow gave the sequencer's Q input a 5 ns input delay, while Q settles about
       16 ns after the registering clock edge at PSEL 1 and ss. The transistor
       start-up run predated the one-shot repair and used N_WAKE = 100, below the
       rule's 117. The lot bench's margins came from a replica sense stage with its own
       mismatch draw, unlabelled, and the README described an older circuit.
     - Minor
     - The setup-side input delay of Q is the Q-valid time that the array40 bench
       measures at ss, 15.92 ns. The start-up copy is routed with N_WAKE = 120 and run
       on the circuit of commit d0b70a3, where it read word 4 wrong (three capture
       flops kept the 1 of word 3, set by the solver's 0.2 ns step). The bench now
       takes 0.1 ns steps, and its whole walk on a clean clone of commit bedaefa read
       all sixteen words right in 210 CPU minutes. The lot bench prints its margins as the
       replica's. The README's wiring table, standby row and commit notes are
       rewritten.
     - array40 bench, figure ``q_valid_ns``. flow bench, rows ``flow_setup`` and
       ``flow_hold``. ``make startup`` (doc/startup.md).
   * - R19
     - array_cpu held one array run to 600 CPU s. The same commit read 466 to 554 s on
       one machine and 545 to 661 s on another, so CI failed on the machine, and
       ``make read`` stopped before its word tables.
     - Blocks landing
     - No row is judged in seconds. array_points holds the array bench's size by the
       time points of its three runs. ``make read`` prints its word tables whatever
       the rows say and then names each row that missed.
     - array bench, row ``array_points``.
   * - R20
     - The CI run of commit 6d13cfb took 308.8 CPU minutes on a slower machine, where
       the same benches had taken 167.8 to 205.5, so CI would run about 155 minutes on
       two such cores.
     - Blocks landing on 2 cores
     - Each long bench was profiled. The lot, access, pulse, wake and dac benches stand
       in for the idle rows, the lot bench bypasses unchanged devices with a relative
       tolerance of 2e-3, and the trip and tripmm benches sweep in fewer points. The
       array, array40, dac and spread benches could not be shortened further without
       moving a figure by more than 1%. The budget is out of reach of these benches and
       stands in ``signoff/pending`` (ci_cpu_time).
     - The CI runs of commits c69e1d2 (198.6 CPU minutes), d0b70a3 (278.0), 988f73b
       (263.9), 6353516 (172.97) and 2c9c705 (178.30), with each bench's CPU time, in
       the README.

Findings of the review of the changed plan
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test
   * - R21
     - sf, code 10. The bitline reaches 0.40 V 0.5 ns after RP rises, so a model that
       starts from that level when RP rises is 23% early, and 30% at code 18. The
       step differs from code to code.
     - Risks model_access
     - Each code has its own step, the value at RP's mid-supply crossing of the line
       fitted to the open bitline from 1 to 2 ns after RP rises, and its own
       capacitance below the knee from that line's slope.
     - model bench, row ``model_access``. The bench prints the model's and the
       transistors' bitlines at 0.5, 1, 2 and 3 ns after RP rises for every code; at 1
       and 2 ns they agree within 15 mV at every corner.
   * - R22
     - ss, code 10. On the real ramp of about 0.2 V/ns the sense delay is 1.31 ns of a
       3.14 ns access, while a skewed inverter driven by a step switches in a few gate
       delays, so a step delay makes the model 28 to 35% early.
     - Risks model_access
     - Each code's sense delay is taken on five extracted cores with every switch
       open, each bitline driven by a ramp at that code's current over its capacitance
       below the knee (1.25 ns at ss and code 10).
     - model bench, row ``model_access`` (0.98% at ss and code 10).
   * - R25
     - 130 CPU minutes in one run may read 159 in the next, and 1.51 times that on a
       slower machine over 2 cores is 120 to 128 minutes, before the build, unit tests
       and configurations that the figure left out. A step limit loosened to save
       time once moved pattern_pulse from 1.6% to 9.0%.
     - Blocks landing on 2 cores
     - The budget is 120 CPU minutes for everything that ``make test`` runs, in the
       slower of two runs, and ``make test`` prints that total (tools/cputotal.py).
       Every shortened bench was rerun, at its nominal point, at half its step limit at
       tt and at its slowest corner, with its figures within 1% apart from two that
       doc/failures.md names: the wake time, which moves by one read at ss, and an off
       current below the simulator's 1 pA tolerance.
     - The last line of ``make test``. The CI runs gave 198.6, 278.0, 263.9, 172.97 and
       178.30 CPU minutes, so the budget is missed (``signoff/pending``, ci_cpu_time).

Findings of later runs
----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test
   * - R26
     - tt, code 10. A 1 read right after a 0 in its column takes 4.24 ns, and the
       model gave 2.98 ns.
     - Breaks model_access
     - The model keeps each column's last bit and its own step after it.
     - row ``model_after_zero``
   * - R27
     - ss, 1.62 V, 100 C, code 10. Disabled units' sel nodes leak into a bitline
       at 0 V, 13.07% in the second nanosecond.
     - Misses a crossing
     - Disabled units' bitline switches stay open, on gated RPB lines.
     - row ``current_accuracy_hot``
