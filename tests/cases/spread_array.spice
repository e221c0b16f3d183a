* Unit spread case, known answer 1.000%
* Every unit is a 1.5 x 1.5 um cap_cmim (3.615 fF typical) with 0.3 fF of wiring to TOP, so 3.915 fF
* a unit. B0 and B7 are 0.2% heavier and lighter, so the 64-unit halves' mean stays 3.915 fF. B4 is
* 0.5% lighter a unit (1.1217 fF for 4 units) and B13 1.0% heavier (0.33915 fF, split over two
* capacitors). Capacitors between pieces and to VSS do not count.

.subckt cdac_units_1 TOP BOT
XC TOP BOT cap_cmim w=1.5u l=1.5u
.ends cdac_units_1

.subckt cdac_units_2 TOP BOT
XL TOP BOT cdac_units_1
XH TOP BOT cdac_units_1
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

.subckt cdac_array TOP B0 B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 B11 B12 B13 B14 B15
+ B16 B17 B18 B19 B20 B21 B22 B23 B24 B25 B26 B27 B28 B29 B30 B31 VSS
XP0 TOP B0 cdac_units_64
XP1 TOP B1 cdac_units_32
XP2 TOP B2 cdac_units_16
XP3 TOP B3 cdac_units_8
XP4 TOP B4 cdac_units_4
XP5 TOP B5 cdac_units_2
XP6 TOP B6 cdac_units_1
XP7 TOP B7 cdac_units_64
XP8 TOP B8 cdac_units_32
XP9 TOP B9 cdac_units_16
XP10 TOP B10 cdac_units_8
XP11 TOP B11 cdac_units_4
XP12 TOP B12 cdac_units_2
XP13 TOP B13 cdac_units_1
XP14 TOP B14 cdac_units_1
XP15 TOP B15 cdac_units_1
XP16 TOP B16 cdac_units_64
XP17 TOP B17 cdac_units_32
XP18 TOP B18 cdac_units_16
XP19 TOP B19 cdac_units_8
XP20 TOP B20 cdac_units_4
XP21 TOP B21 cdac_units_2
XP22 TOP B22 cdac_units_1
XP23 TOP B23 cdac_units_64
XP24 TOP B24 cdac_units_32
XP25 TOP B25 cdac_units_16
XP26 TOP B26 cdac_units_8
XP27 TOP B27 cdac_units_4
XP28 TOP B28 cdac_units_2
XP29 TOP B29 cdac_units_1
XP30 TOP B30 cdac_units_1
XP31 TOP B31 cdac_units_1
C0 TOP B0 19.70112f
C1 TOP B1 9.6f
C2 TOP B2 4.8f
C3 TOP B3 2.4f
C4 TOP B4 1.1217f
C5 TOP B5 0.6f
C6 TOP B6 0.3f
C7 TOP B7 18.69888f
C8 TOP B8 9.6f
C9 TOP B9 4.8f
C10 TOP B10 2.4f
C11 TOP B11 1.2f
C12 TOP B12 0.6f
C13 TOP B13 0.3f
C13b B13 TOP 3.915e-17
C14 TOP B14 0.3f
C15 TOP B15 0.3f
C16 TOP B16 19.2f
C17 TOP B17 9.6f
C18 TOP B18 4.8f
C19 TOP B19 2.4f
C20 TOP B20 1.2f
C21 TOP B21 0.6f
C22 TOP B22 0.3f
C23 TOP B23 19.2f
C24 TOP B24 9.6f
C25 TOP B25 4.8f
C26 TOP B26 2.4f
C27 TOP B27 1.2f
C28 TOP B28 0.6f
C29 TOP B29 0.3f
C30 TOP B30 0.3f
C31 TOP B31 0.3f
CB0B1 B0 B1 14.4f
CVSS TOP VSS 17.1f
CB5 B5 VSS 2f
.ends cdac_array
