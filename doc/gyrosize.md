# gyrosize

`gyrosize` sizes the gyrator tank of `gyro_tank` for a target frequency and a power budget, and the bias cell `gyro_bias` that feeds it. It characterises the kit's devices in ngspice at every corner of the locked limits file, solves the half tank's nodal equations with those device data and the wiring of the drawn tank, runs a short transient of its own lumped model of the tank for the settled amplitude and frequency, searches the sizes that it chooses for the design with the largest settled amplitude that keeps every budget, and writes two files: `sizing/NAME.tcl`, which xschem and the Magic layout script read, and `sizing/NAME.param`, which the benches include. Beside them lies `sizing/NAME.wiring`, the admittance of the drawn tank's wiring that the sizing was made with. You never edit any of these files. To retarget a chip you run the tool again with a new target.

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

`make` itself (through `make sized`) keeps the committed tank, sizes the bias cell and the buffer for it into `build/sizing/`, and reports every budget that the kept tank breaks, each on a line of its own that begins `study: breaks`, without refusing it. The written sizing file lists the same budgets in its header. `signoff run` holds those files equal to the committed ones, so a change to the tool that moves the sizing fails sign-off until you commit the result. A kept tank is reported and not refused because it is already drawn, extracted and judged by the sign-off's own rows, which are the project's record of what it misses.

`make size` holds every budget. With the models of this release no sizing at the default target keeps the amplitude and start-up budgets at code 0 (see Levers of margin and amplitude in doc/gyro_tank.md), so `make size` ends with a refusal that names the budgets of the closest candidate, and writes nothing. To carry such a candidate through to its figures, add `--study`: the tool then writes the sizing and its parameter file with the budgets it breaks listed in the header and printed as `study: breaks` lines. The committed sizing was made that way (A worked run).

The tool can also be called directly with these options:

| Option | Default | Meaning |
|---|---|---|
| `--target` | 2.2 | settled frequency of the core at tt and trim code 4 in the lumped model, in GHz, within the specification's f0 row |
| `--budget` | 2.5 | total supply current at 1.2 V in mA, at most the specification's supply_current row |
| `--name` | gyro_osc | name of the sizing files |
| `--kit` | ihp-sg13g2 | process kit; the tool knows no other |
| `--reference` | measured | reference spread that scales the supply: `measured` (the drawn reference in ngspice), or the models `flat`, `vbe_r` or `delta_vbe` |
| `--limits` | signoff/gyro_osc.limits.toml | locked limits file, for its corners and its f0, tuning_ratio and supply rows |
| `--outdir` | sizing | folder of the two files |
| `--work` | build/gyrosize | folder of the ngspice runs, one folder a run |
| `--jobs` | the core count | ngspice runs at a time, each on one thread |
| `--wiring` | none | wiring table to add to the nodal solve and the lumped model |
| `--tank` | none | keep the tank of this sizing file, size only the bias cell and the buffer for it, and report the budgets it breaks (`make sized` gives the committed sizing) |
| `--close` | 0 | close the sizing through the layout in at most this many passes (`make size` gives 4); not with `--tank` |
| `--follower` | 0 | share of its own code-0 current that each follower carries on top of it at code 0, so that the followers' trim is flatter than the pair's |
| `--follower-scale` | 1 | each follower's code-7 current over the pair's side current |
| `--ptat` | 0 | share of each trimmed line's code-0 current at tt that the PTAT legs give |
| `--degeneration` | 0 | resistance of each follower's emitter resistor at tt, in Ohm; at 0 the sizing writes no resistor (`re_l` 0), which the schematic and the layout cannot draw, so a sizing to be drawn needs a value whose rppd at `re_w` is at least 0.5 um long, the shortest that the tool writes |
| `--load-length` | 1.5 | length of each load PMOS in um |
| `--rf-length` | 0 | search only this length of Rf in um, 0 for every length |
| `--buffer-pad` | 3.2 | side of the buffer's input padding capacitor in um, 0 to leave it out |
| `--all-codes` | off | run the lumped model at every trim code, not only at codes 0, 4 and 7 |
| `--study` | off | write the closest candidate with the budgets it breaks instead of refusing |

`--help` prints the same list. A target or budget outside the specification, an unknown kit (such as `nokit`), an option out of its range or a sizing that breaks a budget (without `--study`) ends the tool with exit code 1 and a message that names the reason, and nothing is written. An ngspice run of the tool's own that fails is run once more with gmin and source stepping (`.option noopiter gminsteps=100 srcsteps=100 itl1=500 itl2=500`). If it fails again, the tool stops with one line, `gyrosize: WHAT did not converge, also with gmin and source stepping: REASON (FOLDER/run.log)`, where WHAT names the run, its corner and its code.

## What it does

1. **Reference.** The tool runs an operating point of the reference core as `gyro_bias` draws it (the PMOS mirror unit, both npn13G2 diodes, R1 and R2 of rppd, the amplifier, its bias resistor, the start-up and the compensation device) and reads the unit's drain current from the device. R2 is held at 9 times R1 (`ref_ratio`, the ratio of the drawn cell), and a secant on 1/I against the length of R1 sets the unit current at tt to 20 uA. Both lengths are put on a 0.1 um grid, and the core is run again at every corner. The ratio of each corner's current to tt's is the measured spread. The same deck holds the PTAT source (QPT on the single diode's node and its PMOS diode MPT), whose current gives the PTAT spread of each corner. The emitter resistor is then sized at tt for the `--degeneration` resistance from two rppd lengths at `re_w`.
2. **Buffer input.** One half of `gyro_buffer` (the coupling cap, the two rhigh segments to vbq3, the off precharge switch, the follower and its sink biased by a diode of its own at 25 uA, with 100 fF on the output and vbq3 and porb at vdd) is run as an .ac at tt from 1 to 6 GHz. Its input capacitance at the small-signal target loads the tank nodes during the search.
3. **Bias pass.** At every corner, every candidate load and eighteen side currents from 30 to about 660 uA, ngspice finds the operating point of each device as the tank biases it in the core: a sensing unit (npn13G2, Nx=1) with its emitter at the tail voltage and its collector at the X that the load and its servo chains settle to, a follower whose base is fed from vdd through its Ry chain and whose emitter current is forced through its emitter resistor, so that T sits one base-emitter drop below the supply as in `gyro_osc`, and a sink with its drain at T (at least at the sink-headroom floor of 0.20 V). The base and gate voltages and the sensing unit's base current are read where a swept source gives the wanted current, so that no servo loop has to be solved, and each HBT's temperature rise from self-heating is read from its thermal node.
4. **Currents and supply.** Each trimmed line (the pair's tail and the followers' sinks) carries a flat part, which scales with the reference's spread, and a PTAT part (`--ptat` of its code-0 current at tt), which scales with the PTAT spread. The followers carry `--follower-scale` times the pair's side current at code 7, and `--follower` adds a share of their own code-0 current at code 0, so that their trim is flatter. The code-7 side current is set so that the code-7 supply current, each branch times its own spread, stays at 0.92 of the budget (2.3 mA of 2.5 mA) at every corner. The supply counts the tank, the buffer and every branch of the bias cell (see Budgets). The spreads of the three models (`flat`, `vbe_r` and `delta_vbe`, from an rppd resistor and a diode at 20 uA in the bias pass) are printed beside the measured one.
5. **Small-signal pass.** Each device is held at its bias voltages with self-heating off and its temperature raised by the bias pass's rise, because at GHz the thermal node does not follow the signal. Two operating points 1 mV apart at each external terminal give the terminal conductances (gm, r_pi, output conductance) and one .ac point at the small-signal target (the target over 0.8) gives the terminal admittances, so that re and rb are in every figure. The load is characterised as a two-port of its drain and gate. rppd, rhigh and cap_cmim are characterised the same way. A deck of its own at each corner gives the capacitance of each off precharge switch at the tank's bias and the on-resistance of each precharging switch with its gate low and 5 mV across it.
6. **Load and search.** Loads of 30 to 60 um at the `--load-length` that keep X at least 0.2 V above the tail at every corner, and whose own output conductance leaves room on X, are ranked by the margin of a reference candidate, and the code-7 current is stepped down by 4% at a time from the budget's largest until a load fits. The two best loads are tried. For each the tool tries trim ratios of 2.25, 2.5, 2.75 and 3.0. For each ratio it tunes every candidate Rf (rppd width and length) and C1 by the tank capacitor's side to a small-signal f0 of the target over 0.8, the usual fall of f0 at full swing. It screens them by a rank of their settled amplitude, predicts the best six at every corner and code, and keeps those that break no small-signal budget.
7. **Large signal.** The two best kept candidates go to the lumped model, each with its bias cell sized for it. Each is retuned until the model's settled frequency at tt and code 4 lies within 2% of the target: the first step scales the small-signal target by the ratio of the two frequencies, later steps take a secant on 1/f0^2 against the tank capacitance. The tuned candidates run the model at every corner at codes 0, 4 and 7, and the one that breaks no budget with the greatest least output amplitude is chosen. When none keeps every budget, the tool refuses with the candidate that breaks the fewest, or with `--study` carries that one on.
8. **Final pass.** The bias cell is sized for the chosen tank (see below), an operating point of the whole core at every corner and code gives each device's bias, and the chosen sizes are characterised again there at their own resistor and capacitor sizes. The buffer's input capacitance is taken again at the predicted f0 at tt and code 4. The predictions and budgets are taken from that pass, and the lumped model runs at every corner at codes 0, 4 and 7 (every code with `--all-codes`).

The rank of the settled amplitude that orders candidates before the model runs is the lesser of two closed forms, both kept as hand checks of the model. The pair's describing function (for I = I0 tanh(v / 2 vt)) gives the amplitude at which the pair keeps 1 / (1 + margin) of its gm, reached through the Rf-C1 divider (x = w C1 Rf). The follower's sink limit gives I_sink / (w C_T) a side. In the lumped model each side swung 1.1 to 1.5 times that limit at the large-signal f0, so the rank takes 1.75 times it at the small-signal f0.

### Bias cell

Every mirror leg of `gyro_bias` copies the reference unit (`ref_p_w` by `ref_p_l`) by its width, with I_ref the unit current at tt, and each PTAT leg copies MPT (`ptat_p_w`), which carries the PTAT current I_ptat at tt. Widths are put on a 10 nm grid. In the table, I_0 and I_7 are a line's side currents at codes 0 and 7 (the pair's for `trim_w`, the followers' for `fol_w`), and P its PTAT part, `--ptat` times I_0.

| Size | Rule |
|---|---|
| `trim_w0`, `fol_w0` | ref_p_w x ((I_0 - P) / 4) / I_ref, into the vbn or vbs diode, a quarter of one sink |
| `trim_w1`, `fol_w1` and their doubles and quadruples | ref_p_w x ((I_7 - I_0) / 7 / 4) / I_ref |
| `ptat_n_w`, `ptat_s_w` | ptat_p_w x (P / 4) / I_ptat for the pair's and the followers' line |
| `buf_bias_p_w` | ref_p_w x I_diode / I_ref, with I_diode = 250 uA x buf_diode_w / buf_sink_w |
| `rep_p_w` | ref_p_w x (I_ref + I_fvf) / I_ref, with I_fvf = fvf_sink_w / buf_diode_w x I_diode |
| `re1_l` | R_e = (V_target - VBE) / I_ref over the rppd's resistance per um |

These ratios miss in the drawn core by several percent, because a mirror leg whose drain sits far from the unit's carries more than its width ratio gives, and the tail carries less than the mirror's ratio near the edge of saturation. The tool therefore runs an operating point of the whole core at tt (the three cells as drawn, from `tools/gyrosize/cells.tcl`) at codes 0, 4 and 7 and corrects the base legs, the step legs, the replica and the buffer's bias leg in turn, at most eight rounds, until the tail and the sinks carry the design's currents at codes 0 and 7 within 0.5%, the replica's diode the reference current and the buffer's diode its own, and the tail sits at its design voltage at code 4.

V_target is vbq1 as the tank needs it at tt and code 4: the sensing unit's base voltage from the final bias pass plus the drop of both units' base current on Rb. VBE (npn13G2, Nx=1, at I_ref) and the resistance of rppd at two lengths come from one operating point at tt. The delay capacitors (`por_c_side`, `clamp_c_side`) and the fixed devices are written as the template holds them.

The precharge settling of each AC-coupled base is t = R_on C ln(V_final / 10 mV) at every corner whose process is ss. B charges from vbq1 through `pre_b` onto Cc + C1 and the wiring on ba or bb, Y from vdd through `pre_y` onto Cx and the wiring on ya or yb, and the buffer's base from vdd through `pre_q` onto its coupling cap. R_on is the switch's on-resistance at the end of the charge, its least, so the formula is a lower bound. A transient of `pre_b` charging Cc + C1 at ss_cold took 1.48 times the formula's 3.75 ns for the committed tank (test settling-transient).

### Lumped model

The lumped model is a deck of the tool's own of the whole core as `gyro_osc` draws it (tools/gyrosize/cells.tcl): the tank with every device of the schematic at the chosen sizes, the followers' emitter resistors and the wiring table as one resistor in series with one capacitor for each entry (the same admittance at the table's frequency and no path at DC, so that the wiring's real part does not load the bias), the buffer with 100 fF on each output, and the bias cell with its reference, trim legs, PTAT source, replica and power-on pulses. The follower and buffer bases are fed from the supply through their chains, as the core ties `vbq2` and `vbq3`, so the tank has the core's one operating point. The trim pins are static levels, the supply ramps from 0 to the corner's voltage in 1 ns, and a noise current of 0.4 uA (trrandom, `.option seed=1`) is driven across the tank as in the start-up bench. It runs 70 ns with gear integration and a largest step of 60 points a cycle at the small-signal f0. The measurement (`large::measure`) reads, as the start-up bench does, the least output swing of the last five cycles at the end, the start-up time from which every output cycle holds 150 mV (never if the last cycles do not), and at T the least cycle-to-cycle peak-to-peak differential amplitude and the frequency from the rising crossings of the last five cycles, with the mean supply current of the last 10 ns. The oscillating core's code-7 supply budget is read from that mean.

The relation of the architecture, A M = (I_s / gm2) x, is kept as a hand check (`large::hand`): with the nodal solve's own x = omega C1 Rf, its gross ratio M = 1 + margin and the follower's I_s / gm2 at the settled frequency, it gives the amplitude a side A that the model should settle near. The sink limit I_s / (omega C_T) and the pair's describing function at the amplitude that reaches its bases through the Rf-C1 divider are kept beside it.

### Wiring

The wiring table holds the admittance of the drawn tank's wiring between the ten gyrator nets (tp, tn and ma, mb, ba, bb, xa, xb, ya, yb) and from each to ground, at the predicted small-signal f0. The tool reads it from the extracted netlist that `signoff extract` writes: it keeps the wiring resistors and capacitors only, drives each net's main node in turn with 1 V at that frequency in one ngspice .ac run while the other tank nets are held at 0 V and every other net at ground, and takes the conductance and the capacitance of each entry from the admittance matrix. In the nodal solve the table is folded into the differential half circuit (Y_aa - Y_ab, averaged over both halves, so that a capacitance C from tp to tn counts as 2C on T). The budget of 0.05 mS on X counts the real part of every wiring entry on X.

The nodal solve holds six nodes of the differential half circuit (T, M between Rf and Cc, the pair's base B, X, the follower's base Y and the load's gate G), with the tail and the supplies at AC ground. G is a node of its own, because no hold capacitor holds it. The solve carries both sensing units and the follower as full three-terminal admittance matrices, the load as a two-port of its drain and gate, the sink as a drain admittance, Rf and each rhigh segment as the kit's pi, Cc, C1, Cx, the tank capacitors and the buffer's input capacitance, the capacitance of each off switch on B, Y, X and G, and the chains as ladders of segments (Rb on B, the sense chain from X to G, the divider from G and the bias chain on Y). The off switches lower f0 at tt and code 4 by about 5% for the committed tank, because they load X, Y and G. Each device's admittance is carried to other frequencies with its conductance from the DC pair, its susceptance proportional to frequency and the rest of its real part growing with the square of frequency. The resonance is the first rise of Im Y(T) through zero above 0.5 GHz, as `tank_ac` reads it.

The core relation, Zin = (-w^2 C1 C3 R2 + jw (C1 + C3)) / gm^2 (Negative resistance generation in degenerated gyrator, Section II, equation 3), is kept as a hand check. At every corner and code the tool evaluates it with C1 as the MIM and the pair's base-emitter capacitance in series with Cc, C3 as every capacitance on X, R2 as Rf and gm as the geometric mean of the pair's and the follower's terminal gm, and a tank that the nodal solve shows starting must agree with it in sign.

## Budgets

The tool refuses a sizing that breaks any of these, naming the budget, the corner and the code (with `--study` or `--tank` it reports them and writes the sizing).

| Budget | Limit | Where |
|---|---|---|
| target frequency | lumped model's settled f0 within 2% of the target | tt, code 4 |
| no start-up | net conductance at T negative | every corner and code |
| start-up margin | net negative conductance at least a third of the follower's conductance | tt, ss_cold and ff_hot at code 4 |
| start-up margin floor | at least a fifth of the follower's conductance | every corner and code |
| sink headroom | T at least 0.20 V | the slow cold corner, code 7 |
| conductance on X | load, sense chain, bias chain and wiring at most 0.05 mS at f0 | every corner and code |
| sensing pair's range | X at least 0.2 V above the tail, where the characterised data hold | every corner and code |
| growth time | from the tank's kT/C to 150 mV within 40 ns | every slow corner and code |
| frequency ratio | small-signal f0 at code 7 over code 0 at least 1.5 | every corner |
| large-signal oscillation | the lumped model oscillates | every corner at codes 0, 4 and 7 |
| settled amplitude at T | at least 200 mV peak-to-peak differential | every corner at codes 0, 4 and 7 |
| settled amplitude at the output | at least 170 mV into 100 fF a side | every corner at codes 0, 4 and 7 |
| start-up time | the output holds 150 mV within 40 ns of the start of the supply ramp | every corner at codes 0, 4 and 7 |
| settled frequency ratio | settled f0 at code 7 over code 0 at least 1.4 | the five corners of the tuning_ratio row |
| supply | code-7 supply at the operating point, each branch times its own reference's spread, at most 0.92 of the budget | every corner |
| supply of the oscillating core | the lumped model's mean supply current at code 7 at most 0.92 of the budget | every corner |
| bias settling | each AC-coupled base within 10 mV of its final voltage in at most 10 ns after the precharge | every corner whose process is ss |

The code-7 supply counts the tank (the tail and both followers), the buffer (twice 250 uA) and the bias cell's branches at tt: both reference branches, the amplifier's tail and its bias resistor and the start-up branch from the reference's operating point, and from the sizes the trim legs of both lines at code 7 (which are also the vbn and vbs diodes' currents), the PTAT source and its legs, the replica (which carries the follower's first sink), the follower's second sink and the buffer's bias diode. Each branch is scaled by its own spread at each corner: the flat reference's for the flat parts and the PTAT source's for the PTAT parts.

One budget of the architecture is reported but not held in this release. The operating-point budget at -40 C, the slow corner and code 7 (at most 0.5 V forward on the pair's base-collector junction and at least 0.30 V across the load) is written into the parameter file as `pred_vbc_*` and `pred_vsd_*`, and the tool prints whether it is kept. A sizing that the tool found while it held that budget (load 60 um, code-4 current 141.5 uA, Rf 1 x 6 um, C1 7 um, CT 7.5 um, 0.483 V forward) kept every other budget on the schematic but lost its start-up after extraction. That conflict belongs to the tank's servo and is the open finding T1 of the design review.

## Output

`sizing/NAME.tcl` sets the array `gyro` with every size of the tank, the bias cell and the buffer (lengths and widths in um, capacitors as square plate sides in um) and the currents in uA: `i_follower` and `i_tail` at code 4, and `i_follower_code0` and `i_follower_step`, so that a follower carries `i_follower_code0 + code * i_follower_step`, and likewise `i_pair_code0` and `i_pair_step` for a side of the tail. The levers that made it are written as `follower_share`, `follower_scale`, `ptat_share` and `degeneration`, and the emitter resistor as `re_w` by `re_l`. The bias cell's mirror devices draw ceil(w / 8) fingers. When the sizing breaks a budget (`--study` or `--tank`), its header lists each one. Its first lines say that the tool generated it and with which command.

`sizing/NAME.param` holds the tank's sizes and currents as `.param` lines for the benches, and the predictions at every corner and code under the names `pred_FIGURE_CORNER_cCODE`:

| Figure | Unit | Meaning |
|---|---|---|
| `f0` | GHz | small-signal resonance |
| `re_zin` | Ohm | real part of the half tank's impedance at f0; the differential tank's is twice that |
| `g_net` | mS | net conductance of the half tank at f0 |
| `margin` | | net negative conductance over the follower's conductance |
| `g_x` | uS | budgeted conductance on X at f0 |
| `growth` | ns | growth time from kT/C to 150 mV |
| `vsd`, `vbc` | V | across the load, and forward on the pair's base-collector junction |
| `vt` | V | the tank node at the core's operating point |
| `lsf0` | GHz | the lumped model's settled frequency, at the codes it ran |
| `vpp`, `vout` | mV | the lumped model's settled peak-to-peak differential amplitude at T and at the buffer's output |
| `t150` | ns | the lumped model's start-up time, 1000 if it never holds 150 mV |
| `iosc` | mA | the lumped model's mean supply current |

Per corner it also gives these figures under `pred_FIGURE_CORNER`:

| Figure | Unit | Meaning |
|---|---|---|
| `ratio` | | f0 from code 0 to code 7 |
| `lsratio` | | the settled frequency from code 0 to code 7 |
| `exponent` | | the power of the terminal gm that f0 follows over that span |
| `idd7` | mA | code-7 supply current at the operating point, each branch with its own spread |
| `iref` | uA | the reference's unit current |
| `ref_spread`, `ptat_spread` | | the chosen reference's and the PTAT source's spread against tt |
| `settle_b`, `settle_y`, `settle_q` | ns | precharge settling of B, Y and the buffer's base, at the slow corners only |

`buffer_cin` and `buffer_gin` are the buffer's input capacitance and conductance at the predicted f0 at tt and code 4, `pred_vbq1` the replica's target in V, and `tran_step_cN` the largest step of a free-running transient at code N, 60 points a cycle of the highest settled frequency of that code, which the bench `tank_tran` uses.

`sizing/NAME.wiring` gives the frequency of its reading and one line for each entry, the net, the other net or 0 for ground, the conductance in uS and the capacitance in fF. Its first lines name the pass and the sizing whose layout it was read from.

## A worked run

The committed tank was found by a study run at the default target, with the levers that the lever study of the tank's datasheet (section Levers of margin and amplitude) left, on this machine with five runs at a time:

```
tclsh tools/gyrosize.tcl --target 2.2 --budget 2.5 --name gyro_osc --follower-scale 0.8 --ptat 0.5 \
    --degeneration 20 --buffer-pad 0 --study --wiring WIRING --jobs 5
```

WIRING was a copy of tests/cases/gyrosize/gyro_test.wiring. The run took 1165 s and printed among its lines:

```
gyrosize: reference: R1 28.1 um, R2 253.3 um, 20.015 uA a unit and 8.884 uA of PTAT current at tt after 3 runs
gyrosize: search: load 50 um, chains of 5 and 12, code-7 side current 280.2 uA, reference margin 0.280
gyrosize: search: kept Rf 2.0 x 8.0 um, C1 7.0 um, CT 6.45 um, least swing rank 0.129
gyrosize: large signal: candidate 0, round 1: 2.197 GHz against 2.972 GHz small-signal, 235 mV, CT 6.45 um
gyrosize: large signal: candidate with Rf 2.0 x 8.0 um, C1 7.0 um, CT 6.45 um: least output 122 mV, 35 budgets broken
gyrosize: bias cell: pair legs 7.31 and 3.06 um, follower legs 4.38 and 1.87 um, PTAT legs 7.01 and 5.61 um, replica 16.60 um over 41.1 um of rppd, buffer bias 9.52 um
gyrosize: study: breaks settled amplitude at T at ss_cold, code 0: 135.0 mV, less than 200 mV
gyrosize: study: breaks start-up time at ss_hot, code 7: 58.0 ns, more than 40 ns
gyrosize: study: breaks settled frequency ratio at ff_cold: 1.336 from code 0 to code 7, less than 1.40
gyrosize: study: breaks supply of the oscillating core at ff_hot, code 7: 2.333 mA, more than 2.300 mA
```

Its tank was then drawn and extracted, `make wiring` read the drawn tank's wiring table at the predicted f0 (2.997 GHz), and `make sized` sized the bias cell and the buffer for the tank with that table. That run gives the committed sizing/gyro_osc.tcl and sizing/gyro_osc.param. Its summary line reads:

```
gyrosize: summary: least amplitude at T 132.3 mV (ff_cold, code 0), least output 123.9 mV (ff_cold, code 0), least margin 0.224 (ff_hot, code 0), least settled ratio 1.337 (ff_cold), latest start-up never (ss_cold, code 0), greatest code-7 supply 2.334 mA (ff_hot, code 7)
```

The predicted f0 at tt and code 4 moved from 2.997 to 2.985 GHz with the drawn wiring, 0.4%, inside the 2% at which `make size` counts a sizing as settled. The amplitude budgets are met at code 4 at every corner and missed at code 0 at every corner, and the start-up time is missed at code 0 at most corners and at ss_hot and tt_hot at codes 4 and 7, so `make size` refuses this tank, and it is committed as a study with the budgets it breaks listed in its header.

## Checks of the tool

`make test-gyrosize` runs the tool's tests. Those that compare it with a second simulation run the test sizing tests/cases/gyrosize/gyro_test.tcl and its wiring table, which tests/cases/gyrosize/make_sizing.tcl generated from the sizing committed before the levers with the new keys added, at tt, ss_cold and ff_hot, against the schematic netlists that xschem writes from it. Each test prints its figures, and the CI log holds them. The tests hold:

- the core relation, the pair's describing function, the follower's sink limit and the relation A M = (I_s / gm2) x to hand calculations. In the run of this release the lumped model at tt settled at 52.9 mV a side at code 0 and 76.7 mV at code 4, against 38.4 and 57.1 mV from the relation with the model's own x (0.898 and 1.108), M (1.624 and 1.878) and I_s / gm2 (69.4 and 96.8 mV), ratios of 1.378 and 1.343 that the test holds between 1 and 2 (`lumped-relation`);
- the follower's and the sensing unit's terminal gm against a single-device .ac, f0 and Re Zin against the schematic's `tank_ac`, the conductance on X against `tank_gx`, the buffer's input against a .ac of `gyro_buffer`, and the reference, the PTAT source and the bias cell against their schematic, device by device;
- every budget just past and just inside its limit, among them 199.9 and 200.1 mV at T, 169.9 and 170.1 mV at the output, 40.1 and 39.9 ns of start-up, a settled ratio of 1.399 and 1.401 and an oscillating supply of 2.301 and 2.299 mA;
- every pick of a worst or best value (corners, candidates, levers' summary) with unequal inputs in both orders;
- the refusals: the kit name `nokit`, a missing, empty or garbled netlist, wiring table, waveform, limits file or ngspice run, and a lumped deck that cannot converge, which must end in one line naming the run, its corner and its code;
- `--study` and `--tank`, whose sizing lists its broken budgets in its header.

Six tests fail and are listed in tests/misses with their reasons: the swapped C1 and C3, the reference's spread and the PTAT current against the hand formulas (the amplifier holds rb 4 to 14 mV above ra), the vbn diode's current and the drawn core's supply against the tool's branches, and `size_cell`'s stall at a finger boundary. The planted fault `sign_flip` flips the sign of the core relation's negative term, and sign-off holds that the tool's tests catch it.

After extraction of the committed tank, `tank_prediction` (the extracted tank with the bias cell's schematic against the tool's settled frequency at tt) gave 3.6% at code 4 and 5.2% at code 0.

## Limits

The settled amplitude and the start-up time at code 0 are the limits of this release. Every lever of the architecture's table was run through the search (doc/gyro_tank.md, Levers of margin and amplitude), and no candidate reached 200 mV at T at code 0 at any corner in the lumped model; the committed tank reaches 131 to 183 mV there. `make size` therefore refuses at the default target, and the committed sizing is a study.

The lumped model carries the drawn tank's wiring table, and the wiring lowers the core's frequency by about a quarter and raises its swing: at tt and code 4 the model's deck gives 214.3 mV at the output and 2.197 GHz with its wiring lines and 164.8 mV and 2.872 GHz without them, where the schematic start-up bench gives the same 164.8 mV (doc/gyro_osc.md, Start-up). The tool's figures therefore describe the drawn core, and the schematic rows do not.

The bias cell is corrected from the core's operating point at tt only. `size_cell` stops after eight rounds without saying whether it met its own 0.5% check, and with the test sizing it alternates at an 8 um finger boundary (tests/misses, `size-cell-pair`). The vbn and vbs diodes and the buffer's sinks carry more than their width ratios give, so the drawn core draws 3.6% more at tt and code 7 than the tool's supply branches (`bias-supply`); the lumped model's mean supply current, which holds the oscillating core's budget, includes that.

R2 is held at 9 times R1 as drawn, and at that ratio the unit current at tt rises from 19.09 uA at -40 C to 20.58 uA at 125 C. The precharge delays' capacitors are written as the template holds them and are not sized by the tool. The emitter resistor can be no shorter than 0.5 um, so the least degeneration that a drawn sizing can carry is about 20 Ohm, at 10 um of rppd.
