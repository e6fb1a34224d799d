# gyrosize

`gyrosize` sizes the gyrator tank of `gyro_tank` for a target frequency and a power budget. It characterises the kit's devices in ngspice at every corner of the locked limits file, solves the half tank's nodal equations with those device data, searches the sizes that it chooses for the design with the most start-up margin that keeps every budget, and writes two files: `sizing/NAME.tcl`, which xschem and the Magic layout script read, and `sizing/NAME.param`, which the benches include. You never edit either file. To retarget a chip you run the tool again with a new target.

## Running it

For the project's chip (2.5 GHz, 2.5 mA):

```
make size
```

For another chip, give a target in GHz, a budget in mA and a name:

```
make size TARGET_GHZ=2.0 NAME=other
```

This writes `sizing/other.tcl` and `sizing/other.param`. `make netlist layout NAME=other` then builds the tank from them, because the Makefile passes the file to xschem and Magic through `GYRO_SIZING`.

`make` itself sizes the default chip into `build/sizing/`, and `signoff run` holds those files equal to the committed ones, so a change to the tool that moves the sizing fails sign-off until you run `make size` and commit the result.

The tool can also be called directly with these options:

| Option | Default | Meaning |
|---|---|---|
| `--target` | 2.5 | frequency at tt and trim code 4, in GHz, within the specification's f0 row |
| `--budget` | 2.5 | total supply current at 1.2 V in mA, at most the specification's supply_current row |
| `--name` | gyro_osc | name of the sizing files |
| `--kit` | ihp-sg13g2 | process kit; the tool knows no other |
| `--reference` | vbe_r | reference current whose corner spread scales the supply: `flat`, `vbe_r` or `delta_vbe` |
| `--limits` | signoff/gyro_osc.limits.toml | locked limits file, for its corners and its f0 and supply rows |
| `--outdir` | sizing | folder of the two files |
| `--work` | build/gyrosize | folder of the ngspice runs, one folder a run |
| `--jobs` | the core count | ngspice runs at a time, each on one thread |

`--help` prints the same list. A target or budget outside the specification, an unknown kit (such as `nokit`) or a sizing that breaks a budget ends the tool with exit code 1 and a message that names the reason, and nothing is written.

## What it does

1. **Bias pass.** At every corner, every candidate load and sixteen side currents from 30 to 462 uA, ngspice finds the operating point of each device as the tank biases it: a sensing unit (npn13G2, Nx=1) with its emitter at the tail voltage and its collector at the X that the load and its servo chains settle to, a follower with its emitter at the tank voltage, and a sink. The base and gate voltages are read where a swept source gives the wanted current, so that no servo loop has to be solved, and each HBT's temperature rise from self-heating is read from its thermal node.
2. **Reference and current.** The reference's spread at each corner follows from an rppd reference resistor and, for `vbe_r`, a diode-connected unit at 20 uA. The code-7 side current is set so that the code-7 supply current times the largest spread stays at 0.92 of the budget (2.3 mA of 2.5 mA). The buffer (0.40 mA) and the reference, trim and servos (0.20 mA plus 5 uA a code) are counted at the architecture's figures, since those cells are not drawn yet.
3. **Small-signal pass.** Each device is held at its bias voltages with self-heating off and its temperature raised by the bias pass's rise, because at GHz the thermal node does not follow the signal. Two operating points 1 mV apart at each external terminal give the terminal conductances (gm, r_pi, output conductance) and one .ac point at the target frequency gives the terminal admittances, so that re and rb are in every figure. rppd, rhigh and cap_cmim are characterised the same way.
4. **Load and search.** Loads that keep X at least 0.2 V above the tail at every corner, and whose own output conductance leaves room on X, are ranked by the margin of a reference candidate. For the best load the tool tries trim ratios from 2.0 upwards. For each ratio it tunes every candidate Rf (rppd width and length) and C1 to the target by the tank capacitor's side, screens them by their least margin, predicts the best at every corner and code, and stops at the first ratio where a candidate keeps every budget. Of those it keeps the one with the greatest least margin.
5. **Final pass.** The chosen sizes are characterised again at their own eight code currents and their own resistor and capacitor sizes, and the predictions and budgets are taken from that pass.

The nodal solve holds five nodes of the differential half circuit (T, M between Rf and Cc, the pair's base B, X and the follower's base Y), with the tail, the load gate and the supplies at AC ground. It carries both sensing units and the follower as full three-terminal admittance matrices, the load and the sink as drain admittances, Rf and each rhigh segment as the kit's pi, Cc, C1, Cx and the tank capacitors, and the sense and bias chains as ladders of segments. Each device's admittance is carried to other frequencies with its conductance from the DC pair, its susceptance proportional to frequency and the rest of its real part growing with the square of frequency. The resonance is the first rise of Im Y(T) through zero above 0.5 GHz, as `tank_ac` reads it.

The core relation, Zin = (-w^2 C1 C3 R2 + jw (C1 + C3)) / gm^2 (Negative resistance generation in degenerated gyrator, Section II, equation 3), is kept as a hand check. At every corner and code the tool evaluates it with C1 as the MIM and the pair's base-emitter capacitance in series with Cc, C3 as every capacitance on X, R2 as Rf and gm as the geometric mean of the pair's and the follower's terminal gm, and a tank that the nodal solve shows starting must agree with it in sign.

## Budgets

The tool refuses a sizing that breaks any of these, naming the budget, the corner and the code.

| Budget | Limit | Where |
|---|---|---|
| target frequency | within 2% of the target | tt, code 4 |
| no start-up | net conductance at T negative | every corner and code |
| start-up margin | net negative conductance at least a third of the follower's conductance | tt, ss_cold and ff_hot at code 4 |
| conductance on X | load, sense chain and bias chain at most 0.05 mS at f0 | every corner and code |
| growth time | from the tank's kT/C to 150 mV within 40 ns | every slow corner and code |
| frequency ratio | f0 at code 7 over code 0 at least 1.5 | every corner |
| supply | code-7 supply current times the reference's spread at most 0.92 of the budget | every corner |
| sensing pair's range | X at least 0.2 V above the tail, where the characterised data hold | every corner and code |

Two budgets of the architecture are reported but not held in this release. The operating-point budget at -40 C, the slow corner and code 7 (at most 0.5 V forward on the pair's base-collector junction and at least 0.30 V across the load) is written into the parameter file as `pred_vbc_*` and `pred_vsd_*`. The default sizing breaks it at ss_cold and code 7 with 0.583 V forward. A sizing that the tool found while it held that budget (load 60 um, code-4 current 141.5 uA, Rf 1 x 6 um, C1 7 um, CT 7.5 um, 0.483 V forward) kept every other budget on the schematic but lost its start-up after extraction: `tank_ac` on its extracted layout gave +0.099, +0.018 and +0.300 mS at tt, ss_cold and ff_hot. That conflict belongs to the tank's servo and is the open finding T1 of the design review. The bias settling budget (under 10 ns at the slow corners) needs the power-on precharge switches, which are not drawn yet, so the tool does not judge it.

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

Per corner it also gives `pred_ratio_CORNER` (f0 from code 0 to code 7), `pred_exponent_CORNER` (the power of the terminal gm that f0 follows over that span) and `pred_idd7_CORNER` (code-7 supply current in mA with the reference's spread).

## A worked run

`make size` on this machine (8 cores) printed:

```
tclsh tools/gyrosize.tcl --target 2.5 --budget 2.5 --name gyro_osc \
    --outdir sizing --work build/gyrosize/gyro_osc
gyrosize: target 2.500 GHz, budget 2.500 mA, kit ihp-sg13g2, 9 corners
gyrosize: bias pass: 16 currents, 4 loads, 9 corners
gyrosize: reference vbe_r: spread up to 1.217, code-7 side current at most 313.0 uA
gyrosize: small-signal pass: load 40 um, chains of 5 and 12 segments
gyrosize: small-signal pass: load 60 um, chains of 5 and 12 segments
gyrosize: search: load 40 um, chains of 5 and 12, code-7 side current 267.5 uA, reference margin 0.690
gyrosize: search: trim ratio 2.00, code-4 side current 210.2 uA
gyrosize: search: trim ratio 2.25, code-4 side current 203.8 uA
gyrosize: search: trim ratio 2.50, code-4 side current 198.7 uA
gyrosize: search: chose Rf 1.0 x 4.0 um, C1 9.0 um, CT 11.44 um, least margin 0.690
gyrosize: final pass: the chosen sizes at their own currents
gyrosize: predictions: 9 corners, 8 codes
gyrosize: wrote sizing/gyro_osc.tcl and sizing/gyro_osc.param
gyrosize: tt, code 4: f0 2.499 GHz, Re Zin -117.3 Ohm, margin 1.47, core relation -27.0 Ohm
gyrosize: ss_cold, code 7: 0.765 V across the load, 0.583 V forward on the sensing pair, outside the operating-point budget, which the tool reports and does not hold
gyrosize: done in 41 s
```

At 313 uA no load kept X 0.2 V above the tail at every corner, so the search started at the next characterised current, 267.5 uA. At trim ratios 2.0 and 2.25 none of the screened candidates kept every budget, and 2.5 gave a sizing that keeps them all. The core relation gives -27 Ohm against the nodal solve's -117 Ohm: it leaves out the follower, the chains and the loads, and serves only as a check of sign and size.

Some of the predictions in the parameter file of this run:

| Figure | Value | Where |
|---|---|---|
| f0 | 1.763, 2.499 and 2.907 GHz | tt, codes 0, 4 and 7 |
| least start-up margin | 0.690 | ff_hot, code 0 |
| start-up margin at code 4 | 1.47, 1.57 and 1.17 | tt, ss_cold and ff_hot |
| greatest conductance on X | 42.6 uS | ff_hot, code 7 |
| longest growth time | 8.4 ns | ff_hot, code 0 |
| least frequency ratio | 1.574 | ss_cold |
| greatest code-7 supply with spread | 2.075 mA | ff_cold |
| forward bias on the pair | 0.583 V | ss_cold, code 7 |

## Checks of the tool

`make test-gyrosize` runs the tool's tests. Those that compare it with a second simulation run the committed sizing at tt, ss_cold and ff_hot. In the run of the committed sizing they gave:

| Figure | Tool | Second simulation | Where |
|---|---|---|---|
| follower terminal gm against single-device .ac at f0 | 5.805, 6.617, 4.722 mS | 5.805, 6.634, 4.713 mS | tt, ss_cold, ff_hot |
| sensing unit terminal gm | 3.275 mS | 3.275 mS | tt |
| f0, half tank against the schematic's `tank_ac` | 2.499 GHz | 2.553 GHz | tt, code 4 |
| Re Zin, differential | -234.5 Ohm | -236.0 Ohm | tt, code 4 |
| conductance on X at 1 kHz against `tank_gx`'s operating-point sum | 18.57 uS | 18.49 uS | tt, code 4 |
| X and forward bias against `tank_dc` on the schematic | 0.561 V, 0.379 V | 0.566 V, 0.366 V | tt, code 4 |
| growth rate against a schematic transient | 3.21e9 /s | 2.97e9 /s | tt, code 4 |

The other tests hold the core relation to a hand calculation, the budgets to cases just past and just inside each limit, every pick of a worst or best value to both orders of unequal inputs, and the kit name `nokit`, a missing, garbled or failed ngspice run and a garbled limits file to a refusal. Two tests fail and are listed in tests/misses with their reasons: swapped C1 and C3 do not give the same tank impedance, because the tank is not symmetric in them as the core relation is, and the default sizing does not keep the operating-point budget above. The planted fault `sign_flip` flips the sign of the core relation's negative term, and sign-off holds that the tool's tests catch it.

## Limits

The tool does not see the layout's wiring. On the default sizing the extracted tank resonates at 1.74 GHz at tt and code 4 against the predicted 2.50 GHz, and keeps -0.79 mS of the schematic's -4.24 mS (doc/gyro_tank.md). The bias, buffer and reference currents other than the tank's are the architecture's estimates, and the reference spread assumes that the reference is built from rppd.
