Top-plate drift of the sampling switch through one hold

* Ramp the supplies and reference from zero
* The boost capacitors charge while SAMPLE is low after the ramp, as they do during reset.
VDD vdd 0 PWL(0 0 10n {vdd})
VREFEXT vref_ext 0 PWL(0 0 10n {vref})

* Feed VREF from outside the IP
RVREF vref_ext vref_bond 1
LVREF vref_bond vref 1n
XDECOUPLE vref 0 vref_decap

* Track for four periods, then hold for the conversion
* The sampling edge is at 300 ns and the last decision 9.5 periods of 62.5 ns later.
VSAMPLE sample 0 PWL(0 0 50n 0 51n {vdd} 299n {vdd} 300n 0)

* Sample the P plate at 0.03 V, then swap the inputs across the range
* The P input rises to the far end after the first decision, so each switch's input side
* sees both ends of the range while its plate is held. The model reruns this deck at other
* plate levels by changing the parameter.
.param plate = 0.03
VINP inp_src 0 PWL(0 0 10n {plate} 340n {plate} 350n {2*vcm-plate})
VINN inn_src 0 PWL(0 0 10n {2*vcm-plate} 340n {2*vcm-plate} 350n {plate})
RINP inp_src inp 50
RINN inn_src inn 50
XSWP vdd 0 sample inp topp bootstrap_switch
XSWN vdd 0 sample inn topn bootstrap_switch

* Load the top plates with the comparator and its latch
* CLK is held high and ENABLE low, so the comparator sits in reset.
XCOMPARATOR vdd 0 vdd 0 topp topn outp outn strongarm
XLATCH vdd 0 outn outp q qb sr_latch

* Hold the bottom plates in state 0's start pattern
* The a halves and u of both sets sit at VREF, the rest at VSS, and nothing moves.
VHIGH high 0 PWL(0 0 10n {vdd})
VLOW low 0 0

* Place both sides of the array
XTOPP topp botp0 botp1 botp2 botp3 botp4 botp5 botp6 botp7 botp8 botp9 botp10 botp11 botp12 botp13 botp14 botp15 botp16 botp17 botp18 botp19 botp20 botp21 botp22 botp23 botp24 botp25 botp26 botp27 botp28 botp29 botp30 botp31 0 cdac_array
XTOPN topn botn0 botn1 botn2 botn3 botn4 botn5 botn6 botn7 botn8 botn9 botn10 botn11 botn12 botn13 botn14 botn15 botn16 botn17 botn18 botn19 botn20 botn21 botn22 botn23 botn24 botn25 botn26 botn27 botn28 botn29 botn30 botn31 0 cdac_array

* Place one driver a piece
XDRVP0 vdd vref 0 high botp0 ref_driver
XDRVP1 vdd vref 0 high botp1 ref_driver
XDRVP2 vdd vref 0 high botp2 ref_driver
XDRVP3 vdd vref 0 high botp3 ref_driver
XDRVP4 vdd vref 0 high botp4 ref_driver
XDRVP5 vdd vref 0 high botp5 ref_driver
XDRVP6 vdd vref 0 high botp6 ref_driver
XDRVP7 vdd vref 0 low botp7 ref_driver
XDRVP8 vdd vref 0 low botp8 ref_driver
XDRVP9 vdd vref 0 low botp9 ref_driver
XDRVP10 vdd vref 0 low botp10 ref_driver
XDRVP11 vdd vref 0 low botp11 ref_driver
XDRVP12 vdd vref 0 low botp12 ref_driver
XDRVP13 vdd vref 0 low botp13 ref_driver
XDRVP14 vdd vref 0 high botp14 ref_driver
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
XDRVN7 vdd vref 0 low botn7 ref_driver
XDRVN8 vdd vref 0 low botn8 ref_driver
XDRVN9 vdd vref 0 low botn9 ref_driver
XDRVN10 vdd vref 0 low botn10 ref_driver
XDRVN11 vdd vref 0 low botn11 ref_driver
XDRVN12 vdd vref 0 low botn12 ref_driver
XDRVN13 vdd vref 0 low botn13 ref_driver
XDRVN14 vdd vref 0 high botn14 ref_driver
XDRVN15 vdd vref 0 low botn15 ref_driver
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

* Simulate to the last decision
.option method=gear reltol=1e-4
.tran 0.1n 900n
.save v(topp) v(topn) v(inp_src) v(inn_src) v(sample) v(vdd)

.control
run

* Find the sampling edge
* Every measure starts from a value it cannot return, because a failed meas keeps the old one.
let tedge = -1
let vhalf = 0.5 * vecmax(v(vdd))
meas tran tedge when v(sample)=vhalf fall=1

* Read the plates just after the edge and at the last decision
* The start is 10 ns after the edge, once the switch has opened and before the first decision.
let ttrack = tedge - 2n
let tstart = tedge + 10n
let tlast = tedge + 9.5 * 62.5n
let vdiff = v(topp) - v(topn)
let ptrack = 99
let ntrack = 99
let ptarget = 99
let ntarget = 99
let dstart = 99
let dlast = 99
let pstart = 99
let plast = 99
let nstart = 99
let nlast = 99
meas tran ptrack find v(topp) at=$&ttrack
meas tran ntrack find v(topn) at=$&ttrack
meas tran ptarget find v(inp_src) at=$&ttrack
meas tran ntarget find v(inn_src) at=$&ttrack
meas tran dstart find vdiff at=$&tstart
meas tran dlast find vdiff at=$&tlast
meas tran pstart find v(topp) at=$&tstart
meas tran plast find v(topp) at=$&tlast
meas tran nstart find v(topn) at=$&tstart
meas tran nlast find v(topn) at=$&tlast

* Check every measure
if tedge < 0 or ptrack > 90 or ntrack > 90 or ptarget > 90 or ntarget > 90 or dstart > 90 or dlast > 90 or pstart > 90 or plast > 90 or nstart > 90 or nlast > 90
  echo hold_droop: a measure failed, tedge $&tedge
  quit 1
end

* Check that both plates tracked their inputs
if abs(ptrack - ptarget) > 2m or abs(ntrack - ntarget) > 2m
  echo hold_droop: the plates tracked to $&ptrack V and $&ntrack V, not their inputs
  quit 1
end

* Report the drift in LSB of 1.953 mV
let lsb = 2 / 1024
let drift = abs(dlast - dstart) / lsb
let pdrift = (plast - pstart) * 1e3
let ndrift = (nlast - nstart) * 1e3
echo P plate from $&pstart V, moved $&pdrift mV
echo N plate from $&nstart V, moved $&ndrift mV
echo drift_lsb = $&drift
.endc

.end
