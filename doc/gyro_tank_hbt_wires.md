### Wires at the npn13G2 terminals

Magic's resistance extraction gives no resistance to the wire between an npn13G2 and the rest of its net. Each transistor terminal is joined to the net's root node, which lies at a port label or at a terminal of another device, and the net's wiring resistors start from there. In the extracted tank below, the root of xa and xb lies at the inner end of Rs, that of ba and bb at the end of Rb, that of ya and yb at the end of Ry, that of tail at Q1a1, and that of tp and tn at their labels.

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

Command: `make hbt-wires`, which runs `$PYTHON_EXE layout/hbt_wires.py build/gds/gyro_tank.gds` (and with `HBT_WIRES_FLAGS=--past-hbt` for the last column). The figures were taken on the layout drawn before the follower emitter resistors were added to the schematic. The dummies QDa and QDb have every terminal on vss and are left out.

| Device | Terminal | Drawn path | Resistance | Past other npn13G2 |
|---|---|---|---|---|
| Q1a1 | C | Via1 x2, Metal2 4.5 sq, Via2, Metal3 27.7 sq, Via2, Metal2 0.4 sq, Via1 x48, Metal1 0.6 sq to the drain of MPa | 25.6 Ohm | 25.6 Ohm |
| Q1a1 | B | Via1 x2, Metal2 3.7 sq, Via2, Metal3 63.0 sq, Via2, Metal2 3.7 sq, Via1 x2 to the base of Q1a2 | 33.2 Ohm | 37.6 Ohm, to the C1a top plate |
| Q1a1 | E | Via2 x3, Metal3 7.9 sq, Via2 x3 to the emitter of Q1b1 | 6.7 Ohm | 23.5 Ohm, to the C1a bottom plate |
| Q1a2 | C | as Q1a1, with Metal3 45.7 sq | 27.2 Ohm | 27.2 Ohm |
| Q1a2 | B | as Q1a1, to the base of Q1a1 | 33.2 Ohm | 43.2 Ohm, to the C1a top plate |
| Q1a2 | E | as Q1a1, to the emitter of Q1b2 | 6.7 Ohm | 23.5 Ohm, to the C1b bottom plate |
| Q1b1, Q1b2 | C | Via1 x2, Metal2 30.2 sq, Via1 x2 to the other unit's collector | 11.7 Ohm | 43.5 and 42.1 Ohm, to the drain of MPb |
| Q1b1, Q1b2 | B | Via1 x2, Metal2 29.5 sq, Via1 x2 to the other unit's base | 11.6 Ohm | 41.4 and 39.5 Ohm, to the C1b top plate |
| Q1b1, Q1b2 | E | Via2 x3, Metal3 7.9 sq, Via2 x3 to the emitter of Q1a1 or Q1b1 | 6.7 Ohm | 24.2 Ohm, to a C1 bottom plate |
| Q2a, Q2b | C | Via1 x2, Metal2 4.8 sq, Via1, Metal1 145.5 sq to the vdd label | 29.9 Ohm | 29.9 Ohm |
| Q2a, Q2b | B | Via1, Metal2 23.2 sq, Via2, Via3, Via4, Metal5 14.0 sq to the Cx bottom plate | 39.3 Ohm | 39.3 Ohm |
| Q2a, Q2b | E | Via2 x3, Via3, Via4, Metal5 15.1 sq to the tp or tn label | 22.3 Ohm | 22.3 Ohm |

Single via cuts carry most of the resistance. The follower emitter, which carries about 200 uA at code 4, reaches Metal5 through one Via3 and one Via4 cut, 18 of its 22.3 Ohm, and most base and collector paths hold two to four single cuts. The two halves are not wired alike. Q1b1 and Q1b2 stand side by side and share a short Metal2 strap, while Q1a1 and Q1a2 stand three slots apart and meet on Metal3. Past each other, the b units have the longer collector wires (42 to 44 Ohm against 26 to 27 Ohm).

#### Effect on the tank

For the effect, each estimated resistance is put in series with its terminal in a copy of the extracted netlist (build/extracted/gyro_tank.spice), and the bench decks that `signoff sim` writes for `tank_ac` at tt, ss_cold and ff_hot and for `tank_tran` at tt and code 4 are run in ngspice with and without them, one thread each and three at a time. The transient is measured by the bench's own post script. The run without the wires reproduces the sign-off figures of this layout (3.0031 GHz and -1.4308 mS at tt, 215.9 mV and 2.2359 GHz).

| Bench | Corner | Figure | Without | With | Change | Emitters only | Bases only | Collectors only | Q2 emitters only | Past other npn13G2 |
|---|---|---|---|---|---|---|---|---|---|---|
| `tank_ac` | tt | fres | 3.0031 GHz | 2.8580 GHz | -4.83% | -4.25% | -0.34% | -0.31% | -3.61% | -6.60% |
| `tank_ac` | tt | gres | -1.4308 mS | -1.4114 mS | +1.36% | +3.57% | -1.69% | -0.92% | +1.41% | +6.29% |
| `tank_ac` | ss_cold | fres | 3.0505 GHz | 2.8890 GHz | -5.29% | -4.61% | -0.41% | -0.36% | -3.86% | -7.35% |
| `tank_ac` | ss_cold | gres | -1.8868 mS | -1.8486 mS | +2.03% | +4.14% | -1.60% | -0.94% | +2.25% | +6.34% |
| `tank_ac` | ff_hot | fres | 2.8102 GHz | 2.6832 GHz | -4.52% | -4.08% | -0.25% | -0.24% | -3.54% | -6.01% |
| `tank_ac` | ff_hot | gres | -0.6939 mS | -0.6974 mS | -0.50% | +2.80% | -2.47% | -1.34% | -0.75% | +7.62% |
| `tank_tran` | tt, code 4 | vpp | 215.90 mV | 225.07 mV | +4.25% | +3.41% | +0.46% | +0.41% | +3.23% | +4.95% |
| `tank_tran` | tt, code 4 | fosc | 2.2359 GHz | 2.1484 GHz | -3.91% | -3.30% | -0.37% | -0.30% | -2.88% | -5.16% |

Commands: `make hbt-wires` for the columns Without, With and Change, after which `tclsh layout/hbt_wires_effect.tcl --terminals E --out build/hbt_wires_E` (B and C likewise) gives the columns of one terminal, `tclsh layout/hbt_wires_effect.tcl --terminals E --devices Q2A,Q2B --out build/hbt_wires_q2e` the follower emitters, and `make hbt-wires HBT_WIRES_FLAGS=--past-hbt` the last column. Each prints its table and writes it to table.md in its folder. A run takes about 2.6 minutes.

The wires move every resonance by more than 1%, so they cannot be left out. The emitters carry most of the shift, and the follower emitters alone lower fres by 3.5 to 3.9% and the settled frequency by 2.9%. Their wire has the same effect as a degeneration resistor, which lowers the follower's effective transconductance and so raises the active inductance. With all the wires in, the settled frequency at tt and code 4 falls from 2.236 to 2.148 GHz, under the 2.2 GHz floor of `tank_frequency`.

The emitter figures sit where the extracted netlist joins the terminals, because the root of tp and tn lies at the label where each follower emitter's path ends and the root of tail lies at Q1a1. The bases and collectors do not, since their roots lie at the ends of Rb, Ry and Rs, which Magic reaches through 51 to 85 Ohm of wire from the plates and the load drain. Their columns therefore count that wire and the estimate both, and they are upper bounds. The column past other npn13G2 gives each sensing unit its whole path to C1 or the load, including the stretch that the four emitters share, and is an upper bound too.

The figures call for double via cuts on the follower emitter and on the single cuts of the base and collector paths, and for the rerun of `make hbt-wires` on the redrawn tank. The wiring table of the sizing tool holds the admittances between the tank nets and to ground only, so a series resistance at a transistor terminal needs an entry of a new kind there.
