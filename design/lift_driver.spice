* Lift driver

.subckt lift_driver VDD VREF VSS IN LIFT BOT

* Pass the control only once LIFT is high
* In track the controller already holds IN high on the lifting piece, and LIFT keeps the plate
* at VSS until the switch gates are at VSS.
XMPA1 GATED_N IN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMPA2 GATED_N LIFT VDD VDD sg13_lv_pmos w=0.3u l=0.13u
* Put LIFT's device on top, so the stack's middle node never floats at VSS when LIFT falls
* at the start of track, where LIFT's edge would kick it below VSS.
XMNA1 GATED_N LIFT STACK VSS sg13_lv_nmos w=0.6u l=0.13u   $ fast rise of GATED_N, so the plate drops before the switch gate rises
XMNA2 STACK IN VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMPB GATED GATED_N VDD VDD sg13_lv_pmos w=1u l=0.13u     $ drives the driver's own inverter and its 15 fF wire estimate, near 0.1 ns
XMNB GATED GATED_N VSS VSS sg13_lv_nmos w=0.6u l=0.13u   $ fall near 0.1 ns, the plate reaches VSS before BOOST rises

* Drive the bottom plate through the common output stage
XDRIVER VDD VREF VSS GATED BOT ref_driver

* Wire-load estimates
CWGATED_N GATED_N VSS 0.5f
CWGATED GATED VSS 0.5f

.ends lift_driver
