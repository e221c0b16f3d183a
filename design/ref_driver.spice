* Reference switch driver

.subckt ref_driver VDD VREF VSS IN BOT

* Invert the control on VDD
XMPPRE INB IN VDD VDD sg13_lv_pmos w=0.3u l=0.13u     $ small, its VDD current is the driver's share of the supply power
XMNPRE INB IN VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* Switch the bottom plate between VREF and VSS
* The PMOS well sits on VREF. Its gate swings to VDD, above VREF, so it is firmly off in the low state.
XMPOUT BOT INB VREF VREF sg13_lv_pmos w=1.5u l=0.13u   $ 1.9 kohm at Vgs = -1.0 V and ss_cold, tau 0.7 ns into the 64-unit piece
XMNOUT BOT INB VSS VSS sg13_lv_nmos w=0.5u l=0.13u     $ 1.7 kohm at ss_cold, tau 0.8 ns, matches the pull-up

.ends ref_driver
