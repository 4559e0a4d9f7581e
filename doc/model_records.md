# Model records

The real-valued model of the read path, model/nouread_model.sv, reads one parameter file for each corner. A read raises RP a fixed delay `t_rp` after the clock edge that registered RE and holds it for the width `t_pulse` of the PSEL setting. While RP is high, each bitline of the addressed word follows

    dv/dt = (I - v / R) / C(v),   v = v_step when RP rises

where R is the cell resistance, I is the code current `i_code` times IBIAS / 2 uA, and C is `c_low` below the knee `v_knee` and `c_high` above it. The model solves this in closed form on each side of the knee and holds v at the clamp `v_clamp`. A bit reads 1 when v is above the trip voltage `v_trip` a sense delay `t_sense` before RP falls, and its sense output flips `t_sense` after v crosses `v_trip`. The step, the capacitances, the knee and the sense delay are taken for each code, because each enabled unit adds its steer node to the bitline.

Q is unknown for `t_wake` after EN rises and after a code change with EN high. It also goes unknown after a read that EN interrupts and after a read during which PSEL or the clock moved. A read is unknown as well when VDD - VSS lies outside 1.62 to 1.98 V or IBIAS is not positive. The variable `access_time` holds the last read's time from RP rising to the slowest 1 bit's sense output, and it is -1 when the word holds no 1.

## Parameters

Every parameter comes from a block simulation at the corner, through the netlists that signoff supplies (the extracted nr_colcore, and nr_bias, nr_pulse and nr_wldrv as schematics). None is taken from a run of the macro that the model is compared with.

| Parameter | Deck | What is measured |
|---|---|---|
| `i_code10` to `i_code18` | benches/model_core.sp | Average current of each code into a bitline held at 0.3 V, from 1 ns after RP rises to RP falling, scaled to a 2 uA bias by the current that the bench sinks from IBIAS |
| `v_step10` to `v_step18` | benches/model_core.sp | The line fitted to the open bitline from 1 to 2 ns after RP rises, taken back to RP's mid-supply crossing |
| `c_low10` to `c_low18` | benches/model_core.sp | That code's current over the slope of the same line |
| `c_high10` to `c_high18` | benches/model_core.sp | That code's current over the slope of the line fitted to the open bitline between 0.55 and 0.25 V below the clamp |
| `v_knee10` to `v_knee18` | benches/model_core.sp | Where the two lines meet |
| `v_clamp` | benches/model_core.sp | Highest open bitline in a 20 ns pulse, over the five codes |
| `v_trip` | benches/model_trip.sp | DC bitline level at which SO crosses mid-supply, every switch of the core open |
| `t_sense10` to `t_sense18` | benches/model_sense.sp | Bitline crossing `v_trip` to SO at mid-supply, on five extracted cores with every switch open, each bitline driven by a ramp at its code's current over `c_low` |
| `t_pulse0` to `t_pulse3` | benches/model_pulse.sp | RP width at each setting, nr_ctrl with the stand-in for sixteen columns |
| `t_rp` | benches/model_pulse.sp | CLK at the control's pin to RP rising, both at mid-supply, the longest of the four reads |
| `t_wake` | benches/model_wake.sp | EN rising to the last time that the code 18 uA current of the sixteen stand-in columns or the current of a starving-device replica on VBND lies more than 1% off its final value |

The core deck drives nr_bias, two extracted cores and the stand-in for the other fourteen columns, and builds RP, RPB, DIS and the wordline from RP0 through the gates and the wordline-ready replica of nr_ctrl. Its wiring outside the cores is that of nr_ctrl: 6 fF on each line from the control to column 0, 50 fF on CAPCLK and 42 fF on the replica. The open core reads an unprogrammed cell, and its bitline is written for each code and fitted by benches/model.py. The fit fails when a window holds fewer than three samples, when the slope above the knee is not at most two thirds of the slope below it, or when the knee does not lie between the step and the clamp. Its time step is at most 0.1 ns, which moves the step by about 2 mV and the capacitances by 0.4% against 0.05 ns at tt. The pulse deck steps by at most 0.1 ns, which moves the widths by under 0.5% against 50 ps at tt.

## Benches

Three command benches run the block simulations in their own folder and write `model.params` there.

- The model bench (`python3 benches/model.py access`, row model_access) reads one word of unprogrammed cells with the model in Icarus (model/tb_access.sv) at each code on its paired setting, and runs the same reads on the macro (benches/model_access.sp: control, extracted column 0 and the stand-in columns). Each macro run registers RE low on a first clock edge, reads row 0 on the edge at 10 ns and stops 3 ns after the model's pulse should have ended. It prints both access times and their error for each code, the worst error, and both bitlines at 0.5, 1, 2 and 3 ns after RP rises.
- The threshold bench (`python3 benches/model.py threshold`, row model_threshold, tt only) finds the model's threshold resistance of codes 10 and 18 on their settings with model/tb_threshold.sv. It then reads one cell of the macro at a time on a grid of resistances 3% apart (10 kohm times a power of 1.03), 15 points around the model's value, and bisects for the first point that reads 1. The bench checks that every read below that point gave 0, that every read from it gave 1 and that the point below it was read, and fails otherwise or when the threshold lies outside the grid.
- The seq bench (`python3 benches/logic.py seq`) runs the sequencer on the model with the parameters of its own run at tt (see the README).

`make model-records` runs the model bench at every corner that has no parameter file yet, then runs model/tb_threshold.sv and model/tb_pattern.sv in Icarus on each corner's file (`python3 tools/model_records.py tt ss ff sf fs`) with IBIAS at 2 uA. The model bench itself drives IBIAS with the bias current of its core run (1.99 uA at tt).

## Results

The tables below come from `make model-records` on commit 5b61aa1 of this branch, and the threshold comparison from `signoff sim signoff/nouread.toml threshold --corner tt` on the same commit.

| Parameter | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| i_code10 (uA) | 10.30 | 10.29 | 10.30 | 10.33 | 10.29 |
| i_code14 (uA) | 14.22 | 14.22 | 14.23 | 14.26 | 14.21 |
| i_code18 (uA) | 18.33 | 18.31 | 18.36 | 18.38 | 18.33 |
| v_step10 (V) | 0.184 | 0.220 | 0.190 | 0.330 | 0.088 |
| v_step18 (V) | 0.037 | 0.131 | 0.060 | 0.205 | -0.043 |
| c_low10 (fF) | 53.5 | 53.5 | 56.2 | 57.6 | 53.3 |
| c_low18 (fF) | 55.8 | 55.5 | 61.4 | 60.4 | 57.0 |
| v_knee10 (V) | 0.855 | 0.892 | 0.710 | 1.034 | 0.619 |
| v_knee18 (V) | 0.912 | 0.935 | 0.775 | 1.082 | 0.683 |
| c_high10 (fF) | 148 | 132 | 149 | 152 | 147 |
| c_high18 (fF) | 201 | 160 | 202 | 206 | 196 |
| t_sense10 (ns) | 0.759 | 1.245 | 0.514 | 0.661 | 0.822 |
| t_sense18 (ns) | 0.561 | 0.856 | 0.414 | 0.499 | 0.621 |
| v_trip (V) | 0.610 | 0.581 | 0.599 | 0.607 | 0.597 |
| v_clamp (V) | 1.574 | 1.413 | 1.709 | 1.768 | 1.349 |
| t_pulse0 (ns) | 8.10 | 9.87 | 6.62 | 10.09 | 6.09 |
| t_pulse1 (ns) | 10.51 | 13.13 | 9.44 | 13.39 | 7.67 |
| t_pulse2 (ns) | 14.51 | 18.32 | 12.77 | 18.49 | 10.53 |
| t_pulse3 (ns) | 19.71 | 24.73 | 17.96 | 25.40 | 14.23 |
| t_wake (us) | 1.714 | 2.413 | 2.368 | 1.263 | 1.845 |
| t_rp (ns) | 1.66 | 2.73 | 1.32 | 1.48 | 1.99 |

The codes between lie between these in every column, and `make model-records` prints them all. The step falls from code 10 to code 18. As RP rises the open bitline dips below ground, by more with more units enabled (-0.02 V at code 10 and -0.08 V at code 18 at tt), and it reaches its line later. The capacitance above the knee grows by about 13 fF with each enabled unit.

### Access time

Each code on its paired setting, one word of unprogrammed cells, RP rising to SO at mid-supply. The CPU time is that of every ngspice, iverilog and vvp process of the model bench, on a machine shared with other runs.

| Code (uA) | Setting | Figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|---|
| 10 | 3 | model (ns) | 2.982 | 3.174 | 2.703 | 2.199 | 3.478 |
| 10 | 3 | transistors (ns) | 3.010 | 3.205 | 2.890 | 2.206 | 4.080 |
| 10 | 3 | error (%) | 0.93 | 0.98 | 6.49 | 0.31 | 14.75 |
| 12 | 2 | error (%) | 0.95 | 0.61 | 5.90 | 1.74 | 13.06 |
| 14 | 1 | error (%) | 0.56 | 1.14 | 4.24 | 0.37 | 11.58 |
| 16 | 0 | error (%) | 1.07 | 0.07 | 3.01 | 4.25 | 10.71 |
| 18 | 0 | model (ns) | 2.311 | 2.258 | 2.181 | 1.811 | 2.622 |
| 18 | 0 | transistors (ns) | 2.332 | 2.247 | 2.230 | 1.773 | 2.906 |
| 18 | 0 | error (%) | 0.88 | 0.49 | 2.21 | 2.18 | 9.77 |
| | | row model_access, worst (%, at most 15) | 1.07 | 1.14 | 6.49 | 4.25 | 14.75 |
| | | CPU time (s) | 87.7 | 89.4 | 102.3 | 93.4 | 73.4 |

### Threshold against the transistors

At tt, the threshold bench on commit 5b61aa1 (109.9 CPU s). The transistor threshold lies between the last point that reads 0 and the first that reads 1.

| Code (uA) | Setting | Model (kohm) | Last 0 (kohm) | First 1 (kohm) | Error (%, row model_threshold, at most 10) |
|---|---|---|---|---|---|
| 10 | 3 | 59.59 | 57.20 | 58.92 | 1.14 |
| 18 | 0 | 34.01 | 33.60 | 34.61 | 1.72 |

### Threshold resistance

Cell resistance at which a read turns from 0 to 1 in the model, found by 40 bisection steps on a log scale between 1 kohm and 10 Mohm, in kohm. The first table holds each code at its paired setting.

| Code (uA) | Setting | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| 10 | 3 | 59.3 | 56.4 | 58.3 | 58.8 | 58.6 |
| 12 | 2 | 50.0 | 47.4 | 49.3 | 49.4 | 50.0 |
| 14 | 1 | 43.5 | 41.0 | 43.2 | 42.7 | 44.6 |
| 16 | 0 | 38.8 | 36.2 | 39.7 | 37.8 | 40.9 |
| 18 | 0 | 33.9 | 31.9 | 34.2 | 33.2 | 34.9 |

| Code (uA) | Setting | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| 10 | 0 | 64.9 | 58.8 | 68.3 | 60.7 | 76.9 |
| 10 | 1 | 61.5 | 57.2 | 61.3 | 59.5 | 66.3 |
| 10 | 2 | 59.8 | 56.6 | 59.1 | 58.9 | 60.5 |
| 10 | 3 | 59.3 | 56.4 | 58.3 | 58.8 | 58.6 |
| 12 | 0 | 52.9 | 48.6 | 54.8 | 50.4 | 59.2 |
| 12 | 1 | 50.9 | 47.7 | 50.5 | 49.7 | 53.2 |
| 12 | 2 | 50.0 | 47.4 | 49.3 | 49.4 | 50.0 |
| 12 | 3 | 49.8 | 47.4 | 48.9 | 49.4 | 49.0 |
| 14 | 0 | 44.7 | 41.5 | 46.1 | 43.2 | 48.3 |
| 14 | 1 | 43.5 | 41.0 | 43.2 | 42.7 | 44.6 |
| 14 | 2 | 43.0 | 40.9 | 42.4 | 42.6 | 42.6 |
| 14 | 3 | 42.9 | 40.9 | 42.1 | 42.6 | 42.1 |
| 16 | 0 | 38.8 | 36.2 | 39.7 | 37.8 | 40.9 |
| 16 | 1 | 38.0 | 36.0 | 37.7 | 37.5 | 38.5 |
| 16 | 2 | 37.7 | 35.9 | 37.1 | 37.4 | 37.2 |
| 16 | 3 | 37.7 | 35.9 | 37.0 | 37.4 | 37.0 |
| 18 | 0 | 33.9 | 31.9 | 34.2 | 33.2 | 34.9 |
| 18 | 1 | 33.4 | 31.7 | 33.0 | 33.1 | 33.4 |
| 18 | 2 | 33.3 | 31.7 | 32.7 | 33.0 | 32.7 |
| 18 | 3 | 33.3 | 31.7 | 32.6 | 33.0 | 32.6 |

With a long pulse the threshold tends to `v_trip / I`, and a short one raises it. Every threshold at code 10 lies between the 20 kohm cell that must read 0 and the 300 kohm cell that must read 1 on the lot bench.

### Random pattern

One pattern from seed 1 holds 121 unprogrammed cells, drawn log-uniformly from 100 Mohm to 10 Gohm (least 104 Mohm), and 135 programmed cells, drawn uniformly from 130 to 170 ohm. All 16 words are read at each code on its paired setting. No bit was read wrong at any code or corner.

| Code (uA) | Setting | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| 10 | 3 | 0 | 0 | 0 | 0 | 0 |
| 12 | 2 | 0 | 0 | 0 | 0 | 0 |
| 14 | 1 | 0 | 0 | 0 | 0 | 0 |
| 16 | 0 | 0 | 0 | 0 | 0 | 0 |
| 18 | 0 | 0 | 0 | 0 | 0 | 0 |

## Limits of the model

- The knee is soft. Below it the bitline's capacitance grows as it rises (from about 48 to 58 fF between 0.3 and 0.65 V at tt and code 10), and the steer nodes join it over 0.2 to 0.3 V around the knee, where the model has a corner. At ff and fs the trip lies inside that bend (knee 0.71 and 0.62 V, trip 0.60 V), so the bitline crosses the trip later and more slowly than the two lines say. At fs, code 10, the transistor bitline crosses 0.597 V 2.86 ns after RP rises against 2.66 ns in the model, and its slope there is about 0.12 V/ns against the 0.19 V/ns of the sense deck's ramp, so SO follows 1.22 ns later against 0.82 ns. The model is therefore early at those corners, by 14.75% at fs and code 10, close to the 15% of model_access.
- In the first half nanosecond the model's bitline is up to 0.075 V above the transistors', because it starts on the fitted line while the steer nodes still share their charge. At 1 and 2 ns after RP rises the two agree within 15 mV at every corner and code, and at 3 ns, past the knee's bend at most corners, the model is up to 50 mV high.
- The sense delay is taken on a ramp at the code's own slope for an unprogrammed cell. A cell near the threshold brings the bitline to the trip much more slowly and its sense output lags more, but the threshold barely moves with it, since the bitline there is close to its final value I R.
- The model has no select device. Its 1 to 2 kohm adds to the cell in the macro, which lowers the transistor threshold by about that much against the model's.
- The pulse widths are those of RP in the control block with 0.1 ns steps. The macro runs of the model bench, with 0.2 ns steps, give RP about 0.3 ns shorter (19.41 ns against 19.71 ns at setting 3 and tt). The capture edge follows RPI, about 0.3 ns before RP falls, and this is not modelled.
- `t_wake` times the bias alone. The wake bench, which reads a column every 0.5 us and also sees the delay line's resets on VBND, gives 2.91 us at ss and 1.91 us at fs against 2.41 and 1.85 us here.
