# tank_amplitude, attempt 6: the combined levers, committed

The committed tank combines the levers that helped in attempts 4 and 5: followers at 0.8 of the pair's current at code 7, a PTAT share of 0.5 on both trimmed lines, the least drawable emitter resistor (20 Ohm, 0.5 um of rppd at 10 um) and the buffer's own input capacitance. It was sized with `tclsh tools/gyrosize.tcl --target 2.2 --budget 2.5 --name gyro_osc --follower-scale 0.8 --ptat 0.5 --degeneration 20 --buffer-pad 0 --study` (doc/gyrosize.md, A worked run), drawn, read back with `make wiring`, and sized again by `make sized`. `signoff run signoff/gyro_osc.toml` judged `tank_tran.vpp_mv` on the extracted tank with the bias cell's schematic, because the tank's benches now hold `gyro_bias`, which has no layout:

| Code | Least | Greatest |
|---|---|---|
| 0 | 122.9 mV (ss_cold) | 189.5 mV (ff_hot) |
| 4 | 188.3 mV (ss_cold) | 269.3 mV (ff_hot) |

Against attempt 3 (125 to 149 mV at code 0, 9 mV at ff_hot), code 0 no longer collapses at the hot fast corner, and code 4 reaches 200 mV at eight of the nine corners (all but ss_cold, 188.3 mV). The PTAT share moved the weakest corner from ff_hot to ss_cold, where the flat and PTAT parts both fall. No lever of the architecture's table raised code 0 to 200 mV at any corner in the tool's lumped model, in line with A M = (I_s / gm2) x at a margin held at the floor, so the row stays out of reach with this topology.
