# Elbion readout channel

Elbion converts the oxidation current of one working electrode, 20 pA to 600 nA, into a time count every 800 us. It is a block of IHP SG13G2: the analog part uses sg13_hv devices on a 3.0 to 3.6 V supply and the controller uses sg13g2_stdcell on 1.08 to 1.32 V.

An NMOS cascode current conveyor holds the electrode at the potential set on VSET and passes its current onto a 200 fF integrator that is reset to 2 V at the start of each measurement. A clocked comparator compares the falling integrator with a reference that rises quadratically from 1 V, so one single-slope crossing spans 600 nA at about 333 ns down to 20 pA at about 750 us. The controller counts 100 MHz clocks from the release of the integrator to the comparator's decision and reports the count.

## Block diagram

```
 IBIAS 1 uA -> elb_bias -> 1 uA copies to OTA, comparator, reset buffer, DAC, injector

 VSET ----------(+) elb_ota --> gate of M1 (conveyor)
            .---(-)               |drain = VINT ----+---- C_int (cap_cmim) to VSS
 WE pin ----+-------- source of M1                  +---- reset PMOS ---- VRST 2.0 V <- elb_reset_buffer
 electrode  +-- damping RC (100 kOhm + 20 pF)      +---> elb_comparator (-)  preamp, latch, level shifts
            +-- elb_injector (test mode)                  elb_comparator (+) <--- VREF
                                                          |                          ^
 elb_dac (8 bit, rppd load) --> VDAC --> elb_sample_hold -+--------------------------'
                                                          v CMP (VDDD)
 CLK, RST_N, TEST, TCODE[3:0] --> elb_controller --> COUNT[16:0], OVER, UNDER, VALID
        DAC code, HOLD, INTEGRATE, injector --> elb_level_up --> DAC, sample-and-hold, reset, injector
```

The front end (OTA, conveyor, integrator, reset switch, damping network and comparator) is drawn; its layout is shown below. The other analog blocks are schematics.

![Front end layout](elb_frontend_layout.png)

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| VDDA, VSS | supply | 3.0 to 3.6 V | analog supply and the common ground |
| VDDD | supply | 1.08 to 1.32 V | logic supply |
| IBIAS | input | VDDA | 1 uA bias reference current into the block |
| VSET | input | 0.4 to 0.7 V | electrode potential, a gate input once the channel is up (see Power-up) |
| WE | analog | | working electrode |
| CLK | input | VDDD | 100 MHz clock |
| RST_N | input | VDDD | asynchronous active-low reset of the controller |
| TEST, TCODE[3:0] | input | VDDD | test mode and injector code, 40 nA per LSB |
| COUNT[16:0] | output | VDDD | clocks from the release to the decision of the last measurement |
| OVER, UNDER | output | VDDD | the crossing came at the first sample, or no crossing by n = 79,000 |
| VALID | output | VDDD | one-clock strobe when COUNT, OVER and UNDER are new |

## Operating conditions

| parameter | range |
|---|---|
| analog supply VDDA | 3.0 to 3.6 V |
| logic supply VDDD | 1.08 to 1.32 V |
| temperature | 0 to 70 C |
| clock | 100 MHz |
| electrode | Randles cell of 50 kOhm in series with 100 pF, 1 pF of pad |
| electrode current | 20 pA to 600 nA, oxidation |

The three corners that every row is judged at are tt (3.3 V, 27 C, VDDD 1.2 V), slow (ss, 3.0 V, 0 C, slow passives, VDDD 1.08 V) and fast (ff, 3.6 V, 70 C, fast passives, VDDD 1.32 V).

## Frame and transfer function

A frame lasts 80,000 clocks (800 us). The integrator is released 10 clocks after the frame starts, and n counts clocks from the release. The first sample that counts is at n = 20; a decision there sets OVER. With no decision by n = 79,000 the frame ends with UNDER and COUNT = 79,000. The reference holds V0 = 1.0 V up to its first step at n = 3,415, then follows 1 V + 0.925 V ((t - 333 ns) / (750 us - 333 ns))^2 as a staircase of the DAC's 3.765 mV steps to 1.925 V at n = 75,000, and extends by one step every 360 clocks to 1.960 V at n = 78,600.

Every current above about 6 nA crosses at V0, and the reading there is

    I = G / (COUNT - 0.5 - L - D)

where G comes from one frame at a known 300 nA at the same supply and temperature, L = 2.29 clocks is the comparator's lag behind a ramp (the lag bench), and D = 2.0 clocks is the delay between the releasing edge and the conveyor's ramp (the ramp bench, which holds L + D at 3.72 to 4.76 clocks over 300 and 600 nA, the corners and both VSET). Below 6 nA the crossing falls on the staircase, and the reading is scaled by the window between VRST and the table's level at COUNT:

    I = G (VRST - VREF(COUNT)) / (VRST - V0) / (COUNT - 0.5 - L - D)

with VRST = 2 V and VREF from the table at half a step below each code, as tools/model.py reads it. Because VRST, V0 and every DAC step come from one rppd type and one current, the window scales with the corner, and the one-point calibration holds at every current.

## Power-up

RST_N must stay low while VDDA, VDDD and IBIAS come up and for 40 us after they are in range. Until the bias is about half up and VREF has passed about 0.6 V, the front end holds the OTA's output at VSS and ties WE to VSET. The double layer then charges from the source on VSET, through that source's resistance and the electrode's, and cannot pass VSET. The source on VSET therefore carries the charging current for the first microseconds, at most VSET over the two resistances (6.7 uA at 0.4 V through 10 kOhm and 50 kOhm). After that the conveyor holds WE, and the double layer settles with the cell's own time constant, 5 us for the Randles cell above.

The startup bench ramps VDDA, VDDD, IBIAS and the faradaic current together from zero, with every node at 0 V, and releases RST_N 40 us after the ramp (whole channel, extracted front end, VSET 0.4 V through 10 kOhm, in-session CI run of 76f1f77):

| figure | tt | slow | fast |
|---|---|---|---|
| first frame's COUNT less that of a frame from the operating point, 300 nA, 1 us ramp (within one clock) | -1 | -1 | 0 |
| the same, 10 us ramp | 0 | -1 | 0 |
| WE above VSET at the release, worse ramp | 0.012 mV | 0.017 mV | 0.010 mV |
| WE's peak above VSET during power-up, worse ramp | 103 mV | 1.2 mV | 109 mV |
| double layer above VSET at the release, 20 pA, 10 us ramp | 0.64 mV | 0.54 mV | 0.81 mV |

So at 300 nA the first frame is valid, and its VALID comes about 41 us after the supplies are in range. WE's peak is a glitch on the pad when the conveyor takes over. In runs of the analog blocks alone with the same ramps (scratch decks, schematic front end, not committed) WE stays more than 10 mV above VSET for under a microsecond, while the double layer is still 75 to 125 mV below VSET. At the release the electrode still draws 3 to 6 nA of charging current at 300 nA (from the double layer's level in the same runs), which falls by e every 5 us. A current of I reads within 1% in the first frame only once that current is below I / 100, so lower currents need RST_N held longer, about 55 us at 30 nA and 70 us at 1 nA (estimate from these figures, not simulated). Near 20 pA the conveyor's loop follows the decaying charging current with a lag that leaves the double layer 0.5 to 0.8 mV above VSET, and only the faradaic current removes it, 2.7 to 4.1 ms at 20 pA. The first four or five frames at 20 pA therefore read nothing, and from the second frame on every current from about 200 pA up reads as in the steady state (estimate from the same figures).

## Results

The figures in this section come from the in-session clean-clone CI run of commit 76f1f77 (`signoff run signoff/elbion.toml`, every row of the specification met), unless a line names another run. Whole-channel figures are transistor runs with the controller co-simulated from its RTL, the front end as its extracted layout (capacitance only) and every other block as its schematic. Where a row has runs at VSET 0.4 and 0.7 V, the worse is given.

| row of the specification | limit | tt | slow | fast |
|---|---|---|---|---|
| converted current at 100 nA, after the 300 nA calibration | within 6% | -0.29% | -0.24% | +0.83% |
| converted current at 600 nA, after the 300 nA calibration | within 8% | +1.19% | -0.26% | +1.40% |
| 30 nA, after the 300 nA calibration (main function) | within 6% | +0.13% | +0.36% | +1.58% |
| 2 uA flagged over range | flagged | flagged | flagged | flagged |
| electrode potential, 600 nA less 20 pA, worst | within 1 mV | -0.04 uV | -0.03 uV | -0.58 uV |
| 100 nA reading under 20 mV of clock-synchronous VDDA ripple | within 2% | 0% | 0% | 0% |
| conveyor loop margin at 60 nA, worst of VSET 0.4 and 0.7 V | at least 45 deg | 63.9 deg | 66.6 deg | 60.3 deg |
| conveyor loop margin at 600 nA | at least 45 deg | 80.0 deg | 83.6 deg | 76.2 deg |
| test mode, pin open, codes 120 nA to 600 nA, lowest and highest | within 10% | +0.60%, +2.43% | +0.86%, +2.36% | -0.22%, +3.29% |
| model less transistors at 100 nA | within 2 points | 0.00 | 0.00 | -1.76 |
| analog power, comparator clocked, injector off | at most 270 uW | 262.5 uW | | |
| test mode with injector mismatch, five samples | within 10% | -0.48% to +4.33% | | |
| electrode offset before trim, 3 sigma of 30 samples (reported) | | -6.0 to +6.2 mV | | |
| model error at 20 pA and 70 C (stretch) | within 10% | +2.38% | | |

At fast the model's 300 nA frame counts 61 where the transistors count 62, and that one clock of the calibration moves the model's 100 nA reading by 1.76 points.

The project holds its blocks to their own rows in the same run:

| block | figure | result |
|---|---|---|
| DAC | INL, DNL over 256 codes | 0.001 LSB, 0.00004 LSB |
| DAC | settling to 0.5 LSB, supply current | 247 ns, 18.7 uA |
| sample-and-hold | pedestal, droop over 1 us | 0.30 mV, 0.002 mV |
| reset buffer | output resistance, settling, offset sigma (10 samples), supply | 21 Ohm, 3.3 us, 0.32 mV, 4.1 uA |
| reference path | level against the corner's DAC, step time against the table | 0.11 LSB, 7.5 clocks |
| injector | error over codes 3 to 15, leakage when off | within 0.14%, 2.8 fA |
| comparator, drawn, in the extracted front end at the corner's V0 and code-255 levels | delay at 10 mV, offset sigma (30 samples, tt), systematic offset, kick on the floating integrator, input load | 3.54, 5.56, 2.97 ns; 2.71 mV; +0.31, -0.17, +1.13 mV; 0.35, 0.28, 0.46 mV; 8.3 to 9.2 fF, 37.2 fF at the slow top level |
| comparator | lag on the 300 and 600 nA ramps less L | -0.21 to +0.26 clock |
| comparator | switched capacitance from its clocked current, extracted wiring of the nodes that swing | 117.6 fF at tt, 112.3 fF |
| front end | reading's offset L + D on its own ramps less 4.29, 300 and 600 nA | -0.56 to +0.35 clock |
| level shifter | delay into 50 fF | 1.09 ns |
| late frame | COUNT less the step's n for a crossing held at a step | 6 to 10 clocks |
| test-mode entry | WE back within 0.1 mV of its DC level after TEST rises, after a code step | 22.4 to 28.8 us, at most 6.9 us |
| start-up | first frame after a supply ramp from zero less a frame from the operating point, 300 nA (see Power-up) | -1 to 0 clocks |
| model | lowest current converted before UNDER | 9.5 to 13.2 pA |
| controller | testbench failures, unknown outputs after reset | 0, 0 |
| controller | setup and hold slack (slow and fast Liberty, 5% derate), routing violations | 0.70 ns, 0.083 ns, 0 |

## Model of errors and noise

The model (tools/model.py) follows one frame in time: VINT falls as I t / C from VRST plus the release pedestal, starting D after the releasing edge; VREF tracks the DAC's measured levels and holds them, with the hold pedestal, for 100 clocks before each step; the comparator decides at the first edge at which VREF exceeded VINT by its offset a tracking delay earlier; and the count is read as above. Its parameters come from short runs of the blocks at each corner, inside the model bench: the DAC's levels (42 codes), VRST and the hold pedestal from the reference path at DC, C, D and the pedestal from full-swing ramps of the extracted front end at 100, 300 and 600 nA, the comparator's delay and offset from its lag at those three slopes, and the leakage and noise into VINT from operating points of the front end at rest. The same bench runs the whole channel at 300 and 100 nA, and model_agreement compares the model with those frames.

The table comes from the model bench in the CI run of 68eb58e, on the extracted front end; a `signoff sim` of the same bench at tt, slow and fast gave the same figures. Every figure in it is from the model except the transistors' 100 nA error.

| figure | tt | slow | fast | tt at 70 C |
|---|---|---|---|---|
| model less transistors at 100 nA (row model_agreement, within 2 points) | 0.00 | -0.42 | -0.60 | -1.50 |
| transistors' error at 100 nA, the bench's own frames | +0.61% | +0.51% | +0.74% | +1.11% |
| error at 600 nA | -0.91% | -1.98% | +0.71% | -0.91% |
| error at 100 nA | +0.61% | +0.09% | +0.13% | -0.39% |
| error at 30 nA | +0.53% | +0.19% | +0.45% | -0.52% |
| error at 1 nA | +0.68% | +0.39% | +0.56% | -0.28% |
| error at 100 pA | +0.79% | +0.39% | +0.53% | -0.45% |
| error at 20 pA (row stretch_20p_hot at 70 C, within 10%) | +5.4% | +0.2% | +1.7% | -0.02% |
| resolution at 600 nA, one clock and noise, rms | 0.86% | 0.71% | 1.05% | 0.86% |
| resolution at 1 nA | 1.2% | 1.2% | 1.2% | 1.2% |
| resolution at 100 pA | 6.0% | 5.7% | 6.5% | 6.8% |
| resolution at 20 pA | 23% | 22% | 25% | 28% |
| lowest current that crosses before UNDER (row range_20p, at most 20 pA) | 10.5 pA | 13.2 pA | 8.8 pA | 10.8 pA |

Model inputs at the same runs:

| input | tt | slow | fast |
|---|---|---|---|
| C on VINT | 198 fF | 217 fF | 183 fF |
| VRST, V0 | 2.000 V, 1.000 V | 2.190 V, 1.095 V | 1.815 V, 0.908 V |
| DAC step, worst INL over the measured codes | 3.765 mV, 0.001 LSB | 4.123 mV, 0.002 LSB | 3.416 mV, 0.002 LSB |
| release pedestal, hold pedestal | -1.09 mV, -0.19 mV | +4.11 mV, -0.08 mV | -2.38 mV, -0.34 mV |
| ramp delay D | 15.3 ns | 15.3 ns | 17.2 ns |
| comparator tracking delay, offset | 23.5 ns, 2.8 mV | 27.8 ns, 0.5 mV | 23.1 ns, 3.2 mV |
| leakage drawn from VINT, upper level | 33 fA | 2 fA | -296 fA |
| noise current into VINT at 1 kHz, 20 pA (estimate from .noise) | 0.60 pA/√Hz | 0.62 pA/√Hz | 0.55 pA/√Hz |

From 30 nA to 100 nA the predicted error stays within 0.7% at tt, slow and fast once D is taken off, and at 600 nA within 2%, where one clock is 2.7% of the 37 that it counts. Below 6 nA the staircase adds up to half a step, 2.5% of the 75 mV window at the first extension step, and the pedestals and the comparator's offset, which do not scale with the window, move 20 pA by up to 5.4% (tt). The comparator's offset and tracking delay here are the fit of its lag against the ramp's slope, not its static offset.

The convert bench's own points lie close to the model at 100 nA, where the row compares them. At 30 nA they read 0.7 to 1.3 points higher than the model (both from the CI run of 68eb58e), a term of the whole channel that the front-end runs of the model do not hold; at 600 nA one clock more or less in a count of 37 moves the reading by 2.7%, so the model and the bench differ by up to that much there.

The resolution adds one clock of quantisation and the front end's noise over the integration time. The noise is an estimate from .noise, because ngspice has no periodic noise analysis and its devices are silent in transient; it dominates below about 100 nA. At 20 pA, where the conveyor loop keeps only 17 to 20 degrees of margin, the OTA's noise across the electrode capacitance peaks near 1 kHz, and one frame reads with 22 to 28% rms. Averaging 16 frames (13 ms) brings that to about 6%.

![Conversion error against current](error_vs_current.png)

## Loop stability

The conveyor is a loop of the OTA and M1 as a source follower into the electrode. Above the electrode's zero at 31.8 kHz the follower passes gm Rs / (1 + gm Rs) of the OTA's gain, so the crossover and the margin move with the current. The loop bench breaks nothing: it reads the closed loop from VSET to WE with the Randles electrode (and with the pin open for test mode) and takes the loop gain from it. Margins from the loop bench in the in-session CI run of 76f1f77 (extracted front end), worst of VSET 0.4 and 0.7 V:

| case | row, limit | tt | slow | fast |
|---|---|---|---|---|
| 60 nA, electrode | loop_60n, at least 45 deg | 63.9 deg | 66.6 deg | 60.3 deg |
| 600 nA, electrode | loop_600n, at least 45 deg | 80.0 deg | 83.6 deg | 76.2 deg |
| 120 nA, pin open | loop_open_120n, at least 45 deg | 70.4 deg | 74.4 deg | 65.2 deg |
| 600 nA, pin open | loop_open_600n, at least 45 deg | 74.6 deg | 80.1 deg | 69.1 deg |
| 2 nA, electrode | reported | 18.7 deg | 19.1 deg | 17.8 deg |
| 20 pA, electrode | reported | 21.4 deg | 19.9 deg | 23.0 deg |

Below a few nA the electrode's pole falls below the OTA's dominant pole and the margin falls towards 18 to 23 degrees. The loop stays stable there, but it rings, and its noise peaks (see the model above).

![Loop gain at 60 nA and 600 nA](loop_gain.png)

## Mismatch and noise

Mismatch is drawn with fixed seeds at tt. In the in-session CI run of 76f1f77 (extracted front end, other blocks schematic) the electrode's offset before trim is -6.0 to +6.2 mV at 3 sigma (30 samples), the drawn comparator's offset sigma 2.71 mV at V0 and 2.69 mV at the code-255 level (30 samples, against the project's 2 mV), the reset buffer's 0.32 mV (10 samples), and five samples of the whole channel in test mode read within -0.48% and +4.33%. The OTA's start-up devices redrew every sample, and the comparator's sigma read 2.22 and 2.16 mV over the samples before them (in-session CI run of caf3477), and 30 samples give its sigma a standard error of about 13%.

The model reports the statistical terms apart, at the limits that the rows hold: a comparator offset sigma of 2 mV, a reset buffer offset sigma of 0.6 mV, and 0.1% of 2 V0 for the copy of the DAC's offset current that makes VRST. Above 6 nA the window is the whole volt from VRST to V0, so each is 0.2% or less. At 20 pA the window is about 75 mV, and they are 2.5%, 0.75% and 2.5% at one sigma (model, tt).

The noise is an estimate from .noise (see the model above). It sets the resolution below about 100 nA.

## Power and area

The analog supply draws 262.5 uW at tt, 3.3 V and 27 C while converting 100 nA with the comparator clocked and the injector off (in-session CI run of 76f1f77, extracted front end), against the specification's 270 uW. Of that, 3 uW is the OTA's start-up, whose pull-up draws 0.9 uA at all times. The comparator still switches 117.6 fF a cycle against its 90 fF budget, so the design target of 243 uW is not met.

| block | size |
|---|---|
| front end, drawn | 304.8 x 172.5 um |
| controller, routed by the stock OpenROAD flow | 305 x 305 um die, 2,186 cells, 23,145 um2 of cells |

The other analog blocks are not drawn yet.

## Unmet figures

Every row of the specification is met in the CI run of 68eb58e, in the in-session CI run of caf3477, and in the in-session CI run of 76f1f77, with the OTA's start-up. These figures of the project are open (signoff/pending), from the run of 76f1f77 unless a line names another:

- The drawn comparator switches 117.6 fF a cycle against its 90 fF budget, so the power is over its design target of 243 uW and the reset buffer stays at 4.1 uA.
- The drawn comparator's delay is 5.56 ns at slow against 5 ns, its load on VINT 37.2 fF at the slow corner's code-255 level against 25 fF, its systematic offset +1.13 mV at fast against 0.5 mV, and its offset sigma 2.71 mV against 2 mV (30 samples).
- The reading's offset L + D on the front end's own ramps spans more than one constant can hold within half a clock (-0.56 clock at 600 nA and -0.64 with the pin open, both at slow), and 30 nA crosses 1.6 to 5.3 clocks earlier than the charge line.
- The release pedestal with the level shifter's edges is +0.84 mV at tt against the 0.5 mV budget (ramp bench, db9dc08).
- A CI run takes 74 minutes and 8.1 CPU hours on 8 cores (in-session clean-clone run of 76f1f77) against 30 minutes and 4 hours.

The plots are generated by tools/plots.py (`make plots RUNS=...`) from the outputs of the CI run of 68eb58e: its model bench, its convert rows and its loop bench. The layout picture is generated by `make layout-png`.
