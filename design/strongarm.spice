* StrongARM comparator

.subckt strongarm VDD VSS CLK INP INN OUTP OUTN

* Clock buffer, evaluating while CLK is low
XMBN clock CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u  $ drives about 8 fF of gates, edge near 0.1 ns
XMBP clock CLK VDD VDD sg13_lv_pmos w=1u l=0.13u    $ twice the NMOS for equal edges

* Tail
XMT tail clock VSS VSS sg13_lv_nmos w=0.5u l=0.13u  $ saturated at ff_hot, so the pair runs at higher gm/ID there

* Input pair
XMIP integn INP tail VSS sg13_lv_nmos w=8u l=0.5u ng=2  $ WL 4 um2 gives 2.8 mV sigma, gm/ID 13 to 6 at Vgs 0.5 V
XMIN integp INN tail VSS sg13_lv_nmos w=8u l=0.5u ng=2  $ L 0.5u has 12x the current of L 0.13u at ss_cold, 0.5 V

* Integration capacitors
XCIN integn VSS cap_cmim w=6u l=6u  $ 55 fF sets gm x t_int, so noise 0.21 mV at ff_hot
XCIP integp VSS cap_cmim w=6u l=6u  $ 0.1% mismatch, 0.01 mV of offset

* Cross-coupled pairs
XMNN OUTN OUTP integn VSS sg13_lv_nmos w=2u l=0.25u  $ regeneration near 0.2 ns, offset shared by the integration gain
XMNP OUTP OUTN integp VSS sg13_lv_nmos w=2u l=0.25u
XMPN OUTN OUTP VDD VDD sg13_lv_pmos w=2u l=0.25u     $ matched as the NMOS, acts last, so its offset counts least
XMPP OUTP OUTN VDD VDD sg13_lv_pmos w=2u l=0.25u

* Precharge
XMRON OUTN clock VDD VDD sg13_lv_pmos w=0.5u l=0.13u   $ resets 15 fF in well under the half period
XMROP OUTP clock VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMRIN integn clock VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ resets 70 fF within 2 ns at ss_cold
XMRIP integp clock VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* Wire-load estimates
CWCLOCK clock VSS 2f
CWOUTN OUTN VSS 2f
CWOUTP OUTP VSS 2f
CWINTEGN integn VSS 1f
CWINTEGP integp VSS 1f

.ends strongarm
