* two-port stand-in: shunt input and output, a transconductance and a series RLC feedback
.subckt lna RFIN RFOUT VDD VSS
RIN RFIN VSS {{ r_in }}
{%- if c_in %}
CIN RFIN VSS {{ c_in }}
{%- endif %}
{%- if l_in %}
LIN RFIN VSS {{ l_in }}
{%- endif %}
GM RFOUT VSS RFIN VSS {{ gm }}
ROUT RFOUT VSS {{ r_out }}
{%- if c_out %}
COUT RFOUT VSS {{ c_out }}
{%- endif %}
{%- if l_out %}
LOUT RFOUT VSS {{ l_out }}
{%- endif %}
{%- if r_fb %}
RFB RFIN fb1 {{ r_fb }}
{%- if l_fb %}
LFB fb1 fb2 {{ l_fb }}
{%- else %}
VFB fb1 fb2 0
{%- endif %}
{%- if c_fb %}
CFB fb2 RFOUT {{ c_fb }}
{%- else %}
VFBC fb2 RFOUT 0
{%- endif %}
{%- endif %}
RVDD VDD VSS 1k
.ends lna
