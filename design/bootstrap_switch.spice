* Bootstrapped sampling switch

.subckt bootstrap_switch VDD VSS SAMPLE IN OUT

* Buffer the sampling clock
XMP1 CKB SAMPLE VDD VDD sg13_lv_pmos w=1u l=0.13u    $ one bridge load, edges well under 1 ns
XMN1 CKB SAMPLE VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP2 CK CKB VDD VDD sg13_lv_pmos w=1u l=0.13u
XMN2 CK CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* Delay the clock
* CKI rises two gates after the sampling edge and falls late at the start of track, and CKD
* follows it one gate later with a slow fall.
XMP3 CKI CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMN3 CKI CK VSS VSS sg13_lv_nmos w=0.15u l=0.5u   $ slow fall, holds the boost back at the start of track
XMP4 CKD CKI VDD VDD sg13_lv_pmos w=0.15u l=1u     $ slow rise, the boost waits about 3 ns at the start of track for the lift plate to fall, else it pulls the tracking plate below VSS
XMN4 CKD CKI VSS VSS sg13_lv_nmos w=0.15u l=1u     $ slow fall, the middle node rises about 1 ns after the gate is down
XCD CKD VSS cap_cmim w=3u l=3u                      $ delay load, 14 fF

* Start the boost after the lift has dropped
* BOOST is CK and CKD, so it falls with CK at the sampling edge and rises after CKD at the start
* of track. By then the lift plate has reached VSS, and the plate's step at the start of track
* no longer kicks a lift plate that is still at VREF above the rails.
XMPBA BOOSTN CK VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMPBB BOOSTN CKD VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMNBA BOOSTN CKD BSTACK VSS sg13_lv_nmos w=0.3u l=0.13u   $ late input on top, so the stack node never floats below VSS when CK falls
XMNBB BSTACK CK VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMPB BOOST BOOSTN VDD VDD sg13_lv_pmos w=1u l=0.13u
XMNB BOOST BOOSTN VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* Discharge the bottom plate once the gate is going
* DISX rises one gate after BOOST falls and falls slowly at the start of track, so the bottom
* plate stays near VSS until the gate has charged.
XMPDX DISX BOOST VDD VDD sg13_lv_pmos w=1u l=0.13u     $ fast rise, also the strong gate discharge below
XMNDX DISX BOOST VSS VSS sg13_lv_nmos w=0.15u l=0.5u   $ slow fall, limits the bottom plate's undershoot at the start of track
XMNDIS X DISX VSS VSS sg13_lv_nmos w=2u l=0.13u        $ bottom plate to VSS in hold

* Charge the boost capacitor in hold
* Once the gate falls, XMPCHG also drains the top plate toward VDD, so the top plate follows
* the gate down and no device sees VIN plus VDD while the bottom plate is still at the input.
XMPCHG VDD G Y Y sg13_lv_pmos w=2u l=0.13u    $ top plate to VDD, well on the boosted node, charges within the hold at ss_cold
XCB Y X cap_cmim w=16u l=16u                    $ boost, 390 fF, gate at VIN + 0.87 VDD so the cascode stays within 1.5 V with a pin at VDD

* Place the boost capacitor across gate and input in track
XMPTOP Y Z G Y sg13_lv_pmos w=2u l=0.25u      $ top plate to gate, gate up in about 1 ns, so the plate lags it by no more than 1.32 V
XMNIN IN G X VSS sg13_lv_nmos w=4u l=0.13u    $ bottom plate to input
XMPZ Z BOOST VDD VDD sg13_lv_pmos w=1u l=0.13u        $ Z at VDD in hold keeps XMPTOP off, pulls Z up before the gate's fall drags it below VSS
XMNZ0 Z BOOST X VSS sg13_lv_nmos w=0.3u l=0.5u        $ starts the boost, slowly
XMNZ Z G X VSS sg13_lv_nmos w=0.3u l=0.5u             $ takes Z the whole way to the input, so XMPTOP sees no more than VDD
XCZ Z VSS cap_cmim w=2.6u l=2.6u                      $ 10 fF, keeps Z within a few mV of the rails when the gate moves

* Discharge the gate to VSS through a cascode
* Discharge in two steps. A weak device takes the gate down while the cascode's source is still
* near VDD less a threshold, and a strong one two gates later, once the gate is below about
* VDD plus 0.4 V. Both at once put 1.6 to 1.9 V across the cascode for a moment.
XMNGD1 G VDD NG VSS sg13_lv_nmos w=16u l=0.13u ng=4   $ cascode, wide so it carries the first step with little overdrive, 1.46 V at most at ss_cold with a pin at VDD
XMNGD2 NG CKB VSS VSS sg13_lv_nmos w=0.45u l=0.13u     $ weak first step, wider puts more across the cascode, narrower bends the sampled level
XMNGD3 NG DISX VSS VSS sg13_lv_nmos w=3u l=0.13u      $ strong second step, gate at VSS within 0.65 ns of the edge at ss_cold
XMPNG NG CKB VDD VDD sg13_lv_pmos w=0.3u l=0.13u      $ holds the cascode's source at VDD in track, else the cascode sees up to 1.5 V

* Hold the middle node two thresholds below VDD
* Two diodes from MIDUP charge the middle node to about 0.7 V at ff_hot once the gate is down.
* The output device then sits at Vgs = -V(OUT) with its plate lifted to 0.1 V, and keeps its
* drain within 1.32 V of a plate that decision 1 takes below VSS when both pins sit at VSS.
XMPMU MIDUP CKD VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMNMU MIDUP CKD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMNMID1 MIDUP MIDUP MU VSS sg13_lv_nmos w=0.5u l=0.13u   $ off in track with MIDUP at VSS
XMNMID2 MU MU M VSS sg13_lv_nmos w=0.5u l=0.13u
XCM M VSS cap_cmim w=5u l=5u                               $ 38 fF, halves the middle node's swing as the gate moves

* Sample through two devices in series
XMSIN IN G M VSS sg13_lv_nmos w=16u l=0.13u ng=4    $ half the on-resistance, 250 ohm for the pair at 1 V and ss_cold
XMSOUT M G OUT VSS sg13_lv_nmos w=16u l=0.13u ng=4  $ the other half, minimum length has the least leakage here

* Wire-load estimates
CWG G VSS 2f      $ gate route to both sampling devices and the cascode
CWM M VSS 0.5f
CWX X VSS 1f
CWY Y VSS 1f

.ends bootstrap_switch
