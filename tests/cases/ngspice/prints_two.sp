* Test case: prints two figures (tests/test_ngspice.py).
R1 a 0 1k
V1 a 0 1
.control
op
let i_ma = -i(V1)*1000
echo "i_ma = $&i_ma"
echo "label = text"
.endc
.end
