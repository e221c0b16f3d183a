# Design failures

Each entry is a failure met while designing, with its cause and the fix. Open ones say so.

## Comparator decided a 1 mV input wrongly at tt without mismatch

Cause: a NAND input's capacitance depends on the latch state, so the SR latch loaded the two comparator outputs unequally. That is an offset of more than 1 mV that flips with the last decision.
Fix: each latch input is buffered by two inverters before the NAND pair (`design/sr_latch.spice`).

## First comparator noise estimate was about 15 times too high

Cause: with CLK low, the DC operating point is the latch's metastable point, where the integration nodes sit at 34 mV and the input pair is in triode.
Fix: the noise copy in `benches/comparator_noise.sp` holds both outputs at VDD through large inductors, which act at DC only, so .noise sees the start of evaluation.

## Input pair starved at 0.5 V common mode at ss_cold

Cause: the kit's reverse short-channel effect. At 0.5 V gate voltage and ss_cold a 0.13 um device carries 0.55 uA/um against 6.7 uA/um at 0.5 um.
Fix: the input pair uses L = 0.5 um. A 1 mV input now decides in 3.9 ns at ss_cold, so the common-mode lift of the plan is not needed.

## Sampled pedestal grew with the input level

Cause: the boost capacitor's bottom plate was discharged at the same moment as the switch gate, so the input device shorted IN to VSS for a moment and the dip on IN was sampled.
Fix: the bottom-plate discharge is two gate delays later. The spread between 0.05 and 0.95 V fell from 2.26 to 1.64 mV at ss_cold.

## Hold leakage of a single sampling device

Cause: one NMOS at Vgs = 0 leaks about 2 nA/um at ff_hot, which moves the top plate by more than 10 mV over a hold.
Fix: two devices in series with the middle node pulled to VDD in hold, so the output device sits at Vgs = -V(OUT). At mid-scale the hold error is 3 uV at ff_hot.

## Hold leakage with the top plate near VSS

Cause: with the top plate below about 0.2 V the output device of the switch is at Vgs near 0 with its drain at VDD. At ff_hot it leaked 82.6 nA at 0 V, 38.0 nA at 0.03 V and 1.70 nA at 0.15 V, against a budget of about 1.2 nA. The `hold_droop` row, a plate sampled at 0.03 V and held for 9.5 periods, gave 7.66 LSB at ff_hot (`signoff sim signoff/hagstone_sar.toml hold_droop --corner ff_hot`).
Fix: the fourth recorded attempt below. The first three took only the output device's gate below VSS and each made the 490 kHz tone error at ss_cold worse.

## Attempt 1 at the hold leakage: output gate kicked, middle node lifted

Change: a 2u/0.13u PMOS between the gate and a separate output gate, a 55 fF kick capacitor, and the middle node lifted to VDD less a threshold.
Result: hold_droop 0.078 LSB at ff_hot, leakage 0.70 to 1.11 nA, but Ron rose to 235 ohm at ss_cold because the kick capacitor loaded the boosted gate, and the pedestal spread became +1.12 mV.

## Attempt 2 at the hold leakage: longer isolating PMOS, larger boost

Change: a 2u/0.5u PMOS, a 25 fF kick capacitor, the boost capacitor at 24u (870 fF), the middle node grounded after the kick, and a top cascode on the gate discharge.
Result: hold_droop 0.035, 0.0099 and 0.0070 LSB at ff_hot, tt and ss_cold, Ron 106 to 175 ohm, worst terminal voltage 1.47 V, but the 490 kHz tone error at ss_cold rose from 0.033 mV to 0.90 mV.

## Attempt 3 at the hold leakage: wider isolating PMOS

Change: attempt 2 with a 4u/0.13u PMOS.
Result: hold_droop 0.062 LSB at ff_hot and 0.071 LSB at its worst crossing, Ron 105 to 174 ohm, but the tone error was 0.77 mV at ss_cold and 2.89 mV at ff_hot, and the kick inverter overshot to 1.585 V at track start.
Cause of the tone error: through the PMOS the output gate lags the switch gate and falls only to about |Vtp|. The input device turns off first, the floating middle node dips, and the half-on output device shares that dip with the plate, unevenly across levels.

## Attempt 4 at the hold leakage: whole gate kicked through the discharge stack

Change: the gate discharge stack ends on a local node NEG. A holder keeps NEG at VSS through track and the discharge, and a 110 fF kick takes NEG, and the gate with it, to about -0.23 V at ss_cold and -0.27 V at ff_hot once the gate is down. Both sampling devices keep one gate, so they turn off together as before.
Result: hold_droop 0.137, 0.042 and 0.036 LSB at ff_hot, tt and ss_cold. Leakage into the plate at ff_hot is 0.84 nA at 0 V and 0.61 nA at 0.03 V. Ron is 112 to 182 ohm at ss_cold, the pedestal spread -1.36 mV, and the 490 kHz tone error 0.040 mV at ss_cold (0.033 mV before) and 0.34 mV at ff_hot (18.45 mV before). This switch is the one in the design.

## Kick landed while the gate was still falling

Cause: the holder was released one gate after CKD and the kick came two gates later, which at ff_hot was before the gate had discharged. NEG reached only -0.06 V and rose to +0.12 V by the end of the hold.
Fix: a slow rise on CKDB and a second delay stage before KICK.

## Off current of XMPTOP flooded the floating gate

Cause: at 4u/0.13u with about 1.5 V across it, XMPTOP put 31.6 nA onto the gate and NEG at ff_hot.
Fix: length 0.4 um, and the boost capacitor raised to 22u to win back the Ron that the longer device cost.

## Longer holder leaked more

Cause: the kit's reverse short-channel effect. A 1u/0.25u holder leaked 15 nA against 7 nA for 2u/0.13u at Vgs = 0 and ff_hot.
Fix: a minimum-length holder.

## Gate current of the discharge stack drained NEG

Cause: with VDD on their gates over a channel near -0.2 V, each 2u device of the stack draws about 0.93 nA of gate current at ff_hot, 13 to 20 nA onto NEG with the junctions and the holder.
Fix: a 340 fF reservoir on NEG. NEG rises about 35 mV over the hold at ff_hot.

## Slower gate fall bent the pedestal

Cause: a 0.5u holder, or a top cascode on the stack, slowed the gate's fall. The pedestal spread became -2.39 mV and the ss_cold tone error 0.112 mV.
Fix: three 3u devices in the stack and no top cascode, giving -1.36 mV and 0.040 mV.

## Comparator offset of the first generated pair

Cause: the first cut of `make sizing` gave the whole 4 mV offset target to the input pair and drew it with one finger. The pair came out at 3.7u and the offset at 5.11 mV at tt, with only 0.9 mV of margin.
Fix: the target is now 3 mV with 1 mV left to the latch, and the pair has an even finger count. The generated pair is 7.3u with ng=2, and the offset sigma is 2.99 mV at tt.

## Noise bench stalled with a 3.9u pair

Cause: with a 3.9u, ng=2 pair from the first sizing targets, ngspice stopped with 'timestep too small' at the clock's rising edge at 62.5 ns in `benches/comparator_noise.sp`, after the figure was measured. Other pair sizes ran.
Fix: the bench's timing transient now stops at 60 ns, before that edge, since its measures end by about 37 ns. The sizing targets changed too, and the generated 7.3u pair runs at every corner.

## Boost capacitor bottom plate undershot at track start

Cause: the bottom-plate discharge device released before the switch gate had charged, which took the bottom plate to -0.28 V.
Fix: a slower release (`XMN3` at 0.15/0.5 um) limits it to -0.17 V.

## Settle bench had no operating point

Cause: with the supplies up at t = 0, gmin and source stepping failed because the top plates float behind switches that are off.
Fix: every supply and source in `benches/dac_settle.sp` ramps from 0 V.

## Convert bench took 20 minutes a corner

Cause: any XSPICE device makes ngspice reduce trtol to 1 for the whole transient, and reltol was 1e-4. The tt run took 1185 s of CPU against the 5-minute budget.
Fix: `set xtrtol=7` restores the usual truncation tolerance and reltol is 1e-3. The codes at tt are the same as with the tight settings.

## Convert bench stalled under one mismatch seed

Cause: with a 4 ns maximum step, `make mc` stopped with 'timestep too small' at 9.157 us under seed 4 at both ss_cold and ff_hot, at a falling clock edge of the comparator during the track phase of the +1.0 V conversion. The other 18 seeds ran.
Fix: the maximum step is 2 ns. The failed ss_cold run then finished in 266 s of CPU. A run with xtrtol 5 in place of 7 also finished, in 307 s.

## Verilator read a comment as a pragma

Cause: a `//` comment in the wrapper began with the word Verilator, which Verilator reads as a pragma (BADVLTPRAGMA).
Fix: the comment was reworded.

## Icarus refused constant selects inside always_comb

Cause: Icarus does not fully support constant bit selects in always_* processes.
Fix: `decision[9]` and `decision[1]` are taken out in continuous assignments.

## Unit top plate failed the TopMetal1 width rule

Cause: the kit's cmim PCell draws a 1.26 um TopMetal1 plate on a 1.5 um unit, under the 1.64 um width of TM1.a.
Fix: `scripts/draw_array.py` runs a 1.64 um TopMetal1 stripe down each column at a 3.28 um pitch, which also clears TM1.b.

## Extracted top plate coupled to a floating substrate

Cause: the first drawn array had no substrate tie, so extraction put 13.7 fF of the top plate's capacitance on an unconnected substrate node.
Fix: one `ptap1` under the corner dummy, stacked up to the Metal5 VSS ring.

## Edge columns unbalanced the two 64-unit halves

Cause: with whole columns a piece, the edge columns lack a neighbouring stripe, so S0A64 had about 0.03 fF less top-plate coupling a unit than S1A64, and the halves differed by 0.28 LSB.
Fix: the outer columns are shared out by quarters, so every 64 and 32-unit half gets equal shares of the edge, the stripe ends and the cross stripes. The spread fell to about 0.05 LSB.

## Middle bar loaded the weight-8 units

Cause: a TopMetal1 bar in a widened gap between rows 7 and 8 added 0.13 fF to each unit beside it, an error of +0.14 LSB on weight 8.
Fix: cross stripes over rows 7 and 8, shared in proportion between the pieces. The error fell to 0.05 LSB.

## Top-plate parasitic of the first drawn array

Cause: the first cut had 29.3 fF from the top plate to VSS, mostly sidewall coupling from the stripes to the grounded dummy plates. Ring gaps of 1 and 2 um gave 24.0 and 21.7 fF, stripe ends and dummy plate edges moved 0.12 um inside the MIM gave 26.9 fF, and stripes across every row gave 28.3 fF.
Fix: a 1 um ring gap, inset plate edges and Metal5 plates grown to 0.24 um from their neighbours, so the stripes' fringe lands on the units' own bottom plates. The drawn array has 17.1 fF to VSS, 0.93% of the array.

## Unit mismatch deck saw no spread

Cause: the model's first unit deck loaded the kit's cap mismatch section after signoff's header, whose own cap section had already defined cap_cmim. ngspice keeps the first definition, so all 500 units came out equal and the sigma was exactly zero, the case of review finding R4.
Fix: the deck replaces the header's cap line with its mismatch twin. It gives 0.68% at every corner, and the model refuses a zero, missing or implausible sigma.

## Transfer run's pedestal followed the tolerance

Cause: at reltol 1e-3 each plate's pedestal came out 0.1 to 0.34 mV off a run at reltol 1e-4, and the held differential up to 0.25 mV off.
Fix: the transfer run uses reltol 1e-4, which takes 143 s of CPU at tt instead of 62 s. trtol=1 at reltol 1e-3 came within 20 uV but took as long.

## Transfer run's first point followed the start-up

Cause: after the supply ramp the top plates float below VSS, and the boost charge at the start of a track depends on the plates' level before it, so the first point's held value moved by 60 to 90 uV with the length of the start-up.
Fix: the deck tracks the first level for two periods after the ramp and holds for two before the first point.

## Stock flow dropped the derate (wrong diagnosis)

Cause as first recorded: the stock flow rewrites the SDC with write_sdc between stages and drops set_timing_derate. A later reading of every stage's SDC, from 1_synth.sdc to 6_final.sdc, found the derate in each, so that cause was wrong. The real one is that the stock clock tree stage loads the SDC with an ideal clock, since the SDC propagates the clock only once the tree is built, and so repairs after the tree without its latency and skew.
Fix: one hook reads the project's SDC again after clock tree synthesis with the clock propagated, before the repair. The second hook, before global routing, did nothing and is gone, because global routing loads 4_cts.sdc, which already has the derate and the propagated clock.

## Sampled-error run scattered with the charge tolerance

Cause: with gear and the default chgtol of 10 fC, about 5 uV on 1.9 pF, the held plate scattered by about 10 uV from sample to sample and sat 36 uV off a tight run.
Fix: the sampled-error run uses the trapezoidal method at reltol 3e-4 with chgtol 1e-16, within 4.8 uV of gear at reltol 1e-6 in a tenth of its CPU. It also repeats no time stamp, since it writes its record with 15 digits.

## Sampled-error run's first sample

Cause: the first conversion after the ramp sampled 0.11 mV off the same phase later, because the switch's internal state is not periodic until one hold has passed.
Fix: one warm-up conversion that is not recorded.

## Model's gain was 0.2% high

Cause: the transfer run opened the switches 1 ns after the clock edge, during the comparator's reset kick, while the controller's bridges open them 2.6 ns after it. The high plate's pedestal came out 2 mV short, and the model's codes at +-0.9 V were one LSB off the transistors'.
Fix: the transfer run starts SAMPLE and the drivers 2.6 ns after each rising edge, the delay measured in the convert bench. Where a code still differs by one, the model's code position now lies within 0.03 LSB of the transistors' code.

## Routed controller hid two faults from the flow bench

Cause: the first routed controller with registered outputs had 14 unannotated drivers, the floating outputs of the clock tree's dummy loads, and its clock root drove 16 buffers against a fanout limit of 8. The flow bench of the time read neither, which is review finding S6.
Fix: the clock tree is built without dummy loads and with 50 um buffer spacing (100 um still failed). The flow bench now fails on unannotated drivers and on any OpenSTA warning, and prints antenna, slew, capacitance and fanout violations.

## Bridged edges in the cosim test came out 0.25 ns late

Cause: an XSPICE adc_bridge sees a crossing only at a time point, and the test deck took 0.5 ns steps across 1 ns clock edges.
Fix: the test deck's clock has 1 ps edges, and the bridged edges now land within 2 ps of the flow's arrivals. In the convert bench the step across a CLK edge bounds the same error.

## Controller bench missed 5310 codes after the lift

Cause: the bench's converter model gave the pieces errors of 3% to 20%, and with them the lift shifts the held differential by -27 mV in state 0 and +37 mV in state 1, which the Python model did not yet have.
Fix: the model took the lift as a move from the track pattern to the start pattern right after sampling, and the bench had no miss since. With the lift backed out the track pattern is the start pattern, and the model's lift term is zero.

## A longer output device leaks more

Cause: the plan's alternative to the lift was a longer output device with its gate at VSS. In this kit's model a longer sg13_lv_nmos leaks more at Vgs near zero, not less: at ff, 105 C, with 1.29 V across it, 16 um at 0.13, 0.2, 0.3 and 0.5 um carry 38, 104, 176 and 216 nA, against 0.13 nA at 0.13 um with Vgs = -0.25 V.
Fix: the held plates were lifted by the MSB set's VREF half once the switch gates were down, which failed at ff_hot in its turn (below).

## Benches broken by the comparator's enable port

Cause: every bench still placed the comparator with its old port list, and ngspice stopped with "Too few parameters for subcircuit type strongarm".
Fix: each bench drives ENABLE, through a resistor, high only where the converter would.

## Comparator kick in the settle bench

Cause: with the comparator clocked as in the converter, cycle 5's evaluation kicks the differential plate by 6.8 mV (3.5 LSB) at ss_cold, and the kick goes back only at reset, so the settled value was read wrong.
Fix: the settle bench takes the final value in the reset half of cycle 6, searches the band crossing only up to the comparator's edge, and fails if the plate is outside the band there.

## Lifted plate in the sampling run

Cause: with the planted driver fault the lifted plate was still rising 8.66 mV in the hold, so the sampling run failed its hold check and the fault was no longer caught through the settling residue.
Fix: the sampling run did not lift, since the lift is a DAC move whose gain the transfer run already holds. The lift is no longer in the converter.

## Lifted plates leaked at ff_hot

Cause: the redesigned switch discharged its gate to VSS through a cascode, and the core lifted the held plates by the MSB set's VREF half once the gates were down, about 246 mV. The highest plate then sat near 1.2 V, and at ff_hot it fell by about 1.5 mV between decision 1 and the last decision, with the redesigned switch and with the landed one alike, while a plate at 0.96 V without the lift had moved 0.02 mV. The model's DNL at ff_hot reached 0.883 LSB against the limit of 0.5 (signoff sim model of 2026-12-24), and 0.459 LSB at tt. The leak path at 1.2 V was not found in the time of this round.
Fix: none yet. The redesign and the lift are not in the converter, which keeps the landed switch, and `device_stress` stays listed.

## Hold window from the gates' turn-off took in the turn-off tail

Cause: a hold bench that measured from the moment both gates reached VSS saw the plates move 1.2 to 1.6 mV in the 3 ns before the lift at ss_cold, the tail of the switch's turn-off, and carried that rate across the lift by estimate. It gave 0.308 LSB at ss_cold and 0.775 LSB at ff_hot against 0.25, although the plates moved less than 0.03 mV from decision 1 to the last decision at ss_cold. The model had also taken that whole movement as drift, on top of the transfer run's held level, which already holds it.
Fix: none yet. The bench went with the redesign, and `hold_droop_window` is listed.

## Bottom plates kicked beyond the rails at the start of track

Cause: with the pins stepping from 1.0 V to VSS between two conversions, the P top plate fell from 1.11 V to 0.43 V in 0.45 ns as the switch closed, and the 64-unit b half's bottom plate followed it to -0.376 V before its driver pulled it back, below -0.2 V for 0.75 ns. The driver's output gates swung to VDD, so at ff_hot the output NMOS and PMOS held 1.70 V between gate and drain (`signoff sim` of switch_stress at ff_hot, the VSS case). The earlier stress runs judged only the switch, so nothing saw it.
Fix: the driver's pre-inverter runs from VREF, so the output gates swing to 1.0 V at every corner, and the stress bench judges every MOS device of the core. The weight-256 move at ss_cold then settles in 6.1 ns instead of 4.1 ns, against 35 ns.

## Hold bench over its CPU target at gear and reltol 1e-4

Cause: the whole core with 0.15 ns control edges took 112 s of CPU at tt and 161 s at ff_hot.
Fix: the trapezoidal method at reltol 3e-4 with chgtol 1e-16, 61 to 70 s a corner. Each plate's loss stays within 3 uV at tt and 10 uV at ff_hot of a gear run at reltol 1e-5, chgtol 1e-18 and a 0.5 ns step.

## Default chgtol moved both reads of the held plates

Cause: with chgtol at its default of 1e-14, both reads moved by up to 90 uV against a tight run at tt, though the loss between them held within 2 uV.
Fix: chgtol 1e-16, as in the sampling run.

## Held plates creep at a rate that is not off current

Cause: between 18 and 28 ns after the sampling edge both plates rise 0.43 to 0.57 mV/us at every corner, ss_cold included, with either switch. At -40 C that is not off current. Reading at 25 ns in place of 28 ns moved each plate's loss by 9 to 10 uV at ff_hot.
Fix: none yet. The hold bench adds the loss from the lift instant to its first read at that rate, 11 to 28 uV, and the source of the creep is not found.

## Discharge cascode held 1.9 V at the sampling edge

Cause: the source of the gate-discharge cascode fell to VSS faster than the gate did, which put 1.67 to 1.92 V across the cascode for a moment at ff_hot and ss_cold with +1.0 V in or a pin at VDD.
Fix: the gate discharges in two steps, a weak 0.6u device and then a strong 3u device two gates later, through a 16u cascode, and the boost capacitor is 390 fF instead of 730 fF. The cascode reaches 1.46 V at most, at ss_cold with a pin at VDD.

## Stack node of the boost gate fell below VSS

Cause: CK's device sat at the top of the NAND stack that makes BOOST, so the stack node floated and followed CK's fall to -0.18 V, and its device held 1.38 V.
Fix: the late input, CKD, is at the top of the stack.

## Lift plate kicked above VREF at the start of track

Cause: the boost raised the top plate while the lift driver still held its plate at VREF, and the driver's output NMOS reached 1.50 V drain to source at ff_hot.
Fix: the boost starts only after CKD, and the lift driver's gating stage is stronger. The lift cells peak at 1.35 V.

## Middle node at VDD overstressed the output device

Cause: with both pins at VSS, decision 1 takes a plate to about -0.14 V, which puts about 1.46 V across the output device with the middle node at VDD (hand calculation). At the start of track the middle node also followed the rising gate to 2.3 V.
Fix: two diodes hold the middle node at about 0.7 V at ff_hot in hold, with 38 fF on it.

## Latch stack node below VSS

Cause: in each NAND of the SR latch, set_n and QB fall together when the latch flips, and the floating node between the two NMOS devices went to -0.21 V and stayed there for the half period. The top device then held 1.41 V drain to source at tt and 1.46 V at ff_hot (switch_stress, which now judges every device of the core).
Fix: a minimum NMOS ties each stack node to VSS while its top device is off, driven from the input inverter one stage earlier. Swapping the two inputs of the stack moves the problem to the repeated decision, so that was not done.

## Comparator clock stack above VDD

Cause: COMPARE falls on a rising edge while CLK is high, so the top PMOS of the gated clock buffer turned off last with the stack node at VDD, and its gate kicked the node 0.16 V above VDD for the half period. XMBP held 1.36 V drain to source at tt. Tying the node to the gated clock left 1.323 V at ff_hot, since the clock node dips 3 mV below VSS as CLK rises.
Fix: a minimum NMOS on the inverted enable ties the stack node to VSS while the comparator is disabled.

## Plate below VSS until the lift

Cause: a plate sampled at a 0 V pin sits about 12 mV below VSS after the switch opens, from its turn-off charge, while the comparator's integration nodes sit at VDD in reset. With the lift 1.75 ns after the edge at ff_hot, the input device held 1.3325 V gate to drain for longer than 1 ns.
Fix: the lift delay's load is 7.6 fF instead of 25 fF, so LIFT crosses mid-supply 0.66 ns after the edge at ff_cold_high and 1.58 ns at ss_cold, still after both gates are below 10 mV (0.28 and 0.61 ns).

## Third harmonic of the sampled error (open)

Cause: at ff_hot the boost is only 1.03 to 1.11 V against a 1.32 V supply, so for inputs below about 0.3 V the boosted gate sits below VDD in track. XMPCHG feeds the boost capacitor's top plate from VDD and the cascode feeds the gate from its source, which the PMOS holds at VDD. The gate's Vgs rises from 1.02 V at 0.5 V in to 1.22 V at 0 V, and the extra channel charge bends the sampled level by about 2 mV at 0 V. The third harmonic of a full-scale tone is -78.7 dBc at tt, -66.4 dBc at ff_hot and -93.5 dBc at ss_cold (switch_tone), against -80 dBc.
Attempts, each backed out: a single-step discharge with the middle node at VDD gave -81.6 dBc at tt but put 1.6 to 1.9 V on the cascode. A clocked PMOS in series with XMPCHG and an NMOS in the cascode's holder put 1.83 V gate to drain on the new PMOS with +1.0 V in, 2.11 V with a pin at VDD, and still gave only -74.7 dBc at ff_hot. A 4u by 0.5u XMPCHG left Vgs at 1.21 V for 0 V in, about -64.6 dBc by estimate. A cascode gate held at VDD in hold and kicked down from CKB in track was coupled up to 1.87 V by the rising gate.
Fix: none yet. The cascode's gate needs a driven level in track between about 0.85 and 1.05 V at ff_hot and 0.6 and 0.85 V at ss_cold, so that it stays off below the gate's lowest level and within 1.32 V of its highest, and the charging path needs blocking as well. The row `switch_third_harmonic` stands in `signoff/pending`.

## Sampled-error fit missed the new switch at ff_hot

Cause: at ff_hot the new switch's sampling delay steps from 0.56 ns above 0.6 V to 1.3 ns near 0 V, where the boosted gate sits below VDD. The fit of 12 terms on 25 samples missed a record by 34.9 uV against its 20 uV limit, so the model bench stopped. Reltol 1e-4 (35.7 uV), a 2 ns maximum step (33.0 uV), a read averaged over 3 ns, and a tone of 24 cycles that puts each sample beside the last in phase (37.1 uV) all left it there, so it is neither solver scatter, ringing on the reference nor sampling memory. No basis of 12 terms or fewer came below 20.0 uV.
Fix: 37 samples of an 18-cycle tone, nine level terms and eight slope terms, with the level taken as the square root of level plus 0.35 V. The records fit to 8.4 uV at ff_hot and 4.6 uV at tt, and a 50 uV slip of any one sample still leaves at least 22.8 uV, which a test case per sample checks. The run takes about 130 s of CPU instead of 95 s.

## Sampled plate read on the switch's turn-off step

Cause: with the lift 0.86 ns after the edge at ff_hot, the plate of the sampled-error run still stepped by about 0.46 mV in the nanosecond after the lift instant, at every level, as the middle node rose, and the run's hold check stopped the model bench.
Fix: the run reads the plate 3 ns after the lift instant. The hold run counts the off current from the lift instant, so about 2 uV is counted twice.

## Comparator and lift nodes past the rails at 1.32 V (open)

Cause: at ff_hot and at the 1.32 V crossings the held limit equals the supply, so a node held at a rail by a finite resistance puts its device past 1.32 V whenever the plates' moves couple it a millivolt beyond that rail for a nanosecond. In the round of 2026-12-24 switch_stress held 1.3225 V at ff_hot on the comparator's integration reset device (the opposite plate rising 1 V at the start of track coupled the integration node 11 mV above VDD through the input pair), 1.3217 V on the enable stack top device (the pin's 1 ns clock edge coupled the gated clock 2.5 mV below VSS while disabled), and 1.328 V at ss_hot_high on the input device, whose plate sat 8 mV below VSS for 1.1 ns until the lift landed.
Attempts: first, a two-inverter clock buffer in the comparator, 2u integration resets and a 5 fF lift delay load. The clock stack and the track kick were mended, but the sharper clock kicked an integration node 30 mV above VDD at the start of evaluation, where a low plate leaves it floating, so ff_cold_high held 1.3217 V and ss_hot_high still 1.3282 V, since the lift driver's three gates add 0.35 ns after LIFT. Second, 1u integration resets, a 2.3 fF lift delay load (LIFT 0.45 ns after the edge at ff_cold_high against gates below 10 mV at 0.28 ns, and 0.83 ns at ss_hot_high against 0.42 ns) and a 0.45u first discharge step. Held came to 1.3211 V at ff_hot, 1.3212 V at ff_hot_passive_wcs, 1.3217 V at ss_hot_high and 1.3215 V at ff_cold_high, every one on the comparator's reset or input devices within 2 mV of the rail. Third, a boost that starts at half the rate, to slow the plate's step at the start of track. It left 1.3211 V at ff_hot and raised the over-range peak at ss_hot_high from 1.573 to 1.590 V, so it was backed out.
Fix: the second attempt stands. A node held by a device of any width still moves past its rail by the coupled current times that device's resistance, so the remaining millivolt is out of reach without a supply below the devices' rating or a held limit with room above the supply. The row `switch_stress_held` stands in `signoff/pending` with its best figure.

## Over-range peak on the discharge cascode at ss_hot_high (open)

Cause: with a pin at VDD the boosted gate sits at 2.4 V, and at the sampling edge the weak first discharge step pulls the cascode's source to 0.75 V within 50 ps while the gate is still at 2.35 V, so the cascode sees 1.59 V at ss_hot_high against 1.5 V.
Attempts: the 0.45u first step (from 0.6u) brought it to 1.573 V at ss_hot_high and 1.545 V at ff_cold_high. A slower boost start raised it to 1.590 V. The earlier attempts on the cascode are in the entry on the discharge cascode above.
Fix: none yet. The cascode's source cannot stay above VDD less a threshold, so with the gate at twice the supply the cascode alone carries more than 1.5 V until the gate has fallen. A second cascode with a boosted gate is the next step. The crossing stands in `signoff/pending` (`crossing_stress`).

## Array spread stalled at the placement rules

Cause: the coupling map showed that rows 6 to 9, beside the TopMetal1 cross stripes, couple 0.375 to 0.420 fF a unit to the top plate against 0.339 fF in the interior. The single units must sit in rows 5 to 10 of the two centre columns, so no placement could reach 0.3%. With the cross stripes moved to rows 3 and 12, two exchange searches still stalled at 0.28% and 0.29%, because the edge columns, 0.034 fF a unit lighter, pulled the 64-unit halves' mean 0.13% low.
Fix: the edge stripes are 0.25 um wider outward over plates grown by the same amount, and a search on the map placed the central rows. The spread is 0.147% on the map and 0.125% on signoff's extraction, against 1.25% before. The top plate's capacitance to VSS rose from 17.1 to 19.8 fF.


## Unknown check on the controller's outputs passed a known SWAP

Cause: the reset test applied `$isunknown` to one concatenation of every output group, and in Icarus 13 it returned 1 for a concatenation that included SWAP although no bit of it was X or Z.
Fix: the test checks each output group with its own `$isunknown`, and counts the unknown bits group by group.

## Calibration bench too slow

Cause: the first calibration bench recomputed all 64 drivers' weights in 64-bit arithmetic at every decision, and took 87 s for its five calibrations of 8423 conversions.
Fix: the bench visits only the drivers that changed and keeps the weights in 32-bit counts of 1/4096 LSB, which holds every sum. It takes about 37 s.

## Trim current pulled by the integration nodes

Cause: the first trim steered its units' drains straight onto the integration nodes. When the nodes fell at the start of evaluation, 128 drain overlaps a side coupled the fall onto the unit gates and pulled them 33 mV down at ss_cold, which halved the trim's reach there.
Fix: a weak cascode on each side holds the units' drains. The gate pull is gone and the range meets 12 mV at every corner.

## First trim step short at the low end

Cause: at word -64 no unit sits on one side, so that side's cascode source floated up, and the first step from -64 came out 0.40 mV at tt against 0.24 mV elsewhere, past the 0.4 mV step limit at the corner of highest gain.
Fix: four standing units on integp and five on integn keep both cascodes conducting at every word.

## Trim sweep scattered at reltol 1e-4

Cause: the sweep deck first found each word's offset by bisection at reltol 1e-4, and the offsets scattered by about 0.1 mV, enough to make steps look reversed.
Fix: the sweep runs at reltol 1e-5 with a 1 ns step cap, where the steps of words 0 to 3 agreed to 0.01 mV with a 0.5 ns cap.

## Trim stronger at later decisions than at the search

Cause: the units' drains fall to VSS in every evaluation, which kicked the shared unit gates 50 mV down and, at reset, back up. Fed by a 0.45 uA diode, the gates recovered with a time constant of about 48 ns, so a decision 62.5 ns after another saw them 12 mV high and about 20% more trim current than the first decision after idle, where the controller's search sets the word. `comparator_trim` read a residue of about 5% of the searched word in mV, 0.546 mV sigma at tt against 0.5 mV. In the converter that difference between decision 1 and the later decisions would have been a DNL error at mid-code.
Fix: the diode runs at 3.6 uA with 136 fingers, and the gates now sit within 0.3 mV of their idle level at every decision. The residue fell to 0.141 mV sigma at tt, for 3.2 uA more from VDD.

## Driver fault not caught, settle deck quit

Cause: under the planted driver fault the plate was still 1.0 mV off its final value when the comparator fired at ss_cold, and the settle deck quit on that. The model then had no settling time and stopped, and a crash is no catch, so the clean-clone CI run of 2026-12-24 ended in SIGNOFF FAIL.
Fix: the deck measures a settling that ends after the decision from the decision on, prints it, and prints the plate's error at the decision as `dac_settle.decide_error_lsb`. The model's DNL at ss_cold then reads 0.97 LSB under the fault.

## CI over its CPU budget

Cause: the offset trim put 55 devices into every comparator and core run, and the trim's own benches came on top. The clean-clone CI run of 2026-12-24 took 129.5 CPU-minutes against 110. The offset bench and its fault rerun, 90 samples each at reltol 1e-5, were the largest share that could be cut without losing a check.
Fix: the offset search runs at reltol 1e-4, which moved 12 of 30 offsets at tt by one 0.1 mV bin and their sigma by 0.002 mV, in 60% of the CPU. The pair fault names the offset row at ff_hot alone, where the fault moves the sigma most (8.0 mV against 6). The convert bench's agreement run leaves out the comparator's noise run, which it never used.
Second fix: the offset search first looks within 12.5 mV on the same bins and widens to 50 mV only at that edge, which gave the same 30 offsets at tt in 203 s against 270 s. pytest no longer runs the Icarus calibration bench that its signoff row runs.
Still open: the clean-clone runs of 2026-12-25 took 134.3, 133.7 and 139.5 CPU-minutes, the last two on the same benches and figures. The offset cut of the second was lost to the convert bench's unchanged ngspice run, which took 452, 375 and 480 s there against 396, 360 and 435 s in the first, with other benches beside it. `signoff/pending` lists the budget as `ci_cpu`.
