# tank_amplitude, attempt 5: a bias rising with temperature, degeneration and the load

The bias cell gained a PTAT source whose untrimmed legs add a share of each trimmed line's code-0 current, and the tank gained an emitter resistor on each follower. The sizing tool searched them at the default target with `--study` and a copy of tests/cases/gyrosize/gyro_test.wiring:

| Run | Command options | Result |
|---|---|---|
| degeneration 100 Ohm | `--ptat 0.5 --follower-scale 0.8 --degeneration 100 --buffer-pad 0` | refused: no candidate reaches the small-signal target of 2.973 GHz at tt and code 4 (and of 3.108 GHz at `--target 2.3`) |
| degeneration 40 Ohm | same with `--degeneration 40` | one candidate kept; 137 mV at tt and code 4 after tuning; stopped there |
| degeneration 20 Ohm | same with `--degeneration 20` | 235 mV at tt and code 4 after tuning; the committed tank (attempt 6) |
| longer loads | `--load-length 2.5` | refused: no candidate reaches 2.973 GHz at tt and code 4 |

Degeneration lowers the follower's effective gm, so at this target it costs f0 and margin faster than it raises I_s / gm2. Longer loads add drain capacitance to C3 and cost f0 the same way. The PTAT share moves the weakest corner from hot to cold (attempt 6).
