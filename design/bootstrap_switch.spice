* Bootstrapped sampling switch

.subckt bootstrap_switch VDD VSS SAMPLE IN OUT

* Buffer the sampling clock
XMP1 CKB SAMPLE VDD VDD sg13_lv_pmos w=1u l=0.13u    $ one bridge load, edges well under 1 ns
XMN1 CKB SAMPLE VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP2 CK CKB VDD VDD sg13_lv_pmos w=1u l=0.13u
XMN2 CK CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* Delay the clock for the bottom plate and middle node
* CKD must fall only after the switch gate has gone, or the middle-node pull-up injects charge
* into OUT through the output device while it is still on. XMN4 and its load set about 1 ns.
XMP3 CKI CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMN3 CKI CK VSS VSS sg13_lv_nmos w=0.15u l=0.5u   $ slow fall, XMNDIS holds the bottom plate while the gate charges
XMP4 CKD CKI VDD VDD sg13_lv_pmos w=0.5u l=0.13u     $ fast rise, pull-up off before the gate rises
XMN4 CKD CKI VSS VSS sg13_lv_nmos w=0.15u l=1u       $ slow fall, about 1 ns after CKB
XCD CKD VSS cap_cmim w=3u l=3u                        $ delay load, 14 fF

* Charge the boost capacitor in hold
* Discharge the bottom plate only after the gate has started to fall. With both at once the
* input device shorts IN to VSS for a moment and the dip on IN is sampled.
XMNDIS X CKI VSS VSS sg13_lv_nmos w=2u l=0.13u      $ bottom plate to VSS, two gates after the gate discharge
XMPCHG VDD G Y Y sg13_lv_pmos w=2u l=0.13u          $ top plate to VDD, well on the boosted node, charges in 3 ns at ss_cold
XCB Y X cap_cmim w=20u l=20u                          $ boost, 600 fF against about 75 fF on the gate node

* Place the boost capacitor across gate and input in track
XMPTOP Y Z G Y sg13_lv_pmos w=4u l=0.13u            $ top plate to gate, Vgs held at -VDD by Z
XMNIN IN G X VSS sg13_lv_nmos w=4u l=0.13u          $ bottom plate to input
XMPZ Z CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u       $ Z at VDD in hold keeps XMPTOP off
XMNZ0 Z CK X VSS sg13_lv_nmos w=0.5u l=0.13u        $ starts the boost
XMNZ Z G X VSS sg13_lv_nmos w=0.5u l=0.13u          $ takes Z the whole way to the input, so XMPTOP sees no more than VDD

* Discharge the gate in hold
XMNGD1 G VDD NG VSS sg13_lv_nmos w=2u l=0.13u       $ cascode, keeps the boosted gate off XMNGD2's drain
XMNGD2 NG CKB VSS VSS sg13_lv_nmos w=2u l=0.13u

* Sample through two devices in series
* The middle node is pulled to VDD in hold, so the output device sits at Vgs = -V(OUT) with its
* drain above OUT and leaks only through its junction. A single device at Vgs = 0 leaks
* about 2 nA/um at ff_hot, which would move the top plate by more than 10 mV over the hold.
XMSIN IN G M VSS sg13_lv_nmos w=16u l=0.13u ng=4    $ half the on-resistance, 186 ohm for the pair at 1 V and ss_cold
XMSOUT M G OUT VSS sg13_lv_nmos w=16u l=0.13u ng=4  $ the other half, minimum length has the least leakage here
XMPMID M CKD VDD VDD sg13_lv_pmos w=0.5u l=0.13u    $ holds M at VDD against the input device's leakage

.ends bootstrap_switch
