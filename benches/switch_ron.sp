Sampling switch on-resistance over the input range

* Ramp the supply from zero, hold for 90 ns, then track
VDD vdd 0 PWL(0 0 10n {vdd})
VSAMPLE sample 0 PWL(0 0 100n 0 101n {vdd})

* Force 10 mV across each switch about its level
* Eleven copies, one a level from 0 to 1 V, each with its own boost circuit.
.param across=10m
VIN0 in0 0 PWL(0 0 10n {0.0+across/2})
VIN1 in1 0 PWL(0 0 10n {0.1+across/2})
VIN2 in2 0 PWL(0 0 10n {0.2+across/2})
VIN3 in3 0 PWL(0 0 10n {0.3+across/2})
VIN4 in4 0 PWL(0 0 10n {0.4+across/2})
VIN5 in5 0 PWL(0 0 10n {0.5+across/2})
VIN6 in6 0 PWL(0 0 10n {0.6+across/2})
VIN7 in7 0 PWL(0 0 10n {0.7+across/2})
VIN8 in8 0 PWL(0 0 10n {0.8+across/2})
VIN9 in9 0 PWL(0 0 10n {0.9+across/2})
VIN10 in10 0 PWL(0 0 10n {1.0+across/2})
VOUT0 out0 0 PWL(0 0 10n {0.0-across/2})
VOUT1 out1 0 PWL(0 0 10n {0.1-across/2})
VOUT2 out2 0 PWL(0 0 10n {0.2-across/2})
VOUT3 out3 0 PWL(0 0 10n {0.3-across/2})
VOUT4 out4 0 PWL(0 0 10n {0.4-across/2})
VOUT5 out5 0 PWL(0 0 10n {0.5-across/2})
VOUT6 out6 0 PWL(0 0 10n {0.6-across/2})
VOUT7 out7 0 PWL(0 0 10n {0.7-across/2})
VOUT8 out8 0 PWL(0 0 10n {0.8-across/2})
VOUT9 out9 0 PWL(0 0 10n {0.9-across/2})
VOUT10 out10 0 PWL(0 0 10n {1.0-across/2})
XSW0 vdd 0 sample in0 out0 bootstrap_switch
XSW1 vdd 0 sample in1 out1 bootstrap_switch
XSW2 vdd 0 sample in2 out2 bootstrap_switch
XSW3 vdd 0 sample in3 out3 bootstrap_switch
XSW4 vdd 0 sample in4 out4 bootstrap_switch
XSW5 vdd 0 sample in5 out5 bootstrap_switch
XSW6 vdd 0 sample in6 out6 bootstrap_switch
XSW7 vdd 0 sample in7 out7 bootstrap_switch
XSW8 vdd 0 sample in8 out8 bootstrap_switch
XSW9 vdd 0 sample in9 out9 bootstrap_switch
XSW10 vdd 0 sample in10 out10 bootstrap_switch

* Track for 200 ns
.option method=gear reltol=1e-4
.tran 0.1n 300n

.control
run

* Read the current 150 ns into track
let worst = 0
let best = 1e9
let k = 0
while k < 11
  let current = 0
  meas tran current find i(vout$&k) at=250n
  let ron = 10m / current
  let level = k / 10
  echo level $&level V ron $&ron ohm
  if current <= 0
    echo switch_ron: no current through copy $&k
    quit 1
  end
  if ron > worst
    let worst = ron
  end
  if ron < best
    let best = ron
  end
  let k = k + 1
end
echo ron_min_ohm = $&best
echo ron_max_ohm = $&worst
.endc

.end
