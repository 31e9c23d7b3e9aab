Design review
=============

The plan was reviewed before circuit work by reviewers who saw only the requirements and the plan. They worked concrete cases by hand and reported the faults they could show. The first cut of the channel was then read in the same way, with short single-block runs, and the plan was changed again. The tables keep each case, its fix and the test or run that covers it.

Review of the plan
------------------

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
     - reference bench (code lead and step timing); model bench (lowest converted current at every corner, row range_20p)
   * - 6
     - The 20 pA error budget left out the reset and sample-and-hold pedestals, the VRST to V0 ratio and the comparator offset, each worth several percent at a 75 mV window.
     - major
     - VRST from a copy of the DAC offset current in two unit rppd, pedestals compensated, comparator offset sigma at most 2 mV, and the model takes the measured window at each corner.
     - rows sample_hold_pedestal, comparator_offset, reset_buffer_offset; model bench (pedestals, window and offset from its block runs, stretch_20p_hot at 70 C)
   * - 7
     - The injector code taken at frame start leaves the open-pin loop 500 ns to settle, so the first test frame reads about 12% high.
     - major
     - TEST and TCODE are taken when the integrator reset asserts, at least 10 us before the next release.
     - controller (``inj_en`` loads only at ``finish``), testmode and test_entry benches
   * - 8
     - The plan's power budget left out the dumped DAC current and the clocked comparator.
     - minor
     - Budget raised to 65 uA (215 uW).
     - row power

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - The ripple bench took its operating point at VDDA less 10 mV and then stepped the mean supply by 10 mV, so the +10% it read was a supply step (WE moves 0.93 mV and the Randles cell draws about 18 nA).
     - major
     - The ripple is centred on the supply of the operating point. A 10 mV step of the mean supply is reported apart as the electrode's supply rejection.
     - row ripple at every corner; electrode bench figures ``supply_step_pct`` and ``supply_step_we_mv``
   * - 10
     - The controller took a fixed 2 clocks of comparator lag off COUNT, but the counts fit 2.3 to 2.7 clocks, and a crossing at a reference step is decided at the first edge after the step, so the same subtraction moved every step crossing by one count. The latch kicked the preamplifier outputs by about 1 V, and they recovered with a 25 ns time constant.
     - major
     - COUNT carries the synchroniser latency only. The reading is I = G / (COUNT - 0.5 - L). The lag bench measures the lag on the extracted front end's own 1.5 and 3 mV/ns ramps (300 and 600 nA) at every corner, and L = 2.29 clocks is the middle of its six means. The preamplifier's loads are 40% lower at 70% more tail current, because their rhigh corners had spread the lag over 1.5 clocks; it is now 0.75 clock.
     - rows comparator_lag_300n and comparator_lag_600n (lag bench, residual within 0.5 clock at every corner); convert rows at every corner; late_frame rows
   * - 11
     - The 20 pF damping capacitor was one MIM of 13,225 um2, above the kit's 5,625 um2 for one device.
     - blocker
     - Three repeated cap_cmim of about 66 x 66 um.
     - DRC of the drawn front end (signoff/frontend.toml)
   * - 12
     - No wire load sat inside the front end, and 10.6 fF more on VINT makes 20 pA read UNDER at typical before the extension.
     - major
     - The front end is drawn; its extracted netlist replaces the schematic in every bench, and C_int is trimmed on the extraction.
     - elb_frontend's layout key in signoff/elbion.toml; convert rows; late_frame bench
   * - 13
     - The reset buffer's 32 um2 input pair gave 1.75 mV of offset sigma, 2.3% per sigma at 20 pA.
     - minor
     - Input pair of 768 um2 a side with a long mirror, offset sigma at most 0.6 mV. The model reports this term and the offset-current copy as statistical.
     - row reset_buffer_offset (10 samples); model bench (statistical terms at 20 pA and 100 nA)
   * - 14
     - The comparator and sample-and-hold benches tested 1.0 and 1.9 V, but at the slow corner V0 is 1.10 V and the reference reaches 2.15 V.
     - minor
     - The sample-and-hold bench takes V0 and the top code's level from the DAC at each corner. The comparator bench kept fixed 1.0 and 1.9 V until finding 24, and now takes both levels from operating points of the reference path at each corner and mismatch sample.
     - sample_hold bench at every corner; comparator and comparator_offset benches (finding 24)
   * - 15
     - The injector registers had no power-up value, so Icarus shows X until the first clock under reset.
     - major
     - An asynchronous reset defines them, and TEST and TCODE pass straight through until the first clock after reset, as the operating point needs.
     - controller (``inj_held``); the Icarus reset test (row logic_reset)
   * - 16
     - 20 pA ends UNDER at the slow corner (18.2 fC needed, 15.8 fC by n = 79,000).
     - major
     - LSB 3.765 mV, and codes 246 to 255 extend VREF to 1.960 V x V0 by n = 78,600.
     - reference and late_frame benches at every corner; model bench (row range_20p)
   * - 17
     - Only 10 us separate TEST being taken from the next release, while WE may sit tens of mV high with the OTA at its floor.
     - major
     - TEST rising holds the next frame in reset; a TCODE change inside test mode must settle within 10 us.
     - test_entry bench (rows test_entry_settle, test_code_up_settle, test_code_down_settle) at every corner
   * - 18
     - At 80 s of CPU a microsecond the whole-channel decks, about 170 us in all, leave no room in 30 minutes.
     - major
     - Whole-channel tolerances shown safe by equal counts, and the devices that never switch taken out, with every block still on transistors.
     - convert bench's ``cpu_s_per_us``; the CI wall time that .ci/run prints, recorded in the README
   * - 19
     - Stale figures in the README, a synthetic test case taken for a run, and capacitances in the design notes that the counts contradict.
     - minor
     - Figures taken from the runs that make them, and the test case marked as synthetic.
     - README; tests/cases/convert_run.log
