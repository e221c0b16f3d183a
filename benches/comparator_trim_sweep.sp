Comparator offset trim sweep
* Measure the offset at both ends of the trim word and at every kind of step it takes. The word
* steers binary-weighted currents, so a step changes the current by the same amount wherever the
* same low bits carry. The deck measures the step of every carry length from none to all seven
* bits at the low end of the word, the step from 0 to 1 and the last step. A word and its
* complement steer mirrored currents, so the high end's carries repeat the low end's. That is 16
* words of the 128, each by a fixed-count search.
* Each decision is the first one after reset, with the inputs set while the comparator is in
* reset, as the controller's trim search takes it. Run at reltol 1e-5 with a 1 ns step cap: at
* reltol 1e-4 the offsets of neighbouring words scattered by 0.1 mV, and at 1e-5 the steps of
* words 0 to 3 agreed to 0.01 mV with a 0.5 ns cap, in three quarters of the time.
* A positive offset means INP must be that much above INN for Q to go high.

.option method=gear reltol=1e-5

* Hold the inputs at the converter's common mode
.param common = {vcm + 0.11}

* Supplies
VDD vdd 0 {vdd}

* Clock with 1 ns edges through 50 ohm, evaluating while low
VCLK clock_source 0 pulse({vdd} 0 31.25n 1n 1n 30.25n 62.5n)
RCLK clock_source clock 50

* Enable through the controller's output
VENABLE enable_source 0 {vdd}
RENABLE enable_source enable 2k

* Top plates, 1.9 pF each behind 1 kohm
VTP topp_source 0 dc {common}
VTN topn_source 0 dc {common}
RTP topp_source topp 1k
RTN topn_source topn 1k
XCTP topp 0 cap_cmim w=35.5u l=35.5u
XCTN topn 0 cap_cmim w=35.5u l=35.5u

* Trim word from the controller's flip-flops, set before each decision
VTRIM0 trim0 0 dc 0
VTRIM1 trim1 0 dc 0
VTRIM2 trim2 0 dc 0
VTRIM3 trim3 0 dc 0
VTRIM4 trim4 0 dc 0
VTRIM5 trim5 0 dc 0
VTRIM6 trim6 0 dc 0

* Comparator and its latch
XCOMP vdd 0 clock enable topp topn outp outn trim0 trim1 trim2 trim3 trim4 trim5 trim6 strongarm
XLATCH vdd 0 outn outp q qb sr_latch

.control
* Keep the sweep's state in the const plot, since every run opens a new plot
op
let common_op=v(topp_source)
let supply_op=v(vdd)
set common_value=$&common_op
set supply_value=$&supply_op
setplot const
let common=$common_value
let supply=$supply_value

* List the words in offset-binary form u = word + 64, ascending
* Both ends, each carry length at the low end (u = 2^j - 1 to 2^j), and 0 to 1 (u = 64 to 65).
compose words values 0 1 2 3 4 7 8 15 16 31 32 63 64 65 126 127
let count=length(words)
let offsets=vector(count)
let wide=0.04
let window=0.0005
let wide_steps=12
let window_steps=6

* Search each word with a fixed count, both ends first over the whole range
let order=vector(count)
let order[0]=0
let order[1]=count-1
let i=2
while i < count
  let order[i]=i-1
  let i=i+1
end

let n=0
while n < count
  let index=order[n]
  let u=words[index]

  * Set the trim bits of this word
  * The word's two's complement bits are those of u with the top bit inverted.
  let rest=u
  let k=6
  while k >= 0
    let weight=2^k
    let level=0
    if rest >= weight
      let level=supply
      let rest=rest-weight
    end
    if k = 6
      let level=supply-level
    end
    if k = 6
      alter vtrim6 dc = $&level
    end
    if k = 5
      alter vtrim5 dc = $&level
    end
    if k = 4
      alter vtrim4 dc = $&level
    end
    if k = 3
      alter vtrim3 dc = $&level
    end
    if k = 2
      alter vtrim2 dc = $&level
    end
    if k = 1
      alter vtrim1 dc = $&level
    end
    if k = 0
      alter vtrim0 dc = $&level
    end
    let k=k-1
  end

  * Centre the window on the last word along the line through both ends
  let low=-wide
  let high=wide
  let steps=wide_steps
  if n > 1
    let last=words[index-1]
    let guess=offsets[index-1]+(offsets[count-1]-offsets[0])*(u-last)/127
    let low=guess-window
    let high=guess+window
    let steps=window_steps
  end
  let low_start=low
  let high_start=high

  let s=0
  while s < steps
    let middle=(low+high)/2
    let plus=common+middle/2
    let minus=common-middle/2
    alter vtp dc = $&plus
    alter vtn dc = $&minus
    set latch_value=-1
    tran 1n 50n
    let q_end=-1
    meas tran q_end find v(q) at=49n
    set latch_value=$&q_end
    setplot const
    destroy all
    let latch=$latch_value
    if latch < 0
      echo "comparator_trim_sweep: latch output not measured"
      quit 1
    end
    if latch > supply/2
      let high=middle
    else
      let low=middle
    end
    let s=s+1
  end

  * Refuse an offset at the edge of its window
  let found=(low+high)/2
  let bin=(high_start-low_start)/2^steps
  if (found > high_start-1.5*bin) or (found < low_start+1.5*bin)
    let found_mv=found*1e3
    let word=u-64
    echo "comparator_trim_sweep: word $&word offset $&found_mv mV at the edge of its search window"
    quit 1
  end
  let offsets[index]=found
  let found_mv=found*1e3
  let word=u-64
  echo "comparator_trim_sweep: word $&word offset $&found_mv mV"
  let n=n+1
end

* Take the step of each measured pair
let step_max=-1
let step_min=1
let reversals=0
let i=0
while i < count-1
  if words[i+1] = words[i]+1
    let step=offsets[i+1]-offsets[i]
    let step_mv=step*1e3
    let word=words[i]-64
    echo "comparator_trim_sweep: step from word $&word $&step_mv mV"
    if step > step_max
      let step_max=step
    end
    if step < step_min
      let step_min=step
    end
    if step <= 0
      let reversals=reversals+1
    end
  end
  let i=i+1
end

let range_low_mv=offsets[0]*1e3
let range_high_mv=offsets[count-1]*1e3
let step_max_mv=step_max*1e3
let step_min_mv=step_min*1e3
let step_mean_mv=(offsets[count-1]-offsets[0])/127*1e3
print range_low_mv
print range_high_mv
print step_max_mv
print step_min_mv
print step_mean_mv
print reversals
.endc
.end
