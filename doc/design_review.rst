Design review
=============

The plan was reviewed before circuit work by reviewers who saw only the requirements and the plan. They worked concrete cases by hand and reported the faults they could show. A second reading of the plan added cases 9 to 12. The table keeps each case, its fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Currents applied frame after frame owe electrode charge (50 kOhm with 100 pF settles in 5 us), so 600 nA after 2 uA reads over range and 100 nA after 300 nA reads five times high.
     - blocker
     - Every current and test code is its own transient from an operating point in reset with that current applied. The controller holds the frame-start state while RST_N is low.
     - convert, testmode, ripple and power benches (each run prints ``vint_start_*``)
   * - 2
     - Whole frames back to back cost hours of CPU time.
     - blocker
     - Runs stop at VALID, release comes 10 clocks after RST_N, and the convert bench prints the CPU seconds per simulated microsecond.
     - convert bench, figure ``cpu_s_per_us``
   * - 3
     - With the pin open and a 100 kOhm plus 5 pF damping network, the loop margin at the fast corner is near 40 degrees.
     - blocker
     - Damping network of about 100 kOhm and 20 pF, zero near 80 kHz, sized on the loop bench at the fast corner.
     - rows loop_open_120n and loop_open_600n
   * - 4
     - At VSET 0.4 V and the fast corner, M1's gate at 20 pA sits below a 0.5 V OTA output floor, so WE rises by tens of mV.
     - major
     - OTA output range 0.2 to 2.5 V with at least 80 dB, and M1 passes at most 2 pA with its gate at that floor.
     - row electrode_shift at vset 0.4 and 0.7 (the bench prints M1's gate voltage)
   * - 5
     - 20 pA barely crosses before the frame ends. Sample-and-hold lag, rppd drift at 70 C, parasitic capacitance on VINT and the slow corner each push it to UNDER.
     - major
     - 200 fF in total on VINT at typical, codes applied 100 clocks before each step, code 255 held to n = 79,000.
     - model bench (not built yet; stands in signoff/pending)
   * - 6
     - The 20 pA error budget left out the reset and sample-and-hold pedestals, the VRST to V0 ratio and the comparator offset, each worth several percent at a 75 mV window.
     - major
     - VRST from a copy of the DAC offset current in two unit rppd, pedestals compensated, comparator offset sigma at most 2 mV, and the model takes the measured window at each corner.
     - model bench and row stretch_20p_hot (not built yet)
   * - 7
     - The injector code taken at frame start leaves the open-pin loop 500 ns to settle, so the first test frame reads about 12% high.
     - major
     - TEST and TCODE are taken when the integrator reset asserts, at least 10 us before the next release.
     - controller (``inj_en`` loads only at ``finish``), testmode bench
   * - 8
     - The plan's power budget left out the dumped DAC current and the clocked comparator.
     - minor
     - Budget raised to 65 uA (215 uW).
     - row power
   * - 9
     - Binding rows run on the schematic front end, so layout parasitics on VINT and the clock nodes escape them.
     - major
     - The front end is drawn and its extracted netlist replaces the schematic in every bench.
     - not built yet (front-end layout stands in signoff/pending)
   * - 10
     - No transistor run leaves code 0, so a wiring error between the controller and the DAC passes every row.
     - major
     - A whole-channel run that starts just before a mid-table step, across a segment carry.
     - still open (stands in signoff/pending)
   * - 11
     - 20 pA ends as UNDER at the slow corner, and with only 4 mV of margin at typical.
     - major
     - Extend VREF beyond 1.925 V between n = 75,000 and 79,000 and check 20 pA at every corner.
     - still open (stands in signoff/pending)
   * - 12
     - The first test frame after TEST rises starts while the open-pin loop is still slewing from its rail.
     - major
     - When TEST rises, the integrator stays in reset for one whole frame with no VALID.
     - controller (``settle_next``); the transistor run of this transition is still open
