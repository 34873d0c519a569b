* Test case: a meas whose level is never reached, then a figure printed as if nothing happened
R1 a 0 1k
V1 a 0 pulse(0 1 1n 1n 1n 5n 10n)
.control
tran 0.1n 20n
meas tran t_high when v(a)=5 rise=1
echo "x = 1"
.endc
.end
