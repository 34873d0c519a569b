* Test case: subcircuits for tests/test_spice_reader.py.
.subckt good A B GND
XM1 A B GND GND sg13_lv_nmos w=48u l=0.13u
+ ng=24
* a comment inside
XR1 A B GND rppd w=1u l=2u
.ends good
.subckt wrong_count A GND
XM1 A GND sg13_lv_nmos w=1u l=0.13u ng=1
.ends wrong_count
.subckt unknown_model A GND
XU1 A GND nokit_res w=1u
.ends unknown_model
.subckt stray_line A GND
R1 A GND 1k
.ends stray_line
.subckt no_end A GND
XR1 A GND GND rppd w=1u l=2u
