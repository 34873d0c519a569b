* Test case: an error inside .control, after which ngspice goes on, prints the figure and exits 0
R1 a 0 1k
V1 a 0 1
.control
op
let y = nosuchvec*2
echo "x = 1"
.endc
.end
