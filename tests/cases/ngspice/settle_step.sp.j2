* Test case: the engine's settled_at on a step into an RC or a series RLC low-pass, up or down
{%- from "measure.jinja" import settled_at %}
V1 in 0 pulse({{ v_from }} {{ v_to }} {{ t_step }} 1p 1p 1 2)
{%- if l_h %}
R1 in mid {{ r_ohm }}
L1 mid out {{ l_h }}
{%- else %}
R1 in out {{ r_ohm }}
{%- endif %}
C1 out 0 {{ c_f }}
.control
tran 1p {{ t_stop }} 0 1p
{{ settled_at("t_in_band", vec, t_step) }}
let settle_s = t_in_band - {{ t_step }}
echo "settle_s = $&settle_s"
.endc
.end
