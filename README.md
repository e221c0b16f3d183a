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

Every figure below comes from a transistor-level simulation through `signoff`, at the corner named. The corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, res, cap and hbt wcs) and ff_hot (ff, 1.32 V, 105 C, bcs). The source column says where the unit array was its extracted layout. The sampling switch, drivers, comparator, latch and decoupling are schematics with junction areas and wire-load estimates in every row. The paragraph below the table names the run that made the figures, and `build/signoff/NAME/spec/table.md` holds each run's table.

| figure | tt | ss_cold | ff_hot | limit | source |
|---|---|---|---|---|---|
| convert.max_error_lsb, 8 levels over +-0.9 V after endpoint fit | 0.86 | 0.57 | 0.43 | at most 2 LSB | transistors, extracted array |
| convert.power_uw, VDD only | 5.06 | 3.99 | 7.25 | at most 30 uW at tt | transistors, extracted array |
| convert.full_scale_vpp | 1.967 | 1.967 | 1.963 | 2 Vpp specified | transistors, extracted array |
| comparator_noise.vn_rms_mv, estimate from .noise | 0.153 | 0.113 | 0.198 | at most 0.5 mV rms | schematic |
| comparator_offset.vos_mv, sigma of 30 seeds | 2.99 | 2.92 | 3.15 | at most 6 mV | schematic |
| dac_settle.settle_ns, to 0.5 LSB after the weight-256 move | | 4.33 | | at most 35 ns at ss_cold | extracted array, in both configurations |
| hold_droop.drift_lsb, plate sampled at 0.03 V, the project's own row | 0.042 | 0.036 | 0.137 | at most 0.25 LSB | transistors, extracted array |
| cdac_array DRC, LVS and area | | | | zero errors, a match | 0 errors, match, 9394 um2 |

Every figure in this table comes from the last clean-clone run of `.ci/run` on 2026-12-24, whose figures equal those of the run before it (`make check`, with `signoff run` on `signoff/hagstone_sar.toml` and `signoff/cdac_array.toml`). `signoff/cdac_array.toml` ended in SIGNOFF PASS. `signoff/hagstone_sar.toml` ended in SIGNOFF OPEN, since the rows of the model and the controller stand in `signoff/pending`. Both planted faults were caught. LVS caught the shared bottom-plate track in the layout, and the offset row caught the comparator's input pair entered a decade too narrow.

The rows of the model (DNL, SNDR, SFDR and the model's agreement with the transistors) and of the controller's own bench, reset test and flow are not built yet. They stand in `signoff/pending` with every other open item, and `make check` prints that list at its end.

The measured full scale falls about 1.7% short of 2 Vpp, because the top-plate parasitic (the array's wiring to VSS, the comparator's input and the switches' junctions) attenuates the DAC and not the sampled input. Inputs of +-1.0 V read 1023 and 0. This shortfall is listed in `signoff/pending`.

## Conversion

One conversion takes 16 clock periods of 62.5 ns, counted from the rising edge that starts it.

| cycles | phase | what happens |
|---|---|---|
| 0 to 3 | track | SAMPLE high, top plates follow VIP and VIN |
| 4 | bit 1 | the rising edge opens the switches, the comparator fires while CLK is low |
| 5 to 13 | bits 2 to 10 | the rising edge registers the last decision and moves one capacitor |
| 14 | output | decision 10 registered, CODE and SWAP valid with VALID |
| 15 | rotate | swap state toggled, bottom plates to the next state's start pattern |

Reset is synchronous and holds the controller in cycle 15 with SAMPLE low, swap state 0 and state 0's start pattern, so the boost capacitors charge during reset. Release reset at least one conversion after the supply has settled.

## Ports

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V analog supply and ground |
| VREF | supply | 1.0 V reference, decoupled on the core by 15 pF of cap_cmim |
| VIP, VIN | analog in | differential input about 0.5 V |
| CLK | digital in | 16 MHz clock, to the comparator buffer and to the controller |
| RST_N | digital in | synchronous active-low reset (controller) |
| CODE[9:0], VALID, SWAP | digital out | output code, its strobe in cycle 14, and the swap state of that conversion (controller) |

The core (`design/sar_core.spice`) also carries SAMPLE, DRVP[31:0], DRVN[31:0], COMP and COMPB between itself and the controller.

## Start-up and stability

The converter has no feedback amplifier and no bias circuit, so no stability or start-up row applies. Its only stored states are the boost capacitors and the kicked gate node of each sampling switch, and the controller. The convert bench is the start-up run. It ramps the supply from zero, holds reset for one conversion, and judges the first conversion after reset (the -0.9 V level, an end point of the fit) at every corner.

## Sampling switch in hold

Each switch samples through two NMOS devices in series on one bootstrapped gate. In hold the middle node is pulled to VDD, and the gate is discharged onto a local node that a 110 fF capacitor kicks about 0.25 V below VSS once the gate is down. Both devices then hold at a negative gate voltage, so a plate sampled near VSS does not leak away at ff_hot. The row `hold_droop` of `signoff/hagstone_sar.toml` holds a plate sampled at 0.03 V for 9.5 periods with its input swinging across the range, and limits its drift to 0.25 LSB at every corner. The kicked node puts up to 1.60 V across some device terminals at ff_hot, which is listed in `signoff/pending`.

The switch's own figures come from `benches/switch_char.toml`, outside CI, on the schematic.

| figure | corner | value | run |
|---|---|---|---|
| Ron over 0 to 1 V | ss_cold | 112 to 182 ohm | `signoff sim benches/switch_char.toml switch_ron --corner ss_cold`, 2026-12-23 |
| leakage into the held plate at 0, 0.03 and 0.5 V | ff_hot | 0.84, 0.61 and 0.36 nA | `... switch_leak --corner ff_hot`, 2026-12-23 |
| pedestal spread, 0.05 to 0.95 V | ss_cold | -1.36 mV | `... switch_pedestal --corner ss_cold`, 2026-12-23 |
| error of a 490 kHz tone, worst of 100 samples | ss_cold | 0.040 mV | `... switch_tone --corner ss_cold`, 2026-12-23 |
| error of a 490 kHz tone, worst of 100 samples | ff_hot | 0.34 mV | `... switch_tone --corner ff_hot`, 2026-12-23 |

## Drawn unit array

![The drawn unit array, one side](doc/cdac_array.png)

`make layout` draws one side's array, `cdac_array`, with gdstk from the kit's cmim PCell, which KLayout makes once into `build/layout/`. The 512 units of 1.5 x 1.5 um sit on a 3.28 um grid of 32 columns and 16 rows inside a ring of 100 dummy units tied to VSS. Every piece is point-symmetric about the centre, the outer columns are shared out by quarters so the four 64-unit and 32-unit halves see the same edges and stripes, and the single units sit in the two centre columns. TopMetal1 stripes join the top plates. Each piece's Metal5 bottom plates drop to one Metal4 track a column, and the tracks run to 32 Metal3 bus lines labelled B0 to B31. One substrate tap ties the substrate to VSS. Both sides of the converter place this one cell.

`signoff/cdac_array.toml` signs the array off on its own, with DRC, LVS, capacitance extraction and the settle row on the extracted netlist. `signoff/hagstone_sar.toml` simulates the extracted array in every bench that places it.

| figure | value |
|---|---|
| size | 115.5 x 81.4 um (9394 um2) |
| top plate to VSS, extracted | 17.1 fF, 0.93% of the array |
| top plate to the bottom-plate wiring, extracted | 179 fF, which moves with the DAC |
| full scale at tt, ss_cold and ff_hot | 1.967, 1.967 and 1.963 Vpp in `make corners` of 2026-12-24, a gain error of -1.6%, -1.6% and -1.9% |

The full scale gives the gain error directly: 2 Vpp against the measured figure. The comparator's input and the switches' junctions add to the extracted top-plate parasitic, and together they set the shortfall.

## Corners, mismatch and crossings

`make corners` runs the convert bench at every corner through `signoff sim` and prints one table of codes, swap states and fit errors. `make mc` runs it under fixed-seed mismatch through `benches/mc.toml`, with 10 seeds at tt and 5 at each of ss_cold and ff_hot. Each seed draws the kit's MOS mismatch and its cap_cmim mismatch, since signoff loads the kit's mismatch sections (`mos_*_mismatch` and `cap_*_mismatch`) for a sampled run. `make crossings` runs each block's shortest bench at four corners that the specification's ranges allow beyond the three of CI. All three are outside CI.

Every seed met the 2 LSB of the convert rows in `make mc` of 2026-12-24, with the 2 ns maximum step of the convert bench.

| corner | seeds | worst error after endpoint fit | power | full scale |
|---|---|---|---|---|
| tt | 10 | 0 to 1.00 LSB | 5.06 to 5.11 uW | 1.965 to 1.967 Vpp |
| ss_cold | 5 | 0.57 to 0.86 LSB | 3.91 to 4.04 uW | 1.967 to 1.969 Vpp |
| ff_hot | 5 | 0.43 to 1.14 LSB | 7.24 to 7.38 uW | 1.961 to 1.963 Vpp |

An earlier `make mc` of 2026-12-23, with a 4 ns maximum step, lost seed 4 at ss_cold and at ff_hot. ngspice stopped with 'timestep too small' at 9.157 us, a falling clock edge of the comparator in the track phase of the +1.0 V conversion. Its other 18 seeds gave 0 to 1.00 LSB. The bench's step is now capped at 2 ns, and `doc/failures.md` records the case.

The crossings are ff at 1.08 V and 105 C, ss at 1.32 V and 105 C, ff_hot with wcs passives, and ss_cold with bcs passives (`benches/crossings.toml`). Every row held at each of them in `make crossings` of 2026-12-23. The extracted array served the settle row.

| bench | ff_hot_low | ss_hot_high | ff_hot_passive_wcs | ss_cold_passive_bcs | limit |
|---|---|---|---|---|---|
| hold_droop.drift_lsb | 0.178 | 0.039 | 0.109 | 0.042 | 0.25 |
| comparator_noise.vn_rms_mv | 0.206 | 0.179 | 0.188 | 0.119 | 0.5 |
| dac_settle.settle_ns, extracted array | 2.88 | 3.90 | 2.93 | 3.96 | 35 |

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
| `signoff/` | the two signoff configurations, the locked limits and the pending list |
| `tests/faults/` | the planted faults that signoff applies |
| `doc/design_review.rst` | the review findings and what covers each |
| `doc/failures.md` | design failures with their cause and fix |

## Setting up and testing

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with its XSPICE code models, Verilator 5, Icarus Verilog, KLayout with its Python module, Python 3 and the project's sign-off tool `signoff`, which runs KLayout, Magic and Netgen for the drawn array. Two commands do all the set-up and the test:

```
bash scripts/setup.sh
make check
```

The first installs missing Debian packages, checks that the tools are on your PATH, and makes `build/venv` with the Python packages of `requirements.txt`. The second builds the controller for d_cosim, draws the array, runs the pytest cases and the own rule check, runs `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`. CI (`.ci/run`) runs exactly these two commands.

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

`make model` and `make sndr-long` are not built yet. Each stops with an error that says so.

## Run times

The convert bench simulates one conversion of reset and ten conversions, 11.1 us in all, in one ngspice thread. In the last clean-clone run of `.ci/run` on 2026-12-24, on an 8-core machine where signoff ran the three corners side by side, it took this much CPU at each corner against the plan's budget of 5 minutes. The run before it, with the same circuits and benches, took 300, 269 and 314 s.

| corner | convert CPU time |
|---|---|
| tt | 262 s |
| ss_cold | 240 s |
| ff_hot | 284 s |

That whole run of `.ci/run` took 7 min 23 s of wall time. The budget is met with little margin and was missed at ff_hot in the run before, so the item stays listed in `signoff/pending`. A machine with fewer cores runs fewer simulations at once and takes longer, which was not measured.
