* Stand-in for the LNA: a matched 50 ohm input, a tanh stage behind 50 ohm at the output, and a supply current that follows the input's square
{%- set tau = tau | default(0) %}
.subckt standin_core GND
RGATE GATE GND 1k
.ends standin_core

.subckt lna RFIN RFOUT VDD GND
RIN RFIN GND 50
{%- if tau %}
* memory: the stage's gain goes as 1 + c y, with y the input's square through a low-pass of tau
BSQ GND Y i = v(RFIN)*v(RFIN)
RY Y GND 1
CY Y GND {{ tau }}
BOUT drive GND v = {{ 2 * vsat }}*tanh({{ gain }}*v(RFIN)*(1 + {{ c }}*v(Y))/{{ vsat }})
{%- else %}
BOUT drive GND v = {{ 2 * vsat }}*tanh({{ gain }}*v(RFIN)/{{ vsat }})
{%- endif %}
ROUT drive RFOUT 50
BDD VDD GND i = {{ i0 }} + {{ k }}*v(RFIN)*v(RFIN)
* the two nets that the LNA's nodesets set to an expression: ngspice stops on such a nodeset
* at a net that does not exist
RVCAS VCAS GND 1k
XCORE GND standin_core
.ends lna
