SAR controller sequence with the calibration ports

.param vdd=1.2
.include controller.inc

* Clock at 16 MHz with 1 ps edges
* Rising edge n crosses vdd/2 at 10.5 ns + n x 62.5 ns. The input bridge sees a crossing only
* at a time point, and the edge's end is a breakpoint, so it takes the clock within 1 ps.
VCLK CLK 0 PULSE(0 {vdd} 10.4995n 1p 1p 31.249n 62.5n)

* Hold reset through edge 3
* Edge 4 starts conversion 1 (swap 0), edge 20 conversion 2 (swap 1) and edge 36 conversion 3
* (swap 0). The test raises CAL through the include before edge 36, so conversion 3 calibrates.
VRST RST_N 0 PWL(0 0 218n 0 219n {vdd})

* Drive the comparator decisions
* COMP changes 5 ns after each falling edge and is registered at the next rising
* edge. Conversion 1 decides 1011001110 in the cycles of edges 8 to 17, and
* conversion 2 decides 0110100101 in those of edges 24 to 33. Every other cycle
* decides 1, which the controller must ignore, and conversion 3 decides 1111111111.
VCOMP COMP 0 PWL(0 {vdd}
+ 608.75n {vdd} 609.75n 0 671.25n 0 672.25n {vdd} 796.25n {vdd} 797.25n 0
+ 921.25n 0 922.25n {vdd} 1108.75n {vdd} 1109.75n 0 1171.25n 0 1172.25n {vdd}
+ 1546.25n {vdd} 1547.25n 0 1608.75n 0 1609.75n {vdd} 1733.75n {vdd} 1734.75n 0
+ 1796.25n 0 1797.25n {vdd} 1858.75n {vdd} 1859.75n 0 1983.75n 0 1984.75n {vdd}
+ 2046.25n {vdd} 2047.25n 0 2108.75n 0 2109.75n {vdd})

* Save the stimulus and the bridged outputs
.save v(CLK) v(RST_N) v(COMP) v(CAL) v(SAMPLE) v(COMPARE) v(VALID) v(SWAP) v(CAL_DONE) v(CAL_RANGE)
+ v(CODE0) v(CODE1) v(CODE2) v(CODE3) v(CODE4) v(CODE5) v(CODE6) v(CODE7) v(CODE8) v(CODE9)
+ v(CODE10) v(CODE11) v(TRIM0) v(TRIM1) v(TRIM2) v(TRIM3) v(TRIM4) v(TRIM5) v(TRIM6)
+ v(DRVP0) v(DRVP1) v(DRVP2) v(DRVP3) v(DRVP4) v(DRVP5) v(DRVP6) v(DRVP7)
+ v(DRVP8) v(DRVP9) v(DRVP10) v(DRVP11) v(DRVP12) v(DRVP13) v(DRVP14) v(DRVP15)
+ v(DRVP16) v(DRVP17) v(DRVP18) v(DRVP19) v(DRVP20) v(DRVP21) v(DRVP22) v(DRVP23)
+ v(DRVP24) v(DRVP25) v(DRVP26) v(DRVP27) v(DRVP28) v(DRVP29) v(DRVP30) v(DRVP31)
+ v(DRVN0) v(DRVN1) v(DRVN2) v(DRVN3) v(DRVN4) v(DRVN5) v(DRVN6) v(DRVN7)
+ v(DRVN8) v(DRVN9) v(DRVN10) v(DRVN11) v(DRVN12) v(DRVN13) v(DRVN14) v(DRVN15)
+ v(DRVN16) v(DRVN17) v(DRVN18) v(DRVN19) v(DRVN20) v(DRVN21) v(DRVN22) v(DRVN23)
+ v(DRVN24) v(DRVN25) v(DRVN26) v(DRVN27) v(DRVN28) v(DRVN29) v(DRVN30) v(DRVN31)

.control
tran 0.5n 3300n
set filetype=ascii
write controller_calibration_sequence.raw
.endc

.end
