# gyrosize

`gyrosize` sizes the gyrator tank of `gyro_tank` for a target frequency and a power budget. It characterises the kit's devices in ngspice at every corner of the locked limits file, solves the half tank's nodal equations with those device data and the wiring of the drawn tank, runs a short transient of its own lumped model of the tank for the settled amplitude and frequency, searches the sizes that it chooses for the design with the largest settled amplitude that keeps every budget, and writes two files: `sizing/NAME.tcl`, which xschem and the Magic layout script read, and `sizing/NAME.param`, which the benches include. Beside them lies `sizing/NAME.wiring`, the admittance of the drawn tank's wiring that the sizing was made with. You never edit any of these files. To retarget a chip you run the tool again with a new target.

## Running it

For the project's chip (a settled 2.2 GHz at tt and code 4, and 2.5 mA):

```
make size
```

`make size` closes the sizing through the layout. Each pass sizes the tank with the wiring table of the pass before (the committed `sizing/NAME.wiring` for the first pass, if it exists), draws and extracts that sizing (`make netlist layout` and `signoff extract`), reads the wiring of the drawn tank at the predicted f0, and predicts the sizing's small-signal f0 at tt and code 4 again with that wiring. When the two predictions lie within 2% of each other the sizing has settled, and the pass's sizing and the wiring table that it was made with are written. After four passes without settling the tool stops with a message that lists each pass's move.

For another chip, give a target in GHz, a budget in mA and a name:

```
make size TARGET_GHZ=2.0 NAME=other
```

This writes `sizing/other.tcl`, `sizing/other.param` and `sizing/other.wiring`. `make netlist layout NAME=other` then builds the tank from them, because the Makefile passes the file to xschem and Magic through `GYRO_SIZING`.

`make` itself sizes the default chip into `build/sizing/`, and `signoff run` holds those files equal to the committed ones, so a change to the tool that moves the sizing fails sign-off until you run `make size` and commit the result.

The tool can also be called directly with these options:

| Option | Default | Meaning |
|---|---|---|
| `--target` | 2.2 | settled frequency of the tank at tt and trim code 4 in the lumped model, in GHz, within the specification's f0 row |
| `--budget` | 2.5 | total supply current at 1.2 V in mA, at most the specification's supply_current row |
| `--name` | gyro_osc | name of the sizing files |
| `--kit` | ihp-sg13g2 | process kit; the tool knows no other |
| `--reference` | vbe_r | reference current whose corner spread scales the supply: `flat`, `vbe_r` or `delta_vbe` |
| `--limits` | signoff/gyro_osc.limits.toml | locked limits file, for its corners and its f0 and supply rows |
| `--outdir` | sizing | folder of the two files |
| `--work` | build/gyrosize | folder of the ngspice runs, one folder a run |
| `--jobs` | the core count | ngspice runs at a time, each on one thread |
| `--wiring` | none | wiring table to add to the nodal solve and the lumped model |
| `--close` | 0 | close the sizing through the layout in at most this many passes (`make size` gives 4) |

`--help` prints the same list. A target or budget outside the specification, an unknown kit (such as `nokit`) or a sizing that breaks a budget ends the tool with exit code 1 and a message that names the reason, and nothing is written.

## What it does

1. **Bias pass.** At every corner, every candidate load and sixteen side currents from 30 to 462 uA, ngspice finds the operating point of each device as the tank biases it: a sensing unit (npn13G2, Nx=1) with its emitter at the tail voltage and its collector at the X that the load and its servo chains settle to, a follower with its emitter at the tank voltage, and a sink. The base and gate voltages are read where a swept source gives the wanted current, so that no servo loop has to be solved, and each HBT's temperature rise from self-heating is read from its thermal node.
2. **Reference and current.** The reference's spread at each corner follows from an rppd reference resistor and, for `vbe_r`, a diode-connected unit at 20 uA. The code-7 side current is set so that the code-7 supply current times the largest spread stays at 0.92 of the budget (2.3 mA of 2.5 mA). The buffer (0.40 mA) and the reference, trim and servos (0.20 mA plus 5 uA a code) are counted at the architecture's figures, since those cells are not drawn yet.
3. **Small-signal pass.** Each device is held at its bias voltages with self-heating off and its temperature raised by the bias pass's rise, because at GHz the thermal node does not follow the signal. Two operating points 1 mV apart at each external terminal give the terminal conductances (gm, r_pi, output conductance) and one .ac point at the small-signal target (the target over 0.8) gives the terminal admittances, so that re and rb are in every figure. rppd, rhigh and cap_cmim are characterised the same way.
4. **Load and search.** Loads that keep X at least 0.2 V above the tail at every corner, and whose own output conductance leaves room on X, are ranked by the margin of a reference candidate, and the code-7 current is stepped down by 4% at a time from the budget's largest until a load fits. For each load the tool tries trim ratios from 2.0 upwards. For each ratio it tunes every candidate Rf (rppd width and length) and C1 by the tank capacitor's side to a small-signal f0 of the target over 0.8, the usual fall of f0 at full swing. It screens them by a rank of their settled amplitude, predicts the best at every corner and code, and keeps those that break no small-signal budget.
5. **Large signal.** The four best kept candidates go to the lumped model. Each is retuned until the model's settled frequency at tt and code 4 lies within 2% of the target: the first step scales the small-signal target by the ratio of the two frequencies, later steps take a secant on 1/f0^2 against the tank capacitance. The tuned candidates that still keep every small-signal budget run the model at every corner at codes 0, 4 and 7, and the one with the greatest least amplitude at codes 0 and 4, and a large-signal frequency ratio of at least 1.4 from code 0 to code 7, is chosen.
6. **Final pass.** The chosen sizes are characterised again at their own eight code currents and their own resistor and capacitor sizes, the predictions and budgets are taken from that pass, and the lumped model runs at every corner and code.

The rank of the settled amplitude that orders candidates before the model runs is the lesser of two closed forms, both kept as hand checks of the model. The pair's describing function (for I = I0 tanh(v / 2 vt)) gives the amplitude at which the pair keeps 1 / (1 + margin) of its gm, reached through the Rf-C1 divider (x = w C1 Rf). The follower's sink limit gives I_sink / (w C_T) a side. In the lumped model each side swung 1.1 to 1.5 times that limit at the large-signal f0, so the rank takes 1.75 times it at the small-signal f0.

### Lumped model

The lumped model is a deck of the tool's own: the tank with every device of the schematic at the chosen sizes (the kit's npn13G2, MOS, rppd, rhigh and cap_cmim), the wiring table as one resistor in series with one capacitor for each entry (the same admittance at the table's frequency and no path at DC, so that the wiring's real part does not load the bias), the buffer's assumed input capacitance (20 fF) on each tank node, the replica bias of the benches at the code's currents, and a differential kick of 50 uA for 0.1 ns. Each replica amplifier drives its bias through a filter of 1 ms, because without it the vbq2 servo broke into oscillation between the rails during a transient. It runs 30 ns with gear integration and a largest step of 60 points a cycle at the small-signal f0, and reads the last 8 ns with the measurement of the bench `tank_tran` (tools/gyrosize/waveform.tcl): the smallest cycle-to-cycle peak-to-peak differential amplitude at T and the frequency from the rising crossings, with at least five cycles of 10 mV or more. At tt and code 4 on an earlier sizing, 60 points a cycle gave 182.0 mV and 250 points 182.6 mV, and a 40 ns run agreed with the 30 ns run within 1%.

### Wiring

The wiring table holds the admittance of the drawn tank's wiring between the ten gyrator nets (tp, tn and ma, mb, ba, bb, xa, xb, ya, yb) and from each to ground, at the predicted small-signal f0. The tool reads it from the extracted netlist that `signoff extract` writes: it keeps the wiring resistors and capacitors only, drives each net's main node in turn with 1 V at that frequency in one ngspice .ac run while the other tank nets are held at 0 V and every other net at ground, and takes the conductance and the capacitance of each entry from the admittance matrix. In the nodal solve the table is folded into the differential half circuit (Y_aa - Y_ab, averaged over both halves, so that a capacitance C from tp to tn counts as 2C on T). The budget of 0.05 mS on X counts the real part of every wiring entry on X.

The nodal solve holds five nodes of the differential half circuit (T, M between Rf and Cc, the pair's base B, X and the follower's base Y), with the tail, the load gate and the supplies at AC ground. It carries both sensing units and the follower as full three-terminal admittance matrices, the load and the sink as drain admittances, Rf and each rhigh segment as the kit's pi, Cc, C1, Cx and the tank capacitors, and the sense and bias chains as ladders of segments. Each device's admittance is carried to other frequencies with its conductance from the DC pair, its susceptance proportional to frequency and the rest of its real part growing with the square of frequency. The resonance is the first rise of Im Y(T) through zero above 0.5 GHz, as `tank_ac` reads it.

The core relation, Zin = (-w^2 C1 C3 R2 + jw (C1 + C3)) / gm^2 (Negative resistance generation in degenerated gyrator, Section II, equation 3), is kept as a hand check. At every corner and code the tool evaluates it with C1 as the MIM and the pair's base-emitter capacitance in series with Cc, C3 as every capacitance on X, R2 as Rf and gm as the geometric mean of the pair's and the follower's terminal gm, and a tank that the nodal solve shows starting must agree with it in sign.

## Budgets

The tool refuses a sizing that breaks any of these, naming the budget, the corner and the code.

| Budget | Limit | Where |
|---|---|---|
| target frequency | lumped model's settled f0 within 2% of the target | tt, code 4 |
| no start-up | net conductance at T negative | every corner and code |
| start-up margin | net negative conductance at least a third of the follower's conductance | tt, ss_cold and ff_hot at code 4 |
| conductance on X | load, sense chain, bias chain and wiring at most 0.05 mS at f0 | every corner and code |
| growth time | from the tank's kT/C to 150 mV within 40 ns | every slow corner and code |
| frequency ratio | small-signal f0 at code 7 over code 0 at least 1.5 | every corner |
| large-signal oscillation | the lumped model oscillates | every corner at codes 0, 4 and 7 |
| large-signal frequency ratio | settled f0 at code 7 over code 0 at least 1.4, the specification's tuning_ratio | every corner |
| supply | code-7 supply current times the reference's spread at most 0.92 of the budget | every corner |
| sensing pair's range | X at least 0.2 V above the tail, where the characterised data hold | every corner and code |

The settled amplitude is predicted at every corner and code and reported where it falls under the architecture's 200 mV at codes 0 and 4, but it is not held: candidates are ranked by it, and the tool writes the best it finds. The default sizing falls short of 200 mV (see A worked run).

Two budgets of the architecture are reported but not held in this release. The operating-point budget at -40 C, the slow corner and code 7 (at most 0.5 V forward on the pair's base-collector junction and at least 0.30 V across the load) is written into the parameter file as `pred_vbc_*` and `pred_vsd_*`. The default sizing breaks it at ss_cold and code 7 with 0.581 V forward. A sizing that the tool found while it held that budget (load 60 um, code-4 current 141.5 uA, Rf 1 x 6 um, C1 7 um, CT 7.5 um, 0.483 V forward) kept every other budget on the schematic but lost its start-up after extraction: `tank_ac` on its extracted layout gave +0.099, +0.018 and +0.300 mS at tt, ss_cold and ff_hot. That conflict belongs to the tank's servo and is the open finding T1 of the design review. The bias settling budget (under 10 ns at the slow corners) needs the power-on precharge switches, which are not drawn yet, so the tool does not judge it.

## Output

`sizing/NAME.tcl` sets the array `gyro` with every size of the tank (lengths and widths in um, capacitors as square plate sides in um) and the currents in uA: `i_follower` and `i_tail` at code 4, and `i_follower_code0` and `i_follower_step`, so that a follower carries `i_follower_code0 + code * i_follower_step`. Its first lines say that the tool generated it and with which command.

`sizing/NAME.param` holds the same sizes and currents as `.param` lines for the benches, and the predictions at every corner and code under the names `pred_FIGURE_CORNER_cCODE`:

| Figure | Unit | Meaning |
|---|---|---|
| `f0` | GHz | small-signal resonance |
| `re_zin` | Ohm | real part of the half tank's impedance at f0; the differential tank's is twice that |
| `g_net` | mS | net conductance of the half tank at f0 |
| `margin` | | net negative conductance over the follower's conductance |
| `g_x` | uS | budgeted conductance on X at f0 |
| `growth` | ns | growth time from kT/C to 150 mV |
| `vsd`, `vbc` | V | across the load, and forward on the pair's base-collector junction |

| `lsf0` | GHz | the lumped model's settled frequency |
| `vpp` | mV | the lumped model's settled peak-to-peak differential amplitude at T |

Per corner it also gives `pred_ratio_CORNER` (f0 from code 0 to code 7), `pred_lsratio_CORNER` (the same for the settled frequency), `pred_exponent_CORNER` (the power of the terminal gm that f0 follows over that span) and `pred_idd7_CORNER` (code-7 supply current in mA with the reference's spread). `buffer_cin` is the buffer's input capacitance that the tool assumed on each tank node, and `tran_step_cN` the largest step of a free-running transient at code N, 60 points a cycle of the highest settled frequency of that code, which the bench `tank_tran` uses.

`sizing/NAME.wiring` gives the frequency of its reading and one line for each entry, the net, the other net or 0 for ground, the conductance in uS and the capacitance in fF. Its first lines name the pass and the sizing whose layout it was read from.

## A worked run

`make size` on this machine (8 cores, with other runs going) started from a wiring table read from the layout of an earlier pass at 2.3 GHz, and printed among its lines:

```
gyrosize: target 2.200 GHz, budget 2.500 mA, kit ihp-sg13g2, 9 corners
gyrosize: wiring: sizing/gyro_osc.wiring
gyrosize: reference vbe_r: spread up to 1.217, code-7 side current at most 313.0 uA
gyrosize: search: load 60 um, chains of 5 and 12, code-7 side current 288.4 uA, reference margin 0.132
gyrosize: search: start-up margin at ff_hot, code 4: 0.270 of the follower conductance, less than 0.333
gyrosize: search: load 60 um, chains of 5 and 12, code-7 side current 276.9 uA, reference margin 0.136
gyrosize: search: frequency ratio at ss_cold: 1.490 from code 0 to code 7, less than 1.50
gyrosize: search: load 40 um, chains of 5 and 12, code-7 side current 265.8 uA, reference margin 0.116
gyrosize: large signal: candidate with Rf 2.0 x 8.0 um, C1 7.0 um, CT 7.20 um: least amplitude 33 mV, least ratio 1.463
gyrosize: reported, not held: settled amplitude at tt, code 0: 142 mV, less than 200 mV
gyrosize: reported, not held: settled amplitude at ff_hot, code 0: 33 mV, less than 200 mV
gyrosize: pass 1: f0 2.917 GHz as sized, 2.968 GHz with its own wiring, moved 1.75%
gyrosize: settled in 1 passes
```

The sizing settled in the first pass: the drawn tank's own wiring moved the predicted small-signal f0 by 1.75%. The chosen tank uses load 40 um, Rf 2 x 8 um, C1 7 um, CT 7.2 um and 197.5 uA in each follower at code 4. Some of the predictions in its parameter file:

| Figure | Value | Where |
|---|---|---|
| settled frequency | 1.644, 2.202 and 2.660 GHz | tt, codes 0, 4 and 7 |
| small-signal f0 | 2.062, 2.917 and 3.389 GHz | tt, codes 0, 4 and 7 |
| settled amplitude | 142, 211 and 238 mV | tt, codes 0, 4 and 7 |
| least settled amplitude at codes 0 and 4 | 33 mV | ff_hot, code 0 |
| start-up margin at code 4 | 0.54, 0.63 and 0.34 | tt, ss_cold and ff_hot |
| least start-up margin | 0.033 | ff_hot, code 0 |
| greatest conductance on X | 48.8 uS | ff_hot, code 7 |
| least frequency ratio, small-signal and settled | 1.570 (ss_cold), 1.463 (ff_cold) | |
| greatest code-7 supply with spread | 2.067 mA | ff_cold |

The targets of 2.5 and 2.3 GHz were refused with this layout: every candidate that the lumped model tuned to them broke the start-up margin at ff_hot and code 4, or started no more at ff_hot and code 0. The hot fast corner at code 0 is the weakest point of every sizing tried, because the tank's currents do not follow temperature in these benches while the terminal gm falls by about a quarter from 27 to 125 C.

## Checks of the tool

`make test-gyrosize` runs the tool's tests. Those that compare it with a second simulation run the committed sizing at tt, ss_cold and ff_hot. In the run of the committed sizing they gave:

| Figure | Tool | Second simulation | Where |
|---|---|---|---|
| follower terminal gm against single-device .ac at f0 | 5.777, 6.589, 4.697 mS | 5.777, 6.605, 4.688 mS | tt, ss_cold, ff_hot |
| sensing unit terminal gm | 3.257 mS | 3.257 mS | tt |
| f0, half tank without wiring, against the schematic's `tank_ac` | 3.774 GHz | 3.912 GHz | tt, code 4 |
| Re Zin, differential, without wiring | -477.8 Ohm | -505.6 Ohm | tt, code 4 |
| conductance on X at 1 kHz against `tank_gx`'s operating-point sum | 18.55 uS | 18.48 uS | tt, code 4 |
| X and forward bias against `tank_dc` on the schematic | 0.563 V, 0.377 V | 0.568 V, 0.364 V | tt, code 4 |
| lumped model's swing a side against the follower's sink limit | 52.6 mV | 37.3 mV by hand | tt, code 4 |
| share of the pair's gm at the lumped model's swing, against the share that settles the pair alone | 0.711 | 0.650 by hand | tt, code 4 |

After extraction (doc/gyro_tank.md) the tool's settled frequency lies within 4.3% of `tank_tran` wherever the tank runs, and its small-signal f0 with the wiring table within 1.3% of the extracted `tank_ac` at tt and code 4.

The other tests hold the core relation and the pair's describing function to hand calculations, the budgets and the settling of the closed sizing to cases just past and just inside each limit, every pick of a worst or best value to both orders of unequal inputs, the wiring reader to a small netlist worked by hand and the lumped wiring to the admittance it stands for, the lumped model's tank to the schematic netlist device by device, and the kit name `nokit`, a missing, empty or garbled netlist, wiring table, waveform or ngspice run and a garbled limits file to a refusal. Two tests fail and are listed in tests/misses with their reasons: swapped C1 and C3 do not give the same tank impedance, because the tank is not symmetric in them as the core relation is, and the default sizing does not keep the operating-point budget above. The planted fault `sign_flip` flips the sign of the core relation's negative term, and sign-off holds that the tool's tests catch it.

## Limits

The settled amplitude is predicted but not held. The default sizing reaches 200 mV at code 4 at seven of the nine corners and at no corner at code 0 in the lumped model. The linearisation study of the tank (doc/gyro_tank.md) shows that the followers, which pull T down only with their sink current, set the amplitude and most of the fall of the frequency. A run of the lumped model with an ideal source adding 50% to each follower's sink current raised the amplitude at tt and code 4 from 179 to 227 mV and the frequency from 2.30 to 2.54 GHz (an earlier sizing at 2.3 GHz), so a follower current above the pair's is the next lever, but it stopped the tank at ff_hot and code 0. The bias, buffer and reference currents other than the tank's are the architecture's estimates, and the reference spread assumes that the reference is built from rppd.
