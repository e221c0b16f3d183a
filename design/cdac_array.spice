* Split-MSB unit capacitor array, one side

* Unit capacitor
.subckt cdac_unit TOP BOT
XC TOP BOT cap_cmim w=1.5u l=1.5u    $ 3.6 fF at 0.67% sigma, PLUS on the TopMetal1 top plate
.ends cdac_unit

* Pair each level into the next
.subckt cdac_units_2 TOP BOT
XL TOP BOT cdac_unit
XH TOP BOT cdac_unit
.ends cdac_units_2

.subckt cdac_units_4 TOP BOT
XL TOP BOT cdac_units_2
XH TOP BOT cdac_units_2
.ends cdac_units_4

.subckt cdac_units_8 TOP BOT
XL TOP BOT cdac_units_4
XH TOP BOT cdac_units_4
.ends cdac_units_8

.subckt cdac_units_16 TOP BOT
XL TOP BOT cdac_units_8
XH TOP BOT cdac_units_8
.ends cdac_units_16

.subckt cdac_units_32 TOP BOT
XL TOP BOT cdac_units_16
XH TOP BOT cdac_units_16
.ends cdac_units_32

.subckt cdac_units_64 TOP BOT
XL TOP BOT cdac_units_32
XH TOP BOT cdac_units_32
.ends cdac_units_64

.subckt cdac_array TOP B0 B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 B11 B12 B13 B14 B15 B16 B17 B18 B19 B20 B21 B22 B23 B24 B25 B26 B27 B28 B29 B30 B31 VSS

* Take the wiring from extraction
* The drawn array is extracted with its wiring, so no wire loads are estimated here. Its
* dummy ring has both plates on VSS, which LVS drops as shorted devices.

* Place the copy set
XS0A64 TOP B0 cdac_units_64
XS0A32 TOP B1 cdac_units_32
XS0A16 TOP B2 cdac_units_16
XS0A8 TOP B3 cdac_units_8
XS0A4 TOP B4 cdac_units_4
XS0A2 TOP B5 cdac_units_2
XS0A1 TOP B6 cdac_unit
XS0B64 TOP B7 cdac_units_64
XS0B32 TOP B8 cdac_units_32
XS0B16 TOP B9 cdac_units_16
XS0B8 TOP B10 cdac_units_8
XS0B4 TOP B11 cdac_units_4
XS0B2 TOP B12 cdac_units_2
XS0B1 TOP B13 cdac_unit
XS0U TOP B14 cdac_unit
XS0D TOP B15 cdac_unit

* Place the lower set
XS1A64 TOP B16 cdac_units_64
XS1A32 TOP B17 cdac_units_32
XS1A16 TOP B18 cdac_units_16
XS1A8 TOP B19 cdac_units_8
XS1A4 TOP B20 cdac_units_4
XS1A2 TOP B21 cdac_units_2
XS1A1 TOP B22 cdac_unit
XS1B64 TOP B23 cdac_units_64
XS1B32 TOP B24 cdac_units_32
XS1B16 TOP B25 cdac_units_16
XS1B8 TOP B26 cdac_units_8
XS1B4 TOP B27 cdac_units_4
XS1B2 TOP B28 cdac_units_2
XS1B1 TOP B29 cdac_unit
XS1U TOP B30 cdac_unit
XS1D TOP B31 cdac_unit

.ends cdac_array
