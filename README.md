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

RESULTS_TABLE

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
