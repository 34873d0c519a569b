node_c_ff: {}
lead_ph: {LS: 20.0, LD: 35.5}
coupling_k: {}
