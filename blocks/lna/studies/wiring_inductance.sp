* wiring_inductance: the degenerated input at the first hand sizes, then with 2 x 50 pH of wire
* the first hand sizes of 2026-12-23 (gm 91.6 mS, Ct 85.6 fF, rbx 14.6 ohm, Ls 27.7 pH, Lg 0.670 nH at Q 15); 50 pH is about 70 um of wire at 0.7 pH/um
.param gm = 91.6m
.param ct = 85.6f
.param rb = 14.6
.param ls = 27.7p
.param lg = 0.670n
* 2 pi x 20.6 GHz x 0.670 nH / 15
.param rlg = 5.781
* as sized
I1 0 in1 dc 0 ac 1
RD1 in1 0 1e15
RB1 in1 x1 {rb + rlg}
LG1 x1 b1 {lg}
CT1 b1 e1 {ct}
G1 0 e1 b1 e1 {gm}
LS1 e1 0 {ls}
* with 50 pH more in each path
I2 0 in2 dc 0 ac 1
RD2 in2 0 1e15
RB2 in2 x2 {rb + rlg}
LW2 x2 y2 50p
LG2 y2 b2 {lg}
CT2 b2 e2 {ct}
G2 0 e2 b2 e2 {gm}
LS2 e2 w2 {ls}
LWE2 w2 0 50p
.control
ac lin 3 19e9 22e9
let s11_sized = db(mag((v(in1) - 50)/(v(in1) + 50)))
let s11_wired = db(mag((v(in2) - 50)/(v(in2) + 50)))
let zr1 = real(v(in1))
let zi1 = imag(v(in1))
let zr2 = real(v(in2))
let zi2 = imag(v(in2))
let s11_sized_max_db = vecmax(s11_sized)
let s11_wired_max_db = vecmax(s11_wired)
let zin_sized_real_ohm = zr1[1]
let zin_sized_imag_ohm = zi1[1]
let zin_wired_real_ohm = zr2[1]
let zin_wired_imag_ohm = zi2[1]
echo "s11_sized_max_db = $&s11_sized_max_db"
echo "s11_wired_max_db = $&s11_wired_max_db"
echo "zin_sized_real_ohm = $&zin_sized_real_ohm"
echo "zin_sized_imag_ohm = $&zin_sized_imag_ohm"
echo "zin_wired_real_ohm = $&zin_wired_real_ohm"
echo "zin_wired_imag_ohm = $&zin_wired_imag_ohm"
.endc
.end
