lead_ph: {}
node_c_ff: {}
coupling_k: {LG_LQ: 0.01}
