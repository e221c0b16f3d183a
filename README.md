# hagstone-sar

hagstone-sar is a 10-bit, 1 MS/s differential SAR ADC for the general-purpose analog input of a microcontroller on IHP SG13G2. It uses sg13_lv devices only, runs from a 1.08 to 1.32 V supply over -40 to 105 C, and takes a 1.0 V reference and a 16 MHz clock. The input range is 2 Vpp differential about a 0.5 V common mode.

Bootstrapped NMOS switches sample the inputs onto the top plates of two binary arrays of 512 cap_cmim units each. Reference drivers move the bottom plates between VREF and VSS, an NMOS-input StrongARM compares the top plates, and an SR latch holds each decision for the SystemVerilog controller. The largest capacitor of each array is a full binary copy of the rest of the array. The controller exchanges the copy set and the lower set after every conversion, and with them the start levels of both sets, so the mid-code carry error alternates in sign and cancels in the code density. No switch sits in series with any capacitor, since only the controller's mapping of decisions to drivers changes.

```
            +-------------------+        +------------------------------+
 VIP --R--> | bootstrap_switch  |--TOPP--| cdac_array (P)  B0..B31      |<-- 32 x ref_driver <-- DRVP[31:0]
            +-------------------+   |    +------------------------------+
                                    |
                                    +--> strongarm --OUTP/OUTN--> sr_latch --COMP--> sar_controller
                                    |        ^ CLK (inverted inside)                  (d_cosim, Verilator)
            +-------------------+   |    +------------------------------+            |
 VIN --R--> | bootstrap_switch  |--TOPN--| cdac_array (N)  B0..B31      |<-- 32 x ref_driver <-- DRVN[31:0]
            +-------------------+        +------------------------------+
                   ^ SAMPLE <------------------------------------------------------------+
```

## Results

Every figure below comes from a simulation through `signoff`, at the corner named. The corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, res, cap and hbt wcs) and ff_hot (ff, 1.32 V, 105 C, bcs). The unit array is its extracted layout wherever it is placed. The sampling switch, drivers, comparator, latch and decoupling are schematics with junction areas and wire-load estimates. The model's figures come from the Python model with parameters from block runs at the same corner in the same bench. `doc/datasheet.md` holds the same figures with least, typical and greatest values and plots, generated from these runs.

| figure | tt | ss_cold | ff_hot | limit | source | run |
|---|---|---|---|---|---|---|
| convert.max_error_lsb, 8 levels over +-0.9 V after endpoint fit | 0.57 | 0.43 | 0.57 | at most 2 LSB | transistors, extracted array | CI |
| convert.power_uw, VDD only | 16.91 | 12.23 | 22.40 | at most 30 uW at tt | transistors, extracted array | CI |
| convert.vref_uw, the reference | 5.07 | 5.19 | 5.35 | none | transistors, extracted array | CI |
| convert.model_diff_lsb, model against transistors on the 8 codes | 1 | 0 | 1 | at most 1 LSB | model and transistors | CI |
| convert.full_scale_vpp | 1.963 | 1.967 | 1.955 | 2 Vpp specified | transistors, extracted array | CI |
| model.dnl_worst_lsb, code density with rotation, worst of 100 seeds | 0.286 | 0.295 | 0.338 | at most 0.5 LSB | model | CI |
| model.sndr_db, -1 dBFS near 490 kHz, calibrated 12-bit output, worst of 100 seeds | 59.72 | 59.87 | 59.17 | at least 56 dB (59 dB stretch) | model | CI |
| model.sfdr_db, the same tone and output | 72.62 | 72.62 | 69.34 | 72 dB stretch | model | CI |
| model.sndr_raw_db, the same tone on the raw 10-bit output, the project's own row | 58.55 | 58.68 | 58.35 | at least 56 dB | model | CI |
| model.sfdr_raw_db, the same, for the record | 63.36 | 63.40 | 63.87 | none | model | CI |
| model.unit_spread_pct, largest piece's deviation a unit from the 64-unit halves, the project's own row | 0.125 | 0.115 | 0.136 | at most 0.3% | extracted array | CI |
| model.sampled_h3_dbc, full-scale tone, the project's own row | -76.17 | -85.90 | -70.10 | at most -80 dBc | one switch on an array side, transistors | CI |
| comparator_noise.vn_rms_mv, estimate from .noise, at 0.61 V common mode | 0.173 | 0.132 | 0.223 | at most 0.5 mV rms | schematic | CI |
| comparator_offset.vos_mv, sigma of 30 seeds, at 0.61 V common mode, trim word zero | 2.47 | 2.27 | 2.76 | at most 6 mV | schematic | CI |
| comparator_trim_sweep.range_low_mv and range_high_mv, the project's own rows | -14.72, +14.48 | -12.43, +12.24 | -19.11, +18.80 | beyond -12 and +12 mV | schematic | CI |
| comparator_trim_sweep.step_max_mv and reversals, the project's own rows | 0.246, 0 | 0.202, 0 | 0.322, 0 | at most 0.4 mV, none | schematic | CI |
| comparator_trim.residual_mv, sigma of 30 seeds after the controller's search, the project's own row | 0.141 | 0.159 | 0.191 | at most 0.5 mV | schematic | CI |
| dac_settle.settle_ns, to 0.5 LSB after the weight-256 move, comparator clocked | 4.45 | 5.90 | 3.55 | at most 35 ns at ss_cold | extracted array | CI |
| dac_settle.decide_error_lsb, plate error at the comparator's edge, the project's own row | | 0.0005 | | at most 0.05 LSB at ss_cold | extracted array | CI |
| hold_droop.drift_lsb, larger plate loss from the lift through ten decisions, the project's own row | 0.032 | 0.005 | 0.111 | at most 0.25 LSB | transistors, extracted array | CI |
| switch_stress.held_v, the project's own row | 1.202 | 1.187 | 1.321 | at most 1.32 V | transistors, extracted array | CI |
| switch_stress.peak_v, the project's own row | 1.310 | 1.356 | 1.428 | at most 1.5 V | transistors, extracted array | CI |
| switch_stress.overrange_peak_v, the project's own row | 1.452 | 1.430 | 1.496 | at most 1.5 V | transistors, extracted array | CI |
| controller_bench.failures | 0 | | | 0 | logic simulation | CI |
| controller_reset.unknown_outputs and hold_state_misses | 0, 0 | | | 0 | Icarus | CI |
| calibration_bench.mismatches, five calibrations bit for bit, the project's own row | 0 | | | 0 | Icarus | CI |
| controller_flow.route_violations, antenna, slew, capacitance and fanout violations, unregistered_outputs | 0 each | | | 0 | stock OpenROAD flow | CI |
| controller_flow.slack_slow_ns and slack_fast_ns, 5% derate | 0.431, 0.162 | | | at least 0 | stock OpenROAD flow | CI |
| cdac_array DRC, LVS and area | | | | zero errors, a match | 0 errors, match, 9394 um2 | CI of 2026-12-24 |

The run "CI" is the clean-clone `.ci/run` of 2026-12-25 named under "Run times", on the commit "Say the Monte Carlo paragraph's runs predate the offset trim". It ran the logic benches once. A later clean-clone run of the same day, on the commit that shares the model's calibrated spectra, gave every figure of the signoff table identically. The rows at tt and ff_hot of `dac_settle.settle_ns` come from the model bench's settle run in the same CI run, since the settle row itself runs at ss_cold alone. The run "round4" is `signoff sim signoff/hagstone_sar.toml convert model switch_stress hold_droop dac_settle comparator_noise comparator_offset comparator_trim comparator_trim_sweep calibration_bench controller_bench controller_reset --corner tt,ss_cold,ff_hot -j 6 --out build/signoff/round4` of 2026-12-24, on the circuits of the commit that runs the trim's diode at 3.6 uA. Between round4 and CI the offset bench moved to reltol 1e-4 and a two-pass search, and the settle deck gained its residue at the comparator's edge. CI repeated every figure of round4 except the model's four tone figures at tt (SNDR 59.74 to 59.72 dB, SFDR 72.54 to 72.62 dB, raw SNDR 58.59 to 58.55 dB, raw SFDR 63.44 to 63.36 dB) and the offset sigma at ff_hot (2.74 to 2.76 mV). The tone figures at tt moved with the model's nominal comparator offset at tt, which the new offset search reads as -0.049 mV, one 0.098 mV bin below round4's +0.049 mV (the datasheets of both runs give it).

Every binding row is met at every corner, and so are the comparator trim's rows and the raw output's SNDR. The SNDR stretch row is met at every corner on the calibrated output. The SFDR stretch row is met at tt and ss_cold, and missed at ff_hot with 69.34 dB, where the largest spur is the sampling switch's third harmonic (-70.1 dBc). The held stress at ff_hot and that third harmonic stand in `signoff/pending` with their causes, and the section "Sampling switch and lift" explains them. Every open item stands in `signoff/pending`, and `make check` prints that list at its end.

The offset trim costs VDD power. Its units, diode and reference draw about 10 uA through every phase, so that the gates of its units stay settled. The registered controller, the gated comparator and the flow's delays in the bridges had taken the VDD power down by a quarter before the trim was added. The table gives the same bench at each step. The first two rows come from the circuits of the previous release, and the third from CI.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| convert.power_uw, every comparator firing, no trim | 5.06 | 3.99 | 7.25 |
| convert.power_uw, cycles 4 to 13 only, no trim | 3.77 | 3.05 | 5.25 |
| convert.power_uw, with the trim (CI) | 16.91 | 12.23 | 22.40 |
| convert.vref_uw, every comparator firing, no trim | 3.62 | 3.82 | 3.58 |
| convert.vref_uw, cycles 4 to 13 only, no trim | 3.76 | 3.92 | 3.72 |
| convert.vref_uw, with the trim (CI) | 5.07 | 5.19 | 5.35 |

The reference drew 4.86, 4.99 and 5.15 uW in round3 of the previous release. The array placed from its coupling map, the controller's calibration and the trim came between the two runs, and the 4% rise was not traced to any one of them.

The measured full scale falls 1.6% to 2.3% short of 2 Vpp in CI, because the top-plate parasitic (the array's wiring to VSS, the comparator's input and the switches' junctions) attenuates the DAC and not the sampled input. Inputs of +-1.0 V read 1023 and 0. This shortfall is listed in `signoff/pending`.

## Error and noise model

`make model` runs the command bench `benches/model.py` at each corner. The bench first simulates the blocks at that corner through the header and netlist that signoff hands it, and the model then converts with those figures.

| parameter | block run |
|---|---|
| piece capacitances and top plate to VSS | an AC run of the extracted array, one source a piece (`hagstone/blocks.py`) |
| unit count of each piece | read from the netlist through its hierarchy |
| unit sigma | 500 kit units with the header's cap section replaced by its mismatch twin, 0.68% at every corner |
| held level and DAC attenuation | `hagstone/transfer.py`: the whole core samples -0.9, -0.3, +0.3 and +0.9 V and moves to each level's code pattern, at reltol 1e-4 |
| sampled error against level and slope | `hagstone/sampling.py`: a 486 kHz tone through one switch onto a whole array side and the comparator, 37 samples, each read 3 ns after the core's lift instant |
| comparator noise and offset | `benches/comparator_noise.sp` (a .noise estimate) and `benches/comparator_offset.sp` |
| settling residue | `benches/dac_settle.sp`, taken as one pole that meets its settling time |
| hold loss against plate level | `hagstone/hold.py`, the hold run of the `hold_droop` bench, with plates sampled at 0.03 and 0.97 V and lifted |
| trim step | `benches/comparator_trim_sweep.sp` with only its two end words searched, the mean step over the word's range |

The model (`hagstone/model.py`) draws each piece as the sum of its own units at the measured sigma, adds kT/C and comparator noise to every decision, and runs the controller's switching with both swap states and their start levels. Before its tone, each seed runs the controller's calibration (`hagstone/calibration.py`) with its comparator noise, with the trim's mean step from the sweep deck's two ends. The calibrated seed then keeps its trim word, and its state-1 codes lose the correction. DNL comes from code density on a ramp of 262144 points with rotation active (about 245 hits a code) on the 10-bit decision code without calibration. SNDR and SFDR come from a coherent 4096-point record of 2003 cycles at -1 dBFS on the calibrated 12-bit output, and the bench prints them for the raw 10-bit output too. Each figure is the worst of 100 fixed seeds. The bench refuses a zero or implausible unit sigma and stops when any block run fails. It took 643, 653 and 623 s of CPU at tt, ss_cold and ff_hot in CI, block runs included.

In CI the calibration measured state differences of -0.36 to +0.41 LSB over the 100 seeds at every corner, took -1 to +2 quarter LSB from state 1, and set no range flag. The raw output's SFDR of 63.4 to 63.9 dB rose to 72.6 dB at tt and ss_cold. At ff_hot it reached 69.3 dB, where the switch's third harmonic sets the largest spur.

The convert bench runs the pieces, the comparator and the transfer run beside its own transient and converts the same eight levels in the same swap states with the model, without mismatch or noise. Where a code differs by one, the model's code position (found by bisection between its code edges) lies within 0.03 LSB of the transistors' code. The settling residue and hold drift are left out of that run, since they stay below 1e-6 LSB and about 0.05 LSB.

The first drawn array placed its small pieces in rows 6 to 9, beside the TopMetal1 cross stripes, where each unit couples up to 0.08 fF more to the top plate than in the interior. The 1 to 4-unit pieces then carried up to 1.25% more capacitance a unit than the 64-unit halves, which left about -0.2 LSB of DNL at the weight-128 and weight-64 code edges that the swap does not cancel. The bottom-plate tracks carry only about 4 fF of the 179 fF of wiring, so they were not the cause. The array is now placed from a per-unit coupling map (see "Drawn unit array"), and the model bench prints the pieces' spread a unit from the extracted netlist as `model.unit_spread_pct`.

`make sndr-long` reruns the model with the parameters of the last `make model` at each corner, for 1000 seeds, three amplitudes and three tones of 16384 points, and writes `build/records/sndr_long.json`. It calibrates each seed once, passes each tone's slope so that the sampled error enters, and reports the calibrated and the raw output. Run on the CI run's model records (`python scripts/sndr_long.py --runs build/signoff/hagstone_sar/spec/model --jobs 3`, 213 s of user and 54 s of system CPU), the worst of 1000 seeds at -1 dBFS was as follows, against an aim of 58 dB.

| corner | SNDR, 20 / 250 / 489 kHz | SFDR, worst of the three | raw SNDR, worst of the three |
|---|---|---|---|
| tt | 59.15, 59.12, 59.14 dB | 69.48 dB | 57.42 dB |
| ss_cold | 59.30, 59.29, 59.30 dB | 69.36 dB | 57.56 dB |
| ff_hot | 58.98, 58.91, 58.66 dB | 69.45 dB | 57.20 dB |

Over 1000 seeds a few fall below the 72 dB SFDR of the worst of 100, which the stretch row judges. `make datasheet RUN_NAME="..."` then writes `doc/datasheet.md` and its plots from the runs and that record. The datasheet comes from the CI run and this record.

## Controller checks

| check | what it does | figure |
|---|---|---|
| `benches/controller_bench.py` | a SystemVerilog bench in Icarus around a converter model with a different error of 3% to 20% on each of the 64 pieces, holding 400 codes in both swap states to the Python model's, DRVP and DRVN to `hagstone.model.driver_words()` in every bit cycle and to the start pattern in every track cycle, SAMPLE, COMPARE, VALID and SWAP in every cycle, and resets in every cycle of both states | `controller_bench.failures` |
| `benches/controller_reset.py` | an Icarus test that drives COMP with unknowns, counts every output bit left unknown during and after reset, and every bit that differs from the hold state while reset is held | `controller_reset.unknown_outputs`, `hold_state_misses` |
| `benches/calibration_bench.py` | a SystemVerilog bench in Icarus around an integer converter model with a known comparator offset, comparator noise, a trim step and a planted swap-state offset, holding the trim word, D, the correction, both flags and every 12-bit code to `hagstone/calibration.py`, bit for bit, in five scenarios, among them a reset during the calibration and a saturated range | `calibration_bench.mismatches` |
| `benches/controller_flow.py` | the kit's stock OpenROAD flow with `flow/controller/`, timed one corner at a time on the routed block with a 5% derate | `controller_flow.route_violations`, `slack_slow_ns`, `slack_fast_ns`, `antenna_violations`, `slew_violations`, `capacitance_violations`, `fanout_violations`, `unregistered_outputs` |

The stock clock tree stage repairs with an ideal clock, so a hook reads the project's SDC again with the clock propagated before the repair. The flow bench fails on any OpenSTA warning, among them "There are N unconstrained endpoints.", and on "Found N unannotated drivers.", and prints antenna, slew, capacitance and fanout violations as figures. It also traces every output port through buffers back to a flip-flop and counts the ports that are not, as `controller_flow.unregistered_outputs`.

## Planted faults

| fault | slip | caught by |
|---|---|---|
| `tests/faults/pair_width_decimal.patch` | comparator input pair entered a decade too narrow | `comparator_offset_ff_hot`, the locked offset row at ff_hot, 7.99 mV against 6 in CI |
| `tests/faults/driver_width_decimal.patch` | driver pull-up entered a decade too narrow, which still settles within the 35 ns of the settle row at ss_cold (30.7 ns) | `dnl_ss_cold`, the locked DNL row at ss_cold, through the model's settling residue, 0.97 LSB against 0.5 in CI |
| `tests/faults/start_levels_fixed.patch` | start levels left in place when the swap toggles | `controller_bench` |
| `tests/faults/shared_track.patch` | two pieces' bottom plates on one Metal4 track in the layout | LVS of `signoff/cdac_array.toml` |

## Conversion

One conversion takes 16 clock periods of 62.5 ns, counted from the rising edge that starts it.

| cycles | phase | what happens |
|---|---|---|
| 0 to 3 | track | SAMPLE high, top plates follow VIP and VIN |
| 4 | bit 1 | the rising edge opens the switches and raises COMPARE, the comparator fires while CLK is low |
| 5 to 13 | bits 2 to 10 | the rising edge registers the last decision and moves one capacitor |
| 14 | output | decision 10 registered, CODE and SWAP valid with VALID, COMPARE low |
| 15 | rotate | swap state toggled, bottom plates to the next state's start pattern |

Every output of the controller leaves it from a flip-flop, so no decode of its cycle counter reaches a switch or a driver. The comparator evaluates only while CLK is low and COMPARE is high, in cycles 4 to 13. Through track, output, rotation and reset it sits in reset, so the sampling edge meets no reset kick.

Reset is synchronous and holds the controller in cycle 15 with SAMPLE and COMPARE low, swap state 0 and state 0's start pattern, so the boost capacitors charge during reset. Release reset at least one conversion after the supply has settled.

## Offset trim and calibration

The StrongARM has an offset trim. A 7-bit two's complement word TRIM[6:0] steers a current of 2^k units for each bit k to one integration node or the other, so each word moves the comparator's threshold by one step. Word zero leaves the offset untrimmed, and every untrimmed comparator row is measured there. `benches/comparator_trim_sweep.sp` sweeps the word at both ends and at every carry length and prints the range, the largest step and the count of steps that do not raise the offset. `benches/comparator_trim.py` runs the controller's search on the comparator's transistors for 30 mismatch seeds and prints the sigma of the offset that is left.

The controller calibrates once after reset. You calibrate as follows.

1. Hold RST_N low, set CAL high and tie VIP and VIN to one level, such as the 0.5 V common mode.
2. Release reset and keep the inputs still for 8423 conversions, 8.4 ms at 1 MS/s. VALID stays low throughout.
3. Wait for CAL_DONE. CAL may then fall. The controller does not read CAL again until the next reset.

The calibration first searches the trim word by successive approximation, each of its 7 steps decided by the majority of 33 first decisions. It then converts 8192 times while it steps the trim word across its whole range, and takes the difference of the two swap states' code sums as the swap-state offset D. The correction is D rounded to quarter LSB and clamped to plus and minus 1 LSB. The trim word then returns to the searched word. CAL_RANGE rises with CAL_DONE where the correction was clamped or the searched word sits at either end of its range.

CODE is 12 bits, the 10-bit decision code followed by two fractional bits. In swap state 1 the correction is taken from it, within 0 to 4095. Before a calibration ends the correction is zero, so CODE[11:2] is then the raw 10-bit code. After it, you recover the raw code as (CODE plus the correction where SWAP is 1) divided by 4. Reset clears the trim word, the correction and both flags. Without CAL the converter runs untrimmed and uncorrected, and CODE[1:0] stays zero.

`hagstone/calibration.py` is the same sequence in Python, bit for bit, and the model runs it on every seed with its comparator noise before it converts the tone. `benches/calibration_bench.py` holds the controller to it in Icarus (see "Controller checks").

## Ports

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V analog supply and ground |
| VREF | supply | 1.0 V reference, decoupled on the core by 15 pF of cap_cmim |
| VIP, VIN | analog in | differential input about 0.5 V |
| CLK | digital in | 16 MHz clock, to the comparator buffer and to the controller |
| RST_N | digital in | synchronous active-low reset (controller) |
| CAL | digital in | high after reset starts the calibration (controller) |
| CODE[11:0], VALID, SWAP | digital out | output code in quarter LSB, its strobe in cycle 14, and the swap state of that conversion (controller) |
| CAL_DONE, CAL_RANGE | digital out | the calibration has ended, and its trim or correction reached an end (controller) |

The core (`design/sar_core.spice`) also carries SAMPLE, COMPARE, DRVP[31:0], DRVN[31:0], TRIM[6:0], COMP and COMPB between itself and the controller. In the convert bench the bridges from the controller carry the routed controller's clock-to-output delays and slews at each corner, from `benches/controller_delays.toml`. `make delays` runs the flow and writes that file with `scripts/controller_delays.py` from OpenSTA's arrivals on the routed block, without the 5% derate. The convert bench takes the typical Liberty corner at tt, the slow one at ss_cold and the fast one at ff_hot. Note that the platform's slow Liberty is at 125 C and its fast one at -40 C, the opposite temperatures of ss_cold and ff_hot, since the platform has no other.

## Start-up and stability

The converter has no feedback amplifier and no bias circuit, so no stability or start-up row applies. Its only stored states are the boost capacitors and middle nodes of the sampling switches, and the controller. The convert bench is the start-up run. It ramps the supply from zero, holds reset for one conversion, and judges the first conversion after reset (the -0.9 V level, an end point of the fit) at every corner.

## Sampling switch and lift

Each switch samples through two NMOS devices in series on one bootstrapped gate (`design/bootstrap_switch.spice`). In hold the gate discharges to VSS through a 16 um cascode whose gate sits at VDD, first through a weak device and two gates later through a strong one, so the cascode never holds more than its share. A small PMOS holds the cascode's source at VDD through track, and the 390 fF boost capacitor recharges to VDD in hold. Two diodes hold the middle node at about 0.7 V in hold. Nothing in the switch goes below VSS.

With the gate at VSS, a plate held near VSS would leak through the output device at ff_hot (25 nA at 0.03 V). The core therefore lifts both held plates once the switch gates are down. Pieces 0 and 23, the 64-unit VREF halves of the MSB set in swap states 0 and 1, have gated drivers (`design/lift_driver.spice`) that hold them at VSS while SAMPLE is high, whatever the controller asks. `design/lift_delay.spice` releases them 0.66 ns after the sampling edge at ff_cold_high and 1.58 ns at ss_cold, after both gates are below 10 mV (0.28 and 0.61 ns). Both plates then rise by about 0.11 V, and a plate sampled at 0.03 V leaks about 1 nA until decision 1 moves it further up. The controller's words are unchanged, and the common-mode step moves no code. The comparator sits at about 0.61 V of common mode, where its benches run.

| figure | tt | ss_cold | ff_hot | limit | run |
|---|---|---|---|---|---|
| hold_droop.drift_lsb | 0.032 | 0.005 | 0.111 | at most 0.25 LSB | CI |
| switch_stress.held_v, within full scale | 1.202 | 1.187 | 1.321 | at most 1.32 V | CI |
| switch_stress.peak_v, within full scale | 1.310 | 1.356 | 1.428 | at most 1.5 V | CI |
| switch_stress.overrange_peak_v, both pins at VSS or one at VDD | 1.452 | 1.430 | 1.496 | at most 1.5 V | CI |
| model.sampled_h3_dbc, third harmonic of a full-scale tone | -76.17 | -85.90 | -70.10 | at most -80 dBc | CI |
| Ron over 0 to 1 V | | 126 to 252 ohm | | below 500 ohm at ss_cold | `signoff sim benches/switch_char.toml switch_ron --corner ss_cold` |

The row `hold_droop` converts a plate sampled at 0.03 V and one at 0.97 V through the ten decisions of their code with the comparator clocked, as in the converter. It reads each plate in a reset phase of cycle 4 once the lift has settled, returns every bottom plate to the post-lift pattern after decision 10, and reads again at the same phase of cycle 14. The difference is the charge lost, with no capacitance ratio in it. The off current from the lift instant to the first read is added at the plate's rate before that read. The model takes the same run's losses against plate level.

`benches/switch_stress.py` converts 0 V and +1.0 V in, each in both swap states, -1.0 V, both pins at VSS and one pin at VDD, on the whole core with its extracted array, and judges every MOS device of the core. It counts Vgs, Vgd and Vds, and Vgb while the device is off, and reports the largest value held for 1 ns or longer and the largest at any instant, with the device and the pair. The inputs within full scale are held to 1.32 V and 1.5 V. Both pins at VSS leave the common-mode range, and one pin at VDD leaves full scale, so those two are held to 1.5 V at any instant only. Note that at ff_hot VDD itself is 1.32 V, so a device across the rails sits at that limit.

The comparator's input devices set the limit in several places. A plate tracking a 0 V pin has the comparator's integration nodes at VDD in reset, which is 1.32 V gate to drain at ff_hot. With both pins at VSS, decision 1 takes one plate to about -0.14 V, which puts 1.45 V on the input device for a cycle. With one pin at VDD, the lifted plate reaches about 1.43 V until decision 1. Keep both pins within 0 V to VDD, and the common mode within the full-scale range, in your application.

The sampled error of a full-scale tone misses its -80 dBc third-harmonic aim at tt and ff_hot. At ff_hot the boost is 1.03 to 1.11 V, so for inputs below about 0.3 V the boosted gate sits below VDD in track, and both the charging PMOS and the cascode feed it from VDD. The gate's overdrive then grows toward 0 V in, and the sampled level bends by about 2 mV. Three attempts to block those paths are recorded in `doc/failures.md`, and the row stands in `signoff/pending`.

## Drawn unit array

![The drawn unit array, one side](doc/cdac_array.png)

`make layout` draws one side's array, `cdac_array`, with gdstk from the kit's cmim PCell, which KLayout makes once into `build/layout/`. The 512 units of 1.5 x 1.5 um sit on a 3.28 um grid of 32 columns and 16 rows inside a ring of 100 dummy units tied to VSS. Every piece is point-symmetric about the centre, the outer columns are shared out by quarters so the four 64-unit and 32-unit halves see the same edges and stripes, and the single units sit in the two centre columns. TopMetal1 stripes join the top plates. Two cross stripes in rows 3 and 12 join the column stripes, and the edge columns' stripes reach 0.25 um further outward. `make coupling-map` extracts a copy with every unit's bottom plate on its own net (`scripts/coupling_map.py`), and the central rows are placed from that map, which is committed as `tests/cases/coupling_map.csv` with its generator named in its header. Each piece's Metal5 bottom plates drop to one Metal4 track a column, and the tracks run to 32 Metal3 bus lines labelled B0 to B31. One substrate tap ties the substrate to VSS. Both sides of the converter place this one cell.

`signoff/cdac_array.toml` signs the array off on its own, with DRC, LVS, capacitance extraction and the settle row on the extracted netlist. `signoff/hagstone_sar.toml` simulates the extracted array in every bench that places it.

| figure | value |
|---|---|
| size | 115.5 x 81.4 um (9394 um2) |
| top plate to VSS, extracted | 19.8 fF, 1.07% of the array |
| top plate to the bottom-plate wiring, extracted | 182 fF, which moves with the DAC |
| full scale at tt, ss_cold and ff_hot | 1.963, 1.967 and 1.955 Vpp in CI, a gain error of -1.8%, -1.6% and -2.3% |

The full scale gives the gain error directly: 2 Vpp against the measured figure. The comparator's input and the switches' junctions add to the extracted top-plate parasitic, and together they set the shortfall.

## Corners, mismatch and crossings

`make corners` runs the convert bench at every corner through `signoff sim` and prints one table of codes, swap states and fit errors. `make mc` runs it under fixed-seed mismatch through `benches/mc.toml`, with 10 seeds at tt and 5 at each of ss_cold and ff_hot. Each seed draws the kit's MOS mismatch and its cap_cmim mismatch, since signoff loads the kit's mismatch sections (`mos_*_mismatch` and `cap_*_mismatch`) for a sampled run. `make crossings` runs each block's shortest bench at four corners that the specification's ranges allow beyond the three of CI. All three are outside CI.

Every seed met the 2 LSB of the convert rows in `make mc` of 2026-12-24, with the 2 ns maximum step of the convert bench, on the circuits before the offset trim. It was not rerun with the trim, whose added current shows in the power of the convert rows above.

| corner | seeds | worst error after endpoint fit | power | full scale |
|---|---|---|---|---|
| tt | 10 | 0 to 1.00 LSB | 5.06 to 5.11 uW | 1.965 to 1.967 Vpp |
| ss_cold | 5 | 0.57 to 0.86 LSB | 3.91 to 4.04 uW | 1.967 to 1.969 Vpp |
| ff_hot | 5 | 0.43 to 1.14 LSB | 7.24 to 7.38 uW | 1.961 to 1.963 Vpp |

An earlier `make mc` of 2026-12-23, with a 4 ns maximum step, lost seed 4 at ss_cold and at ff_hot. ngspice stopped with 'timestep too small' at 9.157 us, a falling clock edge of the comparator in the track phase of the +1.0 V conversion. Its other 18 seeds gave 0 to 1.00 LSB. The bench's step is now capped at 2 ns, and `doc/failures.md` records the case.

The crossings are ff at 1.08 V and 105 C, ss at 1.32 V and 105 C, ff_hot with wcs passives, ss_cold with bcs passives, and ff at 1.32 V and -40 C (`benches/crossings.toml`). The table comes from `make crossings` of 2026-12-25 on the trimmed comparator, with the extracted array. It took 6 min 8 s of wall time and 2000 s of CPU. Five stress figures miss, and `signoff/pending` lists them (`crossing_stress` and the held row).

| bench | ff_hot_low | ss_hot_high | ff_hot_passive_wcs | ss_cold_passive_bcs | ff_cold_high | limit |
|---|---|---|---|---|---|---|
| hold_droop.drift_lsb | 0.113 | 0.030 | 0.094 | 0.007 | 0.042 | 0.25 |
| switch_stress.held_v | 1.171 | 1.321 | 1.321 | 1.169 | 1.321 | 1.32 |
| switch_stress.peak_v | 1.318 | 1.434 | 1.416 | 1.326 | 1.422 | 1.5 |
| switch_stress.overrange_peak_v | 1.263 | 1.573 | 1.499 | 1.399 | 1.544 | 1.5 |
| comparator_noise.vn_rms_mv | 0.228 | 0.201 | 0.212 | 0.143 | 0.154 | 0.5 |
| dac_settle.settle_ns, extracted array | 3.59 | 5.81 | 3.89 | 5.42 | 3.48 | 35 |
| dac_settle.decide_error_lsb, extracted array | 0.0125 | 0.0012 | 0.0113 | 0.0002 | 0.0048 | 0.05 |

The held figure of 1.321 V falls on the switch's series device xmnba, drain to source at 100.8 ns, in reset just before the first track, at ss_hot_high and ff_cold_high, and on the pre-driver PMOS of reference driver 16 with wcs passives. The over-range peaks of 1.573 and 1.544 V fall on the discharge cascode xmngd1, drain to source, with one pin at VDD. The previous `make crossings`, on the circuits before the offset trim, stopped at ff_cold_high with 'timestep too small' on the vref node. This one gave every figure.

## Sizing

`make sizing` sweeps gm/ID, current density, gate capacitance, on-resistance and inverter delay for sg13_lv NMOS and PMOS at the three corners, and measures the threshold mismatch coefficient from 400 seeded samples of the kit's mismatch model (3.81 mV um). `scripts/sizing.py` then picks the comparator's input pair and tail and the reference driver's devices from named targets, and writes their sizes into `design/strongarm.spice` and `design/ref_driver.spice` between marked lines. The reason beside each device stays hand-written, and a second run changes nothing. It takes about 40 s.

| device | size | target |
|---|---|---|
| input pair | 7.3u / 0.5u, two fingers | length with the most current at 0.5 V and ss_cold, area for 3 mV of offset sigma with 1 mV left to the latch |
| tail | 0.3u / 0.13u | integration within 2.5 ns at ss_cold, noise estimate under 0.25 mV at ff_hot |
| driver pull-up and pull-down | 1.8u and 0.6u / 0.13u | 0.73 ns into the 64-unit piece with its extracted wiring, so the largest move settles within 5 ns at ss_cold |

## Own rule check

`make rules` measures two of the kit's rules on the drawn array with `scripts/check_rules.py`, apart from the kit's own DRC. LU.b requires every part of an N+ area outside a well to lie within 20 um of a substrate tie. The wide-line rule requires 0.22 um beside Metal1 wider than 0.3 um and 0.24 um beside Metal2 to Metal5 wider than 0.39 um over a run above 1 um, 0.6 um where width and run pass 10 um, and 5 um beside TopMetal2 wider than 5 um over a run above 50 um. The array has one substrate tie and no N+ area, so LU.b holds there by construction. Its tests plant one slip of each kind in a copy of the layout script (`tests/cases/rules_*.patch`), and a missing or unreadable GDS fails.

## Files

| path | contents |
|---|---|
| `design/` | one SPICE subcircuit a block, with the reason for each size beside the device |
| `rtl/sar_controller.sv` | the SAR controller |
| `rtl/sar_cosim.sv` | its wrapper for ngspice's d_cosim, with words of at most 32 bits |
| `benches/` | the signoff benches, `controller.inc`, which puts the controller into a deck, and the configurations of the runs outside CI (`mc.toml`, `crossings.toml`, `switch_char.toml`) |
| `flow/controller/` | the stock OpenROAD flow's configuration, SDC and hooks for the controller |
| `hagstone/model.py` | the error and noise model |
| `hagstone/calibration.py` | the controller's calibration in Python, bit for bit, with an oracle on the model |
| `hagstone/trim.py` | the deck of the trim search and residue on the comparator's transistors, one mismatch seed a run |
| `hagstone/blocks.py`, `corner.py` | the model's block runs at one corner and the parameters taken from them |
| `hagstone/transfer.py`, `sampling.py` | the transfer run of the whole core and the sampled-error run of one switch |
| `hagstone/measure.py` | endpoint fit, code-density DNL and coherent FFT |
| `hagstone/ngspice.py` | the start-up file and failure markers of the project's own ngspice runs |
| `hagstone/records.py` | reads the convert bench's record of codes, swap states and errors |
| `hagstone/rules.py` | the own LU.b and wide-line spacing checks |
| `hagstone/sizing.py` | the sizing tables and the writer of generated sizes |
| `scripts/build_cosim.py` | builds the controller with Verilator and checks its port order against `benches/controller.inc` |
| `scripts/draw_array.py` | draws the unit array, with `kit_pcell.py` for the kit's PCells and `array_png.py` for its picture |
| `scripts/check_rules.py` | runs the own rule checks on a GDS file |
| `scripts/convert_runs.py` | runs `make corners` and `make mc` and prints their tables |
| `scripts/sizing.py` | sweeps the device tables and picks the generated sizes |
| `scripts/sndr_long.py`, `datasheet.py` | the long model records and the generator of `doc/datasheet.md` |
| `signoff/` | the two signoff configurations, the locked limits and the pending list |
| `tests/faults/` | the planted faults that signoff applies |
| `doc/datasheet.md` | the datasheet, generated by `scripts/datasheet.py` with its plots |
| `doc/design_review.rst` | the review findings and what covers each |
| `doc/failures.md` | design failures with their cause and fix |

## Setting up and testing

You need the IHP SG13G2 kit under `$PDK_ROOT`, the stock OpenROAD flow under `$FLOW_HOME` with OpenROAD and Yosys, ngspice 45 with its XSPICE code models, Verilator 5, Icarus Verilog, KLayout with its Python module, Python 3 and the project's sign-off tool `signoff`, which runs KLayout, Magic and Netgen for the drawn array. Two commands do all the set-up and the test:

```
bash scripts/setup.sh
make check
```

The first installs missing Debian packages, checks that the tools are on your PATH, and makes `build/venv` with the Python packages of `requirements.txt`. Where you have not set `PDK_ROOT` or `FLOW_HOME`, it and the Makefile take the tools' own folders, `/opt/pdk` and `/opt/orfs/flow`. Each target that simulates draws the array and builds the controller first where they are missing, so `make typ` works straight after set-up. The second builds the controller for d_cosim, draws the array, runs the pytest cases and the own rule check, runs `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`. CI (`.ci/run`) runs exactly these two commands.

`signoff` is the project's sign-off, and a tool the project needs. Its last line is its verdict, and only SIGNOFF PASS is signed off. While rows stand in `signoff/pending` the verdict is SIGNOFF OPEN.

| target | what it does |
|---|---|
| `make cosim` | builds `build/cosim/sar_cosim.so` for d_cosim |
| `make layout` | draws `build/layout/cdac_array.gds` |
| `make test` | runs the pytest cases |
| `make rules` | measures LU.b and the wide-line spacing on the drawn array |
| `make typ` | converts the eight levels at tt and prints each code and swap state |
| `make check` | all of the above, then `signoff run` and the pending list |
| `make sizing` | sweeps the device tables and writes the generated sizes |
| `make corners` | converts the eight levels at every corner and prints one table |
| `make mc` | converts them under fixed-seed mismatch, 20 seeds in all |
| `make crossings` | runs each block's shortest bench at the four corner crossings |
| `make model` | runs the error and noise model at every corner |
| `make sndr-long` | records long model runs from the last `make model` |
| `make datasheet RUN_NAME="..."` | writes `doc/datasheet.md` from the last whole signoff run, or from the folders in `SIGNOFF_RUNS` |
| `make delays` | runs the controller's flow and writes the bridges' delays to `benches/controller_delays.toml` |

## Run times

The convert bench simulates one conversion of reset and ten conversions, 11.1 us in all, in one ngspice thread, and runs the model's block runs for the agreement beside it. The model bench runs its transfer run, and beside it the settle, hold, sampled-error, unit and trim-step runs, each one ngspice process. In the CI run below, with the benches side by side on this 8-core machine, they took this much CPU.

| corner | convert, ngspice | convert, model's block runs | model bench | comparator_trim | switch_stress | hold_droop |
|---|---|---|---|---|---|---|
| tt | 452 s | 186 s | 643 s | 292 s | 211 s | 124 s |
| ss_cold | 375 s | 174 s | 653 s | 294 s | 183 s | 97 s |
| ff_hot | 480 s | 165 s | 623 s | 285 s | 195 s | 107 s |

The driver fault reruns the model bench at ss_cold alone, through the project's row `dnl_ss_cold`, and took 607 s. The pair fault reruns the 30 offset samples at ff_hot alone, through `comparator_offset_ff_hot`. The offset bench runs 90 samples, each about as long as the model's nominal offset run of 7 to 8 s. The controller's flow took 403 s, and setup, pytest, the array's own signoff and the short decks the rest.

A clean clone ran `.ci/run` under `/usr/bin/time` on 2026-12-25, with an empty HOME and CI=true on this 8-core machine. It exited 0 in 22 min 23 s of wall time and 7900 s of user and 122 s of system CPU, 133.7 CPU-minutes. That meets the 30 minutes and misses the 110 CPU-minutes. Its 404 pytest cases passed, `signoff/cdac_array.toml` ended in SIGNOFF PASS, and `signoff/hagstone_sar.toml` ended in SIGNOFF OPEN with 34 of 36 rows met, the two open rows listed, and all three of its faults caught. A machine with fewer cores was not tried. On 2 cores the same CPU would take about 67 minutes.

Four runs measured the budget, and `signoff/pending` lists it as `ci_cpu`.

| run | CPU-minutes | what had changed before it |
|---|---|---|
| 2026-12-24 | 129.5 | the trim, the calibration and the coupling-map placement added. The driver fault's settle deck quit, so SIGNOFF FAIL |
| 2026-12-25, first | 134.3 | the settle deck mended. The offset bench at reltol 1e-4 (442 to 270 s at tt), the offset row at ff_hot alone for the pair fault, and no noise run in the convert bench's agreement |
| 2026-12-25, second | 133.7 | the offset search in two passes (270 to 203 s at tt), and the Icarus calibration run dropped from pytest, since its signoff row runs it |
| 2026-12-25, third | 139.5 | docs, and one model function for the calibrated spectra, which gives the same figures. Exit 0 in 23 min 23 s, with the convert bench's ngspice run at 500, 404 and 457 s |

Each step above cut a run that another run repeated or a tolerance that moved no figure beyond its search bin. The CPU that stays is the transistor-level simulation that the rows need, since device evaluation took 85% of the analysis time in ngspice's `rusage` of the transfer deck cut to 600 ns at tt. The model bench and the convert bench each run the same transfer and offset decks at each corner (about 180 s a corner), and the hold_droop bench runs the same hold deck as the model bench (about 110 s a corner). Sharing those would save about 15 minutes, which still leaves the budget missed, so it was not done.

