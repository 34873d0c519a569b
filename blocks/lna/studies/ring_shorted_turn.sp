* ring_shorted_turn: a closed guard ring round Lg, ideal elements
* ring 0.3 nH, 20 ohm, k = 0.4 to Lg; cut by a gap means RRING = 1 Gohm

* 2 pi x 20.6 GHz x 0.45 nH / 15
.param rlg = 3.883
* closed ring
I1 0 a dc 0 ac 1
RLG1 a b {rlg}
LG1 b 0 0.45n
LR1 r1 r1b 0.3n
RR1 r1b 0 20
LR1B r1 0 1e-15
K1 LG1 LR1 0.4
* broken ring
I2 0 c dc 0 ac 1
RLG2 c d {rlg}
LG2 d 0 0.45n
LR2 r2 r2b 0.3n
RR2 r2b 0 1e9
LR2B r2 0 1e-15
K2 LG2 LR2 0.4
.control
ac lin 1 20.6e9 20.6e9
let q_closed = imag(v(a))/real(v(a))
let q_broken = imag(v(c))/real(v(c))
let l_closed_nh = imag(v(a))/(2*pi*20.6e9)*1e9
let r_closed_ohm = real(v(a))
echo "q_closed = $&q_closed"
echo "q_broken = $&q_broken"
echo "l_closed_nh = $&l_closed_nh"
echo "r_closed_ohm = $&r_closed_ohm"
.endc
.end
