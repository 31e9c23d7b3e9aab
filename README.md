# Elbion

Elbion is a time-based amperometric readout channel for an implantable neurotransmitter sensor, in IHP SG13G2. An NMOS cascode current conveyor holds the working electrode at a set potential and passes the oxidation current onto a 200 fF integrator precharged to 2 V. A clocked comparator stops a 100 MHz count when the falling integrator meets a reference that rises quadratically from 1 V to 1.925 V, so one single-slope crossing spans 600 nA at 333 ns down to 20 pA at 750 us in a frame of 800 us. The reading is I = G / (COUNT - 0.5 - L - D), with G taken from one 300 nA frame, L = 2.29 clocks of comparator lag and D = 2.0 clocks from the release to the ramp.

The analog blocks use sg13_hv devices on VDDA (3.0 to 3.6 V). The controller is SystemVerilog for sg13g2_stdcell on VDDD (1.08 to 1.32 V). The range is 0 to 70 C.

```
 IBIAS 1 uA -> elb_bias -> 1 uA copies to OTA, comparator, reset buffer, DAC, injector

 VSET ----------(+) elb_ota --> gate of M1 (conveyor)
            .---(-)               |drain = VINT ----+---- C_int (cap_cmim) to VSS
 WE pin ----+-------- source of M1                  +---- reset PMOS ---- VRST 2.0 V <- elb_reset_buffer
 Randles    +-- damping RC (100 kOhm + 20 pF)      +---> elb_comparator (-)  preamp, latch, level shifts
 (bench)    +-- elb_injector (test mode)                  elb_comparator (+) <--- VREF
                                                          |                          ^
 elb_dac (8 bit, rppd load) --> VDAC --> elb_sample_hold -+--------------------------'
                                                          v CMP (VDDD)
 CLK, RST_N, TEST, TCODE[3:0] --> elb_controller --> COUNT[16:0], OVER, UNDER, VALID
        DAC code, HOLD, INTEGRATE, injector --> elb_level_up (x19) --> DAC, sample-and-hold, reset, injector
```

## Results

The datasheet (doc/datasheet.md) describes the channel, its pins, its transfer function and its results at every corner, with the model's error and resolution from 20 pA to 600 nA.

The figures below come from the in-session clean-clone `.ci/run` of commit 76f1f77 (a fresh clone, an empty HOME, and a copy of the locked limits beside it). In the models configuration the front end (OTA with its start-up, conveyor, integrator, reset switch, damping network and comparator) is the netlist extracted from its drawn layout, with capacitance only and its gate fingers merged back into multi-finger devices (tools/merge_fingers.py); every other block is its schematic. Model figures come from the model bench, which runs its own block simulations and its own whole-channel frames at each corner. Every row of the specification was met, and all three planted faults were caught.

| specification row | limit | result over tt, slow and fast | status |
|---|---|---|---|
| function_typical, 30 nA after the 300 nA calibration | within 6% | +0.13% (tt) | met |
| function_corners, 30 nA | within 6% | +0.13% to +1.58% | met |
| convert_100n | within 6% | -0.29% to +0.83% | met |
| convert_600n | within 8% | -0.26% to +1.40% | met |
| overrange, 2 uA flagged | flagged | flagged at every corner | met |
| ripple, 100 nA under 20 mV of ripple | within 2% | 0% | met |
| power, at tt | at most 270 uW | 262.5 uW | met |
| electrode_shift | within 1 mV | 0.0006 mV | met |
| loop_60n, loop_600n | at least 45 deg | 60.3 deg, 76.2 deg (fast) | met |
| loop_open_120n, loop_open_600n | at least 45 deg | 65.2 deg, 69.1 deg (fast) | met |
| reset_buffer margin | at least 45 deg | 53.1 deg (fast) | met |
| test_mode_low, test_mode_high | within 10% | -0.22% to +3.29% | met |
| test_mode_mismatch_low and high, five samples at tt | within 10% | -0.48% to +4.33% | met |
| model_agreement, model less transistors at 100 nA | within 2 points | 0.00 at tt and slow, -1.76 points at fast | met |
| stretch_20p_hot, model at 20 pA and 70 C | within 10% | +2.38% | met (stretch) |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown outputs | met |
| flow_setup, flow_hold, flow_violations | at least 0 ns, 0 | 0.70 ns, 0.083 ns, 0 | met |
| electrode_offset, loop_2n, loop_20p (reported) | none | -6.0 to +6.2 mV (3 sigma), 17.8 to 19.2 deg, 19.9 to 23.3 deg | reported |

At fast the model's 300 nA frame counts 61 where the transistors count 62, one clock that moves its 100 nA reading by 1.76 points.

The project's own rows from the same run:

| project row | limit | result | status |
|---|---|---|---|
| startup_first_frame_1us, startup_first_frame_10us, first frame after a supply ramp from zero less a frame from the operating point | within one clock | -1 to 0 clocks | met |
| startup_we_peak, startup_we_release, startup_double_layer_20p (reported) | none | 1.2 to 109 mV, at most 0.017 mV, 0.54 to 0.81 mV | reported |
| range_20p, lowest current converted (model) | at most 20 pA | at most 13.2 pA (slow) | met |
| late_frame_early, late_frame_late | 0 to 15 clocks | 6 to 10 clocks after the step | met |
| comparator_lag_300n, comparator_lag_600n | within 0.5 clock of L | -0.21 to +0.26 clock | met |
| comparator_kickback, on the floating integrator | at most 1 mV | 0.35, 0.28, 0.46 mV (tt, slow, fast) | met |
| comparator_pair_mismatch, extracted wiring of matched nodes | at most 5% | 3.85% | met |
| test_entry_settle, test_code_up_settle, test_code_down_settle | 800 us, 10 us, 10 us | at most 28.8 us, 6.1 us, 6.9 us | met |
| ramp_offset_300n, ramp_offset_open_320n, L + D on the front end's ramps | within 0.5 clock | -0.40 to +0.35 clock | met |
| DAC, sample-and-hold, reset buffer, reference and injector rows | as listed in signoff/elbion.toml | all within their limits | met |
| comparator_delay, 10 mV overdrive at the corner's V0 and code-255 levels | at most 5 ns | 3.54, 5.56, 2.97 ns | open at slow |
| comparator_load | at most 25 fF | 8.3 to 9.2 fF; 37.2 fF at the slow code-255 level | open at slow |
| comparator_systematic_offset | within 0.5 mV | +0.31, -0.17, +1.13 mV | open at fast |
| comparator_offset, comparator_offset_top, sigma of 30 samples | at most 2 mV | 2.71 and 2.69 mV | open |
| comparator_switched, comparator_switched_wiring | at most 90 fF, 40 fF | 117.6 to 125.7 fF, 112.3 fF of wiring | open |
| power_target | at most 243 uW | 262.5 uW | open |
| ramp_offset_600n, ramp_offset_open_600n | within 0.5 clock | -0.56 and -0.64 clock at slow, VSET 0.4 V | open |
| ramp_offset_30n | within 3 clocks | -5.3 to -1.6 clocks | open at tt and slow |

Every open row is listed in signoff/pending with its reason and the attempts recorded in doc/design_notes.md.

The reading is I = G / (COUNT - 0.5 - L - D). L = 2.29 clocks is the comparator's lag, the middle of what the lag bench measures at every corner (1.91 to 2.66 clocks). D is the delay from the releasing edge to the conveyor's ramp. The model bench first found 15.3 to 17.2 ns and D was 1.6 clocks; the ramp bench, which fits the charge line through the front end's own crossings and holds VRST on the reset buffer's decoupling as the channel does, puts L + D at 3.72 to 4.76 clocks over 300 and 600 nA, corners and VSET, and D is now 2.0 clocks, so that L + D = 4.29 sits in the middle. The cause of the delay: as VINT falls, M1's gate-drain capacitance pulls the OTA's output, WE sags by a fraction of a millivolt and less current reaches VINT for the first part of the ramp. Taking D off moved 100 nA from +1.85..+2.64% to +0.51..+0.74% and 600 nA from -1.47..-3.14% to -0.91..+0.71% (the CI runs of 638b697 and 68eb58e).

The model bench predicts the error within 1.7% from 20 pA to 600 nA at tt, slow and fast, and +2.4% at 20 pA at 70 C (in-session CI run of 76f1f77). Its noise estimate from .noise gives one 20 pA frame 21 to 23% rms and 100 pA 5.2 to 5.9%, because the conveyor loop keeps only 20 to 23 degrees of margin at 20 pA and its noise peaks near 1 kHz (doc/design_notes.md).

The controller passes its self-checking testbench on the RTL and, once and outside CI, on the flow's synthesised and routed netlists (doc/logic_bench.md). The stock OpenROAD flow routes it on sg13g2_stdcell in 305 x 305 um with 2,186 cells (doc/elb_controller_routed.png).

The front end is drawn by layout/elb_frontend.py (doc/elb_frontend_layout.png). signoff/frontend.toml judges the extracted front end alone (loop margin at 60 nA, DRC and LVS), and a planted layout fault there must be caught. The models configuration plants three faults: a damping capacitor a tenth of its size (caught by loop_open_120n), the integrator at twice its area (caught by range_20p) and the hold raised with the code instead of a clock before it (caught by logic_bench).

## Cost of a CI run

.ci/run prints the wall and CPU time of its test step, and each whole-channel bench prints its simulated microseconds, ngspice's analysis time (`analysis_s`, which this build of ngspice measures as wall time) and its accepted time points per clock cycle. In the in-session clean-clone CI run of 76f1f77, alone on the machine, the whole run took 74 minutes and its test step 73 minutes of wall time and 8 h 7 min of CPU on 8 cores, with the startup bench's 12 minutes of analysis over its three corners (the run of 07a15e2 took 83 minutes, and the CI run before the levers below 114 minutes). The targets are 30 minutes and 4 CPU hours (signoff/pending, cost). The convert bench read 81 s of analysis time a microsecond at tt in the run of 76f1f77 (136 s in that of 07a15e2, on a machine with more runs than cores), and the 300 nA frame of the same deck, run alone as a scratch copy (extracted front end with merged fingers), read 101 s with 82 accepted points a clock. doc/design_notes.md holds the table of every job of a CI run, a profile of one whole-channel frame and the levers tried. The levers taken so far are the front end's gate fingers merged back (about 10% of a whole-channel run), RST_N 40 ns earlier in each frame, the lag bench at 1 ns steps and the model bench's whole-channel frames run beside its block runs, which halved the planted faults' time (870 s against 2,032 s). Through those levers the counts at tt stayed 72, 206, 38, 671 and 20 at 300, 100, 600 and 30 nA and 2 uA. With the OTA's start-up drawn they read 72, 207, 38, 676 and 20 (run of 76f1f77).

## Using it

The project needs `signoff`, the sign-off command installed on the build machine, besides ngspice (with XSPICE and d_cosim), Verilator, Icarus Verilog, Yosys and OpenROAD with the OpenROAD-flow-scripts at $FLOW_HOME, KLayout, Magic, Netgen, and Python 3 with NumPy and pytest (Matplotlib for `make plots`). Only a run whose last line is SIGNOFF PASS is signed off. In the in-session clean-clone CI run of 76f1f77, `signoff run signoff/frontend.toml` ended SIGNOFF PASS and `signoff run signoff/elbion.toml` ended SIGNOFF OPEN: every row of the specification and all three planted faults passed, and every item that failed is a project row on signoff/pending, so the models configuration is not signed off yet. signoff/pending also lists the open figures that no row holds, and CI prints it first.

| command | what it does |
|---|---|
| `make` or `make demo` | builds the controller and converts 300 nA and then 600 nA at typical, a line per frame as it ends (a few minutes on one core) |
| `make convert` | the whole convert bench at typical (300, 100, 600 and 30 nA and 2 uA) |
| `make test` | the unit tests and `signoff run` on each configuration in signoff/ (what CI runs) |
| `make sim-BENCH` | one bench at the typical corner, for example `make sim-loop` |
| `make layout`, `make layout-png` | draws the front end into build/layout/, and its picture into doc/ |
| `make netlist` | extracts the drawn front end with Magic (through `signoff extract`) and merges its gate fingers into build/extracted/elb_frontend_merged.spice, the netlist that the models configuration simulates |
| `make crossings` | each block's shortest bench at the crossings of the ranges, outside CI, into doc/crossings.md (`python3 -m tools.crossings doc/crossings.md --bench NAME` runs one bench again) |
| `make table` | writes rtl/elb_table_pkg.sv again from tools/reference_table.py |
| `make logic` | the controller's testbench and reset test in Icarus (`make logic NETLIST=path` runs them on a gate-level netlist) |
| `make flow`, `make flow-png` | the stock OpenROAD flow on the controller into build/flow/, and the routed block's picture into doc/ |
| `make plots` | the datasheet's curves from a signoff run's outputs (`RUNS=folders`) |

## Layout of the repository

| folder | content |
|---|---|
| cells/ | one SPICE subcircuit for each block, and elb_top, which wires them with the controller |
| rtl/ | the controller and its generated reference table |
| tb/ | the controller's SystemVerilog testbench, its behavioural front end and the reset test |
| flow/ | the OpenROAD flow's configuration, constraints and slack script for the controller |
| layout/ | the KLayout script that draws the front end with the kit's PCells, and the one that renders its picture |
| benches/ | ngspice testbenches, and the Verilator wrapper of the controller |
| tools/ | the reference table generator, the model of errors and noise, the measurement scripts that the benches call, the logic and flow runners, the plots, the crossings runner, the finger merge of the extracted netlist and the cost table of a run |
| signoff/ | the configuration, the locked limits and the list of open items |
| tests/ | unit tests of the measurement code, their cases, and the planted faults |
| doc/ | the datasheet, the design review, the design notes, the crossings report, the logic bench's notes and the pictures |
