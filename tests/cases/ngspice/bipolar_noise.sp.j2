* Test case: the bipolar noise factor's two input generators as elements, the whole circuit at 290 K
.temp 16.85
VS src 0 dc 0 ac 1
RS src a {{ r_source }}
RSER a b {{ r_series }}
* vn: rb + r_loss, then 1/(2 gm) for the collector's shot noise
RVN b c {{ 1 / (2 * gm) }}
* in = 4kT G_in from a 1 ohm resistor through a noiseless VCCS. It enters at the base, ahead of
* RVN, because in the hand formula it flows through Rs + rb + r_loss only.
RIN n 0 1
GIN b 0 n 0 {{ g_in_root }}
RLOAD c 0 1e15 noisy=0
.control
noise v(c) VS lin 1 {{ f }} {{ f }}
let f_from_noise = inoise_spectrum^2/(4*1.380649e-23*290*{{ r_source }})
echo "f_from_noise = $&f_from_noise"
.endc
.end
