* Test case: the engine's fundamental and window_mean on a sum of sines of known amplitudes
{%- from "rf_transient.jinja" import transient, uniform, cycle_integrals, dc_integral, fundamental, window_mean %}
{%- set w = 2 * 3.141592653589793 * f_hz %}
B1 x 0 v = {{ dc }} + {{ a1 }}*sin({{ w }}*time + {{ p1 }}) + {{ a2 }}*sin({{ 2 * w }}*time + {{ p2 }}) + {{ a3 }}*cos({{ 3 * w }}*time)
R1 x 0 1k
.control
{{- transient(f_hz, samples, cycles) }}
{{- cycle_integrals("x", vec, f_hz) }}
{{- dc_integral("x", vec) }}
{{- uniform(["x_cos", "x_sin", "x_dc"], samples, cycles) }}
{{- fundamental("amp", "x", first, last) }}
{{- window_mean("mean", "x", first, last) }}
echo "amp_v = $&amp"
echo "mean_v = $&mean"
.endc
.end
