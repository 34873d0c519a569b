lead_ph: {}
node_c_ff: {}
coupling_k: {LG_LD: 1.0}
