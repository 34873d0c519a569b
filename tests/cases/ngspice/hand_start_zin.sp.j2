* Test case: the hand start's input loop (Cin, the series loss of rb, Lg and Ls taken at the
* input as the hand step takes it, Lg, Ct across base and emitter, gm from base-emitter voltage
* into the emitter, Ls to ground), driven by 1 A of AC current: Zin = v(in) at f0
* (tests/test_design.py).
Iin 0 in dc 0 ac 1
* DC paths either side of Cin for the operating point; 1e15 ohm moves Zin by under 1e-9 ohm
Rdc in 0 1e15
Rdcb b 0 1e15
Cin in x {{ c_in }}
Rloss x y {{ r_loss }}
Lg y b {{ l_g }}
Ct b e {{ c_t }}
Gm 0 e b e {{ gm }}
Ls e 0 {{ l_s }}
.control
ac lin 1 {{ f0 }} {{ f0 }}
let zin_real_ohm = real(v(in))
let zin_imag_ohm = imag(v(in))
echo "zin_real_ohm = $&zin_real_ohm"
echo "zin_imag_ohm = $&zin_imag_ohm"
.endc
.end
