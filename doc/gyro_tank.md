# gyro_tank

`gyro_tank` is the quasi-differential active-inductor tank of the oscillator. Each half is a degenerated gyrator (Negative resistance generation in degenerated gyrator, Section II). The sensing transistor Q1 is driven from the tank node T through Rf and Cc, so it sees only the voltage across C1, and its collector X drives the follower Q2 back onto T through Cx. The two Q1 emitters share one NMOS tail, which forces the halves into anti-phase. The tank presents a negative differential conductance at its small-signal resonance and oscillates with no cross-coupled pair.

The sizes in this datasheet are those of sizing/gyro_osc.tcl, which the sizing tool writes for the default target of 2.5 GHz and 2.5 mA (doc/gyrosize.md). Every figure below was taken with that sizing.

## Ports

| Port | Direction | Function |
|---|---|---|
| `vdd` | supply | 1.2 V |
| `vss` | supply | ground and substrate |
| `tp`, `tn` | inout | tank nodes, emitters of Q2a and Q2b |
| `vbn` | input | gate bias of the NMOS tail and sinks |
| `vbq1` | input | base bias of the sensing pair, through Rb |
| `vbq2` | input | base bias of the followers, through Ry |

The ports `vbp` and `por` of the architecture's port list are not present yet. The servo biases each load from its own X, and the power-on precharge switches come with the start-up bench, so neither port has a use in this cell today.

## Devices

Each half (a and b) holds the devices below. A follower carries 107.0 uA at trim code 0 and 22.9 uA more for each code, so trim code 4 sets 198.7 uA in each follower and 397.4 uA in the tail, and code 7 sets 267.5 uA in each follower. The benches bias the tank at the code-4 currents.

| Device | Kind | Size | Connection |
|---|---|---|---|
| Q1a1, Q1a2 | npn13G2 | Nx=1 each, in parallel | X, B, tail |
| Q2a | npn13G2 | Nx=1 | vdd, Y, T |
| RFa | rppd | 1 x 4 um | T to M |
| CCa | cap_cmim | 25 x 25 um | M to B |
| C1a | cap_cmim | 9 x 9 um | B to tail |
| CXa | cap_cmim | 18 x 18 um | X to Y |
| RBa | rhigh | 0.5 x 20 um | vbq1 to B |
| RYa1 to RYa3 | rhigh | 3 x (0.5 x 20 um) | vbq2 to Y |
| MPa | sg13_lv_pmos | 40 / 1.5 um, ng=2 | load on X, gate G |
| RSa1 to RSa5 | rhigh | 5 x (0.5 x 20 um) | sense, X to G |
| RDa1 to RDa12 | rhigh | 12 x (0.5 x 20 um) | divider, G to vss |
| MHa | sg13_lv_pmos | 20 / 10 um, ng=2 | hold capacitor on G |
| MNa | sg13_lv_nmos | 40 / 1 um, ng=8 | sink on T |

No cap_cmim is added on X. C3 is the load's drain, the collectors of the sensing pair and the wiring, which already exceed what the margin allows.

Shared by both halves are the tail (MT1 and MT2, each 40 / 1 um, ng=8) and the tank capacitance (CTA and CTB, each 11.44 x 11.44 um, one from tp to tn and one from tn to tp so that the bottom-plate parasitic is split evenly).

### DC servo

Each load is held by its own servo. The load's gate G sits on a divider from X, 5 rhigh segments (about 300 kOhm) above 12 segments below, so G is 12/17 of X. The MOS hold capacitor on G (about 2.3 pF with the load's own gate) and the 210 kOhm seen from G set a pole near 330 kHz by hand, so the servo acts only far below the tank frequency and G is an AC ground at the tank frequency. At DC the load is then close to diode-connected, which fixes X near 1.2 V minus the load's VSG divided by 12/17, whatever the collector current of Q1 is. Mismatch in Q1 moves X by only a few tens of millivolts, as the Monte Carlo below shows.

## Hand calculation

In its admittance form at T, with the follower included and the tail at virtual ground, the core relation (Negative resistance generation in degenerated gyrator, Section II, equation 3) gives for one half

Y(T) = gm2 + gm1 gm2 / (jw C3 (1 + jx)), with x = w C1 Rf,

so the half behaves as a conductance gm2 (1 - gm1 x / (w C3 (1 + x^2))) in parallel with an inductance L = C3 (1 + x^2) / (gm1 gm2), which resonates with the single-ended tank capacitance. The form shows the levers: the margin grows with gm1 and falls with C3 and with any conductance on X, which turns the phase of the gyrator's negative term, and the tank capacitance sets f0 without touching the margin.

The sizing tool evaluates the core relation at every corner and code as a check of its nodal solve. At tt and code 4 it gives -27.0 Ohm against the nodal solve's -117.3 Ohm for the half tank, because the relation leaves out the follower's conductance, the chains and the loads (doc/gyrosize.md, worked run). The nodal solve itself is held to the schematic's `tank_ac`: 2.499 against 2.553 GHz and -234.5 against -236.0 Ohm differential at tt and code 4.

## Conductance on X

The conductance on each X from the load, the servo and the bias and sense resistors is budgeted at 0.05 mS. `tank_gx` holds T, Y and B at AC ground and drives X. It reports the terms from the operating point (the load's gds and the resistor chains' DC conductance), the AC conductance at 100 MHz, and the AC conductance at 2.5 GHz. The base chain's term is added back to both AC figures because the held base shorts it. Both AC figures also hold the sensing pair's own collector conductance, because B is held, and at 2.5 GHz the substrate capacitance along the first segments of the chains adds to them.

Command: `signoff sim signoff/gyro_osc.toml tank_gx --schematic --corner C`, for each corner C. The bench reads the load by its schematic name, so it runs on the schematic netlist only.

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

The sizing tool holds the load, the sense chain and the bias chain at their predicted f0 to the budget and predicts at most 42.6 uS (ff_hot, code 7). Its figure at 1 kHz, 18.57 uS at tt and code 4, agrees with the bench's operating-point sum of 18.49 uS. The bench's 2.5 GHz figure at ff_hot, 51.6 uS, passes 0.05 mS once the pair's collector conductance is counted with the budgeted terms. The architecture's budget names the load, the servo and the resistors only, so the pair's own term is carried in the tool's nodal solve and not in the budget.

## Operating point

The bench `tank_dc` biases the tank from replicas. An ideal amplifier sets `vbn` so that one tail device carries half the tail current with its drain at 0.15 V, and two more set `vbq1` and `vbq2` so that a replica of one sensing unit sits with its emitter at 0.15 V and a replica follower with its base chain sits with its emitter at 0.25 V. The currents and sizes come from sizing/gyro_osc.param. The operating point below is of the extracted tank at code 4, without mismatch.

Command: `signoff sim signoff/gyro_osc.toml tank_dc --corner C --samples 0`.

| Node or device voltage | tt, 27 C | ss_cold, -40 C |
|---|---|---|
| X | 0.577 V | 0.538 V |
| T | 0.247 V | 0.249 V |
| tail | 0.145 V | 0.142 V |
| Q1 base | 0.933 V | 1.001 V |
| load gate G | 0.408 V | 0.380 V |
| across the load | 0.623 V | 0.662 V |
| across each sink | 0.247 V | 0.249 V |
| across the tail | 0.145 V | 0.142 V |
| forward bias on Q1's base-collector junction | 0.357 V | 0.463 V |

At code 4 the forward bias stays under the architecture's 0.5 V. At code 7 the sizing tool predicts 0.583 V at ss_cold, because the servo holds G at a fixed fraction of X, so X falls as the load's source-gate voltage rises with its current while the pair's base rises at -40 C. The tool reports that figure and does not hold it. A sizing that held it lost its start-up after extraction (doc/gyrosize.md), so the conflict stays open as finding T1 of the design review.

## Mismatch

`tank_dc` over 30 mismatch samples with fixed seeds, on the extracted tank. The project's row `tank_headroom` requires at least 0.10 V across every load, sink and tail in every sample.

Command: `signoff run signoff/gyro_osc.toml`, whose row `tank_headroom` runs `tank_dc` with 30 samples at tt and ss_cold.

| Least voltage across any load, sink or tail over 30 samples | tt | ss_cold |
|---|---|---|
| `vdev_min_v` | 0.140 V | 0.138 V (sample 23) |

Every sample keeps more than 0.10 V on every device. At the nominal point the tail sits at 0.145 V, 0.10 V below the sinks and about 0.48 V below the loads, so the least figure is the tail's, which moves with the base-emitter mismatch of the pair.

## Small-signal resonance

`tank_ac` drives the differential port with an AC current of 1 A into tp and out of tn, computes the differential admittance, and reads `fres_ghz` where its imaginary part rises through zero and `gres_ms`, its real part, there. The project's row `tank_negative_conductance` requires a negative `gres_ms` at tt, ss_cold and ff_hot, through the figure `gneg_ms` = -`gres_ms`.

Command: `signoff sim signoff/gyro_osc.toml tank_ac --corner C` (extracted) and the same with `--schematic`.

| Corner | fres, schematic | gres, schematic | fres, extracted | gres, extracted |
|---|---|---|---|---|
| tt | 2.55 GHz | -4.24 mS | 1.74 GHz | -0.79 mS |
| ss_cold | 2.57 GHz | -5.18 mS | 1.78 GHz | -1.06 mS |
| ff_hot | 2.40 GHz | -2.77 mS | 1.62 GHz | -0.25 mS |
| ss_hot | 1.87 GHz | -2.69 mS | 1.29 GHz | -0.48 mS |
| ff_cold | 3.37 GHz | -5.44 mS | 2.28 GHz | -0.72 mS |
| tt_cold | 2.94 GHz | -5.40 mS | 2.01 GHz | -0.94 mS |
| tt_hot | 2.13 GHz | -2.90 mS | 1.45 GHz | -0.45 mS |
| ss_room | 2.24 GHz | -4.06 mS | 1.55 GHz | -0.88 mS |
| ff_room | 2.91 GHz | -4.18 mS | 1.96 GHz | -0.59 mS |

The tank keeps a negative conductance after extraction at all nine corners, and the three that the row judges are met. Extraction costs about a third of the frequency and four fifths or more of the negative conductance, as it did for the hand sizing that came before (1.87 GHz and -0.58 mS at tt, 1.74 GHz and -0.17 mS at ff_hot). The sizing tool does not see the wiring, so it predicts the schematic's resonance (2.50 GHz at tt, code 4) and not the extracted one. For the hand sizing, runs on edited copies of the extracted netlist put most of the loss on wiring capacitance on X, B and Y and the rest on wiring resistance.

## Free-running transient

`tank_tran` runs the extracted tank for 60 ns from a 10 uA kick of 0.2 ns. With no amplitude loop it settles at 145 mV peak-to-peak differential at T and runs at 1.33 GHz at tt and code 4, 24% below its small-signal resonance (`signoff sim signoff/gyro_osc.toml tank_tran --corner tt`).

## Run times

Each time is of the whole `signoff sim` command for the extracted tank at tt (2276 lines of netlist, 983 of them wiring resistors), on a machine with no other load.

| Run | Wall time |
|---|---|
| `tank_ac`, 200 points a decade from 0.5 to 20 GHz | 5.4 s |
| `tank_tran`, 60 ns at a 2 ps step | 149 s |

The transient is about three times the architecture's budget of 45 s a run, as it was for the hand sizing. The start-up and tuning benches must fix their run counts from this figure.

## Layout

The layout is drawn by layout/gyro_tank.tcl from the same sizing file, with the npn13G2 cells read from the kit's primitive library. It measures 56.3 x 65.8 um (3706 um2). The sensing pair sits in one row in the order Q2a, dummy, Q1a1, Q1b1, Q1b2, Q1a2, dummy, Q2b, so that Q1a and Q1b share a centroid. The dummies have every terminal on vss, and LVS drops them. Every device has a vss guard ring, and the PMOS share one n-well tied to vdd. The capacitors lie above the transistors and resistors on Metal5 and TopMetal1.

`signoff run signoff/gyro_osc.toml` passes drc, lvs (66 devices and 7 ports) and pex with RC extraction for this cell.
