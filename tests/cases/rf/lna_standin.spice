* lna stand-in: ideal elements on the LNA's ports until the cell exists
.subckt lna RFIN RFOUT VDD VSS
* input: DC block, gate inductor, base with its capacitance
CB1 RFIN in1 2p
LG in1 base 0.25n
RIN base VSS 50
CIN base VSS 30f
* transconductance into the collector node, feedback capacitance
GQ col VSS base VSS 0.1
RCOL col VSS 200
CCOL col VSS 60f
CMU base col 3f
* output: series inductor, load, DC block
LD col drn 0.2n
RD drn VSS 75
CB2 drn RFOUT 2p
* supply current
RVDD VDD VSS 120
.ends lna
