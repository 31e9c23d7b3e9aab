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

After those changes a time point still cost about 13 ms, and loading the compiled devices was 85% of the run. We then measured, on a 0.5 us window at 300 nA with seven runs sharing the machine, what each group of devices costs, by replacing it with controlled sources in a copy of the deck (a measurement only):

| change to the 0.5 us window | CPU s | time points |
|---|---|---|
| first cut (582 devices) | 142 | 7,380 |
| abstol 1e-10, chgtol 1e-13 | 82 | 3,456 |
| and the 17 driver cells taken out | 77 | 3,460 |
| and the 17 level shifters replaced | 36 | 3,445 |
| and the five muxes replaced | 27 | 3,449 |
| tolerances alone, DAC replaced | 64 | 3,456 |

A shifter transistor cost about three times the average device, so the shifters were half of the run. A sine clock with no breakpoints stopped with a time step too small at 112 ns, because the breakpoints at the clock corners let the integration restart over each edge.

We therefore took out every device that does nothing in a conversion, with every block still on transistors:
- The driver pair behind each controller output (a buffer and an inverter) is a bridge with the cells' 100 ps edges and 1 kOhm of drive, so the level shifter takes both phases and needs no inverter of its own.
- The DAC shifts its own code bits with a cross-coupled switch driver per bit (4 devices), which replaces 12 shifters and the DAC's 24 complement inverters.
- The injector takes its enable complement from its shifter.
- The TEST and TCODE pass-through is an a21oi and an inverter per bit in place of a mux.

The channel went from 582 to 376 devices (MOS from 386 thick-oxide and 172 core devices to 274 and 78). The same 300 nA window then cost 129 s with the default tolerances, against 253 s before.

## Tolerances of the whole-channel decks
The whole-channel decks (benches/channel_core.inc, which every one of them includes) add `abstol=1e-10 chgtol=1e-13`. Benches of pA and fA figures (electrode, injector, loop) never include that file. We ran the same 300, 100 and 600 nA frames at tt with and without the two options (schematic, signoff sim, about nine runs sharing the 8 cores). Both gave counts of 72, 206 and 38. The frames cost 142.6 s of CPU a microsecond with the defaults and 75.3 s with the options. The fast corner's 100 nA frame, which had stopped at 1.8325 us, now runs through.

## Operating points of the DAC switch drivers
With the cross-coupled switch drivers, the DAC bench's operating point for code 161 came back at 1.346 V instead of 1.584 V, after gmin and source stepping had both failed. Plain Newton from the previous code, where six drivers flip at once, loses the latches. The linearity loop now sets `option noopiter`, which starts every operating point with gmin stepping, and all 256 codes converge.

## Controller outputs between runs of one deck
In the test-mode deck the code 4 frame, run after code 3, never ended, because the injector was off. The shim that ngspice builds around the Verilator model keeps the last output values in static storage, which outlives the model at every reset, and it sends an output only when it differs from that stored value. TEST and TCODE pass straight through the controller under reset, so an injector bit that ended one run high and started the next high was never sent, and the bridge kept the 0 of the operating point. A 20 ps transient with TEST and TCODE low between the runs cleared it, but its operating point failed at the slow corner with the pin open. The co-simulation wrappers (benches/elb_cosim*.v) now hold every output low until the first clock edge, as at the operating point, so each run sends its outputs afresh; code 5 after code 4 then drives the injector as it should.

## Reset pedestal with a half-size dummy
An exactly half-size dummy left +0.56 mV of pedestal on VINT at release, outside the 0.5 mV budget, because the overlap feedthrough of the RSTB edge is not balanced by W/2. A 0.55 um dummy against the 1 um switch gave -0.17 to -0.01 mV over the three corners, with ideal 100 ps edges on RST and RSTB.

## OTA bandwidth near its floor
The first OTA reached only 1.1 MHz of GBW, because a 2.4 pF Miller capacitor sat on a 25 uS input pair. With 2.0 pF the GBW is 1.31 to 1.36 MHz at every corner, and the 60 nA margin at tt rose from 61.6 to 64.0 degrees.

## Integrator capacitance
M1 (40 um wide) and the reset devices add about 19 fF to VINT, not a few fF, and the comparator input adds about 8 fF. The MIM went from the planned 180 fF to 10.7 um square, which is 172 fF. The counts of the tt conversions imply about 201 fF in total on VINT.

## DAC settling and narrow-width effect
The DAC first settled in 1.4 us, because its cascode gate was fed through 200 kOhm from the IB diode and every code step kicked it. A separate 0.24 uA branch with 4 pF to VDDA brought settling to 206 ns. The sources first had finger widths from 0.5 to 8.6 um, and the narrow-width effect gave -0.54 LSB of DNL at every 16-code boundary. Every source is now built from 0.5 um fingers. The injector mirror read +3.6% high for the same reason (5 um against 1.6 um fingers) and now uses 0.8 um fingers on both sides.

## Comparator input load against offset
A plain NMOS pair large enough for 2 mV of offset sigma loaded INN with about 60 fF. PMOS source followers, each in its own well tied to its source, now sit in front of the preamplifier and bring the load to 8 fF. The StrongARM first always gave the same decision, because the SR latch loaded the two latch nodes unequally. Minimum-size buffers on both latch nodes and a weaker tail fixed it. A 6/0.5 um cascode passed 1.2 mV of kickback back to INN, and a 10/1.5 um cascode cut it to 0.11 mV.

## Comparator tracking lag
The comparator decides within 1.5 ns of a clock edge at 10 mV overdrive, but it trails a moving VINT by 15 to 23 ns, because of the follower and preamplifier time constants. A fixed lag is not removed by the one-point calibration at 300 nA. With the first front end, the CI run at tt read 30 nA 6.00% high, just outside the specification's 6%, 100 nA 4.4% high and 600 nA 4.7% low. The controller first took two clocks of lag off COUNT, but that also moves every crossing that is decided at a reference step, where the comparator decides at the first edge after the step. COUNT now carries the synchroniser latency only, and the reading takes the lag as a fractional constant, I = G / (COUNT - 0.5 - L) (`COMPARATOR_LAG_CLOCKS` in the reference table generator). L comes from the lag bench (see Lag over the corners below).

## Supply ripple moves the electrode
The first ripple run read 100 nA 11.5% high with 20 mV of square ripple on VDDA. VINT fell 16% faster while the electrode potential rose by 0.8 mV, which drives 16 nA through the 50 kOhm of the Randles cell into its double layer. The bench took its operating point at VDDA less 10 mV and then raised the mean supply by 10 mV, so the reading measured a supply step. The ripple is now centred on the supply of the operating point. The electrode bench reports the step apart: a 10 mV step at 100 nA moves WE by 0.93 mV and the reading by +8.0% (tt, schematic).

## Comparator clock gate stopped the transient
The first full run at the corners stopped six whole-channel transients with "Timestep too small" on the middle node of the comparator's clock NAND (`gate_mid`): four at 62.5 ns, the first clock edge after EN rises, at the fast corner, and two in a mismatch sample at tt. Each stopped run voids every figure of its deck. The EN device sat at the foot of the stack and CLK above it. With CLK at the foot and EN on top, the failing fast-corner run passed the same edge. The stack now has CLK at the foot.

## VDDD branch at the first gated clock edge
After the stack change, the tt conversion at 600 nA still stopped with "Timestep too small" on the VDDD source branch at 62.5 ns, and two test-mode and ripple runs stopped the same way at clock edges just before a crossing. The controller raised EN right after a rising edge, while CLK was high, so the comparator's AND gate passed a shortened first evaluation. We now retime the comparator enable on the falling edge of CLK (`en_low`), as a clock-gating enable must be, and the whole-channel benches feed VDDD through 1 Ohm with 1 nF of decoupling instead of an ideal source. Either change alone let the failing 600 nA run pass the 62.5 ns edge.

## Time step too small at a decision edge
With both changes above, whole-channel runs still stopped now and then, 1 to 2 ns after a rising clock edge, with "Timestep too small" and a step of about 1e-21 s, "cause unrecorded" (no node failed to converge). One test-mode sequence at slow (calibration, then codes 3, 4 and 5) stopped that way at 1.30426 us every time, and we kept it as the case for the search (scratch deck, not committed). Raising the iteration limit, changing the bridge or co-simulation delays, and dropping the loose trtol each moved the stop or hid it in that one case, so none of them was taken.

The cause is in the co-simulation's time handshake. ngspice's d_cosim model runs the controller only after an analog step has been accepted. When an input event (the clock, or CMP) falls inside that step and the controller answers, the answer lies in the past of the step by more than the model's delay, so d_cosim asks for a temporary breakpoint just after the event, and the step is cut back to it. The logs showed the sign of this at every run: "XSPICE time is behind vtime" where the cut-back step ended before the controller's time. When the requested breakpoint lands within the minimum step of the last accepted time point, ngspice cannot take the step and stops, with no node to blame.

Each controller input now also drives a dac_bridge into 1 MOhm (in elb_top, and on the clock and reset of the reference bench). A dac_bridge sets a permanent breakpoint at every change of its input, so the analog step ends at the event, the controller answers within its delay, and no step is ever cut back. The same sequence then ran through all four frames with no "behind vtime" message (counts 86, 206, 154 and 124 against 86, 205 and 155 before the stop: the step points differ, and a count moves by one where a crossing lies within a few ps of a clock edge).

## DAC levels for the extended reference
The reference table now needs V0 = 1.000 V and LSB = 3.765 mV at typical, so that code 255 is 1.960 V. We made the rppd units longer (503.85 um) for the LSB and set the offset source to 265.6 units. The offset source and its quarter-size copy for VRREF share one finger width (264 and 66 fingers of 0.504 um), so VRREF / V0 = 2 still rests on matching. The fingers are 0.8% wider than the 0.5 um unit, but the narrow-width effect takes about 0.2% back, so the width was set by simulation rather than by ratio. The DAC bench gives V0 = 0.99994 V, LSB = 3.7648 mV and 1.95996 V at code 255 at tt, and 1.0949 V to 2.1463 V at slow.

## Reset buffer offset
In a DC deck of the buffer alone at tt, the 32 um2 input pair gave 2.2 mV of offset sigma over 20 mismatch samples, because the PMOS mirror added to the pair's 1.75 mV. The pair is now 768 um2 a side and the mirror is 8/16 um, which gives 0.41 mV (10 samples at tt). Two things followed from the larger devices:
- The long mirror puts a pole near 2 MHz, and the margin at fast fell to 43 degrees. A 4 pF Miller capacitor and a 65 kOhm zero resistor brought it back to 65 degrees at fast.
- The pair's gate loads the 1 MOhm of VRREF, so the AC source in series with the input no longer set the gate voltage. The bench showed 86 degrees where the loop had 46. The loop is now taken as VRST over the voltage at the gate.
The mirror no longer has the density of the output PMOS, so unequal drain voltages leave 0.27 to 0.34 mV of systematic offset over the corners.

In one slow-corner mismatch sample the buffer's bench reported 7.2 mV of offset and 626 kOhm. Its operating point had failed every stepping method and fallen back to a transient one, with the DAC's switch-driver latches lost and VRREF at 2.8 V. The bench now starts every operating point with gmin stepping (`option noopiter`), as the DAC bench does, and the same sample gives 0.60 mV.

## Reference steps across the table
The reference bench starts the controller 260 clocks before a chosen step, from the bench's own build of the co-simulation wrapper (build/elb_cosim_preset.so), which writes the frame state when RST_N rises. ngspice takes a -W argument of `vlnggen` as its own option, so the build tells Verilator about the second driver of those registers with a configuration file (benches/elb_cosim_preset.vlt).

The held level before each step is 0.06 to 0.32 LSB low, worst at fast. The controller applies code k on the same clock edge that asserts the hold, and the DAC's switch drivers act about 0.5 ns before the level shifter opens the sample-and-hold. The code change pulls VDAC down by about 9 mV (245 to 246 at tt) for the first nanoseconds, through the edges on the switch gates and while the cascode node of the newly switched source charges from VDAC. Note that the falling input also kicks its driver node about 0.6 V below VSS through the pull-down's overlap capacitance. A copy of the controller that applied the code one clock after the hold gave -0.08 LSB at fast and -0.05 LSB at tt for the same step, so the controller now asserts the hold one clock before it changes the code.

The switch's turn-on kick carries VREF past the midpoint of the step within a nanosecond, before it falls back and settles through the DAC load. The bench therefore takes the step time at the last crossing of V0 + (k - 0.5) x LSB, which comes 0.1 to 7.6 clocks after the edge of n_k.

## Drawn front end
The front end is drawn by layout/elb_frontend.py, which places the kit's PCells one at a time in KLayout and routes every wire by hand. `make layout` (part of `make build`) writes build/layout/elb_frontend.gds, 272.3 x 172.5 um with the comparator's symmetric redraw and its tail capacitor (274.2 x 160.6 um before). The script reads w, l and ng of every device from the three schematics when it runs, and it stops if a schematic device is left undrawn or if wires of two nets touch.
- The transistors stand in three bands, each with a channel of Metal3 tracks above it, and a fourth row of the comparator's PMOS stands upside down over band 3 and shares its channel. Each transistor has its sources, drains and gates strapped in Metal1 and one stub per terminal to its net's track. A source on the net of its group's tap strip joins the strip in Metal1 instead. Metal4 risers join the tracks of a net across bands.
- The three damping capacitors and the damping resistor lie along the bottom edge with the preamplifier's tail capacitor right of them, the OTA's zero resistor above them, the Miller capacitor at the left and the two rhigh loads at the top. Every port is a labelled Metal4 pin on the top edge.
- The OTA input pair and the preamplifier pair are each split into two units per device in A B B A order, with a dummy finger at both ends. The followers stand A, B B, A in three n-wells, so the two halves of the VINT follower share the middle well. Each well is tied to its own source and has a dummy at each end.
- M1, the reset switch and its dummy are in band 1 next to the follower row, with C_int directly above them. VINT is one Metal3 track, 68 um from M1 to the middle follower well, between two VSS tracks 0.9 um away. The clock gate, the level shift and the latch are at the right-hand end of bands 3 and 4, so no clock net comes near VINT.

doc/elb_frontend_layout.png is generated from the GDS by `make layout-png`.

## Damping capacitor over the MIM limit
One MIM device may hold at most 5,625 um2 (rule MIM.g of the kit's deck), and the 115 um square damping capacitor had 13,225 um2. It is now three 66.4 um squares with the same total of 19.9 pF, so the zero stays near 80 kHz.

## Reset pedestal of the drawn front end
The first extracted front end left -2.0 mV on VINT at the release (tt, ideal 100 ps edges on RST and RSTB), where the schematic had given -0.17 to -0.01 mV. The Metal2 gate stubs of the switch and of its dummy stood 0.5 um beside VINT stubs, and RST coupled 2.53 fF into VINT against 2.27 fF for RSTB. We mirrored the dummy, so that both gate stubs see the same VINT wiring, and moved both stubs 1.46 um off the VINT stubs. The couplings are now 0.77 and 0.64 fF, and the pedestal of the final layout is -0.02 mV at tt, +0.41 mV at slow and -0.43 mV at fast. These come from a short transient on the extracted netlist, run apart from the benches.

## Integrator capacitance after extraction
With the schematic's 10.7 um C_int, the extracted front end carried 246 fF on VINT at typical instead of 200 fF. Most of the excess is wiring: the VINT track beside its VSS shields, the follower gate wiring and the reset stubs. Moving the shields from 0.3 to 0.9 um cut the VINT to VSS coupling from 31 to 18 fF. C_int is now 9.745 um square (144 fF), and the final layout carries 199.9 fF at 1.5 V, 198.0 fF at 2.0 V and 198.3 fF at 1.0 V at typical, 214.8 fF at slow and 185.4 fF at fast (both at 1.5 V).

We measure the total with an AC run on the netlist that `signoff extract` writes, outside the benches. A 1 V AC source holds VINT at its bias with the reset off (RSTB at VDDA, RST at 0), the comparator is not clocked and M1 carries 100 nA, and C = Im(I)/ω at 1 MHz.

Note that 7.5 fF of the 199.9 fF is an artefact of the extraction. Magic gives a device whose source and drain are the same net the whole diffusion of that net as its source area, so the reset dummy gets 9.13 um2 and 86.6 um of junction where 0.19 um2 and 1.8 um are drawn. With the drawn area VINT carries 192.3 fF, about 4% less than the benches see. The preamplifier's dummies are tied to VSS for the same reason, which keeps 26 um2 of false junction off its tail.

## Comparator on the extracted front end
The first drawn comparator never decided in a whole-channel run. Its level shift, latch and SR nets carried 30 to 44 fF of wiring, because every riser between the NMOS and PMOS rows stood at the left end of the latch. The weak 0.3/1.2 um PMOS of the level shift then could not turn reset_gate round within half a clock, and the StrongARM was never released while its foot conducted.

We rebuilt that part as columns, each NMOS under the PMOS that shares its output, with the PMOS row upside down over the NMOS channel, wider gate stubs and empty tracks beside the latch nodes and reset_gate. The wiring is now 10 fF on reset_gate and 14 to 15 fF on latch_p and latch_n. In the 300 nA frame of the convert deck at tt (one 1 us transient, run apart from signoff), the comparator decides 4.85 clocks after VINT meets VREF, against 3.1 clocks with the schematic front end. Runs with single nets' extracted wiring removed showed that reset_gate and the two latch nodes carry the rest of the difference (each alone back to about 3.8 clocks), while the level shift, the clock nets and the preamplifier outputs changed it by less than 0.1 clock, and the follower outputs by 0.5 clock before their routes were moved apart. Their precharge (0.3/0.4 um) and the reset_gate driver (0.5/0.4 um) were sized without wiring, so the comparator's sizing should allow for about 15 fF on each of these nodes.

The schematic run used the trimmed C_int, so its VINT carried about 175 fF. The convert deck at tt on the extracted front end (`signoff sim`, one run) counted 72, 206 and 39 at 300, 100 and 600 nA, which reads 100 nA 4.4% high and 600 nA 7.1% low after the 300 nA calibration. Its 30 nA run stopped with a time step too small at 6.31 us, so the deck gave no figures to signoff. The slow and fast decks were not run on the drawn front end.

## Power of the drawn front end
The CI run of the commit that drew the front end read 276.4 uW at tt (power bench, extracted front end), over the specification's 270 uW, where the schematic had read 187 uW. A scratch copy of the power deck with an ammeter in each block's VDDA pin (tt, 0.3 to 0.6 us) gave 56.9 uA into the extracted front end against 29.8 uA into its schematic. With the clock stopped, both draw 13.4 uA (operating point of the front end alone), so the difference is clocked: about 80 fF more capacitance switched each cycle on the comparator's latch, set and clock-shift nodes of the drawn cell (14 to 15 fF on each latch node, 10 fF on reset_gate, set and set_b, from the extracted netlist). The comparator's clocked current, about 44 uA against the plan's 20 uA, is the item to mend in the drawn comparator (signoff/pending). For now the reset buffer, whose rows had wide margins, runs its reference, tail and output stage at half current, 4.1 uA instead of 7.1 uA, and the power bench reads 266.6 uW at tt (`signoff sim`, extracted front end). The buffer's own bench then gives 53.1 to 85.0 degrees of margin (fast to slow), 1.7 to 3.3 us of settling against the 10 us limit, 16 to 21 Ohm and 0.43 mV of offset sigma (10 samples), on its schematic.

## Damping fault not caught
The CI run of that commit reported that the planted fault with the damping capacitors drawn at 36.5 um (6 pF in all) moved no row from pass to fail: loop_open_120n still read 47.0 degrees at fast against the limit of 45 (`signoff sim` of the loop bench on a patched copy). The fault now draws them at 21 um (2 pF in all, a slip of a factor of ten in the total), and the same run reads 34.2 degrees at fast.

## Crossings at a step wait for the next step
In the full `signoff run` of the commit that ended the co-simulation cut-backs (models configuration, extracted front end), every row was measured and met except the late-frame rows and the ones that wait for the model, logic and flow: the conversion at every corner including fast (100 nA +1.97 to +3.45%, 600 nA -2.33 to -4.17%, 30 nA +3.60 to +5.13%, 2 uA flagged), ripple (0 to +0.83%), test mode at every corner and in the five mismatch samples (-2.91 to +4.48%), and power (266.6 uW). No whole-channel deck stopped. The late-frame bench, which holds VINT half an LSB above VREF(k - 1), decided the carry crossing at the next step at tt and slow (558 to 844 clocks late), and at fast it made no decision in 12 us; its tt deck then ran out of its time limit.

VINT stays within 0.3 mV of its preset until the step (fast, scratch run with VINT and VREF written out), so the comparator itself does not decide with 1.8 to 2.4 mV of overdrive. A scratch deck of the front end alone (ideal reset level and bias, 1 nA into the electrode, VINT falling at 5 mV/us past VREF = 1.995 V) shows the same at tt: the schematic decides 0.09 mV past the crossing, the extracted front end had not decided 2 mV past it after 3 us, and its latch leaned further towards the other side at every clock as VINT fell. The drawn comparator therefore carries a systematic offset of more than 2 mV (0.5 LSB) that the schematic has not, most likely from the unequal wiring of its two sides (61 fF on the follower of VREF against 44 fF on the follower of VINT, 13.6 against 14.9 fF on the latch nodes, from the extracted netlist). The calibration takes most of it out of the conversion rows, but not out of step crossings or the 20 pA end of the range. It is listed in signoff/pending with the comparator's redraw. The bench now stops 200 clocks after the step and reports a frame without a decision as 200 clocks late, a lower bound, so a missed step costs 5 us of transient rather than 12.

## Offset of the drawn comparator
The cause was the latch's wiring. A scratch deck of the front end alone (ideal reset level and bias, 4 nA into the electrode, VINT falling at 20 mV/us past VREF = 1.995 V, tt, `signoff sim` on the extracted front end) decided 10.8 mV past the crossing, where the schematic decides 0.13 mV past it at half that slope. In the extracted netlist reset_gate coupled 2.21 fF into latch_n and 0.67 fF into latch_p, and set, the buffer output of latch_n, ran between the two latch tracks and coupled 1.75 fF into latch_p. When reset_gate rises to start an evaluation, the precharge PMOS turns off while it still has a volt to go, so a femtofarad of difference leaves the two latch nodes tens of millivolts apart at the start of the race, which is several millivolts at the comparator's input after the preamplifier's gain of ten.

Three layout changes fixed it. latch_p and latch_n now run between two VSS tracks, with set and set_b below the lower one and reset_gate above the upper one. The n side of the latch (its input, precharge and cross-coupled devices and its buffer) is drawn as the mirror image of the p side, and the foot is mirrored too, so that the clock stub of the foot faces the reset_gate stub of the tail rather than the preamplifier output pre_n (0.44 fF from clk_d before). The buffers stand 2 um off their outer neighbours. The latch nodes now differ by 0.14 fF towards reset_gate and 0.15 fF towards set. With the first shifter and preamplifier changes below (2/0.45 um pull-downs, 273 kOhm loads), the same scratch deck decided 0.58 mV past the crossing at tt, 0.29 mV at slow and 1.26 mV at fast, of which about 0.5 mV is the lag at that slope, and the late-frame bench at tt counted 3 clocks after the step at the carry and 4 at the extension (`signoff sim`, extracted front end), against the 15 allowed. The scratch deck was not run again on the final comparator; the late-frame figures of the final one are in the section on the slow corner below.

## Level shift of the clock at the slow corner
The first lag bench (front end alone, extracted, `signoff sim` at tt, slow and fast) made no decision at all at slow. Written out, reset_gate followed the clock by half a period and then stayed above 2.5 V: the shifter's 1/0.45 um pull-downs, with their gates at VDDD 1.08 V, no longer overcame the cross-coupled PMOS against the 10 fF of wiring on shift_a and shift_b, and both nodes hung near mid-supply. The pull-downs became 2/0.45 um. At slow reset_gate then rose 2 ns after the clock and fell 4 ns after it, which left the latch 2.6 ns to precharge (see the section on the slow corner below for what that did). With the latch shields beside it, reset_gate had carried 14 fF and failed the same way; it now keeps an empty track off its shield (11.2 fF).

## Lag over the corners
The lag bench runs the front end alone (extracted, every corner) with 300 and 600 nA into the electrode, so VINT falls through VREF = 1.5 V at the slopes of those currents, and takes the mean of (deciding edge - crossing) over eight clock phases, less half a clock. The first design gave 2.43 to 3.97 clocks: 3.06 and 2.77 at tt, 3.97 and 3.70 at slow, 2.82 and 2.43 at fast (300 and 600 nA). A run that timed each stage at tt, slow and fast (one clock phase each) put about 12 to 15 ns in the VINT follower at every corner and 13 to 27.5 ns in the preamplifier, fast to slow: its 410 kOhm rhigh loads move by -25% to +25% over the resistor corners (1020 to 1700 Ohm a square), and the capacitance of its outputs with them.

Attempts, each on the lag bench at the three corners (`signoff sim`, extracted front end):
1. A 3.3 uA tail into 273 kOhm, the same gain with a third less time constant: 2.04 to 2.91 clocks, a spread of 0.87.
2. Wider precharge devices for the late-frame fault below raised it to 2.04 to 3.03 clocks (0.99).
3. A 3.75 uA tail into 240 kOhm, and an empty track each side of nbias, which had run between the two preamplifier outputs (their wiring fell from 16.3 and 17.1 fF to 13.6 and 14.5 fF): 2.42 and 2.12 clocks at tt, 2.66 and 2.40 at slow, 2.28 and 1.91 at fast, a spread of 0.75.

The reading takes L = 2.29 clocks, the middle of that range, so the residuals lie within 0.38 clock, inside the half clock that the architecture allows each slope. The preamplifier's 1.55 uA more brings the power bench to 268.3 uW at tt (`signoff sim`, extracted front end), 1.7 uW under the specification's 270 uW.

## A held crossing decided early at the slow corner
With the latch shields and the first two lag changes, the late-frame bench at slow decided the extension step 59 clocks early, while VINT was still held 2.07 mV above VREF at 2.13 V (`signoff sim`, extracted front end). A scratch copy that wrote the comparator's nodes out showed hundreds of identical clock cycles, each deciding VINT above VREF with 26 mV between the preamplifier outputs, and then one cycle, with the same inputs, that decided the other way. The StrongARM's inner node on the side whose latch node stayed high recharges only through the cross-coupled device, whose gate is the other latch node, so it recharges only once that node is back up. At slow reset_gate was low for 2.6 ns, the 0.3/0.4 um precharge devices had 5 ns in mind, and that inner node started each evaluation short of charge, which leans every decision towards the opposite of the last one. The precharge devices are now 0.6/0.4 um, and the shifter's pull-up that ends the evaluation is 0.45/1.2 um against a 3/0.45 um pull-down, so reset_gate falls sooner. The late-frame bench then counts 4 and 7 clocks after the step at tt, 3 and 5 at fast and 7 at the slow carry (`signoff sim`, extracted front end).

## Crossings of the ranges
`make crossings` ran each block's shortest bench at the four crossings again on the comparator of this stop (doc/crossings.md), the comparator's bench alone afterwards (`--bench comparator`, one crossing at a time), because with every bench at once its seven decks at each crossing had timed out twice. The level shifter, DAC, sample-and-hold, reset buffer, injector, loop and electrode benches met every row at every crossing. Three findings are open (signoff/pending): the comparator's offset sigma was 2.44 mV at the fast-hot-low crossing (6 samples, against 2 mV; 1.26 to 1.87 mV at the other three), its kickback was 0.986 mV at ff with slow passives (against 1 mV, one mismatch sample at 1.17 mV), and the test-entry bench's operating point at vset 0.4 V failed every stepping method at slow-cold-high, where the earlier design had run (132.7 us). The CI run of 638b697 also noted that one test-entry operating point converged only by ngspice's transient fallback.

## Cost of the step-ending bridges
The bridges that end the analog step at each controller input add time points at every clock edge. The same 300 nA frame at tt (extracted front end, `signoff sim`, five runs sharing the 8 cores) cost 95.9 s of analysis with them and 85.5 s without, for 0.903 us of transient, and both counted 72. That is 106 against 95 s a microsecond, above the target of 80 s, which the schematic front end had met (75 s). The extracted front end's devices and wiring capacitance make the rest of the difference. The cost stands in signoff/pending.

## The model's first fit of the integrator
The model bench first took C from the slope of VINT between 80% and 20% of the swing, and the start of the ramp from the same lines extended back to the release. At the fast corner it then predicted 174 clocks at 100 nA where its own whole-channel frame counted 170, and the agreement row read -2.40 points (`signoff sim` of the model bench, extracted front end). The front end alone crossed V0 at 167.2 clocks, 1.7% sooner than C x 0.9 V / 100 nA from the mid-ramp slope. The charge that each current needs to reach V0 grows with the current instead: 167.2, 171.1 and 175.1 fC at 100, 300 and 600 nA, a fixed 15.8 ns on top of one charge. The model now takes both from a line through the crossing times at V0 against 1/I, with the pedestal measured apart at 20 pA. Its 300 and 100 nA counts then match the whole channel's within one clock at every corner: agreement 0.00, -0.42 and -0.61 points at tt, slow and fast, and -1.48 points at tt and 70 C, where the 300 nA frame counted one clock more than the model.

## Ramp delay after the release
Every current above 6 nA crosses V0 about 1.5 clocks later than C dV / I after the releasing edge: 15.3, 15.3 and 17.2 ns at tt, slow and fast (model bench, extracted front end). A copy of the model's ramp deck at tt, run apart from signoff with its 300 nA ramp written out, shows why. While VINT falls at 1.5 mV/ns it pulls M1's gate down through M1's gate-drain capacitance faster than the OTA can hold it, so WE sags by 0.3 mV within 150 ns and 6 nA less flows through the 50 kOhm electrode. The reading took only the comparator's lag off COUNT, so this delay read 100 nA 2.2% high and 600 nA 3.1% low after the 300 nA calibration (model, tt), the largest systematic term of the channel. The reading is now I = G / (COUNT - 0.5 - L - D), with D = 1.6 clocks, the middle of the three corners. In the CI run of 30fc44c, 100 nA read +0.51 to +0.74%, 600 nA -0.91 to +0.71% and 30 nA +1.18 to +1.60%, against +1.85 to +2.64%, -1.47 to -3.14% and +3.29 to +3.79% in that of 638b697. We had expected the test-mode readings to rise at 600 nA, because with the pin open there is no electrode for WE to pull current through. They moved from -2.07 to +3.85% to +0.09 to +3.10% instead, so the open-pin ramp has a delay of its own, which we have not measured.

## Operating points of the model's rest deck
The rest deck holds VINT with a source on its own net and reads the leakage from that source's current. At the slow corner, without help, no stepping method converged at any level, and the transient fallback found a false state in which 1.5 uA left VINT. A shunt of 1e15 Ohm on every node (at most 2 fA at VINT) made the lower level converge, and the upper level converged up to 1.9 V when it started from the lower one's solution. Above about 2.0 V the false state came back. The upper level is therefore seven tenths of the way from V0 to VRST, and the model draws the leakage as a straight line through the two levels. The injector is left out of this deck, because with it no level converged at tt either. Its own bench holds its off leakage at 70 C.

## Test-entry operating point at the slow-cold-high crossing
At the slow-cold-high crossing with VSET at 0.4 V, the test-entry bench's operating point failed every stepping method, and the transient fallback put WE at 0.871 V with the OTA output at 13 nV (`signoff sim` of the crossings configuration, then copies of its deck run with ngspice). Three attempts on those copies failed: `option noopiter`, a nodeset of the OTA output at 0.2 V and WE at 0.4 V, and gmin 1e-15 with noopiter. A 1 TOhm leak from WE to VSS converged, but put the OTA output at 0.68 V, which is not the state that the bench must start from.

The cause is that with TEST low and the pin open, WE has no DC path at all (1 TOhm, the damping capacitor, M1 off), so the operating point has no unique answer. The bench no longer takes one there. WE's DC level at each code comes from an operating point with the injector on at codes 3 and 15, where M1 carries 120 or 600 nA and the loop has one solution. The state with TEST low comes from a transient started by a stated initial condition (WE, the damping node and the electrode side at VSET, M1's gate at the OTA's 0.2 V floor), with TEST low for 500 us. A post script (tools/test_entry.py) fails the run when the log shows a transient fallback. Every operating point then converged by gmin stepping at tt, slow, fast and the four crossings, both VSET (`signoff sim`, extracted front end, 9288905).

## Test-entry bench that could not fail
The old test-entry bench ended its entry window at 199.9 us, against the 800 us that the frame held in reset allows, and took "settled" against WE's own value at the end of that window, so a WE stuck anywhere read as settled. Settling is now taken against the DC level of WE at the code, over an entry window of 820 us and code windows of 40 us, and a window that WE ends outside 0.1 mV reports its whole length. A scratch copy with 10 MOhm from WE to VDDA (about 290 nA against the 120 nA of code 3) read 820 us at both VSET and missed test_entry_settle, WE ending 21.5 and 22.0 mV off its level (tt, 9288905). On the product the entry settles in 22.2 to 28.9 us and each code step within 4.9 to 8.27 us over tt, slow, fast and the four crossings, the 8.27 us at fast with slow passives. Started from the 0 V rail instead of the floor, the gate moved the entry figure by less than 2 us (slow-cold-high).

## Noise at the bottom of the range
The model's noise is an estimate from .noise, because ngspice has no periodic noise analysis and its devices are silent in transient. The rest deck holds VINT at the top of the window with 20 pA into the electrode and reads the noise current into VINT. At tt it peaks near 1 kHz at 0.6 pA/√Hz, thirty times the architecture's budget of 0.02 pA/√Hz. At 20 pA, M1 has about 0.6 nS of transconductance and the conveyor loop keeps only 16.7 degrees of margin (loop_20p), so the OTA's noise across the electrode's 100 pF is amplified near the loop's crossover. Weighted by the integrator over a 750 us window, one 20 pA frame reads with 23% rms at tt and 22% at slow (model bench, `signoff sim`, extracted front end), while the systematic error there is within 6%. Averaging 16 frames (13 ms) brings it to about 6%. No row binds the noise. It stands in the datasheet, and a conveyor with more loop margin at pA currents is the way to lower it.

## Model ramps sized for the expected charge
The first run of the planted integrator fault (C_int at twice its area, slow corner, `signoff sim` on a patched copy) stopped the model bench with failed measurements: each ramp's window was sized for 200 fF, and with 375 fF no ramp reached V0 before its end. A fault that only crashes a bench says nothing of the figure it should move. Each ramp now runs until the comparator has decided, inside a window for four times the expected charge. The patched copy then read 374.8 fF and a lowest converted current of 22.2 pA at slow, above the 20 pA of row range_20p, while the model still agreed with its own frames within 0.24 points.

## First cuts of the model's decks
Two faults of the model bench's own decks showed in its first runs at tt and slow (`signoff sim`, extracted front end). The lag runs first started VINT 0.1 V above V0, as the lag bench does at 1.5 V, but near 1.1 V the reset PMOS, with its n-well at VDDA, is held off by its body effect, and VINT sat at -0.65 V before the release. The lag now comes from full-swing ramps from VRST, released at quarter-clock steps. At slow, the reference deck's figure for code 242 was lost because ngspice's notes, written to the same file, landed in the middle of the printed line. Each deck now writes its printed figures and ngspice's notes to separate files, and both are searched for errors.

## Comparator judged on the drawn cell
The comparator's rows had judged its schematic at fixed 1.0 and 1.9 V, with INN driven from 100 kOhm and about 130 fF. The comparator bench (tools/comparator.py) now runs the drawn comparator inside the extracted front end at the corner's V0 and code-255 levels, which operating points of the reference path give at each corner and mismatch sample. The electrode carries no current, so the OTA parks M1 at its floor and VINT floats on the integrator's own 200 fF at a level set by `.ic`. VREF steps 10 mV either side for the delays and then ramps through VINT both ways, and the offset is the mean of VREF less VINT at the two deciding clock edges, so the lag drops out.

Its first run at slow stopped with failed measurements. With the electrode at rest and the reset off, WE, the electrode side and M1's gate have no DC path, so the operating point had no unique answer and VINT sat near 10 mV. The `.ic` line now states WE, the electrode side and the damping node at VSET and M1's gate at the OTA's floor as well.

On the comparator as finally drawn (db9dc08, extracted front end, `signoff sim`), the bench reads a delay of 3.54, 5.57 and 2.97 ns at tt, slow and fast, a systematic offset of +0.30, -0.18 and +1.12 mV, a kick of 0.35, 0.28 and 0.46 mV and a clocked current of 38.8, 35.0 and 45.2 uA (117.6, 117.6 and 125.7 fF). Over 28 of 30 mismatch samples at tt the offset sigma is 2.46 mV at V0 and 2.38 mV at the code-255 level, where the schematic had read 1.66 mV from 6 samples; the other two samples lay beyond the 6 mV ramp of that run, which is now 10 mV. With the 10 mV ramp all 30 samples decided, and the sigma is 2.12 and 2.08 mV (the in-session CI run of 9d8492d). The misses are listed in signoff/pending.


## Symmetric redraw of the comparator
The drawn comparator was not symmetric. The follower outputs carried 61.65 fF (VREF side) against 43.67 fF (VINT side) of wiring, 14.50 against 0.82 fF of it to VDDA because follow_p's track lay 0.3 um from the rail, and the VINT follower's two halves shared one well of 328 um2 against 465 um2 for the VREF follower. The RSTB riser ran 0.3 um from the VRST riser for 68 um (11.9 fF). The followers now stand in four equal wells, the follower and preamplifier outputs run the same lengths between VSS shields with an empty track on each side, and a VSS lane separates the VRST and RSTB risers. The comparator_wiring bench (tools/wiring.py) reads the extracted netlist and holds the worst mismatch of the matched pairs.

| pair (extracted wiring, fF) | before (5c149a8) | after (d630a15) |
|---|---|---|
| follow_p, follow_n | 61.65, 43.67 | 61.71, 61.02 |
| their coupling to VDDA | 14.50, 0.82 | 2.60, 1.19 |
| pre_p, pre_n | 13.61, 14.52 | 14.41, 14.00 |
| worst mismatch | 34.15% | 2.89% |

RSTB to VRST fell from 11.91 to 0.70 fF. VINT's own wiring grew from 37.68 to 40.79 fF, because its gate stubs now reach the two middle wells. Three faults on the way:
- With the shields 0.3 um from the tracks, the follower outputs read 86.7 and 85.8 fF and the preamplifier outputs 19.6 and 20.0 fF. An empty track between each output and its shields brought them to the figures above. Double spacers in band 1 took only 2.3 fF more off the followers and added 0.9 fF to VINT, so they were dropped.
- After the redraw the lag at slow read +0.553 clock at 300 nA against L (lag 2.843 clocks), over the half clock of comparator_lag_300n. follow_n had gained 17 fF, because its track now runs as long as follow_p's 88 um between the outer wells, and the CMP pin riser ran between the two load risers and put 3.3 and 3.8 fF on the preamplifier outputs. CMP now stands 1.2 um off the loads, and the loads are 230 kOhm (76.5 um) instead of 240 kOhm. The residuals are then +0.174 and -0.151 at tt, +0.353 and +0.147 at slow, +0.140 and -0.244 at fast (300 and 600 nA, lag bench, d630a15).
- The guard rings' first DRC run failed M2.d on their 0.09 um2 Metal2 via pads, which are now the kit's via stack, and M1.b where the ring left a notch against the latch tap, which a Metal1 strip now closes.

## Kickback on the floating integrator
On the drawn comparator the kick on VINT, floating on its own 200 fF, was 1.01 and 1.08 mV at tt (V0 and code-255 levels) and 1.26 and 1.35 mV at fast, against 1 mV (comparator bench, extracted front end, 4809170). The old bench had read 0.48 mV on the schematic, driving INN from 100 kOhm. Written out at tt, the latch kicks the preamplifier outputs, the cascodes pass ±6 to 7 mV on to casc_n and casc_p, the preamplifier's tail moves ±3.3 mV, follow_n ±1.7 mV, and VINT about half of that through the follower's gate capacitance. Removing the 12 fF of wiring between VINT and follow_n changed the kick by 2%. A capacitor from the tail to VSS holds the tail instead: 200 fF gave 0.59 mV at tt, 400 fF 0.48 mV and 600 fF 0.40 mV, and 300 fF still gave 0.69 mV at fast (scratch copies of the extracted front end). The tail capacitor is a 20 x 20 um cap_cmim of about 600 fF, drawn in the free corner right of the damping capacitors. On the landed layout the kick is 0.35, 0.28 and 0.46 mV at tt, slow and fast, and the lag residuals stay within ±0.28 clock.

## Comparator at the top of the slow corner
At the slow corner the code-255 level is 2.146 V on a 3.0 V supply, and the follower outputs sit 0.11 V below VDDA. The 8.4/6 um sources, mirrored from a 4/2 um diode, leave saturation there. The follower's gain falls to 0.85 and its gate capacitance is no longer bootstrapped, so the comparator loads VINT with 37.2 fF, against 7.8 to 9.4 fF at every other level and corner (comparator bench, caf3477). Three attempts:
1. Sources of 25.2/4.5 um from a 16/2 um diode read 17.7 fF on the schematic, but they made band 3 taller and raised the switched wiring from 119 to 153 fF, so they were backed out.
2. Sources of 18/4.3 um in three 6 um fingers read 20.3 fF without a taller band, but their row was 4.9 um longer and moved the clocked section right, and the systematic offset at tt rose from +0.30 to +0.40 mV (scratch).
3. The mirror at a third of the current density: a 12/2 um diode in two fingers, 14.2/3.475 um sources in three fingers and a 3.2/2 um tail reference, with the currents unchanged at tt and the bias row as long as before (branch helper-cmpload, 780526b). The load is 20.0 fF at slow, and the delay, kick, lag, systematic offset, wiring and power stay within a few percent. But a source's threshold now moves the follower output 0.77 mV per mV against 0.52, and the offset sigma over 30 samples at tt read 2.45 and 2.37 mV at V0 and the code-255 level, against 2.22 and 2.16 mV on caf3477 in the in-session CI run, where the limit is 2 mV. It was not taken, because it trades a met-looking load row for a larger offset, and comparator_load stays open.


The delay at slow is 5.6 to 6.0 ns against 5 ns. Timed stage by stage at slow, the clock gate and level shift take 2.2 ns, the latch 1.3 ns, its buffer 0.9 ns and the output driver 1.2 ns, the last because its PMOS has little overdrive from VDDD at 1.08 V. Three attempts on scratch copies:
1. One device at a time (latch buffers 0.6 um, reset_gate driver 1 um, SR latch NMOS 1 um, output PMOS 4 um): 5.67 to 5.86 ns.
2. All of those with the shifter pull-downs at 6 and 4 um and the clock gate's PMOS at 12 um: 4.41 ns at slow, but 2 uA more clocked current and a systematic offset of +0.54 mV at tt and +1.22 mV at fast.
3. The same without the SR latch changes: the same offsets.
None was taken, and comparator_delay stays open.

## Switched wiring of the clocked section
The comparator_wiring bench counts 119.1 fF of wiring on the nodes that swing every cycle. At the symmetric redraw 637 um of it was vertical stubs and 186 um channel track, because every device's stubs started from its own edge rather than the row's. Attempts, each on the comparator_wiring bench at tt:
1. Gate stubs at 0.5 instead of 1.0 um: 132.9 fF, worse, because the stubs then coupled to each other (shift_a to shift_b from 2.4 to 5.3 fF).
2. The two spacers beside the StrongARM at 1.0 instead of 2.0 um: 118.9 fF.
3. set moved off the VSS shield onto clk_d's slot: 119.0 fF (set to VSS fell 2.6 fF, set to clk_d rose 1.8 fF, which counts on both).
4. Each PMOS on the lower edge of the widest one: 114.0 fF.
5. That, with the PMOS row 0.9 um closer to the channel: 112.3 fF. This is drawn, with the lag residuals within ±0.28 clock and the comparator at tt clocking 38.8 uA.
6. Gate gaps of 1.5 um across the section: 108.4 fF, but 9.5 um wider. Not taken.
7. The NMOS row moved against the channel as well: 95.3 fF, but the systematic offset at tt rose to +0.59 mV. Not taken.
Reaching 40 fF needs the clocked section drawn with its own short channel between its NMOS and PMOS rows. With 112.3 fF of wiring the power bench reads 259.8 uW at tt, under the specification's 270 uW but over the 243 uW target, so the reset buffer stays at 4.1 uA.

## Offset mismatch samples that emptied the integrator
The first mismatch run of the offset bench failed every sample. With WE stated at VSET and the electrode at rest, a sample whose OTA wanted WE a millivolt higher raised M1's gate, and M1 moved VINT's charge into the electrode's 100 pF until VINT sat at 0.70 V. WE now starts 20 mV above VSET, so the OTA holds M1 off whatever its offset.

## Reading's offset on the front end's own ramps
The ramp bench (benches/ramp.sp) releases the front end alone as the channel does, through the level shifter with its kit driver, and fits the charge line t = t0 + Q / I through the crossings at 100, 300 and 600 nA, so that no separately measured C enters. The offset that the reading needs at each current is the mean deciding edge less half a clock less Q / (I T). Over tt, slow and fast and VSET 0.4 and 0.7 V it is 3.81 to 4.21 clocks at 600 nA and 4.25 to 4.55 at 300 nA (4 clock phases each), against the reading's 3.89, so the 300 nA residual read up to +0.66 clock. D came from the model bench's ramps, whose VRST sat behind 3 kOhm and 20 fF, where the RSTB edge kicked VRST by 0.23 V through the switch at slow. The channel holds VRST on the reset buffer's 2 pF decoupling, and so do the ramp bench and now the model's front end. D was first set to 1.9 clocks from those figures. On the comparator as finally drawn (tail capacitor, compacted clocked section) the ramp bench reads 3.85 to 4.07 clocks at 600 nA and 4.32 to 4.76 at 300 nA (tt at both VSET, slow and fast at 0.7 V, db9dc08), so the 300 nA residual read +0.57 at fast, and D is now 2.0 clocks, which puts L + D = 4.29 in the middle.

The 30 nA ramp crosses 2.3 to 5.0 clocks earlier than the line predicts, which reads 30 nA 0.4 to 0.6% high and is a third to a half of the 0.7 to 1.3 points by which the convert bench reads 30 nA above the model. With the double layer at 1 nF instead of 100 pF, the gap at tt fell from 3.88 to 2.13 clocks, so about 45% of it is the electrode recovering through 50 kOhm and 100 pF during the 6.6 us ramp. The rest is not explained, and ramp_offset_30n is open at slow.

With the pin open and the current from the injector, the ramp delay is 1.21 to 1.61 clocks, and the offsets at codes 15 and 8 lie within 0.4 clock of the Randles electrode's.

## Release pedestal with real edges
With the level shifter's edges and a stiff VRST, the reset switch alone leaves +0.28, +0.05 and +1.29 mV on VINT at tt, slow and fast, and the 0.55 um dummy -3.60, -3.18 and -2.37 mV. The dummy is now at the kit's minimum width of 0.15 um, which gives -1.01, -0.98 and 0.00 mV (ramp bench). No width meets ±0.5 mV at all three corners, because fast sits about 1 mV above tt and slow at any width. The pedestal is read in the precharge half of clocks 6 to 10, because the comparator kicks VINT by about 4 mV peak to peak at tt and 8 mV at slow near VRST in every evaluation, and a five-clock mean there carried +3.3 mV at slow that is not charge.

## Ripple on the other clock phase
The ripple row applies its 20 mV square in phase with CLK. A scratch copy of the ripple deck with the square delayed by half a clock (tt, 50cf214, the front end as landed before this change) counted 202 at 100 nA against 203 with no ripple and 203 in phase, which is one clock, +0.51% against the row's 2%.

## Systematic offset of the drawn comparator at fast
The comparator bench reads the offset with no mismatch from VREF ramping through the floating VINT at 20 mV/us both ways. At fast it misses its half millivolt at every step so far, while tt and slow stay within ±0.3 mV (comparator bench, extracted front end, V0 and code-255 levels, worse given):
1. The comparator as landed before this change: +0.69 mV at fast (4809170).
2. The symmetric redraw, with equal wells and matched follower and preamplifier wiring: +0.98 mV (352ebae).
3. The 600 fF tail capacitor alone, on a scratch copy of the layout of attempt 1: +0.53 and +0.56 mV.
4. The redraw, the compacted clocked section and the tail capacitor together, as landed: +1.12 mV, with +0.30 mV at tt and -0.18 mV at slow (db9dc08).
Moving the clocked section's NMOS row against its channel (attempt 7 of the switched wiring) and the faster slow-corner sizings of the delay attempts each pushed the offset further positive at tt as well, so the offset follows the clocked section's coupling rather than the followers. The cause at fast is not found, and comparator_systematic_offset stays open.

## Ramp bench stopped at fast
On the comparator as finally drawn, the ramp bench at fast with VSET 0.4 V stopped at its first 600 nA ramp with "Timestep too small" at 374.6 ns, naming the node between the OTA's bias mirror and its cascode in elb_bias (db9dc08). With the front end's fingers merged (caf3477) the bench runs through at fast at both VSET values.

The stop is numerical. With the unmerged extraction of the same layout it comes back at the same instant and node, with or without the pedestal run before it. The instant lies in the evaluation one clock before the deciding edge, while both latch nodes fall through 1.6 to 1.8 V, and Newton failed even at a step of 1.25e-21 s, where every capacitor holds its node. The named node moved by 6 uV over the whole ramp. A run that passes takes the very same time points up to 374.6181 ns. Each of these let the ramp pass with the same crossing and deciding edge (29.6595 and 32.9999 clocks): 1 fF on the bias node, 50 fF on another mirror node, 1 fF on the V0 replica, the bias instance moved after the front end in the netlist, pivrel 1e-2, KLU, and a 0.1 ns maximum step. A larger iteration limit did not. They change only the round-off of one linear solve, so none was taken, and a decoupling capacitor on the bias node has no electrical reason. The full deck with the unmerged netlist reordered gave residuals within 0.003 clock of the merged run's, so the merge moved nothing but the round-off. Any deck of this design can meet such a point again.

Note that the written deck sets VSET again after its control block, so a copy cut off there runs at 0.7 V, where this ramp does not stop.

## Test-mode mismatch sample stopped
In the in-session CI run of 9d8492d and in the CI run after it, mismatch sample 5 of the test-mode deck at tt printed a count of 0 for code 3: its frame stopped with "Timestep too small; initial timepoint: cause unrecorded". The log showed the cause one step earlier. The operating point of every frame of that sample failed plain Newton, gmin stepping and source stepping, and was reached only by the transient operating point, which failed for code 3. The other samples converged at gmin stepping in every frame.

An operating point of that sample's code-3 frame alone reproduced it, with NaN at every node in the last iteration. With the StrongARM precharged, both inputs of the comparator's SR latch are low, so the latch holds either state and the operating point has three solutions. The nominal run settles with `hold` high, and code 4 of sample 5 with `hold` low. A `.nodeset` of `hold` and `hold_b` (either way round) made the same operating point converge at gmin stepping. The whole-channel decks (benches/channel_core.inc) now start the latch in the nominal state, `hold` high. The full sample-5 deck then ran all 14 frames with no failed stepping and read -0.38% to +2.78% over codes 3 to 15 (scratch copy of the CI deck with the nodeset added, 1,390 s of CPU).

## Damping fault refused by the layout script
The CI run after 9d8492d could not build the planted damping fault (2 pF in place of 20 pF). The preamplifier's tail capacitor was placed from the damping capacitors' size, so with the fault's smaller squares it moved left under the OTA, and its riser came too close to the OTA's cascode node on Metal3; the layout script refused it. The capacitor is now placed from the comparator's own position, at the same place as before in the product (the GDS is unchanged, compared with strmcmp), and the fault draws.

## Where a CI run spends its time
The CI run after 9d8492d took 114 minutes on 8 cores against CI's limit of 120: 79 minutes of specification rows and 34 of planted faults. The table lists every job of the specification rows of the in-session clean-clone run of 9d8492d, read from its run folders by tools/cost_table.py (wall time from the files' times, and ngspice's printed analysis time, which this build of ngspice measures as wall time and the lag deck prints for only part of its runs; jobs under 200 s are summed in one row). The jobs add up to 9.8 hours with one job on each core, so 8 cores need at least 74 minutes. The test-mode deck alone, at the corners and in its five mismatch samples, is a third of it.

| Bench | Corner | Jobs | Wall (s) | ngspice analysis (s) | Simulated (us) |
|---|---|---|---|---|---|
| testmode | tt_vset_0.4_samples | 5 | 6993 | 6929 | 60.5 |
| comparator_offset | tt_samples | 30 | 2847 | 2744 |  |
| testmode | slow_vset_0.4 | 1 | 2189 | 2176 | 14.8 |
| convert | slow_vset_0.7 | 1 | 1842 | 1837 | 12.8 |
| testmode | tt_vset_0.4 | 1 | 1515 | 1502 | 12.9 |
| testmode | fast_vset_0.4 | 1 | 1313 | 1301 | 11.3 |
| convert | tt_vset_0.7 | 1 | 1269 | 1264 | 11.0 |
| convert | fast_vset_0.7 | 1 | 1114 | 1108 | 9.4 |
| ramp | slow_vset_0.4 | 1 | 964 | 956 |  |
| model | slow | 1 | 918 | 526 | 3.7 |
| late_frame | slow | 1 | 822 | 819 |  |
| ramp | tt_vset_0.4 | 1 | 810 | 802 |  |
| ripple | slow_vset_0.7 | 1 | 803 | 800 | 5.3 |
| model | tt_temp_70 | 1 | 720 | 363 | 3.2 |
| model | tt | 1 | 681 | 337 | 3.1 |
| late_frame | fast | 1 | 675 | 673 |  |
| late_frame | tt | 1 | 673 | 671 |  |
| ramp | fast_vset_0.4 | 1 | 672 | 665 |  |
| ramp | slow_vset_0.7 | 1 | 645 | 641 |  |
| model | fast | 1 | 619 | 318 | 2.7 |
| lag | slow | 1 | 586 | 73 |  |
| ripple | tt_vset_0.7 | 1 | 576 | 573 | 4.5 |
| lag | tt | 1 | 557 | 68 |  |
| lag | fast | 1 | 537 | 67 |  |
| ramp | tt_vset_0.7 | 1 | 537 | 532 |  |
| flow | tt | 1 | 530 | 0 |  |
| ramp | fast_vset_0.7 | 1 | 507 | 502 |  |
| ripple | fast_vset_0.7 | 1 | 489 | 487 | 3.8 |
| comparator | fast | 1 | 266 | 262 |  |
| comparator | tt | 1 | 259 | 255 |  |
| reference | fast | 1 | 257 | 255 |  |
| comparator | slow | 1 | 248 | 244 |  |
| power | tt | 1 | 229 | 228 |  |
| reference | slow | 1 | 224 | 222 |  |
| other benches (11) | | 78 | 1483 | 348 | |
| all | | 145 | 35367 | 30543 | |

The planted faults run in parallel, each with two jobs. The integrator fault runs the model bench at three corners, and the model bench ran its whole-channel frames (about 330 s of CPU) after its block runs (about 350 s), so two model runs followed each other on one job and the faults took 34 minutes.

## Profile of one whole-channel frame
We profiled the 300 nA calibration frame of the convert bench at tt (0.903 us, count 72, commit cc0254b, extracted front end) by replacing one group of devices at a time in a scratch copy of the deck (a measurement only). Time points and Newton iterations repeat exactly from run to run, CPU time does not (the same deck took 101 s and 91 s on the shared machine), so the groups are ranked by device evaluations, iterations times devices.

| change to the frame | devices | accepted points a clock | iterations a point | share of device evaluations |
|---|---|---|---|---|
| none | 420 | 81.5 | 4.78 | |
| comparator as a behavioural model | 338 | 66.2 | 3.18 | 56% |
| level shifters and standard cells as bridges | 286 | 83.3 | 4.36 | 36% |
| DAC as a behavioural source | 302 | 81.5 | 4.78 | 28% |
| schematic front end in place of the extracted one | 369 | 83.4 | 4.82 | 9% |
| no step-ending probes on the controller inputs | 420 | 69.5 | 5.30 | 5% |
| RST_N at 10 ns in place of 50 ns | 420 | 82.6 | 4.81 | 2.5% of the frame |

Loading the matrix, which is evaluating the 420 compiled devices, takes 84% of the CPU; factoring takes 10%. The drawn comparator is the largest single part. Its regeneration and precharge add about 15 time points a clock, most of the 1,526 rejected points, and an iteration and a half to each point. The DAC never limits the time step, so it costs only its 118 devices. More than half of the points lie within 0.5 ns after a clock edge, and 42 a clock remain there with every group above replaced. Each frame spends 15.25 clocks before the release and 3 after the crossing, 20% of a 300 nA frame.

## Levers tried on the cost
Each lever was run alone and kept only where the counts at tt stayed those of the last landing (72, 206 and 38 at 300, 100 and 600 nA).
- Extracted couplings under 0.1, 0.3 and 1 fF, and then all 114 that avoid VINT, VREF, the comparator's matched nodes and the clock nets, lumped to ground (300 nA frame, cc0254b). Count 72 in every case, 81.5 to 82.3 points a clock and 35,152 to 35,470 iterations against 35,152. Capacitors cost almost nothing next to the compiled devices, so this saved nothing and was not kept.
- Gate fingers merged. Magic writes each finger as its own transistor, 121 in the front end against 70 instances in the schematic. tools/merge_fingers.py folds fingers that share every net, length and width into one instance with ng fingers and their junctions summed on the nets they sit on, 74 transistors, and the models configuration takes that netlist (`extracted`). On the 300 nA frame it kept count 72 with 82.4 points a clock and 35,249 iterations, and took 10 to 12% less CPU in two paired runs (ngspice's analysis time, each pair run side by side). A third pair on the 300 nA frame of this change's convert deck gave the same count with 35,249 iterations against 35,152 and 101.0 s against 112.0 s of analysis time. The whole convert deck at tt on the merged netlist alone (RST_N still at 50 ns) gave 72, 206, 38, 671 and 20, the counts of the last landing. The kit's mismatch model draws a threshold and mobility shift for each instance with a sigma over the root of its whole area, so one draw for a merged device has the spread of its fingers' mean, but the samples are different draws from before. The width and length draws are absolute, so a merged device's relative width spread is that of one finger rather than of the sum. Kept.
- The lag deck's time step. It ran at a 20 ps maximum step; at 1 ns its sixteen edges moved by at most 0.0001 clock and its residuals by 0.00005 clock (0.200779 and -0.108259 against 0.200731 and -0.108251 at tt), and the bench took 262 s of CPU at tt, where the CI run's job had taken 557 s. Kept.
- The comparator offset run's time step, 1 ns in place of 0.2 ns. The offsets of three samples stayed within 0.0001 mV, but the run cost the same, so it was not kept.
- The model bench runs its whole-channel frames beside its block runs. This saves no CPU, but a model run at tt took 7 minutes in place of 11, and the integrator fault's three model runs take about half as long.
- RST_N at 10 ns in place of 50 ns in the whole-channel decks, which moves every frame's release 4 clocks earlier. The frames start from their operating points, so the extra 40 ns of reset held nothing. A scratch copy of the CI run's convert deck at tt (9d8492d) gave the same five counts, 72, 206, 38, 671 and 20, and each frame ended 40 ns sooner, 0.2 us of 11.0 in the deck and 0.56 us of 12.9 in the test-mode deck. Kept.
- The pin buffers of RST_N, TEST and TCODE taken out (24 devices that never switch in a frame). A scratch copy of the same deck gave 72, 206 and 38 at 300, 100 and 600 nA, and the CPU fell by about a tenth, within the machine's noise. It changes the channel's top level, so it was not taken in this change.

With these levers the in-session clean-clone CI run of caf3477 took 95 minutes, its test step 94 minutes of wall time and 8 h 55 min of CPU, against 114 minutes for the CI run before them, while two other simulations shared the 8 cores for most of it. The specification rows took 80 minutes and the planted faults 880 s against 2,032 s. The counts at tt stayed 72, 206, 38, 671 and 20. The targets of 30 minutes and 4 CPU hours are far off: the profile puts the next savings in the drawn comparator's regeneration and in the DAC's 118 devices, which are design changes.

The in-session clean-clone CI run of 07a15e2, which differs from caf3477 only in the readout's figure names and the open items, had the machine to itself. It took 83 minutes, its test step 82 minutes of wall time and 8 h 53 min of CPU; the specification rows took 68 minutes and the planted faults 870 s. Its jobs add up to 8.4 hours against 9.8 before the levers:

| Bench | Corner | Jobs | Wall (s) | ngspice analysis (s) | Simulated (us) |
|---|---|---|---|---|---|
| testmode | tt_vset_0.4_samples | 5 | 6690 | 6625 | 61.8 |
| comparator_offset | tt_samples | 30 | 2317 | 2211 |  |
| testmode | slow_vset_0.4 | 1 | 2060 | 2047 | 14.2 |
| convert | slow_vset_0.7 | 1 | 1842 | 1836 | 12.6 |
| testmode | tt_vset_0.4 | 1 | 1406 | 1394 | 12.3 |
| convert | tt_vset_0.7 | 1 | 1235 | 1229 | 10.8 |
| testmode | fast_vset_0.4 | 1 | 1214 | 1203 | 10.8 |
| convert | fast_vset_0.7 | 1 | 1094 | 1089 | 9.2 |
| ripple | slow_vset_0.7 | 1 | 783 | 780 | 5.2 |
| ramp | slow_vset_0.4 | 1 | 766 | 759 |  |
| late_frame | slow | 1 | 754 | 750 | 6.0 |
| late_frame | tt | 1 | 625 | 622 | 6.0 |
| ramp | tt_vset_0.4 | 1 | 591 | 584 |  |
| late_frame | fast | 1 | 581 | 579 | 6.1 |
| flow | tt | 1 | 574 | 0 |  |
| model | slow | 1 | 568 | 576 | 3.6 |
| ramp | fast_vset_0.4 | 1 | 521 | 515 |  |
| ramp | slow_vset_0.7 | 1 | 520 | 517 |  |
| ripple | tt_vset_0.7 | 1 | 484 | 481 | 4.4 |
| ripple | fast_vset_0.7 | 1 | 443 | 439 | 3.8 |
| ramp | tt_vset_0.7 | 1 | 398 | 394 |  |
| model | tt_temp_70 | 1 | 360 | 367 | 3.1 |
| model | tt | 1 | 357 | 363 | 3.1 |
| ramp | fast_vset_0.7 | 1 | 356 | 353 |  |
| model | fast | 1 | 334 | 338 | 2.6 |
| reference | fast | 1 | 251 | 248 |  |
| power | tt | 1 | 222 | 221 | 1.9 |
| reference | slow | 1 | 220 | 216 |  |
| reference | tt | 1 | 213 | 211 |  |
| lag | tt | 1 | 201 | 20 |  |
| other benches (12) | | 82 | 2124 | 711 | |
| all | | 145 | 30105 | 27678 | |

## Extraction inside the layout target
The first cut of the merged netlist ran `signoff extract` inside `make layout`. The front end's planted layout fault (an open strap to the third damping capacitor) then failed that extraction's match, so the fault's build would have failed, which signoff counts as no catch. The extraction and merge now sit in their own target, `make netlist`, which `make build` and the models configuration's circuit faults use, and the front end's configuration keeps `make layout` for its layout fault.

## Power-up overcharged the electrode
With the supplies, the bias and the faradaic current ramped from zero in 1 us, the conveyor drove WE to 1.83 V and left it 420 mV above VSET when RST_N rose 40 us later, and the first frame had not decided 3 us after the release, where a frame from the operating point decides at COUNT 72 (startup bench, tt, extracted front end, on the design before this change). Every other bench starts from an operating point, so none had seen it. Runs of the analog blocks alone (scratch decks, integrator held in reset, no controller) showed the chain. The OTA's output rose with VDDA while its bias was still building, and M1 passed VRST's overshoot onto WE. The DAC's IB node, coupled up to the supply by the sources' gate area, took about 20 us to come down on the 1 uA from elb_bias, and VCAS, on its 4 pF to VDDA, cut off every cascode meanwhile, so VRREF and VRST sat near 0 V. M1 then had no drain voltage, the OTA's output went to the rail, and when VRST came back M1 dumped charge that the conveyor, which only sources, cannot take back.

Three changes mend it:
- The DAC's VCAS capacitor goes to VSS, and a PMOS with its gate on VCAS pulls IB off the supply while VCAS is still low. VRREF then rises without overshoot and is within 1% of 2 V about 20 us after a 1 us ramp at tt (block run).
- The OTA holds its output at VSS and its first stage's output at VDDA until its bias is half up and VREF, which rises with VRREF, has passed about 0.6 V. This takes seven devices and 0.9 uA, 3 uW at tt.
- While it holds, a switch ties WE to VSET, so that the double layer charges from VSET's source towards VSET and never past it. VSET's source therefore carries the electrode's charging current during power-up, up to VSET over its own resistance and the cell's.

The attempts on the way, each on block runs at tt, slow and fast with 1 and 10 us ramps (scratch decks, schematic front end):
- The hold sensed VRST instead of VREF. VRST overshoots while the reset buffer is unbiased, so the hold let go early. VRST then followed the slow VRREF down to 1.2 to 1.5 V, the reset switch could no longer carry the electrode's charging current, VINT collapsed and the OTA's output went to the rail again (WE up to 1.25 V at slow with a 1 us ramp and 0.80 V at tt with 10 us). VREF has no such overshoot.
- Without the switch to VSET, the double layer began to charge only when the hold let go, 6 to 10 us after the ramp, and its 5 us time constant left it 0.35 mV short at the release (tt), about 2% of 300 nA.
- The switch opened a few microseconds after the hold let go, so that the conveyor would take over first. With its inputs joined through the switch the OTA saw only the switch's few millivolts and did not take over, and the double layer ended further from its steady level (0.33 mV short at tt against 0.18 mV). Not taken.
- A load of 0.15/50 um (0.36 uA) on HOLD against one bias unit read within 0.01 mV of the 0.15/20 um load (0.9 uA) against two units. The shorter one was taken, because the longer would have widened the front end by 50 um.

The startup bench (whole channel, extracted front end, VSET 0.4 V, 300 nA, RST_N 40 us after the ramp) now reads the first frame within one clock of a frame from the operating point at tt, slow and fast, for both ramps, and WE at the release is at most 0.017 mV above VSET (in-session CI run of 76f1f77). On the design before the change the same bench at tt read WE 1427 mV above VSET at its peak and 420 mV at the release, and no decision 3 us after the release, a first frame at least 227 clocks late, so the count rows fail there. On a scratch copy of this design with HOLD stuck at VSS by a patch (a deliberate test bug, schematic front end, `signoff sim` at tt), the 1 us ramp read WE 1534 mV above VSET at its peak and 475 mV at the release and a first frame at least 237 clocks late, and the 10 us ramp stopped at 8.3 us with a time step too small on IBIAS, so signoff reported every row of the bench as not measured, which fails.

Two effects remain. When the switch opens, WE drops to the double layer's level and the OTA needs about 2 us to bring M1 up. It then overshoots, and VINT briefly falls below what the reset switch can hold, so WE, on its 1 pF of pad, peaks 103 to 109 mV above VSET with a 1 us ramp at tt and a 10 us ramp at fast (same run). In block runs of those two cases (scratch decks, schematic front end) WE stays more than 10 mV above VSET for 0.6 and 0.8 us, while the double layer behind the 50 kOhm is still 75 to 125 mV below VSET. At 20 pA the conveyor's loop follows the charging current down over five decades, and its tracking error, the OTA's output slope over its gain-bandwidth, leaves the double layer 0.54 to 0.81 mV above VSET at the release (startup bench, tt, slow and fast). Only the faradaic current removes that charge, 2.7 to 4.1 ms at 20 pA, so the first four or five frames after power-up read nothing there.

## Test-mode mismatch sample stopped at a decision edge
The new start-up devices redrew the mismatch samples, and in a signoff run of the change before its commit, sample 1 of the test-mode deck at tt stopped in its code-6 frame at 964.9 ns with "Timestep too small" and a step of 1.25e-21 s, "cause unrecorded", 2.4 ns after the deciding clock edge. A copy of that frame alone (scratch deck, 83 s of CPU) stopped at the same instant. With every node saved, the last accepted steps were 0.2 ns long, and both latch nodes of the StrongARM were falling together through 1.9 and 1.6 V, the same signature as the ramp bench's stop at fast above. A larger iteration limit and a lower maximum order did not help. The KLU solver stopped at the same instant and named VDDD as the node in trouble. The 1 nF decoupling on VDDD had no series resistance. With 0.1 Ohm of ESR, as a ceramic capacitor has, the frame ran through (count 85), and so did the whole deck with all five samples (-0.48% to +4.33%, `signoff sim` of the test-mode bench at tt, and the same in the in-session CI run of 76f1f77). A shunt of 1 TOhm on every node, the trapezoidal rule, a default abstol and no loosened trtol also let that frame through, but the shunt stopped the same sample's code-3 frame instead, and the others change the whole channel's step control, so only the ESR was taken, in the whole-channel decks and the startup bench. As with the ramp bench, what it changes may be only the round-off of that step, and another deck can meet such a point again.

## Start-up switch against the input pair's well
The first layout of the start-up devices placed the WE-to-VSET switch 0.6 um right of the OTA input pair's n-well, and DRC reported its substrate tap 0.62 um too close to that well (NW.f1). The switch now stands 2.5 um from the well, as the other groups do; DRC and LVS are clean.

## Planted fault's layout build raced another
In the clean-clone CI run of d86a947 the integrator fault's build failed in 32 s: KLayout stopped with no file `/tmp/via_stack_code_pre.py`. The kit's PCell library writes each preprocessed module under one fixed name in the temporary folder and removes it after loading, and signoff builds the planted faults' layouts at once, so one build read a module that another had just removed. signoff counts a failed build as no catch, and the run ended SIGNOFF FAIL on the faults check; the specification rows were as in the run of 76f1f77. `make layout` now gives each KLayout run its own temporary folder. It draws the same GDS (strmcmp), and no CI run has been made with it.
