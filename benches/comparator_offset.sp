Comparator input offset
* Find the differential input at which the decision flips, by a fixed-count
* successive-approximation search. Each step is a short transient of two
* comparisons. The first decides a large input of the opposite sign, as the
* decision before it does in the converter, and the input moves to the search
* level while the comparator is in reset. The latch is read at the end of the
* second. A positive offset means INP must be that much above INN for Q to go high.

* Run at reltol 1e-4
* Against 1e-5 at tt it took 60% of the CPU, moved 12 of 30 offsets by one 0.1 mV bin, the
* search's own resolution, and moved their sigma by 0.002 mV.
.option method=gear reltol=1e-4

* Hold the inputs at the converter's common mode
* The lift raises both plates by about 0.11 V once the switch gates are down (64 of 512 units,
* with the top plate's parasitics), and every move after it is differential.
.param common = {vcm + 0.11}

* Supplies
VDD vdd 0 {vdd}

* Clock with 1 ns edges through 50 ohm, evaluating while low from 2 ns
VCLK clock_source 0 pulse({vdd} 0 2n 1n 1n 30.25n 62.5n)
RCLK clock_source clock 50

* Enable through the controller's output
VENABLE enable_source 0 {vdd}
RENABLE enable_source enable 2k

* Top plates, 1.9 pF each behind 1 kohm
* The search sets both levels before each step.
VTP topp_source 0 pwl(0 {common})
VTN topn_source 0 pwl(0 {common})
RTP topp_source topp 1k
RTN topn_source topn 1k
XCTP topp 0 cap_cmim w=35.5u l=35.5u
XCTN topn 0 cap_cmim w=35.5u l=35.5u

* Comparator and its latch
XCOMP vdd 0 clock enable topp topn outp outn 0 0 0 0 0 0 0 strongarm
XLATCH vdd 0 outn outp q qb sr_latch

.control
* Keep the search state in the const plot, since every run opens a new plot
op
let common_op=v(topp_source)
set common_value=$&common_op
setplot const
let common=$common_value
let opposite=0.25

* Search within +-12.5 mV first, and over +-50 mV if the offset lands at that edge
* Both passes share one grid of 0.098 mV bins. The first pass takes the wide one's decisions
* except those at +-25 and +-12.5 mV. At tt it gave the wide search's 30 offsets bit for bit in
* three quarters of the CPU.
let pass=0
let done=0
while done = 0
  let range=0.0125
  let steps=8
  if pass = 1
    let range=0.05
    let steps=10
  end
  let low=-range
  let high=range
  let k=0
  while k < steps
    let middle=(low+high)/2
    let plus=common+middle/2
    let minus=common-middle/2

    * Decide the opposite sign first, then move to the search level in reset
    let before=opposite
    if middle >= 0
      let before=-opposite
    end
    let before_plus=common+before/2
    let before_minus=common-before/2
    alter @vtp[pwl] = [ 0 $&before_plus 35n $&before_plus 36n $&plus ]
    alter @vtn[pwl] = [ 0 $&before_minus 35n $&before_minus 36n $&minus ]
    set latch_value=-1
    set supply_value=-1
    * Cap the step at 0.5 ns, since a 1 ns cap saved nothing. A step near 20p stalls at a clock
    * breakpoint.
    tran 0.5n 95n
    let q_end=-1
    meas tran q_end find v(q) at=94n
    let supply_tran=v(vdd)[0]
    set latch_value=$&q_end
    set supply_value=$&supply_tran
    setplot const
    destroy all
    let latch=$latch_value
    let supply=$supply_value
    if (latch < 0) or (supply < 0)
      echo "comparator_offset: latch output not measured"
      quit 1
    end
    if latch > supply/2
      let high=middle
    else
      let low=middle
    end
    let k=k+1
  end

  * Widen once at the edge, and refuse an offset at the edge of the wide range
  let vos=(low+high)/2
  let vos_mv=vos*1e3
  let edge=range-2*range/2^steps
  let done=1
  if (vos > edge) or (vos < -edge)
    let done=0
    let pass=pass+1
    if pass > 1
      echo "comparator_offset: offset $&vos_mv mV at the edge of the search range"
      quit 1
    end
    echo "comparator_offset: offset $&vos_mv mV at the edge of the first pass, searching +-50 mV"
  end
end
print vos_mv
.endc
.end
