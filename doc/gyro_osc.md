# gyro_osc

`gyro_osc` is the oscillator core: the tank `gyro_tank`, the output buffer `gyro_buffer` and the bias cell `gyro_bias`, on one 1.2 V supply. A 3-bit trim code sets the tank's tail and follower currents, and with them the frequency, and the buffer drives the differential output into 100 fF on each side. The core is drawn in xschem. Only the tank is laid out so far, so the specification's start-up and supply rows are judged on the schematic (their rows ROW/schematic), and the rows themselves stay open until the core is laid out.

## Ports

| Port | Direction | Function |
|---|---|---|
| `vdd` | supply | 1.2 V |
| `vss` | supply | ground and substrate |
| `trim0`, `trim1`, `trim2` | input | trim code, static logic levels, `trim2` the most significant bit; code 4 is nominal |
| `outp`, `outn` | output | differential output, 100 fF a side |

## Connections

| Net | From | To |
|---|---|---|
| `tp`, `tn` | tank | buffer inputs |
| `vbn` | bias | tank tail and sinks |
| `vbq1` | bias | tank, sensing-pair bases through Rb and the precharge switches |
| `vbq2` | supply | tank, follower bases through Ry and the precharge switches |
| `vbq3` | supply | buffer bases through their bias chains and precharge switches |
| `vbnb` | bias | buffer sinks |
| `por`, `porb`, `clamp` | bias | tank and buffer precharge switches |

The follower and buffer bases are biased from the supply, because a replica for them would have to sit within about 0.1 V of vdd with no headroom for its current source (doc/gyro_bias.md). The tank node T therefore sits one base-emitter drop and the base current's drop below vdd, about 0.33 V at tt and code 4, instead of the 0.25 V of the tank's own benches.

## Power-up

The supply ramps from 0 to 1.2 V in 1 ns. The reference comes up within a few nanoseconds, and while `clamp` is high each load gate G of the tank is pulled to ground and every AC-coupled base is joined to its bias. When `clamp` falls, each load is diode-connected through a switch from X to G, so G settles where the load carries its own sensing unit's current. When `por` falls, every switch opens, and the tank grows from the bench's noise current. The servo of each load then holds X. Its pole is near 1.4 MHz by hand (about 230 kOhm seen from G and the load's own gate capacitance of about 0.5 pF), because the tank no longer has a hold capacitor on G. With the hold capacitor the X node stayed hundreds of millivolts from its operating point for longer than the start-up window and several corners stopped oscillating (doc/design_review.rst).

## Operating point

`core_dc` prints the operating point of the core at one trim code.

Command: `signoff sim signoff/gyro_osc.toml core_dc --schematic --corner C --at code=0,4,7`.

| Corner | Code | vbn | vbq1 | vbq1 less replica | X | G | B | tail | T | out | B - X | supply |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 0.356 V | 0.938 V | 3.5 mV | 0.748 V | 0.528 V | 0.930 V | 0.160 V | 0.378 V | 0.329 V | 0.182 V | 1.199 mA |
| tt | 4 | 0.407 V | 0.938 V | 3.5 mV | 0.606 V | 0.428 V | 0.924 V | 0.138 V | 0.339 V | 0.329 V | 0.319 V | 1.540 mA |
| tt | 7 | 0.437 V | 0.938 V | 3.4 mV | 0.531 V | 0.375 V | 0.921 V | 0.127 V | 0.313 V | 0.329 V | 0.390 V | 1.779 mA |
| ss_cold | 0 | 0.416 V | 0.997 V | 1.9 mV | 0.726 V | 0.512 V | 0.988 V | 0.147 V | 0.310 V | 0.258 V | 0.262 V | 1.023 mA |
| ss_cold | 4 | 0.456 V | 0.997 V | 1.9 mV | 0.604 V | 0.427 V | 0.980 V | 0.127 V | 0.272 V | 0.258 V | 0.376 V | 1.315 mA |
| ss_cold | 7 | 0.479 V | 0.997 V | 1.9 mV | 0.537 V | 0.379 V | 0.976 V | 0.116 V | 0.246 V | 0.258 V | 0.439 V | 1.525 mA |
| ff_hot | 0 | 0.291 V | 0.851 V | 10.3 mV | 0.786 V | 0.554 V | 0.846 V | 0.184 V | 0.488 V | 0.442 V | 0.060 V | 1.436 mA |
| ff_hot | 4 | 0.362 V | 0.851 V | 10.2 mV | 0.622 V | 0.438 V | 0.842 V | 0.161 V | 0.451 V | 0.442 V | 0.220 V | 1.834 mA |
| ff_hot | 7 | 0.404 V | 0.851 V | 10.1 mV | 0.539 V | 0.379 V | 0.840 V | 0.151 V | 0.427 V | 0.442 V | 0.302 V | 2.108 mA |
| ss_hot | 0 | 0.354 V | 0.860 V | 6.1 mV | 0.718 V | 0.507 V | 0.838 V | 0.167 V | 0.420 V | 0.334 V | 0.120 V | 1.088 mA |
| ss_hot | 4 | 0.420 V | 0.860 V | 6.0 mV | 0.582 V | 0.411 V | 0.825 V | 0.136 V | 0.340 V | 0.334 V | 0.243 V | 1.374 mA |
| ss_hot | 7 | 0.459 V | 0.860 V | 5.9 mV | 0.521 V | 0.368 V | 0.818 V | 0.122 V | 0.284 V | 0.334 V | 0.297 V | 1.559 mA |
| ff_cold | 0 | 0.344 V | 0.985 V | 2.3 mV | 0.804 V | 0.567 V | 0.982 V | 0.147 V | 0.339 V | 0.310 V | 0.179 V | 1.337 mA |
| ff_cold | 4 | 0.387 V | 0.985 V | 2.3 mV | 0.664 V | 0.469 V | 0.981 V | 0.133 V | 0.320 V | 0.310 V | 0.316 V | 1.727 mA |
| ff_cold | 7 | 0.412 V | 0.985 V | 2.3 mV | 0.584 V | 0.413 V | 0.979 V | 0.125 V | 0.307 V | 0.310 V | 0.395 V | 2.012 mA |

The follower copies the replica within 1.9 to 10.3 mV, most at ff_hot, where the level-shift PMOS and the output PMOS carry their sink current at the lowest gate overdrive. The tail falls under the architecture's 0.15 V at codes 4 and 7 at every corner run but ff_hot, down to 0.116 V at ss_cold and code 7, because the replica runs at a fixed current while the pair's base-emitter voltage rises with the code (finding 20 of the design review). The forward bias on the pair's base-collector junction stays under 0.5 V, at most 0.439 V at ss_cold and code 7. T sits 0.25 to 0.49 V above vss, so each sink keeps at least 0.2 V.

## Start-up

`startup` ramps the supply at t = 0, drives a repeatable noise current of kT/C size (0.4 uA rms in 10 ps samples, trrandom, the same at every corner) across the tank for the whole run and loads each output with 100 fF. One run is one trim code. It runs for 70 ns with a largest step of the sizing's `tran_step_cN`, 60 points a cycle at the highest predicted frequency of that code, and its post script prints `vpp_mv` twice (the least cycle peak-to-peak of the differential output over the last five cycles that end by 50 ns, and over the last five cycles of the run), `t150_ns` (from the start of the ramp to the first cycle from which every cycle is at least 150 mV, 1000 if none is) and `tbase_ns` (the last time that any AC-coupled base, averaged over one period, is more than 10 mV from its final value).

Command: `signoff sim signoff/gyro_osc.toml startup --schematic --corner C --at code=0,4,7 --samples 0`.

Command for the table below: `signoff run signoff/gyro_osc.toml`, whose rows `startup_vpp` and `startup_time` run the bench on the schematic at every corner and codes 0, 4 and 7.

| Corner | Code | vpp_mv by 50 ns | vpp_mv settled | t150_ns |
|---|---|---|---|---|
| tt | 0 | 120.3 | 119.4 | never |
| tt | 4 | 166.6 | 163.8 | 30.0 |
| tt | 7 | 174.5 | 178.0 | 32.8 |
| ss_cold | 0 | 94.8 | 100.4 | never |
| ss_cold | 4 | 147.7 | 146.2 | never |
| ss_cold | 7 | 157.8 | 162.1 | 39.7 |
| ff_hot | 0 | 123.8 | 120.5 | never |
| ff_hot | 4 | 160.6 | 175.1 | 38.3 |
| ff_hot | 7 | 160.6 | 181.4 | 42.0 |
| ss_hot | 0 | 118.1 | 122.0 | never |
| ss_hot | 4 | 147.8 | 160.3 | 49.8 |
| ss_hot | 7 | 145.3 | 167.4 | 51.1 |
| ff_cold | 0 | 113.8 | 113.2 | never |
| ff_cold | 4 | 167.5 | 158.8 | 18.9 |
| ff_cold | 7 | 194.2 | 181.7 | 19.7 |
| tt_cold | 0 | 106.2 | 108.3 | never |
| tt_cold | 4 | 161.5 | 152.6 | 26.7 |
| tt_cold | 7 | 183.5 | 170.3 | 26.4 |
| tt_hot | 0 | 121.3 | 125.3 | never |
| tt_hot | 4 | 155.4 | 167.7 | 42.6 |
| tt_hot | 7 | 153.8 | 174.0 | 46.1 |
| ss_room | 0 | 117.0 | 116.2 | never |
| ss_room | 4 | 155.2 | 157.0 | 41.4 |
| ss_room | 7 | 158.7 | 167.8 | 42.2 |
| ff_room | 0 | 122.9 | 121.1 | never |
| ff_room | 4 | 173.8 | 169.8 | 23.5 |
| ff_room | 7 | 190.2 | 188.1 | 26.2 |

Codes 4 and 7 reach 150 mV by 50 ns at every corner but ss_cold at code 4 (147.7 mV, 146.2 mV settled, so `t150_ns` is never reached), ss_hot at code 4 (147.8 mV by 50 ns, 160.3 mV settled, 150 mV from 49.8 ns) and ss_hot at code 7 (145.3 mV by 50 ns, from 51.1 ns). Code 0 reaches it at no corner: the output settles at 95 to 125 mV, because the tank itself settles at 126 to 151 mV at code 0 (its row `tank_amplitude`, out of reach after three recorded attempts, doc/gyro_tank.md), and the buffer's gain is below 1 (doc/gyro_buffer.md). The rows `startup_vpp` and `startup_time` are therefore missed on the schematic at code 0 at every corner and at the three points above, and they stay on signoff/pending with these figures. The hot corners start last, because the tank's margin is least there.

`tbase_ns` lies from 58.8 to 67.1 ns over the 57 runs of `signoff run` (the post logs in its run folders). The bases are precharged before `por` falls, but the growing oscillation then moves their averages by tens of millivolts through the base-emitter junctions, and they settle only with the amplitude. The precharge itself, which the sizing tool holds under 10 ns at the slow corners, is in doc/gyrosize.md.

`startup_mc` runs the same bench at tt and code 0 over 30 mismatch samples with fixed seeds. Its 60 values (two windows a sample) lie from 112.0 to 126.1 mV, so the row is missed in every sample, for the same reason as code 0 at the nominal point.

Command: `signoff run signoff/gyro_osc.toml` (the row startup_mc), or `signoff sim signoff/gyro_osc.toml startup --schematic --corner tt --at code=0 --samples 30`.

## Supply current

`supply` prints the supply current at the operating point of each trim code, 0 to 7.

Command: `signoff sim signoff/gyro_osc.toml supply --schematic --corner C`.

The table below is from `signoff run signoff/gyro_osc.toml` (the row `supply_current`).

| Corner | Code 0 | Code 4 | Code 7 |
|---|---|---|---|
| tt | 1.199 mA | 1.540 mA | 1.779 mA |
| ss_cold | 1.023 mA | 1.315 mA | 1.525 mA |
| ff_hot | 1.436 mA | 1.834 mA | 2.108 mA |
| ss_hot | 1.088 mA | 1.374 mA | 1.559 mA |
| ff_cold | 1.337 mA | 1.727 mA | 2.012 mA |
| tt_cold | 1.161 mA | 1.497 mA | 1.742 mA |
| tt_hot | 1.242 mA | 1.580 mA | 1.808 mA |
| ss_room | 1.052 mA | 1.345 mA | 1.543 mA |
| ff_room | 1.388 mA | 1.787 mA | 2.070 mA |

The greatest of the 72 values is 2.108 mA (ff_hot, code 7), under the 2.5 mA of the row `supply_current`, which is met on the schematic. The bench reads the operating point, where the tank does not oscillate. The transient average of one start-up run is a second simulation of the same figure (below).

## Second simulation and run time

The run folder of `startup` at tt and code 4 that `signoff run` leaves (build/signoff/gyro_osc/spec/startup/tt_code_4) was run again by hand with three measures added to its deck: the average supply current from 60 to 70 ns and the times at which `clamp` and `por` fall through 0.6 V. The oscillating core drew 1.609 mA on average, 4.5% above the 1.540 mA that `supply` gives at its operating point for the same corner and code, so the supply row's figure is that much low for an oscillating core, and the greatest value at code 7 (2.108 mA at ff_hot) would stay under 2.5 mA with that margin. `clamp` fell at 13.1 ns and `por` at 19.3 ns after the start of the ramp.

That run (70 ns, largest step 6.31 ps, the schematic of the whole core) took 41.0 s on one thread, pinned to one core with `taskset -c 6 ngspice -b run.sp` on a lightly loaded machine, against the architecture's budget of about 45 s a transient. The extracted core will hold more wiring, so its cost per step must come down before the core is laid out. In `signoff run` on 8 cores the whole sign-off took 9 min 18 s and 66 CPU-minutes, most of them in the 57 start-up transients.
