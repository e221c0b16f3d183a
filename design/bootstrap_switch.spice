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

* Release the negative rail after the gate has gone
* H swings between VDD and NEG, so the holder sits at Vgs = 0 while NEG is below VSS.
XMPDB CKDB CKD VDD VDD sg13_lv_pmos w=0.15u l=1u     $ slow rise, the gate is down before the holder lets go
XMNDB CKDB CKD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCDB CKDB VSS cap_cmim w=3u l=3u                      $ delay load, 14 fF
XMPH H CKDB VDD VDD sg13_lv_pmos w=0.15u l=0.5u      $ weak, its off leakage lands on NEG
XMNH H CKDB NEG VSS sg13_lv_nmos w=0.3u l=0.13u      $ low rail on NEG, keeps the holder off in hold
XMNHOLD NEG H VSS VSS sg13_lv_nmos w=3u l=0.13u      $ third of the discharge stack, minimum length leaks least

* Kick NEG below VSS once the holder is off
* KICK falls about a CKD delay after H, and rises two gates after H at the start of track.
* The kick forward-biases the n+ junctions on NEG a little. With them, the gate current of the
* discharge stack and XMPTOP's off current, NEG rises about 35 mV over the hold at ff_hot.
XMPKD KD CKDB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMNKD KD CKDB VSS VSS sg13_lv_nmos w=0.15u l=1u      $ slow fall, the holder is off before the kick
XCKD KD VSS cap_cmim w=3u l=3u                        $ delay load, 14 fF
XMPKB KICKB KD VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMNKB KICKB KD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMPK KICK KICKB VDD VDD sg13_lv_pmos w=1u l=0.13u
XMNK KICK KICKB VSS VSS sg13_lv_nmos w=1u l=0.13u      $ kick done within 10 ns of the edge at ss_cold
XCK KICK NEG cap_cmim w=8.5u l=8.5u                   $ 110 fF kicks G and NEG about 0.23 V below VSS at ss_cold, 0.27 V at ff_hot
XCN NEG VSS cap_cmim w=15u l=15u                      $ 340 fF holds NEG through the hold, and takes the gate charge with the holder

* Charge the boost capacitor in hold
* Discharge the bottom plate only after the gate has started to fall. With both at once the
* input device shorts IN to VSS for a moment and the dip on IN is sampled.
XMNDIS X CKI VSS VSS sg13_lv_nmos w=2u l=0.13u      $ bottom plate to VSS, two gates after the gate discharge
XMPCHG VDD G Y Y sg13_lv_pmos w=2u l=0.13u          $ top plate to VDD, well on the boosted node, charges in 3 ns at ss_cold
XCB Y X cap_cmim w=22u l=22u                          $ boost, 730 fF against about 75 fF on the gate node, makes up the charge the longer XMPTOP takes

* Place the boost capacitor across gate and input in track
XMPTOP Y Z G Y sg13_lv_pmos w=4u l=0.4u             $ top plate to gate, Vgs held at -VDD by Z, long for less leakage onto NEG
XMNIN IN G X VSS sg13_lv_nmos w=4u l=0.13u          $ bottom plate to input
XMPZ Z CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u       $ Z at VDD in hold keeps XMPTOP off
XMNZ0 Z CK X VSS sg13_lv_nmos w=0.5u l=0.13u        $ starts the boost
XMNZ Z G X VSS sg13_lv_nmos w=0.5u l=0.13u          $ takes Z the whole way to the input, so XMPTOP sees no more than VDD

* Discharge the gate onto NEG in hold
XMNGD1 G VDD NG VSS sg13_lv_nmos w=3u l=0.13u      $ cascode, keeps the boosted gate off XMNGD2's drain, 3u so the stack of three discharges as fast as two of 2u
XMNGD2 NG CKB NEG VSS sg13_lv_nmos w=3u l=0.13u     $ stays on in hold and carries the kick to the gate

* Sample through two devices in series
* The middle node is pulled to VDD in hold and the gate sits about 0.25 V below VSS with NEG,
* so the output device stays off with its plate at VSS.
XMSIN IN G M VSS sg13_lv_nmos w=16u l=0.13u ng=4    $ half the on-resistance, 182 ohm for the pair at 1 V and ss_cold
XMSOUT M G OUT VSS sg13_lv_nmos w=16u l=0.13u ng=4  $ the other half, minimum length has the least leakage here
XMPMID M CKD VDD VDD sg13_lv_pmos w=0.5u l=0.13u    $ holds M at VDD against the input device's leakage

.ends bootstrap_switch
