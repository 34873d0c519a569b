* Test case: the bipolar noise factor's two input generators as circuit elements, for a second
* simulation of haven_sizer.equations.noise_factor_bipolar (tests/test_second_sim.py). The
* whole circuit is at 290 K, so the source resistor is too. vn: the thermal noise of rb + r_loss
* and of a resistor 1/(2 gm) (the collector's shot noise referred to the input) in series; in:
* the thermal noise of a 1 ohm resistor, turned into a current of 4kT G_in by a noiseless VCCS,
* G_in = (gm/2)(1/beta + (omega Ct/gm)^2). The amplifier behind them is ideal and open.
.temp 16.85
VS src 0 dc 0 ac 1
RS src a {{ r_source }}
RSER a b {{ r_series }}
RVN b c {{ 1 / (2 * gm) }}
RIN n 0 1
GIN c 0 n 0 {{ g_in_root }}
RLOAD c 0 1e15 noisy=0
.control
noise v(c) VS lin 1 {{ f }} {{ f }}
let f_from_noise = inoise_spectrum^2/(4*1.380649e-23*290*{{ r_source }})
echo "f_from_noise = $&f_from_noise"
.endc
.end
