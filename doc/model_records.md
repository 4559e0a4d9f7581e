# Model records

The real-valued model of the read path, model/nouread_model.sv, reads one parameter file for each corner. A read raises RP a fixed delay `t_rp` after the clock edge that registered RE and holds it for the width `t_pulse` of the PSEL setting. While RP is high, each bitline of the addressed word follows

    dv/dt = (I - v / R) / C(v),   v = v_step when RP rises

where R is the cell resistance, I is the code current `i_code` times IBIAS / 2 uA, and C is `c_low` below the knee `v_knee` and `c_high` above it. The model solves this in closed form on each side of the knee and holds v at the clamp `v_clamp`. A bit reads 1 when v is above the trip voltage `v_trip` a sense delay `t_sense` before RP falls, and its sense output flips `t_sense` after v crosses `v_trip`. The step, the capacitances, the knee and the sense delay are taken for each code, because each enabled unit adds its steer node to the bitline.

The step and the capacitance below the knee are also taken for what the column read last: nothing since EN rose (`v_step`, `c_low`), a 1 (`v_step_one`, `c_low_one`) or a 0 (`v_step_zero`, `c_low_zero`). The model keeps each column's last bit for this, and EN rising clears it. The node between the code switch and the bitline switch of each disabled unit floats between reads and keeps the bitline level of the column's last read, so after a 0 the bitline starts near ground and a 1 is read more slowly. The step after a 1 is also lower than that of the first read after wake-up (0.132 against 0.184 V at tt and code 10). Which nodes cause this difference was not traced.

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

The tables below come from runs of the model bench at each corner on commit 8762ae9, and from `make model-records` on those parameter files and the threshold bench (`signoff sim signoff/nouread.toml threshold --corner tt`), both on commit 0385929, which changed only the model's threshold bisection.

| Parameter | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| i_code10 (uA) | 10.30 | 10.29 | 10.30 | 10.33 | 10.29 |
| i_code14 (uA) | 14.23 | 14.22 | 14.23 | 14.26 | 14.21 |
| i_code18 (uA) | 18.40 | 18.37 | 18.43 | 18.46 | 18.39 |
| v_step10 (V) | 0.184 | 0.221 | 0.192 | 0.329 | 0.090 |
| v_step18 (V) | 0.036 | 0.133 | 0.060 | 0.205 | -0.043 |
| v_step_one10 (V) | 0.132 | 0.141 | 0.180 | 0.232 | 0.080 |
| v_step_one18 (V) | 0.031 | 0.129 | 0.044 | 0.199 | -0.045 |
| v_step_zero10 (V) | -0.013 | 0.042 | -0.033 | 0.042 | -0.047 |
| v_step_zero18 (V) | 0.026 | 0.130 | 0.031 | 0.188 | -0.045 |
| c_low10 (fF) | 53.4 | 53.6 | 56.4 | 57.5 | 53.5 |
| c_low18 (fF) | 55.9 | 56.0 | 61.5 | 60.6 | 57.1 |
| c_low_one10 (fF) | 52.9 | 53.3 | 56.2 | 54.0 | 53.0 |
| c_low_zero10 (fF) | 56.9 | 57.4 | 56.2 | 55.7 | 57.7 |
| c_low_zero18 (fF) | 55.8 | 55.9 | 59.2 | 60.1 | 57.4 |
| v_knee10 (V) | 0.854 | 0.892 | 0.711 | 1.034 | 0.619 |
| v_knee18 (V) | 0.912 | 0.929 | 0.774 | 1.083 | 0.682 |
| c_high10 (fF) | 148 | 132 | 149 | 152 | 146 |
| c_high18 (fF) | 201 | 155 | 202 | 206 | 196 |
| t_sense10 (ns) | 0.758 | 1.246 | 0.515 | 0.660 | 0.823 |
| t_sense18 (ns) | 0.560 | 0.859 | 0.413 | 0.499 | 0.620 |
| v_trip (V) | 0.610 | 0.581 | 0.599 | 0.607 | 0.597 |
| v_clamp (V) | 1.574 | 1.413 | 1.709 | 1.769 | 1.349 |
| t_pulse0 (ns) | 8.15 | 9.87 | 6.62 | 10.09 | 6.09 |
| t_pulse1 (ns) | 10.52 | 13.13 | 9.44 | 13.39 | 7.67 |
| t_pulse2 (ns) | 14.51 | 18.32 | 12.77 | 18.49 | 10.53 |
| t_pulse3 (ns) | 19.71 | 24.73 | 17.91 | 25.40 | 14.23 |
| t_wake (us) | 1.714 | 2.413 | 2.368 | 1.263 | 1.845 |
| t_rp (ns) | 1.66 | 2.73 | 1.31 | 1.47 | 1.99 |

The codes between lie between these in every column, and `make model-records` prints them all. The step falls from code 10 to code 18. As RP rises the open bitline dips below ground, by more with more units enabled (-0.02 V at code 10 and -0.08 V at code 18 at tt), and it reaches its line later. The capacitance above the knee grows by about 13 fF with each enabled unit. The step after a 0 lies 0.14 to 0.29 V below the first read's at code 10 and within 0.03 V of it at code 18, which leaves no unit disabled.

### Access time

Each code on its paired setting, one word of unprogrammed cells, RP rising to SO at mid-supply, as the first read after wake-up and as a read right after a word of programmed cells. The CPU time is that of every ngspice, iverilog and vvp process of the model bench, with five corners running at once.

| Code (uA) | Setting | Figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|---|
| 10 | 3 | first read after wake-up, model (ns) | 2.977 | 3.173 | 2.702 | 2.197 | 3.477 |
| 10 | 3 | first read after wake-up, transistors (ns) | 3.005 | 3.184 | 2.890 | 2.148 | 4.080 |
| 10 | 3 | first read after wake-up, error (%) | 0.94 | 0.36 | 6.50 | 2.29 | 14.79 |
| 12 | 2 | first read after wake-up, error (%) | 1.08 | 0.63 | 4.71 | 1.30 | 13.42 |
| 14 | 1 | first read after wake-up, error (%) | 0.09 | 1.12 | 4.20 | 0.42 | 11.71 |
| 16 | 0 | first read after wake-up, error (%) | 0.98 | 0.05 | 2.98 | 0.01 | 10.88 |
| 18 | 0 | first read after wake-up, model (ns) | 2.310 | 2.260 | 2.178 | 1.812 | 2.619 |
| 18 | 0 | first read after wake-up, transistors (ns) | 2.327 | 2.247 | 2.238 | 1.787 | 2.906 |
| 18 | 0 | first read after wake-up, error (%) | 0.73 | 0.58 | 2.69 | 1.39 | 9.86 |
| | | row model_access, worst (%, at most 15) | 1.08 | 1.12 | 6.50 | 2.29 | 14.79 |
| 10 | 3 | read after a 0, model (ns) | 4.212 | 4.336 | 3.903 | 3.688 | 4.457 |
| 10 | 3 | read after a 0, transistors (ns) | 4.242 | 4.380 | 4.193 | 3.616 | 5.135 |
| 10 | 3 | read after a 0, error (%) | 0.72 | 0.99 | 6.93 | 2.00 | 13.22 |
| 12 | 2 | read after a 0, error (%) | 0.36 | 0.04 | 4.98 | 1.99 | 12.12 |
| 14 | 1 | read after a 0, error (%) | 0.63 | 0.07 | 3.88 | 0.85 | 11.05 |
| 16 | 0 | read after a 0, error (%) | 0.39 | 1.88 | 3.17 | 4.25 | 10.31 |
| 18 | 0 | read after a 0, model (ns) | 2.336 | 2.271 | 2.206 | 1.855 | 2.638 |
| 18 | 0 | read after a 0, transistors (ns) | 2.320 | 2.239 | 2.233 | 1.743 | 2.903 |
| 18 | 0 | read after a 0, error (%) | 0.69 | 1.43 | 1.19 | 6.45 | 9.12 |
| | | row model_after_zero, worst (%, at most 15) | 0.72 | 1.88 | 6.93 | 6.45 | 13.22 |
| | | CPU time (s) | 102.3 | 98.4 | 95.4 | 102.9 | 94.0 |

### Threshold against the transistors

At tt, the threshold bench on commit 0385929 (77.8 CPU s). The transistor threshold lies between the last point that reads 0 and the first that reads 1.

| Code (uA) | Setting | Model (kohm) | Last 0 (kohm) | First 1 (kohm) | Error (%, row model_threshold, at most 10) |
|---|---|---|---|---|---|
| 10 | 3 | 59.58 | 57.20 | 58.92 | 1.13 |
| 18 | 0 | 33.87 | 33.60 | 34.61 | 2.13 |

### Threshold resistance

Cell resistance at which a read turns from 0 to 1 in the model, as the first read after wake-up, found by 40 bisection steps on a log scale between 1 kohm and 10 Mohm, in kohm. The first table holds each code at its paired setting.

| Code (uA) | Setting | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| 10 | 3 | 59.3 | 56.5 | 58.3 | 58.8 | 58.7 |
| 12 | 2 | 50.0 | 47.4 | 49.4 | 49.4 | 49.9 |
| 14 | 1 | 43.5 | 41.0 | 43.2 | 42.7 | 44.6 |
| 16 | 0 | 38.7 | 36.2 | 39.6 | 37.8 | 40.8 |
| 18 | 0 | 33.7 | 31.8 | 34.1 | 33.1 | 34.8 |

| Code (uA) | Setting | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| 10 | 0 | 64.7 | 58.9 | 68.3 | 60.7 | 77.0 |
| 10 | 1 | 61.4 | 57.2 | 61.4 | 59.5 | 66.3 |
| 10 | 2 | 59.8 | 56.6 | 59.2 | 58.9 | 60.6 |
| 10 | 3 | 59.3 | 56.5 | 58.3 | 58.8 | 58.7 |
| 12 | 0 | 52.8 | 48.6 | 55.2 | 50.4 | 59.0 |
| 12 | 1 | 50.8 | 47.7 | 50.7 | 49.7 | 53.1 |
| 12 | 2 | 50.0 | 47.4 | 49.4 | 49.4 | 49.9 |
| 12 | 3 | 49.8 | 47.4 | 48.9 | 49.4 | 49.0 |
| 14 | 0 | 44.6 | 41.5 | 46.1 | 43.2 | 48.3 |
| 14 | 1 | 43.5 | 41.0 | 43.2 | 42.7 | 44.6 |
| 14 | 2 | 43.0 | 40.9 | 42.4 | 42.6 | 42.6 |
| 14 | 3 | 42.9 | 40.9 | 42.1 | 42.6 | 42.1 |
| 16 | 0 | 38.7 | 36.2 | 39.6 | 37.8 | 40.8 |
| 16 | 1 | 38.0 | 36.0 | 37.6 | 37.5 | 38.4 |
| 16 | 2 | 37.7 | 35.9 | 37.1 | 37.4 | 37.2 |
| 16 | 3 | 37.7 | 35.9 | 37.0 | 37.4 | 36.9 |
| 18 | 0 | 33.7 | 31.8 | 34.1 | 33.1 | 34.8 |
| 18 | 1 | 33.3 | 31.6 | 32.8 | 32.9 | 33.3 |
| 18 | 2 | 33.2 | 31.6 | 32.6 | 32.9 | 32.6 |
| 18 | 3 | 33.2 | 31.6 | 32.5 | 32.9 | 32.5 |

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

- The knee is soft. Below it the bitline's capacitance grows as it rises (from about 48 to 58 fF between 0.3 and 0.65 V at tt and code 10), and the steer nodes join it over 0.2 to 0.3 V around the knee, where the model has a corner. At ff and fs the trip lies inside that bend (knee 0.71 and 0.62 V, trip 0.60 V), so the bitline crosses the trip later and more slowly than the two lines say. At fs, code 10, the transistor bitline crosses 0.597 V 2.86 ns after RP rises against 2.66 ns in the model, and its slope there is about 0.12 V/ns against the 0.19 V/ns of the sense deck's ramp, so SO follows 1.22 ns later against 0.82 ns. The model is therefore early at those corners, at fs and code 10 by 14.79% on the first read after wake-up and by 13.22% on a read after a 0, close to the 15% of model_access and model_after_zero.
- In the first half nanosecond the model's bitline is up to 0.073 V above the transistors', because it starts on the fitted line while the steer nodes still share their charge. At 1 and 2 ns after RP rises the two agree within 15 mV at every corner and code, on the first read and on a read after a 0, and at 3 ns, past the knee's bend at most corners, the model is up to 64 mV high.
- The sense delay is taken on a ramp at the code's own slope for an unprogrammed cell. A cell near the threshold brings the bitline to the trip much more slowly and its sense output lags more, but the threshold barely moves with it, since the bitline there is close to its final value I R.
- The model has no select device. Its 1 to 2 kohm adds to the cell in the macro, which lowers the transistor threshold by about that much against the model's.
- The pulse widths are those of RP in the control block with 0.1 ns steps. The macro runs of the model bench, with 0.2 ns steps, give RP about 0.3 ns shorter (19.41 ns against 19.71 ns at setting 3 and tt). The capture edge follows RPI, about 0.3 ns before RP falls, and this is not modelled.
- `t_wake` times the bias alone. The wake bench, which reads a column every 0.5 us and also sees the delay line's resets on VBND, gives 2.91 us at ss and 1.91 us at fs against 2.41 and 1.85 us here.
