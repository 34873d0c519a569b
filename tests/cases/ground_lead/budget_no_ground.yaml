lead_ph: {LS: 13, LG: 10}
node_c_ff: {DRAIN: 10}
