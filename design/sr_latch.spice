* SR latch

.subckt sr_latch VDD VSS S_N R_N Q QB

* Input inverters
* Buffer both inputs before the NAND pair, since a NAND input's capacitance
* follows the latch state and would load the comparator outputs unequally,
* an offset of more than 1 mV that flips with the last decision.
XMSN1 set S_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ near-minimum input, equal on both comparator outputs
XMSP1 set S_N VDD VDD sg13_lv_pmos w=0.45u l=0.13u
XMSN2 set_n set VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMSP2 set_n set VDD VDD sg13_lv_pmos w=0.45u l=0.13u
XMRN1 reset R_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMRP1 reset R_N VDD VDD sg13_lv_pmos w=0.45u l=0.13u
XMRN2 reset_n reset VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMRP2 reset_n reset VDD VDD sg13_lv_pmos w=0.45u l=0.13u

* NAND pair
XMP1 Q set_n VDD VDD sg13_lv_pmos w=0.45u l=0.13u
XMP2 Q QB VDD VDD sg13_lv_pmos w=0.45u l=0.13u
XMN1 Q set_n stack_q VSS sg13_lv_nmos w=0.6u l=0.13u  $ stacked pair at twice the inverter width
XMN2 stack_q QB VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMP3 QB reset_n VDD VDD sg13_lv_pmos w=0.45u l=0.13u
XMP4 QB Q VDD VDD sg13_lv_pmos w=0.45u l=0.13u
XMN3 QB reset_n stack_qb VSS sg13_lv_nmos w=0.6u l=0.13u
XMN4 stack_qb Q VSS VSS sg13_lv_nmos w=0.6u l=0.13u

* Tie each stack node to VSS while its top device is off
* Left floating, the node follows set_n and QB falling together to -0.21 V and holds there for the
* rest of the half period, which puts 1.46 V across the top device at ff_hot. The tie turns on
* one inverter before the top device turns off.
XMNTQ stack_q set VSS VSS sg13_lv_nmos w=0.15u l=0.13u    $ minimum, only holds the node
XMNTQB stack_qb reset VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* Wire-load estimates, route to the bridge
CWQ Q VSS 5f
CWQB QB VSS 5f

.ends sr_latch
