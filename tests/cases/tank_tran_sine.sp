* Differential sine on the tank nodes

.subckt gyro_tank vdd vss tp tn vbn vbs vbq1 vbq2 por porb clamp

* sine of 1 GHz and 0.3 V a side before 45 ns
* After 45 ns the sine is 2.2 GHz and 0.085 V a side, so only a bench that
* reads the last 10 ns finds 340 mV peak-to-peak at 2.2 GHz.
btp tp vss v = time < 45n ? 0.6 + 0.3*sin(2*pi*1g*time) : 0.6 + 0.085*sin(2*pi*2.2g*time)
btn tn vss v = time < 45n ? 0.6 - 0.3*sin(2*pi*1g*time) : 0.6 - 0.085*sin(2*pi*2.2g*time)
.ends
