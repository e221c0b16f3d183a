Sampling switch pedestal against input level

* Ramp the supply from zero, track from 50 to 300 ns, then hold
VDD vdd 0 PWL(0 0 10n {vdd})
VSAMPLE sample 0 PWL(0 0 50n 0 51n {vdd} 299n {vdd} 300n 0)

* Sample three levels through 50 ohm onto a plate the size of the array
VIN0 in0_src 0 PWL(0 0 10n 0.05)
VIN1 in1_src 0 PWL(0 0 10n 0.5)
VIN2 in2_src 0 PWL(0 0 10n 0.95)
RIN0 in0_src in0 50
RIN1 in1_src in1 50
RIN2 in2_src in2 50
XSW0 vdd 0 sample in0 out0 bootstrap_switch
XSW1 vdd 0 sample in1 out1 bootstrap_switch
XSW2 vdd 0 sample in2 out2 bootstrap_switch
XC0 out0 0 cap_cmim w=35.5u l=35.5u    $ 1.9 pF typical, one side of the array
XC1 out1 0 cap_cmim w=35.5u l=35.5u
XC2 out2 0 cap_cmim w=35.5u l=35.5u

.option method=gear reltol=1e-4
.tran 0.1n 340n
.save v(out0) v(out1) v(out2) v(sample) v(vdd)

.control
run

* Read each plate 4 ns after the edge, where the core has lifted it
* The gates are at VSS 0.65 ns after the edge at ss_cold. Without the lift a plate near VSS
* leaks through the output device at ff_hot, so a later read would count that leak too.
let p0 = 99
let p1 = 99
let p2 = 99
meas tran p0 find v(out0) at=304n
meas tran p1 find v(out1) at=304n
meas tran p2 find v(out2) at=304n
if p0 > 90 or p1 > 90 or p2 > 90
  echo switch_pedestal: a measure failed
  quit 1
end
let low = (p0 - 0.05) * 1e3
let middle = (p1 - 0.5) * 1e3
let high = (p2 - 0.95) * 1e3
let spread = high - low
echo pedestal_low_mv = $&low
echo pedestal_middle_mv = $&middle
echo pedestal_high_mv = $&high
echo pedestal_spread_mv = $&spread
.endc

.end
