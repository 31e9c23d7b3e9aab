# Controller testbench

The controller is checked in Icarus against a behavioural front end that rebuilds the channel from the controller's own outputs. VREF follows the DAC code of dac_bin and dac_therm (V0 plus one LSB per binary unit and 32 LSB per thermometer unit) while hold is 0, and keeps its level while hold is 1. VINT falls from VRST = 2 V at I t / C with C = 200 fF while integrate is 1, and the injector adds 40 nA per code while inj_en is 1. The comparator is clocked: on each rising edge with cmp_en high it outputs whether VINT lay below VREF one lag earlier, with the lag L = 2.29 clocks that the reading uses. A crossing at a reference step is therefore decided three edges after the step.

The expected results do not come from the front end. tools/logic_vectors.py works out COUNT, OVER and UNDER of every frame from the reference table, the frame constants and the same ramp and lag, and writes them with the step clocks into a vectors file that the testbench reads. Every clock of every frame is compared with it:

- integrate rises 10 clocks after the frame start and falls at the finish, cmp_en is high from the frame start to the finish and only moves while CLK is low
- code k appears at n_k - 100, hold rises one clock earlier and falls at n_k, and the code is 0 outside a measurement
- VALID is high for exactly one clock, at n = COUNT + 3, and COUNT, OVER and UNDER hold from then to the next VALID
- inj_en and inj_code change only at the finish of a measurement, and follow TEST and TCODE directly under reset

## Cases

| frames | what they cover |
|---|---|
| 2 uA, and decisions at n = 20 and 21 | OVER, and the first reading without it |
| 600, 300, 100 and 30 nA | ramp crossings at V0 |
| step crossing at code 128 | a crossing held at a reference step |
| step crossing at code 32, ramp crossing on code 32 | the binary-to-thermometer carry |
| 20 pA, step crossing at code 250, ramp crossing on code 255 | the extension steps |
| decisions at n = 79,000 and 79,001, 10 pA | the last sample, and UNDER with COUNT 79,000 walking through all 255 steps |
| TEST rises at 1 nA, settle frame, code 3 with TCODE set to 15 inside it, code 15 with TEST falling, 100 nA | test mode with the pin open |
| 10 pA with RST_N falling inside the hold before step 128, then 300 nA | reset in the middle of a frame |

The reset test starts three controllers with RST_N low, one with CLK stopped low, one with CLK stopped high and one with CLK running, and counts unknown output bits under reset, with the reset released, after the first rising edge and after the first falling edge. RST_N is driven low 1 ps after time 0, because an asynchronous reset in simulation acts only on an edge.

## Running it

`make logic` runs both benches on the RTL into build/logic/ and prints `failures = N` and `unknowns = N`. The signoff bench `logic` runs the same command once, with no corners, and the rows logic_bench and logic_reset require both counts to be 0. The script fails, and prints no counts, when a compile, a vectors file or a result line is missing.

To run the benches on a synthesised netlist of elb_controller, give the netlist in place of the RTL:

    make logic NETLIST=build/flow/results/ihp-sg13g2/elb_controller/base/1_2_yosys.v

The script then compiles the kit's sg13g2_udp.v and sg13g2_stdcell.v from $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog with the netlist (`--cells` names another folder). Icarus prints a "sorry" line for each edge-sensitive ifnone path of the cell models and ignores their timing, so this is a zero-delay functional run.

## Results

| run | failures | unknowns |
|---|---|---|
| RTL, 23 frames, about 20 million checks | 0 | 0 |
| synthesised netlist of the OpenROAD flow (1_2_yosys.v) | 0 | 0 |
| routed netlist of the OpenROAD flow (6_final.v), zero delay | 0 | 0 |
| RTL with the planted fault hold_with_code | 1,852 | 0 |

The planted fault raises the hold on the same clock as the code. Every one of its failures is the late hold, at every step of every frame that reaches it. COUNT is still right in every frame, because the behavioural sample-and-hold has no switching glitch to pass, so only the step timing check catches this slip.
