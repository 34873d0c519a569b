* one instance name twice
.subckt top IN OUT VSS
XA IN MID VSS leaf
XA MID OUT VSS leaf
.ends top
