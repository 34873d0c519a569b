* m2_width: Q1's VCE and the core's ft for three widths of M2 at the worst corner (from blocks/lna/hand/m2_width.sp.j2)
.lib cornerHBT.lib hbt_wcs
.lib cornerMOSlv.lib mos_ss
.temp 85
.param ic_design = {{ design.ic_q1_ma }}m
.param wm2 = 48
XQ1 colq base 0 0 npn13G2 Nx={{ devices.q1.nx }} le=0.9u we=0.07u
VSENSE colq col 0
XM2 drain vcas col 0 sg13_lv_nmos w={wm2*1e-6} l={{ um(devices.m2.l_um) }}u ng={wm2/2}
VDRAIN drain 0 1.14
VCASC vcas 0 1.14
Bservo 0 nint I = 1e-3*(ic_design + i(VDRAIN))
Cint nint 0 1
Ebuf nbias 0 nint 0 1
Lchoke nbias base 1
IBASE 0 base dc 0 ac 1
.nodeset v(nint)=0.84 v(base)=0.84 v(col)=0.35 v(colq)=0.35
.control
foreach w 24 48 96
  alterparam wm2 = $w
  reset
  op
  let vce = v(col)
  echo "vce_q1_v_w$w = $&vce"
  ac lin 1 {{ spec.frequency_hz("s21_f0") }} {{ spec.frequency_hz("s21_f0") }}
  let ft = {{ spec.frequency_hz("s21_f0") / 1e9 }}*mag(i(VDRAIN))
  echo "ft_ghz_w$w = $&ft"
end
.endc
.end
