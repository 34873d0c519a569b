lead_ph: {}
node_c_ff: {}
