* Stand-in for the LNA: a matched 50 ohm input, a tanh stage behind 50 ohm at the output, and a supply current that follows the input's square
{%- set tau = tau | default(0) %}
.subckt standin_core VSS
RGATE GATE VSS 1k
.ends standin_core

.subckt lna RFIN RFOUT VDD VSS
RIN RFIN VSS 50
{%- if tau %}
* memory: the stage's gain goes as 1 + c y, with y the input's square through a low-pass of tau
BSQ VSS Y i = v(RFIN)*v(RFIN)
RY Y VSS 1
CY Y VSS {{ tau }}
BOUT drive VSS v = {{ 2 * vsat }}*tanh({{ gain }}*v(RFIN)*(1 + {{ c }}*v(Y))/{{ vsat }})
{%- else %}
BOUT drive VSS v = {{ 2 * vsat }}*tanh({{ gain }}*v(RFIN)/{{ vsat }})
{%- endif %}
ROUT drive RFOUT 50
BDD VDD VSS i = {{ i0 }} + {{ k }}*v(RFIN)*v(RFIN)
* the two nets that the LNA's nodesets set to an expression: ngspice stops on such a nodeset
* at a net that does not exist
RVCAS VCAS VSS 1k
XCORE VSS standin_core
.ends lna
