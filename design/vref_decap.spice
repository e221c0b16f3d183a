* Reference decoupling

.subckt vref_decap VREF VSS

* Use four 50 um plates (15 pF) so that the 1 nH package rings out within a few ns of each move
XPLATE0 VREF VSS cap_cmim w=50u l=50u $ 3.75 pF each, below the 5625 um2 plate limit
XPLATE1 VREF VSS cap_cmim w=50u l=50u $ 3.75 pF each, below the 5625 um2 plate limit
XPLATE2 VREF VSS cap_cmim w=50u l=50u $ 3.75 pF each, below the 5625 um2 plate limit
XPLATE3 VREF VSS cap_cmim w=50u l=50u $ 3.75 pF each, below the 5625 um2 plate limit

.ends vref_decap
