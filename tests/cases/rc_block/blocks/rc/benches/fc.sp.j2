* fc: corner frequency of the RC low-pass (tests/cases/rc_block/blocks/rc/benches/fc.sp.j2)
VIN in 0 dc 0 ac 1
XDUT in out 0 rc

.control
ac dec 100 1e6 1e11
let gain = db(v(out))
meas ac fc_hz when gain=-3.0103 fall=1
let fc_mhz = fc_hz / 1e6
echo "fc_mhz = $&fc_mhz"
.endc
.end
