- node_c_ff
- lead_ph
