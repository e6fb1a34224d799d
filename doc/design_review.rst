Design review
=============

The plan of the oscillator was reviewed before design work started. The
findings below restate that review in the project's terms, together with the
cases raised by a second reading of the plan. Each row names the run or test
that shows the fix. Where that run or test is not built yet, the row says so,
and the item stays in signoff/pending.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 36

   * - #
     - Failing case
     - Severity
     - Fix
     - Run or test
   * - 1
     - A PMOS load with only 0.15 V across it puts 0.14 to 0.83 mS on X. With
       0.2 mS on each X the start-up margin is gone, and 0.3 mS stops the tank.
     - high
     - X is AC-coupled to the follower base through Cx, whose base is biased
       from ``vbq2``. The load, its servo and the bias and sense resistors
       are budgeted at 0.05 mS on each X, and the servo senses X through
       300 kOhm.
     - The sizing tool holds the load and the sense and bias chains to
       0.05 mS at f0 at every corner and code and predicts at most 48.8 uS
       (ff_hot, code 7) for the committed sizing. Its test with 0.2 mS added
       on X reports no start-up (three corner and code points of the three
       corners it runs). ``tank_gx`` on the schematic of the previous sizing,
       whose load and chains are the same, gave 51.6 uS at 2.5 GHz at
       ff_hot, which includes the sensing pair's own collector conductance
       (doc/gyro_tank.md). ``tank_ac`` on the extracted tank keeps
       a negative conductance at all nine corners, bound at tt, ss_cold and
       ff_hot by the project's row ``tank_negative_conductance``. The ``zin``
       bench is not built yet.
   * - 2
     - A high-impedance X has no differential DC control, so 9% sigma in
       collector current pushes a load into triode in about half of 30
       mismatch samples.
     - high
     - One slow servo per side holds each PMOS gate at a fixed fraction of
       its own X, through a resistor divider and a MOS hold capacitor.
     - ``tank_dc`` over 30 mismatch samples at tt and ss_cold on the
       extracted tank, bound by the project's row ``tank_headroom`` (at least
       0.10 V on every load, sink and tail). The least was 0.139 V, on the
       tail at ss_cold. ``startup_mc`` is not built yet.
   * - 3
     - The AC-coupled bases settle in 23 to 28 ns after power-up, so start-up
       fails before any growth, and a seed given during the ramp dies away.
     - high
     - A power-on pulse closes precharge switches from each replica to its
       base. The start-up bench drives a repeatable noise current for the
       whole run and counts t150 from the ramp.
     - The tank and the buffer have precharge switches from ``vbq1`` and
       the supply to every AC-coupled base, closed by ``porb`` from
       gyro_bias, and the load gates are clamped and then diode-connected
       during the pulse (doc/gyro_bias.md). The sizing tool holds the
       precharge R_on C ln(V / 10 mV) under 10 ns at ss_cold, ss_hot and
       ss_room (at most 5.71 ns, B at ss_hot, for the committed sizing), and
       its test holds the formula against Rb (Cc + C1) ln(V / 10 mV) worked
       by hand with Rb in place of the switch, and against a transient of
       the switch charging Cc + C1 (3.75 against 5.55 ns at ss_cold). The
       start-up bench counts t150 from the ramp with a repeatable noise
       current for the whole run and prints ``tbase_ns`` beside it, 58.8 to
       67.1 ns, because the bases' averages move with the growing amplitude
       (doc/gyro_osc.md).
   * - 4
     - Without amplitude control the tank grows to about 0.9 V peak-to-peak
       and runs 54% below its small-signal frequency.
     - high
     - An amplitude loop holds about 0.3 V peak-to-peak at T. Case 1 of the
       second reading below changes where its control device sits.
     - Changed by the later review: there is no amplitude loop in this
       release. The followers limit the amplitude (linearisation study in
       doc/gyro_tank.md), and the committed tank settles at 125 to 218 mV
       and runs 16 to 30% below its small-signal resonance after extraction
       (``tank_tran``). The tuning and start-up benches are not built yet.
   * - 5
     - The operating-point gm overstates the terminal gm by 12 to 45%, so a
       nodal model from raw operating-point values mispredicts Re Zin.
     - high
     - The sizing tool takes gm and r_pi at the terminals from two operating
       points 1 mV apart and solves the whole half circuit.
     - The sizing tool's terminal gm, from two operating points 1 mV apart
       with the bias pass's self-heating held as a fixed temperature rise,
       lies within 0.3% of a single-device .ac magnitude of Y21 at f0 at tt, ss_cold and
       ff_hot, and its f0 and Re Zin within 2.1% and 0.6% of the schematic's
       ``tank_ac`` at tt and code 4 (tests of the tool, doc/gyrosize.md).
   * - 6
     - ``zin_match`` compares a small difference of large terms, so a 5%
       error in one term or a 15% frequency offset moves the ratio past its
       limits.
     - medium
     - The bench and the tool are read at the tool's f0 for each corner, and
       the tool sizes for a net negative conductance of at least a third of
       the follower conductance.
     - The sizing tool holds a margin of a third of the follower's
       conductance at tt, ss_cold and ff_hot at code 4 (0.54, 0.63 and 0.34
       for the committed sizing). The ``zin`` bench is not built yet.
   * - 7
     - At the fast corners the code-7 supply current exceeds 2.5 mA, because
       every branch follows the reference resistor.
     - high
     - The reference is chosen first, and the tool holds the code-7 total
       times the reference spread to 2.3 mA.
     - The sizing tool runs the drawn reference at every corner, counts
       every branch of the drawn bias cell and the buffer, and holds the code-7 supply
       times that spread to 0.92 of the budget, 2.3 mA of 2.5 mA, with tests
       at 2.301 and 2.51 mA that must be refused. The committed sizing, with
       the drawn current-mode bandgap, whose spread the tool measures at
       every corner (at most 1.183, ff_hot), predicts 1.804 mA at tt and
       2.134 mA with the spread. The reference was chosen by its spread
       (1.16 against 1.25 for VBE/R and 1.49 for delta-VBE in
       ``make study-reference``, doc/gyro_bias.md). ``supply`` on the
       schematic of the whole core gives at most 2.108 mA (ff_hot, code 7),
       so the row is met on the schematic, and one start-up transient at tt
       and code 4 drew 4.5% more than the operating point
       (doc/gyro_osc.md).
   * - 8
     - A current ratio of 1.6 gives only 1.2 in frequency.
     - medium
     - The tool sizes for a frequency ratio of 1.5 at the worst corner.
     - The sizing tool holds the ratio of f0 from code 0 to code 7 to at
       least 1.5 at every corner and writes the exponent of f0 in the
       terminal gm per corner. The committed sizing needs a current ratio of
       2.5 and predicts at least 1.570 (ss_cold), with exponents of 0.64 to
       0.71. It also holds the settled frequency's ratio to the
       specification's 1.4 in its lumped model, and predicts at least 1.463
       (ff_cold). The trim is drawn in gyro_bias as a base leg and binary
       legs of one, two and four steps into the vbn diode, sized by the tool
       from the tank's currents. The tuning bench is not built yet, so the
       ratio of the drawn core is not judged.
   * - 9
     - A short of Rf drawn only in the schematic never reaches the extracted
       netlist, so ``short_feedback`` would not be caught.
     - medium
     - The short is planted in the layout script and the schematic, with a
       build step that remakes the layout.
     - Not built yet: the fault comes with the start-up bench.
   * - 10
     - A pending key ``f0*`` also covered another row.
     - medium
     - The row was renamed ``predicted_f0``.
     - Not built yet: a deliberate f0 miss in a copy.
   * - 11
     - A tuning bench printing ``f0_ghz`` at every code would bind the
       2.0 to 3.0 GHz row at codes 0 and 7.
     - medium
     - ``f0_ghz`` is printed for code 4 only.
     - Not built yet: the tuning bench.
   * - 12
     - Sign-off may not fit in the CI time once transients run on extracted
       netlists.
     - medium
     - One ``tank_ac`` and one 60 ns transient of the extracted tank are
       timed before any run count is fixed.
     - On one thread, ``tank_ac`` of the extracted tank took 4.7 s and a
       60 ns transient 149 s, 40 times the plan's figure (doc/gyro_tank.md).
       The run counts of the start-up and tuning benches are not fixed yet.

The first review also left one conflict open on purpose. The core relation
is symmetric in C1 and C3, but the follower's conductance term is not, so the
sizing tool's swapped-capacitor test may fail for a physical reason. It does:
swapping the capacitance added on B and on X at tt and 2.5 GHz moves Y(T)
from -2.50+7.18j to +0.69+5.55j mS, and the test stays in as a listed miss
in tests/misses.

Findings of the tank's own runs
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 56

   * - #
     - Finding
     - Status
   * - T1
     - The forward bias on the sensing pair's base-collector junction passes
       the plan's budget, now 0.5 V at -40 C, the slow corner and code 7.
       The servo holds the load's gate at a fixed fraction of X, so X falls
       as the current rises while the pair's base rises in the cold.
     - Open. The committed sizing gives 0.354 V at tt and 0.461 V at
       ss_cold at code 4 on the extracted tank, and the tool predicts
       0.581 V at ss_cold and code 7. A sizing that held 0.5 V there (0.483 V) kept
       every other budget on the schematic and lost its start-up after
       extraction (+0.099, +0.018 and +0.300 mS at tt, ss_cold and ff_hot).
       The tool reports the figure and does not hold it, and its test of the
       budget is a listed miss. A servo that holds X a fixed step below the
       Q1 base would remove the conflict.
   * - T2
     - After extraction the tank resonates at 1.87 GHz at tt and code 4, and
       its negative conductance falls from 3.58 to 0.58 mS, mostly through
       wiring capacitance on X, B and Y.
     - Closed. The sizing tool reads the wiring of the drawn tank into its
       nodal solve and lumped model, and ``make size`` sizes again until
       the drawn tank's own wiring moves f0 by less than 2% (1.75% for the
       committed sizing). The compact layout cut the wiring capacitance by
       30 to 45% on every gyrator net. The committed sizing resonates at
       3.01 GHz at tt and code 4 after extraction against 2.968 GHz
       predicted, and keeps -1.40, -1.89 and -0.62 mS at tt, ss_cold and
       ff_hot.
   * - T3
     - ``tank_gx`` reads the load's gds by its schematic device name, so it
       cannot run on the extracted netlist.
     - Open. The conductance on X is given for the schematic only.

Findings of the review after the first tank
-------------------------------------------

The first extracted tank changed the plan, and one reviewer read the change
with the requirements and the whole plan. The rows below give each finding
and the run or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Run or test
   * - 13
     - The pair's describing function cannot give the measured large-signal
       f0 or amplitude: behind the Rf-C1 divider the pair keeps 97.6% of its
       gm at the first tank's swing, and the function predicted 1.85 GHz and
       about 300 mV against 1.49 GHz and 148 mV.
     - high
     - The sizing tool predicts the settled amplitude and frequency from a
       short transient of its own lumped model (devices and wiring table),
       with the pair's function and the follower's sink limit kept as hand
       checks. A study linearises one element at a time.
     - The sizing tool's lumped model runs at every corner and code and its
       settled frequency lies within 4.3% of the extracted ``tank_tran``
       wherever the tank runs (2.7% at tt and code 4), bound at tt by the
       project's row ``tank_prediction``, which is met. Its test holds the
       model's swing at tt and code 4 to the follower's sink limit and the
       pair's describing function by hand (52.6 against 37.3 mV a side, and
       a share of 0.711 against 0.650). The linearisation study in
       doc/gyro_tank.md shows that the followers set the amplitude and most
       of the frequency drop and the pair neither. The row
       ``tank_amplitude`` is missed (9 to 149 mV at code 0, 191 to 218 mV at
       code 4) and carries three recorded attempts.
   * - 14
     - The CI budget did not close: at about 5 ms a step the tank alone
       needs 45 s for 60 ns, and the first extracted tank took 149 s.
     - high
     - The run counts of the start-up and tuning benches are fixed by the
       locked rows; the layout and the step cut the cost of a run.
     - One extracted 60 ns ``tank_tran`` at tt and code 4 took 149 s on one
       thread with the first layout at a 2 ps step, and 40.6 s with the
       compact layout (513 wiring resistors against 983) and a largest step
       of 60 points a cycle (doc/gyro_tank.md, Run times). The start-up run
       of the whole extracted core is not timed yet, because the core is not
       drawn; the CI time of this landing is in its log.
   * - 15
     - A capacitance table misses the loss of rhigh chains and wiring on X,
       so a tool that counts 40 uS passes an X that carries 49 to 53 uS.
     - medium
     - The wiring table holds each tank net's conductance and capacitance at
       the predicted f0, and the budget of 0.05 mS on X counts the real part.
     - The wiring reader is tested against a small netlist worked by hand and
       refuses a missing, an empty and a garbled netlist. The tool's
       conductance on X counts every wiring entry's real part on X, and its
       test holds that sum; for the committed sizing it predicts at most
       48.8 uS on X (ff_hot, code 7), of which the wiring table, read at
       2.87 GHz, gives about 4 uS.

Cases of the second reading
---------------------------

A second reading of the plan raised three cases without simulation. Each was
checked with the shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - Case
     - Result
     - Status
   * - 1
     - Cutting the negative conductance by shunting Rf also shortens the
       degeneration, so the inductive part grows and f0 rises with the
       amplitude loop's action instead of following the trim.
     - Holds. In ``study_shunt`` at tt on the schematic, a shunt across each
       Rf of 1 kOhm raised the resonance from 2.77 to 3.53 GHz and of 250 Ohm
       to 4.53 GHz, while the negative conductance first grew (to 3.77 mS)
       and fell only to 2.14 mS. A shunt between tp and tn left the resonance
       at 2.77 GHz and reduced the negative conductance by exactly its own
       conductance.
     - Closed for this release, which has no amplitude loop (review after
       the first tank). If a loop is added later, its control device shunts
       the tank between tp and tn, with its off capacitance counted, and the
       loop gets its own design review; the architecture keeps that rule.
   * - 2
     - The start-up bench names no trim code, so the slowest code (0) is
       never judged, and the tuning bench accepts a code that never reaches
       150 mV.
     - Closed for the start-up bench. Each run is one trim code, which the
       locked rows set to 0, 4 and 7 (and 0 for the Monte Carlo).
     - The start-up bench prints ``vpp_mv`` and ``t150_ns`` for each code,
       and code 0 is judged: it misses 150 mV at every corner (94.8 to
       125.3 mV, doc/gyro_osc.md), which stands on the pending rows of
       ``startup_vpp``, ``startup_time`` and ``startup_mc``. The tuning
       bench is not built yet and must still fail a code that does not
       reach 150 mV.
   * - 3
     - An oscillation that passes 150 mV and then collapses under a late
       amplitude loop passes every row, because ``t150_ns`` is a first
       crossing and ``vpp_mv`` has no window.
     - Holds for the plan as written. In ``tank_tran`` without any loop the
       schematic tank at tt grows to about 0.16 V peak-to-peak at the tank
       within 60 ns and runs at 1.73 GHz against 2.77 GHz small-signal, so the
       loop will act hard.
     - Closed for the start-up bench. It prints ``vpp_mv`` as the least
       cycle peak-to-peak over the last five cycles that end by 50 ns and
       again over the last five cycles of the run, and ``t150_ns`` as the
       start of the first cycle from which every cycle holds 150 mV (1000
       when none does). Its tests (tests/benches/startup.test) hold a dying
       oscillation that passes 150 mV once and falls under it, one that dips
       and recovers, an output that never starts, one that stops, cases just
       past and just inside each limit, and garbled, short and missing
       files.

Review of the whole core
------------------------

The plan of the whole core at schematic level (bias cell, buffer, power-up
sequence and the tank's precharge switches) was read by one reviewer who had
no part in it, with the requirements and the plan only. The reviewer built a
schematic copy of the core from the plan, with ideal currents for the bias
and ideal pulses for the power-up, and ran single devices, the half tank and
the whole core with the kit's models. The rows below give each finding, the
reviewer's case and what the project's own runs show.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix proposed
     - Status and run
   * - 16
     - Code 0 never reaches 150 mV at the buffer output. In the reviewer's
       copy the settled output was 104.6 to 133.4 mV at the corners run and
       0 mV at ff_hot, and the tank alone gave 136 mV at T at tt.
     - high
     - Raise the code-0 current or the tank's loop gain at code 0 until the
       settled amplitude at T clears 150 mV over the buffer's gain.
     - Holds. In the project's start-up bench on the schematic, code 0
       reaches 94.8 to 125.3 mV at the buffer output at every corner, and
       112.0 to 126.1 mV over 30 mismatch samples at tt (doc/gyro_osc.md).
       The tank's own row ``tank_amplitude`` is out of reach after three
       recorded attempts, and the pending rows carry the misses.
   * - 17
     - The settled frequency ratio from code 0 to code 7 was 1.32 to 1.38 at
       three corners in the reviewer's copy, under the tuning row's 1.4.
     - high
     - Size the code-0 current and the step on settled frequencies.
     - Holds. The committed sizing misses the ratio: 1.337 at ff_cold in
       the sizing tool's lumped model (the sizing tool's datasheet, A worked
       run), and the whole core misses it at ff_cold, ff_hot and ss_hot. The
       tuning bench is still to be built and must read settled frequencies,
       because the ratio falls as the core settles.
   * - 18
     - Without the hold capacitor on G, the real part of the admittance at X
       alone (base and tail held) was 0.039 to 0.077 mS at 2.25 GHz, over
       0.05 mS at 12 of 18 corner and code points, against 0.021 to 0.048 mS
       with it.
     - high
     - Keep the hold capacitor and cure the slow settling with a better
       precharge.
     - Partly holds. G now follows X a little through the load's gate-drain
       capacitance. The tank's differential conductance does not lose margin:
       ``tank_ac`` on the schematic gave -1.91, -1.14 and -2.35 mS at tt,
       ff_hot and ss_cold without the hold capacitor against -1.88, -1.05
       and -2.39 mS with it, and the resonance rose by 6%. On the extracted
       tank, ``tank_ac`` gave -1.43 mS at tt and -0.69 mS at ff_hot. The
       sizing tool now models G as a node of its own. With the hold
       capacitor, a transient of the core from the ramp at tt, ss_cold,
       ff_hot, ss_hot and ff_cold and codes 0, 4 and 7 (an earlier form of
       the start-up deck, not committed) stopped oscillating at seven of the
       fifteen points, against none without it, so it stays out.
   * - 19
     - The precharge targets are not the operating point. X = G leaves X 0.15
       to 0.25 V low at release, Y is precharged to vdd above its operating
       point, and the coupling time constants (Ry Cx 95 to 152 ns, Rb Cc 61
       to 98 ns) keep them there past 50 ns.
     - high
     - Precharge X and G from a scaled replica of load, divider and sensing
       unit, and Y from a replica of its drop, through transmission gates.
     - Holds in part. X is low after the clamp and the diode phase, and the
       bases settle only with the amplitude (``tbase_ns`` about 60 ns in
       doc/gyro_osc.md). The start-up rows at codes 4 and 7 are met at most
       corners without the replicas (doc/gyro_osc.md). The replica precharge
       is left for the layout of the core.
   * - 20
     - The vbq1 replica cannot hold the tail at 0.15 V and Q1's base-collector
       forward voltage at 0.5 V together. The tail fell to 0.113 V at ss_hot
       and code 7.
     - high
     - Run the replica at a current that follows the trim code and copy the
       Rb drop.
     - Holds. ``core_dc`` gives a tail of 0.116 V at ss_cold and code 7
       and under 0.15 V at codes 4 and 7 at every corner run but ff_hot,
       with at most 0.439 V forward on the base-collector junction
       (doc/gyro_osc.md). The tank's own row ``tank_headroom`` (0.10 V,
       judged on the tank's bench) is met. Not changed in this step.
   * - 21
     - The tail and the sinks do not carry the mirrored currents: the tail
       carries 63 to 83% at its 0.15 V drain voltage.
     - medium
     - Bias the reference diode at the tail's drain voltage or widen the
       tail, and let the tool use the currents at the real drain voltage.
     - Holds. The tank's own benches bias the tail at 0.15 V from ideal
       replicas, so their currents are right, but in the core the vbn diode
       sits at its own gate voltage. Not changed in this step.
   * - 22
     - The clamp overlaps the power-on pulse and forward-biases Q1's
       base-collector junction by about 0.8 V while X is held low.
     - medium
     - Drop the clamp or end it before por starts.
     - Holds as a transient state before the tank starts. Without the clamp,
       G starts near vdd, where the hold capacitor's and the load's gate
       coupling leave it, and the sensing unit's current alone pulls it down
       too slowly at code 0, so the clamp stays.
   * - 23
     - The time from the ramp to the end of the power-on pulse is not
       budgeted over corners.
     - low
     - State the ramp and reference start-up times and budget them with the
       longest pulse.
     - Holds. The delays are mirrored reference currents into cap_cmim
       squares that the sizing tool writes as fixed values, and no bench
       prints the time at which ``por`` falls yet. The hot corners start
       last in the start-up bench (doc/gyro_osc.md). The ramp is not
       budgeted: on a 500 ns ramp start-up fails (the core's datasheet,
       Power-up).
   * - 24
     - Some of the plan's figures were off: an rhigh segment of 0.5 x 20 um
       is 65.1 kOhm at tt (not 54), the servo's Thevenin resistance is about
       230 kOhm, and T at 125 C is about 0.28 V at ss and code 7.
     - low
     - Correct the figures.
     - The datasheets take these figures from the runs that they name.

The reviewer could not break the sinks' headroom (at least 0.236 V at DC at
27 points), the supply current at code 7 (1.51 to 1.55 mA with ideal bias
legs), the start-up time at codes 4 and 7 in its copy (23.9 to 33.9 ns), or
f0 at code 4 (2.155 GHz without the hold capacitor).

Review of the change for start-up at every code
-----------------------------------------------

The first tool-sized tank and the schematic of the whole core missed 150 mV
at code 0 at every corner, and the sizing tool refused new tanks at the
ff_hot margin. The plan gained the relation A M = (I_s / gm2) x with its
levers, the rule that the tank has one operating point, and new budgets for
the tool. One reviewer who had no part in the change read it with the
requirements and the whole plan. The rows below give each finding and the
run or test that covers it, followed by the earlier findings that the change
touched.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 28 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Run or test
   * - 25
     - A small-signal growth budget at the slow corners misses the slow
       start-ups: t150 was 42 to 51 ns at the hot corners at code 7, where
       the tool predicted 3.8 to 6.7 ns of growth.
     - high
     - The tool reads the start-up time from its lumped model of the whole
       core, from the supply ramp with the corner's power-on pulse until the
       output holds 150 mV, at every corner at codes 0, 4 and 7, within
       40 ns.
     - The lumped model runs 70 ns from the ramp and ``large::measure``
       reads the start-up time as the start-up bench does (doc/gyrosize.md,
       Lumped model). The tests ``large-startup`` and ``large-startup-never``
       refuse a start-up of 40.1 ns and one that never holds 150 mV, and
       ``large-startup-inside`` passes 39.9 ns.
       The committed sizing breaks the budget at code 0 at most corners and
       at the hot corners at code 7 (the sizing's header and
       doc/gyrosize.md, A worked run).
   * - 26
     - 200 mV at T does not give 150 mV at the output: the core's output
       was 0.66 of the model's amplitude at T at ss_hot and code 7.
     - high
     - The lumped model includes the buffer with 100 fF on each output and
       holds 170 mV there beside 200 mV at T.
     - The lumped model is the whole core from tools/gyrosize/cells.tcl with
       100 fF on each output. The tests ``large-amplitude`` and
       ``large-output`` refuse 199.9 mV at T and 169.9 mV at the output, and
       their ``-inside`` cases pass 200.1 and 170.1 mV. In the committed
       sizing's model the output is 0.91 of the amplitude at T at tt and
       code 4. The start-up bench on the schematic settles 23% under the
       model's output there, and the model's deck without its wiring lines
       gives the bench's figure to 0.1 mV (doc/gyro_osc.md, Start-up), so the
       gap is the tank's wiring, which the schematic lacks.
   * - 27
     - A temperature-rising bias cannot carry the whole hot-corner gm loss
       within 2.3 mA, and the oscillating core draws more than its operating
       point.
     - medium
     - Rise only on the tank's legs, count each branch with its own
       reference's spread, and hold the oscillating core's code-7 current.
     - The PTAT legs feed only the tank's two trimmed lines
       (doc/gyro_bias.md). The tool's supply counts each branch with its own
       spread (test ``budget-current-just``) and holds the lumped model's
       mean supply at code 7 (test ``large-supply``). In the lever study
       every run breaks that budget at ff_hot or ff_room by 0.3 to 6.6%
       (2.307 to 2.453 mA), and the PTAT share alone raises ff_hot from
       2.290 to 2.401 mA at the same follower scale (doc/gyro_tank.md,
       Levers of margin and amplitude).
   * - 28
     - The plan's node table and the tool's bias pass put T at 0.25 V, where
       the core puts it at 0.33 to 0.49 V.
     - high
     - T is one base-emitter drop below vdd: the bias pass takes it from the
       supply-biased follower, and the tank's benches bias the tank as
       ``gyro_osc`` does.
     - The tank's benches hold ``gyro_bias`` at the bench's trim code with
       vbq2 on vdd (benches/tank_bias.inc, tests/benches/bias.test), and the
       tool's bias pass feeds each follower's base from vdd through Ry.
       ``tank_dc`` and ``core_dc`` on the schematic at tt and code 4 agree
       on T (0.34868 V), X, G, B and the tail to the last digit printed
       (doc/gyro_tank.md, One operating point). The sign-off now judges the tank's
       rows on extracted netlists only once ``gyro_bias`` is laid out, so
       they are pending with their figures on the extracted tank and the
       bias cell's schematic.
   * - 29
     - A flatter follower trim share costs the tuning ratio.
     - medium
     - The lever names the cost, and the tool holds the settled ratio at 1.4
       at the five tuning corners.
     - The test ``large-ratio`` refuses 1.399 at ss_cold and
       ``large-ratio-inside`` passes 1.401. In the lever
       study a follower share of 0.3 lowered the least settled ratio from
       1.396 to 1.308 (doc/gyro_tank.md).

The change touched four findings of the review of the whole core and the
tank's own finding T1. Their status after it:

.. list-table::
   :header-rows: 1
   :widths: 6 94

   * - #
     - Status and run
   * - 19
     - Holds. The precharge targets and the power-on sequence were not
       changed (``por`` still falls about 19 ns after the ramp), because the
       start-up misses at code 0 come from the settled amplitude, not from
       the delay: no code-0 run reaches 150 mV at any time in 70 ns
       (doc/gyro_osc.md, Start-up).
   * - 20
     - Holds in part. The sizing tool corrects the replica and the legs from
       the core's operating point at tt, so ``core_dc`` gives a tail of
       0.149 V at tt and code 4. At code 7 the tail falls to 0.124 to
       0.161 V at the five corners run, and the pair's base-collector
       junction is forward-biased by up to 0.512 V at ss_cold, past the
       0.5 V budget (finding T1, doc/gyro_osc.md, Operating point).
   * - 21
     - Fixed at tt by the tool: the tail and the sinks carry the design's
       currents at codes 0 and 7 within 0.5% in the tool's core operating
       point (124.62 against 124.53 uA a side at code 0 in the worked run).
       The vbn diode still carries more than a quarter of a side, and the
       tool's own convergence can stall at a finger boundary; both are
       listed misses (``bias-vbn``, ``size-cell-pair`` in tests/misses).
   * - 22
     - Holds as before. The clamp was kept, and the lumped model and the
       start-up bench run the whole power-on sequence with it.
   * - T1
     - Open. The tool predicts 0.512 V forward on the sensing pair at
       ss_cold and code 7 for the committed sizing, past the 0.5 V budget,
       which it reports and does not hold, and ``core_dc`` on the schematic
       gives the same 0.512 V there.
