# Crossing corners

The sign-off corners pair ss with 1.62 V and high wiring, and ff with 1.98 V and low wiring. The specification allows the other pairings as well, so crossings/nouread_crossings.toml holds the four corners that the sign-off corners do not cover:

| Corner | Process | VDD | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_high | ss | 1.98 V | 0 C | typical |
| ff_hot_low | ff | 1.62 V | 100 C | typical |
| ff_rc_high | ff | 1.98 V | 100 C | high |
| ss_rc_low | ss | 1.62 V | 0 C | low |

We ran the shortest bench of each block once at each of these corners, on commit d3d1ede, outside CI. No row is judged by these runs, so the figures below are compared by hand with the limits of the rows that hold them in signoff/nouread.toml and signoff/colcore.toml. The spread and colcore benches simulate the extraction of the drawn core, so they were run again on commit 2798cff, after RP had been moved between the supply trunks of the core; their tables below come from that run. The delay, trip and tripmm benches hold only schematics, which that change did not touch.

## Runs

The leaf benches were run from the project root with

```
signoff sim crossings/nouread_crossings.toml BENCH --corner CORNER --samples 0
```

for spread, delay, trip and tripmm, each with `-j 1` and its own `--out` folder so that two runs could go side by side. The drawn core was run with a copy of signoff/colcore.toml that differs only in its corners, which are the four above, with

```
signoff sim colcore_crossings.toml colcore --corner CORNER
```

from the project root, so its paths still point at build/layout and benches. The copy is not kept in the repository. Note that `signoff validate` refuses the copy, because its corners hold no typical corner, but `signoff sim` runs it. The spread and colcore benches simulate the extraction of the drawn core, and the trip bench includes the schematic netlists of nr_colsel and nr_sense. On commit 2798cff the spread runs used `-j 4` and the colcore runs `-j 2`, each with its own `--out` folder outside the repository.

## Results

Every figure that ran is within its limit. The tripmm bench did not run at any corner (see below).

### spread

Commit 2798cff, with RP between the supply trunks and the enlarged RP and RPB drivers:

| Row | Limit | ss_cold_high | ff_hot_low | ff_rc_high | ss_rc_low |
|---|---|---|---|---|---|
| current_accuracy, code_spread (error_pct) | 12% | 5.55% | 3.97% | 5.94% | 4.38% |
| worst error in DC | | 0.12% | 0.98% | 0.12% | 0.10% |
| worst error in the pulse | | 5.55% | 3.97% | 5.94% | 4.38% |
| worst code | | 18 uA, high | 18 uA, high | 18 uA, high | 18 uA, high |

Code 18 reads 18.71 to 19.07 uA against 18 uA (scaled to the 2 uA bias that the bench sinks), and the other codes are within 2.7%. On commit d3d1ede, before RP moved, the same four runs read 7.91, 5.66, 8.02 and 4.59%, with code 10 low at 1.1 V the worst at three of the corners.

### delay

| Row | Limit | ss_cold_high | ff_hot_low | ff_rc_high | ss_rc_low |
|---|---|---|---|---|---|
| clear_after_line (release_ns) | 1.5 ns | 0.53 ns | 0.46 ns | 0.30 ns | 0.96 ns |
| delay_bench (failures) | 0 | 0 | 0 | 0 | 0 |
| pulse width at PSEL 3, no row | | 23.2 ns | 16.8 ns | 25.5 ns | 18.5 ns |

### trip

| Row | Limit | ss_cold_high | ff_hot_low | ff_rc_high | ss_rc_low |
|---|---|---|---|---|---|
| sense_trip (vt_v) | 0.40 to 0.80 V | 0.675 V | 0.531 V | 0.598 V | 0.581 V |
| select_resistance (ron_kohm) | 2 kohm | 1.32 kohm | 1.55 kohm | 1.32 kohm | 1.61 kohm |
| discharge_time (t_dis_ns) | 2 ns | 0.57 ns | 0.71 ns | 0.54 ns | 0.80 ns |
| wordline_rise (t_wl_ns) | 1 ns | 0.34 ns | 0.34 ns | 0.29 ns | 0.46 ns |

### tripmm

| Row | Limit | ss_cold_high | ff_hot_low | ff_rc_high | ss_rc_low |
|---|---|---|---|---|---|
| trip_spread (vt_v) | 0.40 to 0.80 V | 0.676 V | 0.530 V | 0.598 V | 0.581 V |

On the first pass the tripmm deck stopped at every corner with `Error: unknown subckt: xsense bl so vdd 0 nr_sense`, because nr_sense left the configuration's cell list when the drawn core replaced the leaf cells. The deck now includes build/xschem/nr_sense.spice, and the figures above come from a second pass, `signoff sim crossings/nouread_crossings.toml tripmm --corner ss_cold_high,ff_hot_low,ff_rc_high,ss_rc_low --samples 0`, on commit 75f72fa. Every trip lies inside the window.

### colcore

Commit 2798cff:

| Row | Limit | ss_cold_high | ff_hot_low | ff_rc_high | ss_rc_low |
|---|---|---|---|---|---|
| read_current (i_read_ua) | 12.32 to 15.68 uA | 14.22 uA | 14.01 uA | 14.37 uA | 13.78 uA |
| least and largest in the window, no row | | 10.5 to 14.9 uA | 11.4 to 14.2 uA | 10.8 to 14.6 uA | 11.5 to 14.3 uA |
| VCL's least value, no row | | 0.608 V | 0.401 V | 0.748 V | 0.264 V |

On commit d3d1ede the window held 6.5 to 23.2 uA, from the kick at its end where RPI and then RP fall; with RP between the supply trunks the largest value stays within 0.7 uA of the average.

## Waveforms at ff_hot_low

On commit d3d1ede we reran each bench at ff_hot_low from a scratch copy of its run deck with the waveforms written out, to see that each block works and not only that its figure is in range:

- spread, code 14 uA into a bitline held at 1.1 V: after the kick of the RP edge the current settles to 13.80 uA about 3 ns after RP rises and stays flat to the end of both pulses. The nominal is 13.93 uA for the 1.99 uA that the bench sinks from IBIAS.
- delay, PSEL 3: each of the three clock edges gives a 16.8 ns pulse on RP0, the tap rises at its end and clears it, the fourth clock edge with RE low gives no pulse, and VBND stays between 0.623 and 0.634 V during the reads.
- trip: the sense bitline ramps at about 0.19 V/ns and SO rises 0.64 ns after it passes the 0.53 V trip, the 150 fF bitline falls from 1.2 V to below 0.1 V 0.71 ns after DIS rises, and the wordline reaches VDD in under 0.5 ns and returns to ground when its enable falls.
- tripmm: the scratch copy had `.include build/xschem/nr_sense.spice` added so that it would run. SO stays low up to a bitline of 0.52 V and is at VDD from 0.56 V, with vt_v = 0.530 V. This figure is not from the tripmm bench as committed.
- colcore: the current is 13.4 uA as RP reaches 1.4 V and stays between 13.93 and 14.04 uA from 0.6 ns after RP rises to the end of the pulse, and VCL holds at 0.402 V.

On commit 2798cff the spread bench writes its waveforms itself, and we read those of code 18 into a bitline held at 1.1 V at ff_hot_low. In the second pulse the current peaks at 21.9 uA 0.57 ns after RP crosses mid-supply, is 19.0 uA 1 ns after it, and settles to 18.2 uA within 3 ns, where it stays flat until RP falls; the bench sinks 1.99 uA from IBIAS. The colcore waveforms were not written out on that commit.

## Not run

- The macro benches (array, array40, lot, access, pulse, standby, wake, dac) were not run at these corners.
- No mismatch samples were run. Every run had `--samples 0`, so code_spread is judged here on the nominal devices only.
