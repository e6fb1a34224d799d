# tank_amplitude, attempt 4: the follower current apart from the pair's

The sizing tool sized the follower current apart from the pair's for the first time. Two levers were searched at the default target (a settled 2.2 GHz at tt and code 4 in the lumped model of the whole core) with `--study --all-codes` and a copy of tests/cases/gyrosize/gyro_test.wiring as the wiring table, against the same search without them:

| Run | Command options | Least amplitude at T | Least margin | Least settled ratio |
|---|---|---|---|---|
| base | none | 119.9 mV (ss_cold, code 0) | 0.228 (ff_hot, code 0) | 1.396 (ff_cold) |
| followers' own trim share | `--follower 0.3` | 125.9 mV (ss_cold, code 0) | 0.228 (ff_hot, code 0) | 1.308 (ff_cold) |
| followers at 0.8 of the pair at code 7 | `--follower-scale 0.8` | 130.4 mV (ss_cold, code 0) | 0.252 (ff_hot, code 0) | 1.386 (ff_cold) |

Every code-0 point stays under 200 mV at T, and code 0 has the least amplitude at every corner in each run. A flatter follower share costs the settled ratio, as the design review's finding 29 expects, and buys about 5% in amplitude. The tables by corner are in the tank's datasheet, section Levers of margin and amplitude.
