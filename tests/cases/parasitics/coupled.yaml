lead_ph: {LA: 20}
node_c_ff: {MID: 3}
coupling_k: {AB: -0.02}
