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

## Hold leakage with the top plate near VSS (open)

Cause: with the top plate below about 0.2 V the output device of the switch is at Vgs near 0 with its drain at VDD. At ff_hot it leaks 82 nA at 0 V and 1.7 nA at 0.15 V, against a budget of 1.27 nA. A plate sampled at 0.034 V rose 11.5 mV over a full hold.
Status: the plate leaves that level at the first move, so the error in a conversion is estimated at 0.5 LSB at -0.9 V and 1.5 LSB at -1.0 V, at ff_hot only. A longer channel leaks more. Pulling the gate below VSS in hold or lifting the top plates after sampling would cure it, and both change the architecture.

## Boost capacitor bottom plate undershot at track start

Cause: the bottom-plate discharge device released before the switch gate had charged, which took the bottom plate to -0.28 V.
Fix: a slower release (`XMN3` at 0.15/0.5 um) limits it to -0.17 V.

## Settle bench had no operating point

Cause: with the supplies up at t = 0, gmin and source stepping failed because the top plates float behind switches that are off.
Fix: every supply and source in `benches/dac_settle.sp` ramps from 0 V.

## Convert bench took 20 minutes a corner

Cause: any XSPICE device makes ngspice reduce trtol to 1 for the whole transient, and reltol was 1e-4. The tt run took 1185 s of CPU against the 5-minute budget.
Fix: `set xtrtol=7` restores the usual truncation tolerance and reltol is 1e-3. The codes at tt are the same as with the tight settings.

## Verilator read a comment as a pragma

Cause: a `//` comment in the wrapper began with the word Verilator, which Verilator reads as a pragma (BADVLTPRAGMA).
Fix: the comment was reworded.

## Icarus refused constant selects inside always_comb

Cause: Icarus does not fully support constant bit selects in always_* processes.
Fix: `decision[9]` and `decision[1]` are taken out in continuous assignments.
