Comparator input-referred noise
* Estimate from .noise, since ngspice has no periodic noise analysis and its
* devices are silent in transient. A transient at the corner measures the
* integration time t_int, from the internal clock switching on until the
* integration nodes' common mode reaches half the supply, when the latch takes
* over. The .noise run biases a second copy at the start of evaluation and the
* input-referred density is integrated from 1 kHz to the equivalent noise
* bandwidth of the integration, 1/(2 t_int).

.option sparse
.option method=gear reltol=1e-4

* Hold the inputs at the converter's common mode
* The lift raises both plates by about 0.11 V once the switch gates are down (64 of 512 units,
* with the top plate's parasitics), and every move after it is differential.
.param common = {vcm + 0.11}

* Supplies
VDD vdd 0 {vdd}
VCM cm 0 {common}

* Clock with 1 ns edges through 50 ohm, and the enable through the controller's output
VCLK clock_source 0 pulse({vdd} 0 31.25n 1n 1n 30.25n 62.5n)
RCLK clock_source clock 50
VENABLE enable_source 0 {vdd}
RENABLE enable_source enable 2k

* Timing copy, one comparison of a 1 mV input from the top plates
VTP topp_source 0 {common+0.5m}
VTN topn_source 0 {common-0.5m}
RTP topp_source topp 1k
RTN topn_source topn 1k
XCTP topp 0 cap_cmim w=35.5u l=35.5u
XCTN topn 0 cap_cmim w=35.5u l=35.5u
XTIME vdd 0 clock enable topp topn outp_time outn_time 0 0 0 0 0 0 0 strongarm
XTIMEL vdd 0 outn_time outp_time q_time qb_time sr_latch

* Noise copy, evaluating with both outputs held at VDD for DC only
* The inductors give the operating point at the start of evaluation (tail on,
* input pair saturated, outputs precharged) and are open at the frequencies
* that count. A plain DC operating point with CLK low is the latch's
* metastable point, where the input pair sits in triode.
VCLKN clockn_source 0 0
RCLKN clockn_source clockn 50
VDIFF cmn cm 0 ac 1
RINP cm inp 50
RINN cmn inn 50
XNOISE vdd 0 clockn enable inp inn outp outn 0 0 0 0 0 0 0 strongarm
XNOISEL vdd 0 outn outp q qb sr_latch
LHOLDP vdd outp 1k
LHOLDN vdd outn 1k
.nodeset v(q)={vdd} v(qb)=0

.control
* Measure integration time
let t_on=-1
let t_end=-1
* Keep the step off 20p, which stalls at a clock breakpoint with this kit's MOS models, and stop
* before the rising edge at 62.5 ns, where some pair sizes stall too
tran 10p 60n
let half=v(vdd)[0]/2
let xcm=(v(xtime.integn)+v(xtime.integp))/2
meas tran t_on when v(xtime.clock)=half rise=1
meas tran t_end when xcm=half fall=1 td=t_on
if (t_on <= 0) or (t_end <= t_on)
  echo "comparator_noise: integration time not measured"
  quit 1
end
let t_int=t_end-t_on
let enb=1/(2*t_int)
let t_int_ns=t_int*1e9
let enb_mhz=enb*1e-6
echo "integration time $&t_int_ns ns, noise bandwidth $&enb_mhz MHz"

* Integrate input-referred noise
noise v(outp,outn) vdiff dec 40 1e3 $&enb
setplot noise2
let vn=inoise_total
if (vn <= 0)
  echo "comparator_noise: noise not measured"
  quit 1
end
let vn_rms_mv=vn*1e3
print vn_rms_mv
.endc
.end
