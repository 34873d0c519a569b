* Test case: subcircuits for tests/test_spice_reader.py.
.subckt good A B VSS
XM1 A B VSS VSS sg13_lv_nmos w=48u l=0.13u
+ ng=24
* a comment inside
XR1 A B VSS rppd w=1u l=2u
.ends good
.subckt wrong_count A VSS
XM1 A VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends wrong_count
.subckt unknown_model A VSS
XU1 A VSS nokit_res w=1u
.ends unknown_model
.subckt stray_line A VSS
R1 A VSS 1k
.ends stray_line
.subckt no_end A VSS
XR1 A VSS VSS rppd w=1u l=2u
