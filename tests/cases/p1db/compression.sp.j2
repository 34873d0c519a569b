* Test case: the engine's compression_point on given gains
{%- from "rf_transient.jinja" import compression_point %}
V1 x 0 1
R1 x 0 1k
.control
op
{%- for gain in gains %}
let gain_{{ loop.index0 }}_db = {{ gain }}
{%- endfor %}
{%- set names = [] %}
{%- for gain in gains %}{% set _ = names.append("gain_%d_db" % loop.index0) %}{% endfor %}
{{- compression_point("p1db", names + extra_names, powers) }}
echo "p1db_level = $&p1db_level"
.endc
.end
