* h21_poles: an ideal transconductor behind an RLC section, driven by a current into C_pi
{%- from "core_bench.jinja" import ft_at, h21_sweep, unity_crossing %}
IBASE 0 base dc 0 ac 1
CPI base 0 {{ c_pi }}
RPI base 0 1e9
EBUF buf 0 base 0 1
RPOLE buf mid {{ r_pole }}
LPOLE mid gate {{ l_pole }}
CPOLE gate 0 {{ c_pole }}
GM drain 0 gate 0 {{ gm }}
VDRAIN drain 0 0
.control
{{- ft_at(f0) }}
{{- h21_sweep() }}
{{- unity_crossing("i(VDRAIN)", "ft_unity") }}
.endc
.end
