* bias_ref: lna_bias reference current, RREF and MN1 diode points at typ (from blocks/lna/hand/bias_ref.sp.j2)
{%- set d = devices %}
.lib cornerHBT.lib hbt_typ
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../netlists/lna_bias.spice
XDUT vdd 0 vbase vcas lna_bias
VDD vdd 0 1.2
XQ1 col vbase 0 0 npn13G2 Nx={{ d.q1.nx }} le=0.9u we=0.07u
XM2 vdd vcas col 0 sg13_lv_nmos w={{ um(d.m2.w_um) }}u l={{ um(d.m2.l_um) }}u ng={{ d.m2.ng }}
* RREF's own resistance: a copy with 0.1 V across it
VR rr 0 0.1
XRCOPY rr 0 0 {{ d.rref.model }} w={{ um(d.rref.w_um) }}u l={{ um(d.rref.l_um) }}u
* diode copies of MN1, for its EKV slope factor and specific current
{%- for i_ua in (10, 40, 160) %}
I{{ i_ua }} 0 g{{ i_ua }} {{ i_ua }}u
XD{{ i_ua }} g{{ i_ua }} g{{ i_ua }} 0 0 sg13_lv_nmos w={{ um(d.mn1.w_um) }}u l={{ um(d.mn1.l_um) }}u ng={{ d.mn1.ng }}
{%- endfor %}
.nodeset v(xdut.ng)=0.4 v(xdut.pg)=0.6 v(xdut.pc)=0.35 v(xdut.x)=0.85 v(xdut.su)=0 v(xdut.nc)=0.6 v(vbase)=0.85
.control
foreach t 0 27 85
  option temp = $t
  op
  let ns_v = v(xdut.ns)
  let r_ref_ohm = 0.1/(-i(VR))
  echo "ns_v_$t = $&ns_v"
  echo "r_ref_ohm_$t = $&r_ref_ohm"
{%- for i_ua in (10, 40, 160) %}
  let vgs = v(g{{ i_ua }})
  echo "vgs_{{ i_ua }}ua_$t = $&vgs"
{%- endfor %}
end
.endc
.end
