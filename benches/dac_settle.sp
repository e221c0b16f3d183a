DAC top-plate settling after the weight-256 move

* Blocks around the array
.include ../design/bootstrap_switch.spice
.include ../design/ref_driver.spice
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

* Decouple VREF on the IP side with the core's own decoupling
XDECOUPLE vref 0 vref_decap

* Sample the common mode, then hold
VSAMPLE sample 0 PWL(0 0 20n 0 21n {vdd} 150n {vdd} 151n 0)
VINP inp_src 0 PWL(0 0 10n {vcm})
VINN inn_src 0 PWL(0 0 10n {vcm})
RINP inp_src inp 50
RINN inn_src inn 50
XSWP vdd 0 sample inp topp bootstrap_switch
XSWN vdd 0 sample inn topn bootstrap_switch

* Load the top plates with the comparator and its latch
* CLK is held high, so the comparator sits in reset as it does while the DAC settles.
XCOMPARATOR vdd 0 vdd topp topn outp outn strongarm
XLATCH vdd 0 outn outp q qb sr_latch

* Drive the bottom plates
* Swap state 0, so the copy set (B0 to B15) has the MSB role. The a halves and u start at VREF.
* At 200 ns decision 1 is taken as P higher, so the P side drops its VREF half of the MSB set
* and the N side raises its VSS half.
VHIGH high 0 PWL(0 0 10n {vdd})
VLOW low 0 0
VFALL fall 0 PWL(0 0 10n {vdd} 200n {vdd} 201n 0)
VRISE rise 0 PWL(0 0 200n 0 201n {vdd})

* Place both sides of the array
XTOPP topp botp0 botp1 botp2 botp3 botp4 botp5 botp6 botp7 botp8 botp9 botp10 botp11 botp12 botp13 botp14 botp15 botp16 botp17 botp18 botp19 botp20 botp21 botp22 botp23 botp24 botp25 botp26 botp27 botp28 botp29 botp30 botp31 0 cdac_array
XTOPN topn botn0 botn1 botn2 botn3 botn4 botn5 botn6 botn7 botn8 botn9 botn10 botn11 botn12 botn13 botn14 botn15 botn16 botn17 botn18 botn19 botn20 botn21 botn22 botn23 botn24 botn25 botn26 botn27 botn28 botn29 botn30 botn31 0 cdac_array

* Place one driver a piece
XDRVP0 vdd vref 0 fall botp0 ref_driver
XDRVP1 vdd vref 0 fall botp1 ref_driver
XDRVP2 vdd vref 0 fall botp2 ref_driver
XDRVP3 vdd vref 0 fall botp3 ref_driver
XDRVP4 vdd vref 0 fall botp4 ref_driver
XDRVP5 vdd vref 0 fall botp5 ref_driver
XDRVP6 vdd vref 0 fall botp6 ref_driver
XDRVP7 vdd vref 0 low botp7 ref_driver
XDRVP8 vdd vref 0 low botp8 ref_driver
XDRVP9 vdd vref 0 low botp9 ref_driver
XDRVP10 vdd vref 0 low botp10 ref_driver
XDRVP11 vdd vref 0 low botp11 ref_driver
XDRVP12 vdd vref 0 low botp12 ref_driver
XDRVP13 vdd vref 0 low botp13 ref_driver
XDRVP14 vdd vref 0 fall botp14 ref_driver
XDRVP15 vdd vref 0 low botp15 ref_driver
XDRVP16 vdd vref 0 high botp16 ref_driver
XDRVP17 vdd vref 0 high botp17 ref_driver
XDRVP18 vdd vref 0 high botp18 ref_driver
XDRVP19 vdd vref 0 high botp19 ref_driver
XDRVP20 vdd vref 0 high botp20 ref_driver
XDRVP21 vdd vref 0 high botp21 ref_driver
XDRVP22 vdd vref 0 high botp22 ref_driver
XDRVP23 vdd vref 0 low botp23 ref_driver
XDRVP24 vdd vref 0 low botp24 ref_driver
XDRVP25 vdd vref 0 low botp25 ref_driver
XDRVP26 vdd vref 0 low botp26 ref_driver
XDRVP27 vdd vref 0 low botp27 ref_driver
XDRVP28 vdd vref 0 low botp28 ref_driver
XDRVP29 vdd vref 0 low botp29 ref_driver
XDRVP30 vdd vref 0 high botp30 ref_driver
XDRVP31 vdd vref 0 low botp31 ref_driver
XDRVN0 vdd vref 0 high botn0 ref_driver
XDRVN1 vdd vref 0 high botn1 ref_driver
XDRVN2 vdd vref 0 high botn2 ref_driver
XDRVN3 vdd vref 0 high botn3 ref_driver
XDRVN4 vdd vref 0 high botn4 ref_driver
XDRVN5 vdd vref 0 high botn5 ref_driver
XDRVN6 vdd vref 0 high botn6 ref_driver
XDRVN7 vdd vref 0 rise botn7 ref_driver
XDRVN8 vdd vref 0 rise botn8 ref_driver
XDRVN9 vdd vref 0 rise botn9 ref_driver
XDRVN10 vdd vref 0 rise botn10 ref_driver
XDRVN11 vdd vref 0 rise botn11 ref_driver
XDRVN12 vdd vref 0 rise botn12 ref_driver
XDRVN13 vdd vref 0 rise botn13 ref_driver
XDRVN14 vdd vref 0 high botn14 ref_driver
XDRVN15 vdd vref 0 rise botn15 ref_driver
XDRVN16 vdd vref 0 high botn16 ref_driver
XDRVN17 vdd vref 0 high botn17 ref_driver
XDRVN18 vdd vref 0 high botn18 ref_driver
XDRVN19 vdd vref 0 high botn19 ref_driver
XDRVN20 vdd vref 0 high botn20 ref_driver
XDRVN21 vdd vref 0 high botn21 ref_driver
XDRVN22 vdd vref 0 high botn22 ref_driver
XDRVN23 vdd vref 0 low botn23 ref_driver
XDRVN24 vdd vref 0 low botn24 ref_driver
XDRVN25 vdd vref 0 low botn25 ref_driver
XDRVN26 vdd vref 0 low botn26 ref_driver
XDRVN27 vdd vref 0 low botn27 ref_driver
XDRVN28 vdd vref 0 low botn28 ref_driver
XDRVN29 vdd vref 0 low botn29 ref_driver
XDRVN30 vdd vref 0 high botn30 ref_driver
XDRVN31 vdd vref 0 low botn31 ref_driver

* Simulate 80 ns past the move
.option method=gear reltol=1e-4
.tran 0.02n 280n
.save v(topp) v(topn) v(fall) v(high) v(vref)

.control
run

* Settle the differential top plate
* The final value is the mean over the last 10 ns, 70 ns after the move. Every measure starts
* from a value it cannot return, because a failed meas keeps the old one.
let vdiff = v(topp) - v(topn)
let vfinal = 99
let vbefore = 99
let tedge = -1
let tlast = -1
let tailerror = 99
meas tran vfinal avg vdiff from=270n to=280n
meas tran vbefore find vdiff at=199n
let vhalf = 0.5 * vecmax(v(high))
meas tran tedge when v(fall)=vhalf fall=1
let error = abs(vdiff - vfinal)
meas tran tlast when error=0.98m cross=last
meas tran tailerror max error from=270n to=280n

* Check every measure
* The step must be near 0.48 V, and the plate must stay inside the band to the end.
let step = vbefore - vfinal
if vfinal > 90 or vbefore > 90 or tedge < 0 or tlast < tedge
  echo dac_settle: a measure failed, tedge $&tedge tlast $&tlast
  quit 1
end
if step < 0.4 or step > 0.55 or tailerror > 0.98m
  echo dac_settle: step $&step V or final error $&tailerror V out of range
  quit 1
end
let settle = (tlast - tedge) * 1e9
echo top plate step $&step V differential
echo settle_ns = $&settle
.endc

.end
