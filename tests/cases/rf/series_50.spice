* resistor-only stand-in: 50 ohm in series between the ports (DR-4)
.subckt lna RFIN RFOUT VDD VSS
RSERIES RFIN RFOUT 50
RVDD VDD VSS 1k
.ends lna
