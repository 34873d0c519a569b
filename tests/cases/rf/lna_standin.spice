* lna stand-in: ideal elements on the LNA's ports until the cell exists
.subckt lna RFIN RFOUT VDD GND
* input: DC block, gate inductor, base with its capacitance
CB1 RFIN in1 2p
LG in1 base 0.25n
RIN base GND 50
CIN base GND 30f
* transconductance into the collector node, feedback capacitance
GQ col GND base GND 0.1
RCOL col GND 200
CCOL col GND 60f
CMU base col 3f
* output: series inductor, load, DC block
LD col drn 0.2n
RD drn GND 75
CB2 drn RFOUT 2p
* supply current
RVDD VDD GND 120
.ends lna
