* Test case: the engine's keep_least and keep_greatest over values given in a fixed order, each
* after an .op of its own (a new plot each time), as the benches use them (tests/test_measure.py).
{%- from "measure.jinja" import keep_least, keep_greatest %}
V1 a 0 1
R1 a 0 1k
.control
set least = 1e9
set greatest = -1e9
{%- for value in values %}
op
let x = {{ value }}
{{ keep_least("least", "x") }}
{{ keep_greatest("greatest", "x") }}
{%- endfor %}
echo "least = $least"
echo "greatest = $greatest"
.endc
.end
