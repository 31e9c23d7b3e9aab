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

Review of the complete channel
------------------------------

Every row of the specification was met in CI on the extracted front end when the landed design was read again, by one reader on the circuits, benches and measurement code (with one short lag run at tt) and one on the drawn front end (its script, the GDS, the extracted netlist and the kit's antenna, latch-up and well decks). The plan's changes for these findings were then read by one more reviewer by hand calculation (findings 28 to 32).

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - The conversion rows rest on the reading's constants L = 2.29 and D = 1.6 clocks, each the middle of figures from the runs that judge them, and no row holds D. D was measured only at VSET 0.7 V, the open-pin ramp delay not at all, and 30 nA reads 0.7 to 1.3 points above the model.
     - major
     - A ramp bench on the extracted front end alone, released by the level shifter's real edges, fits the charge line through the crossings against 1/I and holds L + D at each slope with the electrode at VSET 0.4 and 0.7 V. The stiffer OTA that shrinks D at its cause is later work.
     - rows ramp_offset_600n, ramp_offset_300n and ramp_offset_30n at both VSET and ramp_offset_open_600n and ramp_offset_open_320n with the pin open, at every corner (ramp bench); D set to 2.0 clocks from that bench; ramp_offset_300n and ramp_offset_open_320n met, ramp_offset_600n, ramp_offset_open_600n and ramp_offset_30n open at slow (signoff/pending; in-session CI run of caf3477)
   * - 21
     - test_entry_settle could not fail: its window ended at 199.9 us and settling was taken against WE's own end value. Its operating point fell back to a transient and failed at slow-cold-high.
     - major (bench blind)
     - Settling against WE's DC level at each code from an operating point with the injector on, an 820 us entry window that reports its whole length when WE ends outside 0.1 mV, the TEST-low state from a transient with a stated initial condition, and a run that fell back to a transient fails.
     - rows test_entry_settle, test_code_up_settle and test_code_down_settle at every corner and both VSET; the four crossings, run once; a scratch copy with WE pulled off its level missed test_entry_settle (820 us)
   * - 22
     - Power had 0.6% of margin (268.3 uW against 270 uW), because the drawn comparator switches about 80 fF more than its schematic and the reset buffer was halved to fit.
     - major (margin)
     - The comparator budgeted by its switched capacitance, at most 90 fF a cycle on the drawn cell; the reset buffer's current back only with that saving; power at most 243 uW at tt.
     - rows comparator_switched and power_target (open in signoff/pending: 117.6 fF and 262.5 uW at tt, in-session CI run of 76f1f77), comparator_switched_wiring (open: 112.3 fF of wiring), and the specification's power row
   * - 23
     - The drawn comparator was not symmetric: unequal follower wells and wiring (61.65 against 43.66 fF), follow_p beside the VDDA rail, no guard rings, and the RSTB riser 0.3 um from VRST for 68 um.
     - major
     - Followers in four equal wells, mirror-image routing of the follower and preamplifier outputs between VSS shields, p+ guard rings strapped to VSS, a VSS lane between RSTB and VRST, and a systematic-offset row on the drawn cell.
     - row comparator_pair_mismatch (comparator_wiring bench, worst pair 3.0%); row comparator_systematic_offset (open at fast, signoff/pending); DRC and LVS of the drawn front end
   * - 24
     - The comparator's rows judged its schematic at fixed 1.0 and 1.9 V from 6 samples, so the drawn cell, the slow corner's levels and the offset's upper bound went unseen.
     - major (bench blind)
     - The comparator bench runs the drawn comparator inside the extracted front end at the corner's V0 and code-255 levels, on the floating integrator, with 30 mismatch samples for the offset at each level.
     - rows comparator_delay, comparator_kickback, comparator_load and comparator_systematic_offset at every corner, comparator_offset and comparator_offset_top from 30 samples (comparator and comparator_offset benches); delay at slow, load at the slow top level, the systematic offset at fast and the offset sigma (2.22 and 2.16 mV) open (signoff/pending)
   * - 25
     - The bottom of the range is not resolved in one frame (22 to 28% rms at 20 pA), and the release pedestal with the level shifter's edges is -1.09 to +4.11 mV.
     - major (product)
     - The release pedestal with real edges reported at every corner and the reset dummy balanced against them. The OTA's noise and the low-current loop are later work.
     - ramp bench figure pedestal_mv at every corner (+0.84 mV at tt and +0.82 mV at fast on the comparator as drawn now; open in signoff/pending); the resolution at 20 pA stays a model figure
   * - 26
     - Smaller points: readout accepted an over-range calibration frame, the ripple bench tests one clock phase, the design notes gave stale front-end dimensions.
     - minor
     - An over-range frame is refused by the readout; the ripple on the other clock phase run once; figures taken from the runs.
     - tests/test_readout.py; the ripple on the other clock phase at tt, run once outside CI (design notes)
   * - 27
     - The CI run of the last landing took 86 minutes on 8 cores against CI's 120-minute limit, and more blocks drawn later add again.
     - major (CI)
     - The whole-channel decks cut by measured levers, with the CI run's wall and CPU time printed.
     - in part: .ci/run prints the test step's wall and CPU time, and the whole-channel benches their simulated time, CPU and time points a clock; the levers taken so far are in the design notes; the targets are open (signoff/pending, cost)
   * - 28
     - Halving the DAC's unit current to save power doubles the sample-and-hold's tracking time constant and breaks the step-timing rows.
     - major
     - The DAC stays as it is.
     - rows reference_step_err_clk and late_frame_late
   * - 29
     - The comparator cannot meet 20 uA at 3.3 V and 100 MHz with its drawn wiring, and restoring the reset buffer first reads 281 uW.
     - major
     - Budget by switched capacitance (6.4 uA static and at most 90 fF, about 30 uA clocked); the buffer's current back only with the saving.
     - rows comparator_switched and power_target (open in signoff/pending: 117.6 fF and 262.5 uW at tt, in-session CI run of 76f1f77), comparator_switched_wiring (open: 112.3 fF of wiring), and the specification's power row
   * - 30
     - Rows of ±0.5 clock on D and L separately are too tight at 30 nA and too loose together at 600 nA.
     - major
     - L + D together within ±0.5 clock at the 300 and 600 nA slopes, from a charge line fitted against 1/I on the same ramps, and ±3 clocks at 30 nA.
     - rows ramp_offset_600n, ramp_offset_300n and ramp_offset_30n at both VSET and ramp_offset_open_600n and ramp_offset_open_320n with the pin open, at every corner (ramp bench); D set to 2.0 clocks from that bench; ramp_offset_300n and ramp_offset_open_320n met, ramp_offset_600n, ramp_offset_open_600n and ramp_offset_30n open at slow (signoff/pending; in-session CI run of caf3477)
   * - 31
     - A 4 kHz mode by its table alone fails, because compressed steps come closer than the 100-clock code lead.
     - major
     - The code lead becomes a mode parameter when that mode is built.
     - not built yet (later work)
   * - 32
     - 30 minutes on 8 cores and 4 CPU hours cannot hold the listed decks.
     - major (CI)
     - A table of every deck first, then the whole-channel decks cut and the long decks split.
     - in part: the table of every job of a CI run (tools/cost_table.py) and a profile of one whole-channel frame are in the design notes; the decks are not split yet and the targets are open (signoff/pending, cost)
   * - 33
     - Supplies ramped from zero leave the double layer 420 mV above VSET, and the first frame fails.
     - major
     - DAC start-up, the OTA held until bias and VREF are up, WE tied to VSET meanwhile.
     - startup rows
