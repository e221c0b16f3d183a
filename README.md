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

Every figure below comes from a transistor-level simulation of the schematics with estimated wire loads, through `signoff run signoff/hagstone_sar.toml` at the corner named. The run column names the run that made each figure, and `build/signoff/hagstone_sar/spec/table.md` holds its table. None is from an extracted layout yet. The corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, res, cap and hbt wcs) and ff_hot (ff, 1.32 V, 105 C, bcs).

| figure | tt | ss_cold | ff_hot | limit | source | run |
|---|---|---|---|---|---|---|
| convert.max_error_lsb, 8 levels over +-0.9 V after endpoint fit | 0.57 | 0.57 | 0.71 | at most 2 LSB | transistors | CI run of `make check`, 2026-12-23 |
| convert.power_uw, VDD only | 4.63 | 3.54 | 6.72 | at most 30 uW at tt | transistors | CI run of `make check`, 2026-12-23 |
| convert.full_scale_vpp | 1.942 | 1.946 | 1.938 | 2 Vpp specified | transistors | CI run of `make check`, 2026-12-23 |
| comparator_noise.vn_rms_mv, estimate from .noise | 0.159 | 0.120 | 0.212 | at most 0.5 mV rms | schematic | CI run of `make check`, 2026-12-23 |
| comparator_offset.vos_mv, sigma of 30 seeds | 2.88 | 2.80 | 3.06 | at most 6 mV | schematic | CI run of `make check`, 2026-12-23 |
| dac_settle.settle_ns, to 0.5 LSB after the weight-256 move | | 3.21 | | at most 35 ns at ss_cold | schematic, not yet extracted | CI run of `make check`, 2026-12-23 |

The rows of the model (DNL, SNDR, SFDR and the model's agreement with the transistors) and of the controller's own bench, reset test and flow are not built yet. They stand in `signoff/pending` with every other open item, and `make check` prints that list at its end.

The measured full scale falls about 3% short of 2 Vpp, because the top-plate parasitic (the comparator's input, the switches' junctions and the wiring) attenuates the DAC and not the sampled input. Inputs of +-1.0 V read 1023 and 0. This shortfall is listed in `signoff/pending`.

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

## Files

| path | contents |
|---|---|
| `design/` | one SPICE subcircuit a block, with the reason for each size beside the device |
| `rtl/sar_controller.sv` | the SAR controller |
| `rtl/sar_cosim.sv` | its wrapper for ngspice's d_cosim, with words of at most 32 bits |
| `benches/` | the signoff benches, and `controller.inc`, which puts the controller into a deck |
| `hagstone/measure.py` | endpoint fit, code-density DNL and coherent FFT |
| `scripts/build_cosim.py` | builds the controller with Verilator and checks its port order against `benches/controller.inc` |
| `signoff/` | the signoff configuration, the locked limits and the pending list |
| `doc/design_review.rst` | the review findings and what covers each |
| `doc/failures.md` | design failures with their cause and fix |

## Setting up and testing

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with its XSPICE code models, Verilator 5, Icarus Verilog, Python 3 and the project's sign-off tool `signoff`. Two commands do all the set-up and the test:

```
bash scripts/setup.sh
make check
```

The first installs missing Debian packages, checks that the tools are on your PATH, and makes `build/venv` with the Python packages of `requirements.txt`. The second builds the controller for d_cosim, runs the pytest cases, runs `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`. CI (`.ci/run`) runs exactly these two commands.

`signoff` is the project's sign-off, and a tool the project needs. Its last line is its verdict, and only SIGNOFF PASS is signed off. While rows stand in `signoff/pending` the verdict is SIGNOFF OPEN.

| target | what it does |
|---|---|
| `make cosim` | builds `build/cosim/sar_cosim.so` for d_cosim |
| `make test` | runs the pytest cases |
| `make typ` | converts the eight levels at tt and prints each code and swap state |
| `make check` | all of the above, then `signoff run` and the pending list |

`make corners`, `make mc`, `make sizing`, `make layout`, `make model` and `make sndr-long` are not built yet. Each stops with an error that says so.

## Run times

The convert bench simulates one conversion of reset and ten conversions, 11.1 us in all, in one ngspice thread. In the green CI run of `make check` on 2026-12-23, on an 8-core machine that ran the comparator's mismatch samples alongside, it took this much CPU at each corner against a budget of 5 minutes. The same bench alone at tt took 265 s.

| corner | convert CPU time |
|---|---|
| tt | 326 s |
| ss_cold | 261 s |
| ff_hot | 347 s |

signoff runs the corners side by side, so that whole run of `.ci/run` took 6 min 9 s of wall time. The budget is missed at tt and ff_hot under that load, and the miss is listed in `signoff/pending`. A machine with fewer cores runs fewer simulations at once and takes longer, which was not measured.
