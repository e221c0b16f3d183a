DAC top-plate settling after the weight-256 move
* The whole core runs as the converter does up to the first move. It tracks the inputs, 10 mV
* apart, for four periods, samples on the rising edge that starts cycle 4,
* decides P higher in cycle 4 and makes the weight-256 move on the edge that starts cycle 5.
* The settling time runs from the move's control edge at the driver inputs until the differential
* top plate stays within 0.5 LSB of its final value. The comparator evaluates in the second half
* of each cycle, so the plate must settle before then. The bench also prints the plate's error
* when the comparator fires, in LSB, which the model's settling residue stands for.

* Place the core with its blocks
* Under signoff the blocks that it lists as cells replace these copies.
.include ../design/sar_core.spice
.include ../design/bootstrap_switch.spice
.include ../design/ref_driver.spice
.include ../design/lift_delay.spice
.include ../design/lift_driver.spice
.include ../design/strongarm.spice
.include ../design/sr_latch.spice
.include ../design/vref_decap.spice

* Ramp the supplies and reference from zero
* Starting from 0 V gives a plain operating point. With the supplies up at t = 0 the solve
* fails on the top plates, which float behind switches that are off.
VDD vdd 0 PWL(0 0 10n {vdd})
VREFEXT vref_ext 0 PWL(0 0 10n {vref})

* Feed VREF from outside the IP
RVREF vref_ext vref_bond 1
LVREF vref_bond vref 1n

* Clock with 1 ns edges through 50 ohm, rising at the start of each 62.5 ns cycle
VCLK clock_source 0 pulse(0 {vdd} 0 1n 1n 30.25n 62.5n)
RCLK clock_source clock 50

* Drive the inputs through 50 ohm
VINP inp_source 0 PWL(0 0 10n {vcm+5m})
VINN inn_source 0 PWL(0 0 10n {vcm-5m})
RINP inp_source inp 50
RINN inn_source inn 50

* Stand in for the controller's flip-flops, 1 ns after each rising edge, through 2 kohm
* Reset holds the track pattern for one period. Cycle 0 starts at 62.5 ns, the sampling edge
* starts cycle 4 at 312.5 ns and the move cycle 5 at 375 ns. COMPARE stays high to the end.
VSAMPLE sample_source 0 PWL(0 0 63.5n 0 63.7n {vdd} 313.5n {vdd} 313.7n 0)
RSAMPLE sample_source sample 2k
VCOMPARE compare_source 0 PWL(0 0 313.5n 0 313.7n {vdd})
RCOMPARE compare_source compare 2k

* Drive the bottom plates in swap state 0
* Both sets hold state 0's start pattern, with the a halves and u at VREF. Decision 1 finds P
* higher, so at the move the P side drops the copy set's VREF half and the N side raises its
* VSS half.
VHIGH high 0 PWL(0 0 10n {vdd})
VLOW low 0 0
VSTART start 0 PWL(0 0 10n {vdd})
VSTARTFALL start_fall 0 PWL(0 0 10n {vdd} 376n {vdd} 376.2n 0)
VRISE rise 0 PWL(0 0 376n 0 376.2n {vdd})
RDRVP0 start_fall drvp0 2k
RDRVP1 start_fall drvp1 2k
RDRVP2 start_fall drvp2 2k
RDRVP3 start_fall drvp3 2k
RDRVP4 start_fall drvp4 2k
RDRVP5 start_fall drvp5 2k
RDRVP6 start_fall drvp6 2k
RDRVP7 low drvp7 2k
RDRVP8 low drvp8 2k
RDRVP9 low drvp9 2k
RDRVP10 low drvp10 2k
RDRVP11 low drvp11 2k
RDRVP12 low drvp12 2k
RDRVP13 low drvp13 2k
RDRVP14 start_fall drvp14 2k
RDRVP15 low drvp15 2k
RDRVP16 high drvp16 2k
RDRVP17 high drvp17 2k
RDRVP18 high drvp18 2k
RDRVP19 high drvp19 2k
RDRVP20 high drvp20 2k
RDRVP21 high drvp21 2k
RDRVP22 high drvp22 2k
RDRVP23 low drvp23 2k
RDRVP24 low drvp24 2k
RDRVP25 low drvp25 2k
RDRVP26 low drvp26 2k
RDRVP27 low drvp27 2k
RDRVP28 low drvp28 2k
RDRVP29 low drvp29 2k
RDRVP30 high drvp30 2k
RDRVP31 low drvp31 2k
RDRVN0 start drvn0 2k
RDRVN1 start drvn1 2k
RDRVN2 start drvn2 2k
RDRVN3 start drvn3 2k
RDRVN4 start drvn4 2k
RDRVN5 start drvn5 2k
RDRVN6 start drvn6 2k
RDRVN7 rise drvn7 2k
RDRVN8 rise drvn8 2k
RDRVN9 rise drvn9 2k
RDRVN10 rise drvn10 2k
RDRVN11 rise drvn11 2k
RDRVN12 rise drvn12 2k
RDRVN13 rise drvn13 2k
RDRVN14 start drvn14 2k
RDRVN15 rise drvn15 2k
RDRVN16 high drvn16 2k
RDRVN17 high drvn17 2k
RDRVN18 high drvn18 2k
RDRVN19 high drvn19 2k
RDRVN20 high drvn20 2k
RDRVN21 high drvn21 2k
RDRVN22 high drvn22 2k
RDRVN23 low drvn23 2k
RDRVN24 low drvn24 2k
RDRVN25 low drvn25 2k
RDRVN26 low drvn26 2k
RDRVN27 low drvn27 2k
RDRVN28 low drvn28 2k
RDRVN29 low drvn29 2k
RDRVN30 high drvn30 2k
RDRVN31 low drvn31 2k

XCORE vdd 0 vref inp inn clock sample compare
+ drvp0 drvp1 drvp2 drvp3 drvp4 drvp5 drvp6 drvp7 drvp8 drvp9 drvp10 drvp11 drvp12 drvp13 drvp14 drvp15 drvp16 drvp17 drvp18 drvp19 drvp20 drvp21 drvp22 drvp23 drvp24 drvp25 drvp26 drvp27 drvp28 drvp29 drvp30 drvp31
+ drvn0 drvn1 drvn2 drvn3 drvn4 drvn5 drvn6 drvn7 drvn8 drvn9 drvn10 drvn11 drvn12 drvn13 drvn14 drvn15 drvn16 drvn17 drvn18 drvn19 drvn20 drvn21 drvn22 drvn23 drvn24 drvn25 drvn26 drvn27 drvn28 drvn29 drvn30 drvn31
+ comp compb 0 0 0 0 0 0 0 sar_core

* Run to the end of cycle 6's reset half
.option method=gear reltol=1e-4
.tran 0.1n 468n
.save v(xcore.topp) v(xcore.topn) v(drvp0) v(clock) v(vdd) v(vref_ext)

.control
run

* Settle the differential top plate
* The final value is the mean over cycle 6's reset half, once the comparator's kick of cycle 5
* has gone back. Every measure starts from a value it cannot return, because a failed meas
* keeps the old one.
let vdiff = v(xcore.topp) - v(xcore.topn)
let vhalf = 0.5 * vecmax(v(vdd))
let band = 0.98m
let vfinal = 99
let vbefore = 99
let tedge = -1
let tdecide = -1
let tlast = -1
let tailerror = 99
let decideerror = 99
meas tran tedge when v(drvp0)=vhalf fall=1
meas tran tdecide when v(clock)=vhalf fall=1 td=tedge
meas tran vbefore find vdiff at=374n
meas tran vfinal avg vdiff from=450n to=467n
let error = abs(vdiff - vfinal)
meas tran tailerror max error from=450n to=467n
meas tran decideerror find error at=tdecide

* Check every measure
* The step must be near 0.48 V, and the plate must have settled by cycle 6.
let step = vbefore - vfinal
if vfinal > 90 or vbefore > 90 or tedge < 0 or tdecide < tedge
  echo dac_settle: a measure failed, tedge $&tedge tdecide $&tdecide
  quit 1
end
if step < 0.4 or step > 0.55 or tailerror > band
  echo dac_settle: step $&step V or final error $&tailerror V out of range
  quit 1
end
if decideerror > 90
  echo dac_settle: no error at the decision
  quit 1
end

* Find the band's last entry
* Measure a late settling from the decision on, up to the band's first entry, because the
* comparator's kick leaves the band again later. Only one of the two can succeed.
if decideerror > band
  meas tran tlast when error=band fall=1 td=tdecide
else
  meas tran tlast when error=band cross=last from=tedge to=tdecide
end
if tlast < tedge
  echo dac_settle: no crossing of the band after the move
  quit 1
end

* Report the settling and the error at the decision
* A settling time past the decision is printed as it is, and the row judges it.
let settle = (tlast - tedge) * 1e9
let window = (tdecide - tedge) * 1e9
let lsb = 2 * vecmax(v(vref_ext)) / 1024
let residue = decideerror / lsb
echo top plate step $&step V differential, comparator firing $&window ns after the move
echo settle_ns = $&settle
echo decide_error_lsb = $&residue
.endc

.end
