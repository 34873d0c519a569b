* q1_op: small-signal data of the core at typ, 27 C, 1.2 V (from blocks/lna/hand/q1_op.sp.j2)
{%- from "core_bench.jinja" import h21_sweep, unity_crossing %}
.lib cornerHBT.lib hbt_typ
.lib cornerMOSlv.lib mos_tt
.param ic_design = {{ design.ic_q1_ma }}m
.param vdd = 1.2
.param f0 = {{ spec.frequency_hz("s21_f0") }}

XQ1 colq base 0 0 npn13G2 Nx={{ devices.q1.nx }} le=0.9u we=0.07u
VSENSE colq col 0
XM2 drain vcas col 0 sg13_lv_nmos w={{ um(devices.m2.w_um) }}u l={{ um(devices.m2.l_um) }}u ng={{ devices.m2.ng }}
VDRAIN drain 0 dc {vdd} ac 1
VCASC vcas 0 {vdd}
* servo: holds Q1's collector current at ic_design; open at RF (1 F, 1 H)
Bservo 0 nint I = 1e-3*(ic_design + i(VDRAIN))
Cint nint 0 1
Ebuf nbias 0 nint 0 1
Lchoke nbias base 1
IBASE 0 base dc 0 ac 0

* Q1 alone, its collector held at the first Q1's voltage (set after the first .op)
XQ1B colb baseb 0 0 npn13G2 Nx={{ devices.q1.nx }} le=0.9u we=0.07u
VCB colb 0 0.4
Bservob 0 nintb I = 1e-3*(ic_design + i(VCB))
Cintb nintb 0 1
Ebufb nbiasb 0 nintb 0 1
Lchokeb nbiasb baseb 1
IBASEB 0 baseb dc 0 ac 0
.nodeset v(nint)=0.85 v(nintb)=0.85

.control
op
let ic_q1_ma = -i(VSENSE)*1000
let vce_q1_v = v(col)
let vbe_q1_v = v(base)
let q1_gm_s = @q.xq1.qnpn13g2[gm]
let q1_beta = @q.xq1.qnpn13g2[beta]
let q1_cpi_f = @q.xq1.qnpn13g2[cbe] + @q.xq1.qnpn13g2[cbep]
let q1_cmu_f = @q.xq1.qnpn13g2[cbc] + @q.xq1.qnpn13g2[cbcp]
let q1_rbx_ohm = 1/@q.xq1.qnpn13g2[gx]
let m2_cgd_f = @n.xm2.nsg13_lv_nmos[cgdol] + @n.xm2.nsg13_lv_nmos[cgd]
let m2_cdb_f = @n.xm2.nsg13_lv_nmos[cjd]
echo "ic_q1_ma = $&ic_q1_ma"
echo "vce_q1_v = $&vce_q1_v"
echo "vbe_q1_v = $&vbe_q1_v"
echo "q1_gm_s = $&q1_gm_s"
echo "q1_beta = $&q1_beta"
echo "q1_cpi_f = $&q1_cpi_f"
echo "q1_cmu_f = $&q1_cmu_f"
echo "q1_rbx_ohm = $&q1_rbx_ohm"
echo "m2_cgd_f = $&m2_cgd_f"
echo "m2_cdb_f = $&m2_cdb_f"
* the capacitances one by one: cbep sits between the extrinsic base and the collector, cbcp
* between the collector and the substrate
let q1_cbe_f = @q.xq1.qnpn13g2[cbe]
let q1_cbep_f = @q.xq1.qnpn13g2[cbep]
let q1_cbc_f = @q.xq1.qnpn13g2[cbc]
let q1_cbcp_f = @q.xq1.qnpn13g2[cbcp]
echo "q1_cbe_f = $&q1_cbe_f"
echo "q1_cbep_f = $&q1_cbep_f"
echo "q1_cbc_f = $&q1_cbc_f"
echo "q1_cbcp_f = $&q1_cbcp_f"
let m2_gm_s = @n.xm2.nsg13_lv_nmos[gm]
let m2_vgs_v = @n.xm2.nsg13_lv_nmos[vgs]
let m2_vth_v = @n.xm2.nsg13_lv_nmos[vth]
echo "m2_gm_s = $&m2_gm_s"
echo "m2_vgs_v = $&m2_vgs_v"
echo "m2_vth_v = $&m2_vth_v"
alter VCB dc = $&vce_q1_v
ac lin 1 {{ spec.frequency_hz("s21_f0") }} {{ spec.frequency_hz("s21_f0") }}
* the drain node's admittance: current into the drain per volt
let y_drain = -i(VDRAIN)
let drain_c_f = imag(y_drain)/(2*pi*{{ spec.frequency_hz("s21_f0") }})
let drain_g_s = real(y_drain)
echo "drain_c_f = $&drain_c_f"
echo "drain_g_s = $&drain_g_s"
* h21 = i(collector or drain)/i(base) at f0; ft = f0 |h21|, well above the beta corner
alter VDRAIN acmag = 0
alter IBASE acmag = 1
alter IBASEB acmag = 1
ac lin 1 {{ spec.frequency_hz("s21_f0") }} {{ spec.frequency_hz("s21_f0") }}
let ft_q1_alone_ghz = {{ spec.frequency_hz("s21_f0") / 1e9 }}*mag(i(VCB))
let ft_q1_in_cascode_ghz = {{ spec.frequency_hz("s21_f0") / 1e9 }}*mag(i(VSENSE))
let ft_core_ghz = {{ spec.frequency_hz("s21_f0") / 1e9 }}*mag(i(VDRAIN))
let zcol_ohm = mag(v(col)/i(VSENSE))
echo "ft_q1_alone_ghz = $&ft_q1_alone_ghz"
echo "ft_q1_in_cascode_ghz = $&ft_q1_in_cascode_ghz"
echo "ft_core_ghz = $&ft_core_ghz"
echo "zcol_ohm = $&zcol_ohm"

* ---- UNITY CROSSINGS ----
{{- h21_sweep() }}
{{- unity_crossing("i(VCB)", "ft_unity_q1_alone") }}
{{- unity_crossing("i(VSENSE)", "ft_unity_q1_in_cascode") }}
{{- unity_crossing("i(VDRAIN)", "ft_unity_core") }}
* drain current per Q1 collector current
let cascode_transfer = mag(i(VDRAIN)/i(VSENSE))
meas ac cascode_transfer_f0 find cascode_transfer at={{ spec.frequency_hz("s21_f0") }}
meas ac cascode_transfer_6f0 find cascode_transfer at={{ 6 * spec.frequency_hz("s21_f0") }}
.endc
.end
