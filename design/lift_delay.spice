* Lift delay

.subckt lift_delay VDD VSS SAMPLE LIFT

* Invert the sampling clock with a slow rise
* The lift follows once both switch gates are at VSS (0.65 ns after the sampling edge at ss_cold,
* 0.35 ns at ff_hot), and no later than needed. Until it lands, a plate sampled at a 0 V pin sits
* a few millivolts below VSS with the comparator's drains at VDD, more than 1.32 V at ff_hot.
XMPSLOW SLOW SAMPLE VDD VDD sg13_lv_pmos w=0.15u l=0.5u   $ starved rise sets the delay
XMNSLOW SLOW SAMPLE VSS VSS sg13_lv_nmos w=0.5u l=0.13u   $ fast fall, the lift drops at once in track
XCSLOW SLOW VSS cap_cmim w=1.2u l=1.2u                    $ 2.3 fF, LIFT 0.45 ns after the edge at ff_cold_high and 0.83 ns at ss_hot_high

* Square the edge and drive the lift drivers
XMPSHARP SHARP SLOW VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMNSHARP SHARP SLOW VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMPLIFT LIFT SHARP VDD VDD sg13_lv_pmos w=1u l=0.13u     $ four driver inputs and the route, about 25 fF, rise near 0.2 ns
XMNLIFT LIFT SHARP VSS VSS sg13_lv_nmos w=1u l=0.13u     $ fall near 0.1 ns, LIFT is low 0.25 ns after SAMPLE rises at ff_hot

* Wire-load estimates
CWSLOW SLOW VSS 1f
CWSHARP SHARP VSS 1f
CWLIFT LIFT VSS 20f  $ route to the four lift drivers of both sides

.ends lift_delay
