# pipgyrosize

pipgyrosize is a compact GHz current-controlled oscillator and on-die temperature and process monitor for the IHP SG13G2 process. Its tank is an active inductor with no spiral, a degenerated gyrator on npn13G2 with sg13_lv CMOS bias at 1.2 V. The frequency follows the bias current, which a 3-bit trim sets.

The core `gyro_osc` holds the quasi-differential tank `gyro_tank`, the output buffer `gyro_buffer` and the bias cell `gyro_bias` with its reference, 3-bit trim and power-on pulses. Their sizes come from the sizing tool `gyrosize`, which turns a target frequency and a power budget into a sizing file (doc/gyrosize.md). The tank is drawn and laid out; the buffer, the bias cell and the top cell are drawn in xschem and judged on their schematic until they are laid out. Each cell's design and measured results are in its datasheet under doc/, and the review findings with the runs that cover them are in doc/design_review.rst.

## Requirements

You need the tools and the process kit of the `chip` machine: xschem, ngspice, Magic, Netgen, KLayout, Tcl with tcllib, and the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk).

The project also needs `signoff`, the machine's sign-off command. It runs DRC, LVS and extraction, simulates every bench on the extracted netlists and judges the specification. Its last line decides: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the list in signoff/pending.

## Commands

```
make          # size the default chip, netlist every cell, draw every layout, run the sign-off
make test     # run the tests
```

`make` keeps the committed tank, sizes the bias cell and the buffer for it into build/sizing/ with the committed wiring table, and reports the budgets of the sizing tool that the tank breaks. Sign-off holds that sizing equal to the committed one. `make size` sizes the default chip (a settled core frequency of 2.2 GHz at the typical corner and nominal trim in the tool's lumped model, and a 2.5 mA supply budget), draws and extracts the tank, and sizes it again with the wiring of the drawn tank until its frequency settles. It writes sizing/gyro_osc.tcl, sizing/gyro_osc.param and sizing/gyro_osc.wiring when every budget holds, and otherwise refuses with the budgets that its closest candidate breaks; with this release's models it refuses at the amplitude and start-up budgets of trim code 0 (doc/gyrosize.md). `make size TARGET_GHZ=2.0 NAME=other` sizes another chip the same way. `make wiring` reads the drawn tank's wiring table for the committed sizing. A test that fails for a known reason is listed in tests/misses and reported without failing the run.

`make study-linear` runs the tank's linearisation study (doc/gyro_tank.md), and `make study-reference` runs the three reference cores compared in doc/gyro_bias.md.

`make sim` runs the tank benches on the extracted tank at the corners named in doc/gyro_tank.md. The benches of the whole core (`startup`, `supply`, `core_dc` and `buffer_ac`) run with `signoff sim signoff/gyro_osc.toml BENCH --schematic --corner C`, as doc/gyro_osc.md gives them.

## Layout

| Path | Contents |
|---|---|
| tools/ | the sizing tool `gyrosize` |
| sizing/gyro_osc.tcl | device sizes, written by the sizing tool and read by xschem and Magic |
| sizing/gyro_osc.param | sizes, currents and the tool's predictions, read by the benches |
| sizing/gyro_osc.wiring | admittance of the drawn tank's wiring, written by `make wiring` (tools/gyrowiring.tcl) |
| xschem/ | schematics, symbols and the project's xschemrc |
| layout/ | Magic Tcl layout scripts |
| benches/ | ngspice benches |
| signoff/ | sign-off configuration, the locked specification and the pending list |
| tests/ | tests of the project's own scripts |
| doc/ | datasheets and the design review |
