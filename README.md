# Elbion

Elbion is a time-based amperometric readout channel for an implantable neurotransmitter sensor, in IHP SG13G2. An NMOS cascode current conveyor holds the working electrode at a set potential and passes the oxidation current onto a 200 fF integrator precharged to 2 V. A clocked comparator stops a 100 MHz count when the falling integrator meets a reference that rises quadratically from 1 V to 1.925 V, so one single-slope crossing spans 600 nA at 333 ns down to 20 pA at 750 us in a frame of 800 us. The reading is I = G / (COUNT - 0.5 - L), with G taken from one 300 nA frame and L = 2.29 clocks of comparator lag, the middle of what the lag bench measures on the extracted front end at every corner.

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

The figures below come from the clean-clone `.ci/run` of commit 638b697 (a fresh clone, an empty HOME, and a copy of the locked limits beside it), whose `signoff run signoff/elbion.toml` ended SIGNOFF OPEN, every failure being a row of signoff/pending, and whose `signoff run signoff/frontend.toml` ended SIGNOFF PASS. In the models configuration the front end (OTA, conveyor, integrator, reset switch, damping network and comparator) is the netlist extracted from its drawn layout, with capacitance only; every other block is its schematic. Rows that are not met or not built stand in signoff/pending, which CI prints first.

| specification row | limit | result, worst over tt, slow and fast | status |
|---|---|---|---|
| function_typical, 30 nA after the 300 nA calibration | within 6% | +3.79% (tt) | met |
| function_corners, 30 nA | within 6% | +3.29% to +3.79% | met |
| convert_100n | within 6% | +1.85% to +2.64% | met |
| convert_600n | within 8% | -1.47% to -3.14% | met |
| overrange, 2 uA flagged | flagged | flagged at every corner | met |
| ripple, 100 nA under 20 mV of ripple | within 2% | 0% to -0.59% | met |
| power, at tt | at most 270 uW | 268.3 uW | met, 1.7 uW to spare |
| electrode_shift | within 1 mV | 0.0002 mV | met |
| loop_60n, loop_600n | at least 45 deg | 60.3 deg, 76.6 deg (fast) | met |
| loop_open_120n, loop_open_600n | at least 45 deg | 65.4 deg, 69.8 deg (fast) | met |
| reset_buffer margin | at least 45 deg | 53.1 deg (fast) | met |
| test_mode_low, test_mode_high | within 10% | -2.07% to +3.85% | met |
| test_mode_mismatch_low and high, five samples at tt | within 10% | -4.56% to +2.97% | met |
| electrode_offset, loop_2n, loop_20p (reported) | none | 5.2 mV (3 sigma), 17.4 deg, 16.7 deg | reported |
| late_frame_early, late_frame_late (the project's rows) | 0 to 15 clocks | 3 to 9 clocks after the step | met |
| comparator_lag_300n, comparator_lag_600n (the project's rows) | within 0.5 clock of L | -0.38 to +0.37 clock | met |
| model_agreement, logic and flow rows | | | not built yet |

No whole-channel deck stopped in that run. The drawn comparator had decided 10.8 mV past a slow crossing, from unequal wiring of its latch nodes, so crossings held half an LSB past a reference step waited for the next step; its latch is now drawn as a mirror image between two VSS shields, and the late-frame rows are met (doc/design_notes.md). The comparator's lag bench measures, on the extracted front end at every corner, how many clocks after VINT meets VREF a ramp crossing is decided: 1.91 to 2.66 clocks at the 300 nA and 600 nA slopes, after the preamplifier's loads were made 40% lower for a tighter spread; the reading takes L = 2.29. The drawn comparator still switches about 80 fF more than its schematic, so the power is close to its limit (signoff/pending).

Each whole-channel bench prints `cpu_s_per_us`, the CPU seconds ngspice spends for each microsecond of transient. In that CI run the convert bench read 129 s a microsecond at tt, 132 s at fast and 156 s at slow, the ripple bench 149 to 165 s and the test-mode bench 97 to 127 s, with up to eight runs sharing the 8 cores; the issue's target is 80 s at tt (signoff/pending). The run took 64 minutes of wall time on 8 cores, above the 45-minute target; `make crossings` shared the machine with it for its first 15 minutes. .ci/run prints its wall time at its end.

The project's own block rows (signoff/elbion.toml, every corner, same run): DAC INL and DNL below 0.001 LSB, settling 247 ns, 18.7 uA; sample-and-hold pedestal 0.30 mV, droop 0.002 mV; reset buffer 21 Ohm, 3.3 us, 0.43 mV of offset sigma, 4.1 uA; reference within 0.11 LSB of the corner's DAC and 7.5 clocks of the table; injector within 0.14%, 2.8 fA of leakage; comparator 2.3 ns, 1.66 mV of offset sigma (6 samples), 0.48 mV of kickback, 9.3 fF of load; level shifter 1.09 ns. These block benches simulate schematics; the test-entry bench, on the extracted front end, gives 135 us for the open-pin entry and 6.8 us for a code step. The electrode bench also reports a 10 mV step of the mean supply apart from the ripple row, as a figure with no row. `make crossings` ran the shortest bench of each block at the crossings of the ranges (doc/crossings.md).

The front end is drawn by layout/elb_frontend.py (doc/elb_frontend_layout.png). signoff/frontend.toml judges the extracted front end alone (loop margin at 60 nA, DRC and LVS), and a planted layout fault there must be caught.

## Using it

The project needs `signoff`, the sign-off command installed on the build machine, besides ngspice (with XSPICE and d_cosim), Verilator, Icarus Verilog and Python 3 with NumPy and pytest. Only a run whose last line is SIGNOFF PASS is signed off. Today the run ends SIGNOFF OPEN at best, because the rows and parts listed in signoff/pending are not met or not built yet.

| command | what it does |
|---|---|
| `make` or `make demo` | builds the controller and converts 300 nA and then 600 nA at typical, a line per frame as it ends (a few minutes on one core) |
| `make convert` | the whole convert bench at typical (300, 100, 600 and 30 nA and 2 uA) |
| `make test` | the unit tests and `signoff run` on each configuration in signoff/ (what CI runs) |
| `make sim-BENCH` | one bench at the typical corner, for example `make sim-loop` |
| `make layout`, `make layout-png` | draws the front end into build/layout/, and its picture into doc/ |
| `make crossings` | each block's shortest bench at the crossings of the ranges, outside CI, into doc/crossings.md (`python3 -m tools.crossings doc/crossings.md --bench NAME` runs one bench again) |
| `make table` | writes rtl/elb_table_pkg.sv again from tools/reference_table.py |

## Layout of the repository

| folder | content |
|---|---|
| cells/ | one SPICE subcircuit for each block, and elb_top, which wires them with the controller |
| rtl/ | the controller and its generated reference table |
| layout/ | the KLayout script that draws the front end with the kit's PCells, and the one that renders its picture |
| benches/ | ngspice testbenches, and the Verilator wrapper of the controller |
| tools/ | the reference table generator, the measurement scripts that the benches call, and the crossings runner |
| signoff/ | the configuration, the locked limits and the list of open items |
| tests/ | unit tests of the measurement code, their cases, and the planted faults |
| doc/ | the design review, the design notes, the crossings report and the layout picture |
