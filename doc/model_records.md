# Model records

The real-valued model of the read path, model/nouread_model.sv, reads one parameter file for each corner. A read raises RP a fixed delay `t_rp` after the clock edge that registered RE and holds it for the width `t_pulse` of the PSEL setting. Each bitline of the addressed word charges from 0 V through its cell resistance R:

    v(t) = I R (1 - exp(-t / (R C)))

The value is held at the clamp `v_clamp`. I is the code current `i_code` times IBIAS / 2 uA, and C is `c_bl`. The sense output flips `t_sense` after v crosses `v_trip`, and a bit reads 1 when it has flipped by the time RP falls. Q is unknown for `t_wake` after EN rises and after a code change with EN high. It also goes unknown after a read that EN interrupts and after a read during which PSEL or the clock moved. A read is unknown as well when VDD - VSS lies outside 1.62 to 1.98 V or IBIAS is not positive. The variable `access_time` holds the last read's time from RP rising to the slowest 1 bit's sense output. It is -1 when the word holds no 1.

## Parameters

The model bench (`benches/model.py`, bench `model` in signoff/nouread.toml) measures the parameters at each corner. It then writes `model.params` into its run folder and reads one word in Icarus (model/tb_access.sv). All decks are run on the extracted nr_colcore.

| Parameter | Deck | What is measured |
|---|---|---|
| `i_code10` to `i_code18` | benches/model_core.sp | Average current of each code into a bitline held at 0.3 V, from 1 ns after RP rises to RP falling, scaled to a 2 uA bias by the current that the bench sinks from IBIAS |
| `c_bl` | benches/model_core.sp | Chord of the open bitline at code 10: current times the time from RP rising to the trip crossing, over `v_trip` |
| `v_clamp` | benches/model_core.sp | Highest open bitline in a 20 ns pulse, over the five codes |
| `t_sense` | benches/model_core.sp | Open bitline crossing `v_trip` to SO at mid-supply, code 10 |
| `v_trip` | benches/model_trip.sp | DC bitline level at which SO crosses mid-supply |
| `t_pulse0` to `t_pulse3` | benches/model_pulse.sp, benches/model_access.sp | RP0 width of one pulse at each setting on nr_pulse, less the difference between the RP0 and RP widths of the access run |
| `t_wake` | benches/model_wake.sp | EN rising to the last time that the code 18 uA current of the sixteen stand-in columns or the current of a starving-device replica on VBND lies more than 1% off its final value |
| `t_rp` | benches/model_access.sp | CLK at the macro pin to RP rising, both at mid-supply |

The core deck drives nr_bias, two extracted cores and the stand-in for the other fourteen columns. It builds RP, RPB, DIS and the wordline from RP0 through the gates and the wordline-ready replica of nr_ctrl. Without the stand-in columns the block access time at tt came out 16% above the macro's, because RP and RPB had faster edges. With them but with a static wordline it came out 8% above, because the wordline edge that couples into the bitline during the RPB edge was missing. The access deck is the first run of the access bench (code 10 uA, setting 3, unprogrammed cell) on the lot macro.

## Results

The tables below come from `make model-records`. It runs `signoff sim signoff/nouread.toml model --corner C --out build/model/C` for each corner that has no parameter file yet, then runs model/tb_threshold.sv and model/tb_pattern.sv in Icarus on each corner's file (`python3 tools/model_records.py tt ss ff sf fs`). The benches of the records drive IBIAS with 2 uA. The model bench's own run drives it with the bias current of its block run (1.99 uA at tt). The same bench was run once more with `signoff sim signoff/nouread.toml model --corner tt` and `--corner ss,ff,sf,fs -j 2`, with the same figures apart from the CPU time (29 to 40 s). The tables were made again after the clear of the one-shot was held longer (doc/failures.md, "One-shot cleared by a runt"), which moved the pulse widths by about 0.1 ns.

| Parameter | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| i_code10 (uA) | 10.30 | 10.29 | 10.31 | 10.33 | 10.30 |
| i_code12 (uA) | 12.26 | 12.26 | 12.27 | 12.30 | 12.26 |
| i_code14 (uA) | 14.22 | 14.22 | 14.23 | 14.26 | 14.22 |
| i_code16 (uA) | 16.18 | 16.18 | 16.20 | 16.23 | 16.18 |
| i_code18 (uA) | 18.33 | 18.31 | 18.36 | 18.39 | 18.34 |
| c_bl (fF) | 36.94 | 32.17 | 39.31 | 25.31 | 48.52 |
| v_trip (V) | 0.610 | 0.581 | 0.599 | 0.607 | 0.596 |
| v_clamp (V) | 1.574 | 1.413 | 1.709 | 1.768 | 1.349 |
| t_sense (ns) | 0.814 | 1.305 | 0.638 | 0.677 | 1.230 |
| t_pulse0 (ns) | 8.42 | 10.29 | 7.05 | 10.27 | 6.36 |
| t_pulse1 (ns) | 10.83 | 13.49 | 9.78 | 13.62 | 8.02 |
| t_pulse2 (ns) | 14.82 | 18.75 | 13.23 | 18.77 | 10.83 |
| t_pulse3 (ns) | 20.12 | 25.20 | 18.39 | 25.77 | 14.53 |
| t_wake (us) | 1.714 | 2.413 | 2.368 | 1.263 | 1.845 |
| t_rp (ns) | 1.531 | 2.477 | 1.212 | 1.387 | 1.815 |

### Access time

Code 10 uA, setting 3, one word of unprogrammed cells. The CPU time is that of every ngspice, iverilog and vvp process of the bench, against a budget of 90 s a corner.

| Figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| Model (ns) | 3.011 | 3.171 | 2.880 | 2.156 | 4.061 |
| Transistors (ns) | 2.963 | 3.138 | 2.839 | 2.155 | 4.033 |
| Error (%, row model_access, at most 15) | 1.61 | 1.03 | 1.45 | 0.06 | 0.69 |
| CPU time (s) | 31.2 | 33.9 | 31.8 | 31.6 | 31.9 |

### Threshold resistance

Cell resistance at which a read turns from 0 to 1, found by 40 bisection steps on a log scale between 1 kohm and 10 Mohm, in kohm. The first table holds each code at its paired setting.

| Code (uA) | Setting | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| 10 | 3 | 59.2 | 56.4 | 58.1 | 58.8 | 58.5 |
| 12 | 2 | 49.8 | 47.4 | 48.9 | 49.4 | 49.6 |
| 14 | 1 | 43.0 | 40.8 | 42.3 | 42.6 | 43.7 |
| 16 | 0 | 37.9 | 35.9 | 37.5 | 37.4 | 39.6 |
| 18 | 0 | 33.3 | 31.7 | 32.9 | 33.0 | 34.1 |

| Code (uA) | Setting | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| 10 | 0 | 61.4 | 56.8 | 62.8 | 58.9 | 78.1 |
| 10 | 1 | 59.9 | 56.5 | 59.3 | 58.8 | 65.8 |
| 10 | 2 | 59.3 | 56.4 | 58.4 | 58.8 | 60.2 |
| 10 | 3 | 59.2 | 56.4 | 58.1 | 58.8 | 58.5 |
| 12 | 0 | 50.6 | 47.5 | 50.9 | 49.4 | 58.0 |
| 12 | 1 | 50.0 | 47.4 | 49.3 | 49.4 | 52.3 |
| 12 | 2 | 49.8 | 47.4 | 48.9 | 49.4 | 49.6 |
| 12 | 3 | 49.7 | 47.4 | 48.8 | 49.4 | 48.8 |
| 14 | 0 | 43.3 | 40.9 | 43.1 | 42.6 | 46.9 |
| 14 | 1 | 43.0 | 40.8 | 42.3 | 42.6 | 43.7 |
| 14 | 2 | 42.9 | 40.8 | 42.1 | 42.6 | 42.4 |
| 14 | 3 | 42.9 | 40.8 | 42.1 | 42.6 | 42.0 |
| 16 | 0 | 37.9 | 35.9 | 37.5 | 37.4 | 39.6 |
| 16 | 1 | 37.7 | 35.9 | 37.1 | 37.4 | 37.8 |
| 16 | 2 | 37.7 | 35.9 | 37.0 | 37.4 | 37.1 |
| 16 | 3 | 37.7 | 35.9 | 37.0 | 37.4 | 36.9 |
| 18 | 0 | 33.3 | 31.7 | 32.9 | 33.0 | 34.1 |
| 18 | 1 | 33.3 | 31.7 | 32.6 | 33.0 | 33.0 |
| 18 | 2 | 33.3 | 31.7 | 32.6 | 33.0 | 32.6 |
| 18 | 3 | 33.3 | 31.7 | 32.6 | 33.0 | 32.5 |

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

- The open bitline does not rise from 0 V in a straight line. It reaches 0.12 (fs) to 0.40 V (sf) in the first half nanosecond, while the steer nodes share their charge with it, and then rises at the code current over 36 to 54 fF (the slope from 0.3 to 0.5 V, printed as `c_slope10_ff` in model_core.log). The chord `c_bl` puts the model's trip crossing at the transistors' at code 10, but the model's bitline is up to 0.2 V low at 0.5 ns and up to 0.35 V high at 3 ns. The bench prints both bitlines at six times after RP rises.
- The chord grows with the code, because each enabled unit adds its steer node and the code current grows with it (tt: 36.9 fF at code 10, 51.1 fF at code 18). With the code 10 parameters the model's access time at code 18 differs from the block run by -14.2% (sf) to +6.6% (ss). Only code 10 is held by a row.
- `t_wake` times the bias alone. The wake bench, which reads a column every 0.5 us and also sees the delay line's resets on VBND, gives 2.91 us at ss and 1.91 us at fs against 2.41 and 1.85 us here. Its previous read at ss, 2.41 us after EN, was not yet within 1% in current or width.
- The pulse widths are taken on nr_pulse alone and shortened by what RP loses against RP0 in the access run (0.45 to 0.93 ns). At setting 3 the result is 1.8 to 3.3% longer than RP in the access run, because nr_pulse alone gives a slightly longer RP0 than the macro. The capture edge follows RPI, a few hundred ps before RP falls, and this is not modelled.
