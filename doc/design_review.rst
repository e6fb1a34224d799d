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
     - ``tank_gx`` gives the conductance on X at five corners, and
       ``tank_ac`` on the extracted tank gives the negative conductance at
       tt, ss_cold and ff_hot (doc/gyro_tank.md). The sizing tool's test with
       0.2 mS on X is not built yet.
   * - 2
     - A high-impedance X has no differential DC control, so 9% sigma in
       collector current pushes a load into triode in about half of 30
       mismatch samples.
     - high
     - One slow servo per side holds each PMOS gate at a fixed fraction of
       its own X, through a resistor divider and a MOS hold capacitor.
     - ``tank_dc`` over 30 mismatch samples at tt and ss_cold, bound by the
       project's row ``tank_headroom`` (at least 0.10 V on every load, sink
       and tail). ``startup_mc`` is not built yet.
   * - 3
     - The AC-coupled bases settle in 23 to 28 ns after power-up, so start-up
       fails before any growth, and a seed given during the ramp dies away.
     - high
     - A power-on pulse closes precharge switches from each replica to its
       base. The start-up bench drives a repeatable noise current for the
       whole run and counts t150 from the ramp.
     - Not built yet: the precharge switches, the start-up bench and the
       sizing tool's settling test come with later cells.
   * - 4
     - Without amplitude control the tank grows to about 0.9 V peak-to-peak
       and runs 54% below its small-signal frequency.
     - high
     - An amplitude loop holds about 0.3 V peak-to-peak at T. Case 1 of the
       second reading below changes where its control device sits.
     - Not built yet: the tuning and start-up benches.
   * - 5
     - The operating-point gm overstates the terminal gm by 12 to 45%, so a
       nodal model from raw operating-point values mispredicts Re Zin.
     - high
     - The sizing tool takes gm and r_pi at the terminals from two operating
       points 1 mV apart and solves the whole half circuit.
     - Not built yet: the sizing tool and its tests.
   * - 6
     - ``zin_match`` compares a small difference of large terms, so a 5%
       error in one term or a 15% frequency offset moves the ratio past its
       limits.
     - medium
     - The bench and the tool are read at the tool's f0 for each corner, and
       the tool sizes for a net negative conductance of at least a third of
       the follower conductance.
     - Not built yet: the ``zin`` bench and the sizing tool.
   * - 7
     - At the fast corners the code-7 supply current exceeds 2.5 mA, because
       every branch follows the reference resistor.
     - high
     - The reference is chosen first, and the tool holds the code-7 total
       times the reference spread to 2.3 mA.
     - Not built yet: the supply bench and the sizing tool.
   * - 8
     - A current ratio of 1.6 gives only 1.2 in frequency.
     - medium
     - The tool sizes for a frequency ratio of 1.5 at the worst corner.
     - Not built yet: the tuning bench and the sizing tool.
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
     - The two times are in doc/gyro_tank.md.

The first review also left one conflict open on purpose. The core relation
is symmetric in C1 and C3, but the follower's conductance term is not, so the
sizing tool's swapped-capacitor test may fail for a physical reason. That test
is not built yet.
