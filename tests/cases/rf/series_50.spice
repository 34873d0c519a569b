* resistor-only stand-in: 50 ohm in series between the ports (DR-4)
.subckt lna RFIN RFOUT VDD GND
RSERIES RFIN RFOUT 50
RVDD VDD GND 1k
.ends lna
