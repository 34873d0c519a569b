* two-port stand-in: shunt input and output, a transconductance and a series RLC feedback
.subckt lna RFIN RFOUT VDD GND
RIN RFIN GND {{ r_in }}
{%- if c_in %}
CIN RFIN GND {{ c_in }}
{%- endif %}
{%- if l_in %}
LIN RFIN GND {{ l_in }}
{%- endif %}
GM RFOUT GND RFIN GND {{ gm }}
ROUT RFOUT GND {{ r_out }}
{%- if c_out %}
COUT RFOUT GND {{ c_out }}
{%- endif %}
{%- if l_out %}
LOUT RFOUT GND {{ l_out }}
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
RVDD VDD GND 1k
.ends lna
