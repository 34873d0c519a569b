* ripple_lna_check: the ripple bench's figure at one frequency against a transient with an RF tone and the ripple (from blocks/lna/hand/ripple_lna_check.sp.j2)
{%- from "lna_bench.jinja" import lna_nodeset %}
{%- from "ripple_bench.jinja" import replica, ripple_figures, ripple_v %}
{%- set z0 = spec.port_ohm("s21_f0") %}
{%- set f0 = spec.frequency_hz("s21_f0") %}
{%- set f_ripple = f_ripple | default(200e6) %}
{%- set periods = 3 %}
{%- set settle = 20e-9 %}  {# five times RB (Cin + Cex) #}
{%- set amplitude = 0.001 %}
.lib cornerHBT.lib hbt_typ
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../netlists/spiral_model.spice
.include ../../netlists/lna_core.spice
.include ../../netlists/lna_bias.spice
.include ../../netlists/lna.spice
.param vdd = 1.2
XDUT rfin rfout vdd 0 lna
VDD vdd 0 dc {vdd} ac 0 sin({vdd} 0 {{ "%g" % f_ripple }})
VRF src 0 dc 0 sin(0 0 {{ "%g" % f0 }})
RSRC src rfin {{ "%g" % z0 }}
ROUT rfout 0 {{ "%g" % z0 }}
{{- lna_nodeset() }}

* ---- REPLICA ON IDEAL BIAS ----
{{- replica(devices, inductors, z0) }}
.control
* ---- THE BENCH'S FIGURE AT ONE FREQUENCY ----
{{- ripple_figures(spec, "lin 1 %g %g" % (f_ripple, f_ripple), lowest=False) }}
alter VDD acmag = 0

* ---- TRANSIENT: THE TONE WITH THE RIPPLE ----
* the window holds whole ripple periods and so whole RF cycles
alter @VRF[sin] = [ 0 {{ amplitude }} {{ "%g" % f0 }} ]
alter @VDD[sin] = [ $vdd_op {{ ripple_v }} {{ "%g" % f_ripple }} ]
* 160 points a period hold the sidebands to about 0.2 %; 40 read the index 3.5 % high once
* S21 sloped at f0 (docs/lna_rf_capacitors.md)
save v(rfout)
tran {{ "%g" % (1 / f0 / 160) }} {{ "%g" % (settle + periods / f_ripple) }} {{ "%g" % settle }} {{ "%g" % (1 / f0 / 160) }}
linearize v(rfout)
{%- for tag, f in (("c", f0), ("u", f0 + f_ripple), ("l", f0 - f_ripple)) %}
let {{ tag }}r = 2*mean(v(rfout)*cos(2*pi*{{ "%.9g" % f }}*time))
let {{ tag }}i = -2*mean(v(rfout)*sin(2*pi*{{ "%.9g" % f }}*time))
{%- endfor %}
* sidebands over the carrier; AM gives u + conj(l) = index, PM gives 0
let c2 = cr^2 + ci^2
let ar = (ur*cr + ui*ci + lr*cr + li*ci)/c2
let ai = (ui*cr - ur*ci - li*cr + lr*ci)/c2
let index = sqrt(ar^2 + ai^2)
let carrier_v = sqrt(c2)
let tran_ripple_db = 20*log10(1 + index)
echo "carrier_v = $&carrier_v"
echo "tran_ripple_db = $&tran_ripple_db"
.endc
.end
