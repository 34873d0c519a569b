* Test case: names a model that does not exist, which ngspice reports (tests/test_ngspice.py).
M1 d g 0 0 nosuchmodel w=1u l=1u
V1 d 0 1
V2 g 0 1
.control
op
echo "x = 1"
.endc
.end
