* Test case: the small-signal equivalent of the degenerated input (rb, Lg, Ct across base and
* emitter, gm from base-emitter voltage into the emitter, Ls to ground), driven by 1 A of AC
* current: Zin = v(in) at f0 (tests/test_second_sim.py).
Iin 0 in dc 0 ac 1
* a DC path for the operating point; 1e15 ohm in parallel moves Zin by under 1e-12
Rdc in 0 1e15
Rb in x {{ r_b }}
Lg x b {{ l_g }}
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
