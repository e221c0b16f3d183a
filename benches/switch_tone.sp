Sampling switch error on a 490 kHz tone

* Ramp the supply from zero and convert at 1 MS/s
* SAMPLE tracks for 250 ns of each 1 us, and the first sampling edge is at 300.5 ns.
VDD vdd 0 PWL(0 0 10n {vdd})
VSAMPLE sample 0 PULSE(0 {vdd} 50n 1n 1n 249n 1u)

* Feed a 1 V peak-to-peak tone about 0.5 V through 50 ohm
* 490 kHz is 49/100 of the sampling rate, so 100 samples fall on 100 equally spaced phases.
* The phase puts the first sample on the crest, so samples m and 100 - m share a level
* and have opposite slopes.
VIN in_src 0 SIN(0.5 0.5 490k 0 0 37.0)
RIN in_src in 50
XSW vdd 0 sample in out bootstrap_switch

* Lift the plate once the gate is down, as the core does
* The plate is one side of the array, 1.9 pF typical, with its 64-unit lift piece apart. Three
* more drivers with their pieces load LIFT as the core's four do.
VREF vref 0 PWL(0 0 10n {vref})
XLIFT vdd 0 sample lift lift_delay
XDRIVE vdd vref 0 vdd lift bot lift_driver
XPIECE out bot cap_cmim w=12.4u l=12.4u    $ 231 fF, 64 units
XC out 0 cap_cmim w=33.4u l=33.4u          $ 1.67 pF, the rest of the side
XDRIVE1 vdd vref 0 0 lift bot1 lift_driver
XDRIVE2 vdd vref 0 0 lift bot2 lift_driver
XDRIVE3 vdd vref 0 0 lift bot3 lift_driver
XPIECE1 bot1 0 cap_cmim w=12.4u l=12.4u
XPIECE2 bot2 0 cap_cmim w=12.4u l=12.4u
XPIECE3 bot3 0 cap_cmim w=12.4u l=12.4u

.option method=gear reltol=1e-4
.tran 0.2n 100.6u
.save v(in_src) v(out) v(lift)

.control
run

* Read each sample at the lift instant and at the last decision
* The sampled error ends 0.5 ns before LIFT crosses mid-supply, once the gate is at VSS and
* before the plate starts to move. The lift is a DAC move, and the plate's junctions bend it
* with level, which the transfer run already holds. A read on the moving plate scatters with
* the time step.
let half = vecmax(v(lift)) / 2
let level = vector(100)
let first = vector(100)
let last = vector(100)
let k = 0
while k < 100
  let tk = 300.5n + k * 1u
  let t0 = tk + 20n
  let t2 = tk + 593.75n
  let a = 99
  let b = 99
  let c = 99
  let t1 = 99
  meas tran t1 when v(lift)=$&half rise=1 from=$&tk to=$&t0
  if t1 > 90
    echo switch_tone: LIFT did not rise after sample $&k
    quit 1
  end
  let t1 = t1 - 0.5n
  meas tran a find v(in_src) at=$&tk
  meas tran b find v(out) at=$&t1
  meas tran c find v(out) at=$&t2
  if a > 90 or b > 90 or c > 90
    echo switch_tone: a measure failed at sample $&k
    quit 1
  end
  let level[k] = a
  let first[k] = b - a
  let last[k] = c - a
  let k = k + 1
end

* Average the two samples of each level
* This cancels the error that follows the slope (the sampling delay) and leaves the error
* that follows the level.
let x = vector(51)
let y1 = vector(51)
let y2 = vector(51)
let m = 0
while m < 51
  let pair = 100 - m
  if m = 0 or m = 50
    let pair = m
  end
  let x[m] = (level[m] + level[pair]) / 2
  let y1[m] = (first[m] + first[pair]) / 2
  let y2[m] = (last[m] + last[pair]) / 2
  let m = m + 1
end

* Fit a line to each and keep the worst departure from it
let sx = mean(x)
let sxx = mean(x * x) - sx * sx
let slope1 = (mean(x * y1) - sx * mean(y1)) / sxx
let slope2 = (mean(x * y2) - sx * mean(y2)) / sxx
let rest1 = y1 - mean(y1) - slope1 * (x - sx)
let rest2 = y2 - mean(y2) - slope2 * (x - sx)
let worst1 = vecmax(abs(rest1)) * 1e3
let worst2 = vecmax(abs(rest2)) * 1e3
let m = 0
while m < 51
  let lx = x[m]
  let e1 = y1[m] * 1e3
  let e2 = y2[m] * 1e3
  let r2 = rest2[m] * 1e3
  echo level $&lx V error $&e1 mV at the lift, $&e2 mV at the last, $&r2 mV off the line
  let m = m + 1
end
* Take the third harmonic of the plate at the lift instant
* The tone is 49 cycles in 100 samples, so its third harmonic lands in bin 47.
let index = vector(100)
let fc = mean(first * cos(2 * pi * 49 * index / 100)) + mean(level * cos(2 * pi * 49 * index / 100))
let fs = mean(first * sin(2 * pi * 49 * index / 100)) + mean(level * sin(2 * pi * 49 * index / 100))
let hc = mean(first * cos(2 * pi * 47 * index / 100)) + mean(level * cos(2 * pi * 47 * index / 100))
let hs = mean(first * sin(2 * pi * 47 * index / 100)) + mean(level * sin(2 * pi * 47 * index / 100))
let third = 20 * log10(sqrt(hc * hc + hs * hs) / sqrt(fc * fc + fs * fs))
let gain1 = slope1 * 1e3
let gain2 = slope2 * 1e3
echo gain error $&gain1 mV/V at the lift, $&gain2 mV/V at the last
echo tone_error_lift_mv = $&worst1
echo tone_error_last_mv = $&worst2
echo tone_third_dbc = $&third
.endc

.end
