# Elbion

Elbion is a time-based amperometric readout channel for an implantable neurotransmitter sensor, in IHP SG13G2. An NMOS cascode current conveyor holds the working electrode at a set potential and passes the oxidation current onto a 200 fF integrator precharged to 2 V. A clocked comparator stops a 100 MHz count when the falling integrator meets a reference that rises quadratically from 1 V to 1.925 V, so one single-slope crossing spans 600 nA at 333 ns down to 20 pA at 750 us in a frame of 800 us. The reading is I = G / (COUNT - 0.5), with G taken from one 300 nA frame.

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

Every figure below comes from the schematic netlist (no block is drawn yet). The whole-channel figures come from the `.ci/run` of the commit before the comparator lag was taken off COUNT, recomputed from that run's counts with the two clocks taken off, because the constant changes no analog waveform. A complete run of this commit had not been made when the table was written. Rows that are not met or not measured stand in signoff/pending, which CI prints.

| specification row | limit | result | bench and corner | status |
|---|---|---|---|---|
| function_typical, 30 nA after 300 nA calibration | within 6% | +3.35% (+6.00% before the lag was taken off) | convert, tt | met |
| convert_100n | within 6% | +2.5% (tt), +2.0% (slow) | convert | not measured at fast (stopped run) |
| convert_600n | within 8% | -2.1% (tt), -4.0% (slow) | convert | not measured at fast (stopped run) |
| overrange, 2 uA flagged | flagged | flagged at tt and slow | convert | not measured at fast |
| electrode_shift | within 1 mV | 0.0002 mV worst | electrode, all corners, vset 0.4 and 0.7 | met |
| electrode_offset, 3 sigma (reported) | none | 6.1 mV | electrode, 30 samples at tt | reported |
| loop_60n | at least 45 deg | 60.5 deg worst | loop, fast | met |
| loop_600n | at least 45 deg | 78.1 deg worst | loop, fast | met |
| loop_open_120n | at least 45 deg | 66.4 deg worst | loop, fast | met |
| loop_open_600n | at least 45 deg | 72.3 deg worst | loop, fast | met |
| loop_2n, loop_20p (reported) | none | 16.5 deg, 8.6 deg worst | loop | reported |
| reset_buffer | at least 45 deg | 59.2 deg worst | reset_buffer, fast | met |
| power | at most 270 uW | 187 uW | power, tt | met |
| ripple | within 2% | +10% in an earlier tt run | ripple | not met (cause open) |
| test_mode_low, test_mode_high | within 10% | -0.7% to +4.9% in an earlier tt run | testmode | not measured at tt and fast (stopped runs) |
| model_agreement, logic and flow rows | | | | not built yet |

The convert bench also prints the CPU time that ngspice spends for each microsecond of whole-channel transient (`cpu_s_per_us`, no row). It was 286 s at tt in that run, with eight runs sharing the machine, against the 30 s that the plan assumed. The design notes say why, and a whole `signoff run` takes about 100 minutes on 8 cores.

Block figures from each block's own bench, at tt, on the schematic (runs made while the blocks were designed, with `signoff sim`):

| block | figure | result | target |
|---|---|---|---|
| elb_ota | open-loop gain over 0.2 to 2.5 V, GBW, supply | at least 111 dB, 1.31 to 1.36 MHz, 10.1 uA (all corners) | 80 dB, 1 to 2 MHz, 12 uA |
| elb_dac | INL, DNL, settling, supply | 4e-5 LSB, 2e-6 LSB, 206 ns, 19.1 uA | 0.5 LSB, 0.5 LSB, 1 us, 20 uA |
| elb_sample_hold | pedestal, droop over 1 us | 0.15 mV, below 0.01 mV | 0.9 mV, 0.36 mV |
| elb_reset_buffer | output resistance, settling, supply | 0.08 kOhm, 0.70 us, 7.1 uA | 5 kOhm, 10 us, 8 uA |
| elb_injector | code error, leakage | +0.06%, 2.8 fA | 5%, 100 fA |
| elb_comparator | delay at 10 mV, offset sigma, kickback, load | 1.6 ns, 1.62 mV (6 samples), 0.28 mV, 8.4 fF | 5 ns, 2 mV, 1 mV, 25 fF |
| elb_level_up | delay into 50 fF | 1.12 ns | 2 ns |

The comparator figures were taken before its clock NAND stack was reordered. These block rows are also in signoff/elbion.toml and are judged at every corner by `signoff run`.

## Using it

The project needs `signoff`, the sign-off command installed on the build machine, besides ngspice (with XSPICE and d_cosim), Verilator, Icarus Verilog and Python 3 with NumPy and pytest. Only a run whose last line is SIGNOFF PASS is signed off. Today the run ends SIGNOFF OPEN, because the rows and parts listed in signoff/pending are not met or not built yet.

| command | what it does |
|---|---|
| `make` | builds the controller for ngspice and runs the convert bench at typical, printing its readings |
| `make test` | the project's unit tests and `signoff run` on each configuration in signoff/ |
| `make sim-BENCH` | one bench at the typical corner, for example `make sim-loop` |
| `make table` | writes rtl/elb_table_pkg.sv again from tools/reference_table.py |

## Layout of the repository

| folder | content |
|---|---|
| cells/ | one SPICE subcircuit for each block, and elb_top, which wires them with the controller |
| rtl/ | the controller and its generated reference table |
| benches/ | ngspice testbenches, and the Verilator wrapper of the controller |
| tools/ | the reference table generator and the measurement scripts that the benches call |
| signoff/ | the configuration, the locked limits and the list of open items |
| tests/ | unit tests of the measurement code, their cases, and the planted faults |
| doc/ | the design review and the design notes |
