# gyro_osc

`gyro_osc` is the oscillator core: the tank `gyro_tank`, the output buffer `gyro_buffer` and the bias cell `gyro_bias`, on one 1.2 V supply. A 3-bit trim code sets the tank's tail and follower currents, and with them the frequency, and the buffer drives the differential output into 100 fF on each side. The core is drawn in xschem. Only the tank is laid out so far, so the specification's start-up and supply rows are judged on the schematic (their rows ROW/schematic), and the rows themselves stay open until the core is laid out.

## Ports

| Port | Direction | Function |
|---|---|---|
| `vdd` | supply | 1.2 V, ramped in about 1 ns; the figures below hold there (Power-up) |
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

The sequence below and the start-up figures hold for a supply that ramps from 0 to 1.2 V in about 1 ns. The power-on pulses are timed from the bias current, not from the supply level (the bias cell's datasheet, Power-on pulses). On a slower ramp (500 ns) they end before the supply is up, and start-up fails the 50 ns limit, at tt and code 4 as well.

The figures hold at 1.2 V. At 10% low supply (1.08 V) the core fails the start-up rows at ss_cold, and at ff_hot and code 7, where it settles under 150 mV.

The reference comes up within a few nanoseconds, and while `clamp` is high each load gate G of the tank is pulled to ground and every AC-coupled base is joined to its bias. When `clamp` falls, each load is diode-connected through a switch from X to G, so G settles where the load carries its own sensing unit's current. When `por` falls, every switch opens, and the tank grows from the bench's noise current. The servo of each load then holds X. Its pole is near 1.4 MHz by hand (about 230 kOhm seen from G and the load's own gate capacitance of about 0.5 pF), because the tank no longer has a hold capacitor on G. With the hold capacitor the X node stayed hundreds of millivolts from its operating point for longer than the start-up window and several corners stopped oscillating (doc/design_review.rst).

## Operating point

`core_dc` prints the operating point of the core at one trim code.

Command: `signoff sim signoff/gyro_osc.toml core_dc --schematic --corner C --at code=0,4,7`.

| Corner | Code | vbn | vbq1 | vbq1 less replica | X | G | B | tail | T | out | B - X | supply |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 0.373 V | 0.961 V | 2.8 mV | 0.691 V | 0.488 V | 0.951 V | 0.174 V | 0.384 V | 0.333 V | 0.259 V | 1.237 mA |
| tt | 4 | 0.431 V | 0.961 V | 2.7 mV | 0.536 V | 0.379 V | 0.943 V | 0.149 V | 0.349 V | 0.333 V | 0.407 V | 1.619 mA |
| tt | 7 | 0.466 V | 0.961 V | 2.7 mV | 0.457 V | 0.323 V | 0.938 V | 0.137 V | 0.325 V | 0.333 V | 0.480 V | 1.884 mA |
| ss_cold | 0 | 0.422 V | 1.016 V | 1.4 mV | 0.690 V | 0.487 V | 1.006 V | 0.162 V | 0.322 V | 0.261 V | 0.316 V | 1.008 mA |
| ss_cold | 4 | 0.470 V | 1.016 V | 1.4 mV | 0.552 V | 0.389 V | 0.996 V | 0.138 V | 0.287 V | 0.261 V | 0.444 V | 1.341 mA |
| ss_cold | 7 | 0.498 V | 1.016 V | 1.4 mV | 0.477 V | 0.337 V | 0.990 V | 0.124 V | 0.263 V | 0.261 V | 0.512 V | 1.581 mA |
| ff_hot | 0 | 0.329 V | 0.876 V | 7.6 mV | 0.695 V | 0.490 V | 0.868 V | 0.194 V | 0.485 V | 0.445 V | 0.173 V | 1.566 mA |
| ff_hot | 4 | 0.406 V | 0.876 V | 7.5 mV | 0.531 V | 0.374 V | 0.864 V | 0.171 V | 0.453 V | 0.445 V | 0.332 V | 1.993 mA |
| ff_hot | 7 | 0.452 V | 0.876 V | 7.4 mV | 0.449 V | 0.317 V | 0.861 V | 0.161 V | 0.431 V | 0.445 V | 0.412 V | 2.285 mA |
| ss_hot | 0 | 0.387 V | 0.885 V | 5.0 mV | 0.636 V | 0.449 V | 0.855 V | 0.172 V | 0.420 V | 0.341 V | 0.219 V | 1.175 mA |
| ss_hot | 4 | 0.459 V | 0.885 V | 4.9 mV | 0.506 V | 0.357 V | 0.839 V | 0.140 V | 0.353 V | 0.341 V | 0.333 V | 1.478 mA |
| ss_hot | 7 | 0.502 V | 0.885 V | 4.8 mV | 0.449 V | 0.317 V | 0.831 V | 0.125 V | 0.305 V | 0.341 V | 0.382 V | 1.673 mA |
| ff_cold | 0 | 0.352 V | 1.004 V | 1.7 mV | 0.766 V | 0.541 V | 1.002 V | 0.164 V | 0.344 V | 0.312 V | 0.236 V | 1.330 mA |
| ff_cold | 4 | 0.403 V | 1.004 V | 1.7 mV | 0.608 V | 0.429 V | 1.000 V | 0.147 V | 0.324 V | 0.312 V | 0.392 V | 1.771 mA |
| ff_cold | 7 | 0.433 V | 1.004 V | 1.7 mV | 0.518 V | 0.366 V | 0.998 V | 0.138 V | 0.312 V | 0.312 V | 0.480 V | 2.096 mA |

The figures are of the committed sizing, from the commands above on the schematic. T sits one base-emitter drop and the emitter resistor's drop below the follower's base, 0.35 V at tt and code 4, and `tank_dc` puts it at the same voltage (doc/gyro_tank.md, One operating point). The tail sits near 0.15 V at code 4, because the sizing tool corrects the bias cell's legs from this operating point at tt (doc/gyrosize.md, Bias cell), and falls toward 0.12 V at code 7 at the slow corners (finding 20 of the design review). The forward bias on the pair's base-collector junction is greatest at ss_cold and code 7, 0.512 V, past the architecture's 0.5 V (finding T1 of the design review).

## Start-up

`startup` ramps the supply from 0 to 1.2 V in 1 ns at t = 0 (on a 500 ns ramp start-up fails, Power-up), drives a repeatable noise current of kT/C size (0.4 uA rms in 10 ps samples, trrandom, the same at every corner) across the tank for the whole run and loads each output with 100 fF. One run is one trim code. It runs for 70 ns with a largest step of the sizing's `tran_step_cN`, 60 points a cycle at the highest predicted frequency of that code, and its post script prints `vpp_mv` twice (the least cycle peak-to-peak of the differential output over the last five cycles that end by 50 ns, and over the last five cycles of the run), `t150_ns` (from the start of the ramp to the first cycle from which every cycle is at least 150 mV, 1000 if none is) and `tbase_ns` (the last time that any AC-coupled base, averaged over one period, is more than 10 mV from its final value).

Command: `signoff sim signoff/gyro_osc.toml startup --schematic --corner C --at code=0,4,7 --samples 0`.

Command for the table below: `signoff run signoff/gyro_osc.toml`, whose rows `startup_vpp` and `startup_time` run the bench on the schematic at every corner and codes 0, 4 and 7.

| Corner | Code | vpp_mv by 50 ns | vpp_mv settled | t150_ns |
|---|---|---|---|---|
| tt | 0 | 129.7 | 127.1 | never |
| tt | 4 | 158.5 | 164.6 | 40.1 |
| tt | 7 | 149.7 | 166.3 | 49.1 |
| ss_cold | 0 | 108.4 | 106.5 | never |
| ss_cold | 4 | 141.4 | 145.7 | never |
| ss_cold | 7 | 142.1 | 154.7 | 58.1 |
| ff_hot | 0 | 135.7 | 146.2 | never |
| ff_hot | 4 | 145.4 | 162.5 | 53.3 |
| ff_hot | 7 | 127.5 | 163.2 | 59.8 |
| ss_hot | 0 | 126.3 | 134.1 | never |
| ss_hot | 4 | 117.3 | 148.1 | never |
| ss_hot | 7 | 2.9 | 154.6 | 65.7 |
| ff_cold | 0 | 33.7 | 111.4 | never |
| ff_cold | 4 | 170.1 | 160.1 | 20.6 |
| ff_cold | 7 | 195.4 | 182.1 | 22.5 |
| tt_cold | 0 | 115.8 | 110.6 | never |
| tt_cold | 4 | 160.8 | 152.4 | 31.0 |
| tt_cold | 7 | 171.1 | 169.3 | 33.3 |
| tt_hot | 0 | 132.8 | 140.5 | never |
| tt_hot | 4 | 134.3 | 156.5 | 61.1 |
| tt_hot | 7 | 111.7 | 159.8 | 62.4 |
| ss_room | 0 | 125.3 | 123.0 | never |
| ss_room | 4 | 140.9 | 153.6 | 59.1 |
| ss_room | 7 | 128.7 | 154.6 | 62.4 |
| ff_room | 0 | 133.3 | 130.2 | never |
| ff_room | 4 | 173.2 | 172.7 | 29.4 |
| ff_room | 7 | 167.3 | 181.0 | 37.0 |

Code 0 reaches 150 mV by 50 ns at no corner: the output settles at 106.5 to 146.2 mV, because the tank itself settles under 200 mV at code 0 at every corner (its row `tank_amplitude`, out of reach after six recorded attempts, doc/gyro_tank.md). Code 4 reaches it at tt, ff_cold, tt_cold and ff_room and misses by 50 ns at the other five corners, and code 7 misses by 50 ns at tt (149.7 mV), ss_cold, ff_hot, ss_hot, tt_hot and ss_room; at ss_hot and code 7 the output is still at 2.9 mV at 50 ns and reaches 154.6 mV only by the end of the run. The hot and slow corners start last. The rows `startup_vpp` and `startup_time` are missed on the schematic and stay on signoff/pending with these figures. The sizing tool's lumped model of the same core predicted every code-4 output at 185.2 to 221.9 mV when settled (`pred_vout_*_c4` in sizing/gyro_osc.param), and the bench's settled column lies 18 to 24% under it (164.6 against 213.9 mV at tt). The difference is the tank's wiring, which the schematic lacks and the model carries from the drawn tank's wiring table. The model's deck at tt and code 4 (build/gyrosize/sized/final/large/tt/c4/deck.sp after `make sized`) was run again by hand in ngspice with its wiring lines taken out: its output then settled at 164.8 mV and 2.872 GHz, against 164.8 mV and 2.873 GHz from the bench's own waveform at the same point, and with the wiring at 214.3 mV and 2.197 GHz. The wiring's capacitance on B, X and Y lowers the frequency by about a quarter, and the follower's sink limit I_s / (omega C_T) then allows more swing. The schematic rows therefore judge a core that runs about 30% faster and swings less than the drawn one will, and the core's layout is needed before these rows say what the chip does.

`tbase_ns` was read on the sizing before this one, where it lay from 58.8 to 67.1 ns over the 57 runs of `signoff run` (the post logs in its run folders); it was not read again. The bases are precharged before `por` falls, but the growing oscillation then moves their averages by tens of millivolts through the base-emitter junctions, and they settle only with the amplitude. The precharge itself, which the sizing tool holds under 10 ns at the slow corners, is in doc/gyrosize.md.

`startup_mc` runs the same bench at tt and code 0 over 30 mismatch samples with fixed seeds. Its 60 values (two windows a sample) lie from 112.1 to 144.0 mV, so the row is missed in every sample, for the same reason as code 0 at the nominal point.

Command: `signoff run signoff/gyro_osc.toml` (the row startup_mc), or `signoff sim signoff/gyro_osc.toml startup --schematic --corner tt --at code=0 --samples 30`.

## Supply current

`supply` prints the supply current at the operating point of each trim code, 0 to 7.

Command: `signoff sim signoff/gyro_osc.toml supply --schematic --corner C`.

The table below is from `signoff run signoff/gyro_osc.toml` (the row `supply_current`).

| Corner | Code 0 | Code 4 | Code 7 |
|---|---|---|---|
| tt | 1.237 mA | 1.619 mA | 1.884 mA |
| ss_cold | 1.008 mA | 1.341 mA | 1.581 mA |
| ff_hot | 1.566 mA | 1.993 mA | 2.285 mA |
| ss_hot | 1.175 mA | 1.478 mA | 1.673 mA |
| ff_cold | 1.330 mA | 1.771 mA | 2.096 mA |
| tt_cold | 1.148 mA | 1.530 mA | 1.809 mA |
| tt_hot | 1.347 mA | 1.709 mA | 1.952 mA |
| ss_room | 1.081 mA | 1.409 mA | 1.627 mA |
| ff_room | 1.440 mA | 1.886 mA | 2.200 mA |

The greatest of the 72 values is 2.285 mA (ff_hot, code 7), under the 2.5 mA of the row `supply_current`, which is met on the schematic. The PTAT legs raise the hot corners' currents, so ff_hot is 0.18 mA above the sizing before this one. The bench reads the operating point, where the tank does not oscillate. The transient average of one start-up run is a second simulation of the same figure (below).

## Second simulation and run time

On the sizing before this one, the run folder of `startup` at tt and code 4 that `signoff run` leaves (build/signoff/gyro_osc/spec/startup/tt_code_4) was run again by hand with three measures added to its deck: the average supply current from 60 to 70 ns and the times at which `clamp` and `por` fall through 0.6 V. The oscillating core drew 1.609 mA on average, 4.5% above the 1.540 mA that `supply` gives at its operating point for the same corner and code, so the supply row's figure is that much low for an oscillating core. For the committed sizing the tool's lumped model gives the oscillating core 2.334 mA at ff_hot and code 7 against 2.285 mA at the operating point, 2.1% more, under 2.5 mA. `clamp` fell at 13.1 ns and `por` at 19.3 ns after the start of the ramp.

That run (70 ns, largest step 6.31 ps, the schematic of the whole core) took 41.0 s on one thread, pinned to one core with `taskset -c 6 ngspice -b run.sp` on a lightly loaded machine, against the architecture's budget of about 45 s a transient. The extracted core will hold more wiring, so its cost per step must come down before the core is laid out. In `signoff run` on 8 cores the whole sign-off took 9 min 18 s and 66 CPU-minutes, most of them in the 57 start-up transients.
