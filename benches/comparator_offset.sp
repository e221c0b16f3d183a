Comparator input offset
* Find the differential input at which the decision flips, by a fixed-count
* successive-approximation search. Each step is a short transient of two
* comparisons, and the latch is read at the end of the second. A positive
* offset means INP must be that much above INN for Q to go high.

.option method=gear reltol=1e-4

* Supplies
VDD vdd 0 {vdd}

* Clock with 1 ns edges, evaluating while low
VCLK clock 0 pulse({vdd} 0 31.25n 1n 1n 30.25n 62.5n)

* Top plates, 1.9 pF each behind 1 kohm
VTP topp_source 0 {vcm}
VTN topn_source 0 {vcm}
RTP topp_source topp 1k
RTN topn_source topn 1k
XCTP topp 0 cap_cmim w=35.5u l=35.5u
XCTN topn 0 cap_cmim w=35.5u l=35.5u

* Comparator and its latch
XCOMP vdd 0 clock topp topn outp outn strongarm
XLATCH vdd 0 outn outp q qb sr_latch

.control
* Keep the search state in the const plot, since every run opens a new plot
op
let common_op=v(topp_source)
set common_value=$&common_op
setplot const
let common=$common_value
let range=0.05
let steps=14
let low=-range
let high=range
let k=0

* Search with a fixed count
while k < steps
  let middle=(low+high)/2
  let plus=common+middle/2
  let minus=common-middle/2
  alter vtp dc=$&plus
  alter vtn dc=$&minus
  set latch_value=-1
  set supply_value=-1
  * Keep the step off 20p, which stalls at a clock breakpoint with this kit's MOS models
  tran 100p 124n
  meas tran q_end find v(q) at=123n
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

* Refuse an offset at the edge of the search range
let vos=(low+high)/2
let vos_mv=vos*1e3
let edge=range-2*range/2^steps
if (vos > edge) or (vos < -edge)
  echo "comparator_offset: offset $&vos_mv mV at the edge of the search range"
  quit 1
end
print vos_mv
.endc
.end
