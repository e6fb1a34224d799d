# gyro_buffer

`gyro_buffer` carries the tank's differential signal to the outputs of the oscillator. Each side is an npn13G2 emitter follower with an NMOS sink. Its base is AC-coupled from the tank node through a cap_cmim and biased from `vbq3` through two rhigh segments, so the follower's DC level does not depend on the tank's. Each output drives 100 fF. A small cap_cmim from each input to vss pads the buffer's input to the 20 fF that the tank was sized and laid out with.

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
| CPP, CPN | cap_cmim | 3.2 x 3.2 um | padding, top plate on the tank node, bottom plate on vss |
| RBP1, RBP2 (RBN1, RBN2) | rhigh | 2 x (0.5 x 20 um) | vbq3 to the base |
| SP, SN | sg13_lv_pmos | 1 / 0.13 um | vbq3 to the base, gate porb |
| QP, QN | npn13G2 | Nx=1 | vdd, base, output |
| MP, MN | sg13_lv_nmos | 25 / 1 um, ng=4 | sink on the output, gate vbnb |

The sink is ten times as wide as the bias cell's diode (2.5 / 1 um), and `buffer_ac` measures 272 uA in each follower at tt with 25 uA in the diode. The coupling capacitor's top plate faces the tank, because the bottom plate's substrate capacitance would otherwise load the tank node.

## Base bias at the supply

`vbq3` is the supply. A replica would have to sit within about 0.1 V of vdd, which leaves its current source no headroom, so the base is biased at vdd less the base current's drop in the two rhigh segments, and the output sits one base-emitter drop lower. The output's DC level therefore follows the base-emitter voltage with temperature, which the sinks tolerate, as the table below shows.

## Small-signal figures

`buffer_ac` drives the inputs at 0.35 V DC with 1 V differential at 2.2 GHz, biases the sinks from an ideal 25 uA into a copy of the bias cell's diode, and reads the differential gain, the capacitance at one input and the output's DC level.

Command: `signoff sim signoff/gyro_osc.toml buffer_ac --schematic --corner C`.

| Corner | Gain at 2.2 GHz | Input capacitance | Output DC | Base DC |
|---|---|---|---|---|
| tt | 0.937 | 20.16 fF | 0.333 V | 1.154 V |
| ss_cold | 0.940 | 21.72 fF | 0.251 V | 1.138 V |
| ff_hot | 0.926 | 18.66 fF | 0.455 V | 1.175 V |

Without the padding the input is the coupling capacitor in series with the base node (the follower's base-collector capacitance, its base-emitter capacitance bootstrapped by the follower, the switch's drain and the bias chain), which the same bench gave as 4.29, 4.32 and 4.32 fF at tt, ss_cold and ff_hot before the padding was drawn. The tank had been sized and closed through its layout with 20 fF on each node, and a full search of the sizing tool with the buffer's own 4.4 fF refused the 2.2 GHz target (doc/gyrosize.md), so the padding (about 15.7 fF at tt) brings the input back to what the tank was sized for. The sizing tool reads the buffer's input from its own .ac of one half at the predicted f0 (20.26 fF at tt and 2.98 GHz), and its test holds that figure within a few tenths of a femtofarad of `gyro_buffer` at 2.5 GHz.

## Large signal

A follower pulls its output down only with its sink current. Into 100 fF at 2.2 GHz that allows I / (2 pi f C), about 200 mV peak a side at 270 uA by hand, against the 37.5 mV a side that 150 mV peak-to-peak differential needs, and the allowance falls as the trim raises the frequency. The figures of the whole core are in doc/gyro_osc.md.
