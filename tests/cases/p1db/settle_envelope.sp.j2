* Test case: the engine's settling on a sine whose amplitude steps from a0 to a1 at t_step, along a first- or second-order response
{%- from "rf_transient.jinja" import transient, uniform, cycle_integrals, settling %}
{%- set w = 2 * 3.141592653589793 * f_hz %}
{%- set t_step = before / f_hz %}
{%- set since = "max(time - %.12g, 0)" % t_step %}
{%- if zeta %}
{%- set damped = omega * (1 - zeta ** 2) ** 0.5 %}
{%- set envelope = "%g + %g*exp(-%g*%s)*(cos(%g*%s) + %g*sin(%g*%s))" % (a1, a0 - a1, zeta * omega, since, damped, since, zeta / (1 - zeta ** 2) ** 0.5, damped, since) %}
{%- else %}
{%- set envelope = "%g + %g*(1 - exp(-%s/%g))" % (a0, a1 - a0, since, tau) %}
{%- endif %}
B1 x 0 v = ({{ envelope }})*sin({{ w }}*time)
R1 x 0 1k
.control
{{- transient(f_hz, samples, before + after) }}
{{- cycle_integrals("x", vec, f_hz) }}
{{- uniform(["x_cos", "x_sin"], samples, before + after) }}
{{- settling("settle_s", "x", before * samples, samples, (before + after) * samples, f_hz) }}
echo "settle_s = $&settle_s"
.endc
.end
