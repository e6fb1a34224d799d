# tank_amplitude, attempt 3: the committed sizing at a settled 2.2 GHz

`make size` closed the sizing at a settled 2.2 GHz through the compact layout in one pass (load 40 um, Rf 2 x 8 um, C1 7 um, CT 7.2 um, 197.5 uA in each follower at code 4). After RC extraction, `signoff run signoff/gyro_osc.toml` gave, for `tank_tran.vpp_mv`:

| Code | Least | Greatest |
|---|---|---|
| 0 | 9.4 mV (ff_hot, the tank barely starts) | 148.5 mV (ss_hot) |
| 4 | 191.0 mV (ff_cold) | 217.6 mV (ss_hot) |

The row needs 200 mV at every corner at both codes. The linearisation study of the tank (its datasheet) shows that the followers, which pull T down only with their sink current, set the amplitude.
