# Design notes

Each entry is a failure met while building the channel, with its cause and the fix.

## Controller outputs at the operating point
The first whole-channel run started its transient with the integrator released and the injector off, although RST_N was low. The co-simulated controller drives every output to 0 until the transient starts, so the operating point never saw the reset state. We made 0 the frame-start value of every controller output (`integrate` and `hold` replace active-high reset and track signals), and moved the pass-through of TEST and TCODE during reset into kit muxes (sg13g2_mux2_1) beside the controller, which the operating point does see.

## Icarus cannot be loaded twice
With the controller in Icarus, the second run of a deck printed "This VVP simulation has already run and can not be reused" and the controller stayed silent, so that run never reached VALID. The libvvp runtime keeps global state across an ngspice `reset`. We build the controller with Verilator instead (`ngspice vlnggen`), behind a wrapper with one input and one output vector, because vlnggen reorders separate ports. Its library is loaded afresh at each reset.

## Comparisons in control blocks
`if v(valid)[last] < half` wrote a file named `half` and tested nothing, because `<` and `>` redirect in ngspice's command language. Control blocks use `lt` and `gt`.

## Upper bits of the controller outputs
With the controller's 40 outputs in one vector, the comparator clock enable, the reset release and the DAC bits changed only when VALID did, so the first frame never released the integrator. The Verilator shim of d_cosim tests each bit as `value & (1 << i)`, a 32-bit shift, so bits 32 to 39 read bits 0 to 7. The wrapper now has two output vectors of 20 bits. Verilator also starts every register at 0 and sees no reset edge at time 0, so the controller keeps the integrator-release and hold registers in their 0 sense (`integrate_q`, `hold_q`), which makes the power-on state the reset state.

## Cost of a whole-channel transient
The first whole-channel run cost 240 s of CPU for each microsecond of circuit time, against the plan's 30 s. We looked at the time step, the solver, the bridges and the tolerances on a 0.6 us run at tt:
- reltol 1e-4 gave 8,400 time points, the default 1e-3 gave 4,500. A mismatch sample with the default stopped once with a time step too small near a latch decision, so the decks keep 1e-4.
- XSPICE lowers trtol to 1 whenever a digital bridge is present. Setting `xtrtol=7` restores the usual value and cut the time points by another third.
- KLU took more time points and gave no gain. Trapezoidal integration gave the same cost.
- After those changes a time point still costs about 13 ms. The circuit holds about 580 PSP transistors (3,725 equations), and loading them is 85% of the run, at 3.7 Newton iterations for each time point and 50 to 65 time points for each 100 MHz clock cycle. Most of the transistors are in the 19 level shifters, their standard-cell drivers and the DAC, which switch rarely but are evaluated at every point.
The convert bench prints `cpu_s_per_us`, which stays far above 30 s (see the README). We kept every block on transistors and accepted the longer run: a corner's conversion deck takes about 25 minutes and the test-mode deck about 35, run in parallel by signoff.
