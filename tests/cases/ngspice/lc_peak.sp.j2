* Test case: a parallel tank of ideal L and C (and a large R for a finite peak), driven by
* 1 A of AC current; the frequency of the highest |v(t)|, where d|v|/df falls through zero, is
* the resonance (tests/test_second_sim.py).
Iin 0 t dc 0 ac 1
Lt t 0 {{ l_h }}
Ct t 0 {{ c_f }}
Rt t 0 1e5
.control
ac lin 30001 {{ f_low }} {{ f_high }}
let zmag = vm(t)
let dz = deriv(zmag)
meas ac f_peak_hz when dz=0 fall=1
echo "f_peak_hz = $&f_peak_hz"
.endc
.end
