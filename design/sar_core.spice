* hagstone-sar converter core

.subckt sar_core VDD VSS VREF VIP VIN CLK SAMPLE COMPARE
+ DRVP0 DRVP1 DRVP2 DRVP3 DRVP4 DRVP5 DRVP6 DRVP7 DRVP8 DRVP9 DRVP10 DRVP11 DRVP12 DRVP13 DRVP14 DRVP15 DRVP16 DRVP17 DRVP18 DRVP19 DRVP20 DRVP21 DRVP22 DRVP23 DRVP24 DRVP25 DRVP26 DRVP27 DRVP28 DRVP29 DRVP30 DRVP31
+ DRVN0 DRVN1 DRVN2 DRVN3 DRVN4 DRVN5 DRVN6 DRVN7 DRVN8 DRVN9 DRVN10 DRVN11 DRVN12 DRVN13 DRVN14 DRVN15 DRVN16 DRVN17 DRVN18 DRVN19 DRVN20 DRVN21 DRVN22 DRVN23 DRVN24 DRVN25 DRVN26 DRVN27 DRVN28 DRVN29 DRVN30 DRVN31
+ COMP COMPB
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6

* Sample onto the top plates
XSWITCH_P VDD VSS SAMPLE VIP TOPP bootstrap_switch
XSWITCH_N VDD VSS SAMPLE VIN TOPN bootstrap_switch

* Capacitor arrays
XARRAY_P TOPP BP0 BP1 BP2 BP3 BP4 BP5 BP6 BP7 BP8 BP9 BP10 BP11 BP12 BP13 BP14 BP15 BP16 BP17 BP18 BP19 BP20 BP21 BP22 BP23 BP24 BP25 BP26 BP27 BP28 BP29 BP30 BP31 VSS cdac_array
XARRAY_N TOPN BN0 BN1 BN2 BN3 BN4 BN5 BN6 BN7 BN8 BN9 BN10 BN11 BN12 BN13 BN14 BN15 BN16 BN17 BN18 BN19 BN20 BN21 BN22 BN23 BN24 BN25 BN26 BN27 BN28 BN29 BN30 BN31 VSS cdac_array

* Lift the held plates once the switch gates are down
* Pieces 0 and 23 are the 64-unit VREF halves of the MSB set in swap states 0 and 1. Their gated
* drivers hold them at VSS through track whatever the controller asks, and release them to the
* controller's start level a few nanoseconds after the sampling edge. The other state's piece
* starts at VSS, so gating both in both states moves nothing else.
XLIFT VDD VSS SAMPLE LIFT lift_delay

* Drive every piece from its own reference driver
XDRIVER_P0 VDD VREF VSS DRVP0 LIFT BP0 lift_driver
XDRIVER_P1 VDD VREF VSS DRVP1 BP1 ref_driver
XDRIVER_P2 VDD VREF VSS DRVP2 BP2 ref_driver
XDRIVER_P3 VDD VREF VSS DRVP3 BP3 ref_driver
XDRIVER_P4 VDD VREF VSS DRVP4 BP4 ref_driver
XDRIVER_P5 VDD VREF VSS DRVP5 BP5 ref_driver
XDRIVER_P6 VDD VREF VSS DRVP6 BP6 ref_driver
XDRIVER_P7 VDD VREF VSS DRVP7 BP7 ref_driver
XDRIVER_P8 VDD VREF VSS DRVP8 BP8 ref_driver
XDRIVER_P9 VDD VREF VSS DRVP9 BP9 ref_driver
XDRIVER_P10 VDD VREF VSS DRVP10 BP10 ref_driver
XDRIVER_P11 VDD VREF VSS DRVP11 BP11 ref_driver
XDRIVER_P12 VDD VREF VSS DRVP12 BP12 ref_driver
XDRIVER_P13 VDD VREF VSS DRVP13 BP13 ref_driver
XDRIVER_P14 VDD VREF VSS DRVP14 BP14 ref_driver
XDRIVER_P15 VDD VREF VSS DRVP15 BP15 ref_driver
XDRIVER_P16 VDD VREF VSS DRVP16 BP16 ref_driver
XDRIVER_P17 VDD VREF VSS DRVP17 BP17 ref_driver
XDRIVER_P18 VDD VREF VSS DRVP18 BP18 ref_driver
XDRIVER_P19 VDD VREF VSS DRVP19 BP19 ref_driver
XDRIVER_P20 VDD VREF VSS DRVP20 BP20 ref_driver
XDRIVER_P21 VDD VREF VSS DRVP21 BP21 ref_driver
XDRIVER_P22 VDD VREF VSS DRVP22 BP22 ref_driver
XDRIVER_P23 VDD VREF VSS DRVP23 LIFT BP23 lift_driver
XDRIVER_P24 VDD VREF VSS DRVP24 BP24 ref_driver
XDRIVER_P25 VDD VREF VSS DRVP25 BP25 ref_driver
XDRIVER_P26 VDD VREF VSS DRVP26 BP26 ref_driver
XDRIVER_P27 VDD VREF VSS DRVP27 BP27 ref_driver
XDRIVER_P28 VDD VREF VSS DRVP28 BP28 ref_driver
XDRIVER_P29 VDD VREF VSS DRVP29 BP29 ref_driver
XDRIVER_P30 VDD VREF VSS DRVP30 BP30 ref_driver
XDRIVER_P31 VDD VREF VSS DRVP31 BP31 ref_driver
XDRIVER_N0 VDD VREF VSS DRVN0 LIFT BN0 lift_driver
XDRIVER_N1 VDD VREF VSS DRVN1 BN1 ref_driver
XDRIVER_N2 VDD VREF VSS DRVN2 BN2 ref_driver
XDRIVER_N3 VDD VREF VSS DRVN3 BN3 ref_driver
XDRIVER_N4 VDD VREF VSS DRVN4 BN4 ref_driver
XDRIVER_N5 VDD VREF VSS DRVN5 BN5 ref_driver
XDRIVER_N6 VDD VREF VSS DRVN6 BN6 ref_driver
XDRIVER_N7 VDD VREF VSS DRVN7 BN7 ref_driver
XDRIVER_N8 VDD VREF VSS DRVN8 BN8 ref_driver
XDRIVER_N9 VDD VREF VSS DRVN9 BN9 ref_driver
XDRIVER_N10 VDD VREF VSS DRVN10 BN10 ref_driver
XDRIVER_N11 VDD VREF VSS DRVN11 BN11 ref_driver
XDRIVER_N12 VDD VREF VSS DRVN12 BN12 ref_driver
XDRIVER_N13 VDD VREF VSS DRVN13 BN13 ref_driver
XDRIVER_N14 VDD VREF VSS DRVN14 BN14 ref_driver
XDRIVER_N15 VDD VREF VSS DRVN15 BN15 ref_driver
XDRIVER_N16 VDD VREF VSS DRVN16 BN16 ref_driver
XDRIVER_N17 VDD VREF VSS DRVN17 BN17 ref_driver
XDRIVER_N18 VDD VREF VSS DRVN18 BN18 ref_driver
XDRIVER_N19 VDD VREF VSS DRVN19 BN19 ref_driver
XDRIVER_N20 VDD VREF VSS DRVN20 BN20 ref_driver
XDRIVER_N21 VDD VREF VSS DRVN21 BN21 ref_driver
XDRIVER_N22 VDD VREF VSS DRVN22 BN22 ref_driver
XDRIVER_N23 VDD VREF VSS DRVN23 LIFT BN23 lift_driver
XDRIVER_N24 VDD VREF VSS DRVN24 BN24 ref_driver
XDRIVER_N25 VDD VREF VSS DRVN25 BN25 ref_driver
XDRIVER_N26 VDD VREF VSS DRVN26 BN26 ref_driver
XDRIVER_N27 VDD VREF VSS DRVN27 BN27 ref_driver
XDRIVER_N28 VDD VREF VSS DRVN28 BN28 ref_driver
XDRIVER_N29 VDD VREF VSS DRVN29 BN29 ref_driver
XDRIVER_N30 VDD VREF VSS DRVN30 BN30 ref_driver
XDRIVER_N31 VDD VREF VSS DRVN31 BN31 ref_driver

* Compare and hold
XCOMPARATOR VDD VSS CLK COMPARE TOPP TOPN OUTP OUTN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 strongarm
XLATCH VDD VSS OUTN OUTP COMP COMPB sr_latch
CWIRE_OUTP OUTP VSS 1f $ wire-load estimate, comparator to latch
CWIRE_OUTN OUTN VSS 1f $ wire-load estimate, comparator to latch

* Decouple the reference
XDECOUPLE VREF VSS vref_decap
.ends sar_core
