# gyro_tank

`gyro_tank` is the quasi-differential active-inductor tank of the oscillator. Each half is a degenerated gyrator (Negative resistance generation in degenerated gyrator, Section II). The sensing transistor Q1 is driven from the tank node T through Rf and Cc, so it sees only the voltage across C1, and its collector X drives the follower Q2 back onto T through Cx. The two Q1 emitters share one NMOS tail, which forces the halves into anti-phase. The tank presents a negative differential conductance at its small-signal resonance and oscillates with no cross-coupled pair.

The sizes in this datasheet are the hand starting point in sizing/gyro_osc.tcl. The sizing tool will regenerate that file.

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

Each half (a and b) holds the devices below. Trim code 4 sets 0.18 mA in each follower and 0.36 mA in the tail.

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
| MPa | sg13_lv_pmos | 30 / 1.5 um, ng=2 | load on X, gate G |
| RSa1 to RSa5 | rhigh | 5 x (0.5 x 20 um) | sense, X to G |
| RDa1 to RDa12 | rhigh | 12 x (0.5 x 20 um) | divider, G to vss |
| MHa | sg13_lv_pmos | 20 / 10 um, ng=2 | hold capacitor on G |
| MNa | sg13_lv_nmos | 40 / 1 um, ng=8 | sink on T |

No cap_cmim is added on X. C3 is the load's drain, the collectors of the sensing pair and the wiring, which already exceed what the margin allows.

Shared by both halves are the tail (MT1 and MT2, each 40 / 1 um, ng=8) and the tank capacitance (CTA and CTB, each 10 x 10 um, one from tp to tn and one from tn to tp so that the bottom-plate parasitic is split evenly).

### DC servo

Each load is held by its own servo. The load's gate G sits on a divider from X, 5 rhigh segments (about 300 kOhm) above 12 segments below, so G is 12/17 of X. The MOS hold capacitor on G (about 2.3 pF with the load's own gate) and the 210 kOhm seen from G set a pole near 330 kHz by hand, so the servo acts only far below the tank frequency and G is an AC ground at the tank frequency. At DC the load is then close to diode-connected, which fixes X near 1.2 V minus the load's VSG divided by 12/17, whatever the collector current of Q1 is. Mismatch in Q1 moves X by only a few tens of millivolts, as the Monte Carlo below shows.

## Hand calculation

The starting point came from the core relation, Zin = (-w^2 C1 C3 R2 + jw(C1+C3))/gm^2 (Negative resistance generation in degenerated gyrator, equation 3), taken in its admittance form at T with the follower included. For one half with the tail at virtual ground,

Y(T) = gm2 + gm1 gm2 / (jw C3 (1 + jx)), with x = w C1 Rf,

so the half behaves as a conductance gm2 (1 - gm1 x / (w C3 (1 + x^2))) in parallel with an inductance L = C3 (1 + x^2) / (gm1 gm2), which resonates with the single-ended tank capacitance.

| Quantity | Value at tt, 27 C, code 4 | Source |
|---|---|---|
| gm1, terminal, both Q1 units | 6.3 mS | 0.18 mA / 25.9 mV, less re of 14.5 Ohm |
| gm2, terminal | 5.8 mS | 0.18 mA / 25.9 mV, less re of 29 Ohm |
| Rf | 1.10 kOhm | 260 Ohm/sq x 4 um / 1 um, with its heads |
| C1 in series with Cc | 114 fF | 122 fF of MIM and 7 fF of C_be, in series with 940 fF |
| C3 | 45 fF | load drain about 33 fF, collectors and C_bc about 10 fF |
| x at 2.4 GHz | 2.1 | x / (1 + x^2) = 0.38 |
| L | 6.9 nH | |
| single-ended tank capacitance | about 650 fF | twice the 300 fF across the tank, and the sink and follower |
| f0 | 2.4 GHz | 1 / (2 pi sqrt(L C)) |
| conductance of one half | -12.5 mS | gm2 (1 - 3.2) |
| differential conductance | -6.3 mS | half of the above |

The schematic's `tank_ac` at tt gives 2.77 GHz and -3.58 mS (`signoff sim signoff/gyro_osc.toml tank_ac --schematic --corner tt`). The hand figure for the frequency is 13% low, and the one for the conductance is 1.75 times too strong, because it leaves out the conductance on X, the loading of Y by Q2, and the divider between Cx and Y. The sizing tool's nodal solve carries those terms.

## Conductance on X

The conductance on each X from the load, the servo and the bias and sense resistors is budgeted at 0.05 mS. `tank_gx` holds T, Y and B at AC ground and drives X. It reports the terms from the operating point (the load's gds and the resistor chains' DC conductance), the AC conductance at 100 MHz, and the AC conductance at 2.5 GHz. At 2.5 GHz the substrate capacitance along the first segments of the sense and bias chains adds about 15 uS, so the 2.5 GHz figure is the one held to the budget. The base chain's term is added back to both AC figures because the held base shorts it.

Command: `signoff sim signoff/gyro_osc.toml tank_gx --schematic --corner C`, for each corner C. The bench reads the load by its schematic name, so it runs on the schematic netlist only.

| Corner | Load gds (uS) | Sense chain (uS) | Bias chain (uS) | Sum at DC (uS) | AC at 100 MHz (uS) | AC at 2.5 GHz (uS) |
|---|---|---|---|---|---|---|
| tt | 8.8 | 3.1 | 5.1 | 17.0 | 20.8 | 32.8 |
| ss_cold | 7.6 | 2.1 | 3.5 | 13.3 | 17.4 | 27.8 |
| ff_hot | 14.0 | 5.1 | 8.6 | 27.7 | 31.7 | 46.6 |
| ss_hot | 7.0 | 3.1 | 5.2 | 15.3 | 19.1 | 31.5 |
| ff_cold | 12.2 | 3.5 | 5.9 | 21.6 | 25.9 | 38.7 |

The sum of the operating-point terms and the AC figure at 100 MHz, two separate simulations of the same conductance, agree within 4.3 uS at every corner. The worst figure, 46.6 uS at ff_hot, is inside the budget with 3.4 uS to spare.

## Operating point

The bench `tank_dc` biases the tank from replicas. An ideal amplifier sets `vbn` so that one tail device carries 0.18 mA with its drain at 0.15 V, and two more set `vbq1` and `vbq2` so that a replica of one sensing unit sits with its emitter at 0.15 V and a replica follower with its base chain sits with its emitter at 0.25 V. The operating point below is of the extracted tank, without mismatch.

Command: `signoff sim signoff/gyro_osc.toml tank_dc --corner C --samples 0`.

| Node or device voltage | tt, 27 C | ss_cold, -40 C |
|---|---|---|
| X | 0.539 V | 0.508 V |
| T | 0.247 V | 0.249 V |
| tail | 0.145 V | 0.143 V |
| Q1 base | 0.931 V | 0.999 V |
| load gate G | 0.382 V | 0.359 V |
| across the load | 0.661 V | 0.692 V |
| across each sink | 0.247 V | 0.249 V |
| across the tail | 0.145 V | 0.143 V |
| forward bias on Q1's base-collector junction | 0.392 V | 0.491 V |

The forward bias on the base-collector junction of Q1 is larger than the architecture's budget of 0.3 V at ss_cold. At -40 C the base-emitter junction needs 0.89 V for 90 uA, and 0.40 V less on a junction of similar saturation current means a current smaller by about e^20, so the junction carries no current of note. Its capacitance at that bias is in every simulation above. The budget is still not kept, and the design review lists it. Raising X would cure it, but X rises again at ff_hot, where the load then leaves saturation and the conductance on X passes its budget. A servo that holds X at a fixed distance below the Q1 base would remove the conflict.

## Mismatch

`tank_dc` over 30 mismatch samples with fixed seeds, on the extracted tank. The project's row `tank_headroom` requires at least 0.10 V across every load, sink and tail in every sample.

Command: `signoff sim signoff/gyro_osc.toml tank_dc --corner C --samples 30`.

| Least voltage over 30 samples | tt | ss_cold |
|---|---|---|
| load a | 0.636 V | 0.676 V |
| load b | 0.620 V | 0.662 V |
| sink a | 0.239 V | 0.242 V |
| sink b | 0.240 V | 0.243 V |
| tail | 0.141 V | 0.139 V |

Every sample keeps more than 0.10 V on every device. The smallest margin is on the tail, which sits at the architecture's budget of 0.15 V by design and moves with the base-emitter mismatch of the pair.

## Small-signal resonance

`tank_ac` drives the differential port with an AC current of 1 A into tp and out of tn, computes the differential admittance, and reads `fres_ghz` where its imaginary part rises through zero and `gres_ms`, its real part, there. The project's row `tank_negative_conductance` requires a negative `gres_ms` at tt, ss_cold and ff_hot, through the figure `gneg_ms` = -`gres_ms`.

Command: `signoff sim signoff/gyro_osc.toml tank_ac --corner C` (extracted) and the same with `--schematic`.

| Corner | fres, schematic | gres, schematic | fres, extracted | gres, extracted |
|---|---|---|---|---|
| tt | 2.77 GHz | -3.58 mS | 1.87 GHz | -0.58 mS |
| ss_cold | 2.80 GHz | -4.39 mS | 1.92 GHz | -0.79 mS |
| ff_hot | 2.60 GHz | -2.36 mS | 1.74 GHz | -0.17 mS |
| ss_hot | 2.02 GHz | -2.21 mS | 1.38 GHz | -0.34 mS |
| ff_cold | 3.67 GHz | -4.63 mS | 2.44 GHz | -0.49 mS |

The tank keeps a negative conductance after extraction at all five corners, and the three that the row judges are met. Extraction costs a third of the frequency and five sixths of the negative conductance. Most of the loss is wiring capacitance. In a run of the extracted netlist with the wiring resistance shorted, the conductance at tt was -1.36 mS, and with the capacitance on X alone it fell from -3.57 to -1.90 mS. Without its wiring the extracted netlist gives 2.74 GHz and -3.57 mS, as the schematic does, so the devices themselves were drawn as sized. These three runs were made by editing a copy of the extracted netlist and are not part of the project.

At code 4 the extracted tank resonates at 1.87 GHz, below the target of 2.5 GHz. Reducing C1, the tank capacitance or Rf by hand raised the frequency but made the conductance at ff_hot positive before reaching 2.5 GHz, so this sizing keeps the margin and leaves the frequency to the sizing tool, which must carry the wiring capacitance of X, B, Y and T.

## Free-running transient

`tank_tran` runs the extracted tank for 60 ns from a 10 uA kick of 0.2 ns. With no amplitude loop it settles at 148 mV peak-to-peak differential at T and runs at 1.49 GHz at tt, 20% below its small-signal resonance (`signoff sim signoff/gyro_osc.toml tank_tran --corner tt`).

## Run times

Each time is of ngspice alone, on one thread pinned to one core, running the deck that `signoff sim` wrote for the extracted tank at tt (2318 lines of netlist).

| Run | Wall time |
|---|---|
| `tank_ac`, 200 points a decade from 0.5 to 20 GHz | 4.7 s |
| `tank_tran`, 60 ns at a 2 ps step | 149 s |

The transient is 40 times slower than the 3.7 s that the architecture assumed for a 12-device deck, because the extracted tank has 970 wiring resistors. The start-up and tuning benches must fix their run counts from this figure.

## Layout

The layout is drawn by layout/gyro_tank.tcl from the same sizing file, with the npn13G2 cells read from the kit's primitive library. It measures 56.3 x 60.8 um (3424 um2). The sensing pair sits in one row in the order Q2a, dummy, Q1a1, Q1b1, Q1b2, Q1a2, dummy, Q2b, so that Q1a and Q1b share a centroid. The dummies have every terminal on vss, and LVS drops them. Every device has a vss guard ring, and the PMOS share one n-well tied to vdd. The capacitors lie above the transistors and resistors on Metal5 and TopMetal1.

`signoff run signoff/gyro_osc.toml` passes drc, lvs (66 devices and 7 ports) and pex with RC extraction for this cell.
