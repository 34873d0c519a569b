* sp_device: S11 and the noise parameters of the input network and Q1 at f0 (from blocks/lna/hand/sp_device.sp.j2)
{%- from "hand_device.jinja" import device, device_op %}
{%- set f0 = spec.frequency_hz("s21_f0") %}
{%- set z0 = spec.port_ohm("s21_f0") %}
{{- device(devices, inductors, design, f0, point | default({})) }}
V1 rfin 0 dc 0 ac 1 portnum 1 z0 {{ "%g" % z0 }}
* port 2 takes a noiseless copy of the drain current, so the drain stays on its ideal rail
FOUT out 0 VDRAIN 1
ROUT out 0 {{ "%g" % z0 }} noisy=0
V2 out 0 dc 0 ac 1 portnum 2 z0 {{ "%g" % z0 }}

.control
{{- device_op() }}
sp lin 1 {{ f0 }} {{ f0 }} 1
let s11_real = real(s_1_1)
let s11_imag = imag(s_1_1)
let s11_db = db(s_1_1)
let nf_sp_db = real(nf)
let nfmin_sp_db = real(nfmin)
let sopt_real = real(sopt)
let sopt_imag = imag(sopt)
let rn_sp_ohm = real(rn)
* sp refers its noise to the circuit's own temperature, not to 290 K
let circuit_temp_c = @r.xlg.r1[temp]
echo "s11_real = $&s11_real"
echo "s11_imag = $&s11_imag"
echo "s11_db = $&s11_db"
echo "nf_sp_db = $&nf_sp_db"
echo "nfmin_sp_db = $&nfmin_sp_db"
echo "sopt_real = $&sopt_real"
echo "sopt_imag = $&sopt_imag"
echo "rn_sp_ohm = $&rn_sp_ohm"
echo "circuit_temp_c = $&circuit_temp_c"
.endc
.end
