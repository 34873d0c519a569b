* two cells, one line continued
.subckt top IN OUT VSS
XA IN MID VSS leaf
XR MID OUT VSS rppd w=1u
+ l=2u
C1 OUT VSS 1f
.ends top

.subckt leaf A B VSS
XC A N1 cap_cmim w=1u l=1u
R1 N1 B 10
.ends leaf
