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
