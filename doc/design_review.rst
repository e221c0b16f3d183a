Design review findings
======================

The plan was reviewed before design work by reading and hand calculation, and a second reading added cases C1 and C2. A reading of the landed converter added D1 to D7, a review of the signed-off converter and of the work beyond the specification added S1 to S7 and B1, a review of the backed-out lift added S13 to S16, and the review of the linearity plan added S8 to S12 and B2 to B4. This table keeps each finding that held, what was changed, and the test or run that covers it. Runs are named by their command. A finding whose cover is not built yet names the open item in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With fixed start levels the two swap states compare disjoint groups (a halves against b halves), so one piece 1% off leaves DNL(511) at -0.32 LSB instead of cancelling.
     - serious
     - The swap state also exchanges the start levels within both sets (a halves and u at VREF in state 0, b halves and d in state 1).
     - ``tests/test_model.py``: one 64-unit half of the copy set 1% off leaves DNL at 511 and 512 below 0.02 LSB with rotation and above 0.5 LSB in one state, and a-against-b mismatch of 0.1% alone cancels the same way. ``tests/test_cosim.py`` checks both exchanges on the controller in ngspice, and the controller bench holds both states' codes to the model's with a different error on each piece. The convert bench runs both states on transistors.
   * - R2
     - A 77-bit output vector does not build in ngspice's Verilator shim, and bits from 31 up are wrong in a 33 to 64-bit one.
     - serious
     - The wrapper has one 3-bit input and output words of 32 bits at most. ``scripts/build_cosim.py`` reads the port order from the generated header and fails on a difference from ``benches/controller.inc``.
     - ``make cosim`` and the convert bench at tt.
   * - R3
     - The model's gain would be 1.5 to 2% off from the comparator's gate and the switch's junctions, which are not in the netlist's capacitors, so the codes at +-0.9 V disagree by 7 to 9 LSB.
     - serious
     - The model takes the effective attenuation from a transistor run at each corner.
     - ``hagstone/transfer.py`` samples four levels on the whole core at each corner and moves to each level's code pattern, and the model takes its gain and attenuation from that run. ``convert.model_diff_lsb`` (the ``model_agreement`` row) at every corner. Where a code differs, the model's code position lies within 0.03 LSB of the transistors' code.
   * - R4
     - Under signoff's header the kit's cap_cmim has no mismatch, so every model seed is the ideal array and the DNL row passes with nothing drawn.
     - serious
     - The model's unit deck loads the kit's cap mismatch section itself and stops on a zero or implausible sigma.
     - ``hagstone/blocks.py`` measures 500 kit units with the cap mismatch section swapped into the header, 0.68% at every corner, printed in the model bench's log. ``tests/test_model.py`` feeds a zero, missing and NaN sigma and sigmas outside 15% of the kit's 1% um over the square root of the unit's area (0.667%) and expects a failure, and passes sigmas within it (S11).
   * - R5
     - A reset that parks the controller in cycle 0 keeps SAMPLE high, so the boost capacitors never charge and the first conversion is wrong.
     - moderate
     - Reset holds cycle 15 (SAMPLE low, state 0's start pattern, swap 0). The bench releases reset one conversion after the supply ramp.
     - ``tests/test_cosim.py`` checks the reset outputs. The first conversion of the convert bench is an end point of its fit.
   * - R6
     - Top-plate parasitic shrinks the DAC range, so inputs near +-1.0 V read 0 or 1023.
     - moderate
     - Parasitic budget of 3% of the array. The convert bench prints the measured full scale and the codes at +-1.0 V.
     - ``convert.full_scale_vpp``, ``convert.code_plus_1v0`` and ``convert.code_minus_1v0`` at every corner, on the extracted array since D4.
   * - R7
     - The MSB residue at decision 2 lands on the weight-128 codes in both states, so a DAC that passes the 35 ns row fails the DNL row.
     - moderate
     - 25 ns to 0.5 LSB at ss_cold is a design limit, and the model takes its residue from the settle deck.
     - ``dac_settle.settle_ns`` at ss_cold on the extracted array, in ``signoff/cdac_array.toml`` and ``signoff/hagstone_sar.toml``. The model bench reruns the settle deck at each corner and adds the residue to the next decision. The planted fault ``tests/faults/driver_width_decimal.patch`` settles in 30.7 ns at ss_cold, inside the settle row, and the model's DNL at ss_cold catches it through the settling residue, 0.97 LSB against 0.5. The project's row ``dac_settle_residue`` reads the plate 0.51 LSB off at the decision under the fault, against 0.0005 LSB without it (``signoff sim`` on the schematic, 2026-12-25).
   * - R8
     - The noise budget added to 0.77 mV rms, which gives 58.2 dB against the 59 dB stretch.
     - moderate
     - Comparator 0.25 mV and mismatch 0.30 mV, 0.71 mV in all.
     - ``comparator_noise.vn_rms_mv`` and the ``sndr`` and ``sndr_stretch`` rows of the model.
   * - R9
     - CI would take 35 to 39 minutes against its 30-minute aim.
     - moderate
     - Convert is budgeted at 5 minutes a corner, circuit faults aim at short benches, and the array keeps parasitics ``c``.
     - The convert bench's CPU time and CI's wall time and CPU-minutes, recorded in the README. The CPU-minutes of CI and of the convert bench miss their budgets and stand in ``signoff/pending`` as ``ci_cpu`` and ``convert_cpu``.
   * - C1
     - Held levels cannot show sampling distortion. At ss_cold a weak boost makes Ron depend on level, so a 490 kHz tone would lose SNDR that neither convert nor the model sees.
     - moderate
     - A tone run of switch and array at every corner, with its error against level and slope fed to the model.
     - A tone run at ss_cold of switch and array on transistors, outside CI. Ron is 120 to 191 ohm over 0 to 1 V there, not the 1 to 5 kohm of the case, and the error against level and slope leaves a dynamic part of 0.13 mV at most on one side and an estimated 0.01 mV differential. Inputs moved to 0, 0.5 and 1 V during the hold change the held plate by 3 uV at ff_hot. The leakage with the plate itself near VSS is mended under D1, where the tone error is 0.040 mV at ss_cold and 0.34 mV at ff_hot (``signoff sim benches/switch_char.toml switch_tone``). The model bench now runs ``hagstone/sampling.py`` at each corner (a 480 kHz tone through one switch onto a whole array side and the comparator) and adds its error against level and slope to the model's tone.
   * - C2
     - A controller that toggles SWAP but leaves the roles or start levels in place passes every row, because the transistor arrays have equal units.
     - moderate
     - The controller's own sequence test checks the exchanged roles and start levels word by word. The controller bench will drive unequal pieces.
     - ``tests/test_cosim.py`` and the ``controller_bench`` row, whose bench gives the 64 pieces errors of 3% to 20% and holds 400 codes in both swap states to the model's. The planted bug ``tests/faults/start_levels_fixed.patch`` makes it fail.
   * - D1
     - A plate sampled at 0.03 V sits beside an output device at Vgs = 0 with VDD across it. At ff_hot the switch leaks 38 nA into it and the plate drifts 7.66 LSB by the last decision, so a -1 dBFS tone is compressed at both ends.
     - serious
     - The gate discharge stack ends on a local node that a 110 fF kick takes about 0.25 V below VSS once the gate is down, so both sampling devices hold at a negative Vgs. Three earlier attempts that kicked only the output device's gate are recorded in ``doc/failures.md``.
     - The ``hold_droop`` row of ``signoff/hagstone_sar.toml`` at every corner, the crossings (``make crossings``) and ``benches/switch_char.toml`` (Ron, leakage, pedestal and tone).
   * - D2
     - Stability and start-up. The converter has no feedback amplifier and no bias circuit, so no stability or start-up row applies. Its only stored states are the boost capacitors, the kicked node of the switch and the controller.
     - none
     - Reset holds the hold state (R5), where the boost capacitors charge and the kicked node settles.
     - The convert bench is the start-up run. It ramps the supply from zero, holds reset for one conversion, and its first conversion after reset (-0.9 V) is an end point of the fit, at every corner.
   * - D3
     - The settle bench repeated the core's four VREF decoupling plates, so a change to the core's decoupling would not reach the settle row.
     - minor
     - The decoupling is one block, ``design/vref_decap.spice``, which the core and the settle bench both place.
     - ``dac_settle`` and ``convert``, which both simulate ``vref_decap``.
   * - D4
     - Full scale depends on the top-plate parasitic, which was an estimate until the array was drawn.
     - moderate
     - The array is drawn and extracted, and its top plate has 17.1 fF to VSS and 179 fF to the bottom-plate wiring, which moves with the DAC. The shortfall stays listed (``full_scale``).
     - ``convert.full_scale_vpp`` at every corner on the extracted array, recorded in the README as gain error.
   * - D5
     - The transfer run first opened the switches 1 ns after the clock edge, inside the comparator's reset kick, while the controller opens them 2.6 ns after it. The high plate's pedestal came out 2 mV short, so the model's gain was 0.2% high and its codes at +-0.9 V one LSB off.
     - serious
     - The transfer run starts SAMPLE and the drivers 2.6 ns after each rising edge, the delay measured in the convert bench at tt.
     - ``convert.model_diff_lsb`` at every corner.
   * - D6
     - The extracted wiring adds about 1% more capacitance a unit to the small pieces than to the 64-unit halves, which leaves -0.24 LSB of DNL at the weight-128 and weight-64 code edges with no mismatch at all, and the swap does not cancel it.
     - moderate
     - None yet. The ``dnl`` row is met with it, 0.45 LSB at ff_hot at the worst of 100 seeds.
     - The ``dnl`` row at every corner, which reads the pieces from the extracted array.
   * - D7
     - The held level depends on the plates' level before the track, because the boost charge at the start of a track follows it. A sample after +0.9 V differs from one after -0.9 V by 0.33 mV, and the first conversion after reset by about 0.26 mV.
     - minor
     - None. The new switch has no floating negative node, but its gate's level in track still depends on the previous plate by about 40 mV, and the first sample after reset lies 0.3 to 0.6 mV off the second at ff_hot. The model has no term for it, and it is listed (``sampling_memory``).
     - The transfer run's frame checks and the convert bench's first conversion.
   * - S1
     - The sampling switch holds its gate and a kicked node about 0.27 V below VSS through every hold, so nine thin-oxide devices hold about 1.59 V at ff_hot, above the 1.32 V supply maximum and the kit's 1.5 V.
     - serious
     - The gate discharges to VSS through a cascode in two steps, nothing goes below VSS, and the held plates are lifted by one 64-unit half once the gates are down (README, "Sampling switch and lift"). Judging every device of the core also found the drivers, the latch and the comparator's clock stack beyond the rails, each mended (``doc/failures.md``).
     - The rows ``switch_stress_held``, ``switch_stress_peak`` and ``switch_stress_overrange`` at every corner, and ``make crossings``.
   * - S2
     - SAMPLE was NOR2 of two bits of a binary counter, and the driver words were decoded from it. On the 7 to 8 step SAMPLE could pulse for about 0.1 ns while the plates held the residue, and the MSB set could return to its start level for as long. Neither d_cosim nor STA shows such a pulse.
     - serious
     - Every output of ``rtl/sar_controller.sv`` (SAMPLE, COMPARE, DRVP, DRVN, CODE, VALID, SWAP) leaves from a flip-flop. The next value of each is computed from the next cycle's state and registered.
     - The ``controller_bench`` row compares DRVP and DRVN with ``hagstone.model.driver_words()`` in every bit cycle and with the start pattern in every track cycle. The ``controller_registered`` row traces every output port of the routed netlist through buffers back to a flip-flop (a synthesis of the earlier RTL gave 66 of 77 outputs unregistered).
   * - S3
     - The comparator fired in every cycle and reset on the edge that opens the switches. The sampling edge came 2.57 ns after CLK only through the bridges' default 1 ns delays, and a real controller opens the switch 0.5 to 1 ns after the edge, inside the reset kick (D5).
     - moderate
     - The StrongARM has an ENABLE port gated in its clock buffer, and the controller's COMPARE holds it in reset outside cycles 4 to 13. The bridges carry the routed controller's clock-to-output delays at each corner from ``benches/controller_delays.toml``.
     - The convert bench at every corner with those delays (``convert_corners`` and ``model_agreement``), and ``tests/test_cosim.py``, which checks each bridged edge against the flow's arrival.
   * - S5
     - No deck measured the reference's current, so no figure of merit or reference requirement could be given.
     - moderate
     - The convert bench prints the reference's power over the eight conversions.
     - ``convert.vref_uw`` at every corner, recorded in the README before and after the gated comparator and the lift.
   * - S6
     - The flow bench matched neither "There are N unconstrained endpoints." nor "Found N unannotated drivers.", so a deleted output delay still passed, and antenna, slew and capacitance violations were not counted.
     - moderate
     - The bench fails on any OpenSTA warning and on unannotated drivers, and prints antenna, slew, capacitance and fanout violations. Its first run on the registered controller found 14 unannotated drivers and a fanout violation of the clock root, both mended in the clock tree settings.
     - ``tests/test_controller_flow.py`` feeds each line and each missing section to the log readers. The rows ``controller_antenna``, ``controller_slew``, ``controller_capacitance`` and ``controller_fanout`` hold the figures at zero.
   * - S7
     - ``make typ`` in a fresh clone after ``bash scripts/setup.sh`` stopped at a missing ``build/layout/cdac_array.gds``, because typ, model, corners and mc depended only on the cosim build.
     - moderate
     - Each simulating target depends on the drawn array and the cosim build. ``scripts/setup.sh`` and the Makefile fall back to ``/opt/pdk`` and ``/opt/orfs/flow``, and the cosim build and its test write their own ngspice start-up file instead of reading ``$HOME/.spiceinit``.
     - ``make typ`` in a fresh clone of 2026-12-24 after ``bash scripts/setup.sh`` with an empty environment and HOME: it built the controller, drew the array and converted the ten levels. ``.ci/run`` on a clean clone was not run in this round.
   * - S4
     - The hold-droop window starts 10 ns after the sampling edge, and at ff_hot up to 0.07 LSB of drift falls before it.
     - moderate
     - The hold run reads each plate from the lift instant on (S16), and the sampled-error run reads it just after that instant (S15), so no interval falls between them.
     - ``hold_droop`` at every corner and crossing.
   * - B1
     - With the gate discharged to VSS through a cascode whose source floats in track, the cascode holds 1.34 to 1.50 V at +1.0 V in.
     - serious
     - A 0.3 um PMOS holds the cascode's source at VDD through track. A one-step discharge still put 1.67 to 1.92 V across the cascode at the sampling edge, so the gate now discharges in two steps.
     - ``switch_stress`` at every corner with +1.0 V in and a pin at VDD.
   * - S13
     - With the lift, a plate held still near 1.2 V for ten decisions with the comparator clocked lost 1.5 mV at ff_hot, through the input pair's gate current, and the model's DNL reached 0.883 LSB. No conversion holds a plate there, since decision 1 moves it 0.25 V toward the common mode.
     - serious
     - The lift is one 64-unit half (about 0.11 V), and the hold run moves the bottom plates through the ten decisions of its code with the comparator clocked. The model interpolates that run's losses against plate level.
     - ``hold_droop`` at every corner and crossing, with plates sampled at 0.03 V and 0.97 V.
   * - S14
     - A lifted plate holds the pin plus the lift until decision 1, so a pin at VDD puts about 1.57 V on the output device and the comparator's input with a 0.25 V lift.
     - serious
     - The lift is about 0.11 V. The stress run takes both pins at VSS and one pin at VDD, held to 1.5 V at any instant, and the README says which pins keep the devices within 1.32 V.
     - ``switch_stress_overrange`` at every corner.
   * - S15
     - The sampled-error run read an unlifted plate 31 ns after the edge, where the off current of a plate near VSS adds its own third harmonic, and a model that also integrated it from the edge would count it twice.
     - serious
     - ``hagstone/sampling.py`` times the core's lift from the same SAMPLE and reads the plate 3 ns after the lift instant, once the switch's turn-off step is over. The hold run counts the off current from the lift instant, so about 2 uV is counted twice.
     - ``tests/test_sampling.py`` (a step after the read stays out, a missing lift fails) and ``switch_third_harmonic`` at every corner.
   * - S16
     - A hold bench that judges a moving plate against an expected path needs every move right to 0.1%, while the capacitance a hand-made expectation leaves out is about 1.6% of the plate.
     - serious
     - ``hagstone/hold.py`` reads each plate at a reset phase once the lift has settled and again after returning every bottom plate to the post-lift pattern, so no capacitance ratio enters the loss.
     - ``hold_droop`` and ``tests/test_hold.py``, whose known record catches a factor of 2 and a swapped sign.
   * - S8
     - The systematic DNL came from where the small pieces sat, not from the bottom-plate tracks. Units in rows 6 to 9 beside the TopMetal1 cross stripes coupled 0.375 to 0.420 fF to the top plate against 0.339 fF in the interior, so the 1 to 4-unit pieces were up to 1.25% heavier a unit than the 64-unit halves. The tracks carry 4.2 of the 179 fF.
     - moderate
     - ``scripts/coupling_map.py`` extracts a copy of the array with every unit's bottom plate on its own net. The cross stripes moved to rows 3 and 12, the edge stripes widened by 0.25 um, and a search on the map placed the central rows. The spread fell from 1.25% to 0.125% on signoff's extraction.
     - The row ``unit_spread`` (``model.unit_spread_pct``, at most 0.3%) at every corner, from the extracted netlist. ``tests/test_layout.py`` holds every piece of the committed map within 0.3% across piece sizes, sees one single unit made 1% heavier, and checks the map against a fresh extraction. ``tests/test_spread.py`` has a netlist with known answers and seven garbled inputs.
   * - S9
     - Each move carries half the difference of the halves it moves, and the start levels flip its sign between swap states, so the states differ by a constant offset that lands at fs/2. It held SFDR at 62 dB at the worst of 100 seeds.
     - serious
     - The controller measures the states' difference in a foreground calibration at one input level, with the trim sweep as its dither, and takes it from state 1's codes in quarter-LSB steps (README, "Offset trim and calibration").
     - The rows ``sfdr_stretch`` and ``sndr_stretch`` on the model's calibrated output, and ``sndr_raw`` on its raw output, at every corner. ``tests/test_calibration.py`` puts the P side's a halves 0.1% high alone and expects the measured difference to equal their sum, and plants 0.3% on ten mismatch seeds and expects the calibrated states' gap on a ramp to fall near zero.
   * - S10
     - ``scripts/sndr_long.py`` called the model without the tone's slope, so its rows were identical at 20, 250 and 489 kHz and left out a third harmonic of -72.9 dBc at ff_hot.
     - moderate
     - The long records pass the tone's slope as the model bench does.
     - ``make sndr-long``, whose rows differ by tone.
   * - S11
     - kT/C quartered or removed, the settling residue's, hold drift's or comparator offset's sign flipped each passed every model test, and a unit sigma from 0.1% to 5% was accepted.
     - moderate
     - Each term has a known-answer test, and the unit sigma must lie within 15% of the kit's 1% um over the square root of the unit's area. The settling window now uses the flow's driver delay at each corner instead of 1 ns, and the -1 dBFS tone is referred to the model's own full scale, found from its first and last code transitions.
     - ``tests/test_model.py``: the code spread follows 2kT/C at two temperatures within 8%, a settling residue moves the code 768 edge by the residue times the MSB step, a drift proportional to the plate level moves an edge near 0.9 V by the whole drift, and a comparator term moves every edge against itself, each at two values of both signs where a sign applies. ``tests/test_corner.py`` holds the offset bench's sign, the settling window and the residue of one pole.
   * - S12
     - The own LU.b check grew the 20 um reach with square corners, so an N+ area 22.6 um from a tie along a diagonal passed. The wide-line run counted a run of exactly 1.0 um.
     - low
     - ``hagstone/rules.py`` grows each tie by a 256-corner polygon inside the 20 um circle, and the wide-line run must be above its figure.
     - ``tests/test_rules.py``: the 22.6 um and 20.1 um diagonals fail, 18.4 um passes, a run of exactly 1.0 um passes and 1.01 um fails. Three of these cases fail on the earlier rule script.

   * - B2
     - A background estimate of the swap-state offset is biased by the input, by up to 0.4 LSB for a -1 dBFS tone near 490 kHz and without bound for multiplexed channels.
     - serious
     - The offset is measured in a foreground calibration with both inputs at one level, with the trim sweep as its dither, and is not updated during conversion.
     - ``calibration_bench`` holds the controller to ``hagstone/calibration.py`` bit for bit, and the model runs that calibration on every seed before its tone (``model.sndr_db`` and ``model.sfdr_db``).
   * - B3
     - Quarter-LSB steps split across both states move the states' difference in half-LSB steps and cap SFDR near 68 dB.
     - serious
     - The whole difference is taken from state 1 only, in quarter-LSB steps, so at most 0.125 LSB is left between the states.
     - ``model.sfdr_db`` at the worst of 100 seeds on the quantized 12-bit output, and ``tests/test_calibration.py`` on the correction's rounding and clamp.
   * - B4
     - A 6-bit trim cannot cover 12 mV in 0.4 mV steps over temperature, since a trim that follows the pair's gm/ID changes its gain 1.6 times.
     - moderate
     - A 7-bit signed word steers a current whose unit follows the pair's gm over corners, from a long device with its gate at VDD. Its diode runs at 3.6 uA so that the unit gates recover within one reset.
     - The rows ``comparator_trim_range_low``, ``comparator_trim_range_high``, ``comparator_trim_step`` and ``comparator_trim_monotonic`` from ``benches/comparator_trim_sweep.sp`` at every corner, and ``comparator_trim_residual`` from 30 mismatch seeds.
