* Test case: the bias bench's ripple section on a rail feeding a known admittance through the sense VSQ
{%- from "bias_bench.jinja" import ripple_figure %}
VDDB vdd 0 dc {{ vdd }} ac 1
R1 vdd col {{ r1_ohm }}
R2 vdd mid {{ r2_ohm }}
{%- if c_f %}
C2 mid col {{ c_f }}
{%- else %}
L2 mid col {{ l_h }}
{%- endif %}
VSQ 0 col 0
.control
{{- ripple_figure(sweep) }}
.endc
.end
