# gyro_buffer

`gyro_buffer` carries the tank's differential signal to the outputs of the oscillator. Each side is an npn13G2 emitter follower with an NMOS sink. Its base is AC-coupled from the tank node through a cap_cmim and biased from `vbq3` through two rhigh segments, so the follower's DC level does not depend on the tank's. Each output drives 100 fF. The tank is sized with the buffer's own input capacitance, `buffer_cin` of the parameter file.

The sizes below are those of sizing/gyro_osc.tcl. The cell is drawn in xschem and has no layout yet.

## Ports

| Port | Direction | Function |
|---|---|---|
| `vdd` | supply | 1.2 V |
| `vss` | supply | ground and substrate |
| `inp`, `inn` | input | tank nodes tp and tn |
| `vbnb` | input | gate bias of the sinks, untrimmed, from gyro_bias |
| `vbq3` | input | base bias, tied to vdd in gyro_osc |
| `porb` | input | low during the power-on pulse, closes the base precharge switches |
| `outp`, `outn` | output | differential output |

The architecture's port list had `vbn` and `por`. The sinks take their own untrimmed bias `vbnb`, because the trimmed `vbn` would scale the buffer's 0.5 mA with the trim code, and the precharge switches are PMOS, which need the complement `porb`.

## Devices

| Device | Kind | Size | Connection |
|---|---|---|---|
| CIP, CIN | cap_cmim | 10 x 10 um | top plate on the tank node, bottom plate on the base |
| RBP1, RBP2 (RBN1, RBN2) | rhigh | 2 x (0.5 x 20 um) | vbq3 to the base |
| SP, SN | sg13_lv_pmos | 1 / 0.13 um | vbq3 to the base, gate porb |
| QP, QN | npn13G2 | Nx=1 | vdd, base, output |
| MP, MN | sg13_lv_nmos | 25 / 1 um, ng=4 | sink on the output, gate vbnb |

The schematic's padding capacitors CPP and CPN are left out of the netlist, because the committed sizing sets `buf_pad_side` to 0.

The sink is ten times as wide as the bias cell's diode (2.5 / 1 um), and `buffer_ac` measures 272 uA in each follower at tt with 25 uA in the diode. The coupling capacitor's top plate faces the tank, because the bottom plate's substrate capacitance would otherwise load the tank node.

## Base bias at the supply

`vbq3` is the supply. A replica would have to sit within about 0.1 V of vdd, which leaves its current source no headroom, so the base is biased at vdd less the base current's drop in the two rhigh segments, and the output sits one base-emitter drop lower. The output's DC level therefore follows the base-emitter voltage with temperature, which the sinks tolerate, as the table below shows.

## Small-signal figures

`buffer_ac` drives the inputs at 0.35 V DC with 1 V differential at 2.2 GHz, biases the sinks from an ideal 25 uA into a copy of the bias cell's diode, and reads the differential gain, the capacitance at one input and the output's DC level.

Command: `signoff sim signoff/gyro_osc.toml buffer_ac --schematic --corner C`.

| Corner | Gain at 2.2 GHz | Input capacitance | Output DC | Base DC |
|---|---|---|---|---|
| tt | 0.937 | 4.29 fF | 0.333 V | 1.154 V |
| ss_cold | 0.940 | 4.32 fF | 0.251 V | 1.138 V |
| ff_hot | 0.926 | 4.31 fF | 0.455 V | 1.175 V |

The input is the coupling capacitor in series with the base node (the follower's base-collector capacitance, its base-emitter capacitance bootstrapped by the follower, the switch's drain and the bias chain). The sizing tool sizes the tank with this input: it reads it from its own .ac of one half at the predicted f0 and writes it as `buffer_cin` (4.39 fF at tt, code 4 and 2.99 GHz in the parameter file), and its test holds the tool's figure within 0.05 fF of `gyro_buffer` at 2.5 GHz.

## Large signal

A follower pulls its output down only with its sink current. Into 100 fF at 2.2 GHz that allows I / (2 pi f C), about 200 mV peak a side at 270 uA by hand, against the 37.5 mV a side that 150 mV peak-to-peak differential needs, and the allowance falls as the trim raises the frequency. The figures of the whole core are in doc/gyro_osc.md.
