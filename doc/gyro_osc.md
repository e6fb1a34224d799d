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

FIGURES_DC

## Start-up

`startup` ramps the supply at t = 0, drives a repeatable noise current of kT/C size (0.4 uA rms in 10 ps samples, trrandom, the same at every corner) across the tank for the whole run and loads each output with 100 fF. One run is one trim code. It runs for 70 ns with a largest step of the sizing's `tran_step_cN`, 60 points a cycle at the highest predicted frequency of that code, and its post script prints `vpp_mv` twice (the least cycle peak-to-peak of the differential output over the last five cycles that end by 50 ns, and over the last five cycles of the run), `t150_ns` (from the start of the ramp to the first cycle from which every cycle is at least 150 mV, 1000 if none is) and `tbase_ns` (the last time that any AC-coupled base, averaged over one period, is more than 10 mV from its final value).

Command: `signoff sim signoff/gyro_osc.toml startup --schematic --corner C --at code=0,4,7 --samples 0`.

FIGURES_STARTUP

`tbase_ns` is about 60 ns everywhere. The bases are precharged before `por` falls, but the growing oscillation then moves their averages by tens of millivolts through the base-emitter junctions, and they settle only with the amplitude. The precharge itself, which the sizing tool holds under 10 ns at the slow corners, is in doc/gyrosize.md.

FIGURES_MC

## Supply current

`supply` prints the supply current at the operating point of each trim code, 0 to 7.

Command: `signoff sim signoff/gyro_osc.toml supply --schematic --corner C`.

FIGURES_SUPPLY

## Run time

One start-up run of the schematic of the whole core at tt and code 4 (70 ns, largest step 6.31 ps) took 49.3 s on one thread, pinned to one core of an otherwise lightly loaded machine, against the architecture's budget of about 45 s a transient. Command, in the run folder that `signoff sim` leaves: `taskset -c 7 ngspice -b run.sp`. The extracted core will have more wiring, so its cost per step must come down before the core is laid out.
