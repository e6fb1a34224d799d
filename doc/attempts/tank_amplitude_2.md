# tank_amplitude, attempt 2: a settled 2.3 GHz, and more follower current

The sizing tool was run at a settled frequency of 2.3 GHz with the wiring table of a draft of the compact tank layout:

```
tclsh tools/gyrosize.tcl --target 2.3 --wiring WIRING --outdir OUT --work WORK --jobs 3
```

It wrote a sizing (load 60 um, Rf 1 x 3 um, C1 7 um, CT 7.9 um, 214 uA in each follower at code 4) whose lumped model settled at 179 mV at tt and code 4, 97 to 186 mV at the other corners at codes 0 and 4, and 29 mV at ff_hot and code 0.

In the same lumped model an ideal current source from each tank node to ground added 50% to each follower's sink current. At tt it raised code 4 from 179 to 227 mV (2.30 to 2.54 GHz) and code 0 from 116 to 157 mV, and it stopped ff_hot at code 0, whose start-up margin the larger follower conductance took away.
