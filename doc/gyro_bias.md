# gyro_bias

`gyro_bias` makes every bias of the core from one reference current: the trimmed gate bias `vbn` of the tank's tail, the trimmed gate bias `vbs` of the tank's follower sinks, the base bias `vbq1` of the sensing pair, the untrimmed gate bias `vbnb` of the buffer's sinks, and the power-on pulses `clamp`, `por` and `porb` that precharge the tank and the buffer at power-up. The trim inputs are static logic levels. There is no ideal element in the cell.

The sizes below are those of sizing/gyro_osc.tcl. The cell is drawn in xschem and has no layout yet.

## Ports

| Port | Direction | Function |
|---|---|---|
| `vdd` | supply | 1.2 V |
| `vss` | supply | ground and substrate |
| `trim0`, `trim1`, `trim2` | input | trim code, binary, `trim2` the most significant bit; code 4 is nominal |
| `vbn` | output | gate bias of the tank's tail, follows the trim code |
| `vbs` | output | gate bias of the tank's follower sinks, follows the trim code with its own share |
| `vbq1` | output | base bias of the sensing pair |
| `vbnb` | output | gate bias of the buffer's sinks, untrimmed |
| `por`, `porb` | output | power-on pulse and its complement |
| `clamp` | output | shorter pulse that grounds the load gates of the tank |

The architecture's port list had `vbp`, `vbq2` and `vbq3`. The tank's loads are biased by their own servos, so `vbp` has no use. `vbq2` and `vbq3` would sit within 0.1 V of vdd, where a replica's current source has no headroom, so gyro_osc ties both to the supply. `vbs`, `vbnb`, `porb` and `clamp` are added. `vbs` was split from `vbn` so that the sizing tool can size the follower current apart from the pair's (the architecture's section Margin and amplitude over corners and trim).

## Reference

The reference is a current-mode bandgap. A PMOS pair (MR1, MR2, each 8 / 0.5 um) feeds two nodes held equal by a five-transistor amplifier: node ra, a diode-connected npn13G2 (Nx=1) with R2 (rppd 1 x 253.3 um) across it, and node rb, R1 (rppd 1 x 28.1 um) in series with a diode of eight emitters (Nx=8) and another R2 across both. Each branch then carries VBE / R2 + vt ln 8 / R1. The sizing tool sets both lengths, R2 at nine times R1, for 20 uA at tt (20.02 uA), and the current is flat to a few percent over temperature. The amplifier's tail is biased through an rhigh resistor from vdd, so it does not depend on the loop that it closes. A start-up NMOS pulls the mirror gate down while rb is low and lets go once the loop carries current.

Three kinds of reference were compared with the same PMOS units and a current of about 20 uA (the bandgap here with R1 26 um and R2 235 um, an earlier draft of the drawn sizes): this bandgap, a VBE / R source (an amplifier holding a resistor at one diode's voltage) and a delta-VBE source (two diodes of one and eight emitters with a PMOS mirror and no amplifier). Their currents against tt at every corner are below.

Command: `make study-reference` (benches/study_reference.tcl, which runs benches/study_reference.sp at every corner of the specification).

| Corner | Bandgap | VBE / R | delta-VBE |
|---|---|---|---|
| tt | 1.000 | 1.000 | 1.000 |
| ss_cold | 0.879 | 1.029 | 0.696 |
| ff_hot | 1.162 | 0.901 | 1.490 |
| ss_hot | 0.923 | 0.745 | 1.204 |
| ff_cold | 1.102 | 1.251 | 0.862 |
| tt_cold | 0.975 | 1.126 | 0.771 |
| tt_hot | 1.025 | 0.812 | 1.333 |
| ss_room | 0.900 | 0.914 | 0.903 |
| ff_room | 1.135 | 1.111 | 1.117 |

The greatest spread is 1.16 for the bandgap, 1.25 for VBE / R and 1.49 for delta-VBE. The sizing tool runs the drawn reference at every corner and finds a greatest spread of 1.183, at ff_hot (doc/gyrosize.md). The sizing tool holds the code-7 supply current times the spread to 2.3 mA, and the tank loses most of its start-up margin at the hot corners. VBE / R takes a quarter of the current away at ss_hot, and delta-VBE takes 30% away at ss_cold and raises the code-7 supply by half at ff_hot. The bandgap keeps both ends within 16%, which drove the choice.

## Trim

The mirror gate drives two trimmed lines. The pair's line has a base leg (MK0) for code 0 and three binary legs (MK1, MK2, MK4 for one, two and four steps) into `vbn`, a diode-connected NMOS of a quarter of one tank sink (10 / 1 um, ng=2), which the tail mirrors. The followers' line has its own base leg (MF0) and binary legs (MF1, MF2, MF4) into `vbs`, a diode-connected NMOS (MNS, `vbs_w` by the sink length, `vbs_ng` fingers) which the two follower sinks mirror. Each step leg has a PMOS switch (MT1, MT2, MT4 and MTF1, MTF2, MTF4, 2 / 0.13 um) whose gate is the inverted trim bit, so a high bit adds its leg. The sizing tool sets both lines' widths (`trim_w0` to `trim_w4` and `fol_w0` to `fol_w4`) from the pair's and the followers' currents at code 0 and their steps, so a follower current with a share of the trim of its own (`follower_share`, `follower_scale`) needs no other circuit.

### Temperature-rising part

A second source gives a current that rises with temperature. QPT (npn13G2, Nx=1) has its base on node ra, the reference's single diode, so it copies that diode's current, which is the delta-VBE part vt ln 8 / R1 of the branch plus the small share that the amplifier's offset adds. The diode-connected PMOS MPT (`ptat_p_w`) carries it, and two untrimmed legs add it to the lines: MKP (`ptat_n_w`) into `vbn` and MSP (`ptat_s_w`) into `vbs`. The sizing tool sizes the two legs so that at tt the PTAT part is `ptat_share` of each line's code-0 current, and a width of zero leaves a leg out of the netlist. In the tool's reference deck the PTAT source carries 8.88 uA at tt and spreads by 0.675 at ss_cold and 1.522 at ff_hot, against 0.864 and 1.183 for the flat unit current (the reference lines of any run of the tool, such as `tclsh tools/gyrosize.tcl --target 2.2 --budget 2.5 --study`). The tests hold it within 1.5% of the reference's own R1 drop at -40, 27 and 125 C (doc/gyrosize.md). The mirror legs copy a current that is partly flat and partly PTAT, so the tail and sinks gain current at the hot corners, where the npn13G2 terminal gm falls.

## Sensing-pair base bias

`vbq1` must put the tail of the sensing pair near 0.15 V at every corner, and it must charge about 2 pF of base and coupling capacitance within a few nanoseconds at power-up. A replica of one sensing unit (QQ1, npn13G2 Nx=1, at the reference current) over an rppd emitter resistor (RE1, 1 x 41.1 um) sets the voltage, which follows the base-emitter voltage with temperature. A PMOS flipped voltage follower copies it to `vbq1`. Its level-shift and output PMOS (MQ2, MQ4, 30 / 0.5 um) are equal, carry the same sink current (20 uA, from the buffer's bias) and each has its bulk at its own source, so the copy holds within a few millivolts (`core_dc` below). Its pull-up (MQ6, 4 / 0.25 um) sources the charging current.

## Power-on pulses

Two mirror legs charge a cap_cmim each from zero, and three inverters square each ramp. `clamp` falls when the first capacitor (13.7 um square) reaches the inverter threshold, and `por` when the second (18.5 um square) does. The sizing tool writes both sides as fixed values. The pulses are therefore timed from the bias current, not from the supply level: the sequence below holds for a supply that ramps in about 1 ns, and on a slower ramp the pulses end before the supply is up (the core's datasheet, Power-up). The tank and the buffer use them as follows.

| Phase | Pulses | Tank and buffer |
|---|---|---|
| Supply ramp, reference starting | clamp, por high | load gates G pulled to ground, bases joined to their bias |
| Clamp released | por high | each load diode-connected (G joined to X), so G settles where the load carries its own sensing unit's current |
| Power-on released | both low | switches open, bases held through their bias resistors |

## Figures

The figures of the cell in the whole core are in doc/gyro_osc.md.
