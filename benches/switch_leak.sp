Sampling switch off leakage into the top plate

* Ramp the supply from zero, track from 50 to 300 ns, then hold for 750 ns
VDD vdd 0 PWL(0 0 10n {vdd})
VSAMPLE sample 0 PWL(0 0 50n 0 51n {vdd} 299n {vdd} 300n 0)

* Hold the input at mid-scale and force the top plate
* Six copies, one a plate level. The current into each source is the current the switch
* pushes into the plate.
VIN in 0 PWL(0 0 10n 0.5)
VOUT0 out0 0 0
VOUT1 out1 0 0.03
VOUT2 out2 0 0.05
VOUT3 out3 0 0.1
VOUT4 out4 0 0.15
VOUT5 out5 0 0.5
XSW0 vdd 0 sample in out0 bootstrap_switch
XSW1 vdd 0 sample in out1 bootstrap_switch
XSW2 vdd 0 sample in out2 bootstrap_switch
XSW3 vdd 0 sample in out3 bootstrap_switch
XSW4 vdd 0 sample in out4 bootstrap_switch
XSW5 vdd 0 sample in out5 bootstrap_switch

.option method=gear reltol=1e-4
.tran 0.1n 1050n

.control
run

* Average the plate current over the hold and over its last 50 ns
let k = 0
while k < 6
  let whole = 99
  let late = 99
  meas tran whole avg i(vout$&k) from=310n to=1050n
  meas tran late avg i(vout$&k) from=1000n to=1050n
  if whole > 90 or late > 90
    echo switch_leak: a measure failed on copy $&k
    quit 1
  end
  let whole = whole * 1e9
  let late = late * 1e9
  echo leak_$&k hold_average_na = $&whole
  echo leak_$&k hold_end_na = $&late
  let k = k + 1
end
.endc

.end
