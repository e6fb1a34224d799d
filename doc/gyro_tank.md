# gyro_tank

`gyro_tank` is the quasi-differential active-inductor tank of the oscillator. Each half is a degenerated gyrator (Negative resistance generation in degenerated gyrator, Section II). The sensing transistor Q1 is driven from the tank node T through Rf and Cc, so it sees only the voltage across C1, and its collector X drives the follower Q2 back onto T through Cx. The two Q1 emitters share one NMOS tail, which forces the halves into anti-phase. The tank presents a negative differential conductance at its small-signal resonance and oscillates with no cross-coupled pair.

The sizes in this datasheet are those of sizing/gyro_osc.tcl. The sizing tool found the tank in a study run at the default target, a settled frequency of the whole core of 2.2 GHz at tt and trim code 4 and a 2.5 mA supply budget, with the levers of the section Levers of margin and amplitude, and sized the bias cell and the buffer for it with the wiring of this layout (doc/gyrosize.md, A worked run). The sections Figures of the current layout, Settled amplitude and Wires at the npn13G2 terminals were taken with that sizing or name theirs; the other sections name the earlier sizings that they were run on.

## Ports

| Port | Direction | Function |
|---|---|---|
| `vdd` | supply | 1.2 V |
| `vss` | supply | ground and substrate |
| `tp`, `tn` | inout | tank nodes, at the far ends of the followers' emitter resistors |
| `vbn` | input | gate bias of the NMOS tail |
| `vbs` | input | gate bias of the followers' NMOS sinks |
| `vbq1` | input | base bias of the sensing pair, through Rb |
| `vbq2` | input | base bias of the followers, through Ry |
| `por` | input | high during the power-on pulse, joins each load gate G to its collector node X |
| `porb` | input | low during the power-on pulse, joins each base to its bias |
| `clamp` | input | high during the first part of the power-on pulse, pulls each G to vss |

The port `vbp` of the architecture's list is not present, because the servo biases each load from its own X. `por`, `porb` and `clamp` come from gyro_bias (doc/gyro_bias.md), and gyro_osc ties `vbq2` to the supply (doc/gyro_osc.md).

## Devices

Each half (a and b) holds the devices below. A side of the tail carries 124.5 uA at trim code 0 and 22.2 uA more for each code, and a follower 99.6 uA and 17.8 uA more for each code, so trim code 4 sets 427.0 uA in the tail and 170.8 uA in each follower. At tt half of each code-0 current comes from the PTAT legs of `gyro_bias`, so the currents rise with temperature. The benches bias the tank from `gyro_bias` at the code that they or their rows set, with vbq2 on vdd as in `gyro_osc`.

| Device | Kind | Size | Connection |
|---|---|---|---|
| Q1a1, Q1a2 | npn13G2 | Nx=1 each, in parallel | X, B, tail |
| Q2a | npn13G2 | Nx=1 | vdd, Y, emitter ea |
| REa | rppd | 10 x 0.5 um, 20 Ohm at tt | ea to T, the follower's degeneration |
| RFa | rppd | 2 x 8 um | T to M |
| CCa | cap_cmim | 25 x 25 um | M to B |
| C1a | cap_cmim | 7 x 7 um | B to tail |
| CXa | cap_cmim | 18 x 18 um | X to Y |
| RBa | rhigh | 0.5 x 20 um | vbq1 to B |
| RYa1 to RYa3 | rhigh | 3 x (0.5 x 20 um) | vbq2 to Y |
| MPa | sg13_lv_pmos | 50 / 1.5 um, ng=2 | load on X, gate G |
| RSa1 to RSa5 | rhigh | 5 x (0.5 x 20 um) | sense, X to G |
| RDa1 to RDa12 | rhigh | 12 x (0.5 x 20 um) | divider, G to vss |
| SBa | sg13_lv_pmos | 4 / 0.13 um | precharge, vbq1 to B, gate porb |
| SYa | sg13_lv_pmos | 2 / 0.13 um | precharge, vbq2 to Y, gate porb |
| SGa | sg13_lv_nmos | 2 / 0.13 um | X to G, gate por |
| SCa | sg13_lv_nmos | 2 / 0.13 um | G to vss, gate clamp |
| MNa | sg13_lv_nmos | 40 / 1 um, ng=8 | sink on T, gate vbs |

No cap_cmim is added on X. C3 is the load's drain, the collectors of the sensing pair and the wiring, which already exceed what the margin allows.

Shared by both halves are the tail (MT1 and MT2, each 40 / 1 um, ng=8) and the tank capacitance (CTA and CTB, each 6.45 x 6.45 um, one from tp to tn and one from tn to tp so that the bottom-plate parasitic is split evenly).

### DC servo

Each load is held by its own servo. The load's gate G sits on a divider from X, 5 rhigh segments above 12 segments below, so G is 12/17 of X. The load's own gate capacitance (about 0.5 pF) and the resistance seen from G set a pole near 1.4 MHz by hand, so the servo acts only far below the tank frequency. An earlier sizing added a MOS hold capacitor on G (20 / 10 um, about 2.3 pF with the load's gate), which put the pole near 330 kHz. It was removed, because after power-up it held X hundreds of millivolts away from its operating point for longer than the start-up window, and the core stopped oscillating at several corners (doc/gyro_osc.md). Without it G follows X a little at the tank frequency through the load's gate-drain capacitance, which raises the tank's resonance and leaves its negative conductance about as it was (doc/design_review.rst, finding 18). At DC the load is then close to diode-connected, which fixes X near 1.2 V minus the load's VSG divided by 12/17, whatever the collector current of Q1 is. Mismatch in Q1 moves X by only a few tens of millivolts, as the Monte Carlo below shows.

## Figures of the current layout

The tank's benches hold `gyro_bias`, so that the tank sits at the operating point that it has in `gyro_osc`. `gyro_bias` has no layout yet, so `signoff run signoff/gyro_osc.toml` cannot judge the tank's rows on extracted netlists alone. It runs each row's item `/schematic` instead, which holds the extracted tank (from its RC extraction) with the bias cell's schematic, and the rows stay pending until the bias cell is laid out. DRC, LVS and RC extraction of the tank pass (area 6019 um2). In that run the rows gave:

| Row | Figure with the extracted tank and the bias cell's schematic |
|---|---|
| `tank_negative_conductance` | 0.734 to 1.274 mS, least at ff_hot |
| `tank_headroom` | least 0.126 V over 30 samples (ss_cold, sample 2) |
| `tank_frequency` | 2.103 GHz at tt and code 4, under the row's 2.2 GHz |
| `tank_prediction` | 3.6% and 5.2% at tt, codes 4 and 0 |
| `tank_amplitude` | 188.3 to 269.3 mV at code 4 and 122.9 to 189.5 mV at code 0, least at ss_cold; missed and out of reach |

The tank settles lower than the tool's lumped model of the whole core, which gives 2.183 GHz at tt and code 4 with the drawn wiring. The tool was targeted at the core, so `tank_frequency` is missed on the tank's own bench by 4.4%, while the tool's core frequency lies inside the specification's f0 row (2.0 to 3.0 GHz). A study run of the same levers at a settled 2.35 GHz (`--target 2.35`, with the drawn wiring of this tank) gave 2.337 GHz in the lumped model, which would keep the tank's bench above 2.2 GHz by the same ratio, but its output at code 4 fell to 125.5 to 152.9 mV and at code 0 to 84.9 mV, so the 2.2 GHz tank was kept and the row is listed as missed.

### One operating point

The tank's bench and the core agree on the operating point. At tt and code 4 on the schematic, `signoff sim signoff/gyro_osc.toml tank_dc --schematic --corner tt --samples 0` and `signoff sim signoff/gyro_osc.toml core_dc --schematic --corner tt --at code=4` gave the same voltages to the last digit printed:

| Node | `tank_dc` | `core_dc` |
|---|---|---|
| T | 0.34868 V | 0.34868 V |
| X | 0.53616 V | 0.53616 V |
| G | 0.37861 V | 0.37861 V |
| B | 0.94271 V | 0.94271 V |
| tail | 0.14901 V | 0.14901 V |

T sits one base-emitter drop and the emitter resistor's drop below the follower's base, which its Ry chain holds near vdd.

## Hand calculation

In its admittance form at T, with the follower included and the tail at virtual ground, the core relation (Negative resistance generation in degenerated gyrator, Section II, equation 3) gives for one half

Y(T) = gm2 + gm1 gm2 / (jw C3 (1 + jx)), with x = w C1 Rf,

so the half behaves as a conductance gm2 (1 - gm1 x / (w C3 (1 + x^2))) in parallel with an inductance L = C3 (1 + x^2) / (gm1 gm2), which resonates with the single-ended tank capacitance. The form shows the levers: the margin grows with gm1 and falls with C3 and with any conductance on X, which turns the phase of the gyrator's negative term, and the tank capacitance sets f0 without touching the margin.

The sizing tool evaluates the core relation at every corner and code as a check of its nodal solve. At tt and code 4, with the wiring table, it gives -23.9 Ohm against the nodal solve's -321.0 Ohm for the half tank, because the relation leaves out the follower's conductance, the chains, the loads and the wiring (`make size`, doc/gyrosize.md). Without the wiring, the nodal solve is held to the schematic's `tank_ac` by the tool's tests: 3.774 against 3.912 GHz and -477.8 against -505.6 Ohm differential at tt and code 4 (`make test-gyrosize`).

The settled amplitude has two closed forms, which the tool keeps as hand checks of its lumped model. The follower can pull T down only with its sink current, which allows I_sink / (w C_T) a side. The pair, with I = I0 tanh(v / 2 vt), settles where it keeps 1 / (1 + margin) of its gm. At tt and code 4 the lumped model settles at 211 mV and 2.202 GHz, 52.6 mV a side against a sink limit of 37.3 mV with 383 fF on T, while the pair still keeps 0.711 of its gm where 0.650 would settle it (`make test-gyrosize`, test lumped-hand). The test holds the swing between 1.0 and 1.7 times the sink limit and the pair's share at least that of the pair alone less 0.05, tight enough to catch a lumped model that is off by a factor of 2.

## Conductance on X

The conductance on each X from the load, the servo and the bias and sense resistors is budgeted at 0.05 mS. `tank_gx` holds T, Y and B at AC ground and drives X. It reports the terms from the operating point (the load's gds and the resistor chains' DC conductance), the AC conductance at 100 MHz, and the AC conductance at 2.5 GHz. The base chain's term is added back to both AC figures because the held base shorts it. Both AC figures also hold the sensing pair's own collector conductance, because B is held, and at 2.5 GHz the substrate capacitance along the first segments of the chains adds to them.

Command: `signoff sim signoff/gyro_osc.toml tank_gx --schematic --corner C`, for each corner C. The bench reads the load by its schematic name, so it runs on the schematic netlist only. The table below was taken with the previous sizing (198.7 uA in each follower at code 4 against 197.5 uA now, the same load and chains) and was not run again for this one.

| Corner | Load gds (uS) | Sense chain (uS) | Bias chain (uS) | Sum at DC (uS) | AC at 100 MHz (uS) | AC at 2.5 GHz (uS) |
|---|---|---|---|---|---|---|
| tt | 10.3 | 3.1 | 5.1 | 18.5 | 24.2 | 36.3 |
| ss_cold | 9.0 | 2.1 | 3.5 | 14.6 | 20.9 | 31.4 |
| ff_hot | 16.8 | 5.1 | 8.6 | 30.5 | 36.5 | 51.6 |
| ss_hot | 8.2 | 3.1 | 5.2 | 16.5 | 21.6 | 33.9 |
| ff_cold | 14.3 | 3.5 | 5.9 | 23.7 | 30.2 | 43.2 |
| tt_cold | 11.0 | 2.6 | 4.4 | 18.0 | 24.3 | 35.8 |
| tt_hot | 11.2 | 3.9 | 6.4 | 21.5 | 26.8 | 40.2 |
| ss_room | 8.2 | 2.5 | 4.1 | 14.7 | 20.3 | 31.3 |
| ff_room | 14.0 | 4.1 | 6.8 | 24.9 | 31.0 | 44.7 |

The sizing tool holds the load, the sense chain, the bias chain and the real part of the wiring on X at their predicted f0 to the budget and predicts at most 48.8 uS (ff_hot, code 7) for the committed sizing. Its figure at 1 kHz, 18.55 uS at tt and code 4, agrees with the bench's operating-point sum of 18.48 uS for this sizing (`make test-gyrosize`). The bench's 2.5 GHz figure at ff_hot, 51.6 uS, passes 0.05 mS once the pair's collector conductance is counted with the budgeted terms. The architecture's budget names the load, the servo and the resistors only, so the pair's own term is carried in the tool's nodal solve and not in the budget.

## Operating point

The bench `tank_dc` biases the tank from replicas. An ideal amplifier sets `vbn` so that one tail device carries half the tail current with its drain at 0.15 V, and two more set `vbq1` and `vbq2` so that a replica of one sensing unit sits with its emitter at 0.15 V and a replica follower with its base chain sits with its emitter at 0.25 V. The currents and sizes come from sizing/gyro_osc.param. The operating point below is of the extracted tank at code 4, without mismatch.

Command: `signoff sim signoff/gyro_osc.toml tank_dc --corner C --samples 0`.

| Node or device voltage | tt, 27 C | ss_cold, -40 C |
|---|---|---|
| X | 0.579 V | 0.540 V |
| T | 0.244 V | 0.245 V |
| tail | 0.144 V | 0.141 V |
| Q1 base | 0.933 V | 1.000 V |
| load gate G | 0.410 V | 0.382 V |
| across the load | 0.621 V | 0.660 V |
| across each sink | 0.244 V | 0.245 V |
| across the tail | 0.144 V | 0.141 V |
| forward bias on Q1's base-collector junction | 0.354 V | 0.461 V |

At code 4 the forward bias stays under the architecture's 0.5 V. At code 7 the sizing tool predicts 0.581 V at ss_cold, because the servo holds G at a fixed fraction of X, so X falls as the load's source-gate voltage rises with its current while the pair's base rises at -40 C. The tool reports that figure and does not hold it. A sizing that held it lost its start-up after extraction (doc/gyrosize.md), so the conflict stays open as finding T1 of the design review.

## Mismatch

`tank_dc` over 30 mismatch samples with fixed seeds, on the extracted tank. The project's row `tank_headroom` requires at least 0.10 V across every load, sink and tail in every sample.

Command: `signoff run signoff/gyro_osc.toml`, whose row `tank_headroom` runs `tank_dc` with 30 samples at tt and ss_cold.

| Least voltage across any load, sink or tail over 30 samples | tt | ss_cold |
|---|---|---|
| `vdev_min_v` | 0.138 V (sample 11) | 0.136 V (sample 11) |

Every sample keeps more than 0.10 V on every device. At the nominal point the tail sits at 0.144 V, 0.10 V below the sinks and about 0.48 V below the loads, so the least figure is the tail's, which moves with the base-emitter mismatch of the pair.

## Small-signal resonance

`tank_ac` drives the differential port with an AC current of 1 A into tp and out of tn, computes the differential admittance, and reads `fres_ghz` where its imaginary part rises through zero and `gres_ms`, its real part, there. The project's row `tank_negative_conductance` requires a negative `gres_ms` at tt, ss_cold and ff_hot, through the figure `gneg_ms` = -`gres_ms`.

Command: `signoff sim signoff/gyro_osc.toml tank_ac --corner C` (extracted) and the same with `--schematic`.

| Corner | fres, schematic | gres, schematic | fres, extracted | gres, extracted |
|---|---|---|---|---|
| tt | 3.91 GHz | -1.98 mS | 3.01 GHz | -1.40 mS |
| ss_cold | 3.96 GHz | -2.48 mS | 3.06 GHz | -1.89 mS |
| ff_hot | 3.63 GHz | -1.14 mS | 2.78 GHz | -0.62 mS |
| ss_hot | 2.83 GHz | -1.18 mS | 2.21 GHz | -0.81 mS |
| ff_cold | 5.17 GHz | -2.52 mS | 3.93 GHz | -1.73 mS |
| tt_cold | 4.51 GHz | -2.56 mS | 3.46 GHz | -1.87 mS |
| tt_hot | 3.23 GHz | -1.27 mS | 2.49 GHz | -0.81 mS |
| ss_room | 3.44 GHz | -1.92 mS | 2.67 GHz | -1.42 mS |
| ff_room | 4.45 GHz | -1.89 mS | 3.39 GHz | -1.24 mS |

The tank keeps a negative conductance after extraction at all nine corners, and the three that the row judges are met. The sizing tool, which now adds the wiring table of this layout, predicts 2.968 GHz at tt and code 4 with it (`make size`), 1.3% under the extracted 3.01 GHz. Extraction costs about a quarter of the frequency and about 30% of the negative conductance, against a third and four fifths for the first layout.

## Free-running transient

`tank_tran` runs the extracted tank free-running for 60 ns from a 10 uA kick of 0.2 ns, with the buffer's input capacitance (`buffer_cin` of the parameter file) from each tank node to vss and the replica bias at the currents of trim code `code`, which its rows set to 0 and 4. The largest step is `tran_step_cN` of the parameter file, 60 points a cycle at the highest settled frequency that the sizing tool predicts for that code. The deck writes the differential voltage at T over the last 10 ns, and the post script benches/tank_tran.tcl reads it with the measurement that the sizing tool also uses (tools/gyrosize/waveform.tcl). `vpp_mv` is the smallest peak-to-peak of the full cycles between rising crossings about the window's mean. `fosc_ghz` comes from those crossings when the window holds at least five full cycles of 10 mV or more, and is 0 otherwise. `pred_err_pct` is its distance from the tool's `pred_lsf0` for the same corner and code, or 100 for a dead tank.

The project's rows on it are `tank_amplitude` (at least 200 mV at all nine corners at codes 0 and 4), `tank_frequency` (2.2 to 2.8 GHz at tt and code 4) and `tank_prediction` (at most 10% at tt, codes 0 and 4).

Command: `signoff run signoff/gyro_osc.toml`, which runs every point of the three rows (the same figures come from `signoff sim signoff/gyro_osc.toml tank_tran --corner C --at code=N`).

| Corner | Code 0: vpp (mV) | f (GHz) | error (%) | Code 4: vpp (mV) | f (GHz) | error (%) |
|---|---|---|---|---|---|---|
| tt | 139.9 | 1.679 | 2.1 | 207.3 | 2.261 | 2.7 |
| ss_cold | 142.4 | 1.632 | 3.4 | 207.5 | 2.139 | 4.3 |
| ff_hot | 9.4 | dead | 100 | 199.9 | 2.339 | 0.5 |
| ss_hot | 148.5 | 1.347 | 1.2 | 217.6 | 1.850 | 0.6 |
| ff_cold | 125.0 | 2.121 | 1.9 | 191.0 | 2.736 | 3.5 |
| tt_cold | 134.5 | 1.851 | 2.9 | 200.3 | 2.402 | 4.3 |
| tt_hot | 135.3 | 1.507 | 0.4 | 212.6 | 2.075 | 0.5 |
| ss_room | 148.3 | 1.490 | 2.8 | 214.4 | 2.021 | 2.3 |
| ff_room | 127.2 | 1.913 | 0.9 | 198.4 | 2.554 | 2.3 |

`tank_frequency` (2.261 GHz) and `tank_prediction` (at most 2.7% at tt, 4.3% anywhere the tank runs) are met. `tank_amplitude` is missed at every corner at code 0 and at ff_hot, ff_cold and ff_room at code 4, and at ff_hot and code 0 the tank barely starts: the tool predicts a start-up margin of 0.033 there. The row carries its three attempts in signoff/gyro_osc.toml.

## Settled amplitude

The architecture asks for 200 mV at T at codes 0 and 4 at every corner, so that the buffer gives 150 mV with room for mismatch. The first three attempts moved the target and the follower current of one topology and one bias.

1. The sizing tool at a settled 2.5 GHz, with the wiring table of a draft of the compact layout, refused every candidate. Each one that its lumped model tuned to 2.5 GHz broke the start-up margin at ff_hot and code 4 (0.24 to 0.33 against a third) or started no more at ff_hot and code 0. At 2.4 GHz it refused the same way.
2. At 2.3 GHz, with the wiring of a draft of the compact layout, the tool wrote a sizing whose lumped model settled at 179 mV at tt and code 4, at 97 to 186 mV elsewhere at codes 0 and 4, and at 29 mV at ff_hot and code 0. In that model, an ideal source adding 50% to each follower's sink current raised tt and code 4 to 227 mV and 2.54 GHz and tt and code 0 from 116 to 157 mV, but stopped ff_hot and code 0.
3. The sizing committed before this one, at 2.2 GHz, gave 191 to 218 mV at code 4 and 125 to 149 mV at code 0 after extraction, with ff_hot and code 0 at 9 mV.

The linearisation study below shows why. The followers cut off once a cycle, so the sink current and the capacitance on T set the amplitude. The attempts that followed worked on the levers of the architecture's section Margin and amplitude over corners and trim, with the tool's search, bias cell and lumped model of the whole core.

### Levers of margin and amplitude

Each lever below was run through the whole search of the sizing tool at the default target (a settled 2.2 GHz at tt and code 4 in the lumped model of the core) and budget, with `--study`, so that the tool carries its closest candidate through to its figures instead of refusing it. Every run used a copy of tests/cases/gyrosize/gyro_test.wiring as its wiring table, which is the wiring of the earlier compact layout with the followers' emitter nets added. The first four runs give the lumped model at every code (`--all-codes`) and the last at codes 0, 4 and 7. The tables come from `tclsh benches/study_levers.tcl NAME=PARAM ...` on the parameter files that the runs wrote. The least amplitude and output are over the codes run, the least margin over all eight codes from the nodal solve, and the start-up time is from the supply ramp until the output holds 150 mV.

| Lever | Least amplitude at T | Least output | Least margin | Least settled ratio | Latest start-up | Code-7 supply at ff_hot |
|---|---|---|---|---|---|---|
| base | 119.9 mV (ss_cold, code 0) | 112.9 mV (ss_cold, code 0) | 0.228 (ff_hot, code 0) | 1.396 (ff_cold) | never (tt, code 0) | 2.412 mA |
| follower_share | 125.9 mV (ss_cold, code 0) | 118.3 mV (ss_cold, code 0) | 0.228 (ff_hot, code 0) | 1.308 (ff_cold) | never (tt, code 0) | 2.417 mA |
| follower_scale | 130.4 mV (ss_cold, code 0) | 123.7 mV (ss_cold, code 0) | 0.252 (ff_hot, code 0) | 1.386 (ff_cold) | never (tt, code 0) | 2.290 mA |
| ptat | 132.7 mV (ff_cold, code 0) | 124.1 mV (ff_cold, code 0) | 0.256 (ff_hot, code 0) | 1.371 (ff_cold) | never (tt, code 0) | 2.401 mA |
| combined | 130.9 mV (ff_cold, code 0) | 122.5 mV (ff_cold, code 0) | 0.222 (ff_hot, code 0) | 1.336 (ff_cold) | never (tt, code 0) | 2.333 mA |

#### base

Command: `tclsh tools/gyrosize.tcl --target 2.2 --budget 2.5 --name base --all-codes --study --wiring tests/cases/gyrosize/gyro_test.wiring`

| Corner | Least amplitude at T | Least output | Least margin | Settled ratio f(7)/f(0) | Latest start-up | Code-7 supply, oscillating |
|---|---|---|---|---|---|---|
| tt | 134.4 mV (code 0) | 125.3 mV (code 0) | 0.422 (code 0) | 1.560 | never (code 0) | 2.137 mA |
| ss_cold | 119.9 mV (code 0) | 112.9 mV (code 0) | 0.527 (code 0) | 1.497 | never (code 0) | 1.870 mA |
| ff_hot | 135.9 mV (code 0) | 126.1 mV (code 0) | 0.228 (code 0) | 1.584 | never (code 0) | 2.412 mA |
| ss_hot | 123.2 mV (code 0) | 114.7 mV (code 0) | 0.272 (code 0) | 1.582 | never (code 0) | 1.843 mA |
| ff_cold | 128.7 mV (code 0) | 119.8 mV (code 0) | 0.476 (code 0) | 1.396 | never (code 0) | 2.377 mA |
| tt_cold | 126.2 mV (code 0) | 118.2 mV (code 0) | 0.509 (code 0) | 1.426 | never (code 0) | 2.103 mA |
| tt_hot | 132.0 mV (code 0) | 122.9 mV (code 0) | 0.268 (code 0) | 1.587 | never (code 0) | 2.089 mA |
| ss_room | 128.4 mV (code 0) | 120.1 mV (code 0) | 0.431 (code 0) | 1.603 | never (code 0) | 1.891 mA |
| ff_room | 137.7 mV (code 0) | 128.0 mV (code 0) | 0.392 (code 0) | 1.494 | never (code 0) | 2.453 mA |

#### follower_share

Command: `tclsh tools/gyrosize.tcl --target 2.2 --budget 2.5 --name follower_share --follower 0.3 --all-codes --study --wiring tests/cases/gyrosize/gyro_test.wiring`

| Corner | Least amplitude at T | Least output | Least margin | Settled ratio f(7)/f(0) | Latest start-up | Code-7 supply, oscillating |
|---|---|---|---|---|---|---|
| tt | 139.0 mV (code 0) | 129.0 mV (code 0) | 0.463 (code 0) | 1.471 | never (code 0) | 2.145 mA |
| ss_cold | 125.9 mV (code 0) | 118.3 mV (code 0) | 0.607 (code 0) | 1.462 | never (code 0) | 1.881 mA |
| ff_hot | 137.1 mV (code 0) | 126.7 mV (code 0) | 0.228 (code 0) | 1.464 | never (code 0) | 2.417 mA |
| ss_hot | 131.2 mV (code 0) | 121.6 mV (code 0) | 0.297 (code 0) | 1.481 | never (code 0) | 1.843 mA |
| ff_cold | 132.6 mV (code 0) | 122.7 mV (code 0) | 0.530 (code 0) | 1.308 | never (code 0) | 2.374 mA |
| tt_cold | 131.9 mV (code 0) | 123.1 mV (code 0) | 0.576 (code 0) | 1.356 | never (code 0) | 2.110 mA |
| tt_hot | 136.9 mV (code 0) | 126.8 mV (code 0) | 0.281 (code 0) | 1.481 | never (code 0) | 2.093 mA |
| ss_room | 134.8 mV (code 0) | 125.5 mV (code 0) | 0.484 (code 0) | 1.527 | never (code 0) | 1.895 mA |
| ff_room | 140.0 mV (code 0) | 129.5 mV (code 0) | 0.420 (code 0) | 1.395 | never (code 0) | 2.458 mA |

#### follower_scale

Command: `tclsh tools/gyrosize.tcl --target 2.2 --budget 2.5 --name follower_scale --follower-scale 0.8 --all-codes --study --wiring tests/cases/gyrosize/gyro_test.wiring`

| Corner | Least amplitude at T | Least output | Least margin | Settled ratio f(7)/f(0) | Latest start-up | Code-7 supply, oscillating |
|---|---|---|---|---|---|---|
| tt | 145.6 mV (code 0) | 136.5 mV (code 0) | 0.457 (code 0) | 1.592 | never (code 0) | 2.036 mA |
| ss_cold | 130.4 mV (code 0) | 123.7 mV (code 0) | 0.571 (code 0) | 1.543 | never (code 0) | 1.785 mA |
| ff_hot | 148.6 mV (code 0) | 138.4 mV (code 0) | 0.252 (code 0) | 1.613 | never (code 0) | 2.290 mA |
| ss_hot | 140.5 mV (code 0) | 131.2 mV (code 0) | 0.319 (code 0) | 1.629 | never (code 0) | 1.751 mA |
| ff_cold | 136.4 mV (code 0) | 127.7 mV (code 0) | 0.503 (code 0) | 1.386 | never (code 0) | 2.255 mA |
| tt_cold | 136.2 mV (code 0) | 128.4 mV (code 0) | 0.544 (code 0) | 1.439 | never (code 0) | 2.003 mA |
| tt_hot | 147.2 mV (code 0) | 137.5 mV (code 0) | 0.303 (code 0) | 1.626 | never (code 0) | 1.986 mA |
| ss_room | 140.9 mV (code 0) | 132.4 mV (code 0) | 0.477 (code 0) | 1.647 | never (code 0) | 1.799 mA |
| ff_room | 146.9 mV (code 0) | 137.3 mV (code 0) | 0.418 (code 0) | 1.512 | never (code 0) | 2.337 mA |

#### ptat

Command: `tclsh tools/gyrosize.tcl --target 2.2 --budget 2.5 --name ptat --ptat 0.5 --all-codes --study --wiring tests/cases/gyrosize/gyro_test.wiring`

| Corner | Least amplitude at T | Least output | Least margin | Settled ratio f(7)/f(0) | Latest start-up | Code-7 supply, oscillating |
|---|---|---|---|---|---|---|
| tt | 159.1 mV (code 0) | 148.3 mV (code 0) | 0.430 (code 0) | 1.533 | never (code 0) | 2.049 mA |
| ss_cold | 134.4 mV (code 0) | 127.2 mV (code 0) | 0.525 (code 0) | 1.521 | never (code 0) | 1.747 mA |
| ff_hot | 184.5 mV (code 0) | 170.3 mV (code 0) | 0.256 (code 0) | 1.573 | 45.3 ns (code 7) | 2.401 mA |
| ss_hot | 172.0 mV (code 0) | 159.3 mV (code 0) | 0.329 (code 0) | 1.581 | 54.2 ns (code 7) | 1.827 mA |
| ff_cold | 132.7 mV (code 0) | 124.1 mV (code 0) | 0.454 (code 0) | 1.371 | never (code 0) | 2.211 mA |
| tt_cold | 136.6 mV (code 0) | 128.3 mV (code 0) | 0.498 (code 0) | 1.410 | never (code 0) | 1.956 mA |
| tt_hot | 180.5 mV (code 0) | 167.2 mV (code 0) | 0.310 (code 0) | 1.584 | 48.9 ns (code 7) | 2.080 mA |
| ss_room | 154.9 mV (code 0) | 145.0 mV (code 0) | 0.453 (code 0) | 1.591 | never (code 0) | 1.809 mA |
| ff_room | 159.9 mV (code 0) | 148.6 mV (code 0) | 0.387 (code 0) | 1.443 | never (code 0) | 2.354 mA |

#### combined

Command: `tclsh tools/gyrosize.tcl --target 2.2 --budget 2.5 --name gyro_osc --follower-scale 0.8 --ptat 0.5 --degeneration 20 --buffer-pad 0 --study --wiring tests/cases/gyrosize/gyro_test.wiring`

| Corner | Least amplitude at T | Least output | Least margin | Settled ratio f(7)/f(0) | Latest start-up | Code-7 supply, oscillating |
|---|---|---|---|---|---|---|
| tt | 159.5 mV (code 0) | 148.8 mV (code 0) | 0.380 (code 0) | 1.528 | never (code 0) | 2.008 mA |
| ss_cold | 135.0 mV (code 0) | 127.9 mV (code 0) | 0.471 (code 0) | 1.518 | never (code 0) | 1.716 mA |
| ff_hot | 183.0 mV (code 0) | 169.1 mV (code 0) | 0.222 (code 0) | 1.556 | 48.4 ns (code 7) | 2.333 mA |
| ss_hot | 168.2 mV (code 0) | 155.8 mV (code 0) | 0.275 (code 0) | 1.579 | 58.0 ns (code 7) | 1.777 mA |
| ff_cold | 130.9 mV (code 0) | 122.5 mV (code 0) | 0.415 (code 0) | 1.336 | never (code 0) | 2.165 mA |
| tt_cold | 138.0 mV (code 0) | 129.7 mV (code 0) | 0.449 (code 0) | 1.384 | never (code 0) | 1.921 mA |
| tt_hot | 177.1 mV (code 0) | 164.1 mV (code 0) | 0.263 (code 0) | 1.574 | 52.5 ns (code 7) | 2.020 mA |
| ss_room | 155.8 mV (code 0) | 145.9 mV (code 0) | 0.397 (code 0) | 1.601 | never (code 0) | 1.773 mA |
| ff_room | 159.7 mV (code 0) | 148.7 mV (code 0) | 0.347 (code 0) | 1.414 | never (code 0) | 2.307 mA |


The other levers were run as far as the time of this change allowed.

- Longer loads (`--load-length 2.5`) were refused by the search: no candidate reached the small-signal target of 2.973 GHz at tt and code 4, because the load's drain capacitance adds to C3.
- Follower degeneration at 100 Ohm (with `--ptat 0.5 --follower-scale 0.8 --buffer-pad 0`) was refused the same way, at 2.2 GHz and at 2.3 GHz. At 40 Ohm the search kept one candidate, which settled at 137 mV at tt and code 4 after tuning, against 235 mV for the same levers at 20 Ohm, and the run was stopped there. Degeneration lowers the follower's effective gm and so f0 and the margin, and at this target it costs more than the I_s / gm2 it buys.
- The buffer's own input capacitance in place of the padding (`--buffer-pad 0`) ran only inside the combined run. Its run alone and a run with a fixed Rf length (`--rf-length 4`, for x against the margin) were stopped before their figures to free the machine for the committed sizing, so they have no table.

The follower current apart from the pair's helps a little. A share of 0.3 on top of the follower's own code-0 current raises the least amplitude at T from 119.9 to 125.9 mV and costs the settled ratio (1.308 at ff_cold against 1.396), as finding 29 of the design review expects. Followers at 0.8 of the pair's current at code 7 raise it to 130.4 mV and the least margin from 0.228 to 0.252, because the pair can then carry more current for the same supply. A PTAT share of 0.5 raises the least amplitude to 132.7 mV and moves the weakest corner from hot to cold: ff_hot and code 0 settles at 184.5 mV against 135.9 mV in the base run, while ss_cold stays near 134 mV, because the cold corners lose a third of the PTAT part. It costs code-7 supply at the hot corners, 2.401 mA at ff_hot in the oscillating core. Code 0 has the least amplitude at every corner in every run, as A M = (I_s / gm2) x predicts, since x follows omega.

The target itself is the strongest lever, as A M = (I_s / gm2) x with the sink limit I_s / (omega C_T) leads one to expect. `make size TARGET_GHZ=2.0 NAME=other`, run as its recipe's command with `--jobs 2`, searched without any lever. Its closest candidates at trim ratios of 2.25 and 2.5 settled at 172.3 and 190.0 mV at T and 162.0 and 180.0 mV at the output at their weakest point (ss_cold, code 0), with a settled ratio of at least 1.527, and were still refused, with 12 and 17 budgets broken, among them the start-up time at ss_hot and code 7 (52.4 and 52.6 ns). The run was stopped at the third trim ratio to free the machine, so its final answer was not seen. A core at 2.0 GHz sits at the floor of the specification's f0 row and under the 2.2 GHz of `tank_frequency`, so the committed tank keeps the 2.2 GHz target.

The combined run, `--follower-scale 0.8 --ptat 0.5 --degeneration 20 --buffer-pad 0`, is the committed tank. Its 20 Ohm emitter resistor is the least that the tool draws (0.5 um of rppd at 10 um), because the schematic and the layout need a resistor there. At code 4 it keeps 200 mV at T and 170 mV at the output at every corner in the lumped model, and at code 0 it reaches 130.9 to 183.0 mV at T. No run reaches 200 mV at T at code 0 at any corner, and every run misses the start-up time at code 0 at most corners, because its output never holds 150 mV.

## Linearisation study

Without an amplitude loop the tank settles where a nonlinearity stops its growth, and it runs well below its small-signal resonance. The study finds which element does this. It runs copies of the tank netlist, each with one element made linear or ideal, free-running with the bias, buffer load and kick of `tank_tran` at tt and trim code 4, with gear integration, a 2 ps largest step and 60 ns. The amplitude is the smallest cycle peak-to-peak of the differential voltage at T in the last 10 ns, and the frequency comes from the rising crossings of that window, both by the measurement of `tank_tran`. The cycles are counted about the window's own mean, because a copy with one follower linear holds its two halves at different DC levels.

A linear transistor is replaced by its small-signal equivalent at its own operating point. An .op of the same deck gives the voltages at its pins, and the device alone, held at those voltages, gives its admittances from an .ac at 2 GHz. From these come gm, r_pi, the output conductance, C_be, C_bc, the collector-substrate capacitance and the small reverse conductance. They are taken at the pins and include the emitter, base and collector resistances. Fixed sources carry the DC collector and base currents, and the linear branches act only on the deviation from the operating point. Each sensing unit and each follower gets its own equivalent.

For ideal bases, B and Y of both halves are held at their operating-point voltage by an ideal source through 10 uH and 3.3 kOhm in series. Cc, Cx and the bias resistors stay. The inductor's reactance at the tank frequency is about 100 kOhm, and it still carries the rectified current within a few nanoseconds. Without the resistor the inductor rang with the base node near 50 MHz, and the copy squegged. A choke of 1 H would hold nothing, because over 60 ns it carries only its initial current.

Every copy also runs the small-signal calculation of `tank_ac` on itself. Each copy's resonance stays within 1% and its conductance within 6% of the tank as drawn, so the copies differ at large signal only.

Command: `make study-linear` for the extracted tank, after `make netlist layout` and `signoff extract signoff/gyro_osc.toml gyro_tank`, and `make study-linear STUDY=schematic` for the schematic. The script prints the table with the small-signal figures, the mean shift of B and Y, and the devices that leave their range in the last 10 ns, and writes it to build/study_linear/.

For the committed sizing, `make study-linear` on its extracted tank gave:

| Copy | Amplitude (mV pp) | Frequency (GHz) | below fres |
|---|---|---|---|
| as drawn | 207 | 2.268 | 23% |
| sensing pair linear | 200 | 2.335 | 21% |
| follower a linear | 247 | 2.303 | 22% |
| follower b linear | 244 | 2.310 | 22% |
| both followers linear | 630 | 2.742 | 8% |
| AC-coupled bases ideal | 217 | 2.230 | 25% |

The small-signal resonance of every copy lies between 2.96 and 2.97 GHz. The drawn tank's followers cut off once a cycle, and with both linear the amplitude triples and the drop falls from 23% to 8%, where the sink on tp reaches 99 mV. The pair and the bases move the amplitude by 5% at most.

The tables below are of the previous sizing (Rf 1 x 4 um, C1 9 um, CT 11.44 um, 198.7 uA in each follower) on the first layout, which the study was first run on, and the discussion after them refers to those runs.

| Copy | Extracted: amplitude (mV pp) | frequency (GHz) | below fres | Schematic: amplitude (mV pp) | frequency (GHz) | below fres |
|---|---|---|---|---|---|---|
| as drawn | 134 | 1.377 | 20% | 145 | 1.560 | 38% |
| sensing pair linear | 131 | 1.417 | 18% | 151 | 1.539 | 39% |
| follower a linear | 183 | 1.356 | 21% | 261 | 1.450 | 43% |
| follower b linear | 182 | 1.361 | 21% | 259 | 1.462 | 42% |
| both followers linear | 476 | 1.619 | 6% | 648 | 2.288 | 10% |
| AC-coupled bases ideal | 136 | 1.380 | 20% | 186 | 1.287 | 49% |

The small-signal resonance is 1.73 GHz for the extracted tank and 2.53 GHz for the schematic. No copy grows without bound. The as-drawn rows are the study's own runs at a 2 ps step.

The followers set the amplitude. In the tank as drawn each follower cuts off once a cycle, its current falling to about 1% of its 206 uA, so only the sink pulls T down. The settled 134 mV is 34 mV peak a side, close to the architecture's estimate of 25 to 30 mV from the sink current. With one follower linear the other still cuts off, and the amplitude rises by a third on the extracted tank. With both linear it rises to 476 mV, and no device leaves its range in the extracted tank, since the least current in a sensing unit is still 21% of its own. These runs do not show what holds the amplitude there. The likeliest candidate is the pair's compression at the larger swing, which a copy with the pair and both followers linear would settle. On the schematic the sinks are down to 94 mV at 648 mV.

The followers also set most of the frequency drop. With both linear the drop falls from 20% to 6% on the extracted tank and from 38% to 10% on the schematic. A single linear follower does not move the frequency, because the other one still cuts off.

The sensing pair sets neither. Made linear, it changes the amplitude by less than 5% and the frequency by less than 3%, as the 97.6% gm at 22 mV peak predicted. The AC-coupled bases do not matter on the extracted tank, where Q1's base moves by 4 mV and Y by -24 mV over the run. On the schematic, which swings harder, holding them raises the amplitude by a quarter and lowers the frequency.

The bases' DC has not settled after 60 ns. The same study over 300 ns (`tclsh benches/study_linear.tcl extracted --stop 300`, and `schematic` likewise) gives the figures below.

| Copy | Extracted: amplitude (mV pp) | frequency (GHz) | Schematic: amplitude (mV pp) | frequency (GHz) |
|---|---|---|---|---|
| as drawn | 141 | 1.363 | 187 | 1.290 |
| sensing pair linear | 136 | 1.408 | 177 | 1.407 |
| follower a linear | 206 | 1.325 | dead | |
| follower b linear | 205 | 1.328 | dead | |
| both followers linear | 489 | 1.627 | 629 | 2.304 |
| AC-coupled bases ideal | 136 | 1.383 | 171 | 1.384 |

The extracted tank moves by 5% in amplitude and 1% in frequency, and the conclusions above stand for it. The schematic as drawn drifts to 187 mV and 1.29 GHz as its Y and T rise. There the followers still set the amplitude and the drop, but the 60 ns figures for the pair and the bases do not hold. Over 300 ns the linear pair raises the frequency by 9%, and the ideal bases lower the amplitude instead of raising it. With one follower linear the schematic dies near 160 ns, because the two halves' DC levels part. The clipping follower's T rises by about 0.3 V, and Q1's base falls to 0.87 V.

## Run times

Each time is of the whole `signoff sim` command for one extracted 60 ns `tank_tran` at tt and code 4 on one thread, against the architecture's budget of about 45 s a transient.

| Layout and step | Wiring resistors | Wall time | Load on the machine |
|---|---|---|---|
| first layout, 2 ps step | 983 | 149 s | none |
| first layout, 60 points a cycle (6.5 ps) | 983 | 52.6 s | load average about 3 |
| compact layout, 2 ps step (previous sizing) | 469 | 127 s | load average 6 to 7 |
| compact layout, 60 points a cycle (6.3 ps), committed sizing | 513 | 40.6 s | none |

Command: `time signoff sim signoff/gyro_osc.toml tank_tran --corner tt --at code=4` (the first row with the bench before it took a code and a step, `--corner tt` alone). The step brought the first layout's transient to about a third, and the compact layout cut the cost of a step by about a fifth. At 2 ps, 4 ps and 6.5 ps the first layout's transient gave the same amplitude within 0.1% and frequency within 0.05%.

## Layout

The layout is drawn by layout/gyro_tank.tcl from the same sizing file, with the npn13G2 cells read from the kit's primitive library. It is built in four zones, stacked from the bottom, each mirrored about the axis so that the halves see the same wiring.

| Zone | Devices | Plates over them |
|---|---|---|
| bottom | Rb and Rd in one array on each side, turned on its side | Cc |
| second | the sinks at the axis and the tail devices outside them, in one row | Ct pair over the sinks, C1 over the tail devices |
| middle | Q2a, dummy, Q1a1, Q1b1, Q1b2, Q1a2, dummy, Q2b in one row, with Rf beside C1 and Re above Rf, beside each follower | none |
| top | loads at the axis in one n-well with SG and SC above them, Ry, SY and Rs stacked beside them, Rs above Cx | Cx over Ry |

Each plate lies over devices of its own net or of an AC ground, so that no gyrator net runs under a plate of another net. Each bottom plate is reached by a short via stack from the drain, the emitter bar or the chain end below it. The tank node runs on Metal5 from the Ct plate over the npn row to the column beyond the follower, and drops there past the foot of Re to the head of Rf. Re hangs in that column from the height of the follower's emitter, which reaches its head on Metal2 under the tank node's arm, so the tank node gains no wire for Re. Where Rf stands too tall for that, Re sits on Rf and the npn zone grows to hold it. Rf's other end reaches the Cc top plate on TopMetal1. The pair bases leave the npn row downward, land on the C1 top plate on TopMetal1, and drop from there to a tab of the Cc bottom plate. The collectors rise from the npn row into the load drains, which sit between two source strips, and a TopMetal1 strap joins the drain to the Cx top plate and to the inner end of Rs. Rs lies under no plate, at least 1 um beyond the edge of Cx. The two Cc plates stand against the outer edge, because facing each other 0.6 um apart they coupled the two pair bases by over 2 fF.

SG and SC stand just above the load well. G rises on Metal2 from the load's gate contact to the servo gate bus, and SC's drain strip lies under that riser, so the clamp switch adds no wire to G. SC's source is strapped on Metal1 to the inner side of the Rs guard ring, and where Rs stands higher than the load, SC is raised along the riser to meet it. The clamp line joins the two SC gates on Metal1 above the por line and carries the label of the port `clamp`. Ry is packed up under SY and Rs. With Ry at the foot of the zone instead, its vbq2 line ran 13 um further along the servo gate track, which added 0.26 fF on G and 47 extracted resistors. A Metal1 strap along the foot of the zone takes vdd from the load ring to the follower collectors.

The sensing pair sits in the order above, so that Q1a and Q1b share a centroid. The dummies have every terminal on vss, and LVS drops them. The row's substrate ring is tied at its ends and in its middle. The sinks share one substrate tie at the axis, and each tail device has one on its outer side. The lower arrays are tied by a strip at their outer end, and Ry and Rs keep the kit's guard ring. The latch-up tie distance (LU.b, 20 um from an N+ area outside a well to a substrate tie) and the spacing beside wide lines are rules of the kit's deck that the sign-off's DRC runs, so the project keeps no script of its own for them. A one-off KLayout query of the N+ Activ outside pSD and n-well against the contacted pSD ties, not kept in the project, finds every point of every N+ area within 10.3 um of a tie for the committed sizing and within 11.8 um for each of the sizings in the tables below. The farthest areas are the sinks and tail devices. The ties of the npn row, of the sinks and tails and of the lower arrays are short strips, and the gates of each tail device reach the vbn bus once, since a tie along the whole npn ring and guard rings around every transistor split vss into hundreds of extracted pieces. The sinks' gates are joined across the axis by a short Metal2 link between their inner gate vias, which carries the label of the port `vbs`.

With `ct_side` 0 in the sizing, neither CTA nor CTB is drawn, and the schematic leaves both out of its netlist through their `spice_ignore` attribute, which reads the sizing array. The netlist of such a sizing holds 64 devices against 66.

### Wiring after extraction

Commands: `make netlist layout` and `signoff extract signoff/gyro_osc.toml gyro_tank`, on the earlier layout script ("before") and on this one ("after"), both with the previous sizing (Rf 1 x 4 um, C1 9 um, CT 11.44 um), before the tool sized the tank with this layout's wiring. The resistors are the `Rw` lines of build/extracted/gyro_tank.spice. The capacitance of a net is the sum of its `Cw` lines to every other net.

| Net | Resistors before | Resistors after |
|---|---|---|
| vss | 681 | 222 |
| vbn | 102 | 96 |
| vdd | 24 | 38 |
| tail | 24 | 15 |
| tp, tn, each | 14 | 10 |
| ga, gb, each | 9 | 9 |
| all others | 62 | 60 |
| total | 939 | 469 |

| Net | Wiring capacitance before (fF) | After (fF) |
|---|---|---|
| tp, tn | 30.6, 30.8 | 17.4, 17.4 |
| ma, mb | 11.9, 11.9 | 6.8, 6.8 |
| ba, bb | 29.4, 29.2 | 19.3, 18.9 |
| xa, xb | 23.3, 22.1 | 13.6, 12.3 |
| ya, yb | 15.0, 15.0 | 10.4, 10.4 |
| tail | 39.6 | 24.7 |

With the previous sizing the cell measured 59.4 x 79.9 um (4745 um2), against 56.3 x 65.8 um (3706 um2) before. With the committed sizing it measures 4579 um2 (`signoff run signoff/gyro_osc.toml`, figure `gyro_tank.area_um2`), and its extraction holds 524 wiring resistors. The zones hold the plates over ground-like devices only, which costs that area. Some of what remains is not wiring that can be shortened: the Cc, Cx, Ct and C1 bottom plates to the substrate, the fringe between each top and bottom plate, and the drain strips of the sinks, tails and loads beside their own gates.

On the extracted tank of the previous sizing, `tank_ac` gave the figures below; those of the committed sizing are in the section Small-signal resonance.

Command: `signoff sim signoff/gyro_osc.toml tank_ac --corner C`.

| Corner | fres before | gres before | fres after | gres after |
|---|---|---|---|---|
| tt | 1.74 GHz | -0.79 mS | 2.02 GHz | -3.27 mS |
| ss_cold | 1.78 GHz | -1.06 mS | 2.05 GHz | -4.15 mS |
| ff_hot | 1.62 GHz | -0.25 mS | 1.89 GHz | -1.95 mS |

The before figures are those of the first layout with the previous sizing.

### Wires at the npn13G2 terminals

Magic's resistance extraction gives no resistance to the wire between an npn13G2 and the rest of its net. Each transistor terminal is joined to the net's root node, which lies at a port label or at a terminal of another device, and the net's wiring resistors start from there. In the extracted tank below, the root of xa and xb lies at the inner end of Rs, that of ba and bb at the end of Rb, that of ya and yb at the end of Ry, that of tail at Q1a1, and that of ea and eb at the follower's own emitter, so Magic does give the follower emitter's Metal2 run to the head of Re its resistance (5.1 Ohm). These roots were read from the node names and coordinates of Magic's resistance network for this layout.

The script layout/hbt_wires.py estimates the missing resistance from the layout. For each terminal of each npn13G2 it finds the drawn path of least resistance from the transistor's terminal metal to the nearest contact of another device (a contact on gate poly, which includes the heads of rppd and rhigh, or on the active area of a MOS), a MIM plate, a port label or a terminal of another npn13G2. It adds the sheet resistance of each metal along the path and the resistance of each via array. With `--past-hbt` the path runs past the other npn13G2 to the nearest other device or port. The script prints one line for each terminal, with the path and its end, and it fails on a missing or unreadable GDS, a missing npn13G2 cell or terminal label, and a terminal whose wire reaches nothing.

The script reads the sheet and via resistances from the kit's typical interconnect technology file (ITF) and the layer numbers from the kit's KLayout layer table. The values are the targets of the SG13G2 Process Specification Rev. 1.2, sections 2.13 and 2.14.

| Layer | Resistance |
|---|---|
| Metal1 | 110 mOhm a square |
| Metal2 to Metal5 | 88 mOhm a square |
| TopMetal1 | 18 mOhm a square |
| TopMetal2 | 11 mOhm a square |
| Via1 to Via4 | 9 Ohm a cut |
| TopVia1 | 2.2 Ohm a cut |
| TopVia2 | 1.1 Ohm a cut |

These values hold at 27 C, and the runs below use them at every corner. The specification gives the metals a temperature coefficient of 3400 to 3800 ppm/K (section 2.13), so at ff_hot (125 C) the metal is about a third more resistive and at ss_cold (-40 C) about a quarter less. It gives no coefficient for the vias.

The count is an approximation. Each layer's wire is cut into horizontal slabs, and between two points of a slab of width w and height h the path counts |dx|/h + |dy|/w squares. A straight strip therefore gives exactly its length over its width, and the corner square of a bend counts about one half. Where a narrow wire crosses a wider one, the crossing counts less than a square. Cuts of one via layer within 0.6 um of each other that join the same two wires form one array, whose resistance is that of one cut divided by their number. The path ends at the first contact of a device that it reaches, not at the middle of the device's contact row. Parallel branches are not combined, so where a wire splits and joins again the figure is that of the better branch alone. Where several transistors share a wire up to their end, each terminal is given the whole shared stretch.

#### Estimated resistances

Command: `make hbt-wires`, which runs `$PYTHON_EXE layout/hbt_wires.py build/gds/gyro_tank.gds` (and with `HBT_WIRES_FLAGS=--past-hbt` for the last column). The figures of this section and the next are of the tank drawn by layout/gyro_tank.tcl as of commit cdc95b7 from the test sizing (gyro_test sizing, written by tests/cases/gyrosize/make_sizing.tcl on the branch tests, which is the committed sizing with Re 2 x 2 um and the bias cell's new keys), with its wiring table gyro_test wiring. The runs were made in a scratch copy of the project that held these two files as sizing/gyro_osc.tcl and sizing/gyro_osc.wiring, and the benches read the committed sizing/gyro_osc.param. That layout passes DRC, LVS (74 devices, 11 ports) and PEX (347.6 fF and 560 wiring resistors) in `signoff run signoff/gyro_osc.toml --only drc,lvs,pex`. The dummies QDa and QDb have every terminal on vss and are left out.

| Device | Terminal | Drawn path | Resistance | Past other npn13G2 |
|---|---|---|---|---|
| Q1a1 | C | Via1 x4, Metal2 3.8 sq, Via2 x4, Metal3 27.1 sq, Via2 x6, Via1 x48, Metal1 0.6 sq to the drain of MPa | 9.0 Ohm | 9.0 Ohm |
| Q1a1 | B | Via1 x4, Metal2 2.6 sq, Via2 x4, Metal3 40.5 sq, Via3 x4, Via4 x4, Metal5 0.6 sq, TopVia1 x2, TopMetal1 1.9 sq to the C1a top plate | 14.0 Ohm | 14.0 Ohm |
| Q1a1 | E | Metal2 5.6 sq to the emitter of Q1b1 | 0.5 Ohm | 8.5 Ohm, to the C1a bottom plate |
| Q1a2 | C | as Q1a1, with Metal3 45.1 sq | 10.6 Ohm | 10.6 Ohm |
| Q1a2 | B | Via1 x4, Metal2 2.6 sq, Via2 x4, Metal3 63.0 sq, Via2 x4, Metal2 2.6 sq, Via1 x4 to the base of Q1a1 | 15.1 Ohm | 19.6 Ohm, to the C1a top plate |
| Q1a2 | E | as Q1a1, to the emitter of Q1b2 | 0.5 Ohm | 8.5 Ohm, to the C1b bottom plate |
| Q1b1, Q1b2 | C | Via1 x4, Metal2 26.0 sq, Via1 x4 to the other unit's collector | 6.9 Ohm | 12.8 and 11.0 Ohm, to the drain of MPb |
| Q1b1, Q1b2 | B | Via1 x4, Metal2 27.9 sq, Via1 x4 to the other unit's base | 7.1 Ohm | 17.8 and 15.9 Ohm, to the C1b top plate |
| Q1b1, Q1b2 | E | Metal2 5.6 sq to the emitter of Q1a1 or Q1b1 | 0.5 Ohm | 9.0 Ohm, to a C1 bottom plate |
| Q2a, Q2b | C | Via1 x4, Metal2 3.9 sq, Via1 x4, Metal1 145.4 sq to the vdd label | 20.9 Ohm | 20.9 Ohm |
| Q2a, Q2b | B | Via1 x4, Metal2 26.9 sq, Via2 x4, Via3 x4, Via4 x4, Metal5 8.4 sq to the Cx bottom plate | 12.2 Ohm | 12.2 Ohm |
| Q2a, Q2b | E | Metal2 6.2 sq, Via1 x10, Metal1 0.4 sq to the head of Re | 1.5 Ohm | 1.5 Ohm |

Every Via1 to Via4 crossing on these paths holds at least three cuts and every TopVia1 crossing two, and the follower emitter reaches Re on Metal2 alone, so it falls to 1.5 Ohm. The largest figure left is the follower collector's, of which 16 Ohm is the Metal1 vdd strap to the label at the axis. On the layout before the via arrays, with single 9 Ohm cuts, the follower emitter took 22.3 Ohm and all the wires together lowered fres by 4.5 to 5.3% and the settled frequency by 3.9%.

#### Effect on the tank

For the effect, each estimated resistance is put in series with its terminal in a copy of the extracted netlist (build/extracted/gyro_tank.spice), and the bench decks that `signoff sim` writes for `tank_ac` at tt, ss_cold and ff_hot and for `tank_tran` at tt and code 4 are run in ngspice with and without them, one thread each and two at a time. The transient is measured by the bench's own post script. The run without the wires reproduces the figures of `signoff sim` on this layout (2.1325 GHz and -0.9254 mS at tt, and 1.6387 GHz and 289.94 mV, within 0.02 mV). With this sizing the tank settles under the 2.2 GHz floor of `tank_frequency`, because the committed bench parameters were not sized for the emitter resistors, so `signoff sim` reports that row missed and the study uses its decks all the same.

| Bench | Corner | Figure | Without | With | Change | Emitters only | Bases only | Collectors only | Q2 emitters only | Past other npn13G2 |
|---|---|---|---|---|---|---|---|---|---|---|
| `tank_ac` | tt | fres | 2.1325 GHz | 2.1251 GHz | -0.35% | -0.15% | -0.11% | -0.09% | -0.10% | -1.22% |
| `tank_ac` | tt | gres | -0.9254 mS | -0.9261 mS | -0.08% | +0.33% | -0.23% | -0.17% | +0.20% | +2.04% |
| `tank_ac` | ss_cold | fres | 1.9735 GHz | 1.9666 GHz | -0.35% | -0.15% | -0.12% | -0.09% | -0.10% | -1.24% |
| `tank_ac` | ss_cold | gres | -1.0448 mS | -1.0455 mS | -0.06% | +0.29% | -0.20% | -0.16% | +0.18% | +1.69% |
| `tank_ac` | ff_hot | fres | 2.2315 GHz | 2.2239 GHz | -0.34% | -0.16% | -0.10% | -0.09% | -0.11% | -1.17% |
| `tank_ac` | ff_hot | gres | -0.6269 mS | -0.6279 mS | -0.15% | +0.40% | -0.33% | -0.21% | +0.21% | +2.87% |
| `tank_tran` | tt, code 4 | vpp | 289.93 mV | 290.51 mV | +0.20% | +0.06% | +0.11% | +0.03% | +0.02% | +0.68% |
| `tank_tran` | tt, code 4 | fosc | 1.6387 GHz | 1.6341 GHz | -0.28% | -0.11% | -0.11% | -0.06% | -0.08% | -0.91% |

Commands: `make hbt-wires` for the columns Without, With and Change, after which `tclsh layout/hbt_wires_effect.tcl --terminals E --out build/hbt_wires_E` (B and C likewise) gives the columns of one terminal, `tclsh layout/hbt_wires_effect.tcl --terminals E --devices Q2A,Q2B --out build/hbt_wires_q2e` the follower emitters, and `make hbt-wires HBT_WIRES_FLAGS=--past-hbt` the last column. Each prints its table and writes it to table.md in its folder. A run takes about 3.5 minutes.

With the estimated wires every figure moves by 0.35% or less, which is within the 1% that leaves them out of the sizing tool's wiring table. No terminal needs a series resistance there.

Traced past the other npn13G2, the wires lower fres by 1.2% at every corner, weaken gres by 1.7 to 2.9% and lower the settled frequency by 0.9%, so that bound is past 1%. Run one terminal at a time (`tclsh layout/hbt_wires_effect.tcl --past-hbt --terminals E --out build/hbt_wires_past_E`, B and C likewise), the emitters carry the shift. Alone they lower fres by 0.94 to 0.97% and weaken gres by 2.1 to 3.5%, while the bases move no figure by more than 0.40% and the collectors none by more than 0.25%. A wiring table that took this bound would need 8.5 Ohm in series with the emitters of Q1a1 and Q1a2, 9.0 Ohm with those of Q1b1 and Q1b2 and 1.5 Ohm with each follower emitter. Each of the four sensing paths runs the whole tail stretch to a C1 bottom plate, which the four units share and which Magic already extracts from the root of tail at Q1a1, so the bound gives every unit a wire that in the drawn tank carries the current of all four.

The emitter and Q2 emitter columns count the follower emitter's run twice, since Magic already gives it 5.1 Ohm from the root at the emitter. The bases and collectors join the extracted netlist at the ends of Rb, Ry and Rs, which Magic reaches through its own wire from the plates and the load drain, so their columns count that wire and the estimate both. Every column is therefore an upper bound.

#### Via arrays over the sizing range

The via arrays at the npn13G2 terminals were checked with twelve sizings that stretch the keys that layout/gyro_tank.tcl reads. The script tests/cases/layout/make_sizings.tcl writes them beside itself from the committed sizing, with the test sizing's Re where the committed one has none. Each was drawn and checked in a scratch copy of the project with the commands below, and every one passes DRC, LVS and PEX.

    tclsh tests/cases/layout/make_sizings.tcl
    rm -rf build/netlist build/gds build/mag
    make SIZING=tests/cases/layout/CASE.tcl build/netlist/gyro_tank.spice layout
    signoff run signoff/gyro_osc.toml --only drc,lvs,pex

| Case | Changed keys | DRC | LVS | PEX wiring | Area |
|---|---|---|---|---|---|
| re_short | re_w 1, re_l 0.5 | pass | pass | 345.7 fF | 4579 um2 |
| re_wide | re_w 3, re_l 6 | pass | pass | 354.1 fF | 4677 um2 |
| re_narrow | re_w 0.5, re_l 12 | pass | pass | 355.4 fF | 4961 um2 |
| re_largest | re_w 3, re_l 12 | pass | pass | 365.7 fF | 5046 um2 |
| small_devices | rf_w 1, rf_l 2, load_w 20 | pass | pass | 332.7 fF | 4507 um2 |
| large_devices | rf_w 2, rf_l 8, load_w 60, load_ng 4, load_l 1 | pass | pass | 357.2 fF | 4759 um2 |
| large_caps | cc_side 30, c1_side 14, cx_side 25, ct_side 40 | pass | pass | 503.6 fF | 14958 um2 |
| small_caps | cc_side 15, c1_side 5, cx_side 8, ct_side 0 | pass | pass | 320.3 fF | 4206 um2 |
| wide_sinks | sink_w 40, sink_ng 2, sink_l 2, load_l 3, load_w 30 | pass | pass | 376.9 fF | 5800 um2 |
| narrow_sinks | sink_w 10, sink_ng 8, sink_l 0.5 | pass | pass | 316.7 fF | 4507 um2 |
| long_loads | load_l 2.8 | pass | pass | 362.6 fF | 4887 um2 |
| mixed | re_w 1.5, re_l 4, rf_w 1, rf_l 5, c1_side 9, ct_side 12, load_w 40, load_ng 4 | pass | pass | 367.2 fF | 5383 um2 |

Four of these cases failed on the first drawing and were mended in layout/gyro_tank.tcl. An Re of 0.5 um (re_short) left the Metal2 of the second Via1 row on its head 0.185 um from the pad on its foot, so a head that short keeps the kit's row alone. A load drain whose Via2 pads stood 0.19 um beside a collector strip of Q1b (large_devices) left a Metal2 notch, which is now filled, and long_loads holds the fill at 0.09 um. A load drain beyond the collector bus of Q1b1 and Q1b2 left those collectors unjoined to it (wide_sinks, load_l 3), and the bus now runs out to the nearest drain. A sink gate of 0.5 um (narrow_sinks) left the kit's gate via pads under the least Metal2 area, and they are now joined on Metal2. The last two failures were there before the via arrays too.

### Transient run time

Command: `time signoff sim signoff/gyro_osc.toml tank_tran --corner tt`, run one after the other on the same machine, with a load average of 6 to 7 from other work, on the bench text whose SHA-1 is 0dc61b68.

| Layout | Wall time | vpp at T | Frequency |
|---|---|---|---|
| before | 144.8 s | 145.0 mV | 1.329 GHz |
| after | 127.1 s | 170.0 mV | 1.283 GHz |

Each Newton step costs less than before, but the stronger tank swings further and takes more steps, so the run is only 12% shorter at a 2 ps step. The bench's step from the period closes the rest (section Run times).

### Sign-off of the layout

Commands: `make -B netlist layout SIZING=FILE` and `signoff run signoff/gyro_osc.toml --only drc,lvs`, with a scratch sizing file for each row that takes every key not in the table from the committed sizing. The committed sizing passes drc, lvs and pex in `signoff run signoff/gyro_osc.toml --only drc,lvs,pex`.

| Sizing | rf_w x rf_l | c1, ct, cx, cc side | load_w, ng | sink_w, ng | drc | lvs | Area |
|---|---|---|---|---|---|---|---|
| previous sizing | 1 x 4 | 9, 11.44, 18, 25 | 40, 2 | 40, 8 | pass | pass | 4745 um2 |
| small | 1 x 2 | 5, 4, 8, 15 | 20, 2 | 10, 2 | pass | pass | 3492 um2 |
| large | 2 x 8 | 14, 40, 25, 30 | 80, 4 | 40, 8 | pass | pass | 14958 um2 |
| no Ct | 2 x 2 | 14, 0, 25, 15 | 80, 2 | 10, 8 | pass | pass | 6316 um2 |
| mixed | 1 x 8 | 5, 40, 8, 30 | 20, 4 | 40, 2 | pass | pass | 10881 um2 |
| odd fingers | 1.5 x 5 | 9, 20, 14, 22 | 50, 2 | 25, 5 | pass | pass | 6604 um2 |

The committed sizing was also checked in the same way with each change below, and drc and lvs pass for all of them.

| Change to the committed sizing | Area |
|---|---|
| pre_c_w 0.5 | 4579 um2 |
| pre_g_w 0.5, pre_c_w 1 | 4579 um2 |
| pre_g_w 1, pre_c_w 4 | 4645 um2 |
| load_ng 4, no hold_* keys | 5062 um2 |
| cx_side 8 | 4530 um2 |
| cx_side 25 | 5398 um2 |

Where the loads set the height of the top zone, as in the rows no Ct and odd fingers, the clamp line above the por line makes that zone about 1.4 um taller than the earlier script drew it from the same sizing.
