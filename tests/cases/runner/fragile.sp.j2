* fragile bench: a test case of the batch runner that fails on purpose for chosen values of Q1's Nx
{%- from "lna_bench.jinja" import lna_nodeset %}
XDUT rfin rfout vdd 0 lna
VDD vdd 0 {vdd}
RIN rfin 0 50
ROUT rfout 0 50
{{- lna_nodeset() }}
* Nx = 3: v = 1 + v^2 has no real root, so the operating point can't converge
BLOOP loop 0 V = 1 + (1 - min(abs(q1_nx - 3), 1))*v(loop)*v(loop)
VSELECT select 0 {q1_nx}
.control
op
let idd_ma = -i(VDD)*1000
echo "idd_ma = $&idd_ma"
* Nx = 5: a figure that is no number
if v(select) > 4.5 and v(select) < 5.5
  echo "spare = garbage"
else
  echo "spare = 1"
end
* Nx = 6: an error line
if v(select) > 5.5 and v(select) < 6.5
  let broken = nosuchvector*2
end
* Nx = 7: a figure left out
if v(select) < 6.5 or v(select) > 7.5
  echo "late = 2"
end
* Nx = 8: ngspice quits
if v(select) > 7.5 and v(select) < 8.5
  quit 1
end
.endc
.end
