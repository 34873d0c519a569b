* a top cell with a spiral on the spiral model, a spiral as an inductor and a capacitor
.subckt top IN OUT VSS
XA IN MID VSS spiral_a
XB MID OUT VSS spiral_b
XC OUT VSS cap
.ends top

.subckt spiral_a LA LB SUB
X1 LA LB SUB inductor2 w=5u s=2u d=40.5u nr_r=3 oxide=0
.ends spiral_a

.subckt spiral_b LA LB SUB
L1 LA N1 1n
R1 N1 LB 1
.ends spiral_b

.subckt cap A B
C1 A B 1p
.ends cap
