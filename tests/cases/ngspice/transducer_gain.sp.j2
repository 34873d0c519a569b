* Test case: the matched degenerated stage of ideal elements into its drain tank and a wye match to 50 ohm
VS src 0 dc 0 ac 1
RS src in {{ r_source }}
RB in x {{ r_b }}
LG x b {{ l_g }}
CT b e {{ c_t }}
GM d e b e {{ gm }}
LS e 0 {{ l_s }}
LD d 0 {{ l_d }}
CD d 0 {{ c_d }}
RP d 0 {{ r_p }}
C1 d m {{ c1 }}
L1 m 0 {{ l1 }}
C2 m out {{ c2 }}
RL out 0 {{ r_source }}
.control
ac lin 1 {{ f0 }} {{ f0 }}
* equal source and load resistance, 1 V of source EMF: S21 = 2 v(out)
let gt_db = 20*log10(2*mag(v(out)))
let q_in = mag(v(b) - v(e))
echo "gt_db = $&gt_db"
echo "q_in = $&q_in"
.endc
.end
