lead_ph: {}
node_c_ff: {}
coupling_k: {LG_LD: .nan}
