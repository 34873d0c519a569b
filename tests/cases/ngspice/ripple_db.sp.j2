* Test case: the engine's ripple_db on given values
{%- from "measure.jinja" import ripple_db %}
V1 a 0 1
R1 a 0 1k
.control
op
let per_volt = {{ per_volt }}
let current = {{ current }}
{{ ripple_db("figure_db", per_volt_name, "current", ripple_v) }}
echo "figure_db = $&figure_db"
.endc
.end
