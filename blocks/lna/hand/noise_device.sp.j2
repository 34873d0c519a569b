* noise_device: noise figure of the input network and Q1 at f0 from .noise (from blocks/lna/hand/noise_device.sp.j2)
{%- from "hand_device.jinja" import device, device_op %}
{%- from "rf.jinja" import source_at_t0, noise_figure %}
{%- set f0 = spec.frequency_hz("s21_f0") %}
{%- set z0 = spec.port_ohm("s21_f0") %}
{%- set source = source | default({}) %}
{%- set r_source = source.r_ohm | default(z0) %}
{%- set x_source = source.x_ohm | default(0) %}
{%- set w0 = 2 * 3.141592653589793 * f0 %}
{{- device(devices, inductors, design, f0, point | default({})) }}

* ---- SOURCE ----
* RSRC at 290 K; the source's reactance, where there is one, is an ideal element
VSRC src 0 dc 0 ac 1
RSRC src sx {{ "%.9g" % r_source }}
{%- if x_source > 0 %}
LSRC sx rfin {{ "%.9g" % (x_source / w0) }}
{%- elif x_source < 0 %}
CSRC sx rfin {{ "%.9g" % (-1 / (w0 * x_source)) }}
{%- else %}
VSX sx rfin 0
{%- endif %}
FOUT rfout 0 VDRAIN 1
RLOAD rfout 0 {{ "%g" % z0 }} noisy=0

.control
{{- source_at_t0() }}
{{- device_op() }}
{{- noise_figure("nf_noise_db", f0, r_source) }}
.endc
.end
