# tank_amplitude, attempt 1: a settled 2.5 GHz

The sizing tool was run at a settled frequency of 2.5 GHz, and again at 2.4 GHz, with the wiring table of a draft of the compact tank layout:

```
tclsh tools/gyrosize.tcl --target 2.5 --wiring WIRING --outdir OUT --work WORK --jobs 3
```

It refused every candidate. Each one that its lumped model tuned to the target broke the start-up margin at ff_hot and code 4 (0.24 to 0.33 of the follower's conductance, against a third) or no longer started at ff_hot and code 0. With a lower tank capacitance f0 rises and the margin at the hot fast corner falls, and the amplitude at that corner and code 0 is the smallest of every candidate.
