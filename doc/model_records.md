# Model records

The real-valued model of the read path, model/nouread_model.sv, reads one parameter file for each corner. A read raises RP a fixed delay `t_rp` after the clock edge that registered RE and holds it for the width `t_pulse` of the PSEL setting. While RP is high, each bitline of the addressed word follows

    dv/dt = (I - v / R) / C(v),   v = v_step when RP rises

where R is the cell resistance, I is the code current `i_code` times IBIAS / 2 uA, and C is `c_low` below the knee `v_knee` and `c_high` above it. The model solves this in closed form on each side of the knee and holds v at the clamp `v_clamp`. A bit reads 1 when v is above the trip voltage `v_trip` a sense delay `t_sense` before RP falls, and its sense output flips `t_sense` after v crosses `v_trip`. The step, the capacitances, the knee and the sense delay are taken for each code, because each enabled unit adds its steer node to the bitline.

The step and the capacitance below the knee are also taken for what the column read last: nothing since EN rose (`v_step`, `c_low`), a 1 (`v_step_one`, `c_low_one`) or a 0 (`v_step_zero`, `c_low_zero`). The model keeps each column's last bit for this, and EN rising clears it. The bitline switch of a disabled unit stays open, so the node between its code switch and its bitline switch never meets the bitline, and the three steps of a code lie within 0.03 V of each other (0.038, 0.033 and 0.030 V at tt and code 10).

Q is unknown for `t_wake` after EN rises and after a code change with EN high. It also goes unknown after a read that EN interrupts and after a read during which PSEL or the clock moved. A read is unknown as well when VDD - VSS lies outside 1.62 to 1.98 V or IBIAS is not positive. The variable `access_time` holds the last read's time from RP rising to the slowest 1 bit's sense output, and it is -1 when the word holds no 1.

## Parameters

Every parameter comes from a block simulation at the corner, through the netlists that signoff supplies (the extracted nr_colcore, and nr_bias, nr_pulse and nr_wldrv as schematics). None is taken from a run of the macro that the model is compared with.

| Parameter | Deck | What is measured |
|---|---|---|
| `i_code10` to `i_code18` | benches/model_core.sp | Average current of each code into a bitline held at 0.3 V, from 1 ns after RP rises to RP falling, scaled to a 2 uA bias by the current that the bench sinks from IBIAS |
| `v_step10` to `v_step18` | benches/model_core.sp | The line fitted to the open bitline from 1 to 2 ns after RP rises in the first read, taken back to RP's mid-supply crossing |
| `c_low10` to `c_low18` | benches/model_core.sp | That code's current over the slope of the same line |
| `v_step_one10` to `v_step_one18`, `c_low_one10` to `c_low_one18` | benches/model_core.sp | The same line in the open core's second read, 50 ns after the first |
| `v_step_zero10` to `v_step_zero18`, `c_low_zero10` to `c_low_zero18` | benches/model_core.sp | The same line in the zero core's second read, which follows a read of a programmed cell |
| `c_high10` to `c_high18` | benches/model_core.sp | That code's current over the slope of the line fitted to the open bitline between 0.55 and 0.25 V below the clamp |
| `v_knee10` to `v_knee18` | benches/model_core.sp | Where the two lines meet |
| `v_clamp` | benches/model_core.sp | Highest open bitline in a 20 ns pulse, over the five codes |
| `v_trip` | benches/model_trip.sp | DC bitline level at which SO crosses mid-supply, every switch of the core open |
| `t_sense10` to `t_sense18` | benches/model_sense.sp | Bitline crossing `v_trip` to SO at mid-supply, on five extracted cores with every switch open, each bitline driven by a ramp at its code's current over `c_low` |
| `t_pulse0` to `t_pulse3` | benches/model_pulse.sp | RP width at each setting, nr_ctrl with the stand-in for sixteen columns |
| `t_rp` | benches/model_pulse.sp | CLK at the control's pin to RP rising, both at mid-supply, the longest of the four reads |
| `t_wake` | benches/model_wake.sp | EN rising to the last time that the code 18 uA current of the sixteen stand-in columns or the current of a starving-device replica on VBND lies more than 1% off its final value |

The core deck drives nr_bias, three extracted cores and the stand-in for the other thirteen columns, and builds RP, RPB, DIS and the wordlines from RP0 through the gates and the wordline-ready replica of nr_ctrl. RP0 pulses for 20 ns and again 50 ns later, and the run ends 7 ns into the second pulse. Its wiring outside the cores is that of nr_ctrl: 6 fF on each line from the control to column 0, 50 fF on CAPCLK and 42 fF on the replica. The open core reads an unprogrammed cell in both pulses, and the zero core a 170 ohm cell on row 1 in the first and an unprogrammed cell on row 0 in the second. Both bitlines are written for each code and fitted by benches/model.py. The fit of a second read fails when its column's first read did not end on the expected side of the trip or when its step is not below the knee. The fit fails when a window holds fewer than three samples, when the slope above the knee is not at most two thirds of the slope below it, or when the knee does not lie between the step and the clamp. Its time step is at most 0.1 ns, which moves the step by about 2 mV and the capacitances by 0.4% against 0.05 ns at tt. The pulse deck steps by at most 0.1 ns, which moves the widths by under 0.5% against 50 ps at tt.

## Benches

Three command benches run the block simulations in their own folder and write `model.params` there.

- The model bench (`python3 benches/model.py access`, rows model_access and model_after_zero) reads one word of unprogrammed cells with the model in Icarus (model/tb_access.sv) at each code on its paired setting, and runs the same reads on the macro (benches/model_access.sp: control, extracted column 0 and the stand-in columns). Each macro run registers RE low on a first clock edge, reads row 0 on the edge at 10 ns and stops 3 ns after the model's pulse should have ended. A second run at each code reads programmed cells on row 1 at 10 ns and row 0 a period (50 ns) later, and the model reads the same two words (`+after=zero`). The bench prints both access times and their error for each code and each of the two reads, the worst error of each, and both bitlines at 0.5, 1, 2 and 3 ns after RP rises.
- The threshold bench (`python3 benches/model.py threshold`, row model_threshold, tt only) finds the model's threshold resistance of codes 10 and 18 on their settings with model/tb_threshold.sv. Each of its reads is the first after EN rises, as each read of the transistor sweep starts from the operating point. It then reads one cell of the macro at a time on a grid of resistances 3% apart (10 kohm times a power of 1.03), 15 points around the model's value, and bisects for the first point that reads 1. The bench checks that every read below that point gave 0, that every read from it gave 1 and that the point below it was read, and fails otherwise or when the threshold lies outside the grid.
- The seq bench (`python3 benches/logic.py seq`) runs the sequencer on the model with the parameters of its own run at tt (see the README).

`make model-records` runs the model bench at every corner that has no parameter file yet, then runs model/tb_threshold.sv and model/tb_pattern.sv in Icarus on each corner's file (`python3 tools/model_records.py tt ss ff sf fs`) with IBIAS at 2 uA. The model bench itself drives IBIAS with the bias current of its core run (1.99 uA at tt).

## Results

The tables below come from the model and threshold benches in the CI run of commit 6a79a06, and from `make model-records` on the parameter files of that run.

| Parameter | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| i_code10 (uA) | 10.03 | 10.03 | 10.03 | 10.05 | 10.03 |
| i_code14 (uA) | 14.03 | 14.04 | 14.04 | 14.06 | 14.03 |
| i_code18 (uA) | 18.43 | 18.40 | 18.45 | 18.50 | 18.37 |
| v_step10 (V) | 0.038 | 0.081 | 0.028 | 0.104 | -0.007 |
| v_step18 (V) | 0.008 | 0.108 | 0.027 | 0.169 | -0.056 |
| v_step_one10 (V) | 0.033 | 0.077 | 0.026 | 0.100 | -0.011 |
| v_step_one18 (V) | 0.004 | 0.104 | 0.012 | 0.160 | -0.060 |
| v_step_zero10 (V) | 0.030 | 0.078 | 0.015 | 0.090 | -0.011 |
| v_step_zero18 (V) | -0.001 | 0.105 | 0.000 | 0.148 | -0.059 |
| c_low10 (fF) | 55.6 | 55.6 | 54.9 | 54.5 | 55.9 |
| c_low18 (fF) | 55.9 | 55.8 | 60.8 | 59.8 | 58.1 |
| c_low_one10 (fF) | 55.7 | 55.6 | 55.0 | 54.5 | 56.1 |
| c_low_zero10 (fF) | 55.7 | 55.6 | 54.9 | 54.5 | 56.1 |
| c_low_zero18 (fF) | 55.9 | 55.8 | 59.0 | 58.9 | 58.2 |
| v_knee10 (V) | 0.881 | 0.897 | 0.723 | 1.034 | 0.641 |
| v_knee18 (V) | 0.910 | 0.927 | 0.771 | 1.079 | 0.682 |
| c_high10 (fF) | 119 | 101 | 118 | 121 | 118 |
| c_high18 (fF) | 201 | 156 | 202 | 206 | 197 |
| t_sense10 (ns) | 0.786 | 1.303 | 0.515 | 0.651 | 0.855 |
| t_sense18 (ns) | 0.560 | 0.856 | 0.411 | 0.495 | 0.627 |
| v_trip (V) | 0.610 | 0.581 | 0.599 | 0.607 | 0.597 |
| v_clamp (V) | 1.575 | 1.413 | 1.709 | 1.769 | 1.349 |
| t_pulse0 (ns) | 8.17 | 9.91 | 6.69 | 10.07 | 6.09 |
| t_pulse1 (ns) | 10.60 | 13.13 | 9.46 | 13.39 | 7.71 |
| t_pulse2 (ns) | 14.50 | 18.41 | 12.87 | 18.58 | 10.54 |
| t_pulse3 (ns) | 19.80 | 24.83 | 18.00 | 25.58 | 14.24 |
| t_wake (us) | 1.711 | 2.415 | 2.370 | 1.251 | 1.836 |
| t_rp (ns) | 1.67 | 2.74 | 1.32 | 1.49 | 2.00 |

`make model-records` prints every code. The step lies within 0.11 V of ground at tt, ss, ff and fs and reaches 0.17 V at sf, and the three steps of a code lie within 0.03 V of each other at every corner, since no node of a disabled unit meets the bitline. The capacitance below the knee is 54 to 61 fF, and the capacitance above it grows by about 20 fF with each enabled unit (13 fF at ss).

### Access time

Each code on its paired setting, one word of unprogrammed cells, RP rising to SO at mid-supply, as the first read after wake-up and as a read right after a word of programmed cells. The CPU time is that of every ngspice, iverilog and vvp process of the model bench, with five corners running at once.

| Code (uA) | Setting | Figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|---|
| 10 | 3 | first read after wake-up, model (ns) | 3.972 | 4.154 | 3.578 | 3.366 | 4.248 |
| 10 | 3 | first read after wake-up, transistors (ns) | 4.002 | 4.200 | 3.732 | 3.442 | 4.547 |
| 10 | 3 | first read after wake-up, error (%) | 0.74 | 1.09 | 4.15 | 2.22 | 6.58 |
| 12 | 2 | first read after wake-up, error (%) | 0.45 | 0.45 | 3.31 | 2.18 | 7.57 |
| 14 | 1 | first read after wake-up, error (%) | 0.07 | 1.13 | 4.52 | 1.26 | 8.40 |
| 16 | 0 | first read after wake-up, error (%) | 0.68 | 0.97 | 4.54 | 0.39 | 9.32 |
| 18 | 0 | first read after wake-up, model (ns) | 2.395 | 2.330 | 2.264 | 1.905 | 2.706 |
| 18 | 0 | first read after wake-up, transistors (ns) | 2.362 | 2.331 | 2.301 | 1.861 | 2.975 |
| 18 | 0 | first read after wake-up, error (%) | 1.39 | 0.07 | 1.64 | 2.36 | 9.02 |
| | | row model_access, worst (%, at most 15) | 1.39 | 1.13 | 4.54 | 2.36 | 9.32 |
| 10 | 3 | read after a 0, model (ns) | 4.020 | 4.170 | 3.652 | 3.441 | 4.278 |
| 10 | 3 | read after a 0, transistors (ns) | 4.030 | 4.187 | 3.707 | 3.416 | 4.550 |
| 10 | 3 | read after a 0, error (%) | 0.25 | 0.40 | 1.49 | 0.71 | 5.99 |
| 12 | 2 | read after a 0, error (%) | 0.25 | 0.21 | 2.57 | 1.81 | 6.99 |
| 14 | 1 | read after a 0, error (%) | 0.74 | 0.79 | 2.60 | 3.25 | 7.95 |
| 16 | 0 | read after a 0, error (%) | 0.51 | 0.50 | 1.17 | 1.03 | 8.64 |
| 18 | 0 | read after a 0, model (ns) | 2.421 | 2.341 | 2.293 | 1.948 | 2.718 |
| 18 | 0 | read after a 0, transistors (ns) | 2.368 | 2.324 | 2.334 | 1.835 | 2.977 |
| 18 | 0 | read after a 0, error (%) | 2.26 | 0.77 | 1.77 | 6.16 | 8.71 |
| | | row model_after_zero, worst (%, at most 15) | 2.26 | 0.79 | 2.60 | 6.16 | 8.71 |
| | | CPU time (s) | 94.2 | 97.5 | 103.1 | 110.4 | 109.1 |

### Threshold against the transistors

At tt, the threshold bench in the CI run of commit 6a79a06 (84.7 CPU s). The transistor threshold lies between the last point that reads 0 and the first that reads 1.

| Code (uA) | Setting | Model (kohm) | Last 0 (kohm) | First 1 (kohm) | Error (%, row model_threshold, at most 10) |
|---|---|---|---|---|---|
| 10 | 3 | 61.28 | 58.92 | 60.68 | 0.99 |
| 18 | 0 | 33.84 | 33.60 | 34.61 | 2.21 |

### Threshold resistance

Cell resistance at which a read turns from 0 to 1 in the model, as the first read after wake-up, found by 40 bisection steps on a log scale between 1 kohm and 10 Mohm, in kohm. The first table holds each code at its paired setting.

| Code (uA) | Setting | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| 10 | 3 | 61.0 | 57.9 | 60.0 | 60.4 | 60.7 |
| 12 | 2 | 51.0 | 48.3 | 50.3 | 50.4 | 51.3 |
| 14 | 1 | 44.2 | 41.6 | 43.7 | 43.4 | 45.7 |
| 16 | 0 | 39.2 | 36.6 | 39.9 | 38.2 | 41.8 |
| 18 | 0 | 33.7 | 31.7 | 34.0 | 33.0 | 35.1 |

| Code (uA) | Setting | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| 10 | 0 | 71.3 | 62.5 | 76.7 | 64.0 | 96.0 |
| 10 | 1 | 64.8 | 59.3 | 64.7 | 61.6 | 73.5 |
| 10 | 2 | 61.9 | 58.2 | 61.2 | 60.6 | 63.8 |
| 10 | 3 | 61.0 | 57.9 | 60.0 | 60.4 | 60.7 |
| 12 | 0 | 55.3 | 50.1 | 57.7 | 51.9 | 65.2 |
| 12 | 1 | 52.3 | 48.8 | 51.9 | 50.8 | 55.8 |
| 12 | 2 | 51.0 | 48.3 | 50.3 | 50.4 | 51.3 |
| 12 | 3 | 50.7 | 48.3 | 49.8 | 50.4 | 50.0 |
| 14 | 0 | 45.7 | 42.2 | 46.9 | 43.9 | 50.5 |
| 14 | 1 | 44.2 | 41.6 | 43.7 | 43.4 | 45.7 |
| 14 | 2 | 43.6 | 41.4 | 42.9 | 43.2 | 43.3 |
| 14 | 3 | 43.5 | 41.4 | 42.7 | 43.2 | 42.7 |
| 16 | 0 | 39.2 | 36.6 | 39.9 | 38.2 | 41.8 |
| 16 | 1 | 38.4 | 36.3 | 37.9 | 37.9 | 39.0 |
| 16 | 2 | 38.1 | 36.2 | 37.5 | 37.8 | 37.6 |
| 16 | 3 | 38.0 | 36.2 | 37.4 | 37.8 | 37.3 |
| 18 | 0 | 33.7 | 31.7 | 34.0 | 33.0 | 35.1 |
| 18 | 1 | 33.3 | 31.6 | 32.8 | 32.9 | 33.4 |
| 18 | 2 | 33.1 | 31.6 | 32.5 | 32.8 | 32.7 |
| 18 | 3 | 33.1 | 31.6 | 32.5 | 32.8 | 32.5 |

With a long pulse the threshold tends to `v_trip / I`, and a short one raises it. Every threshold at code 10 lies between the 20 kohm cell that must read 0 and the 300 kohm cell that must read 1 on the lot bench.

### Random pattern

One pattern from seed 1 holds 121 unprogrammed cells, drawn log-uniformly from 100 Mohm to 10 Gohm (least 104 Mohm), and 135 programmed cells, drawn uniformly from 130 to 170 ohm. All 16 words are read in turn at each code on its paired setting, so each read follows the column's last one. No bit was read wrong at any code or corner.

| Code (uA) | Setting | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| 10 | 3 | 0 | 0 | 0 | 0 | 0 |
| 12 | 2 | 0 | 0 | 0 | 0 | 0 |
| 14 | 1 | 0 | 0 | 0 | 0 | 0 |
| 16 | 0 | 0 | 0 | 0 | 0 | 0 |
| 18 | 0 | 0 | 0 | 0 | 0 | 0 |

## Limits of the model

- The knee is soft. Below it the bitline's capacitance grows as it rises (from about 48 to 58 fF between 0.3 and 0.65 V at tt and code 10, in a run on commit 8762ae9), and the steer nodes join it over 0.2 to 0.3 V around the knee, where the model has a corner. At ff and fs the trip lies inside that bend (knee 0.72 and 0.64 V at code 10, trip 0.60 V), so the bitline crosses the trip later and more slowly than the two lines say. In a run on commit 8762ae9, at fs and code 10, the transistor bitline crossed 0.597 V 2.86 ns after RP rose against 2.66 ns in the model, and its slope there was about 0.12 V/ns against the 0.19 V/ns of the sense deck's ramp, so SO followed 1.22 ns later against 0.82 ns. The model is therefore early at those corners. In the CI run of commit 6a79a06 it is early at fs by 6.58 to 9.32% on the first read after wake-up and by 5.99 to 8.71% on a read after a 0.
- In the first half nanosecond the model's bitline is up to 0.025 V above the transistors', because it starts on the fitted line while the steer nodes still share their charge. At 1 and 2 ns after RP rises the two agree within 14 mV at every corner and code, on the first read and on a read after a 0, and at 3 ns, past the knee's bend at most corners, the model is up to 48 mV high (CI run of commit 6a79a06).
- The sense delay is taken on a ramp at the code's own slope for an unprogrammed cell. A cell near the threshold brings the bitline to the trip much more slowly and its sense output lags more, but the threshold barely moves with it, since the bitline there is close to its final value I R.
- The model has no select device. Its 1 to 2 kohm adds to the cell in the macro, which lowers the transistor threshold by about that much against the model's.
- The pulse widths are those of RP in the control block with 0.1 ns steps. The macro runs of the model bench, with 0.2 ns steps, gave RP about 0.3 ns shorter on commit 8762ae9 (19.41 ns against 19.71 ns at setting 3 and tt). The capture edge follows RPI, about 0.3 ns before RP falls, and this is not modelled.
- `t_wake` times the bias alone. The wake bench, which reads a column every 0.5 us and also sees the delay line's resets on VBND, gives 2.91 us at ss and 1.91 us at fs against 2.42 and 1.84 us here.
