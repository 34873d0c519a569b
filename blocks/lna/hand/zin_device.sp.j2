* zin_device: impedance into Q1's base and into the input network at f0 (from blocks/lna/hand/zin_device.sp.j2)
{%- from "hand_device.jinja" import device, device_op %}
{%- set f0 = spec.frequency_hz("s21_f0") %}
{{- device(devices, inductors, design, f0, point | default({})) }}
* RFIN's only DC path, since Cin blocks it
RDC rfin 0 1e12
IIN 0 rfin dc 0 ac 1

.control
{{- device_op() }}
* 1 A into RFIN: each node voltage is the impedance from that node to ground
ac lin 1 {{ f0 }} {{ f0 }}
let zb_real_ohm = real(v(base))
let zb_imag_ohm = imag(v(base))
let zcin_real_ohm = real(v(rfin) - v(in))
let zcin_imag_ohm = imag(v(rfin) - v(in))
let zin_real_ohm = real(v(rfin))
let zin_imag_ohm = imag(v(rfin))
echo "zb_real_ohm = $&zb_real_ohm"
echo "zb_imag_ohm = $&zb_imag_ohm"
echo "zcin_real_ohm = $&zcin_real_ohm"
echo "zcin_imag_ohm = $&zcin_imag_ohm"
echo "zin_real_ohm = $&zin_real_ohm"
echo "zin_imag_ohm = $&zin_imag_ohm"
.endc
.end
